Design review findings
======================

The table keeps every finding on the TIA: the fifteen of the first review of the architecture (DR-1 to DR-15) and the rows of the review of the sizing redesign (DR-16 to DR-20), the cases of the second review of the plan (R2-1 to R2-3), the findings of a review of the cell as built (RV-1 to RV-8), made on the schematic netlist by a reviewer who had no part in the design, the findings of the review of the signed-off baseline (RB-1 to RB-7), those of a review of the repairs and the quieter bias chain by a reviewer who had no part in them (RC-1 to RC-7), and those of a review of the hand model, the gm/ID tables, the Hdl21 generator and the least-area search by a reviewer who had no part in them (RD-1 to RD-12), and those of a review of the matched layout, its guard-ring rule, its faults and the search after it by a reviewer who had no part in them (RL-1 to RL-11). RL-12, the antenna check of the layout, was added after that review and is not one of its findings. The RT rows (RT-1 to RT-4) are the findings of a review of the row tile, the tiling width and the antenna check by a reviewer who had no part in them, and the RS rows (RS-1 to RS-10) those of a review of the hand model with its source-bulk tables, the search space in design terms, its screen and the batched search by a reviewer who had no part in them. Each RL, RT and RS row says whether its case was shown by a run or reasoned. Each row gives the failing case, the severity, what the project did about it, and the test or run that covers it. A finding whose part is not built yet names its row in signoff/pending. "signoff run" means the sign-off run of signoff/tia.toml, which simulates every bench on the extracted netlist at the five corners of signoff/tia.limits.toml and the five crossings of signoff/tia.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 33 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR-1
     - Resistor corners without temperature: rhigh at ss and -40 C puts M2 in triode with 13 uA in R.
     - high
     - R is rppd at 32 kOhm nominal with 12.8 uA to 13.4 uA of standing current at the five sign-off corners (studies/supply_and_reference, ``make study-supply_and_reference``), under the 14.8 uA bound. nipsizer/hand.py gives the bound at every corner from the resistor tables: with the input node at the design point's 0.3 V it runs from 18.99 uA at ss_hot to 32.14 uA at ff_cold (studies/hand_prediction, ``make study-hand_prediction``).
     - op.sat_margin_mv at every corner and the saturation_mismatch row in signoff run. tests/test_hand.py::test_review_bounds (the 14.8 uA and 11.4 uA of the review), and tests/test_hand_prediction.py, which compares the bound at ss_hot with benches/r_bound.sp within 2 % and checks that ss_hot gives the least bound.
   * - DR-2
     - The thesis topology misses rin at ss_hot by about a factor of 2.
     - high
     - The hand-sized point uses the two-stage amplifier and the bleed (designs/tia_hand.json), and the signed-off point of the search the two-stage amplifier without the bleed (designs/tia.json). The one-stage reference is not built yet.
     - The rin row in signoff run. The one-stage reference: not built yet (nipsizer:options).
   * - DR-3
     - Nothing held the transimpedance, and a bleed in triode collapsed it while every row passed.
     - high
     - R is held at 32 kOhm nominal at tt in every point of the search. The search's own constraints hold Zt within 3 % of R (2 % with its allowance) and VDS - VDsat of at least 50 mV on every transistor at every corner, and the zt_match and saturation_mismatch rows of signoff/tia.toml hold Zt within 3 % of R and every transistor saturated in 40 mismatch samples at each corner.
     - tests/test_optimise.py (test_bleed_in_triode_is_rejected, test_dr3_bounds), and zt_match and saturation_mismatch in signoff run.
   * - DR-4
     - Finger width is lost through the flow, and LVS cannot see it.
     - high
     - Every transistor carries W, L and ng, the netlist writer gives ng, and the layout script draws each row as PCell instances whose fingers add up to the ng of the devices named in each instance.
     - tests/test_design.py (finger limits), tests/test_netlist.py and tests/test_layout.py (equal finger counts in design point, netlist and GDS), and `make vgs-check` in CI (gate-source voltages at tt within 10 mV between schematic and extraction). A one-finger error on m13, m2, m5, m6 or m11 moves its voltage by less than 10 mV (nipsizer:finger_check_extracted).
   * - DR-5
     - Two faults were judged on a layout that their patches did not rebuild.
     - high
     - The [[fault]] entry of m2_tenth rebuilds the netlist and the layout from the patched design point (``make netlist layout``), and that of resistor_short rebuilds the layout from the patched layout script (``make layout``).
     - The faults check of signoff run: m2_tenth fails spec:rin (108.0 Ohm at ss_hot), resistor_short fails lvs (out and vdd shorted).
   * - DR-6
     - The transimpedance and large-signal stretch rows were judged out of reach.
     - medium
     - Both rows stay in the table and are measured. The transimpedance row is missed at ff_cold and, by 0.1 kOhm, at ss_hot, as the analysis says. The large-signal row is met (-0.49 dB at worst after extraction, at ss_low_rc_hot), because in the tran bench the 10 uA peak compresses the fundamental by less than 1 dB. The figure is from studies/large_signal (``make study-large_signal``).
     - signoff run's stretch notes, and nipsizer:stretch_transimpedance in signoff/pending.
   * - DR-7
     - The noise budget left out the mirror and flicker noise.
     - medium
     - Not met: 5.80 nA at tt after extraction against 1.9 nA, dominated by the unfiltered bias chain (M8, M9, M10) mirrored six times into M1 and three times into M13. The noise study (studies/noise, ``make study-noise``) brought it down from 7.18 nA on the schematic with a quieter bias chain and puts the thermal floor of the topology at 2.12 nA by hand and 2.49 nA simulated (RB-6).
     - The noise bench at every corner in signoff run, and nipsizer:stretch_noise in signoff/pending.
   * - DR-8
     - Equation 2.3 misses the pole when Cc is bootstrapped by an open source.
     - medium
     - Equation 2.3 is coded as given, and a second form scales Cc and Cgs2 by (1 - G), with G taken at the pole itself because the line capacitance loads the input node there. Once both are bootstrapped, the drain junctions at the pair output and the gate-drain capacitance of M2 are no longer small beside them and are added. In the two-stage cell the dominant pole is the Miller pole at the pair output, so the bootstrap moves only the second pole.
     - tests/test_hand.py on a one-stage stand-in with Cc from the M2 gate to in: equation 2.3 lies within 1.5 of the simulated pole at 1 kOhm, and at 10 MOhm the bootstrapped form does while equation 2.3 is off by more than 2. The cell's own pole (tests/test_hand_prediction.py) cannot show the bootstrap, because it moves only the second pole there (RD-4).
   * - DR-9
     - One comparator pair cannot give 100 V/V and stops working at the top of the ramp.
     - medium
     - The comparator is not built yet. Its description (doc/comparator.rst) carries the two-stage preamplifier.
     - Not built yet (nipsizer:comparator).
   * - DR-10
     - 4.38 MHz does not give 16-bit settling.
     - medium
     - The comparator is not built yet. Its description aims at 4.62 MHz.
     - Not built yet (nipsizer:comparator).
   * - DR-11
     - The crossing runs could not see a block leave saturation.
     - medium
     - The op bench prints sat_margin_mv and out_minus_in_mv, and the crossings are corners of signoff/tia.toml, so op, ac and stb run there in every sign-off run.
     - signoff run, and tests/test_sat_margin.py for the figure.
   * - DR-12
     - The startup figure shared a run with the 10 uA sine.
     - medium
     - startup is its own bench (benches/startup.sp).
     - The startup row at every corner in signoff run.
   * - DR-13
     - CI wrote the model and datasheet before the sign-off run they read.
     - medium
     - The views are not built yet. .ci/run has no step after the sign-off runs that reads their tables.
     - Not built yet (nipsizer:views).
   * - DR-14
     - The CI budget was stated for 8 cores.
     - medium
     - .ci/run prints the time of each step. The run on two cores is in doc/tia.rst.
     - .ci/run's step times.
   * - DR-15
     - The crossover window at ss_hot is too narrow for one stage or 12 uA in M2.
     - high
     - Two-stage amplifier, a bleed of about 12 uA beside about 13 uA in R, so about 25 uA in M2, and vref at 0.3 V. The cascode option was tried and left off (studies/cascodes and doc/tia.rst).
     - rin and phase_margin rows in signoff run.
   * - DR-16
     - An enqueued signed-off point makes the search's acceptance empty, because it already meets every bound of the search and every seed would succeed at trial 1, random sampling too.
     - high
     - The efficiency benchmark enqueues nothing and counts the trials to the first feasible point, as trials and as trials that ran ngspice. Only ``make size`` enqueues designs/tia.json and designs/tia_hand.json (``--enqueue``).
     - benchmarks/search_efficiency.py and its results in studies/search; tests/test_optimise.py::test_known_points_can_be_left_out.
   * - DR-17
     - A VSB axis to 0.6 V misses the PMOS pair, whose bulk is on vdd, so that its VSB is vdd less the tail voltage (0.620 V at ff_hot on the signed-off point).
     - high
     - The tables are swept at VSB of 0, 0.2, 0.4, 0.6 and 0.8 V. The five corners take 350.4 MB, against 189.4 MB without the axis (benchmarks/tables_time.py on eight cores, one run each, at commit 673a692 before the axis and commit 88aefb4 with it), and the committed tt fixture 0.28 MB.
     - tests/test_hand_prediction.py::test_source_bulk_voltages_lie_inside_the_grid (every device of both points at the five corners) and test_each_source_bulk_voltage_follows_its_own_bias (the pair's VSB highest at ff_hot, between 0.55 V and 0.7 V).
   * - DR-18
     - The search could not see R's mismatch, so least-area points with a narrow R fail zt_match or pass it by luck.
     - high
     - The search bounds the nominal Zt error plus three standard deviations of R's mismatch by the 3 % of zt_match. The standard deviation follows the area law with a coefficient per resistor type fitted from 200 seeds a geometry (rppd 1.72 % um, rhigh 5.14 % um, studies/resistor_mismatch, ``make study-resistor_mismatch``). The finalists' own mismatch runs on other seeds than the sign-off run's are not built yet (nipsizer:search_finalists).
     - tests/test_resistor_mismatch.py (the coefficient against the study and against a 40-seed ngspice run of the signed-off R), tests/test_tia_space.py::test_zt_with_mismatch_just_past_the_row.
   * - DR-19
     - The hand model cost more than the op bench it would save (3.13 s for five corners against 1.14 s), took 1,680 of 1,969 lookups a corner in nested fixed loops, and gave rin only at 1 kHz and no phase margin.
     - medium
     - The node voltages settle together to 10 uV, each a lookup a step, and each device's curves are interpolated once to its length and finger width. The model gives rin at 1 kHz and 1 MHz, the phase margin at the three sources of the row and the least saturation margin. A point takes 57 ms at the five corners on one core with no curves kept from an earlier point (benchmarks/hand_time.py at commit d5c3c4f).
     - tests/test_hand_prediction.py (rin_1m, pm_1k, pm_100k, pm_10meg and sat_margin rows at the five corners), and benchmarks/hand_time.py, which is a benchmark and not a test.
   * - DR-20
     - A journal from an earlier space was loaded and continued silently: nothing was enqueued, the old seed and commit went into the winner, and TPE learnt from parameters that meant other things.
     - medium
     - The study is named by the digest of the block's description (space, groups, options, ranges, screen bands, bounds and allowances) and stores it. A study of another digest, or of none, is refused with one line before anything is written. Every run appends its own seed, command, commit, trial count, batch and worker count, and the winner names the run that made it.
     - tests/test_optimise.py::test_journal_of_another_space_is_refused, test_runs_record_their_own_seed_command_and_commit, test_winner_names_the_run_that_made_it and test_tia_block_digest_follows_its_space; tests/test_bad_inputs.py::test_study_of_another_space_is_refused.
   * - R2-1
     - No check held the TIA under mismatch. Simulated on the schematic of an earlier point: 40 samples at each corner kept every transistor saturated (53.2 mV at worst, the bleed M13 at ff_hot, with diode-connected devices not counted) and rin at 83.7 Ohm or less, but Zt was 2.3 % to 8.1 % below R, and 3.3 % to 6.2 % below at nominal devices. The figures are from studies/mismatch_before_cascode (``make study-mismatch_before_cascode``).
     - high
     - rin_mismatch, saturation_mismatch and zt_match rows in signoff/tia.toml. Zt was brought within 3 % by the cascode on the PMOS bias branch (RV-1) and a bleed at L = 4 um. Mismatch runs on the search's finalists wait for the search.
     - signoff run; nipsizer:search in signoff/pending.
   * - R2-2
     - Phase margin was never run at the crossings. Simulated on the schematic with three 12 um nulling-resistor segments: 31.2 degrees at ff with high resistance and capacitance at -40 C, with every sign-off corner at 65.8 degrees or more. The figures are from studies/nulling_resistor (``make study-nulling_resistor``).
     - high
     - Shorter nulling-resistor segments, a larger Miller capacitor, and the five crossings as corners of signoff/tia.toml, so stb runs there with the three source resistances in every sign-off run.
     - The phase_margin row in signoff run.
   * - R2-3
     - The comparator's output during reset was undefined, so a latch whose outputs both rise in reset could stop the counter after one period. Found by reading; the comparator is not built, so nothing was simulated.
     - high
     - doc/comparator.rst gives the port table and polarities, and requires a holding latch that keeps the last decision through reset, checked over eight latch periods in tran.
     - Not built yet (nipsizer:comparator).
   * - RV-1
     - The bleed's current did not track M1's. M9's drain sat at vdd - VSG10 and M8's at VGS8, so M9 carried 22 % more than M8 at ff_cold, the bleed 14.3 uA and R only 9.5 uA. This was the larger part of the Zt miss. The figures are from studies/supply_and_reference (``make study-supply_and_reference``).
     - high
     - m15 cascodes m9 with its gate on ibias, over a second diode m16 stacked on m8, so m9's drain sits 16 mV to 35 mV below VGS8. The bleed then carries 11.8 uA to 12.0 uA at the five sign-off corners, the supply current at ff_hot fell from 57.7 uA to 52.6 uA, and the saving pays for a 16 uA second stage. The figures are from studies/supply_and_reference (``make study-supply_and_reference``).
     - zt_match and supply_current in signoff run.
   * - RV-2
     - saturation_mismatch counted diode-connected devices, which set its minimum, so a real device could fall to a few mV unseen.
     - medium
     - sat_margin.py skips diode-connected and dummy devices. The row keeps a minimum of 0 mV, as the second review's case asks for mismatch samples. The 50 mV of DR-3 is a search constraint and waits for the search.
     - tests/test_sat_margin.py and tests/test_bench_checks.py (against direct device probes).
   * - RV-3
     - The phase margin falls below 60 degrees with a line capacitance above 0.35 pF (54.8 degrees at 0.5 pF, ff_hot, 10 MOhm, schematic). The figures are from studies/line_capacitance (``make study-line_capacitance``) on the cell as now sized. The point that was reviewed held 60 degrees to 0.39 pF.
     - medium
     - No change. The specification gives the line as 0.2 pF with no tolerance, and the rows run there. A larger line needs a larger Cc at the cost of rin.
     - The phase_margin row at 0.2 pF in signoff run.
   * - RV-4
     - No dummies, no common-centroid pair and no guard ring. The dummies had been left out because sat_margin.py read them as failing.
     - low
     - sat_margin.py now skips dummies (RV-2). The common-centroid pair and the guard ring are not built yet.
     - Not built yet (nipsizer:common_centroid, nipsizer:guard_ring).
   * - RV-5
     - zt_match compared the cell with a copy of R that drew its own mismatch sample, which added about 0.7 % of error.
     - low
     - The copy's segments carry mm_ok=0, so it holds the corner's nominal value.
     - tests/test_bench_checks.py (zt_error_pct against the resistor alone).
   * - RV-6
     - The output followed vdd at 1.12 V/V, 12 % more than R to vdd explains, from M9's supply-dependent current. No row covers supply rejection. The figure is from studies/supply_and_reference (``make study-supply_and_reference``).
     - low
     - The cascode of RV-1 removed the excess: the output now moves 1.003 V/V with vdd at tt (op at 1.08 V and 1.32 V in studies/supply_and_reference, ``make study-supply_and_reference``). A supply-rejection figure is not in the specification and was not added.
     - Not covered.
   * - RV-7
     - Every branch scales with the ideal 4 uA reference, and 5 % more reference broke the 60 uA row (60.3 uA at ff_hot). The figures are from studies/supply_and_reference (``make study-supply_and_reference``).
     - low
     - The cascode of RV-1 cut the supply current at ff_hot to 56.6 uA with the larger second stage. The cell as now sized draws 56.8 uA at ff_cold, which leaves room for 5.7 % more reference (studies/supply_and_reference, ``make study-supply_and_reference``). The reference's tolerance is not in the specification.
     - The supply_current row in signoff run.
   * - RV-8
     - The noise design does not follow DR-7 (M1 and M8 at 1:1, 32 um2 each).
     - low
     - Not met. With the bleed, M1 carries about 25 uA, and a 1:1 reference would take the supply current past 60 uA. A filter on the bias gates with a 5 us time constant, inside the 20 us startup window, needs about 50 pF behind 100 kOhm by hand calculation, some twenty times the cell's area in MIM. The noise study instead lengthened the bias chain (RB-6).
     - nipsizer:stretch_noise in signoff/pending.
   * - RB-1
     - A failed write left cells/tia.spice cut at 1024 of 1390 bytes (``ulimit -f 1``), and an unwritable ``--bias`` left the netlist and its bias file out of step. Six bad inputs (missing output folder, output path that is a folder, unwritable ``--bias``, file-size limit, run folder under a file, a string ``at``) ended in tracebacks.
     - high
     - Every file that nipsizer writes goes to a temporary beside its target and is renamed into place (nipsizer/files.py). The netlist, its bias file and the gate-source bench are replaced together or not at all. Each bad input ends in one line that names the path, with exit 2, and a missing figure names the bench and the log. The layout script writes its GDS the same way, because KLayout 0.30.8 can return from a failed write without an error.
     - tests/test_cli_errors.py (each input run as a command, outputs unchanged byte for byte), tests/test_files.py and tests/test_layout.py (file-size limit on the layout).
   * - RB-2
     - The tests of the loop-gain, noise, settling and fundamental methods ran copies of them in tests/cases, so the sign of pm_deg in benches/stb.sp could be flipped with every test passing. Two more mutations survived: ``abs()`` removed from the vds reading of benches/sat_margin.py, and ``--param`` accepted without '='.
     - high
     - The committed op, mc, ac, stb, noise, startup and tran decks run in the tests on stand-in ``tia`` cells whose figures are worked out by hand, tight enough to catch a factor of 2 or a swapped sign. The copies are dropped. PSP swaps drain and source itself and never prints a negative vds, so the ``abs()`` mutation is caught by a unit test on a made-up table row only.
     - tests/test_benches.py (the pm_deg sign in test_stb_two_pole_loop), tests/test_sat_margin.py (test_signed_vds_is_read_by_magnitude) and tests/test_cli_sim.py (test_param_without_equals_fails).
   * - RB-3
     - The design point loader and the limits reader were tested only at the finger minimum and the 10 nm grid.
     - medium
     - Every limit of both readers has a case just inside and one just outside. ibias_ua now has a range of 1 uA to 8 uA, like vref has: below 1 uA one M8 finger nears weak inversion, and above 8 uA M1 and the reference alone take the 60 uA budget. The limits reader checks ``at``, ``corners`` and ``samples`` of every row.
     - tests/test_design.py and tests/test_spec.py.
   * - RB-4
     - The 0.2 pF line and the 0.1 pF load stood in six decks, the five sign-off corners three times in signoff/tia.toml, the 20 um width in three files, the device nets in nipsizer/netlist.py and again in benches/vgs.sp, and the KLayout call and layer numbers in two places each.
     - low
     - The line and load are parameters of the generated bias include, which a row's own ``at`` overrides. The mismatch rows are written by ``nipsizer mismatch-rows`` at the corners of the limits file (signoff/parts/tia_mismatch.toml). The layout script and its test read the width row of the limits file. benches/vgs.sp is written from the net table of the netlist writer. The layer table and the KLayout call are in nipsizer/kit.py, and ``nipsizer layout`` serves the Makefile and the tests. The ``signoff`` target depends on ``netlist`` and ``layout``.
     - tests/test_netlist.py and tests/test_spec.py (generated files equal to the committed ones), tests/test_extracted.py (every probe of the generated vgs bench against the device's own reading), and signoff run.
   * - RB-5
     - The cases of the second plan review, the cascode attempts and the choice of cc and rz ran from scripts under build/explore, which was never committed, so the figures that doc/tia.rst and this table quote named no run that could be repeated.
     - medium
     - Each figure now comes from a study in studies/ with a make target of its own (``make study-NAME``), a README and a results file that the study writes: noise, mismatch_before_cascode, nulling_resistor, supply_and_reference, line_capacitance, large_signal, cascodes and compensation. A study of an earlier point keeps that point, taken from git history, in its folder. Where a study gave another figure than the one quoted, the quoted figure now is the study's. The studies are not run in CI.
     - The study tests in studies/test_studies.py, tests/test_studies.py and tests/test_noise_study.py, run by ``make test``, and each study's results file.
   * - RB-6
     - The noise row stood at 7.1 nA with no breakdown and no floor. At review on the schematic: M10 3.70 nA, M8 3.56 nA, M9 3.38 nA, M1 2.90 nA and M13 1.84 nA, 7.18 nA in all, and a thermal floor near 2.2 nA with 70 mV to 80 mV of saturation margin on M1 and M13.
     - medium
     - studies/noise breaks the noise down by device and by source (flicker apart from thermal) and records four attempts, each with every binding row at the five corners. The fourth (longer and lower-gm/ID NMOS and PMOS bias fingers) is the cell: 5.80 nA at tt after extraction with SIGNOFF PASS. The thermal floor of the topology is 2.12 nA by hand and 2.49 nA in simulation, so the 1.9 nA row stays unmet with its floor.
     - The noise row in signoff run, ``make study-noise``, and nipsizer:stretch_noise in signoff/pending.
   * - RB-7
     - Two cells at 20 um pitch pass the kit's DRC only because the cell is 19.24 um wide. The n-well reaches both cell edges and NW.b asks for 0.62 um between wells, so any width from 19.38 um to 20 um meets the width row and fails when tiled.
     - medium
     - The two-channel tile tia_tile2 (``make tile``, nipsizer/layout/tile.py, cells/tia_tile2.spice) places two cells at the 20 um pitch without mirroring and is listed in signoff/tia.toml, so signoff's DRC and LVS judge the abutment. The layout script refuses a cell wider than 19.38 um (the pitch less NW.b), and the search's width bound is tightened by the same 0.62 um. The wells of both channels are on vdd, so NW.b applies and not NW.b1.
     - DRC and LVS of tia_tile2 in signoff run. tests/test_layout.py (test_tile_holds_two_channels_at_the_pitch, test_tile_wells_keep_their_space, test_wide_point_is_refused) and tests/test_optimise.py::test_binding_rows_become_bounds.
   * - RC-1
     - The phase_margin row names no output load, and the benches load out with 0.1 pF. With a lighter load the extracted phase margin falls below 60 degrees at ff_hot with the 10 MOhm source: 58.28 degrees with no load, and 60 degrees is reached at 29 fF (studies/output_load, ``make study-output_load``).
     - medium
     - No change to the cell. The port table of doc/tia.rst states that out must be loaded with at least 30 fF. A larger Cc would hold the margin at the cost of rin, which has 12.7 Ohm left in the mismatch row at ss_hot.
     - nipsizer:light_load in signoff/pending, and studies/output_load.
   * - RC-2
     - No row runs the phase margin under mismatch. At ff_hot with the 10 MOhm source, 40 samples on the extracted netlist spread from 61.6 to 63.8 degrees (studies/review_margins, ``make study-review_margins``).
     - low
     - No change. The nominal margin is 62.5 degrees, and a mismatch row for stb is not in the specification.
     - Not covered.
   * - RC-3
     - The saturation margin at ss and 1.08 V is least near -15 C, not at the -40 C of ss_cold. On the extracted netlist it is 9.35 mV at -15 C against 9.89 mV at -40 C at nominal devices, and 6.30 mV against 6.80 mV in 40 mismatch samples (studies/review_margins, ``make study-review_margins``).
     - low
     - ss_cool (ss, 1.08 V, -15 C, high resistance and capacitance) is a crossing in signoff/parts/tia_crossings.toml, so every bench runs there at nominal devices. The mismatch rows run at the five sign-off corners only.
     - signoff run (op.sat_margin_mv and every binding row at ss_cool).
   * - RC-4
     - The mismatch rows see little more than 2 sigma with 40 samples. Over 300 samples at ss_cold on the schematic, the least saturation margin was 3.83 mV against 10.45 mV at nominal devices, with a standard deviation of 2.67 mV, and the supply current over 40 samples reached 58.29 uA at ff_cold, which leaves less room for more reference current than the 5.7 % of RV-7 at nominal devices (studies/review_margins, ``make study-review_margins``).
     - low
     - No change. The rows keep 40 samples. Every sample meets every row, and the specification gives no yield.
     - Not covered beyond the 40-sample rows.
   * - RC-5
     - ``nipsizer sim --param cload=rsrc=10meg`` ran and printed a phase margin with cload taken as rsrc, and the limits reader took empty strings and strings with spaces or '=' in a row's ``at``.
     - low
     - A bench parameter must be a name and one SPICE value without spaces or '=', both on the command line and in ``at``.
     - tests/test_cli_sim.py (test_param_without_equals_fails) and tests/test_spec.py (test_just_outside_fails).
   * - RC-6
     - The generated rin_mismatch row carried its own copy of rin's 100 Ohm and had lost rin's ``at``, so it could drift from the rin row.
     - low
     - rin_mismatch takes its figure, bound, unit and ``at`` from the rin row of the limits file.
     - tests/test_spec.py (test_rin_mismatch_takes_the_rin_row, and a limits file without a rin row fails).
   * - RC-7
     - ``nipsizer layout`` read relative paths from the repository root rather than the caller's folder, and the atomic write replaced a symbolic link with a plain file and needed hard links for its backups.
     - low
     - The layout verb makes its paths absolute before it calls KLayout. The atomic write replaces the link's target and keeps a copy where hard links are refused.
     - tests/test_layout.py (test_layout_verb_takes_paths_from_the_callers_folder) and tests/test_files.py.
   * - RD-1
     - The search judged the binding rows at the five corners of the limits file only, while signoff also runs the six crossings. The hand point with rz at 11.5 um gives 70.06 degrees at the five corners but 57.10 degrees at ff_high_rc_cold with the 10 MOhm source, on the schematic.
     - high
     - The search reads signoff/tia.toml, so every binding row and the constraints of DR-3 are evaluated at the eleven corners that signoff runs.
     - tests/test_optimise.py (test_search_runs_at_the_crossings_too), and the search run of designs/tia.json.
   * - RD-2
     - The extraction and mismatch allowances of the search (rin 10 Ohm, phase margin 4 degrees, Zt 1 %) were taken from the hand point's shifts, and a smaller winner can shift more.
     - medium
     - The winner is only committed after a full signoff run on it, which runs the extracted netlist and the three mismatch rows. A finalist check inside the search is not built.
     - signoff run on designs/tia.json.
   * - RD-3
     - The hand model lies outside its band at ss_hot (m2.gds 30.37 uS against 50.73 uS) and at ff_hot (m16.gds 4.17 uS against 2.68 uS). Both devices have their source above their bulk, and the tables are swept with source and bulk tied.
     - medium
     - Fixed. The tables carry a VSB axis from 0 to 0.8 V, and the hand model looks up every device at its own source-bulk voltage. m2.gds is now 24.05 uS against 24.57 uS at ss_hot and m16.gds 1.547 uS against 1.445 uS at ff_hot on designs/tia.json (studies/hand_prediction, ``make study-hand_prediction``).
     - tests/test_hand_prediction.py::test_prediction, every figure of both design points at the five corners.
   * - RD-4
     - The cell-level prediction test cannot see the bootstrap of DR-8, because in the two-stage cell the bootstrapped gate of M2 sets only the second pole.
     - low
     - DR-8 names the one-stage stand-in tests only.
     - tests/test_hand.py (test_equation_2_3_at_one_kilohm, test_bootstrap_at_ten_megohm).
   * - RD-5
     - A non-finite margin in the op table could pass the search's saturation bound, since min() keeps or drops a NaN by order.
     - low
     - An op run with a non-finite margin gives no figure, which violates.
     - tests/test_optimise.py (test_non_finite_margin_fails_the_op_run).
   * - RD-6
     - The enqueued hand point was mapped onto unit-finger mirror groups, which made M1 six fingers wide and failed the width pre-screen, so it never ran a bench.
     - low
     - The search space is a window around the hand point for each transistor, and the hand point is enqueued unchanged.
     - tests/test_optimise.py (test_enqueued_hand_point_comes_back, test_windows_hold_the_hand_point).
   * - RD-7
     - A bench that crashed scored closer to feasible than one that ran and missed by far.
     - low
     - A missing figure is scored like a bound that was not reached.
     - tests/test_optimise.py (test_missing_figure_ranks_behind_a_large_miss).
   * - RD-8
     - The segment length for 32 kOhm came 1.6 % short for rhigh at 0.75 um, because the resistor table had only 0.5, 1 and 2 um widths.
     - low
     - The resistor table has seven widths from 0.5 to 2 um.
     - tests/test_optimise.py (test_segment_length_against_ngspice, within 0.5 % of a direct op).
   * - RD-9
     - ``make netlist`` wrote cells/tia.spice through Hdl21, so the rebuilt check compared Hdl21 with itself.
     - low
     - ``make netlist`` uses the plain writer only, and ``make netlist-hdl21`` writes build/cells/tia.spice.
     - The rebuilt check of signoff run.
   * - RD-10
     - The netlist check took w=20m (millimetres) and an m=2 written with spaces.
     - low
     - A size must be in um, and the check reads names and values with spaces around the equals sign.
     - tests/test_netlist.py.
   * - RD-11
     - A search with more than one worker cannot be repeated from its seed, because the order in which trials finish steers the sampler.
     - low
     - Fixed. Proposals are asked in fixed batches in the main process and told in trial order, and only their simulation runs on the workers, so the same seed, batch size and trial count give the same trials on any number of workers.
     - tests/test_optimise.py::test_batches_repeat_on_one_and_three_workers and test_same_batch_size_repeats_and_another_may_differ, on a stand-in block.
   * - RD-12
     - The objective leaves out the MIM capacitor, so Cc costs nothing in the search.
     - low
     - Kept, because the plan's objective is gate and resistor area. The doc states it.
     - Not covered.
   * - RL-1
     - The search proposes points that the layout script refuses. strips_of cannot put M9 after an odd count of M1, nor M13 after an odd count of M7, and a load finger under 1.0 um has no room for its two drain tracks, yet M1 is sampled from 3 to 12 fingers in steps of one and cut in steps of one, and the load finger from 0.8 to 1.25 um. Of 1000 proposals from the hand-sized point (optuna RandomSampler, seed 1, segment length stubbed), 899 have an odd M1, 278 have the bleed on with an odd M7, 395 have a load finger under 1.0 um, and 956 have at least one of these. designs/tia.json with M1 at three or five fingers, with the bleed on and M7 at three fingers, or with two 0.9 um load fingers is refused (``nipsizer layout``). Such a trial is only rejected at the layout step after op has run at every corner. Shown by a run.
     - high
     - The layout script now puts a new block of diffusion wherever the next finger cannot share a strip, so an odd M1 or M7 gives a second block in the same row (M9 or M13 on its own, 0.6 um away) instead of a refusal. The search keeps the fingers of the pair at 1.5 um or more, of the load at 1.0 um or more and of the two mirror references at 1.5 um or more, the room their rows need for their tracks (TRACKED_FINGER_UM in nipsizer/optimise.py). No search has run since (nipsizer:search_matched).
     - tests/test_optimise.py::test_proposed_points_can_be_drawn and test_sampled_points_can_be_drawn, which now run the layout script on each point, and test_tracked_rows_keep_fingers_wide_enough.
   * - RL-2
     - The search tests pass on points that cannot be drawn. test_proposed_points_can_be_drawn and test_sampled_points_can_be_drawn never run the layout script, and all five points of the second (RandomSampler, seed 11) have M1 at one finger and are refused by ``nipsizer layout`` ("m8+m1+m9 cannot share diffusion in the order drawn"). test_bias_row_cut_to_the_cell expects the cut to give M8 two fingers and M1 three, and that point is refused as well. Shown by a run.
     - medium
     - Both tests now draw every point with the layout script and accept only a drawn cell or a refusal for width when the estimate is past the slack. test_bias_row_cut_to_the_cell was recomputed for the ring that the row of M8, M1 and M9 now has, and the cut it gives (M8 two fingers, M1 two) is drawn.
     - tests/test_optimise.py.
   * - RL-3
     - The dummies do not give the end fingers of the pair the neighbours of the inner ones. In build/gds/tia.gds the pair's gates are 0.68 um apart, but each dummy stands on its own diffusion with its gate 2.2 um from the nearest gate of the array, so both end fingers of ABBAABBA, which are M3's, sit at a diffusion edge and no finger of M4 does. The load row ABBA has no dummies, so both fingers of the diode M5 are at the edges and both of M6 inside. The kit's model has no stress terms (kuo and kvsat are 0, and its wrapper passes no sa or sb), so no sign-off row can see the offset that this gives. The geometry was shown by a run. The offset is reasoned.
     - medium
     - Each dummy of the pair now stands 0.3 um of active from the array (DUMMY_SPACE), which brings its gate to 1.28 um from the end gate of the array against the array's 0.68 um pitch (2.2 um before). It keeps its own diffusion, because a dummy that shared the end strip could not have its source and drain on vdd. The end fingers of ABBAABBA are still M3's. The load row keeps no dummies, which the issue asks for the pair only. No row of the specification can see the offset, because the kit's model has no stress terms.
     - tests/test_layout.py::test_pair_has_a_dummy_at_each_end for the placement; the offset is not covered.
   * - RL-4
     - The guard-ring rule passes a ring that is held to its supply only through its own diffusion. A stand-in drawn with the sketch of tests/test_guard_ring.py, whose metal1 is cut into one island over each of its 56 contacts and whose vdd label sits on one island, passes every condition, because the contact reach counts contacts under any metal1 and the tie check floods through the tap. Shown by a run.
     - low
     - The rule now floods from each piece of metal1 that holds ring contacts through the metal stack alone, and a piece that reaches the ring's supply label only through the tap fails the ring.
     - tests/test_guard_ring.py::test_metal_cut_into_pieces.
   * - RL-5
     - The bias mirrors are next to their references but not matched to them. In the row D8 S D1 S D1 S D9, M8 and M9 are single fingers at the two diffusion edges without dummies and are turned opposite ways (M8's drain on the left, M9's on the right), while M1's four fingers lie inside. M1's centroid lies 5.95 um from M8's gate and M9 11.9 um from it (gate positions read from build/gds/tia.gds). M10 is the edge finger of its row, and M12 has four fingers turned one way and three the other. The geometry was shown by a run. The ratio error under a gradient is reasoned.
     - low
     - Accepted. The bias mirrors set currents whose ratio errors the mismatch rows see through rin, supply current and Zt, and each mirror is drawn from one unit finger next to its reference as the issue asks. Dummies and a symmetric order for M8 and M9 were not drawn.
     - rin_mismatch, supply_current and zt_match in signoff run.
   * - RL-6
     - The n-tap ring does not set the pair apart. One n-well polygon (0 to 18.47 um by 86.645 to 107.795 um) holds the pair, M10 and M7, and M12, whose drain is g2, so the ring ties the pair's well but shares it with the second stage. The NMOS devices on the input node, M1 and M2, have tap rails only, although the row of M1 is about 14.6 um wide and leaves room for the 2.4 um that a ring adds. The well was shown by a run. The rest is reasoned.
     - low
     - The rows of M8, M1 and M9 and of M2, both on the input node, now have p-tap rings tied to vss, and ``make guard-ring`` checks all four rings. The pair keeps its well with the PMOS mirror rows, because a second well would need the n-well space of the kit between them.
     - tests/test_layout.py::test_cell_rings_pass_the_rule, ``make guard-ring`` in CI.
   * - RL-7
     - sat_margin.py skips dummies by their voltages rather than by their names, so a working device whose terminals have all collapsed to one potential is skipped as well. A table with M2 at vds 0.8 mV, vgs 0.5 mV and vdss 100 mV (a margin of -99 mV) gives a least margin of 220 mV from M1, with M2 left out. At tt the pair's dummies read vds and vgs of 0 with vdss 108 mV, the same signature. The tied-off condition also adds nothing to the diode condition at 1 mV. Shown by a run of margins on a stand-in table.
     - low
     - Open. An extracted netlist keeps no device names, so the rule goes by voltages. A collapsed working device carries no current, and the rin, supply-current and Zt rows see it.
     - tests/test_sat_margin.py::test_collapsed_device_is_counted, a listed miss (strict xfail).
   * - RL-8
     - The IR-drop section calls the hand calculation the bound, but it uses the typical column of Magic's extraction rules at ff_cold. The kit's high-end column (0.135 Ohm per square in metal1, 0.103 in metal3, 20 Ohm per via1 or via2 cut) applied to the section's own terms gives a PMOS spread of about 190 uV against 108.7 uV, and metal and cuts are more resistive at the hot corners while the bias currents hardly change. The spread stays within 0.5 mV. Reasoned.
     - low
     - The section now says that the hand figure uses the typical column and that the kit's high-end column gives about 190 uV for the PMOS group, still within 0.5 mV.
     - studies/ir_drop (``make study-ir_drop``) for the typical column; the high-end figure is reasoned.
   * - RL-9
     - The fault m2_tenth is caught at one corner only, with 8 Ohm to spare. In the sign-off run of commit d91401f it gave rin 108.01 Ohm at ss_hot, and the other ten corners were under 100 Ohm, because the loop divides M2's lost gm. A point with a few Ohm more margin in rin would let the fault through. The faults check was shown by a run. The risk is reasoned.
     - low
     - Accepted. The fault is the issue's (a tenth of M2's width), and it is caught for the right reason, rin at ss_hot. The margin of the catch follows the design point's own rin margin.
     - The faults check of signoff run.
   * - RL-10
     - The results table of the TIA description names no run for its column after the matched layout. It says "the sign-off run of commit AFTER_COMMIT", and its saturation_mismatch entry is SAT_AFTER. The sign-off run of commit d91401f (SIGNOFF PASS) gives saturation_mismatch 23.83 mV at ss_cold, sample 4, and the other entries of the column agree with it. Shown by a run.
     - low
     - The table names the sign-off run of commit a0f3960, the last layout of this step, which gives 37.29 mV at ss_cold (M2).
     - doc/tia.rst, checked against report.json of that run.
   * - RL-11
     - The area comparison leaves out the dummies that the layout draws. The 301.9 um2 of the matched point, set against 303.9 um2 of the search's winner, excludes the two R dummy bars (35.7 um2, four times what they would have been at the 1 um width of the search's winner), the two Rz bars (11 um2) and the pair's two dummy fingers (3.8 um2), and the search's objective counts none of them. Reasoned from the design point.
     - low
     - The TIA description now says that the area of the design point leaves out the dummies, as the search's objective does.
     - doc/tia.rst.
   * - RL-12
     - Nothing judged the antenna rules. signoff's DRC leaves them out, and the cell's ports sense and vref reach only the bare gates of the pair (M3 and M4), with no diode in the cell, so the charge that their metal collects during processing goes to those gates alone. Reasoned.
     - medium
     - ``make antenna`` runs the kit's antenna deck (rules Ant.a to Ant.i) on the cell and the two-channel tile, and CI stops when it fails. ``make antenna`` after the merge of the tile passes all 31 rules on the 45 gates of the cell and the 90 gates of the tile. The deck counts the source, drain and tap diffusion of a net as a diode when it exceeds 0.16 um2, so only the gates on sense and vref are held to the limits without one (200 for metal, 20 for vias). The wiring that the ports meet outside the tile is not judged, and a diode that joins a net only on an upper metal is credited by the deck at the metal1 step as well.
     - tests/test_antenna.py (a bare gate under long metal fails on Ant.b_Metal1, the same gate with short metal passes, ratios of 201.5 and 198.5 either side of the limit, the real cell passes, and missing or broken inputs fail), with the late diode as a listed miss (strict xfail), and the antenna step of .ci/run.
   * - RT-1
     - The tile is not the tile that the array uses. The port table of the TIA description ties sense to in at the tile level, but tia_tile2 keeps in_0, sense_0, in_1 and sense_1 as four ports and its schematic leaves them apart as well, so each channel's regulation loop is open in the signed-off tile. LVS passes with 56 devices and 11 ports (``signoff run signoff/tia.toml --only drc,lvs`` at commit 074c731), and the joint that closes each loop, with its wiring on the input node, is left to the array and judged by nothing. Shown by the LVS run, with the need for the joint reasoned from the port table.
     - medium
     - Kept as the issue gives it: the tile has each channel's in, sense, out and ibias as its own ports, because it stands for the abutment of two channels in the row tile, and sense is a port of its own so that the loop can be broken for the stability probe. The joint of sense to in belongs where the channel meets its electrode line, and the port table of the TIA description now says so. Nothing in the sign-off checks that joint yet.
     - Not covered: the joint is outside the cell and the tile.
   * - RT-2
     - The tile script guards its input against the 20 um pitch, not against the 19.38 um that tiles. A copy of build/gds/tia.gds with its n-well drawn out to 19.6 um is tiled by ``nipsizer tile`` with exit 0, and signoff's DRC of that tile fails NW.b once at (19.8, 99.27), while the wide cell alone passes. ``make tile`` reads only what the layout script has drawn, which refuses such a cell, so the sign-off catches the case that the command lets through. Shown by a run on a patched copy under /tmp.
     - low
     - The tile script now refuses a cell wider than 19.38 um, the width that tiles, as the layout script does.
     - tests/test_layout.py::test_tile_refuses_a_cell_it_cannot_place (an n-well out to 19.6 um).
   * - RT-3
     - The tile script places the vdd and vss straps 1.5 um above the bottom of their trunks and the vref strap at the height of the vref bar, on Metal4, without checking them against each other or against the cell's own Metal4 (the stack of the MIM capacitor), so a design point that moves a supply's lowest track or the capacitor onto a strap would give a shorted tile that the script writes without complaint. Only signoff's DRC and LVS would catch it. Three points drawn from designs/tia.json (a six-finger pair, M2 at six fingers and R in three 14 um segments) tile cleanly in DRC and LVS, and no point was found that collides. Reasoned, with the three points shown to pass.
     - low
     - The tile script now refuses straps that come within 0.21 um of one another or of either channel's own Metal4.
     - tests/test_layout.py::test_tile_refuses_a_cell_it_cannot_place (Metal4 of the cell under the vdd strap of the second channel).
   * - RT-4
     - The antenna check passes any report that lists at least one rule, and it does not ask for the antenna rules. ``nipsizer antenna --deck`` with a deck whose only rule is a width check prints "pass, 1 rules on 45 gates" and exits 0. ``make antenna`` passes no deck and takes the kit's, so only a wrong ``--deck`` or a changed kit deck that leaves out its antenna rules would pass in this way. Shown by a run with a deck under /tmp.
     - low
     - The check now refuses a report that lists any rule whose name does not begin with Ant., as every rule of the kit's antenna deck does.
     - tests/test_antenna.py::test_garbled_report_fails (a report of M1.a only, and one with M1.b among the antenna rules).
   * - RS-1
     - Shown by a run. The searched gm/ID mostly does not set the finger, which sits at its track floor or at 10 um: at the signed-off point's other sizes, m15's gm/ID from 4 to 18 and m2's from 4 to 18 all give the floor, and in 1500 random proposals a group's finger was held with the searched gm/ID more than 5 % away in 752 (m11) to 1167 (m15, m16) of them. The sampler then sees flat regions.
     - medium
     - Not fixed. The count would have to follow from the width that the gm/ID gives, or each group's gm/ID range be held to what its count and current can reach. A point at a clamp maps back to the gm/ID at which its finger carries its current.
     - tests/test_tia_space.py::test_clamped_proposals_map_into_the_space_and_back; the flat regions themselves are not covered (nipsizer:search_matched).
   * - RS-2
     - Shown by a run. The branch currents of tia_space.currents are the nominal ratios of the mirror counts, and ngspice's operating point at tt differs by up to 37 % at the shortest lengths: m9 and m10 6.75 uA claimed against 4.24 uA, m12 12.75 uA against 8.13 uA, with m8, m9 and m1 at 1.5/0.13 um. Over 704 random points saturated at tt the ratio ran from 0.63 to 1.61, so widths are sized for the wrong currents there. The hand model agrees with ngspice within 1 % on these points.
     - medium
     - Not fixed. The README now calls them the nominal currents. Sizing from the hand model's bias at tt would remove the error.
     - Not covered (nipsizer:search_matched).
   * - RS-3
     - Shown by a run. The finger's fixed point swung at L = 0.13 um (7.54, 3.71, 5.23, 4.35, 4.80, 4.52, 4.69, 4.59 um) and stopped after eight steps, so m16 of a random proposal (15 fingers, gm/ID 27.4, 5 uA) came back 68.25 um wide instead of 68.85 um and did not carry its current at its gm/ID.
     - low
     - Fixed. The finger is found by bisection between the smallest and largest widths of the table's grid at which its gm/ID lies on the branch.
     - tests/test_tia_space.py::test_finger_carries_its_current (that m16 among others), test_points_near_the_signed_off_one_map_into_the_space_and_back and test_clamped_proposals_map_into_the_space_and_back.
   * - RS-4
     - Shown by a run. On 90 points around the signed-off one the model's phase margin ran from 0.59 to 1.92 of ngspice's, the supply current to 1.0107 (band 1.01) and the saturation margin to 72.3 against 68.4 mV. All 79 refused points, 30 of them refused on one bound at the band's edge, missed that bound in ngspice.
     - low
     - The phase margin's band is widened to 1.7 and the supply current's to 1.02. studies/search_screen found no wrong refusal among 20 random screened points.
     - studies/search_screen (``make study-search_screen``); the review's 90 points were run from scripts that are not kept.
   * - RS-5
     - Shown by a run. A screened trial stored its predicted figures of the bounds it was predicted to meet, so a point screened on its saturation margin kept a phase margin violation of -0.12 where ngspice missed by 0.40.
     - low
     - Fixed. A screened trial counts every bound as not reached, and a predicted miss adds its squashed violation, so screened trials rank behind every simulated one.
     - tests/test_optimise.py::test_screened_trials_are_not_evaluated.
   * - RS-6
     - Shown by a run. A source-bulk voltage past the tables' 0.8 V was held to 0.8 V without a word: the pair reached 0.804 and 0.816 V at ff_hot, and a variant of the signed-off point with m15's source at 0.928 V at ss_hot settled ncas at 0.928 V where ngspice put it at 0.561 V with m15 in triode. Those points were refused for other misses that ngspice confirmed.
     - low
     - Fixed. A source-bulk voltage more than 10 mV past the grid refuses the prediction, so the point is simulated. The tables still end at 0.8 V.
     - tests/test_hand_prediction.py::test_source_bulk_just_past_the_grid.
   * - RS-7
     - Shown by a run, and reasoned for the widths. The digest of the search space left out the tables, the reach of each group's length, the row-width constants and the mismatch coefficients, so build/tables and tests/cases/tables gave one digest, and a change of RING_UM moved m3's reach with the same digest.
     - low
     - Fixed. The description holds the reach, the row constants, the segment limit, the mismatch coefficients and the digest of the kit's models. The tables' own grid is not in it.
     - tests/test_optimise.py::test_tia_block_digest_follows_its_space.
   * - RS-8
     - Shown by a run. The search's lengths 0.15, 0.2, 0.4, 0.6 and 0.8 um are not on the table grid, and at 0.15 and 0.2 um ID/W looked up by gm/ID lies 4 to 6.5 % below ngspice (gm/ID within 1.8 %).
     - low
     - Not fixed. The widths of such points are a few per cent off their sampled gm/ID, and every point the search keeps is simulated.
     - Not covered.
   * - RS-9
     - Reasoned. The area law understates rppd's mismatch at 0.5 um width by 14 % on average and up to 24 % (studies/resistor_mismatch), so at the Zt bound's edge three standard deviations of the law are 2.3 to 2.6 true ones.
     - low
     - Not fixed. It matters only if a narrow rppd R wins. rhigh follows the law within 8 % in all chains but one.
     - Not covered.
   * - RS-10
     - Read. The README gave 60 steps for the bias solve and said the nodes were updated together, while the code takes 90 steps and updates them in turn.
     - low
     - Fixed in the README's section on the hand model.
     - The README.
