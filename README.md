# nipsizer

nipsizer sizes, lays out and signs off analog blocks on IHP SG13G2. Its first block is the transimpedance amplifier (TIA) of the row-parallel impedance camera readout. A design point in `designs/` holds the options and device sizes of the cell. nipsizer writes the schematic netlist and the layout from it, and the sign-off command judges both against the specification in `signoff/tia.limits.toml`.

## Setup and main job

On a fresh machine with the tools below, two commands build and check everything:

    make
    make test

`make` creates the Python environment, writes the netlists, draws the layout and runs `signoff run signoff/tia.toml`. `make test` runs the unit tests. The cell is signed off only when the last line that signoff prints is `SIGNOFF PASS`. Items that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

The circuit, its layout and its results are described in `doc/tia.rst`, and the findings of the design reviews in `doc/design_review.rst`.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 or later, with venv | nipsizer and its tests |
| ngspice | simulation of the benches |
| KLayout, with its klayout Python module | layout and DRC |
| Magic | extraction |
| Netgen | LVS |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| signoff | the sign-off command installed on the machine |

The Python packages (numpy, scipy, optuna, spicelib and pytest) are installed from PyPI into `.venv`.

## Make targets

| Target | Result |
|---|---|
| `all` (default) | `venv`, `netlist`, `layout` and `signoff`, in that order |
| `venv` | `.venv` with nipsizer installed editable and pytest |
| `netlist` | `cells/tia.spice`, `cells/tia_bias.spice` and `benches/vgs.sp` from `designs/tia_hand.json`, and `signoff/parts/tia_mismatch.toml` from the corners of the limits file |
| `layout` | `build/gds/tia.gds` from `designs/tia_hand.json`, drawn by KLayout through `nipsizer layout` |
| `signoff` | `netlist` and `layout`, then `signoff run signoff/tia.toml`, which writes its reports to `build/signoff/tia/` |
| `vgs-check` | the gate-source voltage of every transistor at tt, schematic against extracted netlist, within 10 mV |
| `test` | the tests in `tests/` and `studies/` |
| `study-NAME` | the study in `studies/NAME`, which writes its results file there (not run in CI) |
| `clean` | removes the layout, simulation and sign-off outputs under `build/` |

The committed netlists, the gate-source bench and the mismatch rows must equal what `make netlist` writes, and tests check this.

## Commands

| Command | Action |
|---|---|
| `nipsizer check DESIGN` | reads a design point and prints its gate and resistor area |
| `nipsizer netlist DESIGN [-o FILE] [--bias FILE] [--vgs FILE]` | writes the cell netlist, the bench include (sources, line and load capacitance, a copy of R) and the gate-source bench |
| `nipsizer layout DESIGN [-o FILE]` | draws the layout with KLayout and the SG13_dev PCells, and refuses a cell wider than the width row allows |
| `nipsizer mismatch-rows [--limits FILE] [-o FILE]` | writes the project's mismatch rows at the corners of the limits file |
| `nipsizer vgs-check [--design DESIGN]` | runs benches/vgs.sp at tt on the schematic and on the extracted netlist through `signoff sim`, prints both, and fails when a transistor differs by more than 10 mV |
| `nipsizer sim BENCH --corner NAME [--design DESIGN] [--param NAME=VALUE]` | runs `benches/BENCH.sp` at one corner of the limits file on the schematic netlist of the design point, and prints the figures that the specification reads from that bench |

When a command refuses its input or cannot write a file, it prints a message that starts with `nipsizer: ` on stderr and exits with status 2. A message about a file names that file, on one line. Every file is written to a temporary file in its target's folder and renamed into place, and `nipsizer netlist` replaces the netlist and the bias file together or leaves both as they were.

`nipsizer sim` is meant for design work. It loads only the MOS, resistor and capacitor corner sections of the kit, while signoff loads the whole corner set, so its figures can differ slightly from the sign-off values. Each run uses one ngspice thread and leaves its deck and log in `build/sim/BENCH/CORNER/`. A bench parameter that the specification gives a single value is set from it, and one that takes several values must be chosen with `--param`.

## Continuous integration

`.ci/run` checks that ngspice, klayout, magic, netgen and signoff are on the path, creates the environment, runs the tests, writes the netlists and the layout, and then runs every sign-off configuration in `signoff/`. It runs with an empty `HOME` and no input, installs python3-venv only when `python3 -m venv` does not work, and prints the time of each step. It stops at the first failed step before sign-off. Every sign-off configuration is run even when one fails, followed by `make vgs-check`, and a run fails when it exits non-zero or its last line is anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. The script ends by printing `signoff/pending`.
