"""also-sized size csa: fingers of the signal path from gm/ID targets, margins at the ten corners,
predictions, and proof 1 against ngspice."""

import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit, lookup, netlist, noise
from ..layout.devices import CAPM_MIN
from . import spec as common
from .spec import Refusal, SizeError, read_record  # noqa: F401  (the tests reach them here)

SPEC_KEYS = {"block": str, "record": str, "limits": str, "vdd": float, "vref": float, "ibias": float,
             "detector": float, "full_scale": float, "peaking": float, "enc_target": float,
             "window": list, "corners": list, "temps": list}
ARCHITECTURE_KEYS = {"first_stage": str, "servo_ratio_from": list, "second_stage": str, "mirror_ratio": int,
                     "pair_reference": str, "follower": str, "output_load": float, "resistor_ohm_per_um": float, "resistor_head_ohm": float,
                     "reset_tail": float, "servo_tail": float, "gate_node_extra": float,
                     "first_stage_extra": float}
SIGNAL_KEYS = {"name": str, "gm_id": (float, list), "l": (float, list), "vds": float, "vsb": float,
               "margin": float, "swing": str}
SPLIT_KEYS = {"idd_budget": float, "pm_target": float, "crossover_max": float, "resistor": str, "resistor_step": float, "sink": str,
              "sink_fingers": list, "gm_id_step": float, "enc_tolerance": float}
SWINGS = ("none", "vdd - amp", "amp")
FIXED_KEYS = {"name": str, "vds": float, "vsb": float, "transfer": str, "share": float, "source": str,
              "margin": float}
SIGNAL = ("min", "mni", "mci", "mcn", "m2a", "m2b", "m2p")
SECOND_STAGE = "nfet pair with a tail into a pfet mirror"
MIM_MAX = 30.0  # um, the kit generator's largest side
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


LIMIT_FIGURES = ("noise.enc_e", "op.idd_ua", "ac.dc_gain_db", "loop.pm_deg")


def read_limits(path):
    return common.read_limits(path, LIMIT_FIGURES)


def read_spec(path):
    path = Path(path)
    data = common.load(path)
    top = {key: value for key, value in data.items() if key not in ("architecture", "split", "signal", "fixed")}
    spec = common.typed(top, SPEC_KEYS, path)
    spec["architecture"] = arch = common.typed(data.get("architecture", {}), ARCHITECTURE_KEYS, f"{path} [architecture]")
    if arch["second_stage"] != SECOND_STAGE:
        raise SizeError(f"{path} [architecture]: second_stage must be \"{SECOND_STAGE}\", the one the sizer models")
    if isinstance(arch["mirror_ratio"], bool) or arch["mirror_ratio"] < 1:
        raise SizeError(f"{path} [architecture]: mirror_ratio must be a whole number, at least 1")
    spec["split"] = split = common.typed(data.get("split", {}), SPLIT_KEYS, f"{path} [split]")
    fingers = split["sink_fingers"]
    if (len(fingers) != 2 or not all(isinstance(n, int) and not isinstance(n, bool) for n in fingers)
            or not 1 <= fingers[0] <= fingers[1]):
        raise SizeError(f"{path} [split]: sink_fingers must be [least, greatest] whole fingers, at least 1")
    for key in ("idd_budget", "resistor_step", "gm_id_step", "pm_target", "crossover_max"):
        if split[key] <= 0:
            raise SizeError(f"{path} [split]: {key} must be positive")
    if not 0 <= split["enc_tolerance"] < 0.1:
        raise SizeError(f"{path} [split]: enc_tolerance must lie in 0 to 0.1")
    spec["signal"] = [common.typed(row, SIGNAL_KEYS, f"{path} signal {index}", optional=("swing",))
                      for index, row in enumerate(data.get("signal", []), 1)]
    for row in spec["signal"]:
        row.setdefault("swing", "none")
        if row["swing"] not in SWINGS:
            raise SizeError(f"{path} signal {row['name']}: swing must be one of {', '.join(SWINGS)}")
    spec["fixed"] = [common.typed(row, FIXED_KEYS, f"{path} fixed {index}", optional=("share", "source", "margin"))
                     for index, row in enumerate(data.get("fixed", []), 1)]
    names = [row["name"] for row in spec["signal"]]
    if sorted(names) != sorted(SIGNAL):
        raise SizeError(f"{path}: the signal devices must be {', '.join(SIGNAL)}, not {', '.join(names) or 'none'}")
    for row in spec["signal"]:
        where = f"{path} signal {row['name']}"
        gm_ids = row["gm_id"] if isinstance(row["gm_id"], list) else [row["gm_id"]]
        if isinstance(row["gm_id"], list) and (len(gm_ids) != 2 or gm_ids[0] >= gm_ids[1]):
            raise SizeError(f"{where}: a gm_id to search is [least, greatest], the least first")
        if not all(1 <= value <= 40 for value in gm_ids) or row["vds"] <= 0 or row["margin"] < 0 or row["vsb"] < 0:
            raise SizeError(f"{where}: gm_id must lie in 1 to 40 1/V, vds be positive, margin and vsb not negative")
        if isinstance(row["l"], list) and len(set(row["l"])) != len(row["l"]):
            raise SizeError(f"{where}: the lengths to search repeat one")
        row["gm_ids"] = gm_ids
        row["ls"] = row["l"] if isinstance(row["l"], list) else [row["l"]]
    for key in ("vdd", "ibias", "detector", "full_scale", "peaking", "enc_target"):
        if spec[key] <= 0:
            raise SizeError(f"{path}: {key} must be positive")
    common.corners(spec)
    return spec


def design(trial):
    """The refused design's figures at tt 27 C, in one line."""
    if trial is None:
        return None
    figures = trial.figures
    return (f"ENC {figures['enc']:.1f} e-, pm {figures['pm_deg']:.1f} deg, idd {figures['idd_ua']:.2f} uA, "
            f"crossover {figures['crossover_hz'] / 1e6:.2f} MHz at tt 27 C")


# TABLE HELPERS

def vgs_at(table, per_um, l, vds, vsb, diode=False):
    return table.vgs_for_current(per_um, l, vds, vsb, diode)


@dataclass
class Bias:
    current: float
    fingers: int
    gm_id: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgd: float
    vgs: float
    vdsat: float


def bias(table, finger_w, fingers, current, l, vds, vsb):
    width = finger_w * fingers
    vgs = vgs_at(table, current / width, l, vds, vsb)
    read = {name: table.at_vgs(name, vgs, l, vds, vsb)
            for name in ("gm_id", "gds_w", "cgg_w", "cgd_w", "gmb_gm", "vdsat")}
    gm = read["gm_id"] * current
    return Bias(current=current, fingers=fingers, gm_id=read["gm_id"], gm=gm, gmb=read["gmb_gm"] * gm,
                gds=read["gds_w"] * width, cgg=read["cgg_w"] * width, cgd=read["cgd_w"] * width, vgs=vgs,
                vdsat=read["vdsat"])


