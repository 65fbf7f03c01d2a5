from pathlib import Path

import pytest

from also_sized import enc_terms

CASES = Path(__file__).parent / "cases/enc_terms"


def test_terms_add_fingers_in_power_and_skip_parts():
    lines = (CASES / "summary.txt").read_text().splitlines()
    terms, total = enc_terms.group(lines, (CASES / "gain.txt").read_text())
    # two input fingers of 300 uV, a sink of 100 uV with two resistor pieces of 200 uV, at 10 uV/e-
    assert terms["input"] == pytest.approx(2 ** 0.5 * 30)
    assert terms["fold sink"] == pytest.approx((1 + 4 + 4) ** 0.5 * 10)
    assert total == pytest.approx(50)


def test_term_names():
    assert enc_terms.term_of("min") == "input"
    assert enc_terms.term_of("mkt") == "reset"
    assert enc_terms.term_of("mcapcn") == "bias and filters"
    assert enc_terms.term_of("mrrp") == "bias and filters"
    assert enc_terms.term_of("mrscn") == "bias and filters"
    assert enc_terms.term_of("msr") == "bias and filters"
    assert enc_terms.term_of("nokit") == "other"


@pytest.mark.parametrize("gain", ["", "volts_per_electron 0", "volts_per_electron x"])
def test_bad_gain_fails(gain):
    with pytest.raises((enc_terms.TermError, ValueError)):
        enc_terms.group((CASES / "summary.txt").read_text().splitlines(), gain)


def test_summary_without_totals_fails():
    with pytest.raises(enc_terms.TermError):
        enc_terms.group(["garbled line", "onoise_total = 1e-4"], "volts_per_electron 1e-5")
