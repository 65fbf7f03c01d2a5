"""gm/ID tables of the kit's transistors, swept by ngspice."""

import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from spicelib import RawRead

from . import kit

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"
FULL_GRID = Path(__file__).resolve().parents[2] / "specs/lut.toml"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
OP_COLUMNS = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
NOISE_COLUMNS = ("sth", "sfl", "ef")
PER_UM = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "sth", "sfl")
FORMAT = 1


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    @property
    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)


@dataclass(frozen=True)
class Grid:
    source: str
    digest: str
    vgs: Sweep
    vds: Sweep
    vsb: tuple
    lengths: dict
    noise_vgs: tuple
    noise_vds: tuple
    noise_vsb: tuple
    noise_f: tuple
    noise_pairs: tuple   # empty: noise at every pair

    def noise_at(self, pair):
        return not self.noise_pairs or pair in self.noise_pairs

    def as_dict(self):
        return {"source": self.source, "sha256": self.digest,
                "vgs": [self.vgs.start, self.vgs.stop, self.vgs.step],
                "vds": [self.vds.start, self.vds.stop, self.vds.step],
                "vsb": list(self.vsb), "l": {k: list(v) for k, v in self.lengths.items()},
                "noise": {"vgs": list(self.noise_vgs), "vds": list(self.noise_vds),
                          "vsb": list(self.noise_vsb), "frequencies": list(self.noise_f),
                          "pairs": list(self.noise_pairs)}}


def _values(spec, what):
    if isinstance(spec, dict):
        return tuple(float(x) for x in _sweep(spec, what).values)
    if not isinstance(spec, list) or not spec:
        raise TableError(f"grid: {what} must be a list of numbers or a start, stop, step table")
    try:
        values = tuple(float(x) for x in spec)
    except (TypeError, ValueError):
        raise TableError(f"grid: {what} holds something that is not a number") from None
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"grid: {what} must rise")
    return values


def _sweep(spec, what):
    try:
        sweep = Sweep(float(spec["start"]), float(spec["stop"]), float(spec["step"]))
    except (KeyError, TypeError, ValueError):
        raise TableError(f"grid: {what} needs start, stop and step") from None
    if not sweep.step > 0 or not sweep.stop > sweep.start:
        raise TableError(f"grid: {what} must rise in steps above zero")
    if abs(sweep.values[-1] - sweep.stop) > 1e-9:
        raise TableError(f"grid: the steps of {what} do not end at {sweep.stop}")
    return sweep


def _on(values, grid_values, what):
    for value in values:
        if not np.any(np.abs(np.asarray(grid_values) - value) < 1e-9):
            raise TableError(f"grid: noise {what} {value} is not a point of the op grid")


