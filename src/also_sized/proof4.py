import math
import os
import re
import sys
from pathlib import Path

from also_sized.kit import KitError, mim_capacitance

CELL = "csa"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PLATES = {"Cf": frozenset({"fb", "in"}), "Ctest": frozenset({"test", "in"})}
FIGURES = ("plateau_db", "test_step_mv", "amp_step_mv")
TOLERANCE = 0.02
FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
ERROR_LINE = re.compile(r"^\s*error\b", re.I)


class ProofError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text.strip("'\"{} "))
    except ValueError:
        raise ProofError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ProofError(f"{what} is {text!r}, not a finite number")
    return value


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads_of(text, what):
    """A capacitor's value, bare or with a scale letter (0.343f, 3.43e-16)."""
    match = re.fullmatch(r"([-+0-9.e]+)([afpnu]?)f?", text)
    if not match:
        raise ProofError(f"{what} is {text!r}, not a capacitance")
    return number(match[1], what) * SCALES.get(match[2], 1.0)


# NETLIST

def cards(text):
    """Cards of a SPICE netlist, continuations joined, comments dropped, in lower case."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", card).lower() for card in joined]


def net(name):
    # Under rc extraction a net's other pieces are NET__*, so a plate on in__3 still sits on in.
    return name.split("__", 1)[0]


def plates(path):
    """Cf and Ctest in F: the MIM of the cell between fb and in, and the one between test and in, each with
    any capacitor between the same nets (the extracted wiring)."""
    if not path.is_file():
        raise ProofError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"{path} cannot be read: {error}") from None

    inside, seen_cell = False, False
    found = {role: [] for role in PLATES}
    wiring = {role: 0.0 for role in PLATES}
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            seen_cell |= inside
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if inside and words[0].startswith("c") and len(words) >= 4:
            # extracted wiring capacitance between the same two nets adds to the MIM
            terminals = frozenset(net(name) for name in words[1:3])
            role = next((role for role, nets in PLATES.items() if nets == terminals), None)
            if role is not None:
                wiring[role] += farads_of(words[3], f"{path}: {words[0]}")
            continue
        if not inside or not words[0].startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        if positional[-1] != MIM:
            continue
        if len(positional) != 4:
            raise ProofError(f"{path}: {words[0]} is a MIM with {len(positional) - 2} terminals")
        terminals = frozenset(net(name) for name in positional[1:3])
        role = next((role for role, nets in PLATES.items() if nets == terminals), None)
        if role is None:
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        for key in ("m", "mult", "mf"):
            if key in parameters and number(parameters[key], f"{path}: {role} ({words[0]}) {key}") != 1:
                raise ProofError(f"{path}: {role} ({words[0]}) has {key}={parameters[key]}, and only a single capacitor is read")
        if "w" not in parameters or "l" not in parameters:
            raise ProofError(f"{path}: {role} ({words[0]}) has no w or l")
        width = number(parameters["w"], f"{path}: {role} ({words[0]}) w")
        length = number(parameters["l"], f"{path}: {role} ({words[0]}) l")
        found[role].append((words[0], width, length))

    if not seen_cell:
        raise ProofError(f"{path} holds no .subckt {CELL}")
    farads = {}
    for role, candidates in found.items():
        between = " and ".join(sorted(PLATES[role]))
        if not candidates:
            raise ProofError(f"{path}: no {role}, a {MIM} between {between}")
        if len(candidates) > 1:
            names = ", ".join(name for name, _, _ in candidates)
            raise ProofError(f"{path}: {len(candidates)} candidates for {role} between {between} ({names})")
        _, width, length = candidates[0]
        farads[role] = mim_capacitance(width, length) + wiring[role]
    return farads


# RUN LOG

def figures(path):
    if not path.is_file():
        raise ProofError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"{path} cannot be read: {error}") from None

    for line in lines:
        if ERROR_LINE.match(line):
            raise ProofError(f"{path} has an error line: {line.strip()}")
    values = {}
    for match in map(FIGURE.match, lines):
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in values:
            raise ProofError(f"{path} prints {match[1]} twice")
        words = match[2].split()
        values[match[1]] = number(words[0] if words else "", f"{path}: {match[1]}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ProofError(f"{path} has no {', '.join(missing)}")
    if values["test_step_mv"] == 0:
        raise ProofError(f"{path} has a test step of 0 mV")
    return values


# PROOF

def predicted_gain(cf, ctest, plateau_db):
    loop = 10 ** (plateau_db / 20)
    return ctest / cf * loop / (1 + loop)


def run_folder(args):
    # signoff starts post scripts in the project's root with the run folder in SIGNOFF_DIR.
    if args:
        return Path(args[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path.cwd()


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    try:
        if not folder.is_dir():
            raise ProofError(f"run folder {folder} is missing")
        farads = plates(folder / "cells.spice")
        values = figures(folder / "run.log")
    except (ProofError, KitError) as error:
        print(f"proof4: {error}", file=sys.stderr)
        return 2

    loop = 10 ** (values["plateau_db"] / 20)
    predicted = predicted_gain(farads["Cf"], farads["Ctest"], values["plateau_db"])
    # A positive step on test drives amp down.
    simulated = -values["amp_step_mv"] / values["test_step_mv"]
    ratio = simulated / predicted
    error_pct = (ratio - 1) * 100
    print(f"cf_ff = {farads['Cf'] * 1e15:.6g}")
    print(f"ctest_ff = {farads['Ctest'] * 1e15:.6g}")
    print(f"loop_plateau = {loop:.6g}")
    print(f"gain_predicted = {predicted:.6g}")
    print(f"gain_simulated = {simulated:.6g}")
    print(f"proof4_ratio = {ratio:.6g}")
    print(f"proof4_error_pct = {error_pct:.4g}")

    side = "above" if error_pct >= 0 else "below"
    if abs(ratio - 1) > TOLERANCE:
        print(f"proof 4 fails: the step gain is {abs(error_pct):.2f} % {side} (Ctest/Cf) T/(1+T), "
              f"beyond {TOLERANCE * 100:g} %")
        return 1
    print(f"proof 4 holds: the step gain is {abs(error_pct):.2f} % {side} (Ctest/Cf) T/(1+T), "
          f"within {TOLERANCE * 100:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
