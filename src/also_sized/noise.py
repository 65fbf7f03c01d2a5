"""ENC of a charge amplifier by device and group, from the gm/ID tables, behind a CR-RC shaper."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, lookup
from .enc_terms import TERMS, term_of

ELECTRON = 1.602176634e-19        # C
FREQUENCY = np.logspace(1, 9, 401)  # Hz, 50 points a decade as the noise bench
PARTS = ("series white", "series 1/f", "parallel")
TRANSFERS = ("input", "x", "second stage", "gate", "in", "out")
SERIES = ("input", "x", "second stage", "out")
GROUPS = [name for name, _ in TERMS] + ["other"]


class NoiseError(RuntimeError):
    pass


# SHAPER AND INTEGRAL

def crrc_weight(frequency, peaking):
    """|H(f)|^2 of a CR-RC shaper with unity-gain buffers and equal time constants."""
    x = 2 * math.pi * np.asarray(frequency, dtype=float) * peaking
    return x ** 2 / (1 + x ** 2) ** 2


def enc_squared(frequency, current_density, peaking):
    """ENC^2 in e-^2 of a noise current density (A^2/Hz) on the input node of an ideal integrator."""
    frequency = np.asarray(frequency, dtype=float)
    # The CR-RC step response peaks at 1/e of the step.
    density = current_density * crrc_weight(frequency, peaking) / (2 * math.pi * frequency) ** 2
    return float((math.e / ELECTRON) ** 2 * np.trapezoid(density, frequency))


def enc_of_output(frequency, voltage_density, volts_per_electron, peaking):
    """ENC in e- of an unshaped output noise density (V^2/Hz) weighted by the CR-RC shaper."""
    shaped = np.trapezoid(voltage_density * crrc_weight(frequency, peaking), frequency)
    return math.sqrt(shaped) / volts_per_electron


# CASE

@dataclass
class Device:
    name: str
    type: str
    w: float             # um, one finger
    l: float             # um
    fingers: int
    id: float            # A, all fingers
    vds: float           # V, magnitudes for pfets
    vsb: float
    transfer: str
    share: float = 1.0
    source: str = ""     # the device under a cascode, whose gds sets the share
    via: str = ""        # the device whose gm turns x or amp into a current
    gate_of: str = ""    # the input device on whose gate node the drain lands
    coupling_f: float = 0.0   # series capacitor to the input, for an input behind one
    gate_node_f: float = 0.0  # other capacitance on that gate node
    shot: bool = False   # full shot noise 2qI instead of the tables
    group: str = ""


@dataclass
class Case:
    corner: str
    temp: int
    peaking: float
    detector: float
    feedback: float
    test: float
    wiring: float
    first_stage: float
    crossover: float
    devices: list


FIELDS = {"name": str, "type": str, "w": float, "l": float, "fingers": int, "id": float, "vds": float,
          "vsb": float, "transfer": str, "share": float, "source": str, "via": str, "gate_of": str,
          "coupling_f": float, "gate_node_f": float, "shot": bool, "group": str}
REQUIRED = ("name", "type", "w", "l", "fingers", "id", "vds", "vsb", "transfer")


def _number(table, key, where, kind=float):
    if key not in table:
        raise NoiseError(f"{where}: no {key}")
    value = table[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise NoiseError(f"{where}: {key} must be a name")
        return value
    if kind is bool:
        if not isinstance(value, bool):
            raise NoiseError(f"{where}: {key} must be true or false")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NoiseError(f"{where}: {key} must be a number")
    if kind is int and value != int(value):
        raise NoiseError(f"{where}: {key} must be a whole number")
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {key} must be finite")
    return kind(value)


def load_toml(path, what, error=None):
    """A TOML file's contents, or a one-line error naming what it is."""
    error = error or NoiseError
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as fault:
        raise error(f"{what} {path} is not TOML: {fault}") from None


