import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from also_sized.lookup import OffGrid, Table, TableFault

CASES = Path(__file__).resolve().parent / "cases/lut_small"


@pytest.fixture(scope="module")
def pfet():
    return Table.load(CASES, "pfet_01v8_lvt", "tt", 27)


@pytest.fixture(scope="module")
def nfet():
    return Table.load(CASES, "nfet_01v8_lvt", "tt", 27)


def index(table, l, vsb, vds, vgs):
    axes = table.axes
    return tuple(int(np.flatnonzero(np.isclose(axes[key], value))[0])
                 for key, value in (("l", l), ("vsb", vsb), ("vds", vds), ("vgs", vgs)))


# AT A GRID POINT

def test_a_grid_point_reads_back_its_columns(nfet):
    i = index(nfet, 0.5, 0.4, 0.6, 0.6)
    gm, ids, gds, cgg = (nfet.op[k][i] for k in ("gm", "id", "gds", "cgg"))
    assert nfet.at_vgs("gm_id", 0.6, 0.5, 0.6, 0.4) == pytest.approx(gm / ids, rel=1e-12)
    gm_id = gm / ids
    assert nfet.at("vgs", gm_id, 0.5, 0.6, 0.4) == pytest.approx(0.6, abs=1e-9)
    assert nfet.at("id_w", gm_id, 0.5, 0.6, 0.4) == pytest.approx(ids, rel=1e-9)
    assert nfet.at("gm_gds", gm_id, 0.5, 0.6, 0.4) == pytest.approx(gm / gds, rel=1e-9)
    assert nfet.at("gds_w", gm_id, 0.5, 0.6, 0.4) == pytest.approx(gds, rel=1e-9)
    assert nfet.at("cgg_w", gm_id, 0.5, 0.6, 0.4) == pytest.approx(cgg, rel=1e-9)
    assert nfet.at("ft", gm_id, 0.5, 0.6, 0.4) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-9)


def test_a_noise_point_reads_back_its_columns(pfet):
    noise_i = (1, 0, 1, 3)   # L 1, VSB 0, VDS 0.6, VGS 0.6
    i = index(pfet, 1.0, 0.0, 0.6, 0.6)
    gm_id = pfet.op["gm"][i] / pfet.op["id"][i]
    assert pfet.at("sth_w", gm_id, 1.0, 0.6, 0.0) == pytest.approx(pfet.noise["sth"][noise_i], rel=1e-9)
    assert pfet.at("sfl_w", gm_id, 1.0, 0.6, 0.0) == pytest.approx(pfet.noise["sfl"][noise_i], rel=1e-9)


def test_the_hand_sum_at_one_point(nfet):
    # nfet_01v8_lvt, L 0.5, VGS 0.6, VDS 0.6, tt 27 C, from a lone .op of w = 1 in its own deck:
    # id 2.301 uA, gm 37.09 uS, cgg 2.252 + 0.249 + 0.246 fF (intrinsic and two overlaps).
    gm_id = nfet.at_vgs("gm_id", 0.6, 0.5, 0.6, 0.0)
    assert gm_id == pytest.approx(37.09e-6 / 2.301e-6, rel=2e-3)
    assert nfet.at("cgg_w", gm_id, 0.5, 0.6, 0.0) == pytest.approx(2.746e-15, rel=3e-3)
    # A white density of 1.81 x 4kT gm, which design review R8 gives as about 1.7 for this device.
    sth = nfet.at("sth_w", gm_id, 0.5, 0.6, 0.0)
    assert sth / (4 * 1.380649e-23 * 300.15 * 37.09e-6) == pytest.approx(1.81, rel=0.02)


# BETWEEN GRID POINTS

def test_between_two_l_the_lookup_is_linear(pfet):
    gm_id = 12.0
    low = pfet.at("id_w", gm_id, 0.5, 0.6, 0.0)
    high = pfet.at("id_w", gm_id, 1.0, 0.6, 0.0)
    assert pfet.at("id_w", gm_id, 0.75, 0.6, 0.0) == pytest.approx((low + high) / 2, rel=1e-9)
    assert low > 1.5 * high   # shorter is stronger, not swapped


def test_the_lookup_takes_the_branch_above_weak_inversion(nfet):
    vgs = nfet.at("vgs", 20.0, 0.5, 0.6, 0.0)
    curve = nfet.op["gm"][0, 0, 6] / nfet.op["id"][0, 0, 6]
    k = int(np.searchsorted(nfet.axes["vgs"], vgs)) - 1
    assert curve[k] >= 20.0 >= curve[k + 1]
    assert nfet.at("vgs", 10.0, 0.5, 0.6, 0.0) > vgs   # lower gm/ID is stronger inversion


# REFUSALS

@pytest.mark.parametrize("l, vds, vsb", [
    (0.49, 0.6, 0.0), (1.01, 0.6, 0.0), (0.5, -0.01, 0.0), (0.5, 1.21, 0.0), (0.5, 0.6, -0.01),
    (0.5, 0.6, 0.41), (float("nan"), 0.6, 0.0),
])
def test_points_just_past_the_grid_are_refused(pfet, l, vds, vsb):
    with pytest.raises(OffGrid):
        pfet.at("id_w", 10.0, l, vds, vsb)


