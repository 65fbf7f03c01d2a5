import math
import os
import sys
from pathlib import Path

import numpy as np

FRACTIONS = [round(0.1 * step, 1) for step in range(11)]  # of the full-scale charge


def fail(message):
    print(f"inl.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["polarity", "fraction", "peak_mv"]:
        fail(f"{path} should begin with the header 'polarity fraction peak_mv'")
    peaks = {"pos": {}, "neg": {}}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in peaks:
            fail(f"{path}:{number}: expected pos or neg, a fraction of the full scale and a peak, got {line.strip()!r}")
        try:
            fraction, peak = float(words[1]), float(words[2])
        except ValueError:
            fail(f"{path}:{number}: not a number in {line.strip()!r}")
        if not (math.isfinite(fraction) and math.isfinite(peak)):
            fail(f"{path}:{number}: {line.strip()!r} is not finite")
        key = round(fraction, 6)
        if key not in FRACTIONS:
            fail(f"{path}:{number}: {fraction} is not one of the swept fractions of the full scale")
        if key in peaks[words[0]]:
            fail(f"{path}:{number}: {words[0]} {fraction} appears twice")
        peaks[words[0]][key] = peak
    return peaks


def inl_pct(peaks, polarity):
    missing = [fraction for fraction in FRACTIONS if fraction not in peaks]
    if missing:
        fail(f"{polarity}: no peak at {', '.join(f'{fraction:g}' for fraction in missing)} of the full scale")
    charge = np.array(FRACTIONS)
    peak = np.array([peaks[value] for value in FRACTIONS])
    full_scale = peak[-1] - peak[0]
    if full_scale <= 0:
        fail(f"{polarity}: the full-scale peak {full_scale:g} mV is not above the zero-charge one")

    # LEAST-SQUARES LINE, ZERO CHARGE INCLUDED
    slope, offset = np.polyfit(charge, peak, 1)
    residual = peak - (slope * charge + offset)
    return 100 * np.max(np.abs(residual)) / full_scale


def main():
    given = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not given or not Path(given).is_dir():
        fail("give the run folder as an argument or in SIGNOFF_DIR")
    folder = Path(given)
    peaks = read_table(folder / "inl_table.txt")
    figures = {f"inl_{polarity}_pct": inl_pct(peaks[polarity], polarity) for polarity in ("pos", "neg")}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
