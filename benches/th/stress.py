import os
import re
import sys
from pathlib import Path

import numpy as np

INSTANCE = "xdut"
PINS = ("in", "clk", "out", "vdd", "vss")  # the deck's xdut line, in order
FETS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
GROUND = {"0", "gnd"}
HEADER = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")


class StressError(ValueError):
    pass


# Netlist

def cards(text):
    """(line number, card) with continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        # inline comments, as ngspice reads them
        line = re.sub(r"\s[$;].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise StressError(f"line {number}: a continuation with no card before it")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in joined]


def positional(card):
    """The card's words up to its first parameter."""
    words = card.split()
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index]
    return words


def read_subckts(path):
    """name -> (ports, [(line number, card)]), names and nets in lower case as ngspice has them."""
    if not path.is_file():
        raise StressError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} cannot be read: {error}") from None

    subckts, open_name, globals_ = {}, None, set(GROUND)
    for number, card in cards(text):
        words = positional(card)
        if not words:
            raise StressError(f"{path}:{number}: {card!r} is not a card")
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_name is not None:
                raise StressError(f"{path}:{number}: .subckt inside .subckt {open_name}")
            if len(words) < 2:
                raise StressError(f"{path}:{number}: .subckt without a name")
            open_name = words[1].lower()
            subckts[open_name] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if open_name is None:
                raise StressError(f"{path}:{number}: .ends outside any .subckt")
            open_name = None
        elif keyword == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif open_name is not None and not keyword.startswith("."):
            subckts[open_name][1].append((number, card))
    if open_name is not None:
        raise StressError(f"{path}: .subckt {open_name} has no .ends")
    return subckts, globals_


def devices(path):
    """(instance, polarity, [(terminal, vector or None for ground)]) of every 1.8 V device under th."""
    subckts, globals_ = read_subckts(path)
    if "th" not in subckts:
        found = ", ".join(sorted(subckts)) or "none"
        raise StressError(f"{path} holds no .subckt th (found: {found})")
    ports = subckts["th"][0]
    if tuple(ports) != PINS:
        raise StressError(f"{path}: th's ports are {' '.join(ports)}; the deck's {INSTANCE} line "
                          f"connects {' '.join(PINS)} in that order")

    found = []

    def walk(name, prefix, vectors, path_names):
        def vector(net):
            net = net.lower()
            if net in GROUND:
                return None
            if net in globals_:
                return net
            return vectors.get(net, prefix + net)

        for number, card in subckts[name][1]:
            words = positional(card)
            letter = words[0][0].lower()
            if letter == "m":
                if len(words) < 6:
                    raise StressError(f"{path}:{number}: {words[0]} needs four nets and a model")
                nets, model = words[1:5], words[5].lower()
            elif letter == "x":
                if len(words) < 2:
                    raise StressError(f"{path}:{number}: {words[0]} has no subcircuit")
                nets, model = words[1:-1], words[-1].lower()
            else:
                continue
            instance = ".".join(path_names + [words[0]])
            if model in FETS:
                if len(nets) != 4:
                    raise StressError(f"{path}:{number}: {instance} of {model} has {len(nets)} nets, not d g s b")
                found.append((instance, FETS[model], list(zip("dgsb", nets, map(vector, nets)))))
            elif model in subckts:
                if model == "th" or model in path_names:
                    raise StressError(f"{path}:{number}: {instance} calls {model} within itself")
                inner_ports = subckts[model][0]
                if len(nets) != len(inner_ports):
                    raise StressError(f"{path}:{number}: {instance} has {len(nets)} nets, {model} "
                                      f"has {len(inner_ports)} ports")
                walk(model, f"{prefix}{words[0].lower()}.", dict(zip(inner_ports, map(vector, nets))),
                     path_names + [words[0]])

    # Ports are the top-level nodes, inner nets are xdut.NET
    walk("th", INSTANCE + ".", {port: port for port in ports}, [])
    if not found:
        raise StressError(f"{path}: th holds no 1.8 V device ({', '.join(FETS)})")
    return found


# Rawfile

def vector_name(name, kind):
    """The node of a voltage vector, or None for any other."""
    name, kind = name.lower(), kind.lower()
    if kind == "time":
        return name
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return match[1]
    if kind == "voltage" and "(" not in name:
        return name
    return None


