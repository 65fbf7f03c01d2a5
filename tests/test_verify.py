import shutil
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from also_sized import verify
from also_sized.size import csa as sizing
from also_sized.size.spec import read_record

ROOT = Path(__file__).resolve().parents[1]
LUT = ROOT / "build/lut"
CASES = ROOT / "tests/cases/verify"


# COMMAND LINE

@pytest.fixture
def project(tmp_path):
    for name in ("cells/csa.json", "signoff/csa.limits.toml", "build/lut/manifest.json"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        source = ROOT / name
        if source.is_file():
            shutil.copy(source, tmp_path / name)
        else:
            (tmp_path / name).write_text("{}")
    return tmp_path


@pytest.mark.parametrize("words, said", [
    (["th"], "verify knows the csa only"),
    (["csa", "--corners", "tt", "nokit"], "unknown corner nokit; the specification has tt, ss, ff, sf, fs"),
    (["csa", "--mc", "30"], "--mc needs --seed"),
    (["csa", "--mc", "-1", "--seed", "11"], "--mc must not be negative"),
    (["csa", "--mc", "many"], "invalid int value"),
    (["csa", "-j", "0"], "-j must be at least 1"),
])
def test_bad_commands_end_in_one_line(project, capsys, words, said):
    assert verify.main(words, root=project) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1 and said in err, err


@pytest.mark.parametrize("missing, said", [
    ("cells/csa.json", "the sizing record cells/csa.json is missing"),
    ("build/lut/manifest.json", "no tables in build/lut"),
])
def test_a_missing_record_or_tables_end_in_one_line(project, capsys, missing, said):
    (project / missing).unlink()
    assert verify.main(["csa"], root=project) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and said in err, err


def test_the_corners_of_the_named_processes_in_the_specifications_order():
    corners, _ = verify.limits_corners(ROOT / "signoff/csa.limits.toml")
    assert verify.pairs_for(corners, ["ss", "tt"]) == ["tt_27", "tt_m40", "ss_27", "ss_m40"]
    assert verify.split_pair("ss_m40") == ("ss", -40) and verify.split_pair("tt_27") == ("tt", 27)


# SIGNOFF'S OUTPUT

def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_figures_are_read_from_echo_and_meas_lines(tmp_path):
    write_run(tmp_path / "spec/loop/tt_27", "pm_deg = 83.88\nplateau_db          =  3.91600e+01 at=  8.0e+04\n"
              "crossover_hz = not-a-number\nnoise\n")
    found = verify.read_runs(tmp_path, ("loop",), "tt_27")
    assert found == {"loop.pm_deg": 83.88, "loop.plateau_db": 39.16}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="holds no run.log"):
        verify.read_runs(tmp_path, ("op",), "tt_27")


@pytest.mark.parametrize("text, said", [(None, "is missing"), ("where,value\ntt_27,1\n", "no row, where")])
def test_a_missing_or_garbled_values_file_fails(tmp_path, text, said):
    if text is not None:
        (tmp_path / "spec").mkdir()
        (tmp_path / "spec/values.csv").write_text(text)
    with pytest.raises(verify.VerifyError, match=said):
        verify.read_values(tmp_path)


def test_samples_are_taken_in_their_order(tmp_path):
    for number in (110010, 110002, 110001):
        (tmp_path / f"spec/op/tt_27_sample_{number}").mkdir(parents=True)
    (tmp_path / "spec/op/tt_27").mkdir()
    assert verify.sample_folders(tmp_path) == ["tt_27_sample_110001", "tt_27_sample_110002", "tt_27_sample_110010"]


def fake_signoff(tmp_path, monkeypatch, lines, code, runs=()):
    """A signoff that writes the run logs of runs, (bench, place, ended), under its --out, then prints
    lines and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"""#!{sys.executable}
