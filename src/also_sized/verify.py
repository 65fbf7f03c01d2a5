"""also-sized verify csa: the sizer's predictions beside ngspice at every corner, the mismatch samples and
the csa datasheet."""

import argparse
import contextlib
import csv
import io
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import enc_terms, kit, lookup, netlist, noise, proof3
from .size import csa as sizing
from .size.spec import SizeError, read_record

CONFIG = "signoff/csa.toml"
RC_CONFIG = "signoff/csa_rc.toml"
RC_BENCHES = ("op", "ac", "loop", "noise")
# each row the R and C run reads, with its figure and whether its worst is the greatest
RC_ROWS = (("enc (e-)", "noise.enc_e", True), ("idd (uA)", "op.idd_ua", True),
           ("dc_gain (dB)", "ac.dc_gain_db", False), ("pm (deg)", "loop.pm_deg", False))
ROW_BENCHES = ("op", "ac", "loop", "noise", "tran", "overload")
SAMPLE_BENCHES = ("op", "ac", "loop", "noise", "tran")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
END_OF_RUN = "Note: Simulation executed from .control section"
SIGNAL = ("min", "mni", "mci", "mcn", "m2a", "m2b", "m2d", "m2p")
GROUPS = ("pfet input", "nfet input", "cascodes", "second stage", "bias and filters", "follower")
SAMPLED = (("ENC (e-)", "noise.enc_e"), ("idd (uA)", "op.idd_ua"), ("pm (deg)", "loop.pm_deg"),
           ("open-loop gain at 10 Hz (dB)", "ac.dc_gain_db"), ("INL pos (%)", "tran.inl_pos_pct"),
           ("INL neg (%)", "tran.inl_neg_pct"), ("charge gain (mV/fC)", "tran.mv_per_fc_amp"))


class VerifyError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise VerifyError(message)


def arguments(argv):
    parser = Parser(prog="also-sized verify")
    parser.add_argument("block")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"],
                        help="processes; each runs at the specification's temperatures")
    parser.add_argument("--mc", type=int, default=0, help="mismatch samples at tt_27")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--schematic", action="store_true", help="the schematic, not the extracted netlist")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--spec", default="specs/pixel_csa.toml")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="build/verify", help="folder of the runs")
    parser.add_argument("--datasheet", default="doc/csa-datasheet.md")
    parser.add_argument("--rc", action="store_true",
                        help="also the op, ac, loop and noise benches with wire resistance at tt_27 and each "
                             "row's worst corner")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    return parser.parse_args(argv)


# CHECKS

def limits_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError(f"{path} cannot be read: {error}") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise VerifyError(f"{path} lists no [[corner]]")
    return corners, data.get("spec", [])


def pairs_for(corners, processes):
    """The specification's corner names with the given processes, in its order."""
    known = []
    for entry in corners:
        if entry.get("process") not in known:
            known.append(entry.get("process"))
    for process in processes:
        if process not in known:
            raise VerifyError(f"unknown corner {process}; the specification has {', '.join(known)}")
    return [entry["name"] for entry in corners if entry["process"] in processes]


def check(args, root):
    if args.block != "csa":
        raise VerifyError(f"verify knows the csa only, not {args.block}")
    if args.mc < 0:
        raise VerifyError("--mc must not be negative")
    if args.mc and args.seed is None:
        raise VerifyError("--mc needs --seed, so that the samples can be drawn again")
    if args.jobs < 1:
        raise VerifyError("-j must be at least 1")
    if args.rc and args.schematic:
        raise VerifyError("--rc reads the extracted netlist, so it cannot go with --schematic")
    if not (root / "cells/csa.json").is_file():
        raise VerifyError("the sizing record cells/csa.json is missing")
    if not (root / args.lut / "manifest.json").is_file():
        raise VerifyError(f"no tables in {args.lut}: run make lut")


# RUNS

def finished_places(out, benches, since):
    """Corners and samples whose runs of every bench have ended, each run.log newer than since."""
    spec, places = Path(out) / "spec", set()
    for bench in benches:
        if (spec / bench).is_dir():
            places.update(path.name for path in (spec / bench).iterdir() if path.is_dir())
    done = []
    for place in places:
        logs = [spec / bench / place / "run.log" for bench in benches]
        if all(log.is_file() and log.stat().st_mtime >= since and
               log.read_text(errors="replace").rstrip().endswith(END_OF_RUN) for log in logs):
            done.append(place)
    return done


