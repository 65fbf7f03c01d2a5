import json
import math
import shutil
from pathlib import Path

import pytest

from also_sized import size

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


# THE COMMITTED DESIGN

def test_the_committed_record_is_the_sizers(copied, capsys):
    needs_tables()
    code, unchanged = run(copied)
    assert code == 0 and unchanged, capsys.readouterr().err
    out = capsys.readouterr().out
    assert "| min | 0.5 | 19 |" in out and "| mni | 0.26 | 27 |" in out
    assert "| m2p | 0.35 | 3 | 15.5 | 10.3 | 0.270 | 198 at fs_27 |" in out


def test_a_higher_gm_id_gives_more_fingers(copied, capsys):
    needs_tables()
    text = SPEC.read_text().replace("gm_id = 17.1", "gm_id = 17.4", 1)
    code, unchanged = run(copied, text, extra=["--dry-run"])
    assert code == 0 and unchanged
    assert "| min | 0.5 | 23 |" in capsys.readouterr().out


# PROOF 1
# Predictions for the committed design against ngspice at tt_27 on the schematic.

TOLERANCE = {"gm": 0.10, "ENC": 0.20}
# Listed misses: the estimate leaves out the filtered bias devices that ngspice counts in that
# group, and reads the cascodes' noise through their source conductance only (doc/noise.md).
MISSES = {"ENC cascodes (e-)", "ENC bias and filters (e-)"}


@pytest.fixture(scope="module")
def proof_rows():
    needs_tables()
    spec = size.read_spec(SPEC)
    limits = size.read_limits(ROOT / spec["limits"])
    record, devices = size.read_record(ROOT / spec["record"])
    sizer = size.Sizer(spec, limits, record, devices, LUT)
    currents, chosen = sizer.size()
    figures = sizer.predict(currents, chosen)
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


def test_proof1_dc_gain_within_3_db(proof_rows):
    ours, theirs = proof_rows["dc gain (dB)"]
    assert abs(ours - theirs) < 3, f"proof 1 mismatch: dc gain {ours:.1f} against {theirs:.1f} dB"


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


@pytest.mark.parametrize("change, said", [
    (lambda text: "not toml [", "not TOML"),
    (lambda text: text.replace("vdd = 1.2\n", ""), "no vdd"),
    (lambda text: text.replace('name = "min"', 'name = "nokit"'), "signal devices must be"),
    (lambda text: text.replace('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["nokit"]'), "unknown corner"),
    (lambda text: text.replace("enc_target = 45", "enc_target = 20"), "no design reaches the ENC target"),
    (lambda text: text.replace("margin = 0.05", "margin = 0.5", 1), "under its 500 mV"),
    (lambda text: text.replace("l = 0.5\n", "l = 0.3\n", 1), "outside the model bins"),
    (lambda text: text.replace("gm_id = 17.1", "gm_id = 45", 1), "gm_id must lie in 1 to 40"),
    (lambda text: text.replace("gm_id = 17.1", "gm_id = 31", 1), "lies outside"),
    (lambda text: text + "colour = 1\n", "unknown key colour"),
    (lambda text: text.replace("window = [0.275, 0.925]", "window = [0.275, 1.15]"), "m2p keeps"),
    (lambda text: text.replace('swing = "vdd - amp"', 'swing = "sideways"'), "swing must be one of"),
    (lambda text: text.replace('servo_ratio_from = ["rref", "rse"]', 'servo_ratio_from = ["rref", "nokit"]'),
     "no resistor nokit"),
])
def test_bad_specifications_fail_in_one_line_and_leave_the_record(copied, capsys, change, said):
    needs_tables()
    code, unchanged = run(copied, change(SPEC.read_text()))
    assert code == 1 and unchanged
    one_line_error(capsys, said)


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
