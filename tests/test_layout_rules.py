import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_rules"
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(CASES))

import klayout.db as db  # noqa: E402

from also_sized.layout_rules import LAYER_MAP, read_layer_map  # noqa: E402
from cases import CASES as DESCRIBED, ring  # noqa: E402

LAYERS = read_layer_map(LAYER_MAP)


def write_case(case, folder):
    """The GDS and record of a described case, with Magic's instance names as property 61."""
    layout = db.Layout()
    layout.dbu = 0.001

    def paint(cell, shapes):
        for name, *box in shapes:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))

    top = layout.create_cell(case["record"]["cell"])
    children = {}
    for name, shapes in case["cells"].items():
        children[name] = layout.create_cell(name)
        paint(children[name], shapes)
    for cell_name, instance_name, x, y in case["instances"]:
        instance = top.insert(db.CellInstArray(children[cell_name].cell_index(), db.Trans(x, y)))
        instance.set_property(61, instance_name)
    paint(top, case["shapes"])
    for layer, text, x, y in case["labels"]:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
    gds = folder / "case.gds"
    layout.write(str(gds))
    record = folder / "case.json"
    record.write_text(json.dumps(case["record"]))
    return gds, record


def check(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "also_sized.layout_rules", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


# DESCRIBED CASES

@pytest.mark.parametrize("name", sorted(DESCRIBED))
def test_case(name, tmp_path):
    case, code, lines = DESCRIBED[name]
    gds, record = write_case(case, tmp_path)
    run = check(gds, "--record", record)
    assert run.returncode == code, run.stdout + run.stderr
    found = run.stdout.splitlines()
    positions = []
    for line in lines:
        matching = [index for index, text in enumerate(found) if text.startswith(line)]
        assert matching, f"{line!r} not in\n{run.stdout}"
        positions.append(matching[0])
    assert positions == sorted(positions), run.stdout


# CHECKS THAT CAN'T RUN

def one_line_error(run, text):
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and text in lines[0], run.stderr


def test_missing_gds(tmp_path):
    _, record = write_case(ring(), tmp_path)
    one_line_error(check(tmp_path / "absent.gds", "--record", record), "no such GDS")


def test_missing_cell(tmp_path):
    gds, record = write_case(ring(), tmp_path)
    one_line_error(check(gds, "--record", record, "--cell", "csa"), "no cell csa")


def test_missing_label(tmp_path):
    case = ring()
    case["labels"] = [label for label in case["labels"] if label[1] != "in"]
    gds, record = write_case(case, tmp_path)
    one_line_error(check(gds, "--record", record), "no label for net in")


def test_garbled_gds(tmp_path):
    _, record = write_case(ring(), tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    one_line_error(check(garbled, "--record", record), "not a readable GDS")


def test_unreadable_layer_map(tmp_path):
    gds, record = write_case(ring(), tmp_path)
    layers = tmp_path / "broken.layers"
    layers.write_text("met3 70\n")
    one_line_error(check(gds, "--record", record, "--layers", layers), "line 1 is not")


# THE CSA

def test_csa_passes():
    gds = ROOT / "build" / "gds" / "csa.gds"
    if not gds.exists():
        subprocess.run(["make", "gds"], cwd=ROOT, check=True, capture_output=True)
    run = check(gds, "--record", ROOT / "cells" / "csa.json")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ring min (pfet_01v8_lvt, 12 fingers): n+ tap in the n-well, closed, on vdd" in run.stdout
    assert "ring mni (nfet_01v8_lvt, 12 fingers): p+ tap outside any n-well, closed, on vss" in run.stdout