def signoff_sim(root, benches, corners, out, samples, seed, schematic, jobs, label, started, say=print,
                config=CONFIG, poll=2.0):
    """signoff sim with a progress line as each corner or sample finishes all its benches; the row lines
    as signoff printed them."""
    words = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", str(samples),
             "--out", str(out), "-j", str(jobs)]
    if seed is not None and samples:
        words += ["--seed", str(seed)]
    if schematic:
        words.append("--schematic")
    since = time.time()
    try:
        process = subprocess.Popen(words, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise VerifyError("signoff is not on PATH") from None
    lines, told = [], set()

    def tell():
        for place in sorted(set(finished_places(Path(root) / out, benches, since)) - told):
            told.add(place)
            say(f"{label}: {place} done at {time.time() - started:.0f} s")

    # signoff prints a bench only once all its corners have run, so the run folders give the progress
    reader = threading.Thread(target=lambda: lines.extend(line.rstrip("\n") for line in process.stdout))
    reader.start()
    while reader.is_alive():
        reader.join(poll)
        tell()
    if process.wait() != 0:
        raise VerifyError(f"signoff sim failed: {lines[-1] if lines else 'no output'}")
    return [line for line in lines if line.startswith("row ")]


def figures_of(folder):
    """name = value lines of a run folder's logs."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return found


def read_runs(out, benches, where):
    """bench.figure -> value for one corner or sample folder name."""
    found = {}
    for bench in benches:
        folder = Path(out) / "spec" / bench / where
        if not (folder / "run.log").is_file():
            raise VerifyError(f"{folder} holds no run.log")
        found.update({f"{bench}.{name}": value for name, value in figures_of(folder).items()})
    return found


def read_values(out):
    path = Path(out) / "spec/values.csv"
    if not path.is_file():
        raise VerifyError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise VerifyError(f"{path} has no row, where, value and unit columns")
    return rows


def sample_folders(out, bench="op"):
    folder = Path(out) / "spec" / bench
    names = [path.name for path in folder.glob("*_sample_*")] if folder.is_dir() else []
    return sorted(names, key=lambda name: int(name.rsplit("_", 1)[1]))


# PREDICTIONS

def predictions(root, args, pairs):
    spec = sizing.read_spec(root / args.spec)
    limits = sizing.read_limits(root / spec["limits"])
    record, devices = read_record(root / spec["record"])
    sizer = sizing.Sizer(spec, limits, record, devices, root / args.lut)
    trial, _ = sizer.choose()
    here = Path.cwd()
    try:
        os.chdir(root)
        sizing.in_place(spec, sizer, trial.chosen)
    finally:
        os.chdir(here)
    found = {}
    for pair in pairs:
        try:
            _, chosen, figures = sizer.at_corner(*split_pair(pair), trial.chosen)
        except lookup.OffGrid as error:
            raise VerifyError(f"{pair}: {error}") from None
        found[pair] = (chosen, figures)
    return found


def charge_gain(figures):
    """mV/fC at amp: 1/Cf times T/(1+T), T the predicted loop-gain plateau."""
    loop = 10 ** (figures["plateau_db"] / 20)
    return 1e-15 / figures["cf"] * loop / (1 + loop) * 1e3


def corner_rows(chosen, figures, measured, terms):
    """(label, predicted, ngspice) of one corner; ngspice None where its bench printed nothing."""
    rows = []
    for name in SIGNAL:
        gm = measured.get(f"opdev.gm_{name}")
        rows.append((f"gm {name} (uS)", chosen[name].gm * 1e6, None if gm is None else gm * chosen[name].fingers * 1e6))
    for label, ours, theirs, scale in (("open-loop gain at 10 Hz (dB)", "dc_gain_db", "ac.dc_gain_db", 1),
                                       ("loop-gain plateau (dB)", "plateau_db", "loop.plateau_db", 1),
                                       ("crossover (MHz)", "crossover_hz", "loop.crossover_hz", 1e-6),
                                       ("phase margin (deg)", "pm_deg", "loop.pm_deg", 1),
                                       ("idd (uA)", "idd_ua", "op.idd_ua", 1)):
        value = measured.get(theirs)
        rows.append((label, figures[ours] * scale, None if value is None else value * scale))
    for group in GROUPS:
        ours = figures["enc_groups"].get(group, {}).get("total")
        theirs = terms.get(group, {}).get("total") if terms else None
        rows.append((f"ENC {group} (e-)", ours, theirs))
    rows.append(("ENC total, full shot (e-)", figures["enc"], measured.get("noise.enc_full_shot_e")))
    rows.append(("charge gain at amp (mV/fC)", charge_gain(figures), measured.get("tran.mv_per_fc_amp")))
    return rows


def ratio(ours, theirs):
    if ours is None or theirs is None or theirs == 0:
        return None
    return ours / theirs


def statistics_of(values):
    """mean, sigma and the largest and least of the samples."""
    if not values:
        raise VerifyError("no sample printed the figure")
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return statistics.fmean(values), sigma, min(values), max(values)


# REPORT

def number(value, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g}"


def corner_table(rows):
    lines = ["| figure | predicted | ngspice | ratio |", "|---|---|---|---|"]
    for label, ours, theirs in rows:
        share = ratio(ours, theirs)
        lines.append(f"| {label} | {number(ours)} | {number(theirs)} | {'n/a' if share is None else f'{share:.3f}'} |")
    return lines


def worst_rows(limits_rows, values):
    """Every row of the specification with its worst figure, where, and the margin to its limit."""
    lines = ["| row | limit | worst | where | margin |", "|---|---|---|---|---|"]
    for row in limits_rows:
        name, unit = row["name"], row.get("unit", "")
        found = [(float(entry["value"]), entry["where"]) for entry in values if entry["row"] == name]
        low, high = row.get("min"), row.get("max")
        limit = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                                f"at most {high:g}" if high is not None else "") if part)
        if not found:
            lines.append(f"| {name} | {limit} {unit} | not run by verify | | |")
            continue
        margins = []
        for value, where in found:
            room = min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
            margins.append((room, value, where))
        room, value, where = min(margins)
        lines.append(f"| {name} | {limit} {unit} | {value:.4g} {unit} | {where} | {room:.4g} {unit} |")
    return lines


def gain_note(pairs, measured):
    """The sentence under the rows: the dc_gain rows are the 10 Hz reading, and the 1 Hz reading, below the
    servo's crossover, with its least corner."""
    missing = [pair for pair in pairs if "ac.gain_1hz_db" not in measured[pair]]
    if not pairs or missing:
        raise VerifyError(f"the ac bench printed no gain_1hz_db at {', '.join(missing) or 'any corner'}")
    least = min(pairs, key=lambda pair: measured[pair]["ac.gain_1hz_db"])
    largest = max(pairs, key=lambda pair: measured[pair]["ac.gain_1hz_db"])
    reading = f"{measured[least]['ac.gain_1hz_db']:.2f} dB at {least}"
    if largest != least:
        reading += f", the lowest, to {measured[largest]['ac.gain_1hz_db']:.2f} dB at {largest}"
    return ("The dc_gain rows, and the open-loop gain in the tables below, are the ac bench's reading at 10 Hz. "
            "Below the servo's crossover the servo removes the nfet input's share, so the gain at DC is lower "
            f"than the 10 Hz figure: at 1 Hz the ac bench reads {reading}.")


def rc_corners(pairs, measured):
    """tt_27 and the worst corner of each row that the R and C run reads."""
    found = ["tt_27"] if "tt_27" in pairs else []
    for _, key, greatest in RC_ROWS:
        have = [pair for pair in pairs if key in measured[pair]]
        if have:
            pick = (max if greatest else min)(have, key=lambda pair: measured[pair][key])
            if pick not in found:
                found.append(pick)
    return found


def rc_table(corners, measured, wired):
    lines = ["| row | corner | C only | R and C | change |", "|---|---|---|---|---|"]
    for label, key, _ in RC_ROWS:
        for pair in corners:
            before, after = measured[pair].get(key), wired[pair].get(key)
            if before is None or after is None:
                lines.append(f"| {label} | {pair} | {number(before)} | {number(after)} | n/a |")
                continue
            change = (f"{after - before:+.2f} dB" if key.endswith("_db") else f"{after - before:+.2f} deg"
                      if key.endswith("_deg") else f"{(after / before - 1) * 100:+.2f} %")
            lines.append(f"| {label} | {pair} | {before:.4g} | {after:.4g} | {change} |")
    return lines


def proofs(root, args, out, started):
    """Proof 4 through signoff sim at tt_27 on the netlist under test, proof 3 on the schematic at tt 27 C;
    their verdict lines and whether both hold."""
    lines, failure = [], None
    try:
        signoff_sim(root, ("proof4",), ["tt_27"], out / "proof4", 0, None, args.schematic, args.jobs, "proof 4",
                    started)
    except VerifyError as error:
        failure = str(error)
    post = out / "proof4/spec/proof4/tt_27/post.log"
    said = [line for line in post.read_text().splitlines() if line.startswith("proof 4 ")] if post.is_file() else []
    lines += said or [f"proof 4: {failure or 'its post script printed no verdict'}"]
    held = bool(said) and said[0].startswith("proof 4 holds")
    try:
        verdict = proof3.run(root, out / "proof3")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            proof3.report(verdict, proof3.read_step(out / "proof3"))
        lines += [line for line in printed.getvalue().splitlines() if line.startswith("proof 3 ")]
        held = held and verdict.passed
    except (proof3.ProofError, kit.KitError, enc_terms.TermError) as error:
        lines.append(f"proof 3 error: {error}")
        held = False
    print(f"proofs done at {time.time() - started:.0f} s")
    return lines, held


# PLOTS

def needed(path):
    """A plot's data file, which a finished run must have left."""
    if not path.is_file():
        raise VerifyError(f"{path} is missing, so its plot cannot be drawn")
    return path


def plots(folder, out, samples_out, pairs, predicted, terms, worst_pm, worst_inl):
    import matplotlib
    import numpy
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder.mkdir(parents=True, exist_ok=True)
    drawn = []

    # ENC BY GROUP
    figure, axes = plot.subplots(figsize=(8, 3.2))
    bottom = [0.0] * len(pairs)
    for group in GROUPS + ("servo", "reset"):
        heights = [(terms.get(pair) or {}).get(group, {}).get("total", 0.0) ** 2 for pair in pairs]
        axes.bar(pairs, heights, bottom=bottom, label=group)
        bottom = [a + b for a, b in zip(bottom, heights)]
    axes.set_ylabel("ENC squared (e-^2)")
    axes.set_title("ENC per corner by group (ngspice, schematic)")
    axes.tick_params(axis="x", rotation=45, labelsize=7)
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(folder / "enc_groups.png", dpi=80)
    plot.close(figure)
    drawn.append("enc_groups.png")

    # INL AT THE WORST CORNER
    table = needed(Path(out) / "spec/tran" / worst_inl / "inl_table.txt")
    figure, axes = plot.subplots(figsize=(5, 3))
    for polarity in ("pos", "neg"):
        points = [line.split() for line in table.read_text().splitlines()[1:]]
        points = sorted((float(fraction), float(peak)) for kind, fraction, peak in points if kind == polarity)
        if len(points) > 2:
            fractions, peaks = [p[0] for p in points], [p[1] for p in points]
            slope, offset = numpy.polyfit(fractions, peaks, 1)
            scale = peaks[-1] - peaks[0]
            axes.plot(fractions, [(peak - slope * fraction - offset) / scale * 100
                                  for fraction, peak in zip(fractions, peaks)], marker="o", label=polarity)
    axes.set_xlabel("fraction of full scale")
    axes.set_ylabel("residual (% of full scale)")
    axes.set_title(f"INL at {worst_inl}, least-squares line as the tran bench's")
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "inl.png", dpi=80)
    plot.close(figure)
    drawn.append("inl.png")

    # LOOP GAIN AT THE LEAST MARGIN
    data = needed(Path(out) / "spec/loop" / worst_pm / "loop_gain.txt")
    columns = [line.split() for line in data.read_text().splitlines()[1:] if line.strip()]
    frequency = [float(row[0]) for row in columns]
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(5, 4))
    upper.semilogx(frequency, [float(row[1]) for row in columns])
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("|T| (dB)")
    lower.semilogx(frequency, [float(row[2]) for row in columns])
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"loop gain at {worst_pm}")
    figure.tight_layout()
    figure.savefig(folder / "loop_gain.png", dpi=80)
    plot.close(figure)
    drawn.append("loop_gain.png")

    # FULL-SCALE PULSE AT THREE CORNERS
    shown = [pair for pair in ("tt_27", "ss_m40", "ff_27") if pair in pairs] or pairs[:3]
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(5, 4))
    for pair in shown:
        data = needed(Path(out) / "spec/tran" / pair / "pulse_full_scale.txt")
        columns = [line.split() for line in data.read_text().splitlines()[1:] if line.strip()]
        moment = [float(row[0]) * 1e6 for row in columns]
        upper.plot(moment, [float(row[1]) for row in columns], label=pair)
        lower.plot(moment, [float(row[2]) for row in columns], label=pair)
    upper.set_ylabel("amp (V)")
    lower.set_ylabel("after the CR-RC (V)")
    lower.set_xlabel("time (us)")
    upper.set_title("full-scale charge")
    upper.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "pulse.png", dpi=80)
    plot.close(figure)
    drawn.append("pulse.png")

    # SAMPLE HISTOGRAMS
    if samples_out is not None:
        names = sample_folders(samples_out)
        figure, panes = plot.subplots(1, 3, figsize=(8, 2.6))
        for pane, (label, key) in zip(panes, (SAMPLED[0], SAMPLED[1], SAMPLED[2])):
            bench = key.split(".")[0]
            values = [figures_of(Path(samples_out) / "spec" / bench / name).get(key.split(".")[1]) for name in names]
            pane.hist([value for value in values if value is not None], bins=10)
            pane.set_xlabel(label)
        panes[0].set_ylabel("samples")
        figure.tight_layout()
        figure.savefig(folder / "samples.png", dpi=80)
        plot.close(figure)
        drawn.append("samples.png")
    return drawn


