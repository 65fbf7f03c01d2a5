from pathlib import Path

import pytest

from also_sized import enc_terms

CASES = Path(__file__).parent / "cases/enc_terms"


def test_terms_add_fingers_in_power_and_skip_parts():
    lines = (CASES / "summary.txt").read_text().splitlines()
    terms, total = enc_terms.group(lines, (CASES / "gain.txt").read_text())
    # two input fingers of 300 uV, an nfet input finger of 100 uV and a sense resistor in two pieces of
    # 200 uV, at 10 uV/e-
    assert terms["pfet input"] == pytest.approx(2 ** 0.5 * 30)
    assert terms["nfet input"] == pytest.approx(10)
    assert terms["servo"] == pytest.approx((4 + 4) ** 0.5 * 10)
    assert total == pytest.approx(50)


def test_term_names():
    assert enc_terms.term_of("min") == "pfet input"
    assert enc_terms.term_of("mni") == "nfet input"
    assert enc_terms.term_of("mkt") == "reset"
    assert enc_terms.term_of("mcapcn") == "bias and filters"
    assert enc_terms.term_of("mrrci") == "bias and filters"
    assert enc_terms.term_of("mrscn") == "bias and filters"
    assert enc_terms.term_of("mcir") == "bias and filters"
    assert enc_terms.term_of("mcntb") == "bias and filters"
    assert enc_terms.term_of("mci") == "cascodes"
    assert enc_terms.term_of("mcn") == "cascodes"
    assert enc_terms.term_of("msta") == "servo"
    assert enc_terms.term_of("rref3") == "servo"
    assert enc_terms.term_of("m2s") == "second stage"
    assert enc_terms.term_of("nokit") == "other"


@pytest.mark.parametrize("gain", ["", "volts_per_electron 0", "volts_per_electron x"])
def test_bad_gain_fails(gain):
    with pytest.raises((enc_terms.TermError, ValueError)):
        enc_terms.group((CASES / "summary.txt").read_text().splitlines(), gain)


def test_summary_without_totals_fails():
    with pytest.raises(enc_terms.TermError):
        enc_terms.group(["garbled line", "onoise_total = 1e-4"], "volts_per_electron 1e-5")


def test_deck_takes_the_sign_off_options(tmp_path, monkeypatch):
    root = Path(__file__).resolve().parents[1]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    text = enc_terms.deck(root, "tt", 27)
    assert f".option {enc_terms.options(root)}\n" in text
    assert "abstol=1e-15" in enc_terms.options(root)


@pytest.mark.parametrize("config", ["", "[spice]\n", '[spice]\noptions = ""\n', "not toml ["])
def test_missing_options_fail(tmp_path, config):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/csa.toml").write_text(config)
    with pytest.raises(enc_terms.TermError):
        enc_terms.options(tmp_path)


def test_the_sign_off_init_lines_reach_the_deck():
    assert enc_terms.init_lines(Path(__file__).parents[1]) == ["optran 1 1 1 1m 1 0"]


@pytest.mark.parametrize("config", ['[spice]\noptions = "gmin=1e-15"\ninit = "optran"\n',
                                    '[spice]\noptions = "gmin=1e-15"\ninit = [1]\n', "not toml [", "spice = 1\n"])
def test_garbled_init_lines_fail(tmp_path, config):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/csa.toml").write_text(config)
    with pytest.raises(enc_terms.TermError):
        enc_terms.init_lines(tmp_path)


def test_parts_split_each_term_into_thermal_and_flicker():
    folder = Path(__file__).parent / "cases/enc_parts"
    parts = enc_terms.group_parts((folder / "summary.txt").read_text().splitlines(), (folder / "gain.txt").read_text())
    # two pfet fingers of 240 uV thermal and 180 uV 1/f at 10 uV/e-; the resistor has no parts
    assert parts["pfet input"]["total"] == pytest.approx(2 ** 0.5 * 30)
    assert parts["pfet input"]["thermal"] == pytest.approx(2 ** 0.5 * 24)
    assert parts["pfet input"]["flicker"] == pytest.approx(2 ** 0.5 * 18)
    assert parts["nfet input"]["thermal"] == pytest.approx(10)
    assert parts["servo"] == {"total": pytest.approx(20), "thermal": 0.0, "flicker": 0.0}
    assert parts["all"]["total"] == pytest.approx(50)
