import json
import math
import shutil
from pathlib import Path

import pytest

from also_sized.size import csa as size

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/pixel_csa.toml"
LUT = ROOT / "build/lut"
RECORD = ROOT / "cells/csa.json"


def needs_tables():
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")


@pytest.fixture
def copied(tmp_path, monkeypatch):
    """The specification and record in a folder of their own, so a refusal can be seen to leave the
    record as it was."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "specs").mkdir()
    shutil.copy(RECORD, tmp_path / "cells/csa.json")
    shutil.copy(ROOT / "signoff/csa.limits.toml", tmp_path / "signoff/csa.limits.toml")
    shutil.copy(SPEC, tmp_path / "specs/pixel_csa.toml")
    return tmp_path


def run(folder, spec_text=None, record=None, extra=()):
    spec = folder / "specs/pixel_csa.toml"
    if spec_text is not None:
        spec.write_text(spec_text)
    if record is not None:
        (folder / "cells/csa.json").write_text(json.dumps(record, indent=1) + "\n")
    before = (folder / "cells/csa.json").read_bytes()
    code = size.main(["csa", "--spec", str(spec), "--lut", str(LUT), *extra])
    return code, before == (folder / "cells/csa.json").read_bytes()


CORNERS = ROOT / "tests/cases/size_corners"


# THE COMMITTED DESIGN

def test_the_committed_record_is_the_sizers(copied, capsys):
    needs_tables()
    code, unchanged = run(copied)
    assert code == 0 and unchanged, capsys.readouterr().err
    out = capsys.readouterr().out
    assert "| min | 0.35 | 12 |" in out and "| mni | 0.26 | 12 |" in out
    assert "| m2a | 1 | 2 |" in out and "| m2b | 1 | 5 |" in out
    assert "| m2p | 0.35 | 4 | 15.4 | 14.4 | 0.273 | 196 at fs_27 |" in out
    assert "| m2d | 0.35 | 2 |" in out
    assert "Chosen: 6 fingers of m2t, rse 18.49 um." in out
    assert "make views builds its netlist" in out


def test_size_leaves_the_views_to_make(copied, capsys):
    # A netlist written here by the sizer's own Python would be the Jinja2 fallback's where the
    # sizer runs outside the venv, and make would take it as newer than the record.
    needs_tables()
    record = json.loads(RECORD.read_text())
    record["devices"][0]["fingers"] += 1
    code, unchanged = run(copied, record=record)
    assert code == 0 and not unchanged, capsys.readouterr().err
    assert not (copied / "build").exists()
    assert json.loads((copied / "cells/csa.json").read_text()) == json.loads(RECORD.read_text())


def test_the_record_keeps_the_specifications_bench_conditions(copied, capsys):
    needs_tables()
    text = SPEC.read_text().replace("peaking = 1e-6 ", "peaking = 1.5e-6 ", 1)
    assert text != SPEC.read_text()
    code, unchanged = run(copied, text, extra=["--out", "sized.json"])
    assert code == 0, capsys.readouterr().err
    assert json.loads((copied / "sized.json").read_text())["bench"] == {
        "detector": 500e-15, "full_scale": 1e-15, "peaking": 1.5e-6}


def fingers_of(out, name):
    row = next(line for line in out.splitlines() if line.startswith(f"| {name} |"))
    return int(row.split("|")[3])


MIN_SEARCH = "gm_id = [12.0, 22.0]\nl = [0.35, 0.5, 1.0]\n"


@pytest.mark.parametrize("lower, higher", [(17.1, 17.4), (17.4, 17.1)])
def test_a_higher_gm_id_gives_more_fingers(copied, capsys, lower, higher):
    """The input's gm/ID fixed at two values, given in both orders: the higher one takes more fingers."""
    needs_tables()
    found = {}
    for value in (lower, higher):
        text = SPEC.read_text().replace(MIN_SEARCH, f"gm_id = {value}\nl = 0.5\n", 1)
        assert text != SPEC.read_text()
        code, unchanged = run(copied, text, extra=["--dry-run"])
        assert code == 0 and unchanged
        found[value] = fingers_of(capsys.readouterr().out, "min")
    assert found[17.4] > found[17.1]


