import re
from pathlib import Path

import pytest
from batch import run_batch

RECOVERY = Path(__file__).parents[1] / "benches" / "csa" / "recovery.inc"
VOIDING = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b", re.M)
RUN_US = 300


# TRACES
# At the step (10 us) amp jumps to vref + 30 mV and falls linearly to vref + amp_end_mv at 110 us;
# idd jumps 10 % above the rest current at the new supply (8 uA) and falls linearly to
# idd_end_pct at 210 us. Both then stay.
def deck(amp_end_mv, idd_end_pct, idd=True):
    amp_end = 0.6 + amp_end_mv / 1e3
    idd_end = 8 * (1 + idd_end_pct / 100)
    return "\n".join([
        "* recovery lines on known traces",
        "vvref vref 0 0.6",
        f"vamp amp 0 pwl(0 0.6 10u 0.6 10.01u 0.63 110u {amp_end} {RUN_US}u {amp_end})",
        f"vidd supply 0 pwl(0 8 10u 8 10.01u 8.8 210u {idd_end} {RUN_US}u {idd_end})",
        ".control",
        f"tran 0.1u {RUN_US}u 0 0.1u",
        "set idd_new = 8",
        "let idd = v(supply)" if idd else "",
        ".include recovery.inc",
        'echo "amp_back_us = $&amp_back"',
        'echo "idd_back_us = $&idd_back"',
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, text, recovery=True):
    done, figures = run_batch(folder, "vstep.sp", text, RECOVERY if recovery else None)
    return done, {name: float(value) for name, value in figures.items()}


# RECOVERY TIMES BY HAND
# amp error 30 - (30 - end) t/100 us meets 10 mV at t = 100 us (20/(30 - end)) after the step; idd
# error 10 % - (10 - end) t/200 us meets 5 % at t = 200 us (5/(10 - end)). The lines take the first
# sample back, so the time may read up to one 0.1 us sample late.
@pytest.mark.parametrize("amp_end_mv, idd_end_pct, amp_us, idd_us", [
    pytest.param(9.9, 0, 100 * 20 / 20.1, 100, id="amp_just_inside"),
    pytest.param(10.1, 0, RUN_US - 10, 100, id="amp_just_outside"),
    pytest.param(0, 4.9, 100 * 20 / 30, 200 * 5 / 5.1, id="idd_just_inside"),
    pytest.param(0, 5.1, 100 * 20 / 30, RUN_US - 10, id="idd_just_outside"),
    pytest.param(0, 4, 100 * 20 / 30, 200 * 5 / 6, id="amp_early_idd_late"),
    pytest.param(9, -4, 100 * 20 / 21, 200 * 5 / 14, id="amp_late_idd_early"),
])
def test_recovery_of_known_traces(tmp_path, amp_end_mv, idd_end_pct, amp_us, idd_us):
    done, figures = simulate(tmp_path, deck(amp_end_mv, idd_end_pct))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not VOIDING.search(done.stdout + done.stderr), done.stdout[-2000:]
    assert figures["amp_back_us"] * 1e6 == pytest.approx(amp_us, abs=0.15)
    assert figures["idd_back_us"] * 1e6 == pytest.approx(idd_us, abs=0.15)


def test_trace_never_out_reads_zero(tmp_path):
    text = deck(0, 0).replace("10.01u 0.63", "10.01u 0.605").replace("10.01u 8.8", "10.01u 8.2")
    done, figures = simulate(tmp_path, text)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert figures["amp_back_us"] == 0
    assert figures["idd_back_us"] == 0


# BROKEN INPUTS
def test_missing_supply_current_fails(tmp_path):
    done, figures = simulate(tmp_path, deck(0, 0, idd=False))
    assert VOIDING.search(done.stdout + done.stderr), done.stdout[-2000:]


def test_missing_recovery_file_fails(tmp_path):
    done, figures = simulate(tmp_path, deck(0, 0), recovery=False)
    assert done.returncode != 0
    assert "recovery.inc" in done.stdout + done.stderr
    assert figures == {}
