import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from also_sized import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/noise"
SMALL = ROOT / "tests/cases/lut_small"
LUT = ROOT / "build/lut"
Q = 1.602176634e-19
E = math.e
TAU = 1e-6


def enc_of(density):
    return math.sqrt(noise.enc_squared(noise.FREQUENCY, density, TAU))


# CLOSED FORMS
# Worked by hand for an ideal integrator and a CR-RC of 1 us:
#   series white  ENC^2 = e^2 e_n^2 C^2 / (8 tau q^2)
#   series 1/f    ENC^2 = e^2 C^2 K / (2 q^2), for e_n^2 = K/f
#   parallel      ENC^2 = e^2 I tau / (4 q), for 2qI

def series_white(e_n, capacitance):
    return noise.FREQUENCY * 0 + e_n ** 2 * (2 * math.pi * noise.FREQUENCY * capacitance) ** 2


@pytest.mark.parametrize("e_n, capacitance, hand", [
    (8e-9, 700e-15, 33.60),     # 2.71828 x 8e-9 x 700e-15 / (1.6022e-19 x sqrt(8e-6)) = 33.60
    (12e-9, 700e-15, 50.40),    # the same at 12 nV/rtHz, just past 50 e-
])
def test_series_white_closed_form(e_n, capacitance, hand):
    assert enc_of(series_white(e_n, capacitance)) == pytest.approx(hand, rel=2e-3), "closed form mismatch"


def test_series_white_just_past_fifty():
    assert enc_of(series_white(12e-9, 700e-15)) > 50 > enc_of(series_white(11.85e-9, 700e-15))


def series_flicker(k, capacitance):
    return k / noise.FREQUENCY * (2 * math.pi * noise.FREQUENCY * capacitance) ** 2


@pytest.mark.parametrize("k, capacitance, hand", [
    (1e-12, 700e-15, 8.399),    # 2.71828 x 700e-15 x sqrt(0.5e-12) / 1.6022e-19 = 8.399
    (36e-12, 700e-15, 50.39),   # six times the rms, just past 50 e-
])
def test_series_flicker_closed_form(k, capacitance, hand):
    assert enc_of(series_flicker(k, capacitance)) == pytest.approx(hand, rel=2e-3), "closed form mismatch"


def test_series_flicker_just_past_fifty():
    assert enc_of(series_flicker(36e-12, 700e-15)) > 50 > enc_of(series_flicker(35e-12, 700e-15))


@pytest.mark.parametrize("current, hand", [
    (7.06e-12, 9.022),          # 2.71828 x sqrt(7.06e-12 x 1e-6 / (4 x 1.6022e-19)) = 9.022
    (220e-12, 50.36),           # 220 pA, just past 50 e-
])
def test_parallel_closed_form(current, hand):
    density = 2 * Q * current * np.ones_like(noise.FREQUENCY)
    assert enc_of(density) == pytest.approx(hand, rel=2e-3), "closed form mismatch"


def test_parallel_just_past_fifty():
    assert enc_of(2 * Q * 220e-12 + 0 * noise.FREQUENCY) > 50 > enc_of(2 * Q * 215e-12 + 0 * noise.FREQUENCY)


def test_the_weight_peaks_at_the_shaper_frequency():
    peak = 1 / (2 * math.pi * TAU)
    assert noise.crrc_weight(peak, TAU) == pytest.approx(0.25), "closed form mismatch"
    assert noise.crrc_weight(10 * peak, TAU) == pytest.approx(100 / 101 ** 2), "closed form mismatch"


# THROUGH THE DEVICE TRANSFERS

class FlatTable:
    """A stand-in table whose values do not move with the point."""

    def __init__(self, gm_id, white_w, flicker_w=0.0, cgg_w=1e-15):
        self.axes = {"vgs": np.array([0.0, 1.0])}
        self.path = "flat"
        self.values = {"gm_id": gm_id, "gds_w": 1e-9, "cgg_w": cgg_w, "gmb_gm": 0.2, "sth_w": white_w,
                       "sfl_w": flicker_w, "ef": 1.0}

    def at_vgs(self, quantity, vgs, l, vds, vsb=0.0):
        if quantity == "id_w":
            return 1e-6 * vgs
        return self.values[quantity]

    def at(self, quantity, gm_id, l, vds, vsb=0.0):
        return self.values[quantity]

    def vgs_for_current(self, per_um, l, vds, vsb=0.0, diode=False):
        return per_um / 1e-6


