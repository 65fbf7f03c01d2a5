import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from also_sized import kit, lut

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests/cases/lut_small/grid.toml"
DEVICES = ["pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    grid = lut.load_grid(SMALL)
    manifest = lut.build(DEVICES, ["tt"], [27], grid, out, jobs=1, say=lambda text: None)
    return out, grid, manifest


def grid_text(**change):
    text = SMALL.read_text()
    for old, new in change.items():
        text = text.replace(old.replace("_", " "), new)
    return text


def write_grid(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


# GRID FILE

def test_the_grid_holds_its_points():
    grid = lut.load_grid(SMALL)
    assert grid.vgs.values.size == 49 and grid.vds.values.size == 13
    assert grid.vgs.values[0] == -0.6 and grid.vgs.values[-1] == 1.8
    assert len(lut.noise_points(grid)) == 7 * 2 * 1


def test_a_missing_or_garbled_grid_fails(tmp_path):
    with pytest.raises(lut.TableError, match="missing"):
        lut.load_grid(tmp_path / "none.toml")
    with pytest.raises(lut.TableError, match="cannot be read"):
        lut.load_grid(write_grid(tmp_path, "[op\nvgs = 1"))
    with pytest.raises(lut.TableError, match=r"no \[noise\]"):
        lut.load_grid(write_grid(tmp_path, SMALL.read_text().replace("[noise]", "[quiet]")))


@pytest.mark.parametrize("old, new, says", [
    ("vds = [0.3, 0.6]", "vds = [0.3, 0.65]", "not a point of the op grid"),
    ("pfet_01v8_lvt = [0.5, 1.0]", "pfet_01v8_lvt = [0.34, 1.0]", "outside the kit's bins"),
    ("nfet_03v3_nvt = [0.6]", "nfet_03v3_nvt = [0.91]", "outside the kit's bins"),
    ("nfet_03v3_nvt = [0.6]", "nokit = [0.6]", "unknown device nokit"),
    ("vsb = [0.0, 0.4]", "vsb = [0.4, 0.0]", "must rise"),
    ("vsb = [0.0, 0.4]", "vsb = [-0.1, 0.4]", "cannot be negative"),
    ("frequencies = [1.0, 1001.0]", "frequencies = [1.0]", "two"),
    ("step = 0.05}", "step = 0.07}", "do not end"),
    ("step = 0.05}", "step = 0.0}", "above zero"),
    ("vgs = {start = 0.0, stop = 1.2, step = 0.2}", "vgs = {start = 0.0, step = 0.2}", "needs start"),
    ("frequencies = [1.0, 1001.0]", "frequencies = [1.0, 1001.0]\npairs = [\"tt_28x\"]", "temperature"),
    ("frequencies = [1.0, 1001.0]", "frequencies = [1.0, 1001.0]\npairs = [\"xx_27\"]", "unknown corner"),
    ("frequencies = [1.0, 1001.0]", "frequencies = [1.0, 1001.0]\npairs = [\"ss_-40\"]", "such as"),
])
def test_a_wrong_grid_fails(tmp_path, old, new, says):
    assert old in SMALL.read_text()
    with pytest.raises((lut.TableError, kit.KitError), match=says):
        lut.load_grid(write_grid(tmp_path, SMALL.read_text().replace(old, new, 1)))


def test_named_noise_pairs_are_read(tmp_path):
    text = SMALL.read_text().replace("frequencies = [1.0, 1001.0]",
                                     "frequencies = [1.0, 1001.0]\npairs = [\"ss_m40\", \"tt_27\"]")
    grid = lut.load_grid(write_grid(tmp_path, text))
    assert grid.noise_at("ss_m40") and grid.noise_at("tt_27") and not grid.noise_at("ss_27")


def test_the_greatest_legal_l_is_accepted(tmp_path):
    lut.load_grid(write_grid(tmp_path, SMALL.read_text().replace("nfet_03v3_nvt = [0.6]",
                                                                 "nfet_03v3_nvt = [0.5, 0.908]")))


def test_the_deck_holds_one_finger_per_device_and_l():
    grid = lut.load_grid(SMALL)
    text = lut.render("tt", 27, DEVICES, grid, with_noise=True)
    assert text.startswith("* gm/ID table deck for tt_27")
    fingers = [line for line in text.splitlines() if line.startswith("x")]
    assert len(fingers) == 5
    assert all(" nf=1" in line and " m=" not in line for line in fingers)
    assert "sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1" in text
    assert text.count("\nnoise ") == 14


# BUILT TABLES

def test_a_build_writes_every_table_and_its_manifest(built):
    out, grid, manifest = built
    listed = json.loads((out / "manifest.json").read_text())
    assert sorted(listed["tables"]) == sorted(f"{d}/tt_27.npz" for d in DEVICES)
    entry = listed["tables"]["nfet_01v8_lvt/tt_27.npz"]
    assert entry["op_points"] == 2 * 2 * 13 * 49 and entry["noise_points"] == 2 * 1 * 2 * 7
    assert entry["finger_w_um"] == 1.0 and entry["ngspice"] and entry["kit"].startswith("$PDK_ROOT/")
    assert entry["nan_op"] == 0 and entry["nan_noise"] == 0
    assert not list(out.rglob("*.partial*"))


def test_table_columns_are_per_um_and_positive(built):
    out, grid, _ = built
    with np.load(out / "pfet_01v8_lvt/tt_27.npz") as table:
        # pfet at |VGS| = 1.2, |VDS| = 1.2, VSB 0, L 0.5: on, forward, with caps of about 1.5 fF/um
        i = (0, 0, 12, 36)
        assert table["vgs"][36] == pytest.approx(1.2) and table["vds"][12] == pytest.approx(1.2)
        assert 1e-5 < table["id"][i] < 1e-3
        assert table["gm"][i] > 10 * table["gds"][i] > 0
        assert 0.5e-15 < table["cgg"][i] < 5e-15
        assert table["cgs"][i] > table["cgd"][i] > 0
        assert 0.2 < table["vth"][i] < 0.8


def test_columns_turn_ngspice_capacitances_and_divide_by_the_finger():
    dev = kit.device("pfet_01v8_lvt")
    op = {name: np.array([1.0]) for name in lut.OP_PARAMS}
    op.update(cgg=np.array([8.0]), cgs=np.array([-6.0]), cgd=np.array([-0.5]), cgso=np.array([1.0]),
              cgdo=np.array([2.0]), cgbo=np.array([0.25]), id=np.array([4.0]), vth=np.array([0.4]))
    cols = lut.columns(dev, op, None)
    assert cols["cgg"][0] == pytest.approx((8 + 1 + 2 + 0.25) / 4)
    assert cols["cgs"][0] == pytest.approx((6 + 1) / 4)
    assert cols["cgd"][0] == pytest.approx((0.5 + 2) / 4)
    assert cols["id"][0] == pytest.approx(1.0)
    assert cols["vth"][0] == pytest.approx(0.4)


# FAULTS IN A RUN

@pytest.fixture
def run_copy(built, tmp_path):
    out, grid, _ = built
    folder = tmp_path / "tt_27"
    shutil.copytree(out / "run/tt_27", folder)
    return folder, grid


def test_a_missing_raw_file_fails(run_copy):
    folder, grid = run_copy
    (folder / "op_1.raw").unlink()
    with pytest.raises(lut.TableError, match="lut.sp: ngspice wrote no op_1.raw"):
        lut.read_op(folder, folder / "lut.sp", lut.instances(DEVICES, grid), grid)


def test_a_garbled_raw_file_fails(run_copy):
    folder, grid = run_copy
    (folder / "noise_3.raw").write_bytes(b"Title: junk\nNo. Variables: x\n\x00\x01")
    with pytest.raises(lut.TableError, match="noise_3.raw"):
        lut.read_noise(folder, folder / "lut.sp", lut.instances(DEVICES, grid), grid)


def test_a_raw_file_of_another_grid_fails(run_copy, tmp_path):
    folder, grid = run_copy
    other = lut.load_grid(write_grid(tmp_path, SMALL.read_text().replace("stop = 1.2, step = 0.1",
                                                                         "stop = 1.1, step = 0.1")))
    with pytest.raises(lut.TableError, match="holds 637 points"):
        lut.read_op(folder, folder / "lut.sp", lut.instances(DEVICES, other), other)


def test_an_ngspice_error_names_the_deck(tmp_path):
    (tmp_path / "lut.sp").write_text("* broken\nx1 d g 0 0 nokit w=1 l=1\n.control\nop\n"
                                     "echo \"lut deck complete\"\n.endc\n.end\n")
    with pytest.raises(lut.TableError, match=r"lut\.sp: ngspice exited with 1: Error"):
        lut.run_ngspice(tmp_path, "lut.sp")


def test_an_aborted_noise_run_fails(tmp_path):
    # ngspice aborts .noise on an input without an AC value and still exits 0.
    (tmp_path / "lut.sp").write_text("* quiet\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\n"
                                     "noise v(b) v1 lin 2 1 1001 1\nrusage space\n"
                                     "echo \"lut deck complete\"\n.endc\n.end\n")
    with pytest.raises(lut.TableError, match="aborted"):
        lut.run_ngspice(tmp_path, "lut.sp")


def test_a_deck_that_stops_early_fails(tmp_path):
    (tmp_path / "lut.sp").write_text("* short\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(lut.TableError, match="before the end"):
        lut.run_ngspice(tmp_path, "lut.sp")


def test_a_failed_pair_leaves_earlier_tables_whole(built, tmp_path, monkeypatch):
    out, grid, _ = built
    copy = tmp_path / "lut"
    shutil.copytree(out, copy, ignore=shutil.ignore_patterns("run"))
    before = (copy / "nfet_01v8_lvt/tt_27.npz").read_bytes()
    listed = (copy / "manifest.json").read_text()
    # The rebuilt deck stops part way, as a crash or a non-convergent sweep would.
    original = lut.render
    monkeypatch.setattr(lut, "render", lambda *a, **k: original(*a, **k).replace("write op_1.raw", "quit"))
    with pytest.raises(lut.TableError, match="tt_27/lut.sp"):
        lut.build(DEVICES, ["tt"], [27], grid, copy, jobs=1, say=lambda text: None)
    assert (copy / "nfet_01v8_lvt/tt_27.npz").read_bytes() == before
    assert (copy / "manifest.json").read_text() == listed
    assert not list(copy.rglob("*.partial*"))


def test_a_pair_named_twice_runs_once(built, tmp_path):
    out, grid, _ = built
    said = []
    lut.build(DEVICES + ["nfet_01v8_lvt"], ["tt", "tt"], [27, "27"], grid, tmp_path, jobs=2, say=said.append)
    assert said[0].startswith("lut: 3 devices at 1 corner-temperatures")
    assert sorted(json.loads((tmp_path / "manifest.json").read_text())["tables"]) == \
        sorted(f"{d}/tt_27.npz" for d in DEVICES)


def test_a_garbled_manifest_fails(built, tmp_path):
    out, grid, _ = built
    (tmp_path / "manifest.json").write_text("{ not json")
    with pytest.raises(lut.TableError, match="manifest.json cannot be read"):
        lut.build(DEVICES, ["tt"], [27], grid, tmp_path, jobs=1, say=lambda text: None)


def test_a_pfet_without_forward_current_fails():
    dev = kit.device("pfet_01v8_lvt")
    cols = {"id": -np.ones((1, 1, 2, 2)), "gm": np.ones((1, 1, 2, 2))}
    with pytest.raises(lut.TableError, match="no forward current"):
        lut.check(dev, cols, "deck.sp")