# PROOF 1
# Predictions for the committed design against ngspice at tt_27 on the schematic.

TOLERANCE = {"gm": 0.10, "ENC": 0.20}
# Listed misses: the estimate leaves out the filtered bias devices that ngspice counts in that group
# (doc/noise.md), and the follower reads 0.791 of ngspice on the pair stage's design (design review
# X8). The cascodes, a miss at 0.769 on the design of 13788a8, read 0.886 on the chosen design and are held.
MISSES = {"ENC bias and filters (e-)", "ENC follower (e-)"}


@pytest.fixture(scope="module")
def proof_rows():
    needs_tables()
    spec = size.read_spec(SPEC)
    limits = size.read_limits(ROOT / spec["limits"])
    record, devices = size.read_record(ROOT / spec["record"])
    sizer = size.Sizer(spec, limits, record, devices, LUT)
    trial, _ = sizer.choose()
    currents, chosen, figures = trial.currents, trial.chosen, trial.figures
    measured, terms = size.simulated(ROOT)
    return {label: (ours, theirs) for label, ours, theirs in size.proof_rows(chosen, figures, measured, terms)}


def checked(rows, kind):
    return [label for label in rows if label.startswith(kind) and label not in MISSES
            and not label.startswith("ENC total")]


@pytest.mark.parametrize("kind", ["gm", "ENC"])
def test_proof1_within_tolerance(proof_rows, kind):
    labels = checked(proof_rows, kind)
    assert len(labels) >= 5
    off = [f"{label}: {proof_rows[label][0]:.4g} against {proof_rows[label][1]:.4g}" for label in labels
           if abs(proof_rows[label][0] / proof_rows[label][1] - 1) > TOLERANCE[kind]]
    assert not off, "proof 1 mismatch: " + "; ".join(off)


@pytest.mark.xfail(reason="listed miss of proof 1: 81.6 against 76.6 dB on the pair stage (design review X8)",
                   strict=False)
def test_proof1_dc_gain_within_3_db(proof_rows):
    ours, theirs = proof_rows["open-loop gain at 10 Hz (dB)"]
    assert abs(ours - theirs) < 3, f"proof 1 mismatch: open-loop gain at 10 Hz {ours:.1f} against {theirs:.1f} dB"


@pytest.mark.parametrize("label", sorted(MISSES))
@pytest.mark.xfail(reason="listed miss of proof 1 (doc/sizing.md)", strict=False)
def test_proof1_listed_misses(proof_rows, label):
    ours, theirs = proof_rows[label]
    assert abs(ours / theirs - 1) <= TOLERANCE["ENC"]


def test_proof1_tolerances_catch_a_factor_of_two():
    rows = {"gm min (uS)": (200.0, 100.0), "ENC second stage (e-)": (10.0, 10.5)}
    assert checked(rows, "gm") == ["gm min (uS)"]
    assert abs(rows["gm min (uS)"][0] / rows["gm min (uS)"][1] - 1) > TOLERANCE["gm"]


def test_proof_refuses_a_record_that_is_not_the_sizing(copied, capsys):
    needs_tables()
    record = json.loads(RECORD.read_text())
    next(d for d in record["devices"] if d["name"] == "min")["fingers"] = 20
    code, unchanged = run(copied, record=record, extra=["--dry-run", "--proof"])
    assert code == 1 and unchanged
    assert "needs the sized record" in capsys.readouterr().err


# BAD INPUT

def one_line_error(capsys, said):
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1 and said in err, err


def refusal(capsys, said, design=True):
    """A refusal names what the nearest design lacks, its ENC, pm and idd, and the inputs that bound it."""
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("error: ") and said in lines[0], lines
    assert lines[-1].startswith("  bound by "), lines
    if design:
        assert len(lines) == 3 and lines[1].startswith("  best design: ENC ") and " pm " in lines[1] and " idd " in lines[1]
    else:
        assert len(lines) == 2
    return lines