def flat_case(devices, crossover=1e15):
    return noise.Case(corner="tt", temp=27, peaking=TAU, detector=500e-15, feedback=4e-15, test=4e-15,
                      wiring=0.0, first_stage=1.6e-12, crossover=crossover, devices=devices)


def device(name, transfer="input", **keys):
    values = dict(name=name, type="pfet_01v8_lvt", w=4.0, l=0.5, fingers=20, id=6.4e-6, vds=0.2, vsb=0.0,
                  transfer=transfer)
    values.update(keys)
    return noise.Device(**values)


def test_an_input_device_gives_the_hand_series_white():
    # gm/ID 20 at 6.4 uS gives 128 uS; 1e-24 A^2/Hz/um on 80 um is 8e-23 A^2/Hz, so e_n is
    # sqrt(8e-23)/128e-6 = 69.9 nV/rtHz on 508 fF plus 80 fF of gate.
    table = FlatTable(gm_id=20.0, white_w=1e-24)
    case = flat_case([device("min")])
    points, squares, grouped, figures = noise.estimate(case, lambda kind: table)
    e_n = math.sqrt(8e-23) / 128e-6
    hand = E * e_n * 588e-15 / (Q * math.sqrt(8 * TAU))
    assert figures["gm"] == pytest.approx(128e-6)
    assert figures["capacitance"] == pytest.approx(588e-15)
    assert grouped["pfet input"]["series white"] == pytest.approx(hand, rel=2e-3)
    assert grouped["pfet input"]["parallel"] == 0


def test_the_loop_crossover_takes_off_white_noise():
    table = FlatTable(gm_id=20.0, white_w=1e-24)
    wide = noise.estimate(flat_case([device("min")]), lambda kind: table)[2]["pfet input"]["series white"]
    slow = noise.estimate(flat_case([device("min")], crossover=1e6), lambda kind: table)[2]
    assert slow["pfet input"]["series white"] < 0.9 * wide


def test_a_shot_device_on_in_gives_the_hand_parallel():
    table = FlatTable(gm_id=20.0, white_w=1e-24)
    case = flat_case([device("min"), device("mka", "in", type="nfet_01v8", id=7.06e-12, shot=True)])
    grouped = noise.estimate(case, lambda kind: table)[2]
    assert grouped["reset"]["parallel"] == pytest.approx(9.022, rel=2e-3)
    assert grouped["reset"]["series white"] == 0


def test_a_cascode_counts_by_its_source_conductance():
    table = FlatTable(gm_id=20.0, white_w=1e-24)
    case = flat_case([device("min"), device("mci", "x", source="min")])
    points, squares, grouped, figures = noise.estimate(case, lambda kind: table)
    # gds 1e-9 A/V/um on 80 um against gm 128 uS and gmb 25.6 uS
    share = 80e-9 / (80e-9 + 153.6e-6)
    assert math.sqrt(squares["mci"]["series white"]) == pytest.approx(
        share * math.sqrt(squares["min"]["series white"]), rel=1e-9)


# GROUPS

def squares_of(values):
    return {name: {"series white": value ** 2, "series 1/f": 0.0, "parallel": 0.0} for name, value in values.items()}


@pytest.mark.parametrize("order", [("min", "mni"), ("mni", "min")])
def test_groups_add_in_power_and_pick_the_largest_in_either_order(order):
    values = {"min": 3.0, "mni": 4.0, "m2n": 12.0, "m2p": 5.0}
    case = flat_case([device(name) for name in order + ("m2n", "m2p")])
    grouped = noise.groups(case, squares_of(values))
    assert grouped["second stage"]["total"] == pytest.approx(13.0)
    assert noise.total(grouped) == pytest.approx(math.sqrt(9 + 16 + 169))
    assert noise.largest(grouped) == "second stage"


@pytest.mark.parametrize("first, second", [(4.0, 3.0), (3.0, 4.0)])
def test_the_larger_of_two_groups_wins_whichever_comes_first(first, second):
    grouped = {"pfet input": {"total": first}, "nfet input": {"total": second}}
    assert noise.largest(grouped) == ("pfet input" if first > second else "nfet input")
    flipped = dict(reversed(list(grouped.items())))
    assert noise.largest(flipped) == noise.largest(grouped)


