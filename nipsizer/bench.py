from pathlib import Path

from nipsizer import NipsizerError, ngspice, spec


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
        lines = bench_path.read_text().splitlines()
    except FileNotFoundError:
        raise NipsizerError(f"{bench_path}: no such bench") from None
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name, text in netlists.items():
        (cells / name).write_text(text)
    text = deck(lines, spec.header(corner), cell, params)
    return ngspice.figures(ngspice.run(text, folder), wanted)
