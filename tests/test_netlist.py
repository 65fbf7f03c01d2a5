import json
import subprocess
import sys
from pathlib import Path

import pytest

from also_sized import netlist

ROOT = Path(__file__).resolve().parents[1]


def record(devices, ports=("a", "b")):
    return {"cell": "cut", "ports": list(ports), "devices": devices}


def mos(name="m1", fingers=2, **nets):
    device = {"name": name, "type": "nfet_01v8_lvt", "d": "a", "g": "b", "s": "vss", "b": "vss",
              "w": 2, "l": 0.5, "fingers": fingers}
    device.update(nets)
    return device


def run(path):
    return subprocess.run([sys.executable, "-m", "also_sized.netlist", str(path)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT / "src")})


def test_fingers_are_repeated_instances():
    text = netlist.render(record([mos(fingers=3)]))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 3
    # one instance a finger; m=1 and mult=1 are the kit's defaults, written as sky130-hdl21 writes them
    assert all(" nf=1 " in line and line.endswith(" mult=1 m=1") for line in lines)
    assert lines[0].split()[:5] == ["Xm1_0", "a", "b", "vss", "vss"]


def test_capacitor_top_plate_first_and_resistor():
    cap = {"name": "cf", "type": "cap_mim_m3_1", "top": "a", "bottom": "b", "w": 1.27, "l": 1.27}
    res = {"name": "r1", "type": "res_high_po_0p35", "r0": "a", "r1": "b", "b": "vss", "l": 16}
    text = netlist.render(record([cap, res]))
    assert "Xcf a b sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27" in text
    assert "Xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=16" in text


def test_first_line_names_the_generator():
    text = netlist.render(record([mos()]), "cells/cut.json")
    assert text.splitlines()[0] == "* cut from cells/cut.json by the Jinja2 fallback; edit the JSON, not this file"


def test_committed_netlist_equals_a_fresh_one():
    """The committed netlist (the Hdl21 generator's) equals the fallback's after the normalisation."""
    from also_sized import generate
    fresh = netlist.render(netlist.load(ROOT / "cells/csa.json"), "cells/csa.json")
    assert generate.normalise((ROOT / "cells/csa.spice").read_text()) == generate.normalise(fresh)


@pytest.mark.parametrize("bad", [
    record([mos(), mos()]),                                  # repeated name
    record([dict(mos(), type="nokit")]),                     # unknown device
    record([dict(mos(), d="")]),                             # open terminal
    record([dict(mos(), l=0)]),                              # zero length
    record([mos(fingers=0)]),                                # no fingers
    record([mos()], ports=("a", "zz")),                      # port on no device
    {"cell": "cut", "devices": []},                          # no ports
])
def test_bad_records_fail(tmp_path, bad):
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(bad))
    result = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:") and result.stderr.count("\n") == 1


def test_missing_and_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "cut", "ports": [')
    for path in (tmp_path / "missing.json", garbled):
        result = run(path)
        assert result.returncode == 1 and result.stdout == ""


@pytest.mark.parametrize("key", ["shielded", "short"])
@pytest.mark.parametrize("shielded, message", [("gni", "list of net names"), (["nowhere"], "'nowhere' reaches no device")])
def test_bad_shielded_list_is_refused(key, shielded, message):
    sizing = record([mos()])
    sizing[key] = shielded
    with pytest.raises(netlist.SizingError, match=message):
        netlist.check(sizing)


def test_shielded_net_of_the_record_is_accepted():
    sizing = record([mos()])
    sizing["shielded"] = ["b"]
    netlist.check(sizing)


# BENCH CONDITIONS

BENCH = {"detector": 500e-15, "full_scale": 1e-15, "peaking": 1e-6}


def test_bench_conditions_are_the_committed_ones():
    text = netlist.bench_parameters(netlist.load(ROOT / "cells/csa.json"), "cells/csa.json")
    assert text == (ROOT / "cells/csa.bench.spice").read_text()
    assert text.splitlines()[1] == ".param cdet=5e-13 qfull=1e-15 peaking=1e-06"


@pytest.mark.parametrize("bench, message", [
    ({"detector": 500e-15, "full_scale": 1e-15}, "bench must hold"),
    (dict(BENCH, colour=1), "bench must hold"),
    (dict(BENCH, peaking=-1e-6), "bench peaking must be a positive number"),
    (dict(BENCH, detector=0), "bench detector must be a positive number"),
    (dict(BENCH, full_scale=True), "bench full_scale must be a positive number"),
    (dict(BENCH, peaking="1u"), "bench peaking must be a positive number"),
    ("500f", "bench must hold"),
])
def test_bad_bench_conditions_are_refused(bench, message):
    sizing = record([mos()])
    sizing["bench"] = bench
    with pytest.raises(netlist.SizingError, match=message):
        netlist.check(sizing)


def test_a_record_without_bench_conditions_writes_none(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(record([mos()])))
    result = subprocess.run([sys.executable, "-m", "also_sized.generate", str(path), "--bench"],
                            capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src")})
    assert result.returncode == 1 and result.stdout == ""
    assert "holds no bench conditions" in result.stderr


def test_another_detector_and_peaking_reach_the_parameters():
    sizing = record([mos()])
    sizing["bench"] = dict(BENCH, detector=1.2e-12, peaking=2.5e-6)
    assert ".param cdet=1.2e-12 qfull=1e-15 peaking=2.5e-06\n" in netlist.bench_parameters(sizing, "cut.json")