@pytest.mark.parametrize("change, said", [
    (lambda text: "not toml [", "not TOML"),
    (lambda text: text.replace("vdd = 1.2\n", ""), "no vdd"),
    (lambda text: text.replace('name = "min"', 'name = "nokit"'), "signal devices must be"),
    (lambda text: text.replace('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["nokit"]'), "unknown corner"),
    (lambda text: text.replace("l = [0.35, 0.5, 1.0]", "l = [0.3, 0.5, 1.0]", 1), "outside the model bins"),
    (lambda text: text.replace("gm_id = [12.0, 22.0]", "gm_id = [12.0, 45.0]", 1), "gm_id must lie in 1 to 40"),
    (lambda text: text.replace("gm_id = [12.0, 22.0]", "gm_id = [22.0, 12.0]", 1), "the least first"),
    (lambda text: text.replace("gm_id = [12.0, 22.0]", "gm_id = []", 1), "empty list"),
    (lambda text: text.replace("l = [0.35, 0.5, 1.0]", "l = [0.5, 0.5]", 1), "repeat one"),
    (lambda text: text.replace("idd_budget = 8.6e-6", "idd_budget = 2.0e-6"), "leaves no current"),
    (lambda text: text.replace("sink_fingers = [3, 7]", "sink_fingers = [7, 3]"), "sink_fingers must be"),
    (lambda text: text.replace("sink_fingers = [3, 7]", "sink_fingers = [3.5, 7]"), "sink_fingers must be"),
    (lambda text: text.replace('second_stage = "nfet pair with a tail into a pfet mirror"',
                               'second_stage = "nfet into a pfet mirror"'), "the one the sizer models"),
    (lambda text: text.replace("mirror_ratio = 2 ", "mirror_ratio = 0 "), "mirror_ratio must be"),
    (lambda text: text.replace('pair_reference = "mbrd"', 'pair_reference = "nokit"'), "the record has no device nokit"),
    (lambda text: text.replace('resistor = "rse"', 'resistor = "rref"'), "lower resistor"),
    (lambda text: text.replace("enc_tolerance = 0.005", "enc_tolerance = 0.5"), "enc_tolerance must lie"),
    (lambda text: text.replace("idd_budget = 8.6e-6", 'idd_budget = "nine"'), "idd_budget must be a number"),
    (lambda text: text + "colour = 1\n", "unknown key colour"),
    (lambda text: text.replace('swing = "vdd - amp"', 'swing = "sideways"'), "swing must be one of"),
    (lambda text: text.replace('servo_ratio_from = ["rref", "rse"]', 'servo_ratio_from = ["rref", "nokit"]'),
     "no resistor nokit"),
])
def test_bad_specifications_fail_in_one_line_and_leave_the_record(copied, capsys, change, said):
    needs_tables()
    text = change(SPEC.read_text())
    assert text != SPEC.read_text(), "the case's edit found nothing to change"
    code, unchanged = run(copied, text)
    assert code == 1 and unchanged
    one_line_error(capsys, said)


# A refusal: the specification reads well, but no design meets it
@pytest.mark.parametrize("change, said, bound", [
    (lambda text: text.replace("enc_target = 45", "enc_target = 20"), "no design reaches the ENC target",
     "enc_target (20 e-); of the ENC"),
    (lambda text: text.replace("margin = 0.05", "margin = 0.5", 1), "under its 500 mV", "the margin of signal"),
    (lambda text: text.replace("pm_target = 78.0", "pm_target = 95.0"), "under the target of 95 deg",
     "split.pm_target (95 deg)"),
    (lambda text: text.replace("crossover_max = 2.1e6", "crossover_max = 1.0e3"), "over the bound of 0.001 MHz",
     "split.crossover_max (0.001 MHz"),
    (lambda text: text.replace("crossover_max = 2.1e6", "crossover_max = 0.5e6"), "no design reaches the ENC target",
     "enc_target (45 e-)"),
    (lambda text: text.replace("margin = 0.02", "margin = 0.2"), "m2t keeps", "the margin of fixed m2t (200 mV)"),
    (lambda text: text.replace("window = [0.275, 0.925]", "window = [0.275, 1.15]"), "m2p keeps",
     "the margin of signal m2p"),
])
def test_a_refusal_names_the_best_design_and_its_bounds(copied, capsys, change, said, bound):
    needs_tables()
    text = change(SPEC.read_text())
    assert text != SPEC.read_text(), "the case's edit found nothing to change"
    code, unchanged = run(copied, text)
    assert code == 1 and unchanged
    lines = refusal(capsys, said)
    assert bound in lines[-1], lines


