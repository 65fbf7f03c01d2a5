import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Parameters of the generated cases in tests/cases
SLOPE_MV = 70.0
TAU_S = 1e-6
GAIN_V = 11e-6
TAIL_A = 10e-12  # reset and servo tails together
ELECTRON_CHARGE = 1.602176634e-19


def run(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, f"benches/csa/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


def limit(figure):
    rows = tomllib.loads((ROOT / "signoff" / "csa.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == figure and "samples" not in row)


def quadratic_inl_pct(target_pct):
    # A line plus c q^2 over 0, 0.1 .. 1 fC leaves 0.15 |c| at both ends once the line is fitted.
    # Without the zero-charge point it would leave 0.12 |c|, so 2.1 % would read 1.68 % and pass.
    curvature = -SLOPE_MV * target_pct / (15 + target_pct)
    return 100 * 0.15 * abs(curvature) / (SLOPE_MV + curvature)


def leverage(first, second):
    charges = [0.1 * step for step in range(11)]
    mean = sum(charges) / len(charges)
    spread = sum((charge - mean) ** 2 for charge in charges)
    return 1 / len(charges) + (first - mean) * (second - mean) / spread


# INL

@pytest.mark.parametrize("case, positive, negative", [
    ("inl_pos_1p9_neg_2p1", 1.9, 2.1),
    ("inl_pos_2p1_neg_1p9", 2.1, 1.9),
])
def test_inl_quadratic_either_side_of_limit(case, positive, negative):
    done, figures = run("inl.py", CASES / case)
    assert done.returncode == 0, done.stderr
    assert figures.keys() == {"inl_pos_pct", "inl_neg_pct"}
    assert figures["inl_pos_pct"] == pytest.approx(quadratic_inl_pct(positive), abs=1e-4)
    assert figures["inl_neg_pct"] == pytest.approx(quadratic_inl_pct(negative), abs=1e-4)
    for polarity, expected in (("pos", positive), ("neg", negative)):
        passes = figures[f"inl_{polarity}_pct"] <= limit(f"tran.inl_{polarity}_pct")
        assert passes == (expected < 2)


def test_inl_worst_point_in_either_order():
    # Bumps of +1 and -0.5 mV at 0.2 and 0.8 fC, swapped for neg: the larger sits first, then last.
    done, figures = run("inl.py", CASES / "inl_worst_point")
    assert done.returncode == 0, done.stderr
    residual = 1.0 * (1 - leverage(0.2, 0.2)) + 0.5 * leverage(0.2, 0.8)
    expected = 100 * residual / SLOPE_MV
    assert figures["inl_pos_pct"] == pytest.approx(expected, abs=1e-4)
    assert figures["inl_neg_pct"] == pytest.approx(expected, abs=1e-4)


def test_inl_worst_point_at_either_end():
    # A 0.5 mV bump at 0 fC for pos and at 1 fC for neg; each also moves that polarity's full scale.
    done, figures = run("inl.py", CASES / "inl_worst_at_ends")
    assert done.returncode == 0, done.stderr
    residual = 0.5 * (1 - leverage(0.0, 0.0))
    assert figures["inl_pos_pct"] == pytest.approx(100 * residual / (SLOPE_MV - 0.5), abs=1e-4)
    assert figures["inl_neg_pct"] == pytest.approx(100 * residual / (SLOPE_MV + 0.5), abs=1e-4)


@pytest.mark.parametrize("case", ["inl_missing_point", "inl_garbled", "inl_not_finite", "inl_flat", "enc_white_49"])
def test_inl_bad_input_fails(case):
    done, figures = run("inl.py", CASES / case)
    assert done.returncode != 0
    assert figures == {}


def test_inl_without_folder_fails(tmp_path):
    done, figures = run("inl.py", tmp_path / "absent")
    assert done.returncode != 0
    assert figures == {}


# ENC

@pytest.mark.parametrize("case, enc", [("enc_white_49", 49.0), ("enc_white_51", 51.0)])
def test_enc_white_noise_either_side_of_limit(case, enc):
    done, figures = run("enc.py", CASES / case)
    assert done.returncode == 0, done.stderr
    assert figures.keys() == {"enc_numpy_e", "enc_shot_added_e", "enc_full_shot_e", "enc_weighted_e",
                              "proof2_error_pct"}

    # White density e through the CR-RC integrates to e^2 / (8 tau).
    white = enc * GAIN_V * math.sqrt(8 * TAU_S)
    expected = white / math.sqrt(8 * TAU_S) / GAIN_V
    assert figures["enc_numpy_e"] == pytest.approx(expected, rel=0.01)
    assert (figures["enc_numpy_e"] <= limit("noise.enc_e")) == (enc < 50)

    # Shot noise 2qI on an ideal integrator into the CR-RC gives ENC^2 = e^2 I tau / (4 q).
    added = math.e * math.sqrt(TAIL_A * TAU_S / (4 * ELECTRON_CHARGE))
    assert figures["enc_shot_added_e"] == pytest.approx(added, rel=1e-3)
    assert figures["enc_full_shot_e"] == pytest.approx(math.hypot(figures["enc_numpy_e"], added), rel=1e-3)

    # The same flat density at out before the shaper, weighted by also_sized.noise
    assert figures["enc_weighted_e"] == pytest.approx(enc, rel=2e-3)
    assert figures["proof2_error_pct"] < 0.2


def own_limit(figure):
    config = tomllib.loads((ROOT / "signoff/csa.toml").read_text())
    (bound,) = {entry["max"] for entry in config["spec"] if entry["figure"] == figure}
    return bound


@pytest.mark.parametrize("case, error", [("enc_proof2_1p9", 1.9), ("enc_proof2_2p1", 2.1)])
def test_proof2_error_either_side_of_its_row(case, error):
    done, figures = run("enc.py", CASES / case)
    assert done.returncode == 0, done.stderr
    assert figures["proof2_error_pct"] == pytest.approx(error, abs=0.05)
    assert (figures["proof2_error_pct"] <= own_limit("noise.proof2_error_pct")) == (error < 2)


def test_proof2_weights_with_the_peaking_the_deck_wrote():
    # A flat density through a 2 us CR-RC: weighted at 2 us it gives back 49 e-, at 1 us sqrt(2) times that
    done, figures = run("enc.py", CASES / "enc_peaking_2u")
    assert done.returncode == 0, done.stderr
    assert figures["enc_weighted_e"] == pytest.approx(49.0, rel=2e-3)
    assert figures["proof2_error_pct"] < 0.2
    done, figures = run("enc.py", CASES / "enc_peaking_2u_read_1u")
    assert done.returncode == 0, done.stderr
    assert figures["enc_weighted_e"] == pytest.approx(49.0 * math.sqrt(2), rel=2e-3)
    assert figures["proof2_error_pct"] > own_limit("noise.proof2_error_pct")


def test_enc_shot_added_on_flat_transfer():
    # Flat 1e-7 V/rtHz and 3e15 V^2/A^2 from 0.1 to 1.1 MHz at 10 uV per electron
    done, figures = run("enc.py", CASES / "enc_flat_shot")
    assert done.returncode == 0, done.stderr
    enc_numpy = math.sqrt(1e-14 * 1e6) / 1e-5
    added = math.sqrt(2 * ELECTRON_CHARGE * TAIL_A * 3e15 * 1e6) / 1e-5
    assert figures["enc_numpy_e"] == pytest.approx(enc_numpy, rel=1e-6)
    assert figures["enc_shot_added_e"] == pytest.approx(added, rel=1e-6)
    assert figures["enc_full_shot_e"] == pytest.approx(math.hypot(enc_numpy, added), rel=1e-6)


@pytest.mark.parametrize("case", [
    "enc_no_gain", "enc_bad_gain", "enc_garbled", "enc_no_spectrum", "inl_flat",
    "enc_no_shot_files", "enc_no_transfer", "enc_garbled_transfer", "enc_transfer_off_grid",
    "enc_no_currents", "enc_garbled_currents", "enc_negative_current", "enc_nan_current",
    "enc_no_out_spectrum", "enc_garbled_integral", "enc_no_shaper", "enc_garbled_shaper",
])
def test_enc_bad_input_fails(case):
    done, figures = run("enc.py", CASES / case)
    assert done.returncode != 0
    assert figures == {}
    assert len(done.stderr.strip().splitlines()) == 1


def test_enc_without_folder_fails(tmp_path):
    done, figures = run("enc.py", tmp_path / "absent")
    assert done.returncode != 0
    assert figures == {}
