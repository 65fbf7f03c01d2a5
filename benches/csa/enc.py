import math
import os
import sys
from pathlib import Path

import numpy as np

# The project's own package, also in a copy that signoff plants a fault in
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from also_sized.noise import enc_of_output  # noqa: E402

ELECTRON_CHARGE = 1.602176634e-19  # C
CURRENTS = ("reset_tail_amps", "servo_tail_amps")


def fail(message):
    print(f"enc.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path, quantity):
    if not path.is_file():
        fail(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] == "frequency" or words[0].startswith("#"):
            continue
        if len(words) != 2:
            fail(f"{path}:{number}: expected frequency and {quantity}, got {line.strip()!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            fail(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 10:
        fail(f"{path} holds {len(rows)} points, too few to integrate")
    frequency, values = np.array(rows).T
    if not (np.all(np.isfinite(rows)) and np.all(values >= 0) and frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        fail(f"{path} needs rising positive frequencies and finite, non-negative {quantity}")
    return frequency, values


def read_spectrum(path):
    return read_table(path, "noise")


def read_transfer(path, frequency):
    transfer_frequency, transfer_sq = read_table(path, "transfer")
    if transfer_frequency.shape != frequency.shape or not np.allclose(transfer_frequency, frequency, rtol=1e-9, atol=0):
        fail(f"{path} is not on the frequency grid of the noise spectrum")
    return transfer_sq


def positive(word, where, quantity):
    try:
        value = float(word)
    except ValueError:
        fail(f"{where}: {word!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        fail(f"{where}: the {quantity} {value} must be finite and positive")
    return value


def uncommented(path):
    return "".join(line for line in path.read_text().splitlines(True) if not line.startswith("#"))


def read_named(path, name, quantity):
    if not path.is_file():
        fail(f"{path} is missing")
    words = uncommented(path).split()
    if len(words) != 2 or words[0] != name:
        fail(f"{path} should read '{name} VALUE'")
    return positive(words[1], path, quantity)


def read_gain(path):
    return read_named(path, "volts_per_electron", "gain")


def read_integral(path):
    return read_named(path, "shaped_volts", "shaped noise")


def read_peaking(path):
    return read_named(path, "peaking_s", "peaking time")


def read_currents(path):
    if not path.is_file():
        fail(f"{path} is missing")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in CURRENTS or words[0] in currents:
            fail(f"{path}:{number}: expected one each of {' and '.join(CURRENTS)}, got {line.strip()!r}")
        currents[words[0]] = positive(words[1], f"{path}:{number}", "current")
    missing = [name for name in CURRENTS if name not in currents]
    if missing:
        fail(f"{path} lacks {' and '.join(missing)}")
    return currents


def main():
    given = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not given or not Path(given).is_dir():
        fail("give the run folder as an argument or in SIGNOFF_DIR")
    folder = Path(given)
    frequency, density = read_spectrum(folder / "noise_spectrum.txt")
    gain = read_gain(folder / "enc_gain.txt")
    transfer_sq = read_transfer(folder / "enc_transfer.txt", frequency)
    currents = read_currents(folder / "enc_currents.txt")
    out_frequency, out_density = read_table(folder / "noise_out_spectrum.txt", "noise")
    shaped_volts = read_integral(folder / "noise_integral.txt")
    # The deck writes the peaking that ngspice simulated. signoff's environment holds SIGNOFF_PEAKING
    # only where a corner or a row sets it, and the locked corners set none.
    peaking = read_peaking(folder / "shaper.txt")

    # TRAPEZOID INTEGRAL OF THE POWER SPECTRUM
    enc_numpy = math.sqrt(np.trapezoid(density**2, frequency)) / gain

    # FULL SHOT NOISE OF THE PA DEVICES
    # mka and mkc split the reset tail and msb and msc the servo tail, so full shot noise of the four
    # is 2q(I_K + I_servo), the servo pair at gni taken through the transfer at in. It is added on top
    # of the share the models already give these devices, so the result is an upper figure.
    shot_density = 2 * ELECTRON_CHARGE * sum(currents.values())
    added_squared = shot_density * np.trapezoid(transfer_sq, frequency) / gain**2
    print(f"enc_numpy_e = {enc_numpy:.8g}")
    print(f"enc_shot_added_e = {math.sqrt(added_squared):.8g}")
    print(f"enc_full_shot_e = {math.sqrt(enc_numpy**2 + added_squared):.8g}")

    # PROOF 2
    # The spectrum at out before the shaper, weighted by also_sized.noise, against ngspice's own
    # integral through the in-netlist CR-RC of the same run.
    enc_weighted = enc_of_output(out_frequency, out_density**2, gain, peaking)
    print(f"enc_weighted_e = {enc_weighted:.8g}")
    print(f"proof2_error_pct = {100 * abs(enc_weighted * gain / shaped_volts - 1):.6g}")


if __name__ == "__main__":
    main()