def test_a_refusal_without_a_design_in_the_tables(copied, capsys):
    needs_tables()
    text = SPEC.read_text().replace("gm_id = [12.0, 22.0]\nl = [0.35, 0.5, 1.0]", "gm_id = 31\nl = 0.5", 1)
    code, unchanged = run(copied, text)
    assert code == 1 and unchanged
    refusal(capsys, "outside the tables", design=False)


@pytest.mark.parametrize("full_scale, fits", [(1.30e-15, True), (1.32e-15, False)])
def test_the_full_scale_must_fit_the_window(full_scale, fits):
    # cf is 4.0328 fF and the window leaves 325 mV below vref: 1.30 fC moves amp 322 mV, 1.32 fC 327 mV
    needs_tables()
    spec = size.read_spec(SPEC)
    spec["full_scale"] = full_scale
    record, devices = size.read_record(RECORD)
    sizer = size.Sizer(spec, size.read_limits(ROOT / spec["limits"]), record, devices, LUT)
    if fits:
        sizer.check_swing()
    else:
        with pytest.raises(size.SizeError, match="moves amp 327 mV, past the window's 325 mV"):
            sizer.check_swing()


@pytest.mark.parametrize("name, key, value, said", [
    ("min", "type", "nokit", "unknown device nokit"),
    ("cf", "w", 0.9, "MIM side 0.9 um cannot be drawn"),
    ("cx", "l", 31, "MIM side 31 um cannot be drawn"),
])
def test_bad_records_fail_in_one_line(copied, capsys, name, key, value, said):
    needs_tables()
    record = json.loads(RECORD.read_text())
    next(d for d in record["devices"] if d["name"] == name)[key] = value
    code, unchanged = run(copied, record=record)
    assert code == 1 and unchanged
    one_line_error(capsys, said)


def test_a_missing_table_set_fails(copied, capsys):
    before = (copied / "cells/csa.json").read_bytes()
    code = size.main(["csa", "--spec", str(copied / "specs/pixel_csa.toml"), "--lut", str(copied / "none")])
    assert code == 1 and before == (copied / "cells/csa.json").read_bytes()
    one_line_error(capsys, "is missing")


def test_a_missing_specification_fails(copied, capsys):
    assert size.main(["csa", "--spec", str(copied / "none.toml")]) == 1
    one_line_error(capsys, "is missing")


def test_mim_capacitance_matches_ngspice():
    # cf, cx and cc of the csa at tt in an ac run of the kit's model: 4.0328 fF, 1.5848 pF, 1.8180 pF
    from also_sized import kit
    assert kit.mim_capacitance(1.27, 1.27) == pytest.approx(4.0328e-15, rel=1e-4)
    assert kit.mim_capacitance(28, 28) == pytest.approx(1.5848e-12, rel=1e-4)
    assert kit.mim_capacitance(30, 30) == pytest.approx(1.8180e-12, rel=1e-4)


def test_mim_parameters_missing_fail():
    from also_sized import kit
    with pytest.raises(kit.KitError):
        kit.mim_capacitance(2, 2, text=".param sw_cap_mim_ca = {2e-15}\n")


# THE CHOICE

class _Point:
    def __init__(self, fingers):
        self.fingers = fingers


