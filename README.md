# nipsizer

nipsizer sizes, lays out and signs off analog blocks on IHP SG13G2. Its first block is the transimpedance amplifier (TIA) of the row-parallel impedance camera readout. A design point in `designs/` holds the options and device sizes of the cell. nipsizer writes the schematic netlist and the layout from it, and the sign-off command judges both against the specification in `signoff/tia.limits.toml`.

## Setup and main job

On a fresh machine with the tools below, two commands build and check everything:

    make
    make test

`make` creates the two Python environments, writes the netlists of the searched design point `designs/tia.json`, draws its layout and runs `signoff run signoff/tia.toml`. The search that made the point runs again with `make size`, or by `make` when `designs/tia.json` is missing. `make test` runs the unit tests. The cell is signed off only when the last line that signoff prints is `SIGNOFF PASS`. Items that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

The circuit, its layout and its results are described in `doc/tia.rst`, and the findings of the design reviews in `doc/design_review.rst`.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 or later, with venv | nipsizer and its tests |
| Python 3.11 or 3.12 | the Hdl21 netlist writer, in its own environment |
| Python 3.12 or later (python3.13 by default) | klayout-pex, the second extraction, in its own environment |
| ngspice | simulation of the benches |
| KLayout, with its klayout Python module | layout and DRC |
| Magic | extraction |
| Netgen | LVS |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) |
| signoff | the sign-off command installed on the machine |

The Python packages (numpy, scipy, optuna, spicelib, klayout and pytest) are installed from PyPI into `.venv`. Hdl21 and ihp-hdl21 pin their own pydantic, so they are installed into a second environment, `.venv-hdl21`, at the versions listed in `nipsizer/generators/requirements.txt` (both 7.0.0). hdl21 7.0.0 and its pinned pydantic_core install only on Python 3.12 or older, so the Makefile makes the environment with the first of `python3.12`, `python3.11` and `python3` that is older than 3.13 and can make a venv (`HDL21_BASE=NAME` names another). Where there is none, as on a Debian 13 machine with only the system Python, `make` writes `build/cells/tia.spice` with the plain writer and prints one line saying that the Hdl21 rebuild did not run and why, and `make test` reports the Hdl21 tests as skipped with that reason. `make venv-hdl21` then fails with the same line, and so does `.ci/run`, which builds that environment by name.

klayout-pex 0.6.12 requires Python 3.12 or later, which the project's 3.11 is not, so it is installed into a third environment, `.venv-kpex`, at the versions listed in `nipsizer/pex/requirements.txt`. It is made with `KPEX_PYTHON` (default `python3.13`, which Debian 13 packages as python3.13 and python3.13-venv), and CI installs those two packages when `python3.13` cannot make an environment.

## Make targets

| Target | Result |
|---|---|
| `all` (default) | `venv`, `venv-hdl21`, `designs/tia.json` (searched only when missing), `netlist`, `layout`, `tile` and `signoff`, in that order; the default goal stays `all` whatever the studies' own makefiles define |
| `size` | `tables`, then the least-area search (see below) with designs/tia.json, when it exists, and the hand-sized point `designs/tia_hand.json` tried first, which rewrites `designs/tia.json` |
| `venv` | `.venv` with nipsizer installed editable and pytest |
| `venv-hdl21` | `.venv-hdl21` with the pinned Hdl21 packages |
| `venv-kpex` | `.venv-kpex` with the pinned klayout-pex packages |
| `netlist` | `cells/tia.spice`, `cells/tia_bias.spice` and `benches/vgs.sp` from `designs/tia.json` (or `DESIGN=`), and `signoff/parts/tia_mismatch.toml` from the corners of the limits file, all by the plain writer |
| `netlist-hdl21` | `build/cells/tia.spice` from the same design point through Hdl21 (through the plain writer where no interpreter for Hdl21 is found), which the sign-off compares with `cells/tia.spice` |
| `layout` | `build/gds/tia.gds` from the same design point, drawn by KLayout through `nipsizer layout` |
| `tile` | `build/gds/tia_tile2.gds`, two cells of `build/gds/tia.gds` at the 20 um row pitch sharing vref, vdd and vss, drawn by `nipsizer tile` |
| `guard-ring` | `layout`, then `nipsizer guard-ring` on the n-tap ring of the pair and the p-tap rings of its load, of the row of M8, M1 and M9 and of M2 |
| `antenna` | `nipsizer antenna` on the layouts in `LAYOUTS`, by default the cell `build/gds/tia.gds` and the two-channel tile `build/gds/tia_tile2.gds`, each built by its own target first |
| `signoff` | `netlist`, `netlist-hdl21` and `layout`, then `signoff run signoff/tia.toml`, which writes its reports to `build/signoff/tia/` |
| `vgs-check` | the gate-source voltage of every transistor at tt, schematic against extracted netlist, within 10 mV |
| `tables` | the gm/ID and resistor tables of every corner of `signoff/tia.limits.toml` in `build/tables/`, with one deck per core at a time or `JOBS` decks when given |
| `test` | both environments, then the tests in `tests/` and `studies/`, with the reason of every skipped test printed |
| `pex-compare` | `venv`, `venv-kpex` and `layout`, then the klayout-pex extraction of the cell beside Magic's in `studies/pex_klayout` (not run in CI) |
| `study-NAME` | the study in `studies/NAME`, which writes its results file there (not run in CI) |
| `clean` | removes the layout, simulation and sign-off outputs under `build/` |