def mirrored(table, reference_per_um, reference_l, l, width, vds, vsb=0.0):
    """Current of a device of width on the gate of a diode that carries reference_per_um."""
    vgs = vgs_at(table, reference_per_um, reference_l, 0.0, 0.0, diode=True)
    return table.at_vgs("id_w", vgs, l, vds, vsb) * width


# SIZING

def _middle(values):
    return 0.5 * (values[0] + values[-1])


@dataclass
class Trial:
    """One candidate design: its currents, devices, predictions, and whether it keeps every margin,
    the pm target and the current budget."""
    currents: dict
    chosen: dict
    figures: dict
    plan: dict
    sink: int
    resistor: float
    lost: list
    ok: bool

    @property
    def enc(self):
        return self.figures["enc"]

    def area(self, names):
        return sum(self.chosen[name].fingers * self.plan[name][1] for name in names)


class Sizer(common.Block):
    def __init__(self, spec, limits, record, devices, lut):
        self.spec, self.limits, self.record, self.devices, self.lut = spec, limits, record, devices, lut
        self.tables = {}
        # The point each signal device is sized at: the designer's gm/ID and L where fixed, the first
        # of the choices where searched, until choose() moves it.
        self.plan = {row["name"]: dict(row, gm_id=_middle(row["gm_ids"]), l=row["ls"][0]) for row in spec["signal"]}
        self.trials, self.kept_margins, self.kept_mirrors = {}, {}, {}

    def width(self, name):
        device = self.device(name)
        return device["w"] * device.get("fingers", 1)

    def segments(self, name):
        """The resistor name, or its numbered segments (rref0, rref1, ...)."""
        found = [device for device in self.devices if re.fullmatch(rf"{re.escape(str(name))}\d*", device)
                 and self.devices[device].get("type") == "res_high_po_0p35"]
        if not found:
            raise SizeError(f"the record has no resistor {name} for the servo ratio")
        return found

    def resistance(self, names):
        arch = self.spec["architecture"]
        return sum(arch["resistor_ohm_per_um"] * self.device(name)["l"] + 2 * arch["resistor_head_ohm"]
                   for name in names)

    def currents(self):
        """Branch currents at tt 27 C from the bias mirrors and the servo's resistor ratio."""
        spec, arch = self.spec, self.spec["architecture"]
        nfet = self.table("nfet_01v8_lvt")
        reference = spec["ibias"] / self.width("mbn")
        length = self.device("mbn")["l"]

        def sink(name, vds):
            return self.mirror_current(nfet, reference, length, name, vds)

        fixed = {row["name"]: row for row in spec["fixed"]}
        found = {"reference": spec["ibias"], "servo reference": sink("mbx", fixed["mbx"]["vds"])}
        upper, lower = (self.segments(name) for name in arch["servo_ratio_from"])
        ratio = self.resistance(upper) / self.resistance(lower)
        found["servo ratio"] = ratio
        found["nfet input"] = ratio * found["servo reference"]
        found["pfet input"] = found["nfet input"] + found["servo reference"]
        found["second stage tail"] = sink(self.spec["split"]["sink"], fixed["m2t"]["vds"])
        found["follower"] = sink("mfsink", fixed["mfsink"]["vds"])
        found["second stage input"], found["second stage output"] = self.tail_split(found["second stage tail"])
        found["bias branches"] = spec["ibias"] * sum(self.width(n) / self.width("mbn") for n in ("mbc", "mbp"))
        found["bias branches"] += spec["ibias"] * sum(self.width(n) for n in ("mbcn", "mbrp")) / self.width("mbpd")
        return found

    def mirror_current(self, table, reference_per_um, reference_l, name, vds):
        """mirrored() for a record device, kept for reuse: the tail and the sinks change only with their fingers."""
        key = (id(table), reference_per_um, reference_l, name, self.device(name)["l"], self.width(name), vds)
        if key not in self.kept_mirrors:
            self.kept_mirrors[key] = mirrored(table, reference_per_um, reference_l, self.device(name)["l"],
                                              self.width(name), vds)
        return self.kept_mirrors[key]

    def mirror_fingers(self, output_fingers):
        return output_fingers // self.spec["architecture"]["mirror_ratio"]

    def tail_split(self, tail):
        """The tail's current parted between m2d's branch and m2p's at the VSG where the two together carry it.
        m2p sits at amp's VSD and m2d at its own VSG, so with short fingers the output branch carries more than
        the ratio of fingers. m2p's fingers follow its own share, so the two are found together (three rounds
        settle them to the finger)."""
        pfet, plan = self.table("pfet_01v8_lvt"), self.plan["m2p"]
        m2d, m2p = self.device("m2d"), self.device("m2p")
        key = ("split", tail, plan["gm_id"], plan["l"], plan["vds"], m2p["w"], m2d["w"], m2d["l"])
        if key not in self.kept_mirrors:
            self.kept_mirrors[key] = self.split_tail(tail, pfet, plan, m2d, m2p)
        return self.kept_mirrors[key]

    def split_tail(self, tail, pfet, plan, m2d, m2p):
        output = tail * self.spec["architecture"]["mirror_ratio"] / (self.spec["architecture"]["mirror_ratio"] + 1)
        for _ in range(3):
            fingers = self.fingers_for("m2p", output)
            width_p, width_d = fingers * m2p["w"], self.mirror_fingers(fingers) * m2d["w"]

            def carried(vsg):
                return (pfet.at_vgs("id_w", vsg, plan["l"], plan["vds"], 0.0) * width_p
                        + pfet.at_vgs("id_w", vsg, m2d["l"], vsg, 0.0) * width_d)
            low, high = 0.05, 1.0
            for _ in range(50):
                middle = 0.5 * (low + high)
                low, high = (middle, high) if carried(middle) < tail else (low, middle)
            vsg = 0.5 * (low + high)
            output = pfet.at_vgs("id_w", vsg, plan["l"], plan["vds"], 0.0) * width_p
        return tail - output, output

    def fingers_for(self, name, current):
        """Fingers of a signal device that carry current at its gm/ID, L, VDS and VSB, at tt 27 C. m2p's are
        a whole multiple of the mirror ratio, so that m2d's follow exactly."""
        plan, device = self.plan[name], self.device(name)
        per_um = self.table(device["type"], "tt", 27).at("id_w", plan["gm_id"], plan["l"], plan["vds"], plan["vsb"])
        step = self.spec["architecture"]["mirror_ratio"] if name == "m2p" else 1
        return step * max(1, round(current / (per_um * device["w"] * step)))

    def size(self, fingers=None):
        """Currents and the signal devices' bias points; fingers, where given, are kept rather than
        chosen from the gm/ID targets."""
        currents = self.currents()
        drain = {"min": currents["pfet input"], "mci": currents["pfet input"], "mni": currents["nfet input"],
                 "mcn": currents["nfet input"], "m2a": currents["second stage input"],
                 "m2b": currents["second stage output"], "m2p": currents["second stage output"]}
        chosen = {}
        for name in SIGNAL:
            plan, device = self.plan[name], self.device(name)
            table = self.table(device["type"])
            count = fingers[name] if fingers else self.fingers_for(name, drain[name])
            chosen[name] = bias(table, device["w"], count, drain[name], plan["l"],
                                plan["vds"], plan["vsb"])
        # The diode takes m2p's fingers over the mirror ratio.
        m2d = self.device("m2d")
        chosen["m2d"] = bias(self.table(m2d["type"]), m2d["w"], self.mirror_fingers(chosen["m2p"].fingers),
                             currents["second stage input"], m2d["l"], chosen["m2p"].vgs, 0.0)
        return currents, chosen

    def at_corner(self, corner, temp, chosen):
        """The sized design at another corner: its currents from the mirrors and the servo there, and its
        signal devices at their fingers, with every table read at that corner."""
        self.at = (corner, int(temp))
        try:
            currents, found = self.size({name: point.fingers for name, point in chosen.items()})
            return currents, found, self.predict(currents, found)
        finally:
            del self.at

    def drains(self, plan):
        """The device's VDS at rest and, where it swings with amp, at both edges of the window. A drain on
        amp has its source at vsb."""
        low, high = self.spec["window"]
        vdd, source = self.spec["vdd"], plan["vsb"]
        return [plan["vds"]] + {"none": [], "amp": [low - source, high - source],
                                "vdd - amp": [vdd - high, vdd - low]}[plan["swing"]]

    def margins(self, chosen):
        """Least VDS - vdsat of each signal device at every corner, at its rest current, over the
        window where its VDS swings with amp."""
        found = {}
        for corner in self.spec["corners"]:
            for temp in self.spec["temps"]:
                pair = kit.pair_name(corner, int(temp))
                for name in SIGNAL:
                    plan, device = self.plan[name], self.device(name)
                    table = self.table(device["type"], corner, int(temp))
                    found[(name, pair)] = min(
                        vds - bias(table, device["w"], chosen[name].fingers, chosen[name].current,
                                   plan["l"], vds, plan["vsb"]).vdsat
                        for vds in self.drains(plan))
        return found

    def tail_margins(self, chosen):
        """(corner, VDS - vdsat) of the tail at each corner. The tail sits at the reference's VGS less m2b's;
        the reference is a diode (pair_reference) fed from vbp at the bias current."""
        replica, tail = self.device(self.spec["architecture"]["pair_reference"]), self.device(self.spec["split"]["sink"])
        pair, plan, device = chosen["m2b"], self.plan["m2b"], self.device("m2b")
        found = []
        for corner in self.spec["corners"]:
            for temp in self.spec["temps"]:
                reference = self.replica_vgs(replica, corner, temp)
                pair_table = self.table(device["type"], corner, int(temp))
                level = plan["vsb"]
                for _ in range(3):
                    level = reference - vgs_at(pair_table, pair.current / (pair.fingers * device["w"]), plan["l"],
                                               plan["vds"], level)
                margin = level
                if level > 0:
                    tail_table = self.table(tail["type"], corner, int(temp))
                    per_um = self.tail_current(corner, temp) / self.width(tail["name"])
                    margin -= tail_table.at_vgs("vdsat", vgs_at(tail_table, per_um, tail["l"], level, 0.0),
                                                tail["l"], level, 0.0)
                found.append((kit.pair_name(corner, int(temp)), margin))
        return found

    def replica_vgs(self, replica, corner, temp):
        key = ("replica", replica["name"], corner, int(temp))
        if key not in self.kept_mirrors:
            nfet = self.table(replica["type"], corner, int(temp))
            self.kept_mirrors[key] = vgs_at(nfet, self.spec["ibias"] / self.width(replica["name"]), replica["l"], 0, 0,
                                            diode=True)
        return self.kept_mirrors[key]

    def tail_current(self, corner, temp):
        """The tail's current at a corner, mirrored from the bias reference."""
        tail, fixed = self.device(self.spec["split"]["sink"]), {row["name"]: row for row in self.spec["fixed"]}
        return self.mirror_current(self.table(tail["type"], corner, int(temp)), self.spec["ibias"] / self.width("mbn"),
                                   self.device("mbn")["l"], tail["name"], fixed["m2t"]["vds"])

    def check_drawable(self):
        for device in self.record["devices"]:
            if device.get("type") == "cap_mim_m3_1":
                for side in (device["w"], device["l"]):
                    if side < CAPM_MIN / 1000 or side > MIM_MAX or abs(side * 100 - round(side * 100)) > 1e-6:
                        raise SizeError(f"{device['name']}: MIM side {side:g} um cannot be drawn "
                                        f"({CAPM_MIN / 1000:g} to {MIM_MAX:g} um on a 0.01 um grid)")
        for name in SIGNAL:
            device = self.device(name)
            least, greatest = kit.legal_l(device["type"])
            for l in self.plan[name]["ls"]:
                if not least <= l < greatest:
                    raise SizeError(f"{name}: L {l:g} um lies outside the model bins of "
                                    f"{device['type']} ({least:g} to {greatest:g} um)")

    def check_swing(self):
        """The full-scale charge over Cf must keep amp inside the window on both sides of vref."""
        cf = kit.mim_capacitance(self.device("cf")["w"], self.device("cf")["l"])
        low, high = self.spec["window"]
        room = min(self.spec["vref"] - low, high - self.spec["vref"])
        swing = self.spec["full_scale"] / cf
        if swing > room:
            raise SizeError(f"full_scale {self.spec['full_scale'] * 1e15:g} fC over cf {cf * 1e15:.2f} fF moves amp "
                            f"{swing * 1e3:.0f} mV, past the window's {room * 1e3:.0f} mV from vref: draw a larger cf "
                            "in the record or lower full_scale")

    # CHOICE OF THE CURRENT SPLIT, gm/ID AND L

    @staticmethod
    def idd(currents):
        return (currents["pfet input"] + currents["second stage tail"]
                + currents["follower"] + currents["reference"] + currents["bias branches"])

    def set_split(self, sink_fingers):
        """Give the second stage's sink its fingers, then the servo resistor the length that puts
        idd at the budget, rounded up to its step (a longer resistor draws less current)."""
        split, arch = self.spec["split"], self.spec["architecture"]
        self.device(split["sink"])["fingers"] = sink_fingers
        upper, lower = (self.segments(name) for name in arch["servo_ratio_from"])
        if lower != [split["resistor"]]:
            raise SizeError(f"the split resistor {split['resistor']} must be the servo ratio's lower resistor "
                            f"({', '.join(lower)})")
        currents = self.currents()
        nfet = currents["nfet input"] + split["idd_budget"] - self.idd(currents)
        if nfet <= 0:
            raise SizeError(f"the idd budget of {split['idd_budget'] * 1e6:g} uA leaves no current for the "
                            f"first stage with {sink_fingers} fingers of {split['sink']}")
        wanted = self.resistance(upper) * currents["servo reference"] / nfet - 2 * arch["resistor_head_ohm"]
        step = split["resistor_step"]
        length = round(math.ceil(wanted / arch["resistor_ohm_per_um"] / step - 1e-9) * step, 6)
        if length < 1.0:
            raise SizeError(f"the servo resistor {split['resistor']} would be {length:g} um long, under 1 um")
        self.device(split["resistor"])["l"] = length

    def tail_margin(self):
        return next(row for row in self.spec["fixed"] if row["name"] == "m2t").get("margin", 0.0)

    def margin_of(self, name, point):
        """Least VDS - vdsat of one signal device over the ten corners, kept for reuse."""
        plan = self.plan[name]
        key = (name, point.fingers, plan["l"], round(point.current, 15))
        if key not in self.kept_margins:
            device = self.device(name)
            self.kept_margins[key] = {
                kit.pair_name(corner, int(temp)): min(
                    vds - bias(self.table(device["type"], corner, int(temp)), device["w"], point.fingers,
                               point.current, plan["l"], vds, plan["vsb"]).vdsat
                    for vds in self.drains(plan))
                for corner in self.spec["corners"] for temp in self.spec["temps"]}
        return self.kept_margins[key]

    def evaluate(self):
        split = self.spec["split"]
        currents, chosen = self.size()
        key = (self.device(split["sink"])["fingers"], self.device(split["resistor"])["l"],
               tuple((name, chosen[name].fingers, self.plan[name]["l"]) for name in SIGNAL))
        if key not in self.trials:
            lost = [(name, pair, value) for name in SIGNAL
                    for pair, value in self.margin_of(name, chosen[name]).items()
                    if value < self.plan[name]["margin"]]
            lost += [("m2t", pair, value) for pair, value in self.tail_margins(chosen) if value < self.tail_margin()]
            figures = self.predict(currents, chosen)
            ok = (not lost and figures["pm_deg"] >= split["pm_target"]
                  and figures["crossover_hz"] <= split["crossover_max"]
                  and figures["idd_ua"] <= split["idd_budget"] * 1e6 * (1 + 1e-9))
            self.trials[key] = Trial(currents, chosen, figures,
                                     {name: (self.plan[name]["gm_id"], self.plan[name]["l"]) for name in SIGNAL},
                                     key[0], key[1], lost, ok)
        return self.trials[key]

    def refusal(self, trials):
        """(what the nearest refused design lacks, that design, the inputs that bound it). The nearest has
        the fewest lost margins, then the best pm, the least crossover or the least ENC, by what it lacks."""
        if not trials:
            return "every choice lies outside the tables", None, "the tables' grid (specs/lut_ci.toml) and the gm_id and l choices"
        split = self.spec["split"]
        near = min(trials, key=lambda trial: (len(trial.lost), trial.enc))
        if near.lost:
            name, pair, value = min(near.lost, key=lambda item: item[2])
            margin = self.plan[name]["margin"] if name in self.plan else self.tail_margin()
            where = f"signal {name}" if name in self.plan else f"fixed {name}"
            return (f"{name} keeps {value * 1e3:.0f} mV of VDS over vdsat at {pair}, under its {margin * 1e3:.0f} mV "
                    f"({len(near.lost)} device-corners short)", near,
                    f"the margin of {where} ({margin * 1e3:g} mV), its vds and l, and the window")
        trials = [trial for trial in trials if not trial.lost]
        pm = max(trial.figures["pm_deg"] for trial in trials)
        if pm < split["pm_target"]:
            near = max(trials, key=lambda trial: trial.figures["pm_deg"])
            return (f"pm {pm:.1f} deg at best, under the target of {split['pm_target']:g} deg", near,
                    f"split.pm_target ({split['pm_target']:g} deg) and split.sink_fingers {split['sink_fingers']}")
        crossover = min(trial.figures["crossover_hz"] for trial in trials)
        if crossover > split["crossover_max"]:
            near = min(trials, key=lambda trial: trial.figures["crossover_hz"])
            return (f"crossover {crossover / 1e6:.2f} MHz at least, over the bound of "
                    f"{split['crossover_max'] / 1e6:g} MHz", near,
                    f"split.crossover_max ({split['crossover_max'] / 1e6:g} MHz, the sizer's own bound) and "
                    f"split.sink_fingers {split['sink_fingers']}")
        return (f"idd {near.figures['idd_ua']:.2f} uA, over the budget", near,
                f"split.idd_budget ({split['idd_budget'] * 1e6:g} uA)")

    def noise_bounds(self, trial):
        """The part of the ENC that dominates and the inputs that move it."""
        parts = {part: math.sqrt(sum(entry[part] ** 2 for entry in trial.figures["enc_groups"].values()))
                 for part in noise.PARTS}
        largest = max(parts, key=parts.get)
        spec, split = self.spec, self.spec["split"]
        moves = {"series white": f"falls with more current (split.idd_budget, {split['idd_budget'] * 1e6:g} uA), "
                                 f"a longer peaking ({spec['peaking'] * 1e6:g} us) or a smaller detector "
                                 f"({spec['detector'] * 1e15:g} fF)",
                 "series 1/f": f"falls with a smaller detector ({spec['detector'] * 1e15:g} fF)",
                 "parallel": f"falls with a shorter peaking ({spec['peaking'] * 1e6:g} us)"}
        said = ", ".join(f"{part} {value:.1f}" for part, value in parts.items())
        return (f"enc_target ({spec['enc_target']:g} e-); of the ENC ({said} e-) the {largest} part leads, "
                f"and it {moves[largest]}")

    def best(self, trials, names):
        """The least ENC; among designs within the tolerance of it, the least gate area of names."""
        kept = [trial for trial in trials if trial.ok]
        if not kept:
            return None
        least = min(trial.enc for trial in kept)
        near = [trial for trial in kept if trial.enc <= least * (1 + self.spec["split"]["enc_tolerance"])]
        return min(near, key=lambda trial: (trial.area(names), trial.enc))

    def searched(self):
        return [name for name in SIGNAL if len(self.plan[name]["gm_ids"]) > 1 or len(self.plan[name]["ls"]) > 1]

    def grid(self, name):
        values = self.plan[name]["gm_ids"]
        if len(values) == 1:
            return values
        step = self.spec["split"]["gm_id_step"]
        count = int(math.floor((values[1] - values[0]) / step + 1e-9))
        return [round(values[0] + index * step, 6) for index in range(count + 1)]

    def descend(self):
        """Each searched device in turn over its gm/ID grid and lengths, the others held, until no
        device moves (at most four rounds)."""
        names = self.searched()
        for _ in range(4):
            moved = False
            for name in names:
                before = (self.plan[name]["gm_id"], self.plan[name]["l"])
                try:
                    start = self.evaluate().chosen[name].fingers
                except lookup.OffGrid:
                    start = None
                trials = []
                for l in self.plan[name]["ls"]:
                    for gm_id in self.grid(name):
                        self.plan[name].update(gm_id=gm_id, l=l)
                        try:
                            trials.append(self.evaluate())
                        except lookup.OffGrid:
                            continue
                found = self.best(trials, [name])
                if found is None:
                    self.plan[name].update(gm_id=before[0], l=before[1])
                    reason, near, bounds = self.refusal(trials)
                    raise Refusal(f"no gm/ID and L of {name} in its search gives a design: {reason}", design(near), bounds)
                self.plan[name].update(gm_id=found.plan[name][0], l=found.plan[name][1])
                moved |= (found.chosen[name].fingers, found.plan[name][1]) != (start, before[1])
            if not moved:
                return

    def choose(self):
        """The current split, then gm/ID and L of the searched devices: search the inputs at the
        middle of the sink's range, try every sink with them, and search again at the best sink.
        Nothing of the record's own sizes enters, so sizing the written record again gives it back."""
        split = self.spec["split"]
        least, greatest = split["sink_fingers"]
        self.set_split((least + greatest) // 2)
        self.descend()
        rows = []
        for fingers in range(least, greatest + 1):
            self.set_split(fingers)
            rows.append(self.evaluate())
        found = self.best(rows, [])
        if found is None:
            reason, near, bounds = self.refusal(rows)
            raise Refusal(f"no sink of {least} to {greatest} fingers gives a design: {reason}", design(near), bounds)
        self.set_split(found.sink)
        self.descend()
        return self.evaluate(), rows

    # PREDICTIONS

    def predict(self, currents, chosen):
        spec, arch = self.spec, self.spec["architecture"]
        cf = kit.mim_capacitance(self.device("cf")["w"], self.device("cf")["l"])
        ctest = kit.mim_capacitance(self.device("ctest")["w"], self.device("ctest")["l"])
        cc = kit.mim_capacitance(self.device("cc")["w"], self.device("cc")["l"])
        cx = kit.mim_capacitance(self.device("cx")["w"], self.device("cx")["l"])
        p, n = chosen["min"], chosen["mni"]
        gate = n.cgg + arch["gate_node_extra"]
        coupling = cc / (cc + gate)
        gm_total = p.gm + coupling * n.gm
        c_in = spec["detector"] + cf + ctest + p.cgg + coupling * gate

        # first-stage output resistance: both cascodes over their inputs
        ci, cn = chosen["mci"], chosen["mcn"]
        r_up = (1 + (ci.gm + ci.gmb) / p.gds) / ci.gds
        r_down = (1 + (cn.gm + cn.gmb) / n.gds) / cn.gds
        r_x = r_up * r_down / (r_up + r_down)
        # SECOND STAGE
        # x drives m2a; its current reaches amp through the mirror's gain, m2b's the opposite share straight,
        # so the transconductance is (mirror + 1) times the pair's two gm in series. m2b's output
        # conductance is divided by its source's degeneration through m2a.
        pair_a, pair_b, m2d, m2p = chosen["m2a"], chosen["m2b"], chosen["m2d"], chosen["m2p"]
        mirror = m2p.gm / (m2d.gm + m2d.gds + pair_a.gds)
        series = pair_a.gm * pair_b.gm / (pair_a.gm + pair_b.gm)
        gm_stage2 = (mirror + 1) * series
        r_amp = 1 / (m2p.gds + pair_b.gds * pair_a.gm / (pair_a.gm + pair_b.gm))
        stage2 = gm_stage2 * r_amp
        gain = gm_total * r_x * stage2
        c_x = cx + pair_a.cgg + arch["first_stage_extra"]
        beta = cf / c_in
        crossover = gm_total * stage2 * beta / (2 * math.pi * c_x)
        c_amp = cf + m2p.cgd + pair_b.cgd + self.small_gates()
        amp_pole = 1 / (2 * math.pi * r_amp * c_amp)
        mirror_pole = m2d.gm / (2 * math.pi * (m2d.cgg + m2p.cgg + pair_a.cgd))
        # the mirror's share of the signal lags behind a pole, the straight share does not: a pole and a
        # zero (mirror + 1) times higher
        pm = 90 - math.degrees(math.atan(crossover / amp_pole) + math.atan(crossover / mirror_pole)
                               - math.atan(crossover / ((mirror + 1) * mirror_pole)))
        idd = self.idd(currents)
        figures = {"gm_total": gm_total, "coupling": coupling, "input_capacitance": c_in, "r_x": r_x,
                   "stage2_gain": stage2, "dc_gain_db": 20 * math.log10(gain), "crossover_hz": crossover,
                   "plateau_db": 20 * math.log10(gain * beta),
                   "pm_deg": pm, "rise_ns": 0.35 / crossover * 1e9, "idd_ua": idd * 1e6, "cf": cf,
                   "first_stage_output": c_x, "mirror": mirror, "gm_stage2": gm_stage2}
        figures["enc"], figures["enc_groups"] = self.enc(currents, chosen, figures)
        return figures

    def small_gates(self):
        """Gates on amp besides the second stage: the follower and the reset pair's input, at their
        rest points in the .op (VGS, VDS, VSB)."""
        rest = {"mfol": ("nfet_03v3_nvt", 0.02, 0.62, 0.58), "mkb": ("nfet_01v8", 0.26, 0.34, 0.35)}
        total = 0.0
        for name, (device_type, vgs, vds, vsb) in rest.items():
            table = self.table(device_type)
            total += table.at_vgs("cgg_w", vgs, self.device(name)["l"], vds, vsb) * self.width(name)
        return total

    def enc(self, currents, chosen, figures):
        arch = self.spec["architecture"]
        rows = []

        def add(name, current, vds, vsb, transfer, **keys):
            device = self.device(name)
            rows.append(noise.Device(name=name, type=device["type"], w=device["w"], l=device["l"],
                                     fingers=device.get("fingers", 1), id=current, vds=vds, vsb=vsb,
                                     transfer=transfer, **keys))

        for name in SIGNAL + ("m2d",):
            plan = self.plan.get(name, {"l": self.device(name)["l"], "vds": chosen["m2d"].vgs, "vsb": 0.0})
            rows.append(noise.Device(name=name, type=self.device(name)["type"], w=self.device(name)["w"],
                                     l=plan["l"], fingers=chosen[name].fingers, id=chosen[name].current,
                                     vds=plan["vds"], vsb=plan["vsb"], transfer="input"))
        roles = {"min": {}, "mni": {"coupling_f": kit.mim_capacitance(self.device("cc")["w"], self.device("cc")["l"]),
                                    "gate_node_f": arch["gate_node_extra"]},
                 "mci": {"transfer": "x", "source": "min"}, "mcn": {"transfer": "x", "source": "mni"},
                 **self.stage2_roles(chosen, figures)}
        for row in rows:
            for key, value in roles[row.name].items():
                setattr(row, key, value)
        fixed_current = {"mbx": currents["servo reference"], "mbxc": currents["servo reference"],
                         "m2t": currents["second stage tail"], "mfol": currents["follower"],
                         "mfsink": currents["follower"]}
        roles = self.stage2_roles(chosen, figures)
        for row in self.spec["fixed"]:
            keys = {key: row[key] for key in ("share", "source") if key in row}
            if row["transfer"] == "second stage":
                keys.update(roles[row["name"]])
                del keys["transfer"]
            if row["transfer"] == "out":
                keys["via"] = self.spec["architecture"]["follower"]
            add(row["name"], fixed_current[row["name"]], row["vds"], row["vsb"], row["transfer"], **keys)
        for name, tail in (("msb", "servo_tail"), ("msc", "servo_tail"), ("mka", "reset_tail"), ("mkc", "reset_tail")):
            transfer = "gate" if name.startswith("ms") else "in"
            keys = {"gate_of": "mni"} if transfer == "gate" else {}
            add(name, arch[tail] / 2, 0.3, 0.0, transfer, shot=True, **keys)
        case = noise.Case(corner=self.at[0], temp=self.at[1], peaking=self.spec["peaking"], detector=self.spec["detector"],
                          feedback=figures["cf"], test=kit.mim_capacitance(self.device("ctest")["w"],
                                                                            self.device("ctest")["l"]),
                          wiring=0.0, first_stage=figures["first_stage_output"],
                          crossover=figures["crossover_hz"], devices=rows)
        points, squares, grouped, _ = noise.estimate(case, lambda device_type: self.table(device_type))
        return noise.total(grouped), grouped

    @staticmethod
    def stage2_roles(chosen, figures):
        """How each second-stage drain's noise current reaches x: through the gm of m2a or m2b, at the share
        that the pair's split and the mirror give it. The tail's share is what the mirror leaves uncancelled."""
        gm_a, gm_b, mirror, gm = chosen["m2a"].gm, chosen["m2b"].gm, figures["mirror"], figures["gm_stage2"]
        stage = {"transfer": "second stage"}
        return {"m2a": dict(stage, via="m2a"), "m2b": dict(stage, via="m2b"),
                "m2d": dict(stage, via="m2a", share=mirror * gm_a / gm),
                "m2p": dict(stage, via="m2b", share=gm_b / gm),
                "m2t": dict(stage, via="m2a", share=abs(mirror * gm_a - gm_b) * gm_a / ((gm_a + gm_b) * gm))}

    def written(self, chosen):
        """The record with the chosen fingers and lengths, and the bench conditions it was sized for."""
        record = {key: value for key, value in json.loads(json.dumps(self.record)).items() if key not in ("bench", "devices")}
        record["bench"] = {key: self.spec[key] for key in netlist.BENCH}
        record["devices"] = json.loads(json.dumps(self.record["devices"]))
        for device in record["devices"]:
            if device["name"] in chosen:
                device["fingers"] = chosen[device["name"]].fingers
                if device["name"] in self.plan and device["l"] != self.plan[device["name"]]["l"]:
                    device["l"] = self.plan[device["name"]]["l"]
        return record


# PROOF 1

def signoff_sim(root, words, seconds, what):
    """Run signoff sim with words; a missing signoff or a failed run ends the sizing with its last line."""
    try:
        done = subprocess.run(["signoff", "sim", *words], cwd=root, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise SizeError(f"signoff is not on PATH, so {what} cannot run") from None
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()
        raise SizeError(f"signoff sim failed: {last[-1] if last else 'no output'}")


def simulated(root, config="signoff/csa.toml"):
    """Figures of the op, ac, loop, noise and opdev benches at tt_27 on the schematic, and ngspice's
    ENC terms."""
    benches = ["op", "ac", "loop", "noise", "opdev"]
    signoff_sim(root, [config, *benches, "--corner", "tt_27", "--samples", "0", "--schematic"], 900, "proof 1")
    folder = Path(root) / "build/signoff" / f"csa.sim.{'+'.join(benches)}" / "spec"
    figures = {}
    for bench in benches:
        for log in ("run.log", "post.log"):
            path = folder / bench / "tt_27" / log
            if not path.is_file():
                if log == "run.log":
                    raise SizeError(f"signoff sim left no {path}")
                continue
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        figures[f"{bench}.{match.group(1)}"] = float(match.group(2))
                    except ValueError:
                        continue
    from .. import enc_terms
    return figures, enc_terms.run_parts(Path(root), "tt", 27)


# MARGINS AT THE BIAS POINT NGSPICE SOLVES AT EACH CORNER

HEADROOM = ("amp_v",) + tuple(f"{kind}_{name}_mv" for name in SIGNAL for kind in ("vds", "vdsat"))


def corner_logs(folder, pairs):
    """The opdev bench's rest point at each corner: amp in V, |VDS| and |vdsat| of each signal device
    in mV. A missing log, figure or number fails."""
    found = {}
    for pair in pairs:
        path = Path(folder) / "opdev" / pair / "run.log"
        if not path.is_file():
            raise SizeError(f"the opdev bench left no log at {pair}")
        read = {}
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in HEADROOM:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise SizeError(f"the opdev log at {pair} holds {match.group(1)} = {match.group(2)}, "
                                    "not a number") from None
                if not math.isfinite(value):
                    raise SizeError(f"the opdev log at {pair} holds {match.group(1)} = {match.group(2)}")
                read[match.group(1)] = value
        missing = [name for name in HEADROOM if name not in read]
        if missing:
            raise SizeError(f"the opdev log at {pair} holds no {missing[0]}")
        found[pair] = read
    return found


def headroom(rest, plan, window, vdd):
    """Least VDS - vdsat in V of one device at one corner's rest point, its VDS moved to both edges
    of the window where it follows amp."""
    name, swing = plan["name"], plan["swing"]
    vds, vdsat, amp = rest[f"vds_{name}_mv"] / 1e3, rest[f"vdsat_{name}_mv"] / 1e3, rest["amp_v"]
    points = [vds]
    if swing == "amp":
        points += [vds + edge - amp for edge in window]
    elif swing == "vdd - amp":
        points += [vds + amp - edge for edge in window]
    return min(points) - vdsat


def lost_margins(margins, plan):
    """(device, corner, margin) of each device-corner under the device's margin, the least first."""
    return sorted(((name, pair, value) for (name, pair), value in margins.items() if value < plan[name]["margin"]),
                  key=lambda item: item[2])


def solved_margins(logs, spec):
    return {(row["name"], pair): headroom(rest, row, spec["window"], spec["vdd"])
            for pair, rest in logs.items() for row in spec["signal"]}


def simulate_corners(root, spec, config="signoff/csa.toml"):
    pairs = [kit.pair_name(corner, int(temp)) for corner in spec["corners"] for temp in spec["temps"]]
    out = Path(root) / "build/size/corners"
    signoff_sim(root, [config, "opdev", "--corner", ",".join(pairs), "--samples", "0", "--schematic",
                       "--out", str(out), "-j", "2"], 1800, "the corners")
    return corner_logs(out / "spec", pairs)


def proof_rows(chosen, figures, measured, terms):
    rows = []
    for name in ("min", "mni", "mci", "mcn", "m2a", "m2b", "m2d", "m2p"):
        key = f"opdev.gm_{name}"
        if key not in measured:
            raise SizeError(f"the opdev bench printed no gm_{name}")
        rows.append((f"gm {name} (uS)", chosen[name].gm * 1e6, measured[key] * chosen[name].fingers * 1e6))
    for label, ours, theirs in (("open-loop gain at 10 Hz (dB)", "dc_gain_db", "ac.dc_gain_db"),
                                ("pm (deg)", "pm_deg", "loop.pm_deg"),
                                ("loop-gain plateau (dB)", "plateau_db", "loop.plateau_db"),
                                ("crossover (MHz)", "crossover_hz", "loop.crossover_hz"),
                                ("idd (uA)", "idd_ua", "op.idd_ua")):
        if theirs not in measured:
            raise SizeError(f"the benches printed no {theirs}")
        scale = 1e-6 if label.startswith("crossover") else 1
        rows.append((label, figures[ours] * scale, measured[theirs] * scale))
    groups = figures["enc_groups"]
    for name, entry in groups.items():
        if name in ("reset", "servo"):
            continue
        if name in terms:
            rows.append((f"ENC {name} (e-)", entry["total"], terms[name]["total"]))
    shot = math.hypot(groups.get("reset", {"total": 0})["total"], groups.get("servo", {"total": 0})["total"])
    if "noise.enc_shot_added_e" not in measured:
        raise SizeError("the noise bench printed no enc_shot_added_e")
    rows.append(("ENC reset and servo at full shot (e-)", shot, measured["noise.enc_shot_added_e"]))
    rows.append(("ENC total (e-)", figures["enc"], measured["noise.enc_full_shot_e"]))
    return rows


def in_place(spec, sizer, chosen):
    """Proof 1 simulates the committed netlist, so it must be the one built from this sizing."""
    text = json.dumps(sizer.written(chosen), indent=1) + "\n"
    if Path(spec["record"]).read_text() != text:
        raise SizeError(f"proof 1 needs the sized record in {spec['record']}: size without --dry-run first")
    netlist = Path(spec["record"]).with_suffix(".spice")
    try:
        lines = netlist.read_text().splitlines()
    except FileNotFoundError:
        raise SizeError(f"{netlist} is missing: run make views") from None
    for name, point in chosen.items():
        count = sum(1 for line in lines if line.lower().startswith(f"x{name}_"))
        if count != point.fingers:
            raise SizeError(f"{netlist} holds {count} fingers of {name}, the sizing {point.fingers}: run make views")


# REPORT

def report(spec, limits, currents, chosen, margins, figures, sizer, splits):
    split = spec["split"]
    lines = [f"csa sized from {spec['record']} with the tables at tt 27 C", "",
             f"Current split: idd budget {split['idd_budget'] * 1e6:g} uA at tt 27 C, pm target "
             f"{split['pm_target']:g} deg, crossover at most {split['crossover_max'] / 1e6:g} MHz; each sink of the second stage with the inputs as first searched, "
             f"{split['resistor']} cut to spend the rest on the first stage.", "",
             f"| {split['sink']} fingers | second stage (uA) | first stage (uA) | {split['resistor']} (um) | "
             "pm (deg) | crossover (MHz) | ENC (e-) | kept |", "|---|---|---|---|---|---|---|---|"]
    for row in splits:
        stage2 = row.currents["second stage tail"]
        lines.append(f"| {row.sink} | {stage2 * 1e6:.3f} | {row.currents['pfet input'] * 1e6:.3f} | "
                     f"{row.resistor:g} | {row.figures['pm_deg']:.1f} | {row.figures['crossover_hz'] / 1e6:.2f} | "
                     f"{row.enc:.2f} | "
                     f"{'yes' if row.ok else 'no'} |")
    searched = sizer.searched()
    lines += ["", f"Chosen: {sizer.device(split['sink'])['fingers']} fingers of {split['sink']}, "
              f"{split['resistor']} {sizer.device(split['resistor'])['l']:g} um. Searched for gm/ID "
              f"(step {split['gm_id_step']:g} 1/V) and L: "
              + ", ".join(f"{name} gm/ID {sizer.plan[name]['gm_ids'][0]:g} to {sizer.plan[name]['gm_ids'][-1]:g}, "
                          f"L {' or '.join(f'{l:g}' for l in sizer.plan[name]['ls'])}" for name in searched)
              + f" ({len(sizer.trials)} designs predicted); the least ENC, and among designs within "
              f"{split['enc_tolerance'] * 100:g} % of it the least gate area. The others keep the "
              "specification's gm/ID and L.", "",
              "| branch | current (uA) |", "|---|---|"]
    for name in ("pfet input", "nfet input", "servo reference", "second stage tail", "second stage input",
                 "second stage output",
                 "follower", "bias branches"):
        lines.append(f"| {name} | {currents[name] * 1e6:.3f} |")
    lines += ["", "| device | L (um) | fingers | gm/ID (1/V) | gm (uS) | VGS (V) | least margin (mV) |",
              "|---|---|---|---|---|---|---|"]
    for name in SIGNAL + ("m2d",):
        point = chosen[name]
        least = min((value, pair) for (device, pair), value in margins.items() if device == name) if name in SIGNAL else None
        margin = f"{least[0] * 1e3:.0f} at {least[1]}" if least else "-"
        l = spec_l(sizer, name)
        lines.append(f"| {name} | {l:g} | {point.fingers} | {point.gm_id:.1f} | {point.gm * 1e6:.3g} | "
                     f"{point.vgs:.3f} | {margin} |")
    kept = [device["name"] for device in record_devices(spec) if device["name"] not in chosen
            and device["name"] != split["sink"]
            and device.get("type") in ("pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8", "nfet_01v8")]
    lines += ["", f"Kept as drawn in the record ({len(kept)} transistors, with every capacitor and every resistor "
              f"but {split['resistor']}): " + ", ".join(kept)]
    enc_limit = limits["noise.enc_e"]["max"]
    lines += ["", "| prediction | value | limit |", "|---|---|---|",
              f"| input Gm (uS) | {figures['gm_total'] * 1e6:.1f} | |",
              f"| input capacitance (fF) | {figures['input_capacitance'] * 1e15:.0f} | |",
              f"| first-stage output resistance (MOhm) | {figures['r_x'] / 1e6:.2f} | |",
              f"| second-stage gain | {figures['stage2_gain']:.1f} | |",
              f"| open-loop gain at 10 Hz (dB) | {figures['dc_gain_db']:.1f} | "
              f"at least {limits['ac.dc_gain_db'].get('min', '-')} |",
              f"| loop-gain plateau (dB) | {figures['plateau_db']:.1f} | |",
              f"| crossover (MHz) | {figures['crossover_hz'] / 1e6:.2f} | at most {split['crossover_max'] / 1e6:g}, the split's bound |",
              f"| pm (deg) | {figures['pm_deg']:.1f} | at least {limits['loop.pm_deg'].get('min', '-')} |",
              f"| rise, 10 to 90 % (ns) | {figures['rise_ns']:.0f} | |",
              f"| idd (uA) | {figures['idd_ua']:.2f} | at most {limits['op.idd_ua'].get('max', '-')} |",
              f"| ENC, reset and servo at full shot (e-) | {figures['enc']:.1f} | target {spec['enc_target']:g}, "
              f"at most {enc_limit} |"]
    lines += ["", "| ENC group | series white | series 1/f | parallel | total |", "|---|---|---|---|---|"]
    for name, entry in figures["enc_groups"].items():
        lines.append(f"| {name} | " + " | ".join(f"{entry[key]:.1f}" for key in noise.PARTS + ("total",)) + " |")
    return "\n".join(lines)


def corner_report(spec, planned, solved):
    pairs = sorted({pair for _, pair in solved})
    lines = ["", "Least VDS - vdsat (mV) at the bias point ngspice solves at each corner (opdev bench, schematic), "
             "and in brackets the tables' figure at the VDS plan", "",
             "| device | " + " | ".join(pairs) + " |", "|---|" + "---|" * len(pairs)]
    for row in spec["signal"]:
        name = row["name"]
        lines.append(f"| {name} | " + " | ".join(f"{solved[(name, pair)] * 1e3:.0f} ({planned[(name, pair)] * 1e3:.0f})"
                                                 for pair in pairs) + " |")
    return "\n".join(lines)


def record_devices(spec):
    return read_record(spec["record"])[0]["devices"]


def spec_l(sizer, name):
    if name in sizer.plan:
        return sizer.plan[name]["l"]
    return sizer.device(name)["l"]


def main(argv=None):
    parser = common.parser("csa", "specs/pixel_csa.toml")
    parser.add_argument("--proof", action="store_true",
                        help="proof 1: each prediction beside ngspice's figure for the written design at tt_27")
    parser.add_argument("--corners", action="store_true",
                        help="the margins again at the bias point ngspice solves at each corner, on the written design")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        limits = read_limits(spec["limits"])
        record, devices = read_record(spec["record"])
        sizer = Sizer(spec, limits, record, devices, args.lut)
        sizer.check_drawable()
        sizer.check_swing()
        trial, splits = sizer.choose()
        currents, chosen = trial.currents, trial.chosen
        margins = sizer.margins(chosen)
        lost = lost_margins(margins, sizer.plan)
        if lost:
            name, pair, value = min(lost, key=lambda item: item[2])
            raise SizeError(f"{name} keeps {value * 1e3:.0f} mV of VDS over vdsat at {pair}, under its "
                            f"{sizer.plan[name]['margin'] * 1e3:.0f} mV ({len(lost)} device-corners short)")
        figures = sizer.predict(currents, chosen)
        if figures["enc"] > spec["enc_target"]:
            raise Refusal(f"no design reaches the ENC target: the best gives {figures['enc']:.1f} e- "
                          f"against {spec['enc_target']:g} e-", design(trial), sizer.noise_bounds(trial))
        print(report(spec, limits, currents, chosen, margins, figures, sizer, splits))
        if not args.dry_run:
            out = Path(args.out or spec["record"])
            common.write_record(out, sizer.written(chosen))
            print(f"\nwrote {out}; make views builds its netlist, bench conditions and layout")
        if args.proof:
            in_place(spec, sizer, chosen)
            measured, terms = simulated(Path.cwd())
            print("\n| proof 1 | predicted | ngspice | ratio |\n|---|---|---|---|")
            for label, ours, theirs in proof_rows(chosen, figures, measured, terms):
                print(f"| {label} | {ours:.4g} | {theirs:.4g} | {ours / theirs:.3f} |")
        if args.corners:
            in_place(spec, sizer, chosen)
            solved = solved_margins(simulate_corners(Path.cwd(), spec), spec)
            print(corner_report(spec, margins, solved))
            short = lost_margins(solved, sizer.plan)
            if short:
                name, pair, value = min(short, key=lambda item: item[2])
                raise SizeError(f"at the bias point ngspice solves, {name} keeps {value * 1e3:.0f} mV of VDS over "
                                f"vdsat at {pair}, under its {sizer.plan[name]['margin'] * 1e3:.0f} mV "
                                f"({len(short)} device-corners short)")
    except (SizeError, kit.KitError, lookup.OffGrid, lookup.TableFault, noise.NoiseError, OSError,
            netlist.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
