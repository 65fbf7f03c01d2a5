import math
import os
import sys
from pathlib import Path

import numpy as np


def fail(message):
    print(f"enc.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_spectrum(path):
    if not path.is_file():
        fail(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        if len(words) != 2:
            fail(f"{path}:{number}: expected frequency and noise, got {line.strip()!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            fail(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 10:
        fail(f"{path} holds {len(rows)} points, too few to integrate")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(rows)) and np.all(density >= 0) and frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        fail(f"{path} needs rising positive frequencies and finite, non-negative noise")
    return frequency, density


def read_gain(path):
    if not path.is_file():
        fail(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "volts_per_electron":
        fail(f"{path} should read 'volts_per_electron VALUE'")
    try:
        gain = float(words[1])
    except ValueError:
        fail(f"{path}: {words[1]!r} is not a number")
    if not (math.isfinite(gain) and gain > 0):
        fail(f"{path}: the gain {gain} must be positive")
    return gain


def main():
    given = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not given or not Path(given).is_dir():
        fail("give the run folder as an argument or in SIGNOFF_DIR")
    folder = Path(given)
    frequency, density = read_spectrum(folder / "noise_spectrum.txt")
    gain = read_gain(folder / "enc_gain.txt")

    # TRAPEZOID INTEGRAL OF THE POWER SPECTRUM
    rms = math.sqrt(np.trapezoid(density**2, frequency))
    print(f"enc_numpy_e = {rms / gain:.6g}")


if __name__ == "__main__":
    main()
