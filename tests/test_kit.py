import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from also_sized import kit, lut

from batch import run_batch

ROOT = Path(__file__).resolve().parents[1]


def cli(*args, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **environment)
    return subprocess.run([sys.executable, "-m", "also_sized.cli", *args], capture_output=True,
                          text=True, cwd=ROOT, env=env)


# LEGAL SIZES FROM THE KIT

def test_legal_l_comes_from_the_model_bins():
    assert kit.legal_l("pfet_01v8_lvt") == (0.35, 20.2)
    assert kit.legal_l("nfet_01v8_lvt") == (0.15, 20.2)
    assert kit.legal_l("nfet_03v3_nvt") == (0.5, 0.908)


def test_minimum_sizes_come_from_the_magic_defaults():
    assert kit.minimum_size("pfet_01v8_lvt") == {"w": 0.42, "l": 0.35, "wmin": 0.42, "lmin": 0.35, "nf": 1}
    assert kit.minimum_size("nfet_01v8_lvt")["lmin"] == 0.15
    assert kit.minimum_size("nfet_03v3_nvt")["lmin"] == 0.5


def test_finger_widths_lie_in_a_bin_at_every_legal_l():
    for name, dev in kit.DEVICES.items():
        least, greatest = kit.legal_l(name)
        assert dev.finger_w >= kit.minimum_size(name)["wmin"]
        for length in (least, (least + greatest) / 2, greatest - 0.01):
            kit.bin_of(name, dev.finger_w, length)


MODELS = """.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 5E-7
+ wmax = 3E-6 version = 4.5
.model nlowvt_model.2 nmos
+ level = 54 lmin = {low} lmax = 1E-6 wmin = 5E-7
+ wmax = 3E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt
"""


def test_contiguous_bins_give_the_span_in_either_order():
    text = MODELS.format(low="5E-7")
    assert kit.legal_l("nfet_01v8_lvt", text) == (0.5, 2.0)
    first, second = text.index(".model nlowvt_model.1"), text.index(".model nlowvt_model.2")
    end = text.index(".ends")
    turned = text[:first] + text[second:end] + text[first:second] + text[end:]
    assert kit.legal_l("nfet_01v8_lvt", turned) == (0.5, 2.0)


def test_a_gap_between_bins_fails():
    with pytest.raises(kit.KitError, match="gap"):
        kit.legal_l("nfet_01v8_lvt", MODELS.replace("lmax = 1E-6", "lmax = 9E-7").format(low="5E-7"))


def test_models_without_the_subcircuit_or_bins_fail():
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.bins("pfet_01v8_lvt", MODELS.format(low="5E-7"))
    with pytest.raises(kit.KitError, match="no model bins"):
        kit.bins("nfet_01v8_lvt", ".subckt  sky130_fd_pr__nfet_01v8_lvt d g s b\n.ends sky130_fd_pr__nfet_01v8_lvt\n")


def test_garbled_magic_defaults_fail():
    text = "proc sky130::sky130_fd_pr__nfet_01v8_lvt_defaults {} {\n    return {w 0.42 l 0.15}\n}\n"
    with pytest.raises(kit.KitError, match="lack"):
        kit.minimum_size("nfet_01v8_lvt", text)
    with pytest.raises(kit.KitError, match="no generator defaults"):
        kit.minimum_size("nfet_01v8_lvt", "proc other {} {}\n")


def test_ngspice_takes_the_bin_that_starts_at_the_finger_width(tmp_path):
    # nfet_01v8_lvt w = 1, l = 0.5 sits on the corner of four bins. In the hsa mode that signoff
    # and the tables run in, ngspice takes the bin that starts there; without it, the one that ends.
    deck = (f"* bin at the edge\n.lib {kit.combined_lib()} tt\nvg g 0 0.6\nvd d 0 0.6\n"
            "xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1\n"
            ".control\nop\nshow m.xm.msky130_fd_pr__nfet_01v8_lvt : model\n.endc\n.end\n")
    taken = {}
    for mode, init in (("hsa", lut.SPICEINIT), ("plain", "set num_threads=1\n")):
        done, _ = run_batch(tmp_path, "bin.sp", deck, init=init)
        found = re.search(r"xm:(\S+)", done.stdout)
        assert found, done.stdout[-600:]
        taken[mode] = found.group(1)
    assert taken["hsa"] == kit.bin_of("nfet_01v8_lvt", 1.0, 0.5) == "nlowvt_model.29"
    assert taken["plain"] == "nlowvt_model.38"


# REFUSALS

def test_unknown_device_fails():
    with pytest.raises(kit.KitError, match="unknown device nokit"):
        kit.device("nokit")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown corner xx"):
        kit.corner("xx")
    assert kit.corner("sf") == "sf"


def test_temperatures_just_past_the_range_fail():
    assert kit.temperature("-40") == -40
    assert kit.temperature(125) == 125
    for bad in ("-41", "126", "27.5", "cold", None):
        with pytest.raises(kit.KitError):
            kit.temperature(bad)


def test_pair_names_follow_signoff():
    assert kit.pair_name("ss", -40) == "ss_m40"
    assert kit.pair_name("tt", 27) == "tt_27"


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="missing"):
        kit.combined_lib()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.fet_models()


@pytest.mark.parametrize("args, says", [
    (("--devices", "nokit"), "unknown device nokit"),
    (("--corners", "xx"), "unknown corner xx"),
    (("--temps", "200"), "temperature 200"),
])
def test_the_command_gives_one_line_and_exit_1(args, says):
    done = cli("lut", *args, "--out", "build/never")
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0 and says in done.stderr, done.stderr


def test_the_command_without_a_kit_gives_one_line_and_exit_1(tmp_path):
    done = cli("lut", "--out", str(tmp_path / "lut"), PDK_ROOT=str(tmp_path))
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0 and "missing" in done.stderr, done.stderr
