import contextlib
import io
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from batch import run_batch

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "th" / "stress.py"
sys.path.insert(0, str(SCRIPT.parent))
import stress  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
WORST = re.compile(r"^# worst: (\S+) (vgs|vgd|vds|vbs) (\S+) s in (\S+)$")
STEP_S = 1e-9
POINTS = 5
PEAK = 2  # the point that carries each case's stress
PINS = {"in": 0.2, "clk": 0.0, "out": 0.2, "vdd": 1.2, "vss": 0.0}
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SWITCH = ("xmsw_0", ("out", "g", "in", "bw"), NFET_LVT)


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "th.limits.toml").read_text())["spec"]
    (bound,) = [row["max"] for row in rows if row["figure"] == "stress.vmax_v"]
    return bound


# Netlists
# A device is (instance, (d, g, s, b), model); each layout writes th around them.

def hdl21_card(name, nets, model):
    return (f"{name}\n+ {' '.join(nets)} \n+ {model}\n+ w='1' l='0.15' nf='1' ad='0.29' As='0.29' "
            f"pd='2.58' ps='2.58' mult='1' m='1' \n\n")


def one_line_card(name, nets, model):
    return f"{name} {' '.join(nets)} {model} w=1 l=0.15 nf=1 m=1\n"


def m_card(name, nets, model):
    return f"M{name[1:]} {' '.join(nets)} {model} L=0.15 W=1\n"


LAYOUTS = {
    "hdl21": (".SUBCKT th\n+ in clk out vdd vss \n* No parameters\n\n", hdl21_card, ".ENDS\n"),
    "one_line": (".subckt th in clk out vdd vss\n", one_line_card, ".ends th\n"),
    "m_card": (".subckt th in clk out vdd vss\n", m_card, ".ends\n"),
    "upper": (".SUBCKT TH IN CLK OUT VDD VSS\n", lambda *card: one_line_card(*card).upper(), ".ENDS TH\n"),
}


def reported(layout, name):
    return {"m_card": "M" + name[1:], "upper": name.upper()}.get(layout, name)


def netlist(folder, devices, layout="hdl21", extra=""):
    header, card, ends = LAYOUTS[layout]
    body = "".join(card(*device) for device in devices)
    (folder / "cells.spice").write_text(f"* th for the stress cases\n{header}{body}{extra}{ends}")


# Rawfiles
# nodes maps a node to its voltage, constant or one value per point; the pins come at PINS unless given.

def pulse(peak, base=0.0, at=PEAK):
    return [peak if index == at else base for index in range(POINTS)]


def rawfile(folder, name, nodes, points=POINTS, bare=False, without=()):
    nodes = {node: value for node, value in {**PINS, **nodes}.items() if node not in without}
    columns = [[value] * points if isinstance(value, float | int) else value for value in nodes.values()]
    names = [node if bare else f"v({node})" for node in nodes]
    lines = ["Title: * stress case", "Date: Thu Dec 24 12:00:00  2026", "Command: ngspice-45",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {points}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names, 1)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * STEP_S:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns]
        lines.append("")
    (folder / f"stress_{name}.raw").write_text("\n".join(lines) + "\n")


def run(folder, how="call"):
    """In this process with the folder as argument, as signoff runs it (project root, SIGNOFF_DIR),
    or by hand in the run folder."""
    if how == "call":
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as err:
            code = stress.main([str(folder)])
        done = subprocess.CompletedProcess([], code, out.getvalue(), err.getvalue())
    else:
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if how == "signoff":
            environment["SIGNOFF_DIR"] = str(folder)
        done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT if how == "signoff" else folder,
                              env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    worst = [match.groups() for match in map(WORST.match, done.stdout.splitlines()) if match]
    return done, figures, worst[0] if worst else None


def failed(done, figures, *words):
    assert done.returncode != 0
    assert figures == {}
    for word in words:
        assert word in done.stderr


# Figure

@pytest.mark.parametrize("layout", LAYOUTS)
@pytest.mark.parametrize("peak", [1.94, 1.96])
def test_figure_either_side_of_the_limit(tmp_path, layout, peak):
    netlist(tmp_path, [SWITCH], layout)
    rawfile(tmp_path, "in02", {"xdut.g": pulse(0.2 + peak, 0.2), "xdut.bw": 0.0})
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures.keys() == {"vmax_v"}
    assert figures["vmax_v"] == pytest.approx(peak, abs=1e-3)
    assert (figures["vmax_v"] <= limit()) == (peak < 1.95)
    # vgs and vgd are equal here, and the first quantity is named
    assert worst[:2] == (reported(layout, "xmsw_0"), "vgs")
    assert float(worst[2]) == pytest.approx(PEAK * STEP_S)
    assert worst[3] == "stress_in02.raw"