def test_the_grid_edges_themselves_are_held(pfet):
    for l, vds, vsb in ((0.5, 0.1, 0.0), (1.0, 1.2, 0.4)):
        assert pfet.at("id_w", 10.0, l, vds, vsb) > 0


def test_gm_id_past_either_end_of_the_branch_is_refused(nfet):
    curve = nfet.op["gm"][0, 0, 6] / nfet.op["id"][0, 0, 6]
    least, greatest = curve[-1], np.nanmax(curve)
    assert nfet.at("vgs", greatest * 0.999, 0.5, 0.6, 0.0) < 0.3
    assert nfet.at("vgs", least * 1.001, 0.5, 0.6, 0.0) == pytest.approx(1.8, abs=0.05)
    for bad in (greatest * 1.01, least * 0.99, -1.0, 0.0):
        with pytest.raises(OffGrid):
            nfet.at("vgs", bad, 0.5, 0.6, 0.0)


def test_a_noise_refusal_names_the_noise_grid_point(pfet):
    with pytest.raises(OffGrid, match=r"at l 0.5, vsb 0, vds 0.3 of"):
        pfet.at("sth_w", 40.0, 0.5, 0.3, 0.0)


def test_a_vgs_past_the_grid_is_refused(nfet):
    with pytest.raises(OffGrid):
        nfet.at_vgs("id_w", 1.81, 0.5, 0.6, 0.0)
    with pytest.raises(OffGrid):
        nfet.at_vgs("id_w", -0.61, 0.5, 0.6, 0.0)


def test_noise_between_noise_vds_points_is_refused_past_them(pfet):
    pfet.at("sth_w", 12.0, 0.5, 0.45, 0.0)
    with pytest.raises(OffGrid):
        pfet.at("sth_w", 12.0, 0.5, 0.29, 0.0)
    with pytest.raises(OffGrid):
        pfet.at("sth_w", 12.0, 0.5, 0.6, 0.1)


def test_an_unknown_quantity_fails(pfet):
    with pytest.raises(KeyError):
        pfet.at("gain", 10.0, 0.5, 0.6, 0.0)


# BROKEN TABLES

@pytest.fixture
def copy(tmp_path):
    shutil.copytree(CASES, tmp_path / "set")
    return tmp_path / "set"


def rewrite(path, **change):
    with np.load(path) as table:
        arrays = {key: table[key] for key in table.files}
    arrays.update(change)
    for key in [k for k, v in change.items() if v is None]:
        del arrays[key]
    np.savez(path, **arrays)


def test_a_nan_next_to_the_point_is_refused(copy):
    path = copy / "nfet_01v8_lvt/tt_27.npz"
    with np.load(path) as table:
        gds = table["gds"].copy()
    i = (0, 0, 6, 36)
    gds[i] = np.nan
    rewrite(path, gds=gds)
    table = Table(path)
    with pytest.raises(OffGrid, match="NaN"):
        table.at_vgs("gds_w", 1.19, 0.5, 0.6, 0.0)
    assert table.at_vgs("gds_w", 1.0, 0.5, 0.6, 0.0) > 0


def test_a_missing_table_fails(copy):
    with pytest.raises(TableFault, match="missing"):
        Table.load(copy, "pfet_01v8_lvt", "ss", 27)


def test_a_garbled_table_fails(copy):
    path = copy / "pfet_01v8_lvt/tt_27.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableFault, match="cannot be read"):
        Table(path)


def test_a_table_without_a_column_fails(copy):
    path = copy / "pfet_01v8_lvt/tt_27.npz"
    rewrite(path, cgg=None)
    with pytest.raises(TableFault, match="lacks cgg"):
        Table(path)


def test_a_table_of_the_wrong_shape_fails(copy):
    path = copy / "pfet_01v8_lvt/tt_27.npz"
    with np.load(path) as table:
        gm = table["gm"][:, :, :, :10]
    rewrite(path, gm=gm)
    with pytest.raises(TableFault, match="column gm"):
        Table(path)


def test_a_table_without_noise_refuses_noise(copy):
    path = copy / "pfet_01v8_lvt/tt_27.npz"
    rewrite(path, sth=None, sfl=None, ef=None)
    table = Table(path)
    assert table.at("id_w", 10.0, 0.5, 0.6, 0.0) > 0
    with pytest.raises(OffGrid, match="no noise"):
        table.at("sth_w", 10.0, 0.5, 0.6, 0.0)


# VGS FROM A CURRENT

def test_vgs_for_current_returns_the_grid_vgs(nfet):
    per_um = nfet.at_vgs("id_w", 0.6, 0.5, 0.6, 0.4)
    assert nfet.vgs_for_current(per_um, 0.5, 0.6, 0.4) == pytest.approx(0.6, abs=1e-6)


def test_vgs_for_current_of_a_diode_has_vds_equal_vgs(nfet):
    per_um = nfet.at_vgs("id_w", 0.6, 0.5, 0.6, 0.0)
    assert nfet.vgs_for_current(per_um, 0.5, 0.0, 0.0, diode=True) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("per_um", [1e-30, 1.0])
def test_vgs_for_current_off_the_table_is_refused(nfet, per_um):
    with pytest.raises(OffGrid):
        nfet.vgs_for_current(per_um, 0.5, 0.6, 0.0)
