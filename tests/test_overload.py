import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "csa"))
import overload  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
REST_UA = 8.5
REST_V = 0.6
STEP_S = 2e-6
START = dict(overload.CHARGES)


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "csa.limits.toml").read_text())["spec"]
    (bound,) = [row["max"] for row in rows if row["figure"] == "overload.idd_peak_ua"]
    return bound


def trace(surges=(), excursions=(), end=overload.END_S):
    """Time every 2 us, the supply current and amp. A surge is (charge, delay, length, height in uA)
    and an excursion (charge, length, offset in V): amp sits offset from rest for length after the
    charge, then returns at once."""
    time = np.arange(0.0, end + STEP_S / 2, STEP_S)
    idd = np.full_like(time, REST_UA)
    amp = np.full_like(time, REST_V)
    for charge, delay, length, height in surges:
        start = START[charge] + delay
        idd[(time >= start) & (time < start + length)] = height
    for charge, length, offset in excursions:
        amp[(time > START[charge]) & (time < START[charge] + length)] += offset
    return time, idd, amp


def write(folder, time, idd, amp):
    folder.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([time, idd, time, amp])
    np.savetxt(folder / "overload_trace.txt", rows, fmt="%.9e")
    return folder


def run(folder):
    done = subprocess.run([sys.executable, "benches/csa/overload.py", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


RECOVERED = ((10, 1.5e-3, -0.6), (-10, 2.2e-3, 0.5))


@pytest.mark.parametrize("height", [11.99, 12.01])
def test_peak_either_side_of_the_limit(tmp_path, height):
    done, figures = run(write(tmp_path, *trace([(-10, 30e-9, 20e-6, height)], RECOVERED)))
    assert done.returncode == 0, done.stderr
    assert figures["idd_peak_ua"] == pytest.approx(height)
    assert figures["idd_peak_fc"] == -10
    assert figures["idd_rest_ua"] == pytest.approx(REST_UA)
    assert (figures["idd_peak_ua"] <= limit()) == (height < 12)


@pytest.mark.parametrize("first, second", [(11.0, 10.5), (10.5, 11.0)])
def test_greatest_of_two_peaks_in_either_order(tmp_path, first, second):
    surges = [(3, 1e-6, 10e-6, first), (-10, 1e-6, 10e-6, second)]
    done, figures = run(write(tmp_path, *trace(surges, RECOVERED)))
    assert done.returncode == 0, done.stderr
    assert figures["idd_peak_ua"] == pytest.approx(max(first, second))
    assert figures["idd_peak_fc"] == (3 if first > second else -10)


def test_peak_is_taken_over_5_ms_only(tmp_path):
    # A surge 6 ms after +10 fC lies outside its window and before the next charge
    surges = [(1, 1e-6, 10e-6, 9.0), (10, 6e-3, 10e-6, 20.0)]
    done, figures = run(write(tmp_path, *trace(surges, RECOVERED)))
    assert done.returncode == 0, done.stderr
    assert figures["idd_peak_ua"] == pytest.approx(9.0)
    assert figures["idd_peak_fc"] == 1


def test_recovery_times_of_both_signs(tmp_path):
    done, figures = run(write(tmp_path, *trace((), RECOVERED)))
    assert done.returncode == 0, done.stderr
    # The last sample off rest lies one step before the return
    assert figures["recovery_pos_us"] == pytest.approx(1500 - 2, abs=2.1)
    assert figures["recovery_neg_us"] == pytest.approx(2200 - 2, abs=2.1)


@pytest.mark.parametrize("offset, recovered", [(2.4e-3, True), (2.6e-3, False)])
def test_recovery_tolerance_either_side_of_2p5_mv(tmp_path, offset, recovered):
    # amp stays offset up to the end of the run after -10 fC
    excursions = [(10, 1e-3, -0.6), (-10, overload.END_S, offset)]
    done, figures = run(write(tmp_path, *trace((), excursions)))
    if recovered:
        assert done.returncode == 0, done.stderr
        assert figures["recovery_neg_us"] == 0.0
    else:
        assert done.returncode == 1
        assert "still 2.6 mV off" in done.stderr
        assert figures == {}


def test_trace_that_never_recovers_fails(tmp_path):
    excursions = [(10, overload.END_S, -0.6), (-10, 1e-3, 0.5)]
    done, figures = run(write(tmp_path, *trace((), excursions)))
    assert done.returncode == 1
    assert "20 ms after the charge at 20.1 ms" in done.stderr
    assert figures == {}


def test_missing_trace_fails(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert figures == {}


def test_missing_folder_fails(tmp_path):
    done, figures = run(tmp_path / "absent")
    assert done.returncode == 1
    assert figures == {}


def test_short_trace_fails(tmp_path):
    done, figures = run(write(tmp_path, *trace((), RECOVERED, end=60e-3)))
    assert done.returncode == 1
    assert "not over 0 to 0.0801 s" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("bad, message", [
    ("1.0e-3 8.5 1.0e-3\n", "expected time, current, time, amp"),
    ("1.0e-3 8.5 1.0e-3 abc\n", "not a number"),
    ("1.0e-3 nan 1.0e-3 0.6\n", "not finite"),
    ("1.0e-3 8.5 1.1e-3 0.6\n", "the two time columns differ"),
])
def test_garbled_line_fails(tmp_path, bad, message):
    write(tmp_path, *trace((), RECOVERED))
    path = tmp_path / "overload_trace.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = bad
    path.write_text("".join(lines))
    done, figures = run(tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert figures == {}


def test_time_that_does_not_rise_fails(tmp_path):
    time, idd, amp = trace((), RECOVERED)
    time[1000] = time[999]
    done, figures = run(write(tmp_path, time, idd, amp))
    assert done.returncode == 1
    assert "does not rise" in done.stderr


def test_windows_follow_the_deck():
    # The charges and the stop time of the deck's pwl source and tran line
    deck = (ROOT / "benches" / "csa" / "overload.sp").read_text()
    (stop,) = re.findall(r"^tran \S+ (\S+)m", deck, flags=re.M)
    assert float(stop) * 1e-3 == pytest.approx(overload.END_S)
    found = []
    for line in re.findall(r"^\+ (?:0 0 )?(\S+) 0 \S+ (\S+)u ", deck, flags=re.M):
        time, current = line
        scale = 1e-6 if time.endswith("u") else 1e-3
        found.append((round(float(current) * 10), float(time[:-1]) * scale))
    assert [charge for charge, _ in found] == [charge for charge, _ in overload.CHARGES]
    for (_, deck_time), (_, post_time) in zip(found, overload.CHARGES):
        assert deck_time == pytest.approx(post_time)