import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
for bench, place, ended in {list(runs)!r}:
    (out / "spec" / bench / place).mkdir(parents=True, exist_ok=True)
    text = "figures\\n" + ("Note: Simulation executed from .control section\\n" if ended else "")
    (out / "spec" / bench / place / "run.log").write_text(text)
print({chr(10).join(lines)!r})
sys.exit({code})
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")


def test_progress_once_a_place_has_every_bench(tmp_path, monkeypatch):
    runs = [("op", "tt_27", True), ("loop", "tt_27", True), ("op", "tt_m40", True), ("loop", "tt_m40", False),
            ("op", "tt_27_sample_110001", True), ("loop", "tt_27_sample_110001", True)]
    fake_signoff(tmp_path, monkeypatch, ["op tt_27: idd_ua=8.7", "row idd, met on the schematic: 8.7 uA",
                                         "Not a sign-off."], 0, runs)
    said = []
    rows = verify.signoff_sim(tmp_path, ("op", "loop"), ["tt_27", "tt_m40"], tmp_path / "out", 0, None, True, 1,
                              "corners", 0.0, say=said.append, poll=0.05)
    assert sorted(line.split(" done")[0] for line in said) == ["corners: tt_27", "corners: tt_27_sample_110001"]
    assert rows == ["row idd, met on the schematic: 8.7 uA"]


def test_a_stale_run_folder_is_not_progress(tmp_path):
    log = tmp_path / "spec/op/tt_27/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Note: Simulation executed from .control section\n")
    assert verify.finished_places(tmp_path, ("op",), log.stat().st_mtime + 10) == []
    assert verify.finished_places(tmp_path, ("op",), log.stat().st_mtime - 10) == ["tt_27"]


def test_a_failed_signoff_ends_on_its_last_line(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, ["op tt_27: idd_ua=8.7", "error: no such bench"], 1)
    with pytest.raises(verify.VerifyError, match="signoff sim failed: error: no such bench"):
        verify.signoff_sim(tmp_path, ("op",), ["tt_27"], tmp_path / "out", 0, None, True, 1, "corners", 0.0,
                           say=lambda line: None, poll=0.05)


# FIGURES

def test_statistics_by_hand():
    mean, sigma, least, largest = verify.statistics_of([4.0, 1.0, 3.0, 2.0])
    assert mean == 2.5 and sigma == pytest.approx(1.2909944) and (least, largest) == (1.0, 4.0)
    with pytest.raises(verify.VerifyError):
        verify.statistics_of([])


def test_charge_gain_by_hand():
    # 1/4 fF is 250 mV/fC, and a 40 dB plateau (T = 100) takes 100/101 of it: 247.52 mV/fC
    assert verify.charge_gain({"plateau_db": 40.0, "cf": 4e-15}) == pytest.approx(247.5248, rel=1e-6)


ROWS = [{"name": "idd", "max": 10, "unit": "uA"}, {"name": "pm", "min": 60, "unit": "deg"},
        {"name": "charge_gain", "min": 125, "max": 500, "unit": "mV/fC"}, {"name": "area", "max": 10000, "unit": "um2"}]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_row_is_the_least_margin_in_either_order(order):
    values = [{"row": "idd", "where": "tt_27", "value": "8.6"}, {"row": "idd", "where": "sf_27", "value": "9.9"},
              {"row": "pm", "where": "ss_m40", "value": "72.9"}, {"row": "pm", "where": "tt_27", "value": "83.9"},
              {"row": "charge_gain", "where": "ss_27", "value": "130"},
              {"row": "charge_gain", "where": "ff_27", "value": "490"}][::order]
    lines = verify.worst_rows(ROWS, values)
    assert "| idd | at most 10 uA | 9.9 uA | sf_27 | 0.1 uA |" in lines
    assert "| pm | at least 60 deg | 72.9 deg | ss_m40 | 12.9 deg |" in lines
    assert "| charge_gain | at least 125 and at most 500 mV/fC | 130 mV/fC | ss_27 | 5 mV/fC |" in lines
    assert "| area | at most 10000 um2 | not run by verify | | |" in lines