def test_no_groups_fail():
    with pytest.raises(noise.NoiseError):
        noise.largest({})


# BAD INPUT

ONE_DEVICE = """corner = "tt"
temp = 27
peaking_s = 1e-6
[capacitance]
detector = 500e-15
feedback = 4e-15
test = 4e-15
wiring = 0.0
first_stage_output = 1.6e-12
[loop]
crossover_hz = 2e6
[[device]]
name = "min"
type = "{kind}"
w = 4.0
l = 0.5
fingers = 20
id = 6.4e-6
vds = {vds}
vsb = 0.0
transfer = "input"
"""


def run_main(tmp_path, text, lut=SMALL, capsys=None):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return noise.main([str(path), "--lut", str(lut)])


def test_a_case_on_the_small_tables_prints_its_table(tmp_path, capsys):
    assert run_main(tmp_path, ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3)) == 0
    out = capsys.readouterr().out
    assert "| pfet input (largest) |" in out
    path = tmp_path / "case.toml"
    assert noise.main([str(path), "--lut", str(SMALL), "--devices"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| min |")]
    assert len(rows) == 1 and "| pfet input |" in rows[0]


@pytest.mark.parametrize("kind, vds, lut, said", [
    ("nokit", 0.3, SMALL, "unknown device nokit"),
    ("pfet_01v8_lvt", 0.3, "missing", "is missing"),
    ("pfet_01v8_lvt", 0.9, SMALL, "outside"),
])
def test_bad_points_fail_in_one_line(tmp_path, capsys, kind, vds, lut, said):
    lut = tmp_path / "missing" if lut == "missing" else lut
    assert run_main(tmp_path, ONE_DEVICE.format(kind=kind, vds=vds), lut) == 1
    err = capsys.readouterr().err
    assert said in err and err.count("\n") == 1


@pytest.mark.parametrize("text", [
    "not toml [",
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3).replace("fingers = 20", "fingers = \"twenty\""),
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3).replace("[loop]\ncrossover_hz = 2e6\n", ""),
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3).replace('transfer = "input"', 'transfer = "sideways"'),
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3).replace('transfer = "input"', 'transfer = "x"'),
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3).replace("id = 6.4e-6", "id = nan"),
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3) + "colour = 1\n",
    ONE_DEVICE.format(kind="pfet_01v8_lvt", vds=0.3).split("[[device]]")[0],
])
def test_garbled_cases_fail_in_one_line(tmp_path, capsys, text):
    assert run_main(tmp_path, text) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1


def test_a_missing_case_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path / "none.toml"), "--lut", str(SMALL)]) == 1
    assert "is missing" in capsys.readouterr().err


# PROOF 2
# The unshaped spectrum at out from the noise bench, weighted by crrc_weight and integrated, against
# ngspice's integral through the bench's own CR-RC in the same run (tt 27 C, schematic).

def read_numbers(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return rows


def test_proof2_numpy_enc_matches_ngspice_integral():
    folder = CASES / "proof2"
    rows = [row for row in read_numbers(folder / "noise_out_spectrum.txt") if row[0] != "frequency"]
    frequency, density = np.array(rows, dtype=float).T
    assert frequency.size == 401 and frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e9)
    (word, value), = read_numbers(folder / "noise_integral.txt")
    assert word == "shaped_volts"
    (word, gain), = read_numbers(folder / "enc_gain.txt")
    weighted = noise.enc_of_output(frequency, density ** 2, float(gain), TAU)
    simulated = float(value) / float(gain)
    assert abs(weighted / simulated - 1) < 0.02, \
        f"proof 2: numpy ENC off ngspice's integral ({weighted:.2f} against {simulated:.2f} e-)"


# THE CSA CASE AGAINST NGSPICE'S TERMS

@pytest.fixture(scope="module")
def csa_terms():
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")
    case = noise.read_case(CASES / "csa_tt27.toml")
    points, squares, grouped, figures = noise.estimate(case, noise.table_source(LUT, case.corner, case.temp))
    from also_sized import enc_terms
    return grouped, enc_terms.run_parts(ROOT, case.corner, case.temp)


