import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from nipsizer import NipsizerError
from nipsizer import files, kit

TIMEOUT_S = 1800
DECK = "run.sp"
LOG = "run.log"

ERROR_LINES = [
    re.compile(r"^\s*Error\b"),
    re.compile(r"\bERROR\b"),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(ure)?\b.*\bfailed\b", re.IGNORECASE),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def run(deck_text, folder, timeout=TIMEOUT_S):
    """Run a deck in batch mode in its own folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # one thread, because the kit's file leaves the count to ngspice and other runs share the cores
    init = "set num_threads=1\n" + kit.spiceinit().read_text()
    files.write_text(folder / ".spiceinit", init)
    files.write_text(folder / DECK, deck_text)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NipsizerError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(kit.root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", DECK], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NipsizerError(f"{folder / DECK}: ngspice did not finish within {timeout} s") from None

    files.write_text(folder / LOG, done.stdout)
    if done.returncode != 0:
        raise NipsizerError(f"{folder / DECK}: ngspice exited with {done.returncode}{_first_error(done.stdout)} "
                            f"(log {folder / LOG})")
    return done.stdout


def errors(text):
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_LINES)]


def _first_error(text):
    found = errors(text)
    return f" ({found[0]})" if found else ""


def figures(text, names):
    """{name: value} of the wanted figures, from lines 'name = number'."""
    found = errors(text)
    if found:
        raise NipsizerError(f"ngspice reported an error: {found[0]}")

    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in printed:
            raise NipsizerError(f"figure {name} was not printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise NipsizerError(f"figure {name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise NipsizerError(f"figure {name} = {printed[name]} is not a finite number")
        values[name] = value
    return values
