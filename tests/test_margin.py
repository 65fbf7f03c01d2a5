import math
import re
from pathlib import Path

import pytest
from batch import run_batch

MARGIN = Path(__file__).parents[1] / "benches" / "csa" / "margin.inc"
VOIDING = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^Warning from checkvalid", re.M)
# Off the grid of 50 points a decade, so that the measures interpolate.
CROSSOVER_HZ = 1.3e6
FARAD = 1e-9


# BEHAVIOURAL LOOPS
# T = gain*H + D. H is a high-pass at reset_hz and poles at pole_hz and second_hz, each stage an
# RC behind an ideal buffer. D = dc_gain/(1 + jf/50 Hz) stands for the reset's own loop at DC.
# A mirrored loop has negative resistors, which put every corner of H in the right half plane, so
# T = gain*conj(H) and its phase rises, as the csa loop's does at ss_m40 on the schematic.
def resistor(hertz, mirrored=False):
    return (-1 if mirrored else 1) / (2 * math.pi * hertz * FARAD)


def deck(gain, reset_hz, pole_hz, second_hz, mirrored=False, dc_gain=0, without=""):
    vectors = {
        "loop_db": "let loop_db = db(loop)",
        "loop_deg": "let loop_deg = 180/pi*cph(loop)",
    }
    vectors.pop(without, None)
    return "\n".join([
        "* behavioural loop for the margin lines",
        "vdrive drive 0 dc 0 ac 1",
        f"creset drive reset {FARAD}",
        f"rreset reset 0 {resistor(reset_hz, mirrored)}",
        f"egain gained 0 reset 0 {gain}",
        f"rpole gained pole {resistor(pole_hz, mirrored)}",
        f"cpole pole 0 {FARAD}",
        "ebuffer buffered 0 pole 0 1",
        f"rsecond buffered second {resistor(second_hz, mirrored)}",
        f"csecond second 0 {FARAD}",
        f"edc dc_gained 0 drive 0 {dc_gain}",
        f"rdc dc_gained dc {resistor(50)}",
        f"cdc dc 0 {FARAD}",
        "esum loop second dc 0 1",
        ".control",
        "ac dec 50 100 10g",
        "let loop = v(loop)",
        *vectors.values(),
        ".include margin.inc",
        ".endc",
        ".end",
        "",
    ])


# HAND DESIGN
# arg H(fc) = atan(fl/fc) - atan(fc/f1) - atan(fc/f2), so the lag that the margin asks for fixes
# f2, and |T(fc)| = 1 then fixes the gain.
def design(margin_deg, inverted, reset_hz, pole_hz):
    lag = margin_deg if inverted else 180 - margin_deg
    second_deg = lag + math.degrees(math.atan(reset_hz / CROSSOVER_HZ) - math.atan(CROSSOVER_HZ / pole_hz))
    assert 0 < second_deg < 90, "no second pole gives this margin"
    second_hz = CROSSOVER_HZ / math.tan(math.radians(second_deg))
    gain = math.prod(math.hypot(1, ratio) for ratio in (reset_hz / CROSSOVER_HZ, CROSSOVER_HZ / pole_hz, CROSSOVER_HZ / second_hz))
    return (-gain if inverted else gain), second_hz, lag


def simulate(folder, text, margin=True):
    return run_batch(folder, "loop.sp", text, MARGIN if margin else None)


def wrapped(degrees):
    return degrees - 360 * round(degrees / 360)


# MEASURED MARGINS
# The unwrapped crossover phase is the hand one plus the branch that cph starts on at 100 Hz,
# where the high-pass leads by nearly 90 deg. In dc_loop, D is 1.3 at 100 Hz and falls through
# 0 dB near 140 Hz, before H rises through it near 1.4 kHz; at the crossover D is 1.2e-4 of T,
# which moves the phase by under 0.01 deg, so the hand figure leaves it out.
@pytest.mark.parametrize("margin_deg, inverted, mirrored, reset_hz, pole_hz, dc_gain, plateau_deg, branch_deg", [
    pytest.param(59, False, False, 2e3, 1e5, 0, 0, 0, id="margin_59"),
    pytest.param(61, False, False, 2e3, 1e5, 0, 0, 0, id="margin_61"),
    pytest.param(105, False, False, 1e3, 5e5, 0, 0, 0, id="plateau_0"),
    pytest.param(75, True, False, 1e3, 5e5, 0, -180, -180, id="plateau_180"),
    pytest.param(75, True, True, 1e3, 5e5, 0, 180, 180, id="plateau_180_rising"),
    pytest.param(60, False, False, 2e4, 1e5, 3, 0, 0, id="dc_loop"),
])
def test_margin_of_known_loop(tmp_path, margin_deg, inverted, mirrored, reset_hz, pole_hz, dc_gain, plateau_deg, branch_deg):
    gain, second_hz, lag = design(margin_deg, inverted, reset_hz, pole_hz)
    crossover_deg = branch_deg + (lag if mirrored else -lag)
    assert 180 - abs(wrapped(crossover_deg)) == pytest.approx(margin_deg)

    done, figures = simulate(tmp_path, deck(gain, reset_hz, pole_hz, second_hz, mirrored, dc_gain))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not VOIDING.search(done.stdout + done.stderr), done.stdout[-2000:] + done.stderr[-2000:]
    assert float(figures["crossover_hz"]) == pytest.approx(CROSSOVER_HZ, rel=2e-3)
    assert float(figures["crossover_deg"]) == pytest.approx(crossover_deg, abs=0.2)
    assert abs(float(figures["near_top_deg"]) - plateau_deg) < 15
    assert float(figures["pm_deg"]) == pytest.approx(margin_deg, abs=0.2)


# NO MARGIN
@pytest.mark.parametrize("gain, pole_hz, second_hz", [
    pytest.param(0.5, 1e5, 1e6, id="below_0db"),
    pytest.param(10, 1e12, 1e12, id="above_0db_to_10ghz"),
])
def test_loop_without_crossover_fails(tmp_path, gain, pole_hz, second_hz):
    done, figures = simulate(tmp_path, deck(gain, 2e3, pole_hz, second_hz))
    output = done.stdout + done.stderr
    assert not re.search(r"(?m)^pm_deg =", output)
    assert "pm_deg" not in figures
    assert re.search(r"(?m)^Error: no phase margin", output), output[-2000:]
    assert re.search(r"crossover_hz .*failed", output), output[-2000:]


# BROKEN INPUTS
@pytest.mark.parametrize("without", ["loop_db", "loop_deg"])
def test_missing_loop_vector_fails(tmp_path, without):
    gain, second_hz, _ = design(60, False, 2e3, 1e5)
    done, figures = simulate(tmp_path, deck(gain, 2e3, 1e5, second_hz, without=without))
    output = done.stdout + done.stderr
    assert not re.search(r"(?m)^pm_deg =", output)
    assert "pm_deg" not in figures
    assert re.search(rf"(?m)^Error: .*{without}", output), output[-2000:]


def test_missing_margin_file_fails(tmp_path):
    gain, second_hz, _ = design(60, False, 2e3, 1e5)
    done, figures = simulate(tmp_path, deck(gain, 2e3, 1e5, second_hz), margin=False)
    assert done.returncode != 0
    assert "margin.inc" in done.stdout + done.stderr
    assert figures == {}