@pytest.mark.parametrize("swapped", [False, True], ids=["xma_first", "xmb_first"])
@pytest.mark.parametrize("peaks", [(1.5, 1.7), (1.7, 1.5)], ids=["xmb_larger", "xma_larger"])
def test_larger_of_two_devices_in_either_order(tmp_path, peaks, swapped):
    devices = [("xma", ("out", "ga", "in", "vss"), NFET), ("xmb", ("vdd", "gb", "vdd", "vdd"), PFET)]
    netlist(tmp_path, devices[::-1] if swapped else devices, "one_line")
    first, second = peaks
    rawfile(tmp_path, "in02", {"xdut.ga": pulse(0.2 + first, 0.2, at=1), "xdut.gb": pulse(1.2 - second, 1.2, at=3)})
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(max(peaks), abs=1e-6)
    assert worst[:2] == (("xma", "vgs") if first > second else ("xmb", "vgs"))
    assert float(worst[2]) == pytest.approx((1 if first > second else 3) * STEP_S)


# Each case is (model, d, g, s, b at the peak, the quantity named, the figure)
QUANTITIES = {
    "nfet_vgs": (NFET, 1.0, 1.8, 0.0, 0.0, "vgs", 1.8),
    "nfet_vgd": (NFET_LVT, 0.0, 1.8, 1.0, 1.0, "vgd", 1.8),
    "nfet_vds": (NFET, 1.8, 0.9, 0.0, 0.0, "vds", 1.8),
    "nfet_reverse_vbs": (NFET_LVT, 1.0, 1.0, 1.0, -0.9, "vbs", 1.9),
    "pfet_vgs": (PFET_LVT, 0.8, 0.0, 1.8, 1.8, "vgs", 1.8),
    "pfet_reverse_vbs": (PFET_HVT, 0.0, 0.0, 0.0, 1.9, "vbs", 1.9),
    # Forward body bias counts for nothing, so vgs and vds (equal, vgs named) are the worst
    "nfet_forward_vbs": (NFET, 0.5, 0.5, 0.0, 1.9, "vgs", 0.5),
    "pfet_forward_vbs": (PFET, 1.4, 1.4, 1.9, 0.0, "vgs", 0.5),
    # 1.9 V from drain to body counts for nothing, so vds is the worst at 1.4 V
    "nfet_drain_body": (NFET_LVT, 1.9, 0.6, 0.5, 0.0, "vds", 1.4),
    "pfet_drain_body": (PFET_HVT, 0.0, 1.3, 1.4, 1.9, "vds", 1.4),
}


@pytest.mark.parametrize("layout", ["hdl21", "m_card"])
@pytest.mark.parametrize("case", QUANTITIES)
def test_each_quantity_can_be_the_worst(tmp_path, case, layout):
    model, *volts, quantity, figure = QUANTITIES[case]
    nets = ("nd", "ng", "ns", "nb")
    netlist(tmp_path, [("xmdev", nets, model)], layout)
    rawfile(tmp_path, "in10", {f"xdut.{net}": pulse(value) for net, value in zip(nets, volts)})
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(figure, abs=1e-6)
    assert worst == (reported(layout, "xmdev"), quantity, worst[2], "stress_in10.raw")
    assert float(worst[2]) == pytest.approx(PEAK * STEP_S)


def test_other_devices_are_skipped(tmp_path):
    # 3.3 V on devices of other voltage classes, and on a capacitor and a resistor
    others = [(f"xmo{index}", ("nh", "gh", "0", "0"), model) for index, model in enumerate([
        "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_05v0_nvt", "sky130_fd_pr__pfet_g5v0d10v5",
        "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__esd_nfet_g5v0d10v5"])]
    extra = "xc0 gh 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nxr0 gh nh 0 sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
    netlist(tmp_path, others[:3] + [SWITCH] + others[3:], "one_line", extra)
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.4, 0.2), "xdut.bw": 0.0, "xdut.gh": pulse(3.3), "xdut.nh": 0.0})
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(1.2, abs=1e-6)
    assert worst[:2] == ("xmsw_0", "vgs")


def test_ground_nets_need_no_vector(tmp_path):
    netlist(tmp_path, [("xmg", ("out", "g", "gnd", "0"), NFET)], "one_line")
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.5, 0.2)})
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(1.5, abs=1e-6)
    assert worst[:2] == ("xmg", "vgs")


def test_nested_subcircuit_and_bare_vector_names(tmp_path):
    # A pfet one level down, on nets that ngspice names xdut.xboot.NET
    boot = ".subckt boot top bottom\nxmb mid top bottom top sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n"
    netlist(tmp_path, [SWITCH], "one_line", "xboot g bw boot\n")
    text = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(boot + text)
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.0, 0.2), "xdut.bw": 0.0, "xdut.xboot.mid": pulse(-0.9)}, bare=True)
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(1.9, abs=1e-6)
    assert worst[:2] == ("xboot.xmb", "vgd")


