import math
import os
import sys
from pathlib import Path

import numpy as np

# (charge in fC, its time in s), as the deck's pwl source injects them
CHARGES = ((1, 100e-6), (-1, 5.1e-3), (3, 10.1e-3), (-3, 15.1e-3), (10, 20.1e-3), (-10, 40.1e-3))
END_S = 80.1e-3            # the deck's stop time
WINDOW_S = 5e-3            # the peak is taken over this long after each charge
REST_S = (50e-6, 100e-6)   # amp's and idd's rest level, before the first charge
TOLERANCE_V = 2.5e-3       # 1 % of full scale (250 mV for 1 fC)


class TraceError(ValueError):
    pass


def read_trace(path):
    """time (s), supply current (uA) and amp (V) from ngspice's wrdata of two vectors."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise TraceError(f"{path}:{number}: expected time, current, time, amp; got {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}:{number}: {line.strip()!r} is not finite")
        if values[0] != values[2]:
            raise TraceError(f"{path}:{number}: the two time columns differ")
        rows.append(values)
    if len(rows) < 2:
        raise TraceError(f"{path} holds no trace")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise TraceError(f"{path}: time does not rise from line to line")
    if time[0] > REST_S[0] or time[-1] < END_S * (1 - 1e-9):
        raise TraceError(f"{path} runs from {time[0]:g} to {time[-1]:g} s, not over 0 to {END_S:g} s")
    return time, data[:, 1], data[:, 3]


def windows():
    """(charge, its time, the time of the next charge or the end of the run)."""
    ends = [start for _, start in CHARGES[1:]] + [END_S]
    return [(charge, start, end) for (charge, start), end in zip(CHARGES, ends)]


def rest_level(time, values):
    inside = (time >= REST_S[0]) & (time <= REST_S[1])
    if not np.any(inside):
        raise TraceError("no sample before the first charge")
    return float(np.mean(values[inside]))


def peaks(time, idd):
    """(charge in fC, peak current in uA) over each charge's window."""
    found = []
    for charge, start, _ in windows():
        inside = (time >= start) & (time <= start + WINDOW_S)
        if not np.any(inside):
            raise TraceError(f"no sample after {charge:+d} fC")
        found.append((charge, float(np.max(idd[inside]))))
    return found


def worst(found):
    """The greatest peak and its charge; of equal peaks, the first charge."""
    charge, peak = found[0]
    for other, value in found[1:]:
        if value > peak:
            charge, peak = other, value
    return charge, peak


def recovery_s(time, amp, start, end, rest):
    """From the charge at start to the last sample before end with amp off rest by more than the
    tolerance. An amp still off rest at end has not recovered."""
    inside = (time >= start) & (time < end)
    if not np.any(inside):
        raise TraceError(f"no sample after the charge at {start * 1e3:g} ms")
    times, off = time[inside], np.abs(amp[inside] - rest) > TOLERANCE_V
    if off[-1]:
        raise TraceError(f"amp is still {abs(amp[inside][-1] - rest) * 1e3:.1f} mV off its rest level "
                         f"{(end - start) * 1e3:g} ms after the charge at {start * 1e3:g} ms")
    if not np.any(off):
        return 0.0
    return float(times[np.flatnonzero(off)[-1]] - start)


def measure(time, idd, amp):
    rest = rest_level(time, amp)
    charge, peak = worst(peaks(time, idd))
    spans = dict((charge_fc, (start, end)) for charge_fc, start, end in windows())
    return {"idd_rest_ua": rest_level(time, idd), "idd_peak_ua": peak, "idd_peak_fc": charge,
            "recovery_pos_us": recovery_s(time, amp, *spans[10], rest) * 1e6,
            "recovery_neg_us": recovery_s(time, amp, *spans[-10], rest) * 1e6}


def main(argv=None):
    """The run folder comes as the argument or in SIGNOFF_DIR, as signoff gives it."""
    args = sys.argv[1:] if argv is None else argv
    given = args[0] if args else os.environ.get("SIGNOFF_DIR", "")
    if not given or not Path(given).is_dir():
        print("overload.py: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = measure(*read_trace(Path(given) / "overload_trace.txt"))
    except TraceError as error:
        print(f"overload.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
