import re
import shutil
import subprocess
from pathlib import Path

import pytest

from also_sized import kit, proof4
from batch import run_batch

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/csa/proof4.sp"
INCLUDES = ("rest.inc", "margin.inc", "rest_tran.inc")
BEHAVIOURAL = ROOT / "tests/cases/proof4_csa.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Behavioural csa of tests/cases/proof4_csa.sp and the bench's detector
A0 = 1000
CF_SIDE_UM = 1.27
CTEST_SIDE_UM = 1.6
CDET = 500e-15


def stand_in(side):
    return 2e-15 * (side + 0.15) ** 2


def prove(folder, capsys):
    code = proof4.main([str(folder)])
    out, err = capsys.readouterr()
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, out.splitlines()) if match}
    return code, figures, out, err


# BEHAVIOURAL LOOP
# The bench's own deck runs on the behavioural cell in place of the kit's csa.
@pytest.fixture(scope="module")
def behavioural(tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof4_behavioural")
    shutil.copy(BEHAVIOURAL, folder / "cells.spice")
    for name in INCLUDES:
        shutil.copy(ROOT / "benches/csa" / name, folder / name)
    title, body = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, f".param vdd=1.2 cdet={CDET}", ".include cells.spice", body])
    done, _ = run_batch(folder, "run.sp", deck)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    return folder


def test_behavioural_plateau_is_a0_cf_over_ctotal(behavioural, capsys):
    cf, ctest = stand_in(CF_SIDE_UM), stand_in(CTEST_SIDE_UM)
    loop = A0 * cf / (cf + ctest + CDET)
    _, figures, out, _ = prove(behavioural, capsys)
    assert figures["loop_plateau"] == pytest.approx(loop, rel=1e-3), out
    assert figures["cf_ff"] == pytest.approx(cf * 1e15, rel=1e-6)
    assert figures["ctest_ff"] == pytest.approx(ctest * 1e15, rel=1e-6)


def test_behavioural_step_matches_formula(behavioural, capsys):
    cf, ctest = stand_in(CF_SIDE_UM), stand_in(CTEST_SIDE_UM)
    loop = A0 * cf / (cf + ctest + CDET)
    code, figures, out, err = prove(behavioural, capsys)
    assert code == 0, out + err
    assert figures["gain_simulated"] == pytest.approx(ctest / cf * loop / (1 + loop), rel=0.02)
    assert out.splitlines()[-1].startswith("proof 4 holds")


def test_behavioural_step_misses_ctest_over_cf_alone(behavioural, capsys):
    # With T taken as the DC loop gain (A0, 60 dB) the prediction is Ctest/Cf within 0.1 %, so it
    # misses as well.
    cf, ctest = stand_in(CF_SIDE_UM), stand_in(CTEST_SIDE_UM)
    _, figures, _, _ = prove(behavioural, capsys)
    assert abs(figures["gain_simulated"] / (ctest / cf) - 1) > 0.02
    assert abs(figures["gain_simulated"] / (ctest / cf * A0 / (1 + A0)) - 1) > 0.02


def test_swapped_plates_fail(behavioural, tmp_path, capsys):
    shutil.copytree(behavioural, tmp_path, dirs_exist_ok=True)
    text = BEHAVIOURAL.read_text()
    swapped = text.replace("xcf fb in", "xcf test in").replace("xctest test in", "xctest fb in")
    assert swapped != text
    (tmp_path / "cells.spice").write_text(swapped)
    code, figures, out, _ = prove(tmp_path, capsys)
    assert code == 1
    assert figures["cf_ff"] == pytest.approx(stand_in(CTEST_SIDE_UM) * 1e15, rel=1e-6)
    assert out.splitlines()[-1].startswith("proof 4 fails")


# READ RUNS
EXTRACTED = """\
* csa, extracted by Magic
.subckt csa in test amp fb out vref ibias vdd vss
X93 fb in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27
X104 test in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27
X149 kd vdd sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw74 fb in 3.4337e-16
Cw261 in test 3.4337e-16
.ends
"""
PLATEAU_DB = 40.0  # T = 100
TEST_STEP_MV = 25.0


def run_log(plateau_db=PLATEAU_DB, test_step_mv=TEST_STEP_MV, amp_step_mv=None):
    if amp_step_mv is None:
        amp_step_mv = -test_step_mv * 100 / 101
    return "\n".join([
        "rest_offset_mv = 4.68147",
        "crossover_hz        =  1.912408e+06",
        f"plateau_db          =  {plateau_db:.6e} at=  3.801894e+04",
        "pm_deg = 83.8811",
        "amp_peak            =  5.804326e-01 at=  1.543480e-06",
        f"test_step_mv = {test_step_mv}",
        f"amp_step_mv = {amp_step_mv}",
        "",
    ])


