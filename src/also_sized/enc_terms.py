"""ENC of the csa by term, from ngspice's per-device noise contributions on the noise bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

TERMS = [
    ("pfet input", ("min",)),
    ("nfet input", ("mni",)),
    ("bias and filters", ("mb", "mcir", "mcit", "mcnr", "mcnt", "mrf", "mrr", "mrs", "mcap")),
    ("cascodes", ("mci", "mcn")),
    ("servo", ("ms", "rse", "rref")),
    ("reset", ("mk",)),
    ("follower", ("mfol", "mfsink", "mfl")),
    ("second stage", ("m2",)),
]
TRANSISTOR = re.compile(r"^onoise_total\.m\.xdut\.x(\w+?)_\d+\.m[^.\s]+\s*=\s*(\S+)$")
RESISTOR = re.compile(r"^onoise_total_r\.xdut\.x(\w+?)\.x0\.(?:rbody|rhead)\s*=\s*(\S+)$")
PART = re.compile(r"^onoise_total\.m\.xdut\.x(\w+?)_\d+\.m[^.\s]+\.(id|1overf)\s*=\s*(\S+)$")
TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$")
GAIN = re.compile(r"^volts_per_electron\s+(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class TermError(RuntimeError):
    pass


def term_of(device):
    for term, prefixes in TERMS:
        if device.startswith(prefixes):
            return term
    return "other"


def group(noise_lines, gain_text):
    """Sum squared rms contributions per term and refer them to the input in electrons."""
    match = GAIN.match(gain_text.strip())
    if not match:
        raise TermError("no peak per electron in the gain file")
    volts_per_electron = abs(float(match.group(1)))
    if not volts_per_electron > 0:
        raise TermError("peak per electron is zero")
    total = None
    squares = {}
    for line in noise_lines:
        line = line.strip()
        whole = TOTAL.match(line)
        if whole:
            total = float(whole.group(1))
            continue
        # device totals only, because the .id and .1overf parts are already inside them
        part = TRANSISTOR.match(line) or RESISTOR.match(line)
        if part:
            term = term_of(part.group(1))
            squares[term] = squares.get(term, 0.0) + float(part.group(2)) ** 2
    if total is None or not squares:
        raise TermError("no noise summary in the ngspice output")
    terms = {term: value ** 0.5 / volts_per_electron for term, value in squares.items()}
    return terms, total / volts_per_electron


def group_parts(noise_lines, gain_text):
    """Each term's total with the channel thermal (.id) and 1/f parts of its transistors, in e-."""
    terms, whole = group(noise_lines, gain_text)
    volts_per_electron = abs(float(GAIN.match(gain_text.strip()).group(1)))
    squares = {}
    for line in noise_lines:
        part = PART.match(line.strip())
        if part:
            entry = squares.setdefault(term_of(part.group(1)), {"thermal": 0.0, "flicker": 0.0})
            entry["thermal" if part.group(2) == "id" else "flicker"] += float(part.group(3)) ** 2
    found = {term: {"total": value, "thermal": 0.0, "flicker": 0.0} for term, value in terms.items()}
    for term, entry in squares.items():
        found.setdefault(term, {"total": 0.0})
        found[term].update({key: value ** 0.5 / volts_per_electron for key, value in entry.items()})
    found["all"] = {"total": whole}
    return found


def spice_table(root):
    """The [spice] table of the sign-off configuration."""
    path = root / "signoff/csa.toml"
    try:
        found = tomllib.loads(path.read_text())["spice"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TermError(f"{path}: no [spice] table ({error})") from error
    if not isinstance(found, dict):
        raise TermError(f"{path}: [spice] must be a table")
    return path, found


def options(root):
    """The simulator options that every bench of the sign-off configuration runs with."""
    path, table = spice_table(root)
    found = table.get("options")
    if not isinstance(found, str) or not found.strip():
        raise TermError(f"{path}: [spice] options must be a non-empty string")
    return found


def init_lines(root):
    """The start-up lines of the sign-off configuration, such as its transient fallback."""
    path, table = spice_table(root)
    found = table.get("init", [])
    if not isinstance(found, list) or not all(isinstance(line, str) for line in found):
        raise TermError(f"{path}: [spice] init must be a list of lines")
    return found


def deck(root, corner, temp):
    text = (root / "benches/csa/noise.sp").read_text()
    command = "noise v(shaped) iq dec 50 10 1g"
    if command not in text:
        raise TermError(f"the noise bench has no line '{command}'")
    text = text.replace(command, f"{command} 1\nsetplot noise2\nprint all > summary.txt\nsetplot noise1")
    text = text.replace("{vdd}", "1.2")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise TermError(f"kit library not found: {library}")
    head, body = text.split("\n", 1)
    return (f"{head}\n.lib {library} {corner}\n.include {root / 'cells/csa.spice'}\n"
            f".include {root / 'cells/csa.bench.spice'}\n.option {options(root)}\n.temp {temp}\n{body}")


def run(root, corner, temp):
    return group(*_simulate(root, corner, temp))


def run_parts(root, corner, temp):
    return group_parts(*_simulate(root, corner, temp))


def _simulate(root, corner, temp):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "deck.sp").write_text(deck(root, corner, temp))
        (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in init_lines(root)))
        # the deck's control section includes the benches' own files by name
        for include in (root / "benches/csa").glob("*.inc"):
            shutil.copy(include, folder / include.name)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        summary, gain = folder / "summary.txt", folder / "enc_gain.txt"
        if result.returncode != 0 or not summary.exists() or not gain.exists():
            raise TermError(f"ngspice failed on the noise deck: {result.stdout[-400:]}")
        return summary.read_text().splitlines(), gain.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.enc_terms")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    try:
        terms = run_parts(Path.cwd(), args.corner, args.temp)
    except (TermError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| term | ENC (e- rms) | channel thermal | 1/f |\n|---|---|---|---|")
    for term, _ in TERMS + [("other", ())]:
        if term in terms:
            entry = terms[term]
            print(f"| {term} | {entry['total']:.1f} | {entry['thermal']:.1f} | {entry['flicker']:.1f} |")
    print(f"| total | {terms['all']['total']:.1f} | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
