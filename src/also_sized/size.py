"""also-sized size csa: fingers of the signal path from gm/ID targets, margins at the ten corners,
predictions, and proof 1 against ngspice."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, lookup, noise
from .layout.devices import CAPM_MIN

SPEC_KEYS = {"block": str, "record": str, "limits": str, "vdd": float, "vref": float, "ibias": float,
             "detector": float, "full_scale": float, "peaking": float, "enc_target": float,
             "window": list, "corners": list, "temps": list}
ARCHITECTURE_KEYS = {"first_stage": str, "servo_ratio_from": list, "second_stage": str, "follower": str,
                     "output_load": float, "resistor_ohm_per_um": float, "resistor_head_ohm": float,
                     "reset_tail": float, "servo_tail": float, "gate_node_extra": float,
                     "first_stage_extra": float}
SIGNAL_KEYS = {"name": str, "gm_id": float, "l": float, "vds": float, "vsb": float, "margin": float,
               "swing": str}
SWINGS = ("none", "vdd - amp", "amp")
FIXED_KEYS = {"name": str, "vds": float, "vsb": float, "transfer": str, "share": float, "source": str}
SIGNAL = ("min", "mni", "mci", "mcn", "m2n", "m2p")
MIM_MAX = 30.0  # um, the kit generator's largest side
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class SizeError(RuntimeError):
    pass


# SPECIFICATION

def _typed(table, keys, where, optional=()):
    found = {}
    for key, kind in keys.items():
        if key not in table:
            if key in optional:
                continue
            raise SizeError(f"{where}: no {key}")
        value = table[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizeError(f"{where}: {key} must be a number")
            value = float(value)
        elif not isinstance(value, kind):
            raise SizeError(f"{where}: {key} must be a {kind.__name__}")
        found[key] = value
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SizeError(f"{where}: unknown key {unknown[0]}")
    return found


def read_spec(path):
    path = Path(path)
    data = noise.load_toml(path, "specification", SizeError)
    top = {key: value for key, value in data.items() if key not in ("architecture", "signal", "fixed")}
    spec = _typed(top, SPEC_KEYS, path)
    spec["architecture"] = _typed(data.get("architecture", {}), ARCHITECTURE_KEYS, f"{path} [architecture]")
    spec["signal"] = [_typed(row, SIGNAL_KEYS, f"{path} signal {index}", optional=("swing",))
                      for index, row in enumerate(data.get("signal", []), 1)]
    for row in spec["signal"]:
        row.setdefault("swing", "none")
        if row["swing"] not in SWINGS:
            raise SizeError(f"{path} signal {row['name']}: swing must be one of {', '.join(SWINGS)}")
    spec["fixed"] = [_typed(row, FIXED_KEYS, f"{path} fixed {index}", optional=("share", "source"))
                     for index, row in enumerate(data.get("fixed", []), 1)]
    names = [row["name"] for row in spec["signal"]]
    if sorted(names) != sorted(SIGNAL):
        raise SizeError(f"{path}: the signal devices must be {', '.join(SIGNAL)}, not {', '.join(names) or 'none'}")
    for row in spec["signal"]:
        if not 1 <= row["gm_id"] <= 40 or row["vds"] <= 0 or row["margin"] < 0 or row["vsb"] < 0:
            raise SizeError(f"{path} signal {row['name']}: gm_id must lie in 1 to 40 1/V, vds be positive, "
                            "margin and vsb not negative")
    for key in ("vdd", "ibias", "detector", "full_scale", "peaking", "enc_target"):
        if spec[key] <= 0:
            raise SizeError(f"{path}: {key} must be positive")
    for corner in spec["corners"]:
        kit.corner(corner)
    for temp in spec["temps"]:
        kit.temperature(temp)
    return spec


def read_limits(path):
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except FileNotFoundError:
        raise SizeError(f"limits {path} are missing") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"limits {path} hold no [[spec]] rows ({error})") from None
    limits = {}
    for row in rows:
        if isinstance(row, dict) and "samples" not in row:
            limits[row.get("figure")] = row
    for figure in ("noise.enc_e", "op.idd_ua", "ac.dc_gain_db", "loop.pm_deg"):
        if figure not in limits:
            raise SizeError(f"limits {path} have no row of {figure}")
    return limits


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
        devices = {device["name"]: device for device in record["devices"]}
    except FileNotFoundError:
        raise SizeError(f"record {path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"record {path} cannot be read: {error}") from None
    return record, devices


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

class Sizer:
    def __init__(self, spec, limits, record, devices, lut):
        self.spec, self.limits, self.record, self.devices, self.lut = spec, limits, record, devices, lut
        self.tables = {}
        self.plan = {row["name"]: row for row in spec["signal"]}

    def table(self, device_type, corner="tt", temp=27):
        key = (device_type, corner, temp)
        if key not in self.tables:
            kit.device(device_type)
            self.tables[key] = lookup.Table.load(self.lut, device_type, corner, temp)
        return self.tables[key]

    def device(self, name):
        if name not in self.devices:
            raise SizeError(f"the record has no device {name}")
        return self.devices[name]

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
            device = self.device(name)
            return mirrored(nfet, reference, length, device["l"], self.width(name), vds)

        fixed = {row["name"]: row for row in spec["fixed"]}
        found = {"reference": spec["ibias"], "servo reference": sink("mbx", fixed["mbx"]["vds"])}
        upper, lower = (self.segments(name) for name in arch["servo_ratio_from"])
        ratio = self.resistance(upper) / self.resistance(lower)
        found["servo ratio"] = ratio
        found["nfet input"] = ratio * found["servo reference"]
        found["pfet input"] = found["nfet input"] + found["servo reference"]
        found["second stage output"] = sink("m2s", fixed["m2s"]["vds"])
        found["follower"] = sink("mfsink", fixed["mfsink"]["vds"])

        # The mirror's input follows from the output current at amp's VSD.
        pfet, m2p = self.table("pfet_01v8_lvt"), self.plan["m2p"]
        m2d = self.device("m2d")
        vsg = vgs_at(pfet, found["second stage output"] / self.width("m2p"), m2p["l"], m2p["vds"], 0.0)
        found["second stage input"] = pfet.at_vgs("id_w", vsg, m2d["l"], vsg, 0.0) * self.width("m2d")
        found["bias branches"] = spec["ibias"] * sum(self.width(n) / self.width("mbn") for n in ("mbc", "mbp"))
        found["bias branches"] += spec["ibias"] * self.width("mbcn") / self.width("mbpd")
        return found

    def size(self):
        currents = self.currents()
        drain = {"min": currents["pfet input"], "mci": currents["pfet input"], "mni": currents["nfet input"],
                 "mcn": currents["nfet input"], "m2n": currents["second stage input"],
                 "m2p": currents["second stage output"]}
        chosen = {}
        for name in SIGNAL:
            plan, device = self.plan[name], self.device(name)
            table = self.table(device["type"])
            per_um = table.at("id_w", plan["gm_id"], plan["l"], plan["vds"], plan["vsb"])
            fingers = max(1, round(drain[name] / (per_um * device["w"])))
            chosen[name] = bias(table, device["w"], fingers, drain[name], plan["l"],
                                plan["vds"], plan["vsb"])
        # The diode copies m2p's fingers, so the mirror stays 1 to 1 by area.
        m2d = self.device("m2d")
        chosen["m2d"] = bias(self.table(m2d["type"]), m2d["w"], chosen["m2p"].fingers,
                             currents["second stage input"], m2d["l"], chosen["m2p"].vgs, 0.0)
        return currents, chosen

    def drains(self, plan):
        """The device's VDS at rest and, where it swings with amp, at both edges of the window."""
        low, high = self.spec["window"]
        vdd = self.spec["vdd"]
        return [plan["vds"]] + {"none": [], "amp": [low, high], "vdd - amp": [vdd - high, vdd - low]}[plan["swing"]]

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
            if not least <= self.plan[name]["l"] < greatest:
                raise SizeError(f"{name}: L {self.plan[name]['l']:g} um lies outside the model bins of "
                                f"{device['type']} ({least:g} to {greatest:g} um)")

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
        m2n, m2d, m2p = chosen["m2n"], chosen["m2d"], chosen["m2p"]
        sink = self.table("nfet_01v8_lvt")
        m2s = self.device("m2s")
        vgs_sink = vgs_at(sink, spec["ibias"] / self.width("mbn"), self.device("mbn")["l"], 0, 0, diode=True)
        gds_sink = sink.at_vgs("gds_w", vgs_sink, m2s["l"], spec["vref"], 0.0) * self.width("m2s")
        mirror = m2p.gm / (m2d.gm + m2d.gds + m2n.gds)
        r_amp = 1 / (m2p.gds + gds_sink)
        stage2 = m2n.gm * mirror * r_amp
        gain = gm_total * r_x * stage2
        c_x = cx + m2n.cgg + arch["first_stage_extra"]
        beta = cf / c_in
        crossover = gm_total * stage2 * beta / (2 * math.pi * c_x)
        c_amp = cf + m2p.cgd + self.small_gates()
        amp_pole = 1 / (2 * math.pi * r_amp * c_amp)
        mirror_pole = (m2d.gm) / (2 * math.pi * (m2d.cgg + m2p.cgg))
        pm = 90 - math.degrees(math.atan(crossover / amp_pole) + math.atan(crossover / mirror_pole))
        idd = (currents["pfet input"] + currents["second stage input"] + currents["second stage output"]
               + currents["follower"] + currents["reference"] + currents["bias branches"])
        figures = {"gm_total": gm_total, "coupling": coupling, "input_capacitance": c_in, "r_x": r_x,
                   "stage2_gain": stage2, "dc_gain_db": 20 * math.log10(gain), "crossover_hz": crossover,
                   "plateau_db": 20 * math.log10(gain * beta),
                   "pm_deg": pm, "rise_ns": 0.35 / crossover * 1e9, "idd_ua": idd * 1e6, "cf": cf,
                   "first_stage_output": c_x, "mirror": mirror}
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
                 "m2n": {"transfer": "second stage", "via": "m2n"}, "m2d": {"transfer": "second stage", "via": "m2n"},
                 "m2p": {"transfer": "second stage", "via": "m2n", "share": 1 / figures["mirror"]}}
        for row in rows:
            for key, value in roles[row.name].items():
                setattr(row, key, value)
        fixed_current = {"mbx": currents["servo reference"], "mbxc": currents["servo reference"],
                         "m2s": currents["second stage output"], "mfol": currents["follower"],
                         "mfsink": currents["follower"]}
        for row in self.spec["fixed"]:
            keys = {key: row[key] for key in ("share", "source") if key in row}
            if row["transfer"] == "second stage":
                keys.update(via="m2n", share=1 / figures["mirror"])
            if row["transfer"] == "out":
                keys["via"] = self.spec["architecture"]["follower"]
            add(row["name"], fixed_current[row["name"]], row["vds"], row["vsb"], row["transfer"], **keys)
        for name, tail in (("msb", "servo_tail"), ("msc", "servo_tail"), ("mka", "reset_tail"), ("mkc", "reset_tail")):
            transfer = "gate" if name.startswith("ms") else "in"
            keys = {"gate_of": "mni"} if transfer == "gate" else {}
            add(name, arch[tail] / 2, 0.3, 0.0, transfer, shot=True, **keys)
        case = noise.Case(corner="tt", temp=27, peaking=self.spec["peaking"], detector=self.spec["detector"],
                          feedback=figures["cf"], test=kit.mim_capacitance(self.device("ctest")["w"],
                                                                            self.device("ctest")["l"]),
                          wiring=0.0, first_stage=figures["first_stage_output"],
                          crossover=figures["crossover_hz"], devices=rows)
        tables = noise.table_source(self.lut, "tt", 27)
        points, squares, grouped, _ = noise.estimate(case, tables)
        return noise.total(grouped), grouped

    def written(self, chosen):
        record = json.loads(json.dumps(self.record))
        for device in record["devices"]:
            if device["name"] in chosen:
                device["fingers"] = chosen[device["name"]].fingers
                if device["name"] in self.plan and device["l"] != self.plan[device["name"]]["l"]:
                    device["l"] = self.plan[device["name"]]["l"]
        return record