def run(folder, cells=EXTRACTED, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("error_pct, holds", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_error_either_side_of_2_percent(tmp_path, capsys, error_pct, holds):
    amp_step_mv = -TEST_STEP_MV * 100 / 101 * (1 + error_pct / 100)
    code, figures, out, _ = prove(run(tmp_path, log=run_log(amp_step_mv=amp_step_mv)), capsys)
    assert figures["proof4_error_pct"] == pytest.approx(error_pct, abs=1e-3)
    assert figures["gain_predicted"] == pytest.approx(100 / 101, rel=1e-6)
    assert code == (0 if holds else 1)
    assert out.splitlines()[-1].startswith("proof 4 holds" if holds else "proof 4 fails")


SCHEMATIC = """\
.SUBCKT csa
+ in test amp fb out vref ibias vdd vss 
xcf
+ fb in 
+ sky130_fd_pr__cap_mim_m3_1
+ w='1.27' l='1.27' mf='1' 

xctest
+ test in 
+ sky130_fd_pr__cap_mim_m3_1
+ w='1.6' l='1.6' mf='1' 
.ENDS
"""
RC_PIECES = """\
.subckt csa in test amp fb out vref ibias vdd vss
X93 in__4 fb__2 sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27
X104 test in__1 sky130_fd_pr__cap_mim_m3_1 l=1.6 w=1.6
.ends
"""


@pytest.mark.parametrize("text", [SCHEMATIC, RC_PIECES], ids=["schematic", "rc_pieces"])
def test_plates_in_either_netlist_form(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    farads = proof4.plates(tmp_path / "cells.spice")
    assert farads == {"Cf": kit.mim_capacitance(1.27, 1.27), "Ctest": kit.mim_capacitance(1.6, 1.6)}


# BROKEN INPUTS
GOOD = run_log()
BROKEN = {
    "no_run_log": (EXTRACTED, None),
    "no_cells": (None, GOOD),
    "no_plateau": (EXTRACTED, re.sub(r"(?m)^plateau_db.*\n", "", GOOD)),
    "no_amp_step": (EXTRACTED, re.sub(r"(?m)^amp_step_mv.*\n", "", GOOD)),
    "garbled_plateau": (EXTRACTED, re.sub(r"(?m)^plateau_db.*$", "plateau_db = 3.4.9e+01", GOOD)),
    "empty_amp_step": (EXTRACTED, re.sub(r"(?m)^amp_step_mv.*$", "amp_step_mv = ", GOOD)),
    "nan_amp_step": (EXTRACTED, re.sub(r"(?m)^amp_step_mv.*$", "amp_step_mv = nan", GOOD)),
    "plateau_twice": (EXTRACTED, GOOD + "plateau_db = 35.0\n"),
    "error_line": (EXTRACTED, GOOD + "Error: no phase margin, as loop_db has no falling 0 dB crossing\n"),
    "zero_test_step": (EXTRACTED, run_log(test_step_mv=0.0, amp_step_mv=-1.0)),
    "no_cf": (EXTRACTED.replace("X93 fb in", "X93 fb out"), GOOD),
    "no_ctest": (EXTRACTED.replace("X104 test in", "X104 test vss"), GOOD),
    "two_cf": (EXTRACTED.replace(".ends", "X95 in fb sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27\n.ends"), GOOD),
    "garbled_width": (EXTRACTED.replace("X93 fb in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27",
                                        "X93 fb in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.2.7"), GOOD),
    "multiplied_cf": (EXTRACTED.replace("l=1.27 w=1.27\nX104", "l=1.27 w=1.27 m=2\nX104"), GOOD),
    "other_cell": (EXTRACTED.replace(".subckt csa ", ".subckt th "), GOOD),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_fails_on_one_line(tmp_path, capsys, case):
    cells, log = BROKEN[case]
    code, figures, out, err = prove(run(tmp_path, cells, log), capsys)
    assert code == 2
    assert out == "" and figures == {}
    assert len(err.splitlines()) == 1 and err.startswith("proof4: "), err


def test_missing_run_folder_fails_on_one_line(tmp_path, capsys):
    code, _, out, err = prove(tmp_path / "absent", capsys)
    assert code == 2 and out == ""
    assert len(err.splitlines()) == 1 and "is missing" in err


# CSA AT TT_27
# About 5 s on one core: one op, two ac sweeps and a 4 us transient on the schematic.
def test_proof_on_the_schematic_at_tt_27(tmp_path):
    assert shutil.which("signoff"), "signoff is not on the path"
    done = subprocess.run(["signoff", "sim", "signoff/csa.toml", "proof4", "--corner", "tt_27", "--samples", "0",
                           "--schematic", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    post = (tmp_path / "spec/proof4/tt_27/post.log").read_text()
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, post.splitlines()) if match}
    assert post.splitlines()[-1].startswith("proof 4 holds"), post
    assert abs(figures["proof4_ratio"] - 1) <= 0.02


def test_wiring_between_the_plates_adds_to_them(tmp_path):
    # the extracted form: each MIM and a wiring capacitor between the same nets, in both notations
    path = tmp_path / "cells.spice"
    path.write_text(".subckt csa in test amp fb out vref ibias vdd vss\n"
                    "X93 fb in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27\n"
                    "X104 test in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27\n"
                    "Cw74 fb in 3.4337e-16\nCw261 in test 0.34641f\nCw9 amp in 1e-16\n.ends\n")
    found = proof4.plates(path)
    mim = proof4.mim_capacitance(1.27, 1.27)
    assert found["Cf"] == pytest.approx(mim + 0.34337e-15, rel=1e-9)
    assert found["Ctest"] == pytest.approx(mim + 0.34641e-15, rel=1e-9)


def test_a_garbled_wiring_capacitor_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt csa in test amp fb out vref ibias vdd vss\n"
                    "X93 fb in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27\n"
                    "X104 test in sky130_fd_pr__cap_mim_m3_1 l=1.27 w=1.27\nCw74 fb in lots\n.ends\n")
    with pytest.raises(proof4.ProofError, match="not a capacitance"):
        proof4.plates(path)