def load_grid(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
        spec = tomllib.loads(raw.decode())
    except FileNotFoundError:
        raise TableError(f"grid file {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"grid file {path} cannot be read: {error}") from None
    try:
        op, noise, lengths = spec["op"], spec["noise"], spec["l"]
    except KeyError as missing:
        raise TableError(f"grid file {path} has no [{missing.args[0]}] table") from None
    vgs, vds = _sweep(op.get("vgs"), "op vgs"), _sweep(op.get("vds"), "op vds")
    vsb = _values(op.get("vsb"), "op vsb")
    if min(vsb) < 0:
        raise TableError("grid: vsb is the reverse body bias and cannot be negative")
    table_l = {}
    for name, values in lengths.items():
        kit.device(name)
        values = _values(values, f"l of {name}")
        least, greatest = kit.legal_l(name)
        for value in values:
            if not least <= value <= greatest:
                raise TableError(f"grid: l {value} of {name} lies outside the kit's bins "
                                 f"({least} to {greatest} um)")
        table_l[name] = values
    grid = Grid(source=path.name, digest=hashlib.sha256(raw).hexdigest(), vgs=vgs, vds=vds, vsb=vsb,
                lengths=table_l, noise_vgs=_values(noise.get("vgs"), "noise vgs"),
                noise_vds=_values(noise.get("vds"), "noise vds"),
                noise_vsb=_values(noise.get("vsb"), "noise vsb"),
                noise_f=_values(noise.get("frequencies"), "noise frequencies"),
                noise_pairs=tuple(noise.get("pairs", ())))
    for pair in grid.noise_pairs:
        corner, _, temp = str(pair).partition("_")
        if pair != kit.pair_name(kit.corner(corner), kit.temperature(temp.replace("m", "-", 1))):
            raise TableError(f"grid: noise pair {pair} is not a name such as tt_27 or ss_m40")
    if len(grid.noise_f) != 2 or grid.noise_f[0] <= 0:
        raise TableError("grid: noise frequencies must be two, above zero")
    _on(grid.noise_vgs, vgs.values, "vgs")
    _on(grid.noise_vds, vds.values, "vds")
    _on(grid.noise_vsb, vsb, "vsb")
    return grid


# DECK

def instances(devices, grid):
    found = []
    for name in devices:
        dev = kit.device(name)
        if name not in grid.lengths:
            raise TableError(f"grid {grid.source} gives no L list for {name}")
        for index, length in enumerate(grid.lengths[name]):
            found.append({"name": f"{name}_{index}", "device": name, "pol": dev.polarity,
                          "subckt": dev.subckt, "w": f"{dev.finger_w:g}", "l": f"{length:g}"})
    return found


def noise_points(grid):
    return [{"vgs": g, "vds": d, "vsb": b}
            for b in grid.noise_vsb for d in grid.noise_vds for g in grid.noise_vgs]


def render(corner, temp, devices, grid, with_noise):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return env.get_template("lut.sp.j2").render(
        pair=kit.pair_name(corner, temp), lib=kit.combined_lib(), corner=corner, temp=temp,
        instances=instances(devices, grid), op_params=OP_PARAMS, op_vsb=grid.vsb,
        vgs=grid.vgs, vds=grid.vds, noise_points=noise_points(grid) if with_noise else [],
        noise_f=grid.noise_f, noise_plot="noise1")


# RESULTS

FAULT_LINE = re.compile(r"(^|\s)(error|aborted|failed|singular matrix|timestep too small)", re.I)


def _raw(path, deck):
    if not path.is_file():
        raise TableError(f"{deck}: ngspice wrote no {path.name}")
    try:
        # Read every trace in one pass. spicelib reads a single trace of a binary file by
        # seeking row by row, which is a hundred times slower for these wide files.
        return RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise TableError(f"{deck}: {path.name} cannot be read: {error}") from None


def _trace(raw, name, deck, file):
    for candidate in (name, f"i({name})", f"v({name})"):
        try:
            return np.asarray(raw.get_trace(candidate).get_wave(0), dtype=float)
        except Exception:  # spicelib's own read errors too
            continue
    raise TableError(f"{deck}: {file} has no trace {name}")


def read_op(folder, deck, insts, grid):
    vgs, vds = grid.vgs.values, grid.vds.values
    shape = (len(grid.vsb), len(vds), len(vgs))
    tables = {}
    for inst in insts:
        tables[inst["name"]] = {p: np.empty(shape) for p in OP_PARAMS}
    for k, vsb in enumerate(grid.vsb):
        file = f"op_{k}.raw"
        raw = _raw(folder / file, deck)
        swept_g = _trace(raw, "v(gn)", deck, file)
        swept_d = _trace(raw, "v(dn)", deck, file)
        bulk = _trace(raw, "v(bn)", deck, file)
        if swept_g.size != vgs.size * vds.size:
            raise TableError(f"{deck}: {file} holds {swept_g.size} points, the grid "
                             f"{vgs.size * vds.size}")
        if (np.max(np.abs(swept_g - np.tile(vgs, vds.size))) > 1e-6
                or np.max(np.abs(swept_d - np.repeat(vds, vgs.size))) > 1e-6
                or np.max(np.abs(bulk + vsb)) > 1e-6):
            raise TableError(f"{deck}: the swept voltages in {file} are not the grid's")
        for inst in insts:
            for p in OP_PARAMS:
                wave = _trace(raw, f"@m.x{inst['name']}.m{inst['subckt']}[{p}]", deck, file)
                if wave.size != swept_g.size:
                    raise TableError(f"{deck}: {file} trace {p} of {inst['name']} is cut short")
                tables[inst["name"]][p][k] = wave.reshape(vds.size, vgs.size)
    return tables


def read_noise(folder, deck, insts, grid):
    points = noise_points(grid)
    shape = (len(grid.noise_vsb), len(grid.noise_vds), len(grid.noise_vgs))
    white = {inst["name"]: np.empty(len(points)) for inst in insts}
    flicker = {inst["name"]: np.empty((len(points), 2)) for inst in insts}
    for n in range(len(points)):
        file = f"noise_{n}.raw"
        raw = _raw(folder / file, deck)
        frequency = _trace(raw, "frequency", deck, file)
        if frequency.size != 2 or np.max(np.abs(frequency - np.array(grid.noise_f))) > 1e-6:
            raise TableError(f"{deck}: {file} is not at the grid's two frequencies")
        for inst in insts:
            base = f"onoise.m.x{inst['name']}.m{inst['subckt']}"
            total = _trace(raw, base, deck, file)
            one_f = _trace(raw, base + ".1overf", deck, file)
            # White part: the device's every noise source but its 1/f one, at the upper frequency.
            white[inst["name"]][n] = total[1] ** 2 - one_f[1] ** 2
            flicker[inst["name"]][n] = one_f ** 2
    out = {}
    f1, f2 = grid.noise_f
    for inst in insts:
        s1, s2 = flicker[inst["name"]][:, 0], flicker[inst["name"]][:, 1]
        with np.errstate(divide="ignore", invalid="ignore"):
            ef = np.log(s1 / s2) / math.log(f2 / f1)
            sfl = s1 * f1 ** ef
        out[inst["name"]] = {"sth": white[inst["name"]].reshape(shape), "sfl": sfl.reshape(shape),
                             "ef": ef.reshape(shape)}
    return out


def columns(dev, op, noise):
    # ngspice gives a pfet's id, vth and vdsat as magnitudes, as a designer reads them.
    cols = {
        "id": op["id"],
        "gm": op["gm"], "gds": op["gds"], "gmb": op["gmbs"],
        # ngspice's BSIM4 cgg leaves out the overlap capacitances, and its cgs and cgd are the
        # transcapacitances dQg/dVs and dQg/dVd, so they are turned and the overlaps put back.
        "cgg": op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"],
        "cgs": -op["cgs"] + op["cgso"],
        "cgd": -op["cgd"] + op["cgdo"],
        "vth": op["vth"],
        "vdsat": op["vdsat"],
    }
    if noise is not None:
        cols.update(noise)
    for name in PER_UM:
        if name in cols:
            cols[name] = cols[name] / dev.finger_w
    return cols


def check(dev, cols, deck):
    on = cols["id"][..., -1, -1]
    if np.any(~np.isfinite(on)) or np.any(on <= 0):
        raise TableError(f"{deck}: {dev.name} carries no forward current at the grid's top VGS and VDS")
    if np.any(cols["gm"][..., -1, -1] <= 0):
        raise TableError(f"{deck}: {dev.name} has no positive gm at the grid's top VGS and VDS")


# RUN

def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise TableError("ngspice is not installed") from None
    match = re.search(r"ngspice-(\S+)", text)
    if not match:
        raise TableError("ngspice -v printed no version")
    return match.group(1)


PROGRAM_SIZE = re.compile(r"Maximum ngspice program size\s*=\s*([\d.]+)\s*MB")


def run_ngspice(folder, deck):
    with open(folder / "ngspice.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise TableError("ngspice is not installed") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0:
        raise TableError(f"{folder / deck}: ngspice exited with {done.returncode}: "
                         f"{_last_fault(text)}")
    fault = _last_fault(text, quiet=True)
    if fault:
        raise TableError(f"{folder / deck}: {fault}")
    size = PROGRAM_SIZE.findall(text)
    if "lut deck complete" not in text or not size:
        raise TableError(f"{folder / deck}: ngspice stopped before the end of the deck")
    return float(size[-1])


def _last_fault(text, quiet=False):
    lines = [line.strip() for line in text.splitlines() if FAULT_LINE.search(line)]
    if lines:
        return lines[-1][:200]
    return "" if quiet else (text.strip().splitlines() or ["no output"])[-1][:200]


def build_pair(corner, temp, devices, grid, run_root):
    pair = kit.pair_name(corner, temp)
    folder = Path(run_root) / pair
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    with_noise = grid.noise_at(pair)
    deck = "lut.sp"
    (folder / deck).write_text(render(corner, temp, devices, grid, with_noise))
    (folder / ".spiceinit").write_text(SPICEINIT)
    started = time.monotonic()
    peak_mb = run_ngspice(folder, deck)
    seconds = time.monotonic() - started
    insts = instances(devices, grid)
    op = read_op(folder, folder / deck, insts, grid)
    noise = read_noise(folder, folder / deck, insts, grid) if with_noise else None
    tables = {}
    for name in devices:
        dev = kit.device(name)
        mine = [inst for inst in insts if inst["device"] == name]
        per_l = [columns(dev, op[inst["name"]], noise[inst["name"]] if noise else None) for inst in mine]
        cols = {key: np.stack([c[key] for c in per_l]) for key in per_l[0]}
        check(dev, cols, folder / deck)
        tables[name] = cols
    return pair, tables, {"seconds": round(seconds, 2), "peak_mb": round(peak_mb, 1), "noise": with_noise}


def write_table(path, device_name, pair, cols, grid, meta):
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {key: value for key, value in cols.items()}
    arrays.update(vgs=grid.vgs.values, vds=grid.vds.values, vsb=np.array(grid.vsb),
                  l=np.array(grid.lengths[device_name]))
    if "sth" in cols:
        arrays.update(noise_vgs=np.array(grid.noise_vgs), noise_vds=np.array(grid.noise_vds),
                      noise_vsb=np.array(grid.noise_vsb))
    arrays["meta"] = np.array(json.dumps(meta))
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez_compressed(partial, **arrays)
    os.replace(partial, path)


def counts(cols):
    op_points = int(cols["id"].size)
    noise_points = int(cols["sth"].size) if "sth" in cols else 0
    nan = int(sum(np.count_nonzero(~np.isfinite(v)) for k, v in cols.items() if k in OP_COLUMNS))
    nan_noise = int(sum(np.count_nonzero(~np.isfinite(cols[k])) for k in NOISE_COLUMNS if k in cols))
    return op_points, noise_points, nan, nan_noise


def _kit_path():
    return "$PDK_ROOT/" + str(kit.combined_lib().relative_to(kit.pdk_root().parent))


def _old_tables(out, manifest_path):
    if not manifest_path.is_file():
        return {}, {}
    try:
        old = json.loads(manifest_path.read_text())
        if old.get("format") != FORMAT:
            return {}, {}
        tables = {k: v for k, v in old["tables"].items() if (out / k).is_file()}
        return tables, dict(old.get("grids", {}))
    except (json.JSONDecodeError, AttributeError, KeyError, TypeError):
        raise TableError(f"{manifest_path} cannot be read; remove it to start afresh") from None


def land(out, manifest, pair, corner, temp, tables, run, grid, version):
    """Write one pair's tables, each whole, then the manifest that lists them."""
    for name, cols in tables.items():
        key = f"{name}/{pair}.npz"
        op_points, noise_points, nan, nan_noise = counts(cols)
        meta = {"device": name, "pair": pair, "corner": corner, "temp": temp,
                "finger_w_um": kit.device(name).finger_w, "nf": 1, "ngspice": version, "kit": _kit_path(),
                "grid": grid.as_dict(), "op_points": op_points, "noise_points": noise_points,
                "nan_op": nan, "nan_noise": nan_noise, "run_seconds": run["seconds"],
                "run_peak_mb": run["peak_mb"]}
        write_table(out / key, name, pair, cols, grid, meta)
        entry = {k: v for k, v in meta.items() if k != "grid"}
        entry["grid_sha256"] = grid.digest
        manifest["tables"][key] = entry
    manifest["grids"][grid.digest] = grid.as_dict()
    path = out / "manifest.json"
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
    os.replace(partial, path)


def build(devices, corners, temps, grid, out, jobs=1, say=print):
    # A device or pair named twice would put two instances of one name in a deck, or two runs in
    # one folder, so repeats are dropped.
    devices = list(dict.fromkeys(kit.device(name).name for name in devices))
    pairs = list(dict.fromkeys((kit.corner(c), kit.temperature(t)) for c in corners for t in temps))
    kit.combined_lib()
    version = ngspice_version()
    out = Path(out)
    tables, grids = _old_tables(out, out / "manifest.json")
    manifest = {"generator": "also-sized lut", "format": FORMAT, "tables": tables, "grids": grids}
    say(f"lut: {len(devices)} devices at {len(pairs)} corner-temperatures, {jobs} at a time, "
        f"grid {grid.source}")
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(build_pair, c, t, devices, grid, out / "run"): (c, t) for c, t in pairs}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                pair, made, run = future.result()
                land(out, manifest, pair, *futures[future], made, run, grid, version)
                say(f"lut: [{done}/{len(pairs)}] {pair} in {run['seconds']:.1f} s, "
                    f"{sum(counts(c)[0] for c in made.values())} op points, "
                    f"{sum(counts(c)[1] for c in made.values())} noise points, "
                    f"ngspice peak {run['peak_mb']:.0f} MB")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    say(f"lut: {len(pairs) * len(devices)} tables in {time.monotonic() - started:.1f} s under {out}")
    return manifest


def main(args):
    try:
        grid = load_grid(args.grid)
        build(args.devices, args.corners, args.temps, grid, args.out, args.jobs,
              say=lambda text: print(text, file=sys.stderr, flush=True))
    except (kit.KitError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