def test_worst_of_several_rawfiles(tmp_path):
    netlist(tmp_path, [SWITCH])
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.9, 0.2), "xdut.bw": 0.0})
    rawfile(tmp_path, "in10", {"in": 1.0, "out": 1.0, "xdut.g": pulse(2.95, 1.0, at=4), "xdut.bw": 0.0})
    rawfile(tmp_path, "edges", {"xdut.g": pulse(1.5, 0.2), "xdut.bw": 0.0})
    done, figures, worst = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vmax_v"] == pytest.approx(1.95, abs=1e-6)
    assert worst == ("xmsw_0", "vgs", worst[2], "stress_in10.raw")
    assert float(worst[2]) == pytest.approx(4 * STEP_S)


# Failures

@pytest.mark.parametrize("missing", ["xdut.bw", "in"])
def test_missing_net_fails(tmp_path, missing):
    netlist(tmp_path, [SWITCH])
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.0, 0.2), "xdut.bw": 0.0}, without=[missing])
    done, figures, _ = run(tmp_path)
    failed(done, figures, "xmsw_0", f"v({missing})", "stress_in02.raw")


def test_missing_cells_spice_fails(tmp_path):
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.0, 0.2), "xdut.bw": 0.0})
    done, figures, _ = run(tmp_path)
    failed(done, figures, "cells.spice is missing")


def test_unreadable_cells_spice_fails(tmp_path):
    (tmp_path / "cells.spice").write_bytes(b".subckt th in clk out vdd vss\n\xff\xfe\x00\x81\n.ends\n")
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.0, 0.2), "xdut.bw": 0.0})
    done, figures, _ = run(tmp_path)
    failed(done, figures, "cannot be read")


GARBLED_NETLISTS = {
    "no_subckt": ("xmsw_0 out g in bw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n", "no .subckt th (found: none)"),
    "other_name": (".subckt sw in clk out vdd vss\nxmsw_0 out g in bw sky130_fd_pr__nfet_01v8_lvt w=1\n.ends\n",
                   "no .subckt th (found: sw)"),
    "no_ends": (".subckt th in clk out vdd vss\nxmsw_0 out g in bw sky130_fd_pr__nfet_01v8_lvt w=1\n",
                "has no .ends"),
    "no_device": (".subckt th in clk out vdd vss\nr1 in out 1k\n.ends\n", "no 1.8 V device"),
    "only_3v3": (".subckt th in clk out vdd vss\nxm1 out g in bw sky130_fd_pr__nfet_03v3_nvt w=1\n.ends\n",
                 "no 1.8 V device"),
    "ports_reordered": (".subckt th clk in out vdd vss\nxmsw_0 out g in bw sky130_fd_pr__nfet_01v8_lvt w=1\n.ends\n",
                        "ports are clk in out vdd vss"),
    "three_nets": (".subckt th in clk out vdd vss\nxmsw_0 out g in sky130_fd_pr__nfet_01v8_lvt w=1\n.ends\n",
                   "has 3 nets"),
}


@pytest.mark.parametrize("case", GARBLED_NETLISTS)
def test_garbled_netlist_fails(tmp_path, case):
    text, message = GARBLED_NETLISTS[case]
    (tmp_path / "cells.spice").write_text(text)
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.0, 0.2), "xdut.bw": 0.0})
    done, figures, _ = run(tmp_path)
    failed(done, figures, message)


def test_missing_rawfile_fails(tmp_path):
    netlist(tmp_path, [SWITCH])
    (tmp_path / "stress_in02.txt").write_text("")
    done, figures, _ = run(tmp_path)
    failed(done, figures, "no stress_*.raw")


def edit(text, point, column, word):
    """One value of a file from rawfile() replaced by word; column 0 is time."""
    lines = text.splitlines()
    width = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    at = lines.index("Values:") + 1 + point * (width + 1) + column
    lines[at] = f"\t{word}" if column else f" {point}\t{word}"
    return "\n".join(lines) + "\n"


GARBLES = {
    "junk_before_header": (lambda text: "garbage\n" + text, "is not a header line"),
    "points_not_a_number": (lambda text: text.replace("No. Points: 5", "No. Points: five"), "not a whole number"),
    "value_missing": (lambda text: "\n".join(text.splitlines()[:-2]) + "\n", "numbers after Values:"),
    "value_extra": (lambda text: text + "\t1.0\n", "numbers after Values:"),
    "not_a_number": (lambda text: edit(text, 3, 2, "1.2.3"), "1.2.3"),
    "nan": (lambda text: edit(text, 1, 4, "nan"), "not finite"),
    "index_skipped": (lambda text: text.replace("\n 3\t", "\n 4\t"), "indices"),
    "no_values": (lambda text: text[:text.index("Values:") + 8], "numbers after Values:"),
    "variables_miscounted": (lambda text: text.replace("No. Variables: 8", "No. Variables: 9"), "not variable 8"),
    "binary": (lambda text: text.replace("Values:", "Binary:"), "filetype=ascii"),
    "empty": (lambda text: "", "is empty"),
}


