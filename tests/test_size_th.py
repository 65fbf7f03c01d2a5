import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from also_sized import kit
from also_sized.size import main as size_main
from also_sized.size import spec as common
from also_sized.size import th

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/peak_th.toml"
LUT = ROOT / "build/lut"
RECORD = ROOT / "cells/th.json"
CASES = ROOT / "tests/cases/th_tt27"
# The hand draft that the sizer's design replaced: the switch (w 1 l 0.15, one finger), hold capacitor
# (25 um) and boost capacitor (14 um)
DRAFT = {"l": 0.15, "fingers": 1, "hold": 25.0, "boost": 14.0}
# VGS that the stress bench's clock gives the draft while it tracks at tt_27 (a probe of
# v(xdut.gb) - v(in) at 2.8 us on the schematic, 2026-12-25), and Ron from the ron bench there (the
# run of the draft's pedestal fixture, which passed 30 minutes after these three inputs)
MEASURED_VGS = {0.2: 1.17656, 0.6: 1.17372, 1.0: 1.17104}
MEASURED_RON = {0.2: 1411.73, 0.3: 1412.74, 0.4: 1413.88}


def needs_tables():
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")


@pytest.fixture(scope="module")
def sizer():
    needs_tables()
    spec = th.read_spec(SPEC)
    record, devices = common.read_record(RECORD)
    return th.Sizer(spec, th.read_limits(ROOT / spec["limits"]), record, devices, LUT)


def draft(sizer, level):
    cb = kit.mim_capacitance(DRAFT["boost"], DRAFT["boost"])
    return sizer.boosted_vgs(cb, sizer.driven_gates(DRAFT["l"], DRAFT["fingers"]), sizer.parasitic(), level)


def measured_table(name):
    return measured_pedestal(name, scale=1.0)


def measured_pedestal(name, scale=1e-3):
    found = {}
    for line in (CASES / name).read_text().splitlines()[2:]:
        words = line.split()
        if len(words) == 2:
            found[float(words[0])] = float(words[1]) * scale
    return found


# AGAINST NGSPICE AT TT_27

@pytest.mark.parametrize("level", sorted(MEASURED_VGS))
def test_boosted_vgs_matches_the_probe(sizer, level):
    assert draft(sizer, level) == pytest.approx(MEASURED_VGS[level], abs=0.01)


@pytest.mark.parametrize("level", sorted(MEASURED_RON))
def test_ron_within_20_percent_of_the_ron_bench(sizer, level):
    ron = sizer.ron(DRAFT["l"], DRAFT["fingers"], draft(sizer, level), "tt", 27)
    assert ron == pytest.approx(MEASURED_RON[level], rel=0.2)


@pytest.mark.parametrize("level", [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
def test_the_sized_ron_within_20_percent_of_the_ron_bench(sizer, level):
    design, _ = sizer.choose()
    predicted = design.figures["corners"]["tt_27"]["ron"][level]
    assert predicted == pytest.approx(measured_table("sized_ron_table.txt")[level], rel=0.2)


def test_the_sized_ron_spread_against_the_ron_bench(sizer):
    # 4.72 % predicted at tt_27 against 2.94 % read: the sizer's chord rises faster with the input
    # than the bench's, so its spread is the larger, within a factor of 2
    design, _ = sizer.choose()
    predicted = design.figures["corners"]["tt_27"]["spread_pct"]
    read = measured_table("sized_ron_table.txt")
    spread = 100 * (max(read.values()) - min(read.values())) / min(read.values())
    assert spread == pytest.approx(2.94, abs=0.01)
    assert spread < predicted < 2 * spread


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8, 1.0])
def test_pedestal_within_20_percent_of_the_pedestal_bench(sizer, level):
    ch = kit.mim_capacitance(DRAFT["hold"], DRAFT["hold"])
    predicted = sizer.pedestal(DRAFT["l"], DRAFT["fingers"], draft(sizer, level), level, ch)
    assert predicted == pytest.approx(measured_pedestal("draft_pedestal_table.txt")[level], rel=0.2)


@pytest.mark.parametrize("level", [0.2, 0.6, 1.0])
def test_the_sized_pedestal_within_20_percent_of_the_pedestal_bench(sizer, level):
    design, _ = sizer.choose()
    predicted = design.figures["corners"]["tt_27"]["pedestal"][level]
    assert predicted == pytest.approx(measured_pedestal("sized_pedestal_table.txt")[level], rel=0.2)


