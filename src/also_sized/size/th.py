"""also-sized size th: the switch, hold and boost capacitors of the track-and-hold from the tables, and
its predicted Ron, pedestal, sampled noise, droop and boosted VGS."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit, lookup, netlist
from ..layout.devices import CAPM_MIN
from . import spec as common
from .spec import Refusal, SizeError

SPEC_KEYS = {"block": str, "record": str, "limits": str, "vdd": float, "inputs": list, "hold_time": float,
             "peaking": float, "kt_c": float, "pedestal_target": float, "corners": list, "temps": list}
SWITCH_KEYS = {"name": str, "l": list, "fingers": list, "lag": float, "drain_body": list, "source_drain": list}
HOLD_KEYS = {"name": str, "sides": list, "step": float}
BOOST_KEYS = {"name": str, "ratio": float, "step": float, "stress_margin": float, "parasitic_extra": float}
LIMIT_FIGURES = ("pedestal.pedestal_mv", "ron.ron_spread_pct", "stress.vmax_v", "droop.droop_mv")
SWITCH_TYPE = "nfet_01v8_lvt"
RON_VDS = 0.05  # V, the tables' first VDS step, near the ron bench's 70 mV drop
OFF_VGS = -0.6  # V, the tables' least VGS: the switch's gate at vss with its source at 0.6 V
BOLTZMANN = 1.380649e-23
MIM_MAX = 30.0  # um, the kit generator's largest side


# SPECIFICATION

def read_spec(path):
    data = common.load(path)
    top = {key: value for key, value in data.items() if key not in ("switch", "hold", "boost")}
    spec = common.typed(top, SPEC_KEYS, path)
    spec["switch"] = common.typed(data.get("switch", {}), SWITCH_KEYS, f"{path} [switch]")
    spec["hold"] = common.typed(data.get("hold", {}), HOLD_KEYS, f"{path} [hold]")
    spec["boost"] = common.typed(data.get("boost", {}), BOOST_KEYS, f"{path} [boost]")
    inputs = [common.number(value, path, "inputs") for value in spec["inputs"]]
    if len(inputs) < 2 or inputs != sorted(set(inputs)) or not 0 < inputs[0] < inputs[-1] < spec["vdd"]:
        raise SizeError(f"{path}: inputs must rise, at least two of them, between 0 and vdd")
    spec["inputs"] = inputs
    for key in ("vdd", "hold_time", "peaking", "kt_c", "pedestal_target"):
        if spec[key] <= 0:
            raise SizeError(f"{path}: {key} must be positive")
    switch = spec["switch"]
    switch["l"] = [common.number(value, f"{path} [switch]", "l") for value in switch["l"]]
    fingers = switch["fingers"]
    if (len(fingers) != 2 or not all(isinstance(n, int) and not isinstance(n, bool) for n in fingers)
            or not 1 <= fingers[0] <= fingers[1]):
        raise SizeError(f"{path} [switch]: fingers must be [least, greatest] whole fingers, at least 1")
    if not switch["l"] or not 0 < switch["lag"] < 1:
        raise SizeError(f"{path} [switch]: l must list lengths and lag lie between 0 and 1")
    switch["drain_body"] = farads_table(switch["drain_body"], f"{path} [switch]", "drain_body", 0.0, inputs[-1],
                                        exact=True)
    switch["source_drain"] = farads_table(switch["source_drain"], f"{path} [switch]", "source_drain", inputs[0],
                                          inputs[-1])
    sides = [common.number(value, f"{path} [hold]", "sides") for value in spec["hold"]["sides"]]
    if len(sides) != 2 or not CAPM_MIN / 1000 <= sides[0] <= sides[1] <= MIM_MAX:
        raise SizeError(f"{path} [hold]: sides must be [least, greatest] within {CAPM_MIN / 1000:g} to {MIM_MAX:g} um")
    spec["hold"]["sides"] = sides
    for table in ("hold", "boost"):
        if spec[table]["step"] <= 0:
            raise SizeError(f"{path} [{table}]: step must be positive")
    if spec["boost"]["ratio"] < 1 or not 0 <= spec["boost"]["stress_margin"] < 0.5 or spec["boost"]["parasitic_extra"] < 0:
        raise SizeError(f"{path} [boost]: ratio must be at least 1, stress_margin lie in 0 to 0.5 V and "
                        "parasitic_extra not be negative")
    common.corners(spec)
    return spec


def farads_table(pairs, where, key, first, last, exact=False):
    """[volts, farads] pairs whose volts rise from first (exactly first, or at or below it) to last or
    above, farads positive."""
    if len(pairs) < 2 or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
        raise SizeError(f"{where}: {key} must list [volts, farads] pairs")
    pairs = [[common.number(volts, where, key), common.number(farads, where, key)] for volts, farads in pairs]
    volts = [pair[0] for pair in pairs]
    start = volts[0] != first if exact else volts[0] > first
    if volts != sorted(set(volts)) or start or volts[-1] < last or any(farads <= 0 for _, farads in pairs):
        below = "" if exact else " or below"
        raise SizeError(f"{where}: {key} must rise from {first:g} V{below} to {last:g} V or above, with "
                        "positive farads")
    return pairs


def read_limits(path):
    return common.read_limits(path, LIMIT_FIGURES)


# PREDICTIONS

@dataclass
class Design:
    l: float
    fingers: int
    hold_side: float
    figures: dict
    ok: bool
    short: str

    @property
    def hold_area(self):
        return self.hold_side ** 2


class Sizer(common.Block):
    def __init__(self, spec, limits, record, devices, lut):
        self.spec, self.limits, self.record, self.devices, self.lut = spec, limits, record, devices, lut
        self.tables, self.kept = {}, {}
        self.switch = self.device(spec["switch"]["name"])
        if self.switch.get("type") != SWITCH_TYPE:
            raise SizeError(f"the switch {self.switch['name']} must be an {SWITCH_TYPE}, the one the sizer models")
        least, greatest = kit.legal_l(SWITCH_TYPE)
        for l in spec["switch"]["l"]:
            if not least <= l < greatest:
                raise SizeError(f"{self.switch['name']}: L {l:g} um lies outside the model bins of {SWITCH_TYPE} "
                                f"({least:g} to {greatest:g} um)")
        self.finger_w = kit.device(SWITCH_TYPE).finger_w
        self.pairs = common.corners(spec)

    def gate_net(self):
        return self.switch["g"]

    def driven_gates(self, l, fingers):
        """Cg: the gates on the boosted net while the cell tracks, at VDS 0 and VGS = vdd at tt 27 C. The
        switch counts at l and fingers; the other nfets on the net (body tie, bottom-plate switch, level
        shifter) as drawn; a pfet gate on the net is off and is left out (the tables hold its overlap
        only at L outside the CI grid)."""
        table, total = self.table(SWITCH_TYPE), 0.0
        for device in self.record["devices"]:
            if device.get("g") != self.gate_net() or device.get("type") != SWITCH_TYPE:
                continue
            length, count = (l, fingers) if device is self.switch else (device["l"], device.get("fingers", 1))
            total += table.at_vgs("cgg_w", self.spec["vdd"], length, 0.0, 0.0) * device["w"] * count
        return total

    def parasitic(self):
        """Cp: the boosted net's capacitance to fixed nodes, the overlap of each nfet whose drain is on it (the
        gate pull-down's cascode) at its off bias, plus the specification's parasitic_extra for the junctions
        and gate edges that the tables do not hold."""
        total = self.spec["boost"]["parasitic_extra"]
        for device in self.record["devices"]:
            if device.get("type") == SWITCH_TYPE and self.gate_net() in (device.get("d"), device.get("s")) \
                    and device is not self.switch:
                total += self.table(SWITCH_TYPE).at_vgs("cgd_w", 0.0, device["l"], self.spec["vdd"], 0.0) \
                    * device["w"] * device.get("fingers", 1)
        return total

    def boost(self, l, fingers):
        """(Cb in F, its side, Cg, Cp): the largest square MIM whose boosted gate keeps the switch's VGD at the
        track edge within the stress limit less the margin, with the output still at the lowest input and
        the input at the highest (review W5). It must reach ratio Cp + Cg (review W2)."""
        cg, cp, boost = self.driven_gates(l, fingers), self.parasitic(), self.spec["boost"]
        bound = self.limits["stress.vmax_v"]["max"] - boost["stress_margin"]
        side, step = CAPM_MIN / 1000, boost["step"]
        if self.stress(kit.mim_capacitance(side, side), cg, cp) > bound:
            raise SizeError(f"even the least boost capacitor puts {self.stress(kit.mim_capacitance(side, side), cg, cp):.3f} V "
                            f"on the switch at the track edge, over {bound:g} V")
        while side + step <= MIM_MAX and self.stress(kit.mim_capacitance(side + step, side + step), cg, cp) <= bound:
            side = round(side + step, 6)
        cb = kit.mim_capacitance(side, side)
        if cb < boost["ratio"] * cp + cg:
            raise SizeError(f"the boost capacitor that keeps the switch within {bound:g} V is {cb * 1e15:.0f} fF, under "
                            f"{boost['ratio']:g} Cp + Cg = {(boost['ratio'] * cp + cg) * 1e15:.0f} fF")
        return cb, side, cg, cp

    def stress(self, cb, cg, cp):
        """The switch's gate over its drain at the track edge: the gate at the highest input plus its boosted
        VGS, the drain still holding the lowest input."""
        low, high = self.spec["inputs"][0], self.spec["inputs"][-1]
        return high + self.boosted_vgs(cb, cg, cp, high) - low

    def boosted_vgs(self, cb, cg, cp, level):
        return (cb * self.spec["vdd"] - cp * level) / (cb + cg + cp)

    def ron(self, l, fingers, vgs, corner, temp):
        """Ron in ohm as the chord at the tables' first VDS step with the body on the source, as the body tie
        holds it while tracking. The tables' gds at VDS 0 gives a resistance 12 % under ngspice's chord at
        1 mV, and their fingers have no diffusion resistance."""
        table = self.table(SWITCH_TYPE, corner, temp)
        return RON_VDS / (table.at_vgs("id_w", vgs, l, RON_VDS, 0.0) * self.finger_w * fingers)

    def pedestal(self, l, fingers, vgs, level, ch, corner="tt", temp=27):
        """Held minus tracked value in V at one input: half the channel charge, half the overlap charge while
        the channel is on, the drain overlap times the gate's fall from the input plus vth to vss, and the
        drain-to-body charge as the body falls from the input to vss."""
        key = (corner, temp, l, vgs)
        if key not in self.kept:
            table = self.table(SWITCH_TYPE, corner, temp)
            overlap = table.at_vgs("cgg_w", OFF_VGS, l, 0.0, 0.0)
            points = 48
            grid = [OFF_VGS + (vgs - OFF_VGS) * index / points for index in range(points + 1)]
            values = [table.at_vgs("cgg_w", value, l, 0.0, 0.0) for value in grid]
            gate = sum((values[index] + values[index + 1]) / 2 for index in range(points)) * (vgs - OFF_VGS) / points
            self.kept[key] = (gate - overlap * (vgs - OFF_VGS), overlap, table.at_vgs("cgd_w", OFF_VGS, l, 0.0, 0.0),
                              table.at_vgs("vth", vgs, l, 0.0, 0.0))
        channel, overlap, drain_overlap, threshold = self.kept[key]
        charge = 0.5 * channel + 0.5 * overlap * (vgs - threshold) + drain_overlap * (level + threshold)
        return -(charge * self.finger_w * fingers + self.body_charge(level) * fingers) / ch

    def body_charge(self, level):
        """Charge in C of one finger's drain to body as the body falls from level to vss, from the
        specification's drain_body capacitance by the trapezoid rule."""
        pairs, charge = self.spec["switch"]["drain_body"], 0.0
        for (low, low_farads), (high, high_farads) in zip(pairs, pairs[1:]):
            if level <= low:
                break
            top = min(level, high)
            top_farads = low_farads + (high_farads - low_farads) * (top - low) / (high - low)
            charge += (low_farads + top_farads) / 2 * (top - low)
        return charge

    def leakage(self, l, fingers, corner, temp):
        """The largest channel leakage in A while holding: the gate at vss, the body at vss, the held value
        and the input at the two ends of the range."""
        table, low, high = self.table(SWITCH_TYPE, corner, temp), self.spec["inputs"][0], self.spec["inputs"][-1]
        return table.at_vgs("id_w", -low, l, high - low, low) * self.finger_w * fingers

    def moved(self, fingers, ch):
        """The held value's change in V as the input moves over the whole range after the hold edge,
        through the off switch's drain-to-source capacitance: its largest value in the specification's
        source_drain table (one finger, at the lowest input) times the move, over Ch. An upper estimate,
        as that capacitance falls steeply with the input."""
        low, high = self.spec["inputs"][0], self.spec["inputs"][-1]
        largest = max(farads for _, farads in self.spec["switch"]["source_drain"])
        return largest * fingers * (high - low) / ch

    def predict(self, l, fingers, side):
        spec = self.spec
        ch = kit.mim_capacitance(side, side)
        cb, cb_side, cg, cp = self.boost(l, fingers)
        vgs = {level: self.boosted_vgs(cb, cg, cp, level) for level in spec["inputs"]}
        corners, move = {}, self.moved(fingers, ch)
        for corner, temp in self.pairs:
            ron = {level: self.ron(l, fingers, vgs[level], corner, temp) for level in spec["inputs"]}
            pedestal = {level: self.pedestal(l, fingers, vgs[level], level, ch, corner, temp) for level in spec["inputs"]}
            leak = self.leakage(l, fingers, corner, temp)
            corners[kit.pair_name(corner, temp)] = {
                "ron": ron, "spread_pct": 100 * (max(ron.values()) - min(ron.values())) / min(ron.values()),
                "pedestal": pedestal, "pedestal_worst": max(abs(value) for value in pedestal.values()),
                "kt_c": math.sqrt(BOLTZMANN * (temp + 273.15) / ch), "lag": max(ron.values()) * ch,
                "leakage": leak, "droop_leak": leak * spec["hold_time"] / ch, "droop_move": move,
                "droop": leak * spec["hold_time"] / ch + move}
        return {"ch": ch, "cb": cb, "cb_side": cb_side, "cg": cg, "cp": cp, "vgs": vgs, "corners": corners,
                "stress": self.stress(cb, cg, cp)}

    def judge(self, figures):
        """'' where the design keeps every bound, else what it misses first."""
        spec, spread_limit = self.spec, self.limits["ron.ron_spread_pct"]["max"]
        for pair, entry in figures["corners"].items():
            if entry["pedestal_worst"] > spec["pedestal_target"]:
                return f"pedestal {entry['pedestal_worst'] * 1e3:.2f} mV at {pair}, over the target of {spec['pedestal_target'] * 1e3:g} mV"
            if entry["kt_c"] > spec["kt_c"]:
                return f"kT/C {entry['kt_c'] * 1e6:.0f} uV at {pair}, over {spec['kt_c'] * 1e6:g} uV"
            if entry["lag"] > spec["switch"]["lag"] * spec["peaking"]:
                return f"Ron Ch {entry['lag'] * 1e9:.1f} ns at {pair}, over {spec['switch']['lag']:g} of the peaking time"
            if entry["spread_pct"] > spread_limit:
                return f"Ron spread {entry['spread_pct']:.1f} % at {pair}, over {spread_limit:g} %"
            if entry["droop"] * 1e3 > self.limits["droop.droop_mv"]["max"]:
                return f"droop {entry['droop'] * 1e3:.3f} mV at {pair}, over {self.limits['droop.droop_mv']['max']:g} mV"
        return ""

    def choose(self):
        """Every L, count of fingers and side of Ch; of the designs that keep every bound, the least hold
        capacitor, then the fewest fingers, then the shortest L."""
        spec = self.spec
        least, greatest = spec["switch"]["fingers"]
        low, high = spec["hold"]["sides"]
        step = spec["hold"]["step"]
        sides = [round(low + index * step, 6) for index in range(int(math.floor((high - low) / step + 1e-9)) + 1)]
        designs = []
        for l in spec["switch"]["l"]:
            for fingers in range(least, greatest + 1):
                for side in sides:
                    figures = self.predict(l, fingers, side)
                    short = self.judge(figures)
                    designs.append(Design(l, fingers, side, figures, not short, short))
                    if not short:
                        break
        kept = [design for design in designs if design.ok]
        if not kept:
            near = min(designs, key=lambda design: max(entry["pedestal_worst"] for entry in design.figures["corners"].values()))
            raise Refusal(f"no switch and hold capacitor meets the bounds: {near.short}", summary(near),
                          "pedestal_target, kt_c, [switch] lag and l, fingers and [hold] sides")
        return min(kept, key=lambda design: (design.hold_area, design.fingers, design.l)), designs

    def written(self, design):
        record = json.loads(json.dumps(self.record))
        for device in record["devices"]:
            if device["name"] == self.switch["name"]:
                device.update(w=self.finger_w, l=design.l, fingers=design.fingers)
            if device["name"] == self.spec["hold"]["name"]:
                device.update(w=design.hold_side, l=design.hold_side)
            if device["name"] == self.spec["boost"]["name"]:
                device.update(w=design.figures["cb_side"], l=design.figures["cb_side"])
        netlist.check(record)
        return record


