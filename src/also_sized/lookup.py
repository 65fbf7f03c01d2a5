"""Reads the gm/ID tables by (gm/ID, L, VDS, VSB) and refuses points off their grid."""

import bisect
import json
import math
from pathlib import Path

import numpy as np

from . import kit

OP_COLUMNS = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
NOISE_COLUMNS = ("sth", "sfl", "ef")
# Between VGS points these go by their logarithm, because they move by decades in weak inversion.
LOG_COLUMNS = ("id", "gm", "gds", "gmb", "sth", "sfl")
QUANTITIES = {
    "gm_id": "gm/ID (1/V)",
    "id_w": "ID/W (A/um)",
    "gm_w": "gm/W (S/um)",
    "gm_gds": "gm/gds",
    "ft": "fT = gm/(2 pi cgg) (Hz)",
    "gds_w": "gds/W (S/um)",
    "cgg_w": "cgg/W (F/um)",
    "cgs_w": "cgs/W (F/um)",
    "cgd_w": "cgd/W (F/um)",
    "gmb_gm": "gmb/gm",
    "vgs": "VGS (V, a magnitude for pfets)",
    "vth": "vth (V)",
    "vdsat": "vdsat (V)",
    "sth_w": "white drain-noise density per um (A^2/Hz/um)",
    "sfl_w": "1/f drain-noise density at 1 Hz per um (A^2/Hz/um)",
    "ef": "1/f exponent",
}
NOISE_QUANTITIES = ("sth_w", "sfl_w", "ef")


class OffGrid(LookupError):
    pass


class TableFault(RuntimeError):
    pass