def read_case(path):
    path = Path(path)
    data = load_toml(path, "case")
    try:
        capacitance, loop = data["capacitance"], data["loop"]
        case = Case(corner=_number(data, "corner", path, str), temp=_number(data, "temp", path, int),
                    peaking=_number(data, "peaking_s", path),
                    detector=_number(capacitance, "detector", f"{path} [capacitance]"),
                    feedback=_number(capacitance, "feedback", f"{path} [capacitance]"),
                    test=_number(capacitance, "test", f"{path} [capacitance]"),
                    wiring=_number(capacitance, "wiring", f"{path} [capacitance]"),
                    first_stage=_number(capacitance, "first_stage_output", f"{path} [capacitance]"),
                    crossover=_number(loop, "crossover_hz", f"{path} [loop]"), devices=[])
        rows = data["device"]
    except (KeyError, TypeError) as error:
        raise NoiseError(f"case {path} lacks {error}") from None
    if not isinstance(rows, list) or not rows:
        raise NoiseError(f"case {path} lists no [[device]]")
    for value, what in ((case.peaking, "peaking_s"), (case.feedback, "feedback"), (case.crossover, "crossover_hz"),
                        (case.first_stage, "first_stage_output")):
        if value <= 0:
            raise NoiseError(f"case {path}: {what} must be positive")
    for value, what in ((case.detector, "detector"), (case.test, "test"), (case.wiring, "wiring")):
        if value < 0:
            raise NoiseError(f"case {path}: {what} must not be negative")
    names = set()
    for index, row in enumerate(rows, 1):
        where = f"{path} device {index}"
        if not isinstance(row, dict):
            raise NoiseError(f"{where} is not a table")
        unknown = sorted(set(row) - set(FIELDS))
        if unknown:
            raise NoiseError(f"{where}: unknown key {unknown[0]}")
        values = {key: _number(row, key, where, FIELDS[key]) for key in REQUIRED}
        values.update({key: _number(row, key, where, FIELDS[key]) for key in row if key not in REQUIRED})
        device = Device(**values)
        where = f"{path} device {device.name}"
        if device.name in names:
            raise NoiseError(f"{where} is listed twice")
        names.add(device.name)
        if device.transfer not in TRANSFERS:
            raise NoiseError(f"{where}: transfer {device.transfer} is not one of {', '.join(TRANSFERS)}")
        if device.w <= 0 or device.l <= 0 or device.fingers < 1 or device.id <= 0:
            raise NoiseError(f"{where}: w, l, fingers and id must be positive")
        if device.group and device.group not in GROUPS:
            raise NoiseError(f"{where}: group {device.group} is not one of {', '.join(GROUPS)}")
        case.devices.append(device)
    for device in case.devices:
        for key in ("source", "via", "gate_of"):
            other = getattr(device, key)
            if other and other not in names:
                raise NoiseError(f"{path} device {device.name}: {key} {other} is not in the case")
        needs = {"second stage": "via", "out": "via", "gate": "gate_of"}.get(device.transfer)
        if needs and not getattr(device, needs):
            raise NoiseError(f"{path} device {device.name}: transfer {device.transfer} needs {needs}")
    if not any(device.transfer == "input" for device in case.devices):
        raise NoiseError(f"case {path} has no device with transfer input")
    return case


# OPERATING POINTS FROM THE TABLES

@dataclass
class Point:
    gm: float
    gmb: float
    gds: float
    cgg: float
    white: float         # A^2/Hz
    flicker: float       # A^2/Hz at 1 Hz
    exponent: float
    gm_id: float
    vgs: float
    width_note: str


def operating_point(tables, case, device):
    if device.shot:
        kit.device(device.type)
        return Point(gm=0.0, gmb=0.0, gds=0.0, cgg=0.0, white=0.0, flicker=0.0, exponent=1.0, gm_id=0.0, vgs=0.0,
                     width_note="")
    table = tables(device.type)
    width = device.w * device.fingers
    try:
        vgs = table.vgs_for_current(device.id / width, device.l, device.vds, device.vsb)
    except lookup.OffGrid as error:
        raise lookup.OffGrid(f"{device.name}: {error}") from None
    gm_id = table.at_vgs("gm_id", vgs, device.l, device.vds, device.vsb)
    per_um = {name: table.at_vgs(name, vgs, device.l, device.vds, device.vsb)
              for name in ("gds_w", "cgg_w", "gmb_gm")}
    point = Point(gm=gm_id * device.id, gmb=0.0, gds=per_um["gds_w"] * width, cgg=per_um["cgg_w"] * width,
                  white=0.0, flicker=0.0, exponent=1.0, gm_id=gm_id, vgs=vgs, width_note="")
    point.gmb = per_um["gmb_gm"] * point.gm
    finger = kit.device(device.type).finger_w
    if abs(finger - device.w) > 1e-9:
        point.width_note = f"{device.name}: w {device.w:g} um read per um from the {finger:g} um table"
    point.white = table.at("sth_w", gm_id, device.l, device.vds, device.vsb) * width
    point.flicker = table.at("sfl_w", gm_id, device.l, device.vds, device.vsb) * width
    point.exponent = table.at("ef", gm_id, device.l, device.vds, device.vsb)
    return point