The committed netlists, the gate-source bench and the mismatch rows must equal what `make netlist` writes, and tests check this.

The cell netlist has two writers. The plain writer in `nipsizer/netlist.py` writes it from the element list, and the generator in `nipsizer/generators/tia.py` builds the pair and the cell as Hdl21 modules from the same design point, option table and net table, with the kit devices of ihp-hdl21. Both must give the same file byte for byte, so the header lines record `make netlist DESIGN=designs/tia.json` rather than the writer's own command. The Hdl21 writer gives every size a unit prefix, because ihp-hdl21 writes a bare number as it is and ngspice would read it in metres, and both writers refuse a netlist with a size without a prefix, a fractional finger count or an `m=`. `tests/test_generators.py` holds the two writers equal on both committed design points and on the design points in `tests/cases/`. It fails when `.venv-hdl21` is missing, unless `NIPSIZER_SKIP_HDL21=1` is set, which only a developer without the environment should do.

## Commands

| Command | Action |
|---|---|
| `nipsizer check DESIGN` | reads a design point and prints its gate and resistor area |
| `nipsizer netlist DESIGN [-o FILE] [--bias FILE] [--vgs FILE] [--command TEXT]` | writes the cell netlist, the bench include (sources, line and load capacitance, a copy of R) and the gate-source bench, with TEXT in their header lines when given |
| `.venv-hdl21/bin/python -m nipsizer.generators.tia DESIGN [-o FILE] [--command TEXT]` | writes the cell netlist through Hdl21 |
| `nipsizer layout DESIGN [-o FILE]` | draws the layout with KLayout and the SG13_dev PCells, and refuses a cell wider than tiles at the row pitch (the width row less the 0.62 um n-well space), a mirror group whose devices do not share one length and finger width, and a common-centroid pair with an odd finger count |
| `nipsizer tile CELL [-o FILE] [--limits FILE]` | places two channels of a drawn cell at the pitch of the width row, joins their vref, vdd and vss on Metal4 and labels each channel's in, sense, out and ibias as PORT_0 and PORT_1 |
| `nipsizer mismatch-rows [--limits FILE] [-o FILE]` | writes the project's mismatch rows at the corners of the limits file |
| `nipsizer guard-ring GDS --ring KIND:NET:DEV1,DEV2,... [--ring ...]` | checks each guard ring of a layout (see below), prints one line per ring that passes and one per failure, and exits with 1 when a ring fails |
| `nipsizer antenna GDS [GDS ...] [--deck FILE] [--folder FOLDER]` | runs the kit's antenna deck on each layout (see below), prints one line per violated rule and one pass line per clean layout, and exits with 1 on any violation |
| `nipsizer vgs-check [--design DESIGN]` | runs benches/vgs.sp at tt on the schematic and on the extracted netlist through `signoff sim`, prints both, and fails when a transistor differs by more than 10 mV |
| `nipsizer tables [--limits FILE] [--corners A,B] [--l L1,L2] [--wf W1,W2] [--vsb V1,V2] [--vgs-step V] [--vds-step V] [--jobs N] [-o FOLDER]` | sweeps sg13_lv_nmos, sg13_lv_pmos, rppd and rhigh at the corners of the limits file and writes one table per corner and device |
| `nipsizer size tia [--trials N] [--seed S] [--jobs J] [--batch B] [--enqueue DESIGN ...] [--tables FOLDER] [--storage URL] [--study NAME] [--sampler tpe\|random] [-o FILE]` | searches the least-area sizing (see below), writes the winner and prints its figures beside the hand-sized point's |
| `nipsizer hand DESIGN [--tables FOLDER] [--corner NAME ...] [-o FILE]` | predicts the design point from the gm/ID tables with the thesis equations at each corner given (tt by default), prints each figure beside ngspice and the bound of DR-1 at every corner, and exits with 1 when a figure lies outside its band (see below) |
| `nipsizer lookup DEVICE QUANTITY --corner NAME --l L --wf W --vds V [--vsb V] (--gm-id G \| --id-w I \| --vgs V) [--tables FOLDER]` | prints one quantity of a transistor from the tables, at a source-bulk reverse bias of 0 V unless `--vsb` is given |
| `nipsizer sim BENCH --corner NAME [--design DESIGN] [--param NAME=VALUE]` | runs `benches/BENCH.sp` at one corner of the limits file on the schematic netlist of the design point, and prints the figures that the specification reads from that bench |

