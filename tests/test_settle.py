import re
from pathlib import Path

import pytest
from batch import run_batch

SETTLE = Path(__file__).parents[1] / "benches" / "csa" / "settle.inc"
VOIDING = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b", re.M)
RUN_MS = 10


# TRACES
# amp falls linearly from vref + 20 mV to vref + amp_end_mv at 4 ms and stays there. idd falls
# linearly from 10 % above its final 8 uA to it at 4 ms, with a triangular blip of blip_pct at 6 ms.
def deck(amp_end_mv, blip_pct, idd=True):
    blip = 8 * (1 + blip_pct / 100)
    return "\n".join([
        "* settle lines on known traces",
        "vvref vref 0 0.6",
        f"vamp amp 0 pwl(0 0.62 4m {0.6 + amp_end_mv / 1e3} {RUN_MS}m {0.6 + amp_end_mv / 1e3})",
        f"vidd supply 0 pwl(0 8.8 4m 8 5.9m 8 6m {blip} 6.1m 8 {RUN_MS}m 8)",
        ".control",
        f"tran 10u {RUN_MS}m 0 10u",
        "let idd = v(supply)" if idd else "",
        ".include settle.inc",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, text, settle=True):
    done, figures = run_batch(folder, "startup.sp", text, SETTLE if settle else None)
    return done, {name: float(value) for name, value in figures.items()}


# SETTLE TIMES BY HAND
# amp error 20 - (20 - end) t/4 ms meets 10 mV at t = 4 ms (10/(20 - end)). idd error 10 % (1 - t/4 ms)
# meets 5 % at 2 ms; a blip above 5 % leaves the band at 6 ms, and the blip's falling edge meets
# 5 % at 6 ms + 0.1 ms (1 - 5/blip).
@pytest.mark.parametrize("amp_end_mv, blip_pct, amp_ms, idd_ms", [
    pytest.param(9.9, 0, 4 * 10 / 10.1, 2, id="amp_just_inside"),
    pytest.param(10.1, 0, RUN_MS, 2, id="amp_just_outside"),
    pytest.param(9.9, 4.9, 4 * 10 / 10.1, 2, id="idd_blip_just_inside"),
    pytest.param(9.9, 5.1, 4 * 10 / 10.1, 6 + 0.1 * (1 - 5 / 5.1), id="idd_blip_just_outside"),
    pytest.param(-9.9, 6, 4 * 10 / 29.9, 6 + 0.1 * (1 - 5 / 6), id="amp_early_idd_late"),
    pytest.param(5, 0, 4 * 10 / 15, 2, id="amp_late_idd_early"),
])
def test_settle_times_of_known_traces(tmp_path, amp_end_mv, blip_pct, amp_ms, idd_ms):
    done, figures = simulate(tmp_path, deck(amp_end_mv, blip_pct))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not VOIDING.search(done.stdout + done.stderr), done.stdout[-2000:]
    assert figures["amp_settle_ms"] == pytest.approx(amp_ms, abs=0.01)
    assert figures["idd_settle_ms"] == pytest.approx(idd_ms, abs=0.01)
    assert figures["run_ms"] == pytest.approx(RUN_MS, rel=1e-6)


def test_trace_never_outside_reads_zero(tmp_path):
    text = deck(0, 0).replace("pwl(0 0.62 4m", "pwl(0 0.605 4m").replace("pwl(0 8.8 4m", "pwl(0 8.2 4m")
    done, figures = simulate(tmp_path, text)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert figures["amp_settle_ms"] == 0
    assert figures["idd_settle_ms"] == 0


# BROKEN INPUTS
def test_missing_supply_current_fails(tmp_path):
    done, figures = simulate(tmp_path, deck(5, 0, idd=False))
    assert re.search(r"(?m)^Error: no settle times", done.stdout), done.stdout[-2000:]
    assert "idd_settle_ms" not in figures and "amp_settle_ms" not in figures


def test_missing_settle_file_fails(tmp_path):
    done, figures = simulate(tmp_path, deck(5, 0), settle=False)
    assert done.returncode != 0
    assert "settle.inc" in done.stdout + done.stderr
    assert figures == {}