# PROOF 1

def simulated(root, config="signoff/csa.toml"):
    """Figures of the op, ac, loop, noise and opdev benches at tt_27 on the schematic, and ngspice's
    ENC terms."""
    benches = ["op", "ac", "loop", "noise", "opdev"]
    command = ["signoff", "sim", config, *benches, "--corner", "tt_27", "--samples", "0", "--schematic"]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise SizeError("signoff is not on PATH, so proof 1 cannot run") from None
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()
        raise SizeError(f"signoff sim failed: {last[-1] if last else 'no output'}")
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
    from . import enc_terms
    return figures, enc_terms.run_parts(Path(root), "tt", 27)


def proof_rows(chosen, figures, measured, terms):
    rows = []
    for name in ("min", "mni", "mci", "mcn", "m2n", "m2d", "m2p"):
        key = f"opdev.gm_{name}"
        if key not in measured:
            raise SizeError(f"the opdev bench printed no gm_{name}")
        rows.append((f"gm {name} (uS)", chosen[name].gm * 1e6, measured[key] * chosen[name].fingers * 1e6))
    for label, ours, theirs in (("dc gain (dB)", "dc_gain_db", "ac.dc_gain_db"), ("pm (deg)", "pm_deg", "loop.pm_deg"),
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
        count = sum(1 for line in lines if line.startswith(f"X{name}_"))
        if count != point.fingers:
            raise SizeError(f"{netlist} holds {count} fingers of {name}, the sizing {point.fingers}: run make views")


# REPORT

def report(spec, limits, currents, chosen, margins, figures):
    lines = [f"csa sized from {spec['record']} with the tables at tt 27 C", "",
             "| branch | current (uA) |", "|---|---|"]
    for name in ("pfet input", "nfet input", "servo reference", "second stage input", "second stage output",
                 "follower", "bias branches"):
        lines.append(f"| {name} | {currents[name] * 1e6:.3f} |")
    lines += ["", "| device | L (um) | fingers | gm/ID (1/V) | gm (uS) | VGS (V) | least margin (mV) |",
              "|---|---|---|---|---|---|---|"]
    for name in SIGNAL + ("m2d",):
        point = chosen[name]
        least = min((value, pair) for (device, pair), value in margins.items() if device == name) if name in SIGNAL else None
        margin = f"{least[0] * 1e3:.0f} at {least[1]}" if least else "-"
        l = spec_l(spec, name, point)
        lines.append(f"| {name} | {l:g} | {point.fingers} | {point.gm_id:.1f} | {point.gm * 1e6:.3g} | "
                     f"{point.vgs:.3f} | {margin} |")
    kept = [device["name"] for device in record_devices(spec) if device["name"] not in chosen
            and device.get("type") in ("pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8", "nfet_01v8")]
    lines += ["", f"Kept as drawn in the record ({len(kept)} transistors, with every resistor and capacitor): "
              + ", ".join(kept)]
    enc_limit = limits["noise.enc_e"]["max"]
    lines += ["", "| prediction | value | limit |", "|---|---|---|",
              f"| input Gm (uS) | {figures['gm_total'] * 1e6:.1f} | |",
              f"| input capacitance (fF) | {figures['input_capacitance'] * 1e15:.0f} | |",
              f"| first-stage output resistance (MOhm) | {figures['r_x'] / 1e6:.2f} | |",
              f"| second-stage gain | {figures['stage2_gain']:.1f} | |",
              f"| dc gain (dB) | {figures['dc_gain_db']:.1f} | at least {limits['ac.dc_gain_db'].get('min', '-')} |",
              f"| loop-gain plateau (dB) | {figures['plateau_db']:.1f} | |",
              f"| crossover (MHz) | {figures['crossover_hz'] / 1e6:.2f} | |",
              f"| pm (deg) | {figures['pm_deg']:.1f} | at least {limits['loop.pm_deg'].get('min', '-')} |",
              f"| rise, 10 to 90 % (ns) | {figures['rise_ns']:.0f} | |",
              f"| idd (uA) | {figures['idd_ua']:.2f} | at most {limits['op.idd_ua'].get('max', '-')} |",
              f"| ENC, reset and servo at full shot (e-) | {figures['enc']:.1f} | target {spec['enc_target']:g}, "
              f"at most {enc_limit} |"]
    lines += ["", "| ENC group | series white | series 1/f | parallel | total |", "|---|---|---|---|---|"]
    for name, entry in figures["enc_groups"].items():
        lines.append(f"| {name} | " + " | ".join(f"{entry[key]:.1f}" for key in noise.PARTS + ("total",)) + " |")
    return "\n".join(lines)


def record_devices(spec):
    return read_record(spec["record"])[0]["devices"]


def spec_l(spec, name, point):
    for row in spec["signal"]:
        if row["name"] == name:
            return row["l"]
    return next(device["l"] for device in record_devices(spec) if device["name"] == name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also-sized size")
    parser.add_argument("block", choices=["csa"])
    parser.add_argument("--spec", default="specs/pixel_csa.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", help="record to write; the specification's record by default")
    parser.add_argument("--dry-run", action="store_true", help="print, and write no record")
    parser.add_argument("--proof", action="store_true",
                        help="proof 1: each prediction beside ngspice's figure for the written design at tt_27")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        limits = read_limits(spec["limits"])
        record, devices = read_record(spec["record"])
        sizer = Sizer(spec, limits, record, devices, args.lut)
        sizer.check_drawable()
        currents, chosen = sizer.size()
        margins = sizer.margins(chosen)
        lost = [(name, pair, value) for (name, pair), value in margins.items() if value < sizer.plan[name]["margin"]]
        if lost:
            name, pair, value = min(lost, key=lambda item: item[2])
            raise SizeError(f"{name} keeps {value * 1e3:.0f} mV of VDS over vdsat at {pair}, under its "
                            f"{sizer.plan[name]['margin'] * 1e3:.0f} mV ({len(lost)} device-corners short)")
        figures = sizer.predict(currents, chosen)
        if figures["enc"] > spec["enc_target"]:
            raise SizeError(f"no design reaches the ENC target: the choices give {figures['enc']:.1f} e- "
                            f"against {spec['enc_target']:g} e-")
        print(report(spec, limits, currents, chosen, margins, figures))
        if not args.dry_run:
            out = Path(args.out or spec["record"])
            text = json.dumps(sizer.written(chosen), indent=1) + "\n"
            if not out.exists() or out.read_text() != text:
                out.write_text(text)
            print(f"\nwrote {out}")
        if args.proof:
            in_place(spec, sizer, chosen)
            measured, terms = simulated(Path.cwd())
            print("\n| proof 1 | predicted | ngspice | ratio |\n|---|---|---|---|")
            for label, ours, theirs in proof_rows(chosen, figures, measured, terms):
                print(f"| {label} | {ours:.4g} | {theirs:.4g} | {ours / theirs:.3f} |")
    except (SizeError, kit.KitError, lookup.OffGrid, lookup.TableFault, noise.NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
