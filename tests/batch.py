import os
import re
import shutil
import subprocess

FIGURE = re.compile(r"^(\w+) += +(\S+)")


def run_batch(folder, name, text, include=None, init="set num_threads=1\n"):
    """Run one deck through ngspice -b in folder, with one thread; return the process and its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    if include:
        shutil.copy(include, folder / include.name)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    figures = {match[1]: match[2] for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    return done, figures