# DATASHEET

def commit(root):
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return (done.stdout.strip() or "unknown") + (" with local changes" if dirty else "")


def command_line(argv):
    return "also-sized verify " + " ".join(argv if argv is not None else sys.argv[2:])


def datasheet(args, root, command, origin, pairs, predicted, measured, terms, values, samples, row_lines, drawn,
              limits_rows, netlist_kind, wired=None, proof_lines=()):
    stamp = time.strftime("%Y-%m-%d")
    lines = [f"<!-- generated by `{command}` at commit {commit(root)} on {stamp}; do not edit -->",
             "# csa datasheet", "",
             f"The simulated figures below come from the runs of {origin}, on the {netlist_kind} netlist. "
             "The verdict on each row is signoff's, as `signoff sim` printed it. The predictions, "
             "`also-sized size csa`'s for the committed sizing with the tables read at each corner, and "
             "ngspice's ENC groups come from the command in the first line.", "",
             "## Pins", "", "| pin | use |", "|---|---|",
             "| in | detector and charge input |", "| test | top plate of the calibration capacitor to `in` |",
             "| amp | amplifier output, joined to `fb` by the level above |", "| fb | top plate of Cf |",
             "| out | follower output |", "| vref | rest level of `amp`, 0.6 V |",
             "| ibias | bias reference, 0.22 uA into the pin |", "| vdd, vss | 1.2 V supply |", "",
             "## Operating conditions", "",
             f"vdd 1.2 V, -40 and 27 C, processes {', '.join(args.corners)}; the detector, full scale and "
             "peaking of cells/csa.bench.spice.", "", "## Rows of the specification", ""]
    lines += worst_rows(limits_rows, values)
    lines += ["", gain_note(pairs, measured), "", "signoff's lines:", "", "```", *row_lines, "```", "",
              "## Predictions beside ngspice", "",
              "gm per device and the ENC groups are read on the schematic (the groups from ngspice's "
              "per-device noise, also_sized.enc_terms); the rest on the netlist named above.", ""]
    for pair in pairs:
        chosen, figures = predicted[pair]
        lines += [f"### {pair}", "", *corner_table(corner_rows(chosen, figures, measured[pair], terms.get(pair))), ""]
    if samples:
        count = len(samples["names"])
        lines += ["## Mismatch", "", f"{count} samples at tt_27, seed {args.seed}.", "",
                  "| figure | mean | sigma | least | largest |", "|---|---|---|---|---|"]
        for label, key in SAMPLED:
            values_of = [entry[key] for entry in samples["figures"] if key in entry]
            if values_of:
                mean, sigma, least, largest = statistics_of(values_of)
                lines.append(f"| {label} | {mean:.4g} | {sigma:.3g} | {least:.4g} | {largest:.4g} |")
        lines.append("")
    if proof_lines:
        lines += ["## Proofs 3 and 4", "",
                  "Proof 4 holds the step gain from the test capacitor against (Ctest/Cf) T/(1+T), with T the "
                  "loop bench's plateau (its peak below the crossover), within 2 % at tt_27 on the netlist "
                  "named above, Cf and Ctest with the wiring beside them. Proof 3 holds the rms "
                  "of a transient driven by trnoise sources sized from the input devices' .noise densities "
                  "against the .noise integral of the same sources, on the schematic at tt 27 C.", "", "```",
                  *proof_lines, "```", ""]
    if wired:
        corners = list(wired)
        lines += ["## Extraction with R and C", "",
                  f"The op, ac, loop and noise benches on the netlist with wire resistance ({RC_CONFIG}, "
                  "as `make pex` extracts it) at tt_27 and each row's worst corner, beside the corner run "
                  "above. The tran bench is left out, because on that netlist it takes about 21 minutes a "
                  "corner.", "", *rc_table(corners, measured, wired), ""]
    if drawn:
        lines += ["## Plots", ""]
        lines += [f"![{name}](csa-datasheet/{name})" for name in drawn]
        lines.append("")
    return "\n".join(lines)