def test_the_body_charge_by_hand(sizer):
    # Trapezoids of the drain-to-body table: 0.2 V gives (0.655 + 0.512)/2 * 0.2 = 0.1167 fC, 1 V 0.4686 fC,
    # and 0.3 V adds half the step to 0.4 V: (0.512 + 0.4895)/2 * 0.1 = 0.05008 fC
    assert sizer.body_charge(0.2) == pytest.approx(0.1167e-15, rel=1e-6)
    assert sizer.body_charge(0.3) == pytest.approx(0.1167e-15 + 0.050075e-15, rel=1e-6)
    assert sizer.body_charge(1.0) == pytest.approx(0.4686e-15, rel=1e-6)
    assert sizer.body_charge(0.0) == 0.0


def test_sampled_noise_by_hand(sizer):
    # kT/C on 0.981 pF at 27 C: sqrt(1.380649e-23 * 300.15 / 0.981e-12) = 65.0 uV
    figures = sizer.predict(0.15, 1, 22.0)
    assert figures["ch"] == pytest.approx(kit.mim_capacitance(22.0, 22.0))
    assert figures["corners"]["tt_27"]["kt_c"] == pytest.approx(65.0e-6, rel=2e-3)


def test_the_droop_from_the_move_by_hand(sizer):
    # The largest source_drain value, 12.95 aF at 0.2 V, times the move from 0.2 to 1.0 V over Ch
    # (22 um, 0.981 pF): 12.95e-18 * 0.8 / 0.981e-12 = 10.56 uV at every corner
    figures = sizer.predict(0.15, 1, 22.0)
    expected = 12.95e-18 * 0.8 / kit.mim_capacitance(22.0, 22.0)
    assert expected == pytest.approx(10.56e-6, rel=2e-3)
    for entry in figures["corners"].values():
        assert entry["droop_move"] == pytest.approx(expected, rel=1e-9)
        assert entry["droop"] == pytest.approx(entry["droop_leak"] + expected, rel=1e-9)