def table_source(root, corner, temp):
    cache = {}

    def tables(device_type):
        kit.device(device_type)
        if device_type not in cache:
            cache[device_type] = lookup.Table.load(root, device_type, corner, temp)
        return cache[device_type]
    return tables


# TRANSFERS AND TERMS

def circuit(case, points):
    """Input transconductance and capacitance, split into the inputs on `in` and those behind a capacitor."""
    found = {"gm": 0.0, "capacitance": case.detector + case.feedback + case.test + case.wiring,
             "direct_gm": 0.0, "coupling": {}}
    found["direct_capacitance"] = found["capacitance"]
    for device in case.devices:
        if device.transfer != "input":
            continue
        point = points[device.name]
        if device.coupling_f > 0:
            gate = point.cgg + device.gate_node_f
            share = device.coupling_f / (device.coupling_f + gate)
            found["capacitance"] += share * gate
        else:
            share = 1.0
            found["capacitance"] += point.cgg
            found["direct_capacitance"] += point.cgg
            found["direct_gm"] += point.gm
        found["coupling"][device.name] = share
        found["gm"] += share * point.gm
    return found


def transfer_squared(case, device, points, frequency, figures):
    """|i_eq/i_d|^2: the drain noise current as a noise current on the input node."""
    omega = 2 * math.pi * frequency
    loop = 1 / (1 + (frequency / case.crossover) ** 2)
    series = (omega * figures["capacitance"] / figures["gm"]) ** 2 * loop
    kind = device.transfer
    if kind == "input":
        return series
    if kind == "x":
        share = device.share
        if device.source:
            below, own = points[device.source], points[device.name]
            share *= below.gds / (below.gds + own.gm + own.gmb)
        return share ** 2 * series
    if kind == "second stage":
        return (device.share * omega * case.first_stage / points[device.via].gm) ** 2 * series
    if kind == "gate":
        # The loop holds the inputs' summed current, not `in`, so the gate moves by -r times `in` and
        # the current through the coupling capacitor also charges every capacitance on `in`.
        gate = next(d for d in case.devices if d.name == device.gate_of)
        point = points[gate.name]
        ratio = figures["direct_gm"] / point.gm
        through = gate.coupling_f * (1 + ratio)
        node = ratio * (point.cgg + gate.gate_node_f) + through
        rise = device.share * (figures["direct_capacitance"] + through) / node
        return rise ** 2 * loop * np.ones_like(frequency)
    if kind == "in":
        return device.share ** 2 * loop * np.ones_like(frequency)
    follower = points[device.via]
    return (device.share * omega * case.feedback / (follower.gm + follower.gmb)) ** 2


def enc_terms_of(case, points, frequency=FREQUENCY):
    """{device: {part: ENC^2}} in e-^2."""
    figures = circuit(case, points)
    if not figures["gm"] > 0:
        raise NoiseError("the input devices carry no transconductance")
    found = {}
    for device in case.devices:
        point = points[device.name]
        weight = transfer_squared(case, device, points, frequency, figures)
        if device.shot:
            white, flicker = 2 * ELECTRON * device.id * np.ones_like(frequency), 0 * frequency
        else:
            white = point.white * np.ones_like(frequency)
            flicker = point.flicker / frequency ** point.exponent
        parts = dict.fromkeys(PARTS, 0.0)
        if device.transfer in SERIES:
            parts["series white"] = enc_squared(frequency, white * weight, case.peaking)
            parts["series 1/f"] = enc_squared(frequency, flicker * weight, case.peaking)
        else:
            parts["parallel"] = enc_squared(frequency, (white + flicker) * weight, case.peaking)
        found[device.name] = parts
    return found, figures


def group_of(device):
    return device.group or term_of(device.name)