When a command refuses its input or cannot write a file, it prints one line that starts with `nipsizer: ` on stderr and exits with status 2. A message about a file names that file. An error in the arguments is given in the same form, with a pointer to the command's `--help` in place of the usage text. Limits files, configurations and design points are read as UTF-8. `nipsizer layout` and `nipsizer tile` check their inputs before KLayout starts, and a failure inside the KLayout script is reported by the reason that the script gives.

The folder of an output file (`-o`, `--bias` or `--vgs`) must already exist, and every command refuses a missing one. Folders for runs, tables and journals (`--folder`, `--runs` and the `-o` of `nipsizer tables`) are created when they are missing. Every file is written to a temporary file in its target's folder and renamed into place, and `nipsizer netlist` replaces the netlist and the bias file together or leaves both as they were.

`nipsizer sim` is meant for design work. It loads only the MOS, resistor and capacitor corner sections of the kit, while signoff loads the whole corner set, so its figures can differ slightly from the sign-off values. Each run uses one ngspice thread and leaves its deck and log in `build/sim/BENCH/CORNER/`. A bench parameter that the specification gives a single value is set from it, and one that takes several values must be chosen with `--param`.

## Guard-ring rule

`nipsizer guard-ring` checks the guard rings of a layout file against the project's own rule. A ring is given as KIND:NET followed by the devices it must hold, for example `ntap:vdd:m3,m4,dummy_pair`. The devices are the instances of the one top cell that carry their name in user property 1. A listed name matches an instance when one '+'-separated part of the instance name equals it or begins with it and '_', so `m3` matches `m3+m4` and `dummy_pair` matches `dummy_pair_0`. A ring passes when all of the following hold.

| Rule | Condition |
|---|---|
| closed | a merged tap polygon of the ring's kind has a hole that holds the active area of the devices |
| kind | an n-tap is activ inside nwell and outside psd, a p-tap is activ inside psd and outside nwell, and neither counts under poly |
| enclosure | the active area of every listed device and dummy lies wholly inside that hole |
| contacts | no point of the ring lies farther than 1.0 um from a contact that lies on the ring and under metal1 |
| tie | the ring reaches a text of NET on metal1_label or metal2_label, through cont, poly, the metals and the vias up to topmetal1, and reaches no text of another net |

The hole that holds most of the devices' active area is taken as the ring, and the smallest such hole when several hold all of it, so nested rings are judged by the innermost. A ring that is not found is reported as "not closed" when taps of its kind lie within 5 um of the devices, and as "no ring" otherwise. A closed activ ring that leaves the tap layers of its kind somewhere is reported as not of its kind. A listed name that matches no instance, or an instance without active area, fails the ring. A file that is missing, unreadable or without exactly one top cell is refused with status 2. The labels are read from the top cell only, and wells and device diffusions are not followed as conductors.

## Antenna check

signoff's DRC does not run the antenna rules, so `nipsizer antenna` runs the kit's own antenna deck (`antenna.drc` among the KLayout rule decks of the kit, or the file given by `--deck`) in batch KLayout with one thread. Each layout gets a run folder of its own under `build/antenna/` (or `--folder`), named by its file's stem and numbered when stems repeat, which holds the report database `antenna.lyrdb`, the deck's log, KLayout's output and the run's temporary folder. A violated rule is printed with its count, the centre of the first gate that it names and, for the metal and via rules, that gate's cumulative ratio. The deck counts the source, drain and tap diffusion of a net as a protection diode when it exceeds 0.16 um2, so the 200 limit on metal and the 20 limit on vias apply only to gates whose net reaches no diffusion, which in the cell are the pair's gates on `sense` and `vref`. It takes the diode from the finished net, so a diode that joins on metal2 also protects the metal1 step, although metal2 is not there when metal1 is etched (a listed miss in `tests/test_antenna.py`). The ports' wiring outside the layout is not judged.