@pytest.mark.parametrize("case", GARBLES)
def test_garbled_rawfile_fails(tmp_path, case):
    # A sound file with a larger stress does not hide the garbled one
    garble, message = GARBLES[case]
    netlist(tmp_path, [SWITCH])
    rawfile(tmp_path, "in02", {"xdut.g": pulse(2.2, 0.2), "xdut.bw": 0.0})
    rawfile(tmp_path, "in10", {"xdut.g": pulse(1.0, 0.2), "xdut.bw": 0.0})
    path = tmp_path / "stress_in10.raw"
    path.write_text(garble(path.read_text()))
    done, figures, _ = run(tmp_path)
    failed(done, figures, "stress_in10.raw", message)


def test_rawfile_without_points_fails(tmp_path):
    netlist(tmp_path, [SWITCH])
    rawfile(tmp_path, "in02", {"xdut.g": 0.2, "xdut.bw": 0.0}, points=0)
    done, figures, _ = run(tmp_path)
    failed(done, figures, "stress_in02.raw holds no points")


# As signoff and by hand

@pytest.mark.parametrize("how", ["signoff", "by_hand"])
def test_run_folder_from_signoff_or_by_hand(tmp_path, how):
    netlist(tmp_path, [SWITCH])
    rawfile(tmp_path, "in02", {"xdut.g": pulse(1.9, 0.2), "xdut.bw": 0.0})
    done, figures, worst = run(tmp_path, how)
    assert done.returncode == 0, done.stderr
    assert figures == {"vmax_v": pytest.approx(1.7, abs=1e-6)}
    assert worst[:2] == ("xmsw_0", "vgs")


def test_fails_by_hand_outside_a_run_folder(tmp_path):
    done, figures, _ = run(tmp_path, "by_hand")
    failed(done, figures, "cells.spice is missing")


# Rawfiles from ngspice
# The simulated th holds only sources and resistors, on the nets of the devices that cells.spice
# gives stress.py, so ngspice needs no kit. g sits 1.8 V above in at 1 ns, bw at vss, the boot net
# mid at two thirds of g. At in = 1.0 V and out = 0.6 V, xmsw_0's vgd of 2.2 V is the worst.
STAND_IN = """* th stand-in for the stress cases
.subckt boot top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends
.subckt th in clk out vdd vss
vg g in pwl(0 0 1n 1.8 2n 0)
rb bw vss 1k
xboot g n boot
rn n 0 1k
.ends
vin in 0 0.2
vout out 0 0.6
vclk clk 0 1.8
vdd vdd 0 1.2
vss vss 0 0
xdut in clk out vdd vss th
.control
set filetype=ascii
tran 0.1n 3n
{first}
alter vin 1.0
tran 0.1n 3n
{second}
.endc
.end
"""
CELLS = """* th for the stress cases
.SUBCKT boot top bottom
XMB mid top bottom top sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS
.SUBCKT th
+ in clk out vdd vss
xmsw_0
+ out g in bw
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1' l='0.15' nf='1' mult='1' m='1'

xboot g n boot
.ENDS
"""
SIGNOFF_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


@pytest.mark.parametrize("writes, rawfile_name", [
    (("write stress_in02.raw", "write stress_in10.raw"), "stress_in10.raw"),
    (("", "write stress_both.raw tran1.all tran2.all"), "stress_both.raw"),
], ids=["file_per_run", "plots_in_one_file"])
def test_rawfiles_written_by_ngspice(tmp_path, writes, rawfile_name):
    done, _ = run_batch(tmp_path, "stress.sp", STAND_IN.format(first=writes[0], second=writes[1]), init=SIGNOFF_INIT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / rawfile_name).is_file()
    (tmp_path / "cells.spice").write_text(CELLS)
    done, figures, worst = run(tmp_path, "signoff")
    assert done.returncode == 0, done.stderr
    assert figures == {"vmax_v": pytest.approx(2.2, abs=1e-6)}
    assert worst == ("xmsw_0", "vgd", worst[2], rawfile_name)
    assert float(worst[2]) == pytest.approx(1e-9)


def test_net_missing_from_what_ngspice_saved_fails(tmp_path):
    deck = STAND_IN.format(first="", second="write stress_in10.raw v(in) v(out) v(xdut.g) v(xdut.xboot.mid)")
    done, _ = run_batch(tmp_path, "stress.sp", deck)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "cells.spice").write_text(CELLS)
    done, figures, _ = run(tmp_path)
    failed(done, figures, "v(xdut.bw)", "net bw", "xmsw_0")