def groups(case, squares):
    """{group: {part: ENC, 'total': ENC}} from the devices' ENC^2 parts."""
    summed = {}
    for device in case.devices:
        entry = summed.setdefault(group_of(device), dict.fromkeys(PARTS, 0.0))
        for part in PARTS:
            entry[part] += squares[device.name][part]
    return {name: {**{part: math.sqrt(value) for part, value in parts.items()},
                   "total": math.sqrt(sum(parts.values()))}
            for name, parts in summed.items()}


def total(grouped):
    return math.sqrt(sum(entry["total"] ** 2 for entry in grouped.values()))


def largest(grouped, key="total"):
    if not grouped:
        raise NoiseError("no groups to compare")
    return max(grouped, key=lambda name: grouped[name][key])


def estimate(case, tables):
    points = {device.name: operating_point(tables, case, device) for device in case.devices}
    squares, circuit_figures = enc_terms_of(case, points)
    return points, squares, groups(case, squares), circuit_figures


# REPORT

def device_report(case, points, squares):
    lines = ["| device | group | gm/ID (1/V) | gm (uS) | series white | series 1/f | parallel | total |",
             "|---|---|---|---|---|---|---|---|"]
    for device in case.devices:
        point, parts = points[device.name], squares[device.name]
        bias = (f"{point.gm_id:.1f} | {point.gm * 1e6:.3g}" if not device.shot else "shot | -")
        lines.append(f"| {device.name} | {group_of(device)} | {bias} | "
                     + " | ".join(f"{math.sqrt(parts[part]):.2f}" for part in PARTS)
                     + f" | {math.sqrt(sum(parts.values())):.2f} |")
    return "\n".join(lines)


def report(case, points, grouped, circuit_figures, simulated=None):
    lines = [f"csa ENC by group at {case.corner} {case.temp} C, CR-RC {case.peaking * 1e6:g} us peaking",
             f"input Gm {circuit_figures['gm'] * 1e6:.1f} uS, input capacitance "
             f"{circuit_figures['capacitance'] * 1e15:.1f} fF, loop crossover {case.crossover / 1e6:.3g} MHz",
             ""]
    head = "| group | series white | series 1/f | parallel | total |"
    rule = "|---|---|---|---|---|"
    if simulated is not None:
        head += " ngspice total | ngspice thermal | ngspice 1/f |"
        rule += "---|---|---|"
    lines += [head, rule]
    top = largest(grouped)
    for name in GROUPS:
        if name not in grouped and (simulated is None or name not in simulated):
            continue
        entry = grouped.get(name)
        row = (f"| {name}{' (largest)' if name == top else ''} | "
               + (" | ".join(f"{entry[key]:.1f}" for key in PARTS + ("total",)) if entry else "- | - | - | -")
               + " |")
        if simulated is not None:
            other = simulated.get(name)
            row += (f" {other['total']:.1f} | {other['thermal']:.1f} | {other['flicker']:.1f} |" if other
                    else " - | - | - |")
        lines.append(row)
    row = f"| all | | | | {total(grouped):.1f} |"
    if simulated is not None:
        row += f" {simulated['all']['total']:.1f} | | |"
    lines.append(row)
    notes = sorted(point.width_note for point in points.values() if point.width_note)
    if notes:
        lines += ["", "Read per um from a table of another finger width:"] + [f"- {note}" for note in notes]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.noise", description="ENC by term from the gm/ID tables")
    parser.add_argument("case", help="TOML case of devices and operating points")
    parser.add_argument("--lut", default="build/lut", help="folder of the tables")
    parser.add_argument("--devices", action="store_true", help="print every device's terms too")
    parser.add_argument("--ngspice", action="store_true",
                        help="run enc_terms on cells/csa.spice at the case's corner and print its terms beside")
    args = parser.parse_args(argv)
    try:
        case = read_case(args.case)
        kit.corner(case.corner)
        points, squares, grouped, figures = estimate(case, table_source(args.lut, case.corner, case.temp))
        simulated = None
        if args.ngspice:
            from . import enc_terms
            simulated = enc_terms.run_parts(Path.cwd(), case.corner, case.temp)
    except (NoiseError, kit.KitError, lookup.OffGrid, lookup.TableFault, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # enc_terms raises its own
        if type(error).__name__ != "TermError":
            raise
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(case, points, grouped, figures, simulated))
    if args.devices:
        print("\n" + device_report(case, points, squares))
    return 0


if __name__ == "__main__":
    sys.exit(main())
