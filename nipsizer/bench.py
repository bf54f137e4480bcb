import importlib.util
from pathlib import Path

from nipsizer import NipsizerError, files, ngspice, spec


def deck(lines, header, cell, params):
    """A runnable deck from a bench's lines, the corner header and the chosen parameters."""
    # the deck's own models and cell netlist give way to the corner's and the run folder's
    body = [line for line in lines[1:] if not line.lower().startswith(".lib")
            and line.split()[:2] != [".include", f"cells/{cell}.spice"]]

    # a deck's own .param default would override an earlier one, so the chosen values go last
    ending = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    cut = ending[-1] if ending else len(body)
    title = lines[0] if lines else "* bench"
    return "\n".join([title, header.rstrip("\n"), f".include cells/{cell}.spice", *body[:cut],
                      *(f".param {name}={value}" for name, value in params.items()), *body[cut:], ""])


def simulate(bench_path, corner, folder, cell, netlists, params, wanted):
    """Figures of one bench at one corner, run in its own folder on the given cells/ files."""
    bench_path, folder = Path(bench_path), Path(folder)
    try:
        lines = files.read_text(bench_path).splitlines()
    except FileNotFoundError:
        raise NipsizerError(f"{bench_path}: no such bench") from None
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells"
    cells.mkdir(exist_ok=True)
    files.replace_together({cells / name: text for name, text in netlists.items()})
    text = deck(lines, spec.header(corner), cell, params)
    output = ngspice.run(text, folder)
    try:
        return ngspice.figures(output, wanted)
    except NipsizerError as error:
        raise NipsizerError(f"{bench_path}: {error} (log {folder / ngspice.LOG})") from None


def sat_margins():
    """The margins() of benches/sat_margin.py, the sign-off's own reader of VDS - VDsat in the op bench's log."""
    path = Path(__file__).resolve().parents[1] / "benches/sat_margin.py"
    module_spec = importlib.util.spec_from_file_location("sat_margin", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module.margins