def test_input_series_white_within_15_percent_of_ngspice_thermal(csa_terms):
    grouped, simulated = csa_terms
    ours = math.hypot(grouped["pfet input"]["series white"], grouped["nfet input"]["series white"])
    theirs = math.hypot(simulated["pfet input"]["thermal"], simulated["nfet input"]["thermal"])
    assert abs(ours / theirs - 1) < 0.15, f"input series white {ours:.1f} against ngspice {theirs:.1f} e-"


@pytest.mark.parametrize("group", ["pfet input", "nfet input"])
def test_each_input_within_15_percent(csa_terms, group):
    grouped, simulated = csa_terms
    assert grouped[group]["series white"] == pytest.approx(simulated[group]["thermal"], rel=0.15)


def test_the_case_prints_with_ngspice_beside(capsys):
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")
    result = subprocess.run([sys.executable, "-m", "also_sized.noise", str(CASES / "csa_tt27.toml"),
                             "--lut", str(LUT), "--ngspice"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| nfet input (largest) |" in result.stdout and "ngspice thermal" in result.stdout


# TRANSFERS AGAINST AN AC INJECTION
# An ac current into a node of the cell, against the same current into `in`, at `amp` on the op
# bench's circuit at tt 27 C. The ratio is the equivalent input current per unit drain current.

INJECTIONS = {"mbx": "xbc", "m2n": "m2d", "m2p": "amp", "msb": "gni"}


@pytest.fixture(scope="module")
def injected(tmp_path_factory):
    from also_sized import enc_terms
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"kit library not found: {library}")
    folder = tmp_path_factory.mktemp("inject")
    sources = "".join(f"iinject{index} 0 {node} dc 0 ac 0\n" for index, node in enumerate(INJECTIONS.values()))
    # the netlist of the design that the case describes, not the committed one, which the sizer moves
    cell = (CASES / "csa_tt27.spice").read_text()
    assert cell.count("\n.ends csa") == 1
    (folder / "cell.spice").write_text(cell.replace("\n.ends csa", "\n" + sources + ".ends csa"))
    bench = (ROOT / "benches/csa/op.sp").read_text().split("\n.control")[0].replace("{vdd}", "1.2")
    head, body = bench.split("\n", 1)
    steps = ["ac lin 1 100k 100k", "let from_in = vm(amp)", "alter iinject acmag = 0"]
    for index in range(len(INJECTIONS)):
        if index:
            steps.append(f"alter i.xdut.iinject{index - 1} acmag = 0")
        steps += [f"alter i.xdut.iinject{index} acmag = 1", "ac lin 1 100k 100k",
                  f"print vm(amp)/ac1.from_in"]
    detector = noise.read_case(CASES / "csa_tt27.toml").detector
    (folder / "deck.sp").write_text(
        f"{head}\n.lib {library} tt\n.include cell.spice\n.param cdet={detector:g}\n"
        f".option {enc_terms.options(ROOT)}\n.temp 27\n"
        f"{body}\niinject 0 in dc 0 ac 1\n.control\n" + "\n".join(steps) + "\n.endc\n.end\n")
    (folder / ".spiceinit").write_text(enc_terms.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("vm(amp)/ac1.from_in")]
    assert result.returncode == 0 and len(found) == len(INJECTIONS), result.stdout[-400:]
    return dict(zip(INJECTIONS, found))


@pytest.mark.parametrize("name", INJECTIONS)
def test_transfers_match_an_ac_injection(injected, name):
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")
    case = noise.read_case(CASES / "csa_tt27.toml")
    tables = noise.table_source(LUT, case.corner, case.temp)
    points = {device.name: noise.operating_point(tables, case, device) for device in case.devices}
    device = next(d for d in case.devices if d.name == name)
    frequency = np.array([1e5])
    loop = 1 / (1 + (frequency / case.crossover) ** 2)
    figures = noise.circuit(case, points)
    ours = math.sqrt(float(noise.transfer_squared(case, device, points, frequency, figures)[0] / loop[0]))
    theirs = injected[name]
    assert ours == pytest.approx(theirs, rel=0.1), \
        f"{name} at {INJECTIONS[name]}: {ours:.4g} against ngspice {theirs:.4g}"