The command exits with 2 when the deck or the kit is missing, klayout is not on the path, a layout is missing, unreadable, without exactly one top cell or without a gate (poly over activ), KLayout exits non-zero or runs longer than 600 s, or the report is missing, unreadable, lists no rules or names another cell. A report left from an earlier run is removed before each run.

## gm/ID tables

`nipsizer tables` sweeps one finger of each device with its source at ground and its bulk reverse biased by VSB, at every length, finger width and VSB of the grid, with VGS from 0 to 1.32 V and VDS from 0.05 to 1.3 V. The NMOS bulk is held VSB below the source and the PMOS bulk VSB above it. The finger width is an axis of its own because the kit model does not scale with it. PMOS voltages are swept negative and stored as magnitudes. Each corner gives three files in `build/tables/`.

| File | Axes | Arrays |
|---|---|---|
| `CORNER_nmos.npz`, `CORNER_pmos.npz` | l_um, wf_um, vsb, vds, vgs | id_w (A/um), gm_id (1/V), gds_id (1/V), cgg_w (F/um, overlap included), vth (V), vdss (V, the PSP saturation voltage), all in float32 |
| `CORNER_res.npz` | l_um, w_um | rppd, rhigh (Ohm, one segment at 0.1 V) |

gm_gds and ft (Hz) are derived from the stored arrays when a table is loaded. Every file also names its corner, device, kit and the command that made it, and its kit_models field holds the sha256 digest of the names and contents of the kit's ngspice model files and OSDI files (`libs.tech/ngspice/models` and `libs.tech/ngspice/osdi`). A table whose digest differs from that of the kit under `PDK_ROOT` is refused, with the command that rebuilds it. The default grid has 14 lengths from 0.13 to 8 um, finger widths of 0.3, 0.5, 1, 2, 3, 5, 7.5 and 10 um (the cell has 0.5 um fingers in M11) and VSB of 0, 0.2, 0.4, 0.6 and 0.8 V, in steps of 10 mV in VGS and 50 mV in VDS. Each VSB of a device is swept by a deck of its own, which runs in its own folder under `build/tables/run/` (such as `tt_nmos_vsb0.4`). The folder keeps the deck and its log, and the raw file of about 25 MB is removed once it has been read. `benchmarks/tables_time.py` times the sweep of every corner and prints the count of decks and the size of the tables.