def test_a_row_past_its_limit_shows_a_negative_margin():
    lines = verify.worst_rows(ROWS[:1], [{"row": "idd", "where": "sf_27", "value": "10.01"}])
    assert lines[-1] == "| idd | at most 10 uA | 10.01 uA | sf_27 | -0.01 uA |"


# PREDICTIONS AT A CORNER AGAINST NGSPICE

@pytest.fixture(scope="module")
def sized():
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")
    spec = sizing.read_spec(ROOT / "specs/pixel_csa.toml")
    record, devices = read_record(ROOT / spec["record"])
    sizer = sizing.Sizer(spec, sizing.read_limits(ROOT / spec["limits"]), record, devices, LUT)
    trial, _ = sizer.choose()
    return sizer, trial


def test_the_prediction_at_tt_27_is_the_sizers(sized):
    sizer, trial = sized
    _, _, figures = sizer.at_corner("tt", 27, trial.chosen)
    assert figures["enc"] == pytest.approx(trial.figures["enc"], rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(trial.figures["pm_deg"], rel=1e-9)


def test_the_prediction_at_tt_m40_against_ngspice(sized):
    # A second simulation at another corner than proof 1's: gm within 5 % catches tables read at the
    # wrong temperature (gm of mni is 17 % apart between tt_27 and tt_m40)
    sizer, trial = sized
    measured = tomllib.loads((CASES / "tt_m40_schematic.toml").read_text())
    chosen, figures = sizer.at_corner("tt", -40, trial.chosen)[1:]
    assert chosen["min"].gm == pytest.approx(measured["gm_min"], rel=0.05)
    assert chosen["mni"].gm == pytest.approx(measured["gm_mni"], rel=0.05)
    assert figures["idd_ua"] == pytest.approx(measured["idd_ua"], rel=0.05)
    assert figures["pm_deg"] == pytest.approx(measured["pm_deg"], abs=3)
    assert figures["crossover_hz"] == pytest.approx(measured["crossover_hz"], rel=0.25)
    assert figures["enc"] == pytest.approx(measured["enc_full_shot_e"], rel=0.2)
    assert verify.charge_gain(figures) == pytest.approx(measured["mv_per_fc_amp"], rel=0.05)
    _, warm, _ = sizer.at_corner("tt", 27, trial.chosen)
    assert abs(warm["mni"].gm / chosen["mni"].gm - 1) > 0.1


# DATASHEET

def test_the_datasheet_names_its_command_and_commit(tmp_path):
    point = SimpleNamespace(gm=100e-6, fingers=2)
    chosen = {name: point for name in verify.SIGNAL}
    figures = {"dc_gain_db": 80.0, "plateau_db": 40.0, "crossover_hz": 2e6, "pm_deg": 80.0, "idd_ua": 8.6,
               "enc": 32.0, "cf": 4e-15, "enc_groups": {"pfet input": {"total": 15.0}}}
    measured = {"opdev.gm_min": 50e-6, "loop.pm_deg": 79.0, "ac.gain_1hz_db": 71.37}
    args = SimpleNamespace(corners=["tt"], seed=11)
    origin = "`also-sized verify csa --corners tt` at commit abc1234 on 2026-12-25, 2.0 min"
    text = verify.datasheet(args, tmp_path, "also-sized verify csa --corners tt --reuse", origin, ["tt_27"],
                            {"tt_27": (chosen, figures)}, {"tt_27": measured}, {}, [], None, ["row enc, met"], [],
                            ROWS[:1], "extracted")
    first = text.splitlines()[0]
    assert first.startswith("<!-- generated by `also-sized verify csa --corners tt --reuse` at commit ")
    assert f"The simulated figures below come from the runs of {origin}, on the extracted netlist." in text
    assert "| gm min (uS) | 100 | 100 | 1.000 |" in text
    assert "| phase margin (deg) | 80 | 79 | 1.013 |" in text
    assert "| open-loop gain at 10 Hz (dB) | 80 | n/a | n/a |" in text
    assert "at 1 Hz the ac bench reads 71.37 dB at tt_27." in text


@pytest.mark.parametrize("order", [1, -1])
def test_the_gain_note_names_the_least_1_hz_gain_in_either_order(order):
    measured = {"tt_27": {"ac.gain_1hz_db": 71.37}, "ff_27": {"ac.gain_1hz_db": 68.30},
                "ss_m40": {"ac.gain_1hz_db": 73.20}}
    note = verify.gain_note(list(measured)[::order], measured)
    assert "at 1 Hz the ac bench reads 68.30 dB at ff_27, the lowest, to 73.20 dB at ss_m40." in note
    assert note.startswith("The dc_gain rows, and the open-loop gain in the tables below, are the ac bench's "
                           "reading at 10 Hz.")


def test_a_corner_without_the_1_hz_gain_fails():
    measured = {"tt_27": {"ac.gain_1hz_db": 71.37}, "ff_27": {"ac.dc_gain_db": 75.54}}
    with pytest.raises(verify.VerifyError, match="printed no gain_1hz_db at ff_27"):
        verify.gain_note(["tt_27", "ff_27"], measured)
    with pytest.raises(verify.VerifyError, match="at any corner"):
        verify.gain_note([], measured)


# R AND C

def test_the_rc_corners_are_tt_27_and_each_rows_worst_in_either_order():
    measured = {"tt_27": {"noise.enc_e": 40.0, "op.idd_ua": 8.7, "ac.dc_gain_db": 79.0, "loop.pm_deg": 78.0},
                "fs_27": {"noise.enc_e": 40.3, "op.idd_ua": 8.6, "ac.dc_gain_db": 78.0, "loop.pm_deg": 76.0},
                "ss_m40": {"noise.enc_e": 39.0, "op.idd_ua": 8.5, "ac.dc_gain_db": 80.0, "loop.pm_deg": 72.9},
                "ff_27": {"noise.enc_e": 39.5, "op.idd_ua": 8.8, "ac.dc_gain_db": 75.6, "loop.pm_deg": 80.0}}
    for pairs in (list(measured), list(measured)[::-1]):
        assert sorted(verify.rc_corners(pairs, measured)) == ["ff_27", "fs_27", "ss_m40", "tt_27"]
        assert verify.rc_corners(pairs, measured)[0] == "tt_27"


def test_the_rc_changes_by_hand():
    lines = verify.rc_table(["tt_27"], {"tt_27": {"noise.enc_e": 40.0, "ac.dc_gain_db": 79.5, "loop.pm_deg": 77.66}},
                            {"tt_27": {"noise.enc_e": 40.2, "ac.dc_gain_db": 79.51, "loop.pm_deg": 77.78}})
    assert "| enc (e-) | tt_27 | 40 | 40.2 | +0.50 % |" in lines
    assert "| dc_gain (dB) | tt_27 | 79.5 | 79.51 | +0.01 dB |" in lines
    assert "| pm (deg) | tt_27 | 77.66 | 77.78 | +0.12 deg |" in lines
    assert "| idd (uA) | tt_27 | n/a | n/a | n/a |" in lines


def test_rc_with_the_schematic_is_refused(project, capsys):
    assert verify.main(["csa", "--rc", "--schematic"], root=project) == 1
    assert "--rc reads the extracted netlist" in capsys.readouterr().err


def test_a_missing_plot_file_fails(tmp_path):
    # a run that left no loop trace must not give a datasheet with the plot quietly left out
    with pytest.raises(verify.VerifyError, match="loop_gain.txt is missing"):
        verify.needed(tmp_path / "spec/loop/tt_27/loop_gain.txt")