class Table:
    def __init__(self, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as stored:
                data = {key: stored[key] for key in stored.files}
        except FileNotFoundError:
            raise TableFault(f"table {path} is missing") from None
        except Exception as error:  # a damaged zip raises its own kinds
            raise TableFault(f"table {path} cannot be read: {error}") from None
        missing = [key for key in OP_COLUMNS + ("vgs", "vds", "vsb", "l", "meta") if key not in data]
        if missing:
            raise TableFault(f"table {path} lacks {', '.join(missing)}")
        self.path = path
        try:
            self.meta = json.loads(str(data["meta"]))
        except json.JSONDecodeError:
            raise TableFault(f"table {path} has a garbled meta record") from None
        self.axes = {key: np.asarray(data[key], dtype=float) for key in ("l", "vsb", "vds", "vgs")}
        self.op = {key: np.asarray(data[key], dtype=float) for key in OP_COLUMNS}
        shape = tuple(len(self.axes[key]) for key in ("l", "vsb", "vds", "vgs"))
        for key, value in self.op.items():
            if value.shape != shape:
                raise TableFault(f"table {path}: column {key} is {value.shape}, the grid {shape}")
        with np.errstate(divide="ignore", invalid="ignore"):
            self.op_gm_id = self.op["gm"] / self.op["id"]
        self.noise = None
        if all(key in data for key in NOISE_COLUMNS + ("noise_vgs", "noise_vds", "noise_vsb")):
            self.noise_axes = {"l": self.axes["l"]}
            self.noise_axes.update({key: np.asarray(data["noise_" + key], dtype=float)
                                    for key in ("vsb", "vds", "vgs")})
            self.noise = {key: np.asarray(data[key], dtype=float) for key in NOISE_COLUMNS}
            shape = tuple(len(self.noise_axes[key]) for key in ("l", "vsb", "vds", "vgs"))
            for key, value in self.noise.items():
                if value.shape != shape:
                    raise TableFault(f"table {path}: column {key} is {value.shape}, the grid {shape}")
            self.noise_gm_id = self._op_on_noise_grid()

    @classmethod
    def load(cls, root, device, corner, temp):
        kit.device(device)
        return cls(Path(root) / device / f"{kit.pair_name(kit.corner(corner), kit.temperature(temp))}.npz")

    def _op_on_noise_grid(self):
        index = []
        for key in ("vsb", "vds", "vgs"):
            found = []
            for value in self.noise_axes[key]:
                hit = np.flatnonzero(np.abs(self.axes[key] - value) < 1e-9)
                if hit.size != 1:
                    raise TableFault(f"table {self.path}: noise {key} {value} is off the op grid")
                found.append(hit[0])
            index.append(found)
        return self.op_gm_id[np.ix_(range(len(self.axes["l"])), *index)]

    # QUERIES

    def at(self, quantity, gm_id, l, vds, vsb=0.0):
        """quantity at the VGS where gm/ID equals gm_id, by (L, VDS, VSB)."""
        if quantity not in QUANTITIES:
            raise KeyError(f"unknown quantity {quantity}; the tables give {', '.join(QUANTITIES)}")
        if quantity in NOISE_QUANTITIES:
            if self.noise is None:
                raise OffGrid(f"table {self.path} holds no noise columns")
            return self._blend(self.noise_axes, self.noise_gm_id, self.noise, quantity, gm_id, l, vds, vsb)
        return self._blend(self.axes, self.op_gm_id, self.op, quantity, gm_id, l, vds, vsb)

    def at_vgs(self, quantity, vgs, l, vds, vsb=0.0):
        """quantity at a given VGS (a magnitude for pfets) by (L, VDS, VSB)."""
        if quantity not in QUANTITIES or quantity in NOISE_QUANTITIES:
            raise KeyError(f"{quantity} is not an op quantity")
        point = {"l": l, "vsb": vsb, "vds": vds, "vgs": vgs}
        cell, at = self._cell(self.axes, point, ("l", "vsb", "vds", "vgs"))
        values = {}
        for name in self._needs(quantity):
            corner = self.op[name][np.ix_(*[c[0] for c in cell])]
            values[name] = self._multilinear(cell, at, corner, name in LOG_COLUMNS)
        values["vgs"] = vgs
        return self._derive(quantity, values)

    def vgs_for_current(self, per_um, l, vds, vsb=0.0, diode=False):
        """VGS at which the current per um is per_um, by bisection; with diode, VDS follows VGS."""
        low, high = float(self.axes["vgs"][0]), float(self.axes["vgs"][-1])
        if diode:
            low, high = max(low, float(self.axes["vds"][0]), 0.05), min(high, float(self.axes["vds"][-1]))

        def current(vgs):
            return self.at_vgs("id_w", vgs, l, vgs if diode else vds, vsb)

        if not current(low) <= per_um <= current(high):
            raise OffGrid(f"{per_um:.3g} A/um lies outside the table's current at L {l:g}, VDS {vds:g}, "
                          f"VSB {vsb:g} of {self.path}")
        if not diode:
            found = self._solve_in_cell(per_um, l, vds, vsb)
            if found is not None:
                return found
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if current(middle) < per_um else (low, middle)
        return 0.5 * (low + high)

    def _solve_in_cell(self, per_um, l, vds, vsb):
        """VGS of a current per um in closed form: along VGS inside one grid cell the interpolation
        is linear in the current (or in its log where at_vgs takes the log), so the cell that brackets
        the current gives VGS at once. None where the cell's current does not rise with VGS."""
        vgs_axis = self.axes["vgs"]
        cell, at = self._cell(self.axes, {"l": l, "vsb": vsb, "vds": vds}, ("l", "vsb", "vds"))
        block = self.op["id"][np.ix_(*[c[0] for c in cell], np.arange(vgs_axis.size))]
        if np.any(~np.isfinite(block)):
            return None
        curve = block
        for axis, point in zip((c[1] for c in cell), at):
            curve = curve[0] + (point - axis[0]) / (axis[1] - axis[0]) * (curve[1] - curve[0]) \
                if axis.size > 1 else curve[0]
        upper = int(np.searchsorted(curve, per_um, side="left"))
        if upper == 0 or upper >= vgs_axis.size or not curve[upper - 1] < per_um <= curve[upper]:
            return None
        pair = block[..., upper - 1:upper + 1]
        logarithmic = "id" in LOG_COLUMNS and np.all(pair > 0)
        ends = np.log(pair) if logarithmic else pair
        for axis, point in zip((c[1] for c in cell), at):
            ends = ends[0] + (point - axis[0]) / (axis[1] - axis[0]) * (ends[1] - ends[0]) \
                if axis.size > 1 else ends[0]
        target = math.log(per_um) if logarithmic else per_um
        if not ends[0] < target <= ends[1]:
            return None
        frac = (target - ends[0]) / (ends[1] - ends[0])
        return float(vgs_axis[upper - 1] + frac * (vgs_axis[upper] - vgs_axis[upper - 1]))

    # INTERPOLATION

    @staticmethod
    def _needs(quantity):
        return {"gm_id": ("gm", "id"), "id_w": ("id",), "gm_w": ("gm",), "gm_gds": ("gm", "gds"), "ft": ("gm", "cgg"),
                "gds_w": ("gds",), "cgg_w": ("cgg",), "cgs_w": ("cgs",), "cgd_w": ("cgd",),
                "gmb_gm": ("gmb", "gm"), "vgs": (), "vth": ("vth",), "vdsat": ("vdsat",),
                "sth_w": ("sth",), "sfl_w": ("sfl",), "ef": ("ef",)}[quantity]

    @staticmethod
    def _derive(quantity, v):
        if quantity == "gm_id":
            return v["gm"] / v["id"]
        if quantity == "gm_gds":
            return v["gm"] / v["gds"]
        if quantity == "ft":
            return v["gm"] / (2 * math.pi * v["cgg"])
        if quantity == "gmb_gm":
            return v["gmb"] / v["gm"]
        if quantity == "vgs":
            return v["vgs"]
        return v[{"id_w": "id", "gm_w": "gm", "gds_w": "gds", "cgg_w": "cgg", "cgs_w": "cgs", "cgd_w": "cgd",
                  "vth": "vth", "vdsat": "vdsat", "sth_w": "sth", "sfl_w": "sfl", "ef": "ef"}[quantity]]

    def _cell(self, axes, point, keys):
        cell = []
        for key in keys:
            axis, value = axes[key], float(point[key])
            listed = self._listed(axis)
            if not math.isfinite(value) or value < listed[0] - 1e-12 or value > listed[-1] + 1e-12:
                raise OffGrid(f"{key} {value:g} lies outside the table ({listed[0]:g} to {listed[-1]:g}) "
                              f"of {self.path}")
            upper = min(max(bisect.bisect_right(listed, value), 1), len(listed) - 1) if len(listed) > 1 else 0
            hit = [index for index in (upper - 1, upper) if 0 <= index < len(listed)
                   and abs(listed[index] - value) < 1e-9]
            if len(listed) == 1 or hit:
                at = hit[0] if hit else 0
                cell.append(([at], axis[at:at + 1]))
                continue
            cell.append(([upper - 1, upper], axis[upper - 1:upper + 1]))
        return cell, [float(point[key]) for key in keys]

    def _listed(self, axis):
        """The axis as a Python list, kept by identity, for bisect."""
        kept = self.__dict__.setdefault("_lists", {})
        found = kept.get(id(axis))
        if found is None or found[0] is not axis:
            found = kept[id(axis)] = (axis, axis.tolist())
        return found[1]

    def _multilinear(self, cell, at, corner, logarithmic):
        if np.any(~np.isfinite(corner)):
            raise OffGrid(f"the table {self.path} holds no number (NaN) next to this point")
        if logarithmic and np.all(corner > 0):
            corner = np.log(corner)
        else:
            logarithmic = False
        # Linear in each axis in turn over the cell's two points (one where the point sits on the grid).
        value = corner.reshape([c[1].size for c in cell])
        for axis, point in zip((c[1] for c in cell), at):
            if axis.size > 1:
                frac = (point - axis[0]) / (axis[1] - axis[0])
                value = value[0] + frac * (value[1] - value[0])
            else:
                value = value[0]
        value = float(value)
        return math.exp(value) if logarithmic else float(value)

    def _blend(self, axes, gm_id_grid, columns, quantity, gm_id, l, vds, vsb):
        point = {"l": l, "vsb": vsb, "vds": vds}
        cell, at = self._cell(axes, point, ("l", "vsb", "vds"))
        needs = self._needs(quantity)
        vgs_axis = axes["vgs"]
        corners = {name: np.empty([len(c[0]) for c in cell]) for name in needs + ("vgs",)}
        for il, a in enumerate(cell[0][0]):
            for ib, b in enumerate(cell[1][0]):
                for iv, c in enumerate(cell[2][0]):
                    curve = gm_id_grid[a, b, c]
                    where = ", ".join(f"{key} {axes[key][i]:g}" for key, i in zip(("l", "vsb", "vds"), (a, b, c)))
                    vgs, lower, frac = self._invert(curve, vgs_axis, gm_id, where)
                    corners["vgs"][il, ib, iv] = vgs
                    for name in needs:
                        pair = columns[name][a, b, c, lower:lower + 2]
                        corners[name][il, ib, iv] = self._between(pair, frac, name in LOG_COLUMNS)
        values = {name: self._multilinear(cell, at, corners[name], False) for name in corners}
        return self._derive(quantity, values)

    def _invert(self, curve, vgs_axis, gm_id, where):
        """VGS where gm/ID falls to gm_id on the branch above the curve's peak."""
        if not np.isfinite(gm_id) or gm_id <= 0:
            raise OffGrid(f"gm/ID {gm_id} must be a positive number")
        finite = np.isfinite(curve)
        # The branch runs down from the top VGS while gm/ID keeps rising toward weak inversion.
        top = curve.size - 1
        if not finite[top]:
            raise OffGrid(f"the table {self.path} holds no number (NaN) at the top VGS")
        start = top
        while start > 0 and finite[start - 1] and curve[start - 1] > curve[start]:
            start -= 1
        branch = curve[start:]
        if not branch[-1] <= gm_id <= branch[0]:
            raise OffGrid(f"gm/ID {gm_id:g} lies outside {branch[-1]:.3g} to {branch[0]:.3g} 1/V "
                          f"at {where} of {self.path}")
        # branch falls with VGS; find k with branch[k] >= gm_id >= branch[k+1]
        k = int(np.searchsorted(-branch, -gm_id, side="right")) - 1
        k = min(max(k, 0), branch.size - 2) if branch.size > 1 else 0
        if branch.size == 1:
            return vgs_axis[start], start, 0.0
        high, low = branch[k], branch[k + 1]
        frac = 0.0 if high == low else (high - gm_id) / (high - low)
        lower = start + k
        return vgs_axis[lower] + frac * (vgs_axis[lower + 1] - vgs_axis[lower]), lower, frac

    def _between(self, pair, frac, logarithmic):
        if np.any(~np.isfinite(pair)):
            raise OffGrid(f"the table {self.path} holds no number (NaN) next to this point")
        if pair.size == 1:
            return float(pair[0])
        if logarithmic and np.all(pair > 0):
            return float(math.exp(math.log(pair[0]) + frac * (math.log(pair[1]) - math.log(pair[0]))))
        return float(pair[0] + frac * (pair[1] - pair[0]))