def read_raw(path):
    """Each plot of an ASCII rawfile as a dict of node -> voltages, with 'time'."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise StressError(f"{path.name} cannot be read: {error}") from None
    plots, at = [], 0
    while at < len(lines):
        if not lines[at].strip():
            at += 1
            continue
        plot, at = read_plot(path.name, lines, at)
        plots.append(plot)
    if not plots:
        raise StressError(f"{path.name} is empty")
    return plots


def read_plot(name, lines, at):
    header = {}
    while True:
        if at >= len(lines):
            raise StressError(f"{name}: the header ends before Values:")
        match = HEADER.match(lines[at])
        if not match:
            raise StressError(f"{name}:{at + 1}: {lines[at].strip()!r} is not a header line")
        key, value = match[1].strip().lower(), match[2].strip()
        at += 1
        if key == "binary":
            raise StressError(f"{name} is binary; the deck must set filetype=ascii before write")
        if key == "values":
            break
        if key == "variables":
            names = []
            for index in range(count(header, "no. variables", name, at)):
                words = lines[at].split() if at < len(lines) else []
                if len(words) < 3 or words[0] != str(index):
                    raise StressError(f"{name}:{at + 1}: {' '.join(words)!r} is not variable {index}")
                names.append(vector_name(words[1], words[2]))
                at += 1
            header["variables"] = names
        else:
            header[key] = value

    if "complex" in header.get("flags", "").lower():
        raise StressError(f"{name} holds complex data, not a transient")
    width = count(header, "no. variables", name, at)
    points = count(header, "no. points", name, at)
    names = header.get("variables")
    if names is None:
        raise StressError(f"{name}: no Variables: list")
    if names[0] != "time":
        raise StressError(f"{name}: the first vector is not time")
    if points == 0:
        raise StressError(f"{name} holds no points")

    # Values run up to the next plot's header or the end
    end = at
    while end < len(lines) and not HEADER.match(lines[end]):
        end += 1
    words = " ".join(lines[at:end]).split()
    if len(words) != points * (width + 1):
        raise StressError(f"{name}: {len(words)} numbers after Values:, expected {points} points "
                          f"of an index and {width} values")
    try:
        table = np.array(words, dtype=float).reshape(points, width + 1)
    except ValueError as error:
        raise StressError(f"{name}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise StressError(f"{name} holds a value that is not finite")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise StressError(f"{name}: the point indices do not count up from 0")
    plot = {node: table[:, column + 1] for column, node in enumerate(names) if node is not None}
    return plot, end


def count(header, key, name, at):
    if key not in header:
        raise StressError(f"{name}:{at}: no {key.title()} before the list it counts")
    try:
        value = int(header[key])
    except ValueError:
        raise StressError(f"{name}: {key.title()}: {header[key]!r} is not a whole number") from None
    if value < 0 or (key == "no. variables" and value < 1):
        raise StressError(f"{name}: {key.title()}: {value}")
    return value


# Stress

def stresses(polarity, volts):
    d, g, s, b = (volts[terminal] for terminal in "dgsb")
    reverse = s - b if polarity == "n" else b - s
    return {"vgs": np.abs(g - s), "vgd": np.abs(g - d), "vds": np.abs(d - s),
            "vbs": np.maximum(0.0, reverse)}


def worst(found, rawfiles):
    """The largest stress and where: (volts, instance, quantity, time, rawfile). Of equal values,
    the first file, device and quantity."""
    best = None
    for path in rawfiles:
        for plot in read_raw(path):
            time = plot["time"]
            for instance, polarity, terminals in found:
                volts = {}
                for terminal, net, vector in terminals:
                    if vector is None:
                        volts[terminal] = np.zeros_like(time)
                    elif vector in plot:
                        volts[terminal] = plot[vector]
                    else:
                        raise StressError(f"{path.name}: no vector v({vector}) for net {net} "
                                          f"({terminal}) of {instance}")
                for quantity, values in stresses(polarity, volts).items():
                    index = int(np.argmax(values))
                    if best is None or values[index] > best[0]:
                        best = (float(values[index]), instance, quantity, float(time[index]), path.name)
    return best


def run_folder(args):
    # signoff starts post scripts in the project's root with the run folder in SIGNOFF_DIR, so take
    # that first; the working folder is the run folder only when neither it nor an argument is given.
    if args:
        return Path(args[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path.cwd()


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    try:
        if not folder.is_dir():
            raise StressError(f"run folder {folder} is missing")
        found = devices(folder / "cells.spice")
        rawfiles = sorted(path for path in folder.glob("stress_*.raw") if path.is_file())
        if not rawfiles:
            raise StressError(f"no stress_*.raw in {folder}")
        volts, instance, quantity, time, rawfile = worst(found, rawfiles)
    except StressError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    print(f"vmax_v = {volts:.6f}")
    print(f"# worst: {instance} {quantity} {time:.6g} s in {rawfile}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