def _trial(enc, fingers, ok=True, pm=80.0, lost=(), crossover=1.5e6):
    return size.Trial(currents={}, chosen={"min": _Point(fingers)},
                      figures={"enc": enc, "pm_deg": pm, "idd_ua": 9.0, "crossover_hz": crossover},
                      plan={"min": (17.0, 0.5)}, sink=3, resistor=16.0, lost=list(lost), ok=ok)


class _Spec:
    spec = {"split": {"enc_tolerance": 0.005, "pm_target": 78.0, "crossover_max": 1.75e6, "sink_fingers": [3, 7],
                      "idd_budget": 8.6e-6}}
    plan = {"min": {"margin": 0.05}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_enc_wins_in_either_order(order):
    trials = [_trial(31.0, 10), _trial(32.0, 5)][::order]
    assert size.Sizer.best(_Spec(), trials, ["min"]).enc == 31.0


@pytest.mark.parametrize("order", [1, -1])
def test_within_the_tolerance_the_least_gate_wins(order):
    # 31.15 is 0.48 % over 31.0, inside 0.5 %; 31.16 is 0.52 %, just past it
    inside = [_trial(31.0, 10), _trial(31.15, 6)][::order]
    assert size.Sizer.best(_Spec(), inside, ["min"]).chosen["min"].fingers == 6
    past = [_trial(31.0, 10), _trial(31.16, 6)][::order]
    assert size.Sizer.best(_Spec(), past, ["min"]).chosen["min"].fingers == 10


def test_a_refused_design_never_wins():
    trials = [_trial(30.0, 4, ok=False), _trial(31.0, 10)]
    assert size.Sizer.best(_Spec(), trials, ["min"]).enc == 31.0
    assert size.Sizer.best(_Spec(), [_trial(30.0, 4, ok=False)], ["min"]) is None


def test_the_refusal_names_the_worst_lost_margin_and_the_best_pm():
    lost = _trial(30.0, 4, ok=False, lost=[("min", "ss_27", 0.04), ("min", "fs_27", 0.01)])
    reason, near, bounds = size.Sizer.refusal(_Spec(), [lost])
    assert "min keeps 10 mV of VDS over vdsat at fs_27, under its 50 mV" in reason
    assert near is lost and "the margin of signal min (50 mV)" in bounds
    low = [_trial(30.0, 4, ok=False, pm=70.0), _trial(31.0, 4, ok=False, pm=75.0)]
    for trials in (low, low[::-1]):
        reason, near, bounds = size.Sizer.refusal(_Spec(), trials)
        assert "pm 75.0 deg at best" in reason and near.figures["pm_deg"] == 75.0 and "split.pm_target (78 deg)" in bounds
    fast = [_trial(30.0, 4, ok=False, crossover=1.9e6), _trial(31.0, 4, ok=False, crossover=1.8e6)]
    for trials in (fast, fast[::-1]):
        reason, near, bounds = size.Sizer.refusal(_Spec(), trials)
        assert "crossover 1.80 MHz at least" in reason and near.figures["crossover_hz"] == 1.8e6
    assert size.Sizer.refusal(_Spec(), [])[1] is None


@pytest.fixture(scope="module")
def split_sizer():
    needs_tables()
    spec = size.read_spec(SPEC)
    record, devices = size.read_record(RECORD)
    return size.Sizer(spec, size.read_limits(ROOT / spec["limits"]), record, devices, LUT)


def test_the_servo_resistor_puts_idd_just_under_the_budget(split_sizer):
    """Hand check of the split: idd at the chosen length is within the budget, and one step shorter
    it is over; the first stage's current is the servo reference times the resistor ratio."""
    sizer = split_sizer
    budget = sizer.spec["split"]["idd_budget"]
    sizer.set_split(3)
    length = sizer.device("rse")["l"]
    currents = sizer.currents()
    assert sizer.idd(currents) <= budget
    ratio = sizer.resistance(sizer.segments("rref")) / (995.0 * length + 2 * 485.0)
    assert currents["nfet input"] == pytest.approx(ratio * currents["servo reference"], rel=1e-9)
    sizer.device("rse")["l"] = round(length - 0.01, 6)
    assert sizer.idd(sizer.currents()) > budget
    sizer.device("rse")["l"] = length


def test_the_tail_split_matches_ngspice_at_tt_27(split_sizer):
    """The tail's current and its parting between m2d's branch and m2p's, predicted from the tables,
    against the opdev bench's per-finger currents at tt_27 times the committed fingers: tail 6 x 0.2076 uA,
    m2a 2 x 0.1501 uA, m2b 5 x 0.1891 uA, all within 3 %."""
    sizer = split_sizer
    sizer.set_split(6)
    currents = sizer.currents()
    log = dict(line.split(" = ") for line in (CORNERS / "opdev/tt_27/run.log").read_text().splitlines()
               if line.startswith("id_"))
    assert currents["second stage tail"] == pytest.approx(6 * float(log["id_m2t"]), rel=0.03)
    assert currents["second stage input"] == pytest.approx(2 * float(log["id_m2a"]), rel=0.03)
    assert currents["second stage output"] == pytest.approx(5 * float(log["id_m2b"]), rel=0.03)
    sizer.set_split(3)


def test_more_sink_fingers_leave_less_for_the_first_stage(split_sizer):
    sizer = split_sizer
    sizer.set_split(2)
    two = (sizer.device("rse")["l"], sizer.currents()["pfet input"])
    sizer.set_split(4)
    four = (sizer.device("rse")["l"], sizer.currents()["pfet input"])
    assert four[0] > two[0] and four[1] < two[1]
    sizer.set_split(3)


# MARGINS AT THE BIAS POINT NGSPICE SOLVES (--corners)



def test_corner_logs_give_the_headroom_by_hand():
    spec = size.read_spec(SPEC)
    logs = size.corner_logs(CORNERS, ["tt_27", "ff_m40"])
    solved = size.solved_margins(logs, spec)
    # min at ff_m40: 114.116 - 55.3143 mV
    assert solved[("min", "ff_m40")] == pytest.approx(0.0588017, abs=1e-7)
    # m2p at tt_27, its VSD moved to amp's upper edge: 595.065 mV + 0.604681 V - 0.925 V - 69.6644 mV
    assert solved[("m2p", "tt_27")] == pytest.approx(0.2050816, abs=1e-7)
    # m2b at ff_m40, its VDS moved with amp to the lower edge: 496.79 mV + 0.275 V - 0.605452 V - 45.0913 mV
    assert solved[("m2b", "ff_m40")] == pytest.approx(0.1212467, abs=1e-7)


@pytest.mark.parametrize("order", [1, -1])
def test_lost_margins_just_past_the_limit_in_either_order(order):
    plan = {"min": {"margin": 0.05}, "mni": {"margin": 0.05}}
    margins = dict([(("min", "ss_27"), 0.0499), (("mni", "ff_m40"), 0.0501), (("min", "tt_27"), 0.0300)][::order])
    assert size.lost_margins(margins, plan) == [("min", "tt_27", 0.0300), ("min", "ss_27", 0.0499)]


@pytest.mark.parametrize("edit, said", [
    (lambda text: text.replace("vdsat_m2p_mv = 69.6644\n", ""), "holds no vdsat_m2p_mv"),
    (lambda text: text.replace("vdsat_m2p_mv = 69.6644", "vdsat_m2p_mv = 6x.3"), "not a number"),
    (lambda text: text.replace("vdsat_m2p_mv = 69.6644", "vdsat_m2p_mv = nan"), "vdsat_m2p_mv = nan"),
    (lambda text: "", "holds no amp_v"),
])
def test_bad_corner_logs_fail(tmp_path, edit, said):
    folder = tmp_path / "opdev/tt_27"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(edit((CORNERS / "opdev/tt_27/run.log").read_text()))
    with pytest.raises(size.SizeError, match=said):
        size.corner_logs(tmp_path, ["tt_27"])


def test_a_missing_corner_log_fails(tmp_path):
    with pytest.raises(size.SizeError, match="left no log at ss_m40"):
        size.corner_logs(CORNERS, ["tt_27", "ss_m40"])
