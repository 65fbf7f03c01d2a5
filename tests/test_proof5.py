import os
import subprocess
from pathlib import Path

import pytest

from also_sized import kit, lut
from also_sized.lookup import Table

from batch import run_batch

ROOT = Path(__file__).resolve().parents[1]
GRID = ROOT / "tests/cases/proof5_grid.toml"
DEVICES = ["pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt", "nfet_01v8", "pfet_01v8"]
# Bias magnitudes of each device's check (VGS, VDS, VSB, L) and the source voltage it sits at.
POINTS = {
    "pfet_01v8_lvt": (0.7, 0.6, 0.2, 1.0, 1.2),
    "nfet_01v8_lvt": (0.55, 0.6, 0.2, 0.5, 0.2),
    "nfet_03v3_nvt": (0.2, 0.6, 0.0, 0.6, 0.0),
    "nfet_01v8": (0.7, 0.6, 0.2, 1.0, 0.2),
    "pfet_01v8": (0.7, 0.6, 0.0, 8.0, 1.2),
}
TOLERANCE = {"id": 0.02, "gm": 0.02, "gds": 0.02, "cgg": 0.02, "noise_1hz": 0.03, "noise_1khz": 0.03}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    lut.build(DEVICES, ["tt", "sf"], [27], lut.load_grid(GRID), out, jobs=2, say=lambda text: None)
    return out


def run_deck(folder, text, init=lut.SPICEINIT):
    folder.mkdir(parents=True, exist_ok=True)
    done, figures = run_batch(folder, "direct.sp", text, init=init)
    assert done.returncode == 0 and "direct deck complete" in done.stdout, done.stdout[-800:]
    return {name: float(value) for name, value in figures.items()}


def terminals(name):
    vgs, vds, vsb, _, vs = POINTS[name]
    if kit.device(name).polarity == "p":
        return vs - vgs, vs - vds, vs, vs + vsb
    return vs + vgs, vs + vds, vs, vs - vsb


def direct(name, folder):
    """The device alone at its bias: current, small-signal gm, gds and gate capacitance, and noise."""
    dev = kit.device(name)
    gate, drain, source, bulk = terminals(name)
    _, _, _, length, _ = POINTS[name]
    text = f"""* proof 5: {name} alone
.lib {kit.combined_lib()} tt
.temp 27
.option gmin=1e-15
vg g 0 dc {gate} ac 1
vd dd 0 dc {drain} ac 0
vs s 0 dc {source}
vb b 0 dc {bulk}
vm dd d 0
xm d g s b {dev.subckt} w={dev.finger_w:g} l={length:g} nf=1
h1 o 0 vm 1
.control
op
let id = abs(i(vm))
echo "id = $&id"
noise v(o) vg lin 2 1 1001
setplot noise1
let lowf = onoise_spectrum[0]*onoise_spectrum[0]
let highf = onoise_spectrum[1]*onoise_spectrum[1]
echo "noise_1hz = $&lowf"
echo "noise_1khz = $&highf"
ac lin 1 1e3 1e3
let gm = abs(real(i(vm)))
echo "gm = $&gm"
ac lin 1 1e5 1e5
let cgg = abs(imag(i(vg)))/(2*pi*1e5)
echo "cgg = $&cgg"
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 1e3 1e3
let gds = abs(real(i(vm)))
echo "gds = $&gds"
echo "direct deck complete"
.endc
.end
"""
    return run_deck(folder, text)


def from_table(name, root):
    vgs, vds, vsb, length, _ = POINTS[name]
    table = Table.load(root, name, "tt", 27)
    w = kit.device(name).finger_w
    gm_id = table.at_vgs("gm_id", vgs, length, vds, vsb)
    sth = table.at("sth_w", gm_id, length, vds, vsb) * w
    sfl = table.at("sfl_w", gm_id, length, vds, vsb) * w
    ef = table.at("ef", gm_id, length, vds, vsb)
    return {"id": table.at_vgs("id_w", vgs, length, vds, vsb) * w,
            "gm": table.at_vgs("gm_w", vgs, length, vds, vsb) * w,
            "gds": table.at_vgs("gds_w", vgs, length, vds, vsb) * w,
            "cgg": table.at_vgs("cgg_w", vgs, length, vds, vsb) * w,
            "noise_1hz": sth + sfl, "noise_1khz": sth + sfl / 1001.0 ** ef}