# MAIN

def main(argv=None, root=None):
    root = Path(root or Path.cwd())
    started = time.time()
    try:
        args = arguments(argv)
        check(args, root)
        corners, limits_rows = limits_corners(root / "signoff/csa.limits.toml")
        pairs = pairs_for(corners, args.corners)
        out = root / args.out
        corner_out, device_out, sample_out = out / "corners", out / "devices", out / "samples"
        predicted = predictions(root, args, pairs)
        print(f"predictions at {len(pairs)} corners at {time.time() - started:.0f} s")
        row_lines = []
        if not args.reuse:
            row_lines += signoff_sim(root, ROW_BENCHES, pairs, corner_out, 0, None, args.schematic, args.jobs,
                                     "corners", started)
            signoff_sim(root, ("opdev",), pairs, device_out, 0, None, True, args.jobs, "devices", started)
            if args.mc:
                sampled = signoff_sim(root, SAMPLE_BENCHES, ["tt_27"], sample_out, args.mc, args.seed,
                                      args.schematic, args.jobs, "samples", started)
                row_lines += [line for line in sampled if line.split()[1].endswith("_mc,")]
        wired = None
        if args.rc:
            first = {pair: read_runs(corner_out, ROW_BENCHES, pair) for pair in pairs}
            corners = rc_corners(pairs, first)
            if not args.reuse:
                signoff_sim(root, RC_BENCHES, corners, out / "rc", 0, None, False, args.jobs, "R and C", started,
                            config=RC_CONFIG)
            wired = {pair: read_runs(out / "rc", RC_BENCHES, pair) for pair in corners}
        proof_file = out / "proofs.txt"
        if args.reuse:
            if not proof_file.is_file():
                raise VerifyError(f"{proof_file} is missing: run verify without --reuse first")
            proof_lines = proof_file.read_text().splitlines()
            held = all(" holds" in line or " PASS" in line for line in proof_lines)
        else:
            proof_lines, held = proofs(root, args, out, started)
            proof_file.write_text("".join(f"{line}\n" for line in proof_lines))
        run_file = out / "run.txt"
        if args.reuse:
            if not run_file.is_file():
                raise VerifyError(f"{run_file} is missing: run verify without --reuse first")
            origin = run_file.read_text().strip()
        else:
            origin = (f"`{command_line(argv)}` at commit {commit(root)} on {time.strftime('%Y-%m-%d')}, "
                      f"{(time.time() - started) / 60:.1f} min")
            run_file.write_text(origin + "\n")
        rows_file = out / "rows.txt"
        if args.reuse:
            if not rows_file.is_file():
                raise VerifyError(f"{rows_file} is missing: run verify without --reuse first")
            row_lines = rows_file.read_text().splitlines()
        else:
            rows_file.write_text("".join(f"{line}\n" for line in row_lines))
        measured = {}
        for pair in pairs:
            measured[pair] = read_runs(corner_out, ROW_BENCHES, pair)
            measured[pair].update(read_runs(device_out, ("opdev",), pair))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            parts = {pair: pool.submit(enc_terms.run_parts, root, *split_pair(pair)) for pair in pairs}
            terms = {pair: job.result() for pair, job in parts.items()}
        print(f"ENC terms at {len(pairs)} corners at {time.time() - started:.0f} s")
        values = read_values(corner_out)
        samples = None
        if args.mc:
            names = sample_folders(sample_out)
            if len(names) != args.mc:
                raise VerifyError(f"{len(names)} of {args.mc} samples ran")
            samples = {"names": names, "figures": [read_runs(sample_out, SAMPLE_BENCHES, name) for name in names]}
            values += read_values(sample_out)
        for pair in pairs:
            chosen, figures = predicted[pair]
            print(f"\n{pair}")
            print("\n".join(corner_table(corner_rows(chosen, figures, measured[pair], terms[pair]))))
        if samples:
            print(f"\nmismatch, {len(samples['names'])} samples at tt_27")
            for label, key in SAMPLED:
                found = [entry[key] for entry in samples["figures"] if key in entry]
                if found:
                    mean, sigma, least, largest = statistics_of(found)
                    print(f"{label}: mean {mean:.4g}, sigma {sigma:.3g}, least {least:.4g}, largest {largest:.4g}")
        print("\n" + "\n".join(row_lines))
        print("\n" + "\n".join(proof_lines))
        worst_pm = min(pairs, key=lambda pair: measured[pair].get("loop.pm_deg", math.inf))
        worst_inl = max(pairs, key=lambda pair: max(measured[pair].get("tran.inl_pos_pct", 0.0),
                                                    measured[pair].get("tran.inl_neg_pct", 0.0)))
        sheet = root / args.datasheet
        staging = sheet.parent / (sheet.stem + ".new")
        shutil.rmtree(staging, ignore_errors=True)
        drawn = plots(staging, corner_out, sample_out if args.mc else None, pairs, predicted, terms, worst_pm, worst_inl)
        text = datasheet(args, root, command_line(argv), origin, pairs, predicted, measured, terms, values, samples,
                         row_lines, drawn, limits_rows, "schematic" if args.schematic else "extracted", wired,
                         proof_lines)
        (staging / "datasheet.md").write_text(text + "\n")
        figures_folder = sheet.parent / sheet.stem
        shutil.rmtree(figures_folder, ignore_errors=True)
        for name in drawn:
            figures_folder.mkdir(parents=True, exist_ok=True)
            os.replace(staging / name, figures_folder / name)
        os.replace(staging / "datasheet.md", sheet)
        shutil.rmtree(staging, ignore_errors=True)
        print(f"\nwrote {args.datasheet} and {len(drawn)} plots at {time.time() - started:.0f} s")
        if not held:
            print("error: a proof does not hold (see above)", file=sys.stderr)
            return 1
    except (VerifyError, SizeError, kit.KitError, lookup.OffGrid, lookup.TableFault, noise.NoiseError,
            enc_terms.TermError, netlist.SizingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def split_pair(pair):
    corner, temp = pair.split("_")
    return corner, (-int(temp[1:]) if temp.startswith("m") else int(temp))


if __name__ == "__main__":
    sys.exit(main())
