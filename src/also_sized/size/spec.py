import argparse
import json
import math
import tomllib
from pathlib import Path

from .. import kit, lookup, noise


class SizeError(RuntimeError):
    pass


class Refusal(SizeError):
    """No design meets the specification: why, the best design's figures (a line, or None where no design
    was found) and the inputs that bound it."""

    def __init__(self, reason, design, bounds):
        lines = [reason] + ([f"best design: {design}"] if design else []) + [f"bound by {bounds}"]
        super().__init__("\n  ".join(lines))


class Block:
    """What every block's sizer reads: the record's devices by name and the tables by device, corner and
    temperature, each table loaded once."""

    def device(self, name):
        if name not in self.devices:
            raise SizeError(f"the record has no device {name}")
        return self.devices[name]

    at = ("tt", 27)  # the corner and temperature that table() reads when it is not told

    def table(self, device_type, corner=None, temp=None):
        corner = self.at[0] if corner is None else corner
        temp = self.at[1] if temp is None else temp
        key = (device_type, corner, temp)
        if key not in self.tables:
            kit.device(device_type)
            self.tables[key] = lookup.Table.load(self.lut, device_type, corner, temp)
        return self.tables[key]


# SPECIFICATION

def load(path):
    return noise.load_toml(Path(path), "specification", SizeError)


def typed(table, keys, where, optional=()):
    """The keys of table, each of its kind: float, list, a (float, list) choice, str or int. A missing
    key that is not optional, a key of the wrong kind and an unknown key fail."""
    found = {}
    for key, kind in keys.items():
        if key not in table:
            if key in optional:
                continue
            raise SizeError(f"{where}: no {key}")
        value = table[key]
        if kind == (float, list):
            value = number_or_list(value, where, key)
        elif kind is float:
            value = number(value, where, key)
        elif not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
            raise SizeError(f"{where}: {key} must be a {kind.__name__}")
        found[key] = value
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SizeError(f"{where}: unknown key {unknown[0]}")
    return found


def number(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where}: {key} must be a number")
    return float(value)


def number_or_list(value, where, key):
    """A number the designer fixes, or the choices the sizer searches: [least, greatest] for gm_id,
    the candidate lengths for l."""
    if isinstance(value, list):
        if not value:
            raise SizeError(f"{where}: {key} holds an empty list")
        return [number(item, where, key) for item in value]
    return number(value, where, key)


def corners(spec):
    """Each corner and temperature of the specification, checked against the kit."""
    for corner in spec["corners"]:
        kit.corner(corner)
    for temp in spec["temps"]:
        kit.temperature(temp)
    return [(corner, int(temp)) for corner in spec["corners"] for temp in spec["temps"]]


def read_limits(path, figures):
    """The rows of the locked limits by figure, without their mismatch rows; each of figures must have one."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except FileNotFoundError:
        raise SizeError(f"limits {path} are missing") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"limits {path} hold no [[spec]] rows ({error})") from None
    limits = {}
    for row in rows:
        if isinstance(row, dict) and "samples" not in row:
            limits[row.get("figure")] = row
    for figure in figures:
        if figure not in limits:
            raise SizeError(f"limits {path} have no row of {figure}")
    return limits


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
        devices = {device["name"]: device for device in record["devices"]}
    except FileNotFoundError:
        raise SizeError(f"record {path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"record {path} cannot be read: {error}") from None
    return record, devices


# COMMAND LINE

def parser(block, default_spec):
    """The options every block's sizer takes; a block adds its own."""
    found = argparse.ArgumentParser(prog="also-sized size")
    found.add_argument("block", choices=[block])
    found.add_argument("--spec", default=default_spec)
    found.add_argument("--lut", default="build/lut")
    found.add_argument("--out", help="record to write; the specification's record by default")
    found.add_argument("--dry-run", action="store_true", help="print, and write no record")
    return found


def write_record(path, record):
    """Write the record, leaving the file untouched where it already holds it, so make sees no change."""
    path, text = Path(path), json.dumps(record, indent=1) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
