import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parents[2]
VENV = ROOT / ".venv-hdl21"
PATHS = ("auto", "hdl21", "jinja2")


class GenerateError(RuntimeError):
    pass


def venv_python(venv=None):
    venv = Path(os.environ.get("ALSO_SIZED_HDL21_VENV", venv or VENV))
    return venv / "bin" / "python"


def hdl21(record_path, venv=None):
    """The Hdl21 generator's netlist, or GenerateError with the reason it did not run."""
    python = venv_python(venv)
    if not python.exists():
        raise GenerateError(f"there is no venv at {python.parents[1].name} (make hdl21 makes it)")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    try:
        done = subprocess.run([str(python), "-m", "also_sized.hdl21_gen", str(record_path)], capture_output=True,
                              text=True, env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GenerateError(f"the Hdl21 generator did not run: {error}") from None
    if done.returncode != 0:
        said = done.stderr.strip().splitlines()
        raise GenerateError(said[-1] if said else f"the Hdl21 generator exited {done.returncode}")
    if not done.stdout.startswith("* "):
        raise GenerateError("the Hdl21 generator wrote no netlist")
    return done.stdout


def generate(record_path, path="auto", venv=None):
    """(text, report line). A bad record fails on every path, before a path is chosen."""
    record = netlist.load(record_path)
    source = str(record_path)
    if path in ("auto", "hdl21"):
        try:
            return hdl21(record_path, venv), "written by the Hdl21 generator"
        except GenerateError as error:
            if path == "hdl21":
                raise
            reason = str(error).removeprefix("error: ")
    else:
        reason = "asked for"
    return netlist.render(record, source), f"written by the Jinja2 fallback ({reason})"


# NORMALISATION

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _value(text):
    text = text.strip("'\"")
    return f"{float(text):.6g}" if NUMBER.match(text) else text


def normalise(text):
    """The netlist as sorted lines of the subcircuit and its instances, for comparison: comments and
    blank lines dropped, continuations joined, lower case, values unquoted and written as %.6g, the
    leading X of an instance name dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise GenerateError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    header, instances, ends = None, [], 0
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if header is not None:
                raise GenerateError("more than one subcircuit")
            header = " ".join(words)
        elif words[0] == ".ends":
            ends += 1
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = sorted(f"{key}={_value(value)}" for key, value in
                            (word.split("=", 1) for word in words[1:] if "=" in word))
            instances.append(" ".join([words[0][1:], *nodes, *params]))
        else:
            raise GenerateError(f"a line the normalisation does not know: {line[:60]}")
    if header is None or ends != 1:
        raise GenerateError("the netlist holds no whole subcircuit")
    names = [instance.split()[0] for instance in instances]
    if len(set(names)) != len(names):
        raise GenerateError("an instance name repeats")
    return [header] + sorted(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.generate")
    parser.add_argument("record")
    parser.add_argument("-o", "--output")
    parser.add_argument("--path", choices=PATHS, default="auto",
                        help="auto: Hdl21 where the venv runs it, else the Jinja2 fallback")
    parser.add_argument("--bench", action="store_true",
                        help="the record's bench conditions as .param lines, in place of the netlist")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            text, said = netlist.bench_parameters(netlist.load(args.record), args.record), "written from the record"
        else:
            text, said = generate(args.record, args.path)
    except (netlist.SizingError, GenerateError) as error:
        print(f"error: {str(error).removeprefix('error: ')}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text)
        print(f"{'bench conditions' if args.bench else 'netlist'} {args.output} {said}")
    else:
        sys.stdout.write(text)
        print(f"{'bench conditions' if args.bench else 'netlist'} {said}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
