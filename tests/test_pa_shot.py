import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "pa_shot" / "pa_shot.sp"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT is not set"
    assert (Path(root) / LIBRARY.removeprefix("$PDK_ROOT/")).is_file(), f"no sky130A library under {root}"
    return Path(root)


def simulate(folder, root):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    text = DECK.read_text()
    assert LIBRARY in text, "the deck names no kit library"
    (folder / "pa_shot.sp").write_text(text.replace("$PDK_ROOT", str(root)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "pa_shot.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    figures = {match[1]: match[2] for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures


def test_pa_devices_give_part_of_full_shot_noise(tmp_path):
    done, figures = simulate(tmp_path, kit_root())
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert figures.keys() == {"drain_pa_nfet", "shot_fraction_nfet", "drain_pa_pfet", "shot_fraction_pfet"}
    for kind in ("nfet", "pfet"):
        assert float(figures[f"drain_pa_{kind}"]) == pytest.approx(4, rel=1e-3)
        assert 0.05 < float(figures[f"shot_fraction_{kind}"]) < 0.5


def test_pa_shot_without_kit_fails(tmp_path):
    done, figures = simulate(tmp_path, tmp_path / "nokit")
    assert done.returncode != 0
    assert "nokit" in done.stdout + done.stderr
    assert figures == {}
