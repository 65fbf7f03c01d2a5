"""The Hdl21 generator and its Jinja2 fallback: equal netlists after the normalisation, the path
named in the netlist and the report, and one-line errors on both paths."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from also_sized import generate, netlist

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "cells/csa.json"
SMALL = ROOT / "tests/cases/gen_small.json"


def needs_venv():
    if not generate.venv_python().exists():
        pytest.fail("there is no .venv-hdl21: run make hdl21 first (CI makes it)")


def hdl21_run(record, *extra):
    """The Hdl21 generator itself, in its venv."""
    return subprocess.run([str(generate.venv_python()), "-m", "also_sized.hdl21_gen", str(record), *extra],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))


# BOTH PATHS

@pytest.mark.parametrize("record", [RECORD, SMALL, ROOT / "cells/th.json"], ids=["csa", "small", "th"])
def test_the_two_paths_write_the_same_netlist(record):
    needs_venv()
    made, said = generate.generate(record, "hdl21")
    fallback, fallback_said = generate.generate(record, "jinja2")
    assert said == "written by the Hdl21 generator"
    assert fallback_said.startswith("written by the Jinja2 fallback")
    assert generate.normalise(made) == generate.normalise(fallback)


def test_the_small_record_by_hand():
    """Three fingers of one instance each, the diffusion of a 0.42 um finger, and no device merged."""
    lines = generate.normalise(generate.generate(SMALL, "jinja2")[0])
    assert lines[0] == ".subckt pair inp out bias vdd vss"
    fingers = [line for line in lines if line.startswith("mp_")]
    assert len(fingers) == 3
    assert fingers[0] == ("mp_0 out inp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 as=0.1218 l=0.35 m=1 mult=1 "
                          "nf=1 nrd=0.690476 nrs=0.690476 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 w=0.42")
    assert "rb bias vss vss sky130_fd_pr__res_high_po_0p35 l=12.34 m=1 mult=1" in lines
    assert "cm out vss sky130_fd_pr__cap_mim_m3_1 l=3.75 mf=1 w=2.5" in lines
    assert len(lines) == 1 + 3 + 1 + 2 + 1 + 1


def test_the_well_diode_by_hand():
    lines = generate.normalise(generate.generate(ROOT / "cells/th.json", "jinja2")[0])
    assert "dpw bw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18" in lines


def test_a_diode_without_a_perimeter_fails(tmp_path, capsys):
    record = json.loads((ROOT / "cells/th.json").read_text())
    del device(record, "dpw")["perim"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(record))
    assert generate.main([str(path), "-o", str(tmp_path / "x.spice"), "--path", "jinja2"]) == 1
    assert "dpw: perim must be a positive number" in capsys.readouterr().err


def test_the_netlist_and_the_report_name_the_hdl21_path(tmp_path):
    needs_venv()
    out = tmp_path / "csa.spice"
    done = subprocess.run([sys.executable, "-m", "also_sized.generate", str(RECORD), "-o", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"netlist {out} written by the Hdl21 generator"
    first = out.read_text().splitlines()[0]
    assert first.startswith(f"* csa from {RECORD} by the Hdl21 generator (hdl21 7.0.0, sky130-hdl21 7.0.0)")


def test_without_the_venv_the_fallback_writes_and_says_so(tmp_path):
    out = tmp_path / "csa.spice"
    environment = dict(os.environ, ALSO_SIZED_HDL21_VENV=str(tmp_path / "no-venv"))
    done = subprocess.run([sys.executable, "-m", "also_sized.generate", str(RECORD), "-o", str(out)],
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"netlist {out} written by the Jinja2 fallback (there is no venv")
    assert out.read_text().splitlines()[0] == f"* csa from {RECORD} by the Jinja2 fallback; edit the JSON, not this file"


def test_the_committed_netlist_is_the_hdl21_generators():
    first = (ROOT / "cells/csa.spice").read_text().splitlines()[0]
    assert "by the Hdl21 generator" in first


# BAD RECORDS, ON BOTH PATHS

def bad(tmp_path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(record))
    return path


def device(record, name):
    return next(item for item in record["devices"] if item["name"] == name)


BAD = [
    (lambda r: device(r, "min").update(type="nokit"), "unknown device type 'nokit'"),
    (lambda r: device(r, "min").update(w=0), "min: w must be a positive number"),
    (lambda r: device(r, "cf").update(l=-1.27), "cf: l must be a positive number"),
    (lambda r: device(r, "rse").update(l=0), "rse: l must be a positive number"),
    (lambda r: device(r, "mni").update(fingers=0), "mni: fingers must be a positive integer"),
]


@pytest.mark.parametrize("change, said", BAD)
def test_a_bad_record_fails_in_one_line_on_the_fallback(tmp_path, capsys, change, said):
    assert generate.main([str(bad(tmp_path, change)), "-o", str(tmp_path / "x.spice"), "--path", "jinja2"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("error: ") and said in err
    assert not (tmp_path / "x.spice").exists()


@pytest.mark.parametrize("change, said", BAD)
def test_a_bad_record_fails_in_one_line_on_the_hdl21_path(tmp_path, change, said):
    needs_venv()
    done = hdl21_run(bad(tmp_path, change))
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("error: ") and said in done.stderr


def test_a_garbled_record_fails_on_both_paths(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "csa", "ports": [')
    assert generate.main([str(path), "--path", "jinja2"]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    needs_venv()
    done = hdl21_run(path)
    assert done.returncode == 1 and done.stderr.startswith("error: ") and done.stderr.count("\n") == 1


def test_a_missing_record_fails(tmp_path, capsys):
    assert generate.main([str(tmp_path / "none.json")]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_the_hdl21_path_alone_fails_without_the_venv(tmp_path, monkeypatch):
    monkeypatch.setenv("ALSO_SIZED_HDL21_VENV", str(tmp_path / "no-venv"))
    with pytest.raises(generate.GenerateError, match="there is no venv"):
        generate.generate(RECORD, "hdl21")


# THE NORMALISATION

HDL21_STYLE = """* a comment
.SUBCKT c
+ a b
xxq_0
+ a b a b
+ sky130_fd_pr__nfet_01v8
+ w='4' l='0.35' nf='1'
xxr
+ a b b sky130_fd_pr__res_high_po_0p35 l='16.21'
.ENDS
"""
JINJA_STYLE = """.subckt c a b
Xxr a b b sky130_fd_pr__res_high_po_0p35 l=1.621e1
Xxq_0 a b a b sky130_fd_pr__nfet_01v8 nf=1 l=0.350 w=4.0
.ends c
"""


def test_format_order_names_and_quotes_normalise_away():
    assert generate.normalise(HDL21_STYLE) == generate.normalise(JINJA_STYLE)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("w=4.0", "w=4.1"),
    lambda text: text.replace("Xxq_0 a b a b", "Xxq_0 b a a b"),
    lambda text: text.replace("l=1.621e1", "l=16.2"),
    lambda text: text.replace("Xxr a b b", "Xxs a b b"),
])
def test_a_real_difference_survives_the_normalisation(edit):
    assert generate.normalise(HDL21_STYLE) != generate.normalise(edit(JINJA_STYLE))


@pytest.mark.parametrize("text, said", [
    ("+ a b\n.subckt c a b\n.ends\n", "continuation line opens"),
    ("Xq a b m w=1\n", "no whole subcircuit"),
    (".subckt c a\nR1 a 0 1k\n.ends\n", "does not know"),
    (".subckt c a\nXq a m\nXq a m\n.ends\n", "repeats"),
    (".subckt c a\n.subckt d a\n.ends\n.ends\n", "more than one"),
])
def test_a_garbled_netlist_fails_the_normalisation(text, said):
    with pytest.raises(generate.GenerateError, match=said):
        generate.normalise(text)
