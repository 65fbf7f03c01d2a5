import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/pixel_csa.toml"
LUT = ROOT / "build/lut"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
REPORT = {"pm": re.compile(r"^\| pm \(deg\) \| (\S+) \|", re.M),
          "enc": re.compile(r"^\| ENC, reset and servo at full shot \(e-\) \| (\S+) \|", re.M)}

# Copies of the specification with values changed: (line as written, line in the copy)
DETECTOR, PEAKING = "detector = 500e-15 ", "peaking = 1e-6 "
CASES = {
    "detector_250f": [(DETECTOR, "detector = 250e-15 ")],
    "detector_800f": [(DETECTOR, "detector = 800e-15 ")],
    "peaking_500n": [(PEAKING, "peaking = 0.5e-6 ")],
    "peaking_2u": [(PEAKING, "peaking = 2e-6 ")],
    "detector_700f_peaking_2u": [(DETECTOR, "detector = 700e-15 "), (PEAKING, "peaking = 2e-6 ")],
}
BENCHES = {"detector_700f_peaking_2u": ["noise", "loop", "tran"]}
ENC_TOLERANCE = 0.15
PM_TOLERANCE_DEG = 5.0
MISSES = {}
_done = {}


def spec_text(case):
    text = SPEC.read_text()
    for old, new in CASES[case]:
        assert text.count(old) == 1, f"the specification no longer holds '{old.strip()}'"
        text = text.replace(old, new)
    return text


def command(*words, timeout):
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    return done.stdout


def sized(case):
    """Size the copy with also-sized, build its netlist and bench conditions in a folder of its own, and
    run the benches at tt_27 on that schematic: (predicted, simulated, folder)."""
    if case in _done:
        return _done[case]
    if not (LUT / "manifest.json").is_file():
        pytest.fail("build/lut holds no tables; run make lut first")
    folder = ROOT / "build/generalise" / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "spec.toml").write_text(spec_text(case))
    relative = folder.relative_to(ROOT)
    report = command(sys.executable, "-m", "also_sized.cli", "size", "csa", "--spec", str(relative / "spec.toml"),
                     "--lut", str(LUT), "--out", str(relative / "csa.json"), timeout=600)
    (folder / "size.txt").write_text(report)
    predicted = {name: float(pattern.search(report)[1]) for name, pattern in REPORT.items()}
    command(sys.executable, "-m", "also_sized.generate", str(relative / "csa.json"), "-o", str(relative / "csa.spice"),
            timeout=600)
    command(sys.executable, "-m", "also_sized.generate", str(relative / "csa.json"), "--bench", "-o",
            str(relative / "csa.bench.spice"), timeout=60)
    benches = BENCHES.get(case, ["noise", "loop"])
    command("signoff", "sim", "signoff/csa.toml", *benches, "--corner", "tt_27", "--schematic", "--samples", "0",
            "-D", f"cells={relative}", "--out", str(relative / "signoff"), "-j", "2", timeout=1200)
    simulated = {}
    for bench in benches:
        for log in ("run.log", "post.log"):
            path = folder / "signoff/spec" / bench / "tt_27" / log
            if path.is_file():
                for match in map(FIGURE.match, path.read_text().splitlines()):
                    if match:
                        try:
                            simulated[f"{bench}.{match[1]}"] = float(match[2])
                        except ValueError:
                            continue
    _done[case] = predicted, simulated, folder
    return _done[case]


def listed(case, figure):
    reason = MISSES.get((case, figure))
    return pytest.param(case, marks=pytest.mark.xfail(reason=reason, strict=False)) if reason else case


@pytest.mark.parametrize("case", [listed(case, "enc") for case in CASES])
def test_enc_prediction_within_15_percent(case):
    predicted, simulated, _ = sized(case)
    assert predicted["enc"] == pytest.approx(simulated["noise.enc_full_shot_e"], rel=ENC_TOLERANCE)


@pytest.mark.parametrize("case", [listed(case, "pm") for case in CASES])
def test_pm_prediction_within_5_deg(case):
    predicted, simulated, _ = sized(case)
    assert predicted["pm"] == pytest.approx(simulated["loop.pm_deg"], abs=PM_TOLERANCE_DEG)


def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param "):
            found.update((name.lower(), value) for name, value in re.findall(r"(\w+)=(\S+)", line))
    return found


@pytest.mark.parametrize("case", list(CASES))
def test_the_deck_ngspice_ran_carries_the_case(case):
    _, simulated, folder = sized(case)
    record = (folder / "csa.bench.spice").read_text()
    wanted = {"detector": 500e-15, "peaking": 1e-6}
    for old, new in CASES[case]:
        key, value = new.split("=")
        wanted[key.strip()] = float(value)
    assert parameters(record) == {"cdet": f"{wanted['detector']:.6g}", "qfull": "1e-15",
                                  "peaking": f"{wanted['peaking']:.6g}"}
    for bench in BENCHES.get(case, ["noise", "loop"]):
        deck = (folder / "signoff/spec" / bench / "tt_27" / "run.sp").read_text()
        assert f'.include "{folder / "csa.bench.spice"}"' in deck
        assert not {"cdet", "qfull", "peaking"} & set(parameters(deck)), "a later .param overrides the conditions"
    shaper = (folder / "signoff/spec/noise/tt_27/shaper.txt").read_text().split()
    assert shaper[0] == "peaking_s" and float(shaper[1]) == pytest.approx(wanted["peaking"], rel=1e-9)
