import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from also_sized import proof3

ROOT = Path(__file__).resolve().parents[1]
CRRC = ROOT / "tests/cases/proof3_crrc"
# The case: both groups white (1e-24 and 3e-24 A^2/Hz) through an ideal CR-RC of tau 1 us and a
# transimpedance of 2e5 V/A, with a trnoise step of 1 ns, so that the interpolation is negligible.
TAU = 1e-6
GAIN = 2e5
WHITE = 1e-24 + 3e-24
RECORD = 100e-6
SAMPLE = 50e-9


def known_case(folder, ratio):
    """The CR-RC case with a record of 100 us whose rms is `ratio` times its noise integral."""
    shutil.copytree(CRRC, folder)
    integral = GAIN * math.sqrt(WHITE / (8 * TAU))
    time = np.arange(round(RECORD / SAMPLE) + 1) * SAMPLE
    # alternating samples, whose rms is exactly their amplitude
    volts = ratio * integral * (-1.0) ** np.arange(time.size)
    rows = "".join(f" {t:.8e} {v:.8e} \n" for t, v in zip(time, volts))
    (folder / "proof3_record.txt").write_text(" time            v(shaped)      \n" + rows)
    return folder


def read(folder, capsys):
    code = proof3.main(["--read", "--folder", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


# BOUND BY HAND

def test_bound_for_a_known_record():
    # A CR-RC passes white noise with int |H|^2 = 1/(8 tau) and int |H|^4 = 1/(64 tau), so its
    # statistical bandwidth is 1/tau and 100 us holds N_eff = 2 T / tau = 200 samples. The rms then
    # has a relative standard error of 1/sqrt(400) = 5 %, and 3 sigma is 15 %.
    frequency = 10 * 10 ** (np.arange(2001) / 250)
    x = 2 * np.pi * frequency * TAU
    spectrum = x**2 / (1 + x**2) ** 2
    samples = proof3.effective_samples(frequency, spectrum, RECORD)
    assert samples == pytest.approx(200, rel=1e-3)
    assert proof3.bound(samples) == pytest.approx(0.15, rel=1e-3)


def test_the_known_case_reads_its_integral_and_bound(tmp_path):
    verdict = proof3.judge(known_case(tmp_path / "case", 1.0))
    assert verdict.integral == pytest.approx(GAIN * math.sqrt(WHITE / (8 * TAU)), rel=2e-3)
    assert verdict.record == pytest.approx(RECORD)
    assert verdict.samples == pytest.approx(200, rel=5e-3)
    assert verdict.bound == pytest.approx(0.15, rel=5e-3)
    assert verdict.ratio == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_a_ratio_just_inside_and_just_outside_the_bound(tmp_path, capsys, side, share, passes):
    base = proof3.judge(known_case(tmp_path / "base", 1.0))
    target = 1 + side * share * base.bound
    code, out, _ = read(known_case(tmp_path / "case", target / base.ratio), capsys)
    assert code == (0 if passes else 1)
    assert out.splitlines()[-1].startswith("proof 3 PASS" if passes else "proof 3 FAIL")


def test_a_record_too_short_to_judge_fails_on_one_line(tmp_path, capsys):
    # 4 us of the CR-RC case holds N_eff = 8
    folder = known_case(tmp_path / "case", 2.0)
    lines = (folder / "proof3_record.txt").read_text().splitlines(True)
    (folder / "proof3_record.txt").write_text("".join(lines[:82]))
    code, _, err = read(folder, capsys)
    assert code == 2
    assert err.count("\n") == 1 and "fewer than the 20 needed" in err


# SIZING

def test_sizing_finds_white_and_flicker_behind_a_transfer():
    frequency = 10 * 10 ** (np.arange(401) / 50)
    x = 2 * np.pi * frequency * TAU
    transfer = GAIN**2 * x**2 / (1 + x**2) ** 2 / (1 + (frequency / 3e6) ** 2)
    source = proof3.size(frequency, 9e-25 * transfer, 2.6e-20 * frequency**-0.88 * transfer, transfer)
    assert source.white == pytest.approx(9e-25, rel=1e-9)
    assert source.flicker == pytest.approx(2.6e-20, rel=1e-6)
    assert source.alpha == pytest.approx(0.88, rel=1e-6)


def test_trnoise_amplitudes_give_back_the_density():
    source = proof3.Source(9e-25, 2.6e-20, 0.88)
    step = proof3.STEP
    na, namp = source.trnoise(step)
    assert 2 * na**2 * step == pytest.approx(9e-25)
    assert 2 * namp**2 * step / (2 * math.pi * 1e3 * step) ** 0.88 == pytest.approx(2.6e-20 * 1e3**-0.88)
    low = np.array([1e3, 1e4])
    assert source.density(low, step) == pytest.approx(9e-25 + 2.6e-20 * low**-0.88, rel=1e-6)
    assert np.all(np.isfinite(source.density(np.array([1 / step, 2 / step]), step)))


def test_both_groups_count_every_finger():
    netlist = (ROOT / "cells/csa.spice").read_text()
    devices = {device["name"]: device for device in json.loads((ROOT / "cells/csa.json").read_text())["devices"]}
    for group in proof3.GROUPS:
        assert proof3.fingers(netlist, group) == devices[group]["fingers"]


# MISSING AND GARBLED INPUT

def test_a_missing_record_fails_on_one_line(capsys):
    code, out, err = read(CRRC, capsys)
    assert code == 2 and not out
    assert err.count("\n") == 1 and "proof3_record.txt is missing" in err


@pytest.mark.parametrize("name", ["proof3_densities.txt", "proof3_transfer_mni.txt", "proof3_setup.txt"])
def test_a_missing_input_fails_on_one_line(tmp_path, capsys, name):
    folder = known_case(tmp_path / "case", 1.0)
    (folder / name).unlink()
    code, _, err = read(folder, capsys)
    assert code == 2
    assert err.count("\n") == 1 and f"{name} is missing" in err


@pytest.mark.parametrize("name, old, new, says", [
    ("proof3_record.txt", "5.00000000e-08 ", "5.00000000e-08x ", "not a number"),
    ("proof3_record.txt", "time            v(shaped)", "time v(out)", "first line"),
    ("proof3_densities.txt", "0.00000000e+00 \n", "\n", "expected 5 numbers"),
    ("proof3_transfer_min.txt", " 1.00000000e+01 ", " 1.10000000e+01 ", "must rise"),
    ("proof3_transfer_min.txt", " 1.00000000e+01 ", " 1.05000000e+01 ", "frequency grid"),
    ("proof3_setup.txt", "step_s 1e-09", "step_s fast", "not a number"),
])
def test_a_garbled_input_fails_on_one_line(tmp_path, capsys, name, old, new, says):
    folder = known_case(tmp_path / "case", 1.0)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new, 1))
    code, _, err = read(folder, capsys)
    assert code == 2
    assert err.count("\n") == 1 and says in err


# THE CSA AT TT 27 C

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof3")
    return folder, proof3.run(ROOT, folder)


def test_the_real_proof_passes(real_run, capsys):
    folder, verdict = real_run
    code, out, _ = read(folder, capsys)
    print(out, end="")
    assert code == 0, out
    assert verdict.passed
    assert verdict.record == pytest.approx(proof3.RECORD, rel=1e-3)


def test_doubled_trnoise_amplitude_fails(real_run, tmp_path, capsys):
    folder, _ = real_run
    for name in ("proof3_densities.txt", "proof3_transfer_min.txt", "proof3_transfer_mni.txt"):
        shutil.copy(folder / name, tmp_path / name)
    frequency, spectra = proof3.read_spectra(tmp_path)
    doubled = {group: source.scaled(2) for group, source in proof3.sources_of(frequency, spectra).items()}
    proof3.simulate(ROOT, tmp_path, doubled, record=40e-6)
    code, out, _ = read(tmp_path, capsys)
    verdict = proof3.judge(tmp_path)
    assert code == 1
    assert out.splitlines()[-1].startswith("proof 3 FAIL")
    assert verdict.ratio > 1.5
