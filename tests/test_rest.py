import re
from pathlib import Path

import pytest
from batch import run_batch

BENCHES = Path(__file__).parents[1] / "benches" / "csa"
VOIDING = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b", re.M)


def op_deck(amp):
    return "\n".join(["* rest guard on a known operating point", "vvref vref 0 0.6", f"vamp amp 0 {amp}",
                      ".control", "op", ".include rest.inc", ".endc", ".end", ""])


def tran_deck(start, later=0.6):
    return "\n".join(["* rest guard on a known transient", "vvref vref 0 0.6",
                      f"vamp amp 0 pwl(0 {start} 1u {later} 2u {later})",
                      ".control", "tran 10n 2u", ".include rest_tran.inc", ".endc", ".end", ""])


# 50 mV from vref is the limit, either side
@pytest.mark.parametrize("amp, voided", [(0.649, False), (0.651, True), (0.551, False), (0.549, True),
                                         (1.2, True), (0.6, False)])
def test_an_operating_point_away_from_vref_voids_the_run(tmp_path, amp, voided):
    done, figures = run_batch(tmp_path, "rest.sp", op_deck(amp), BENCHES / "rest.inc")
    assert done.returncode == 0
    assert bool(VOIDING.search(done.stdout)) == voided, done.stdout
    assert float(figures["rest_offset_mv"]) == pytest.approx((amp - 0.6) * 1e3, abs=1e-6)


@pytest.mark.parametrize("start, voided", [(0.649, False), (0.651, True), (0.549, True), (0.6, False)])
def test_a_transient_that_starts_away_from_vref_voids_the_run(tmp_path, start, voided):
    done, _ = run_batch(tmp_path, "rest.sp", tran_deck(start), BENCHES / "rest_tran.inc")
    assert done.returncode == 0
    assert bool(VOIDING.search(done.stdout)) == voided, done.stdout


def test_only_the_first_sample_is_judged(tmp_path):
    done, _ = run_batch(tmp_path, "rest.sp", tran_deck(0.6, later=1.2), BENCHES / "rest_tran.inc")
    assert not VOIDING.search(done.stdout), done.stdout


@pytest.mark.parametrize("include, deck", [("rest.inc", op_deck), ("rest_tran.inc", tran_deck)])
def test_a_deck_without_amp_voids_the_run(tmp_path, include, deck):
    text = deck(0.6).replace("vamp amp 0", "vamp other 0")
    done, _ = run_batch(tmp_path, "rest.sp", text, BENCHES / include)
    assert VOIDING.search(done.stdout), done.stdout