A lookup gives the bias by gm/ID, by ID/W or by VGS, at a length, finger width, VDS and VSB. The VGS curves of the quantities it needs are interpolated at fixed VGS across the grid cell, linear in the logarithm of L, in the finger width and in VDS, with ID/W and fT taken in their logarithm where positive. Between grid VSB values the body effect shifts the curves along VGS, so rows of curves are made every 50 mV of VSB from the two neighbouring grid rows, each shifted onto the interpolated threshold (the mean of the kit's vth along the curve), and the lookup interpolates between those rows. For gm/ID and ID/W the bias is then found on the one interpolated curve, on the branch from its gm/ID peak upwards, and the quantity is read there. A gm/ID up to the peak of the interpolated curve is served, and a value off the branch or off the grid is refused. A lookup by VGS of gm_id, gm_gds or ft is refused where the interpolated gm/ID is not positive, as it is near VGS = 0 in a cold PMOS whose gate leakage outweighs its channel current. The other quantities are served there. A lookup on a grid point returns the stored value, or for gm_gds and ft the value derived on loading.

`Table.curves(l, wf)` holds the curves of one length and finger width and makes each curve when a lookup first needs it. Its `lookup(quantity, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None)` gives the value that `Table.lookup(quantity, l, vds, wf, vsb=0.0, gm_id=None, id_w=None, vgs=None)` gives, and a table keeps the curves of its last 64 lengths and finger widths for its own lookups. `benchmarks/lookup_time.py` prints the mean time of a lookup by gm/ID, by ID/W and by VGS on the tables of one corner, and the time of the first lookups at a new length and finger width.

## Hand model

`nipsizer/hand.py` predicts a sized two-stage cell, with the bleed on or off, at any corner of the limits file. Every transistor is looked up in the gm/ID tables at the drain-source and source-bulk voltages that its neighbours give it. The source-bulk voltage is nonzero for M2 (its source is the input node at vref), M15 and M16 (stacked on the bias chain) and the PMOS pair, whose bulk is on vdd, so that its VSB is vdd less the tail voltage. Each step updates the node voltages in turn, each from the latest values of the others with one lookup, until no node moves by more than 10 uV. After 15 and 30 steps a node takes only half and then a quarter of its change, because a device near triode can make it swing, and a bias that has not settled in 90 steps is refused. A device is looked up with its drain-source voltage held to the tables' grid, so that a device in triode shows its miss in the saturation margin, and a source-bulk voltage more than 10 mV past the grid's 0.8 V refuses the prediction.

From the bias the model gives the gain of the pair (thesis equation 2.2) and of the second stage, the supply current and the least VDS - VDsat over the transistors that are not diodes, read from the vdss array. The loop is the amplifier from the input node to the gate of M2, with the dominant pole of the Miller-compensated pair of stages, the second pole, the zero and pole of the nulling resistor, and M2 as a follower into the input node with the source, the line capacitance and the body effect of M2. The gate capacitance of M2 is bootstrapped by the follower's gain, as in DR-8. From the loop come the input resistance at 1 kHz and at 1 MHz with the source open (equation 2.1 where the gain is large), the loop gain and its 3 dB frequency at 1 kOhm and at 10 MOhm, and the phase margin at the three sources of the phase margin row.

`nipsizer hand` sets each figure beside ngspice on the schematic netlist: the device currents, gm and gds from the operating point of benches/hand.sp with the 10 MOhm source, the gains, the input resistance, the loop gain and its 3 dB frequency from the same bench, the phase margins from benches/stb.sp, and the supply current and the saturation margin from benches/op.sp, read by benches/sat_margin.py as the sign-off reads it. A figure lies inside its band when the two agree within a factor of 1.5 either way (1.02 for the bound of DR-1). Where the model refuses a point at a corner, every figure of that corner is missing and counts as outside its band. `benchmarks/hand_time.py` times the prediction of a design point at the five corners on one core, with the tables loaded beforehand.

## Least-area search

`nipsizer size tia` searches the sizes, vref, the bias current and the options that the generator builds (the bleed on or off) for the least gate and resistor area, in the terms a designer sizes by. Its space is described beside the generator in `nipsizer/generators/tia_space.py`. ibias and the finger counts of the mirror copies set the nominal current of every branch, which channel-length modulation moves in the simulation by up to a third at the shortest lengths (RS-2): M1 carries ibias times its count of M8's fingers, M7, M12 and M13 carry it times their counts of M10's fingers, the pair and its load take half of M7's current, M11 takes M12's and M2 takes M1's. Each device group (M8 and M9, M16, M15, M10, the pair M3 and M4, the load M5 and M6, M11 and M2) is searched by its length, its gm/ID (4 to 28 1/V) and its finger count. Its finger width then follows from the gm/ID tables at tt, at the group's current and a drain-source voltage of 0.3 V, snapped to the 10 nm grid and kept wide enough for the tracks that its row carries over the channel. A copy takes its reference's unit finger, so only its count is searched, and the pair and the load take even counts. The ranges are global over the table grid: each group's lengths run up to the longest at which its row still fits the cell with the fewest fingers. When a row would be wider than the cell, its largest finger count is cut first, a copy's before its reference's, before any width is worked out, so that the currents follow the cut counts. R is held at 32 kOhm nominal at tt by its segment length, and its type, segment width and segment count are searched, the count between the fewest and the most whose segments lie between 2 um and 17 um. The objective leaves out the MIM capacitor, as the plan does.

Every proposal is first predicted by the hand model at the five corners (see above). A proposal whose predicted rin at 1 MHz, phase margin, supply current or saturation margin misses its bound even at the far edge of the model's band (1.15, 1.7, 1.02 and 1.03, the widest ratios that studies/hand_prediction measured on the two design points and the review found on 90 points around the signed-off one, RS-4) counts as missed by its predicted figures without a simulation. A proposal that the model refuses is simulated. studies/search_screen simulated 20 screened random proposals in full, and each of them missed a bound that the screen had refused.

A trial is feasible when every binding row of the specification is met at the five corners of `signoff/tia.limits.toml` on the schematic netlist, together with the project's own constraints at every corner: VDS - VDsat of at least 50 mV on every transistor (DR-3), and the transimpedance at 1 kHz within 3 % of R once three standard deviations of R's mismatch are added to its nominal error. That standard deviation follows the area law, with the coefficient of each resistor type fitted by studies/resistor_mismatch (`nipsizer/mismatch.py`). Bounds that extraction moves are tightened by what they moved on the hand-sized point: rin to 90 Ohm and the phase margin to 64 degrees. The benches run cheapest first (a width estimate, op, the layout script for the width, ac, stb and startup), and a trial stops at the first bench with a miss, so a bound that was not reached counts as missed. Optuna's TPE sampler ranks infeasible trials by their summed misses, each squashed below one unit, so a trial that got further ranks ahead.

The study is kept in `build/search/STUDY.journal`. Its default name is `tia-` followed by the digest of the search space, the first 12 hex digits of the sha256 of the space's description (windows, groups, options, rows, bounds and allowances), and the digest is stored in the study. A run on an unchanged space adds its trials to the study, and a changed space starts a study of its own. `--study NAME` gives another name, and a study whose stored digest differs from the search's, or which stores none, is refused with one line before anything is written, because its trials were drawn from parameters that meant other things. `--storage` takes an RDB URL instead of the journal, such as `postgresql://HOST/DB`.

Trials are proposed in batches of `--batch` (6 by default). The main process asks for the trials of a batch one after another, so that TPE's constant liar sees the earlier ones as running, and hands their design points to `--jobs` worker processes. Every ngspice run has one thread and a folder of its own under `build/search/trials/`. The trials of a batch are told to the sampler in their order once all of them are back, so a run with the same seed, batch size and trial count gives the same trials on any number of workers. Another batch size gives other trials, and workers beyond the batch size stay idle. The design points given with `--enqueue` are mapped into the space and tried first, and only in a study without trials. `make size` enqueues designs/tia.json and designs/tia_hand.json. The hand-sized point cannot be drawn as it stands, so it is tried as the nearest point that the space holds. Every run appends its seed, sampler, command, commit, trial count, batch size, worker count and first trial number to the study's list of runs, and each trial names its run. A later run on a study offsets the sampler's seed by the number of trials already there, so that it does not draw the random start-up points of the first run again.

After the trials, the feasible points are run in order of area at every corner of `signoff/tia.toml`, the six crossings included, and the first that meets every bound there is the winner. `--trials 0` picks it from a stored study of the same search space without new trials and writes nothing to the study. It refuses a missing journal, a study that the journal or database does not hold, a study of another space and a study without trials. The winner is written with the run that made it (its seed, command and commit) and the picking command in its `made_by` field, and is signed off like any design point. The figures of the winner and the hand-sized point are also written to `build/search/STUDY_report.txt`.

The driver in `nipsizer/optimise.py` takes any block that proposes, screens and evaluates design points, with the interface given in the docstring of `search`. The TIA's block is `Block` in `nipsizer/generators/tia_space.py`.

A search that is killed can leave the last line of the journal cut short. Such a journal, or one that holds anything but optuna's records, is refused and left as it is, because optuna would append its next record to the cut line and could not read the journal again. A killed search can also leave `build/search/STUDY.journal.lock` behind. The next run that adds trials removes the lock once it is 30 s old, the grace period that optuna itself waits before it breaks a lock, and prints one line on stderr when it does. A younger lock is waited for, because a live run holds it only while it appends.

`benchmarks/search_speedup.py` times 40 trials on one, two and four workers. `benchmarks/search_efficiency.py` counts the trials to the first feasible point, as trials and as trials that ran ngspice, for TPE and random sampling in this space and for the search of commit e22cf97, with nothing enqueued (studies/search).

## Continuous integration

`.ci/run` checks that ngspice, klayout, magic, netgen and signoff are on the path, creates the environments, builds the gm/ID tables of every corner, which the hand prediction tests read, runs the tests, writes the netlists, the Hdl21 netlist in `build/cells/`, the layout and the two-channel tile, checks the guard rings, runs `make antenna`, and then runs every sign-off configuration in `signoff/`. It runs with an empty `HOME` and no input, installs python3-venv only when `python3 -m venv` does not work, and prints the time of each step. It stops at the first failed step before sign-off. Every sign-off configuration is run even when one fails, followed by `make vgs-check`, and a run fails when it exits non-zero or its last line is anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. The script ends by printing `signoff/pending`.