def summary(design):
    worst = max(design.figures["corners"].items(), key=lambda item: item[1]["pedestal_worst"])
    return (f"L {design.l:g} um, {design.fingers} fingers, Ch {design.hold_side:g} um side, pedestal "
            f"{worst[1]['pedestal_worst'] * 1e3:.2f} mV at {worst[0]}")


# REPORT

def report(spec, limits, design, designs):
    figures, corners = design.figures, design.figures["corners"]
    switch = spec["switch"]["name"]
    lines = [f"th sized from {spec['record']} with the tables ({len(designs)} designs predicted)", "",
             f"Chosen: {switch} {design.fingers} finger(s) of w {kit.device(SWITCH_TYPE).finger_w:g} l {design.l:g}, "
             f"{spec['hold']['name']} {design.hold_side:g} by {design.hold_side:g} um ({figures['ch'] * 1e12:.3f} pF), "
             f"{spec['boost']['name']} {figures['cb_side']:g} by {figures['cb_side']:g} um ({figures['cb'] * 1e15:.0f} fF; "
             f"Cg {figures['cg'] * 1e15:.2f} fF, Cp {figures['cp'] * 1e15:.2f} fF, ratio {spec['boost']['ratio']:g}); "
             f"the gate over the drain at the track edge {figures['stress']:.3f} V", "",
             "| input (V) | boosted VGS (V) | Ron at tt_27 (ohm) | pedestal at tt_27 (mV) |", "|---|---|---|---|"]
    typical = corners["tt_27"] if "tt_27" in corners else next(iter(corners.values()))
    for level in spec["inputs"]:
        lines.append(f"| {level:g} | {figures['vgs'][level]:.3f} | {typical['ron'][level]:.1f} | "
                     f"{typical['pedestal'][level] * 1e3:.3f} |")
    spread_limit, pedestal_limit = limits["ron.ron_spread_pct"]["max"], limits["pedestal.pedestal_mv"]["max"]
    lines += ["", "| corner | Ron min to max (ohm) | spread (%) | worst pedestal (mV) | kT/C (uV) | Ron Ch (ns) | "
              "leakage (fA) | droop, leakage (uV) | droop, move (uV) |", "|---|---|---|---|---|---|---|---|---|"]
    for pair, entry in corners.items():
        lines.append(f"| {pair} | {min(entry['ron'].values()):.0f} to {max(entry['ron'].values()):.0f} | "
                     f"{entry['spread_pct']:.2f} | {entry['pedestal_worst'] * 1e3:.3f} | {entry['kt_c'] * 1e6:.1f} | "
                     f"{entry['lag'] * 1e9:.2f} | {entry['leakage'] * 1e15:.3g} | {entry['droop_leak'] * 1e6:.3g} | "
                     f"{entry['droop_move'] * 1e6:.3g} |")
    lines += ["", f"Limits: Ron spread at most {spread_limit:g} %, pedestal at most {pedestal_limit:g} mV (the "
              f"sizer's target {spec['pedestal_target'] * 1e3:g} mV), kT/C at most {spec['kt_c'] * 1e6:g} uV, Ron Ch "
              f"at most {spec['switch']['lag']:g} of {spec['peaking'] * 1e6:g} us, droop at most "
              f"{limits['droop.droop_mv']['max']:g} mV. The droop is the channel's leakage over the hold time plus "
              "the input's move over the whole range through the off switch's drain-to-source capacitance, an "
              "upper estimate; the junctions' leakage is left to the droop bench."]
    return "\n".join(lines)


def main(argv=None):
    args = common.parser("th", "specs/peak_th.toml").parse_args(argv)
    try:
        spec = read_spec(args.spec)
        limits = read_limits(spec["limits"])
        record, devices = common.read_record(spec["record"])
        sizer = Sizer(spec, limits, record, devices, args.lut)
        design, designs = sizer.choose()
        print(report(spec, limits, design, designs))
        if not args.dry_run:
            out = Path(args.out or spec["record"])
            common.write_record(out, sizer.written(design))
            print(f"\nwrote {out}; make views builds its netlist")
    except (SizeError, kit.KitError, lookup.OffGrid, lookup.TableFault, OSError, netlist.SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