@pytest.mark.parametrize("name", DEVICES)
def test_a_table_point_equals_the_device_alone(name, tables, tmp_path):
    table = from_table(name, tables)
    alone = direct(name, tmp_path / name)
    misses = [f"proof 5 mismatch: {name} {key} table {table[key]:.4g} alone {alone[key]:.4g}"
              for key, limit in TOLERANCE.items() if abs(table[key] / alone[key] - 1) > limit]
    print("\n".join(f"{name} {key}: table {table[key]:.5g} alone {alone[key]:.5g}" for key in TOLERANCE))
    assert not misses, "\n".join(misses)


# MULTI-FINGER DEVICE

def extracted_fingers(folder, name, length, fingers):
    """The kit generator's device of nf fingers, drawn and extracted by Magic."""
    dev = kit.device(name)
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"drc off\nload fingers -silent\nbox values 0 0 0 0\n"
              f"magic::gencell sky130::{dev.subckt} xf w {dev.finger_w:g} l {length:g} nf {fingers} "
              f"guard 1 full_metal 1\nload fingers\nextract path .\nextract all\next2spice lvs\n"
              f"ext2spice -o fingers.spice\nquit -noprompt\n")
    (folder / "fingers.tcl").write_text(script)
    rc = kit.pdk_root() / "libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "fingers.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(folder)))
    spice = folder / "fingers.spice"
    assert done.returncode == 0 and spice.is_file(), done.stdout[-800:] + done.stderr[-400:]
    lines = [line.split() for line in spice.read_text().splitlines()
             if line.startswith("X") and f" {dev.subckt} " in line]
    assert lines, spice.read_text()
    return lines


def test_a_multi_finger_device_is_the_table_times_its_fingers(tables, tmp_path):
    name, fingers = "pfet_01v8_lvt", 4
    vgs, vds, vsb, length, _ = POINTS[name]
    lines = extracted_fingers(tmp_path / "magic", name, length, fingers)
    assert len(lines) == fingers
    assert all(f"w={kit.device(name).finger_w:g}" in line for line in lines)

    gate, drain, source, bulk = terminals(name)
    drawn = "\n".join(f"x{i} d g s b {line[5]} {' '.join(line[6:])}" for i, line in enumerate(lines))
    w = kit.device(name).finger_w
    text = f"""* proof 5: extracted fingers against one instance of the whole width
.lib {kit.combined_lib()} tt
.temp 27
vg g 0 {gate}
vd d 0 {drain}
vs s 0 {source}
vb b 0 {bulk}
{drawn}
vd2 d2 0 {drain}
xwhole d2 g s b {kit.device(name).subckt} w={w * fingers:g} l={length:g} nf={fingers}
.control
op
let drawn = abs(i(vd))
let whole = abs(i(vd2))
echo "drawn = $&drawn"
echo "whole = $&whole"
echo "direct deck complete"
.endc
.end
"""
    figures = run_deck(tmp_path / "fingers", text)
    plain = run_deck(tmp_path / "plain", text, init="set num_threads=1\n")
    table = Table.load(tables, name, "tt", 27).at_vgs("id_w", vgs, length, vds, vsb) * w * fingers
    print(f"table x {fingers} fingers {table:.5g} A, extracted {figures['drawn']:.5g} A, "
          f"one instance w {w * fingers:g} nf {fingers} {figures['whole']:.5g} A, "
          f"the same without the hsa mode {plain['whole']:.5g} A")
    assert figures["drawn"] == pytest.approx(table, rel=0.01)
    # In the hsa mode that signoff and the tables run in, ngspice bins an instance of nf fingers
    # by w/nf, so the whole width in one instance agrees too. Plain ngspice bins it by its
    # total width and takes the wide-device bin, which is the hazard of design review R11.
    assert figures["whole"] == pytest.approx(table, rel=0.01)
    assert plain["drawn"] == pytest.approx(table, rel=0.01)
    assert abs(plain["whole"] / table - 1) > 0.03


def test_the_corner_reaches_the_table(tables):
    # sky130A's section sf makes nfets fast and pfets slow, against the header line of its library
    # ("Slow N/Fast P"). A lone .op at VGS 0.6 and VDS 0.6 (pfet VSG 0.7), L 0.5, gave nfet_01v8_lvt
    # 2.30 uA at tt and 4.19 uA at sf, and pfet_01v8_lvt w 4 19.5 and 6.57 uA.
    ratio = {}
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        vgs, vds, vsb, length, _ = POINTS[name]
        tt, sf = (Table.load(tables, name, corner, 27).at_vgs("id_w", vgs, length, vds, vsb)
                  for corner in ("tt", "sf"))
        ratio[name] = sf / tt
    assert ratio["nfet_01v8_lvt"] > 1.3 and ratio["pfet_01v8_lvt"] < 0.6, ratio
