import argparse
import json
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
TEMPLATES = Path(__file__).resolve().parents[2] / "templates"
TRANSISTORS = ("pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8", "nfet_01v8")
CAPACITORS = ("cap_mim_m3_1",)
RESISTORS = ("res_high_po_0p35",)
DIODES = {"diode_pw2dn": "model__parasitic__diode_pw2dn"}  # record type to the kit's subcircuit
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("top", "bottom"), "res": ("r0", "r1", "b"),
             "diode": ("anode", "cathode")}
SIZES = {"mos": ("w", "l"), "cap": ("w", "l"), "res": ("l",), "diode": ("area", "perim")}


# The specification's bench conditions as the record keeps them, and the .param each bench reads
BENCH = {"detector": "cdet", "full_scale": "qfull", "peaking": "peaking"}


class SizingError(ValueError):
    pass


def device_kind(device):
    kind = device.get("type", "")
    if kind in TRANSISTORS:
        return "mos"
    if kind in CAPACITORS:
        return "cap"
    if kind in RESISTORS:
        return "res"
    if kind in DIODES:
        return "diode"
    raise SizingError(f"{device.get('name', '?')}: unknown device type '{kind}'")


def load(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    check(record)
    return record


def check(record):
    for key in ("cell", "ports", "devices"):
        if key not in record:
            raise SizingError(f"sizing record has no '{key}'")
    names = set()
    for device in record["devices"]:
        name = device.get("name")
        if not name or name in names:
            raise SizingError(f"device name missing or repeated: {name!r}")
        names.add(name)
        kind = device_kind(device)
        for terminal in TERMINALS[kind]:
            if not device.get(terminal):
                raise SizingError(f"{name}: terminal '{terminal}' is not connected")
        for size in SIZES[kind]:
            value = device.get(size)
            if not isinstance(value, (int, float)) or value <= 0:
                raise SizingError(f"{name}: {size} must be a positive number")
        if kind == "mos":
            fingers = device.get("fingers", 1)
            if not isinstance(fingers, int) or fingers < 1:
                raise SizingError(f"{name}: fingers must be a positive integer")
    nets = {net for device in record["devices"] for key, net in device.items()
            if key in ("d", "g", "s", "b", "top", "bottom", "r0", "r1", "anode", "cathode")}
    for port in record["ports"]:
        if port not in nets:
            raise SizingError(f"port '{port}' reaches no device")
    if "bench" in record:
        conditions = record["bench"]
        if not isinstance(conditions, dict) or sorted(conditions) != sorted(BENCH):
            raise SizingError(f"bench must hold {', '.join(BENCH)}")
        for key, value in conditions.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizingError(f"bench {key} must be a positive number")
    for key in ("shielded", "short"):
        listed = record.get(key, [])
        if not isinstance(listed, list) or not all(isinstance(net, str) for net in listed):
            raise SizingError(f"{key} must be a list of net names")
        for net in listed:
            if net not in nets:
                raise SizingError(f"{key} net '{net}' reaches no device")


# Diffusion of a finger as the kit's layouts draw it: 0.29 um from gate to the end of the
# diffusion on each side, one drain and one source a finger (nf = 1).
DIFFUSION_UM = 0.29


def diffusion(width):
    """ad, as, pd, ps, nrd and nrs of one finger of width um, rounded to 1e-6."""
    area, perimeter, squares = DIFFUSION_UM * width, 2 * (width + DIFFUSION_UM), DIFFUSION_UM / width
    return {"ad": round(area, 6), "as": round(area, 6), "pd": round(perimeter, 6), "ps": round(perimeter, 6),
            "nrd": round(squares, 6), "nrs": round(squares, 6)}


def number(value):
    return f"{value:g}"


def render(record, source="cells/csa.json"):
    """The Jinja2 fallback: the same ngspice netlist as the Hdl21 generator, one line an instance."""
    import jinja2

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["number"] = number
    devices = []
    for device in record["devices"]:
        entry = dict(device, kind=device_kind(device), fingers=device.get("fingers", 1), about=device.get("about", ""))
        if entry["kind"] == "mos":
            entry["shape"] = diffusion(device["w"])
        if entry["kind"] == "diode":
            entry["model"] = DIODES[device["type"]]
        devices.append(entry)
    return environment.get_template("cell.spice.j2").render(cell=record["cell"], ports=record["ports"],
                                                            devices=devices, source=source, prefix=KIT_PREFIX)


def bench_parameters(record, source="cells/csa.json"):
    """The .param line of the conditions the record was sized for, which every bench of the cell reads."""
    if "bench" not in record:
        raise SizingError(f"{source} holds no bench conditions: size it again")
    values = " ".join(f"{name}={record['bench'][key]:.6g}" for key, name in BENCH.items())
    return (f"* bench conditions of {record['cell']} from {source} by also_sized.generate; edit the specification "
            f"and size again, not this file\n.param {values}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.netlist")
    parser.add_argument("record")
    parser.add_argument("-o", "--output")
    args = parser.parse_args(argv)
    try:
        text = render(load(args.record), args.record)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(text, args.output)
    return 0


def write(text, output):
    """To the file named, or to stdout without one."""
    if output:
        Path(output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    sys.exit(main())