def ngspice_case(name, tmp_path):
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"kit library not found: {library}")
    deck = (ROOT / "tests/cases" / name).read_text()
    assert deck.count(".lib LIBRARY tt") == 1
    (tmp_path / "deck.sp").write_text(deck.replace(".lib LIBRARY tt", f".lib {library} tt"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-400:] + result.stderr[-400:]
    return result.stdout


def test_the_source_drain_table_matches_an_ac_run(tmp_path):
    # The specification's table against the ac run that it was read from, within 2 %
    found = {}
    for line in ngspice_case("th_source_drain.sp", tmp_path).splitlines():
        if line.startswith("source_drain "):
            found[float(line.split()[1])] = float(line.split()[2])
    table = dict((volts, farads) for volts, farads in th.read_spec(SPEC)["switch"]["source_drain"])
    assert sorted(found) == sorted(table)
    for volts, farads in table.items():
        assert found[volts] == pytest.approx(farads, rel=0.02)


def test_the_droop_from_the_move_bounds_a_second_simulation(sizer, tmp_path):
    # One off finger on the sized Ch with the input moved 0.2 to 1.0 V: the sizer's figure is an upper
    # estimate, and the simulated change (0.2 uV on 2026-12-25) lies well under it. This is a bound,
    # not a match within a factor of 2 (design review W7).
    lines = [line for line in ngspice_case("th_move.sp", tmp_path).splitlines() if line.startswith("move_v ")]
    assert len(lines) == 1
    moved = abs(float(lines[0].split()[1]))
    bound = sizer.predict(0.15, 1, 22.0)["corners"]["tt_27"]["droop_move"]
    assert moved < bound / 10


@pytest.mark.parametrize("over", [False, True])
def test_the_droop_limit_just_past_and_just_under(sizer, over):
    figures = sizer.predict(0.15, 1, 22.0)
    limit = sizer.limits["droop.droop_mv"]["max"] * 1e-3
    figures["corners"]["sf_27"]["droop"] = limit * (1.001 if over else 0.999)
    said = sizer.judge(figures)
    assert (said == "droop 0.400 mV at sf_27, over 0.4 mV") if over else said == ""


# THE CHOICE

def test_the_boost_capacitor_is_the_largest_within_the_stress_bound(sizer):
    cb, side, cg, cp = sizer.boost(0.15, 1)
    bound = sizer.limits["stress.vmax_v"]["max"] - sizer.spec["boost"]["stress_margin"]
    larger = kit.mim_capacitance(side + sizer.spec["boost"]["step"], side + sizer.spec["boost"]["step"])
    assert sizer.stress(cb, cg, cp) <= bound < sizer.stress(larger, cg, cp)
    assert cb >= sizer.spec["boost"]["ratio"] * cp + cg


def test_the_chosen_design_keeps_every_bound(sizer):
    design, designs = sizer.choose()
    assert design.ok and not sizer.judge(design.figures)
    smaller = [other for other in designs if other.ok and other.hold_area < design.hold_area]
    assert not smaller


def _design(pedestals):
    corners = {pair: {"pedestal_worst": value} for pair, value in pedestals}
    return th.Design(0.15, 1, 20.0, {"corners": corners}, False, "")


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_worst_corner_in_either_order(order):
    design = _design([("tt_27", 1.1e-3), ("ff_27", 1.3e-3)][::order])
    assert "pedestal 1.30 mV at ff_27" in th.summary(design)


# THE COMMAND

@pytest.fixture
def copied(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for folder in ("cells", "signoff", "specs"):
        (tmp_path / folder).mkdir()
    shutil.copy(RECORD, tmp_path / "cells/th.json")
    shutil.copy(ROOT / "signoff/th.limits.toml", tmp_path / "signoff/th.limits.toml")
    shutil.copy(SPEC, tmp_path / "specs/peak_th.toml")
    return tmp_path


def run(folder, text=None, record=None):
    spec = folder / "specs/peak_th.toml"
    if text is not None:
        spec.write_text(text)
    if record is not None:
        (folder / "cells/th.json").write_text(json.dumps(record, indent=1) + "\n")
    before = (folder / "cells/th.json").read_bytes()
    code = size_main(["th", "--spec", str(spec), "--lut", str(LUT)])
    return code, before == (folder / "cells/th.json").read_bytes()


def test_the_committed_record_is_the_sizers(copied, capsys):
    needs_tables()
    code, unchanged = run(copied)
    assert code == 0 and unchanged, capsys.readouterr().err
    written = {device["name"]: device for device in json.loads((copied / "cells/th.json").read_text())["devices"]}
    assert written["msw"]["l"] == 0.15 and written["ch"]["w"] == written["ch"]["l"] == 22.0
    assert written["cb"]["w"] == 7.0
    assert "Chosen: msw 1 finger(s) of w 1 l 0.15" in capsys.readouterr().out


@pytest.mark.parametrize("change, said", [
    (lambda text: "not toml [", "not TOML"),
    (lambda text: text.replace("hold_time = 10e-6 ", ""), "no hold_time"),
    (lambda text: text.replace('name = "msw"', 'name = "nokit"'), "the record has no device nokit"),
    (lambda text: text.replace('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["nokit"]'), "unknown corner"),
    (lambda text: text.replace("l = [0.15, 0.25]", "l = [0.1, 0.25]"), "outside the model bins"),
    (lambda text: text.replace("fingers = [1, 4]", "fingers = [4, 1]"), "fingers must be"),
    (lambda text: text.replace("sides = [10.0, 30.0]", "sides = [10.0, 31.0]"), "sides must be"),
    (lambda text: text.replace("inputs = [0.2, 0.3,", "inputs = [0.3, 0.2,"), "inputs must rise"),
    (lambda text: text.replace("[0.0, 0.655e-15]", "[0.1, 0.655e-15]"), "drain_body must rise from 0 V"),
    (lambda text: text.replace("[0.2, 12.95e-18]", "[0.3, 12.95e-18]"), "source_drain must rise from 0.2 V or below"),
    (lambda text: text.replace("[1.0, 0.0304e-18]", "[1.0, -0.0304e-18]"), "source_drain must rise"),
    (lambda text: text.replace("source_drain = [", "source_drain = [0.1, "), "source_drain must list"),
    (lambda text: text + "colour = 1\n", "unknown key colour"),
    (lambda text: text.replace("stress_margin = 0.05 ", "stress_margin = 1.0 "), "stress_margin"),
])
def test_bad_specifications_fail_in_one_line_and_leave_the_record(copied, capsys, change, said):
    needs_tables()
    text = change(SPEC.read_text())
    assert text != SPEC.read_text(), "the case's edit found nothing to change"
    code, unchanged = run(copied, text)
    assert code == 1 and unchanged
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1 and said in err, err


def test_a_range_no_switch_meets_is_refused(copied, capsys):
    # A pedestal target of 0.1 mV asks for more hold capacitor than a 30 um MIM
    needs_tables()
    code, unchanged = run(copied, SPEC.read_text().replace("pedestal_target = 1.2e-3 ", "pedestal_target = 0.1e-3 "))
    assert code == 1 and unchanged
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("error: no switch and hold capacitor meets the bounds: pedestal")
    assert lines[1].startswith("  best design: L ") and lines[2].startswith("  bound by pedestal_target")


def test_a_switch_of_another_type_is_refused(copied, capsys):
    needs_tables()
    record = json.loads(RECORD.read_text())
    next(device for device in record["devices"] if device["name"] == "msw")["type"] = "nfet_01v8"
    code, unchanged = run(copied, record=record)
    assert code == 1 and unchanged
    assert "must be an nfet_01v8_lvt" in capsys.readouterr().err
