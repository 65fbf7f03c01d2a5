import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import enc_terms, kit

CORNER = "tt"
TEMP = 27
VDD = 1.2
GROUPS = ("min", "mni")
STEP = 50e-9      # s, trnoise sample step, a twentieth of the 1 us peaking
SETTLE = 20e-6    # s, run before the record starts
RECORD = 500e-6   # s
SIGMAS = 3
FEWEST_SAMPLES = 20   # where the bound has opened to 47 %
DECK = "benches/csa/proof3.sp"
OUTPUTS = ("proof3_sources.inc", "proof3_setup.txt", "proof3_densities.txt", "proof3_transfer_min.txt",
           "proof3_transfer_mni.txt", "proof3_record.txt")


class ProofError(RuntimeError):
    """A one-line fault in a run or in its files."""


@dataclass(frozen=True)
class Source:
    """A stand-in's drain noise: white in A^2/Hz, and flicker in A^2/Hz at 1 Hz falling as f^-alpha."""
    white: float
    flicker: float
    alpha: float

    def trnoise(self, step):
        """NA and NAMP of ngspice's trnoise for this density at sample step `step`."""
        # The white part is a Gaussian sample every step, interpolated linearly, and the 1/f part is
        # Kasdin's filter on samples of deviation NAMP. Far below 1/step their one-sided densities are
        # 2 NA^2 step and 2 NAMP^2 step / (2 pi f step)^alpha.
        na = math.sqrt(self.white / (2 * step))
        namp = math.sqrt(self.flicker * (2 * math.pi * step) ** self.alpha / (2 * step))
        return na, namp

    def scaled(self, factor):
        return Source(self.white * factor**2, self.flicker * factor**2, self.alpha)

    def density(self, frequency, step):
        """The one-sided density that trnoise draws from, up to and past 1/step."""
        # The interpolation weighs both parts by sinc^4(f step). Written with the sine on its own, the
        # 1/f part stays finite where the sine is zero, at every multiple of 1/step.
        na, namp = self.trnoise(step)
        phase = np.pi * frequency * step
        sine = np.abs(np.sin(phase))
        return 2 * step * (na**2 * sine**4 + namp**2 * sine ** (4 - self.alpha) / 2**self.alpha) / phase**4


# RUN FOLDER

