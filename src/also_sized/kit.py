import os
import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Our range of table temperatures, in degrees C.
TEMP_RANGE = (-40, 125)


class KitError(RuntimeError):
    """A one-line fault in what was asked of the kit or in the kit itself."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str        # "n" or "p"
    model: str           # the .model name whose bins the subcircuit uses
    finger_w: float      # um, one finger, nf = 1

    @property
    def subckt(self):
        return f"sky130_fd_pr__{self.name}"


# The tables hold values per um at one finger width with nf = 1, as the netlists do, because plain
# ngspice bins an instance of several fingers by its total W (design review R11 and L3). The widths
# are the csa's fingers, and the regular-Vt devices sit at their least width (m2n, the reset pair).
# 1 um sits on the lower edge of a W bin, and ngspice in the hsa mode takes the bin that starts
# there (row L2).
DEVICES = {
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", "plowvt_model", 4.0),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", "nlowvt_model", 1.0),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", "ntvnative_model", 1.0),
    "nfet_01v8": Device("nfet_01v8", "n", "nshort_model", 0.42),
    "pfet_01v8": Device("pfet_01v8", "p", "pshort_model", 0.42),
}


@dataclass(frozen=True)
class Bin:
    model: str
    lmin: float   # um
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        # ngspice's choice: lmin <= l < lmax and wmin <= w < wmax
        return self.lmin <= l < self.lmax and self.wmin <= w < self.wmax


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise KitError(f"the kit sky130A is missing under PDK_ROOT ({root})")
    return kit


def _kit_file(relative, what):
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"the kit has no {what} ({path})")
    return path


def combined_lib():
    return _kit_file("libs.tech/combined/sky130.lib.spice", "combined model library")


def fet_models():
    return _kit_file("libs.tech/combined/continuous/models_fet.spice", "transistor models")


def magic_tcl():
    return _kit_file("libs.tech/magic/sky130A.tcl", "Magic device generators")


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device {name}; the tables cover {', '.join(DEVICES)}")
    return DEVICES[name]


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}; the kit's corners are {', '.join(CORNERS)}")
    return name


def temperature(value):
    try:
        temp = float(value)
    except (TypeError, ValueError):
        raise KitError(f"temperature {value!r} is not a number") from None
    if not temp.is_integer() or not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise KitError(f"temperature {value} is not a whole number of degrees from "
                       f"{TEMP_RANGE[0]} to {TEMP_RANGE[1]} C")
    return int(temp)


def pair_name(corner_name, temp):
    """tt_27, ss_m40: the names signoff gives its corners."""
    return f"{corner_name}_{'m' if temp < 0 else ''}{abs(temp)}"


BIN_LINE = re.compile(
    r"^\.model\s+(\S+)\s+[np]mos\s*\n\+\s*level\s*=\s*\d+\s+lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)"
    r"\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)", re.M)


def bins(name, text=None):
    """The model bins of a device's subcircuit, in um."""
    dev = device(name)
    text = fet_models().read_text() if text is None else text
    start = text.find(f".subckt  {dev.subckt} ")
    if start < 0:
        start = text.find(f".subckt {dev.subckt} ")
    end = text.find(f".ends {dev.subckt}", start)
    if start < 0 or end < 0:
        raise KitError(f"the kit's models have no subcircuit {dev.subckt}")
    found = []
    for match in BIN_LINE.finditer(text[start:end]):
        model = match.group(1)
        if model.rsplit(".", 1)[0] != dev.model:
            raise KitError(f"{dev.subckt} holds bin {model}, not one of {dev.model}")
        found.append(Bin(model, *(float(x) * 1e6 for x in match.groups()[1:])))
    if not found:
        raise KitError(f"no model bins found in {dev.subckt}")
    return found


def legal_l(name, text=None):
    """(least, greatest) drawn L in um at the device's finger width, from the bins."""
    dev = device(name)
    at_w = sorted((b for b in bins(name, text) if b.wmin <= dev.finger_w < b.wmax),
                  key=lambda b: b.lmin)
    if not at_w:
        raise KitError(f"no bin of {name} holds the finger width {dev.finger_w} um")
    for low, high in zip(at_w, at_w[1:]):
        if abs(low.lmax - high.lmin) > 1e-6:
            raise KitError(f"the L bins of {name} leave a gap from {low.lmax} to {high.lmin} um")
    return round(at_w[0].lmin, 4), round(at_w[-1].lmax, 4)


def bin_of(name, w, l, text=None):
    held = [b for b in bins(name, text) if b.holds(w, l)]
    if len(held) != 1:
        raise KitError(f"{name} w {w} l {l} falls in {len(held)} model bins")
    return held[0].model


DEFAULTS = re.compile(r"proc\s+sky130::sky130_fd_pr__(\w+?)_defaults\s*\{\}\s*\{\s*return\s*\{(.*?)\}\s*\}",
                      re.S)


def minimum_size(name, text=None):
    """{'w', 'l', 'wmin', 'lmin', 'nf'} of the kit's Magic generator for the device."""
    device(name)
    text = magic_tcl().read_text() if text is None else text
    for match in DEFAULTS.finditer(text):
        if match.group(1) != name:
            continue
        words = re.sub(r"\\\n", " ", match.group(2))
        # Drop the braced lists (compatible {...}) before reading key and value pairs.
        words = re.sub(r"\{[^{}]*\}", "{}", words).split()
        pairs = dict(zip(words[0::2], words[1::2]))
        try:
            return {key: float(pairs[key]) for key in ("w", "l", "wmin", "lmin", "nf")}
        except (KeyError, ValueError):
            raise KitError(f"the Magic defaults of {name} lack w, l, wmin, lmin or nf") from None
    raise KitError(f"the kit's Magic Tcl has no generator defaults for {name}")


MIM_PARAMETER = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", re.M)


def mim_capacitance(w, l, text=None):
    """Capacitance in F of a cap_mim_m3_1 of sides w and l (um) at the nominal corner, from the kit's
    area density and its width offset."""
    if text is None:
        text = _kit_file("libs.tech/combined/continuous/parameters_cap_nom.spice", "MIM parameters").read_text()
    found = dict(MIM_PARAMETER.findall(text))
    if set(found) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise KitError("the kit's nominal capacitor parameters lack sw_cap_mim_ca or sw_cap_mim_dw")
    area, offset = float(found["sw_cap_mim_ca"]), float(found["sw_cap_mim_dw"]) * 1e6
    return area * (w + offset) * (l + offset)
