"""Reads the gm/ID tables by (gm/ID, L, VDS, VSB) and refuses points off their grid."""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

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
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if current(middle) < per_um else (low, middle)
        return 0.5 * (low + high)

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
            axis, value = axes[key], point[key]
            if not np.isfinite(value) or value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
                raise OffGrid(f"{key} {value:g} lies outside the table ({axis[0]:g} to {axis[-1]:g}) "
                              f"of {self.path}")
            hit = np.flatnonzero(np.abs(axis - value) < 1e-9)
            if axis.size == 1 or hit.size:
                at = int(hit[0]) if hit.size else 0
                cell.append(([at], axis[at:at + 1]))
                continue
            upper = int(np.clip(np.searchsorted(axis, value, side="right"), 1, axis.size - 1))
            cell.append(([upper - 1, upper], axis[upper - 1:upper + 1]))
        return cell, [point[key] for key in keys]

    def _multilinear(self, cell, at, corner, logarithmic):
        if np.any(~np.isfinite(corner)):
            raise OffGrid(f"the table {self.path} holds no number (NaN) next to this point")
        if logarithmic and np.all(corner > 0):
            corner = np.log(corner)
        else:
            logarithmic = False
        axes = [c[1] for c in cell]
        keep = [i for i, a in enumerate(axes) if a.size > 1]
        if keep:
            squeezed = corner.reshape([axes[i].size for i in keep])
            value = RegularGridInterpolator([axes[i] for i in keep], squeezed, method="linear",
                                            bounds_error=True)([[at[i] for i in keep]])[0]
        else:
            value = corner.reshape(-1)[0]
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