def read_table(path, names):
    if not path.is_file():
        raise ProofError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise ProofError(f"{path}: the first line should name {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise ProofError(f"{path}:{number}: expected {len(names)} numbers, got {line.strip()!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ProofError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 10:
        raise ProofError(f"{path} holds {len(rows)} rows, too few")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ProofError(f"{path} holds a value that is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise ProofError(f"{path}: the {names[0]} column must rise")
    return table.T


def read_spectra(folder):
    names = ("frequency",) + tuple(f"out_{part}_{group}" for group in GROUPS for part in ("white", "flicker"))
    frequency, *columns = read_table(folder / "proof3_densities.txt", names)
    if frequency[0] <= 0 or np.any(np.array(columns) < 0):
        raise ProofError(f"{folder / 'proof3_densities.txt'} needs positive frequencies and non-negative densities")
    spectra = {}
    for index, group in enumerate(GROUPS):
        path = folder / f"proof3_transfer_{group}.txt"
        transfer_frequency, transfer = read_table(path, ("frequency", f"transfer_{group}"))
        if transfer_frequency.shape != frequency.shape or not np.allclose(transfer_frequency, frequency, rtol=1e-9):
            raise ProofError(f"{path} is not on the frequency grid of the densities")
        if np.any(transfer < 0) or not np.any(transfer > 0):
            raise ProofError(f"{path} needs a non-negative transfer that is not all zero")
        spectra[group] = (columns[2 * index], columns[2 * index + 1], transfer)
    return frequency, spectra


def read_step(folder):
    path = folder / "proof3_setup.txt"
    if not path.is_file():
        raise ProofError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "step_s":
        raise ProofError(f"{path} should read 'step_s VALUE'")
    try:
        step = float(words[1])
    except ValueError:
        raise ProofError(f"{path}: {words[1]!r} is not a number") from None
    if not (math.isfinite(step) and step > 0):
        raise ProofError(f"{path}: the step {step} must be finite and positive")
    return step


def read_record(folder):
    path = folder / "proof3_record.txt"
    time, volts = read_table(path, ("time", "v(shaped)"))
    intervals = np.diff(time)
    if not np.allclose(intervals, intervals.mean(), rtol=1e-6, atol=0):
        raise ProofError(f"{path} is not on an even time grid")
    return time, volts


# STATISTICS

def size(frequency, out_white, out_flicker, transfer):
    """The drain noise that gives a group's densities at shaped through its transfer."""
    white = np.trapezoid(out_white, frequency) / np.trapezoid(transfer, frequency)
    if not np.any(out_flicker > 0):
        return Source(white, 0.0, 1.0)

    # EXPONENT WHERE THE FLICKER COUNTS
    band = (out_flicker > 1e-3 * out_flicker.max()) & (transfer > 0)
    if band.sum() < 3:
        raise ProofError("the 1/f density at shaped has too few points to fit")
    alpha = -np.polyfit(np.log(frequency[band]), np.log(out_flicker[band] / transfer[band]), 1)[0]
    if not 0 < alpha < 2:
        raise ProofError(f"the 1/f exponent {alpha:.3g} is outside the 0 to 2 that trnoise takes")

    # AMPLITUDE OVER THE WHOLE GRID
    flicker = np.trapezoid(out_flicker, frequency) / np.trapezoid(transfer * frequency**-alpha, frequency)
    return Source(white, flicker, alpha)


def sources_of(frequency, spectra):
    return {group: size(frequency, *spectra[group]) for group in GROUPS}


def shaped_spectrum(frequency, spectra, sources, step):
    return sum(sources[group].density(frequency, step) * spectra[group][2] for group in GROUPS)


def effective_samples(frequency, spectrum, record):
    """Independent samples in a record of a noise with this spectrum, 2 T (int S)^2 / int S^2."""
    return 2 * record * np.trapezoid(spectrum, frequency) ** 2 / np.trapezoid(spectrum**2, frequency)


def bound(samples, sigmas=SIGMAS):
    """Relative bound on an rms from this many independent samples."""
    # The variance's relative standard error is sqrt(2/N), and the rms's is half that.
    return sigmas / math.sqrt(2 * samples)


@dataclass(frozen=True)
class Verdict:
    rms: float
    integral: float
    devices: float
    record: float
    samples: float
    sources: dict

    @property
    def ratio(self):
        return self.rms / self.integral

    @property
    def bound(self):
        return bound(self.samples)

    @property
    def passed(self):
        return abs(self.ratio - 1) <= self.bound


def judge(folder):
    frequency, spectra = read_spectra(folder)
    step = read_step(folder)
    time, volts = read_record(folder)
    sources = sources_of(frequency, spectra)
    spectrum = shaped_spectrum(frequency, spectra, sources, step)
    devices = sum(white + flicker for white, flicker, _ in spectra.values())

    # The integral runs over the whole grid from 10 Hz. trnoise's 1/f sequence holds no power below
    # 1/stop, but the shaper leaves only about 1e-5 of the integral there.
    integral = math.sqrt(np.trapezoid(spectrum, frequency))
    if not integral > 0:
        raise ProofError("the densities at shaped are all zero")
    record = time[-1] - time[0]
    samples = effective_samples(frequency, spectrum, record)
    if samples < FEWEST_SAMPLES:
        raise ProofError(f"the record of {record * 1e6:.3g} us holds {samples:.3g} independent samples, "
                         f"fewer than the {FEWEST_SAMPLES} needed")
    return Verdict(rms=math.sqrt(np.mean(volts**2)), integral=integral,
                   devices=math.sqrt(np.trapezoid(devices, frequency)), record=record, samples=samples, sources=sources)


def report(verdict, step):
    for group, source in verdict.sources.items():
        na, namp = source.trnoise(step)
        print(f"na_{group} = {na:.6g}")
        print(f"namp_{group} = {namp:.6g}")
        print(f"alpha_{group} = {source.alpha:.6g}")
    print(f"tran_rms_uv = {verdict.rms * 1e6:.6g}")
    print(f"noise_integral_uv = {verdict.integral * 1e6:.6g}")
    print(f"devices_integral_uv = {verdict.devices * 1e6:.6g}")
    print(f"ratio = {verdict.ratio:.6g}")
    print(f"record_us = {verdict.record * 1e6:.6g}")
    print(f"n_eff = {verdict.samples:.6g}")
    print(f"bound_pct = {verdict.bound * 100:.6g}")
    word = "PASS" if verdict.passed else "FAIL"
    print(f"proof 3 {word}: tran rms {verdict.rms * 1e6:.1f} uV over {verdict.record * 1e6:.0f} us is "
          f"{verdict.ratio:.4f} of the noise integral {verdict.integral * 1e6:.1f} uV, against 1 +- "
          f"{verdict.bound:.4f} ({SIGMAS} sigma, N_eff {verdict.samples:.0f})")


# NGSPICE

def fingers(netlist, group):
    count = len(re.findall(rf"^x{group}_\d+\s*$", netlist, flags=re.MULTILINE | re.IGNORECASE))
    if not count:
        raise ProofError(f"the netlist has no fingers of {group}")
    return count


def deck(root):
    text = (root / DECK).read_text()
    head, body = text.split("\n", 1)
    return (f"{head}\n.lib {kit.combined_lib()} {CORNER}\n.include {root / 'cells/csa.spice'}\n"
            f".include {root / 'cells/csa.bench.spice'}\n.option {enc_terms.options(root)}\n.temp {TEMP}\n"
            f".param vdd={VDD}\n{body}")


def write_sources(root, folder, sources, stop):
    netlist = (root / "cells/csa.spice").read_text()
    lines = [f".param step={STEP:g} settle={SETTLE:g} stop={stop:g}"]
    for group in GROUPS:
        na, namp = sources[group].trnoise(STEP) if sources else (0.0, 0.0)
        alpha = sources[group].alpha if sources else 1.0
        lines.append(f".param fingers_{group}={fingers(netlist, group)} na_{group}={na:.9g} "
                     f"namp_{group}={namp:.9g} alpha_{group}={alpha:.9g}")
    (folder / "proof3_sources.inc").write_text("\n".join(lines) + "\n")


def simulate(root, folder, sources=None, record=RECORD):
    """One ngspice run of the deck: the densities without sources, else the record with them."""
    write_sources(root, folder, sources, SETTLE + record if sources else 0)
    (folder / "deck.sp").write_text(deck(root))
    init = enc_terms.SPICEINIT + "".join(f"{line}\n" for line in enc_terms.init_lines(root))
    (folder / ".spiceinit").write_text(init)
    shutil.copy(root / "benches/csa/rest.inc", folder / "rest.inc")

    # ngspice 45 seeds its trnoise generator from its process id at start-up, and neither setseed nor
    # rndseed reaches it. ngspice therefore runs as the first process of a new PID namespace, so every
    # run draws the same noise.
    if not shutil.which("unshare"):
        raise ProofError("unshare is not on the path, so the noise cannot be seeded")
    command = ["unshare", "--user", "--map-root-user", "--pid", "--fork", "ngspice", "-b", "deck.sp"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.stderr.startswith("unshare:"):
        raise ProofError(f"no PID namespace for ngspice, so the noise cannot be seeded ({done.stderr.strip()})")
    errors = [line.strip() for line in done.stdout.splitlines() if line.startswith("Error")]
    if done.returncode != 0 or errors:
        raise ProofError(f"ngspice failed on {DECK}: {errors[0] if errors else done.stdout[-300:]!r}")


def run(root, folder, record=RECORD, scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    simulate(root, folder)
    frequency, spectra = read_spectra(folder)
    sources = {group: source.scaled(scale) for group, source in sources_of(frequency, spectra).items()}
    simulate(root, folder, sources, record)
    return judge(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.proof3")
    parser.add_argument("--folder", default="build/proof3", help="run folder")
    parser.add_argument("--read", action="store_true", help="judge the run already in the folder")
    parser.add_argument("--record", type=float, default=RECORD, help="record length in seconds")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on the sized trnoise amplitudes")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        verdict = judge(folder) if args.read else run(Path.cwd(), folder, args.record, args.scale)
        step = read_step(folder)
    except (ProofError, kit.KitError, enc_terms.TermError, OSError) as error:
        print(f"proof 3 error: {error}", file=sys.stderr)
        return 2
    report(verdict, step)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
