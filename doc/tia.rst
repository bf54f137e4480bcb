Transimpedance amplifier
========================

The TIA converts the electrode current of one array row into a voltage for the row's lock-in channel. The input current enters the source of the common-gate device M2, and its drain current develops the output across the load resistor R (32 kOhm nominal) to vdd. A two-stage regulation amplifier compares the input node with vref and drives the gate of M2, so the input node is held at vref and the input resistance of the common-gate stage is divided by the loop gain. M1 sinks the standing current of M2. An optional PMOS bleed (M13) feeds part of that current into the output node, so that M2 can carry more than R. Every current is mirrored from the reference on ibias. The topology follows the thesis "CMOS Electrochemical Camera for Biological Cell Impedance Imaging" (section 2.2) with the changes that the 1.2 V supply forces.

The signed-off cell is designs/tia.json, the least-area point of nipsizer's search, which starts from the hand-sized point designs/tia_hand.json. The hand-sized point's notes give the reason for each of its sizes, and it stays as the reference that the hand prediction and the studies use. ``make netlist`` writes cells/tia.spice from the signed-off point with nipsizer's plain writer, ``make netlist-hdl21`` writes the same netlist through Hdl21 for the sign-off's rebuilt check, and ``make layout`` draws build/gds/tia.gds with KLayout and the SG13_dev PCells. Both writers give the same text, so the header line names ``make netlist`` rather than either writer.

Signed-off design point
-----------------------

==========  ======  ===================  ====  ===================================================
Device      Type    W / L (um)           ng    Role
==========  ======  ===================  ====  ===================================================
M1          NMOS    21.2 / 2             4     input bias sink, four times M8
M2          NMOS    47 / 0.2             5     common-gate device
M3, M4      PMOS    25.2 / 0.3           4     regulation pair (subcircuit tia_pair), sense and vref
M5, M6      NMOS    3.8 / 0.6            2     mirror load of the pair (in tia_pair)
M7          PMOS    14.92 / 1.5          4     tail, four times M10
M8, M9      NMOS    5.3 / 2              1     lower bias diode and its copy into the PMOS diode
M16         NMOS    7.2 / 4              1     upper bias diode, stacked on M8 under ibias
M15         NMOS    10.4 / 1             2     cascode of M9, gate on ibias
M10         PMOS    3.73 / 1.5           1     PMOS bias diode
M11         NMOS    4.5 / 0.6            5     second stage, drives the gate of M2
M12         PMOS    26.11 / 1.5          7     second-stage load, seven times M10
R           rhigh   2 / 8.92             5     load resistor, 32 kOhm nominal at tt, five segments in series
Rz          rppd    0.5 / 11             2     nulling resistor, two segments in series
Cc          cmim    11.25 / 11.25              Miller capacitor, about 192 fF
dummies     PMOS    6.3 / 0.3            1     one at each end of the pair's row (in tia_pair), tied to vdd
dummies     rhigh   2 / 8.92                   one bar on each side of R, tied to vss
dummies     rppd    0.5 / 11                   one bar on each side of Rz, tied to vss
==========  ======  ===================  ====  ===================================================

The options are amplifier = two_stage, bleed = off and cascode = off, with vref at 0.35 V and 3 uA on ibias. Without the bleed, R and M2 carry the same current, and the search made M2 wide and short (five 9.4 um fingers at L = 0.2 um) for its gm at that current. R is rhigh, which needs less area for 32 kOhm than rppd but spreads more over the corners. Every gate, source and drain of a dummy is tied to one supply, so the dummies carry no current. They are in cells/tia.spice so that LVS matches them, and sat_margin.py skips them because they sit within 1 mV of their supply.

The point is the search's winner (trial 1781, see the next section) with its mirrors redrawn for the matched layout, as its made_by entry records. The search sizes each transistor on its own, so the winner had M1 at L = 2 um against M8 and M9 at 4 um, and M10, M7 and M12 at three different lengths. studies/matched_mirrors (``make study-matched_mirrors``) puts each mirror group on one unit finger with whole finger counts and runs the search's full report on each choice. The NMOS group takes L = 2 um and a 5.3 um finger, because a 3.55 um finger at that length raises M8's gate-source voltage by about 20 mV and leaves M15 only 36 mV of saturation margin at ss_cool. M1 then carries four times M8's current instead of 3.6 times. The PMOS group takes M10's finger of 3.73 um by 1.5 um, with M7 at four and M12 at seven fingers (3.9 and 7.1 times before). M5 and M6 have two 1.9 um fingers each, because their common-centroid row needs an even count and room for two drain tracks over the channel. R was widened from 1 um to 2 um. With the dummies in the netlist the mismatch samples fall differently, and the 1 um wide R gave Zt 3.03 % below its copy in one sample at ss_cold on the schematic (standard deviation 1.15 %), so the winner's -2.50 % had been a favourable draw. At 2 um the deviation halves. The gate and resistor area is 301.9 um2, against 303.9 um2 for the search's winner and 546.8 um2 for the hand-sized point. Like the search's objective, it leaves out the dummies (about 50.5 um2).

The cell is 18.96 um wide and 109.49 um tall (2076.0 um2 by the sign-off's bounding box, against 2421.7 um2 with the earlier layout of the winner).

The figures below are the worst over the five corners and the six crossings of ``signoff run signoff/tia.toml`` (extracted netlist, rc parasitics). The column before the matched layout is the sign-off of the search's winner with the earlier layout (commit 3737f2d with designs/tia.json added, and the same figures in the clean-clone CI run of commit a8f76ce). The column after it is the sign-off run of commit a0f3960. Both verdicts were SIGNOFF PASS.

=====================  =============  ==============================  ==============================
Row                    Limit          Before the matched layout       After it
=====================  =============  ==============================  ==============================
rin                    at most 100    89.98 Ohm at ss_hot             82.19 Ohm at ss_hot
zt_flatness            -1 to 1        -0.0080 dB at ss_cold           -0.0085 dB at ss_cold
phase_margin           at least 60    61.52 deg at ss_low_rc_hot,     64.25 deg at ss_low_rc_hot,
                                      10 MOhm                         10 MOhm
supply_current         at most 60     50.98 uA at ff_hot              54.54 uA at ff_hot
width                  at most 20     19.52 um                        18.96 um
startup                at least 1     1 at every corner               1 at every corner
rin_mismatch           at most 100    94.58 Ohm at ss_hot             87.20 Ohm at ss_hot
saturation_mismatch    at least 0     18.16 mV at ff_hot              37.29 mV at ss_cold (M2)
zt_match               -3 to 3        -2.50 % at ss_cold              1.28 % at ff_hot
transimpedance         28.8 to 35.2   19.26 to 46.31 kOhm             19.18 to 46.43 kOhm
                                      (stretch, missed)               (stretch, missed)
noise                  at most 1.9    3.69 nA at ff_hot_low_vdd       4.74 nA at ff_cold
                                      (stretch, missed)               (stretch, missed)
large_signal           -1 to 1        -0.53 dB at ss_cold             -1.17 dB at ss_cold
                                                                      (stretch, missed)
=====================  =============  ==============================  ==============================

The matched point gained 7.8 Ohm of rin and 2.7 degrees of phase margin, because M1 and M7 carry more current, which raises the gm of M2 and of the pair. The same currents cost 3.6 uA of supply current, which leaves 5.5 uA of margin at ff_hot, and they lower out at ss_cold by R times the extra 1.2 uA in M2. That costs M2 saturation margin at ss_cold and pushes the large_signal stretch row to -1.17 dB. The noise rose from 3.69 nA to 4.74 nA, because M1 copies M8's noise four times instead of 3.6 times and M8 is shorter. On the extracted netlist a diode's gate and drain pieces lie tens of uV apart, and sat_margin.py used to skip a diode only within 2 uV. The first sign-off run of the matched layout (commit 94019ad) therefore reported 4.0 mV of saturation margin, which was the diode M8 at ff_hot. sat_margin.py now skips a device whose drain-source and gate-source voltages lie within 1 mV of each other, and the figure after the layout is the least over the working devices. Whether a diode also set the figure before the layout was not checked. The transimpedance row is missed by far at both ends (8 of 11 corners outside), because rhigh spans 0.596 to 1.454 of its typical value over the corners. The row is a stretch row and out of reach with rppd too (DR-6), so the search, whose objective is area, did not keep rppd.

Least-area search
-----------------

``nipsizer size tia`` searches the sizes around the hand-sized point with optuna's TPE sampler, as the README describes. Because the layout draws each mirror from one unit finger, a copy (M1 of M8, and M7, M12 and M13 of M10) takes the length and finger width of its reference, and only its finger count is searched. The pair M3 and M4 and the load M5 and M6 are drawn as common-centroid rows, so their finger counts are searched in even steps. A point is feasible when every binding row and the constraints of DR-3 (Zt within 3 % of R, and VDS - VDsat of at least 50 mV on every transistor) are met at the five corners of the limits file on the schematic netlist, with rin held to 90 Ohm, the phase margin to 64 degrees and Zt to 2 % to leave room for extraction and mismatch. The feasible points of least area are then run at the six crossings as well, and the first that passes there is the winner.

The hand-sized point is not feasible. Its saturation margin is 9.9 mV (M15 at ss_cool) against the 50 mV of DR-3, although every binding row passes. The search's runs differ a great deal from one to another, because TPE with seven workers in about 40 parameters can settle in a region of the space that it does not leave. The recorded runs are these.

==========  ==========================================  ======  ========  ==============================
Commit      Space and order                             Trials  Feasible  Result
==========  ==========================================  ======  ========  ==============================
391b851     windows, layout last                        1813    91        first feasible at trial 1087,
                                                                          least area 303.9 um2 (trial 1781)
177e814     windows, layout last                        1807    0         stopped on rows too wide to draw,
                                                                          with an uncommitted Makefile change
4def0ce     windows, layout after op, rows cut to fit   1334    0         best phase margin 37 degrees
3737f2d     loop devices in narrower windows            2000    0         best phase margin 49 degrees
==========  ==========================================  ======  ========  ==============================

Each run was ``nipsizer size tia --seed 7 --jobs 7 --study tia`` with the trial count given, on the commit named, and studies/search/attempts.txt sums up their journals. The first run was stopped after 1813 of its 3000 trials to change the code, and its trials were kept. designs/tia.json is its trial 1781, picked from the stored study by ``nipsizer size tia --trials 0`` on commit 3737f2d, which runs the feasible points in order of area at the crossings. Trial 1781, the least, met everything there. The run on commit 525eea7 is left out of the table: its width estimate refused every trial after the first, and its journal was not kept. The speedup of more workers and the trials to the first feasible point for TPE and for random sampling are measured by benchmarks/search_speedup.py (see the closing note of the step for the figures of one run).

Ports
-----

=========  =========  ============================================================
Port       Direction  Function
=========  =========  ============================================================
in         input      current input, source of M2 and drain of M1
sense      input      inverting input of the regulation amplifier, tied to in where the channel meets its electrode line
vref       input      reference level of the input node, 0.35 V in the signed-off point
out        output     voltage output, drain of M2, vdd less R times the current of M2
ibias      input      bias reference current, 3 uA sunk into the cell; the pin sits two NMOS gate-source voltages above vss
vdd, vss   supply     1.2 V supply and ground
=========  =========  ============================================================

Every binding row is met with 3 uA on ibias, as the benches drive it, and every branch current scales with it. On the schematic netlist 2.7 uA lowered the supply current at ff_hot from 54.55 uA to 49.27 uA and raised rin at ss_hot from 80.47 Ohm to 89.2 Ohm (points F and G of studies/matched_mirrors, ``make study-matched_mirrors``). Extrapolated from these runs, the 54.54 uA of the sign-off run of commit a0f3960 (the table above) reaches the 60 uA limit with about 10 % more reference, and its 82.19 Ohm reaches the 100 Ohm limit with about 18 % less. The noise figures are for a noiseless reference, and noise current on ibias reaches the input four times larger, because M1 has four fingers of M8's size and nbias is not filtered.

sense is a port of its own so that the loop can be broken between in and sense for the stability probe on the extracted netlist. Without the bleed, R carries the whole current of M2, which M1 sets.

out must be loaded with at least 30 fF. The benches load it with 0.1 pF for the mixer input and its wiring, and with a lighter load the hand-sized point's phase margin falls below 60 degrees at ff_hot with an open source (58.28 degrees with no load, in studies/output_load, ``make study-output_load``). The study has not been run on the signed-off point.

Supply trunks and IR drop
-------------------------

A mirror copies its reference only as well as the sources of its fingers sit at one potential. In the layout of the signed-off point the NMOS mirror is one row of shared diffusion (M8, M1 and M9, with the strips D8 S D1 S D1 S D9 from left to right), and the PMOS mirror is two rows, M10 with M7 (D10 S D7 S D7 S) and the seven fingers of M12 above them. The source strips of a row drop in metal1 to the row's own supply rail, which is metal1 0.34 um tall across the cell. Each rail meets its supply trunk, metal3 1.0 um wide, through two via1 and two via2 cuts side by side. The vdd and vss labels are at the bottom of the cell by R, so the current of the mirror rows runs up the trunks. The sources of one group must lie within 0.5 mV of each other at ff_cold, where the bias currents are largest.

The hand calculation reads the rails, source strips, cuts and trunks from build/gds/tia.gds and the branch currents from op of cells/tia.spice at ff_cold. It uses the sheet resistances of Magic's typical extraction, 0.110 Ohm per square in metal1, 0.088 Ohm per square in metal3 and 9 Ohm per via1 or via2 cut. The drop of each source strip is summed from the trunk at the group's lower rail, so the current of the other rows in the trunk below cancels between the sources. The check runs op at ff_cold on the netlist of ``signoff extract signoff/tia.toml`` and reads the source node of every finger of the group as a drop from its supply port. The two references differ, so only the spreads compare. All figures in this section come from ``make study-ir_drop`` (studies/ir_drop) on commit a0f3960.

=======  ==========  =======
Device   Current     Fingers
=======  ==========  =======
M8       3.000 uA    1
M1       12.640 uA   4
M9       3.072 uA    1
M10      3.071 uA    1
M7       12.334 uA   4
M12      21.786 uA   7
=======  ==========  =======

The vss trunk runs at x = 18.06 um and meets the NMOS row's rail at y = 39.15 um. The strips lie to the left of the trunk, so each rail segment carries the current of the strips beyond it.

===============================================  =======  ==========  ================  ===============
Term, NMOS group                                 Squares  Resistance  Current           Drop
===============================================  =======  ==========  ================  ===============
2 via1 and 2 via2 cuts at the rail                        9.000 Ohm   18.71 uA          168.4 uV
rail, trunk to the strip at x = 13.65 um         12.97    1.427 Ohm   18.71 uA          26.7 uV
rail, on to the strip at x = 8.89 um             14.00    1.540 Ohm   12.48 uA          19.2 uV
rail, on to the strip at x = 4.13 um             14.00    1.540 Ohm   6.16 uA           9.5 uV
each strip, 0.73 um from the active area         4.56     0.502 Ohm   6.16 to 6.32 uA   3.1 uV
===============================================  =======  ==========  ================  ===============

==========  ==========  ======================  ======================
Strip       Fingers     Hand, from the trunk    Extracted, from vss
==========  ==========  ======================  ======================
x = 4.13    M8, M1      226.9 uV                539.3 uV
x = 8.89    M1, M1      217.5 uV                540.1 uV
x = 13.65   M1, M9      198.2 uV                536.6 uV
spread                  28.7 uV                 3.5 uV
==========  ==========  ======================  ======================

The vdd trunk runs at x = 16.76 um and meets the rail of M10 and M7 at y = 98.88 um and that of M12 at y = 104.485 um, so 5.605 um of trunk between them carries the current of M12.

===============================================  =======  ==========  ================  ===============
Term, PMOS group                                 Squares  Resistance  Current           Drop
===============================================  =======  ==========  ================  ===============
M10 and M7, 2 via1 and 2 via2 cuts                        9.000 Ohm   15.41 uA          138.7 uV
M10 and M7, rail to the strip at x = 13.59 um    9.32     1.026 Ohm   15.41 uA          15.8 uV
M10 and M7, rail on to x = 9.83 um               11.06    1.217 Ohm   12.32 uA          15.0 uV
M10 and M7, rail on to x = 6.07 um               11.06    1.217 Ohm   6.16 uA           7.5 uV
trunk between the two rails                      5.61     0.493 Ohm   21.79 uA          10.8 uV
M12, 2 via1 and 2 via2 cuts                               9.000 Ohm   21.79 uA          196.1 uV
M12, rail to the strip at x = 13.59 um           9.32     1.026 Ohm   21.79 uA          22.3 uV
M12, rail on to x = 9.83 um                      11.06    1.217 Ohm   15.56 uA          18.9 uV
M12, rail on to x = 6.07 um                      11.06    1.217 Ohm   9.34 uA           11.4 uV
M12, rail on to x = 2.31 um                      11.06    1.217 Ohm   3.11 uA           3.8 uV
each strip, 0.73 um from the active area         4.56     0.502 Ohm   3.08 to 6.23 uA   1.5 to 3.1 uV
===============================================  =======  ==========  ================  ===============

===============================  ==============  ======================  ==========================
Strip                            Fingers         Hand, from the trunk    Extracted, from vdd
===============================  ==============  ======================  ==========================
M10 and M7, x = 6.07             M10, M7         180.0 uV                579.5 uV
M10 and M7, x = 9.83             M7, M7          172.5 uV                578.8 uV
M10 and M7, x = 13.59            M7              156.0 uV                565.3 uV
M12, x = 2.31                    M12             264.8 uV                574.0 uV
M12, x = 6.07, 9.83, 13.59       M12, M12 each   262.6, 251.2, 232.3 uV  582.9, 579.2, 583.8 uV
spread                                           108.8 uV                18.5 uV
===============================  ==============  ======================  ==========================

The three M12 strips that two fingers share cannot be told apart in the extracted netlist, so their values are given in no particular order. Both groups are within the limit, by hand and after extraction. The PMOS group has the larger hand spread, and half of it is the difference between the via drops of its two rows (57.4 uV), because M12 draws more current than M10 and M7 together through as many cuts. M12's own rail adds 56 uV.

The extracted spreads are about an eighth (NMOS) and a sixth (PMOS) of the hand figures. Two features of Magic's resistance network account for this. The kit's Magic extraction rules give the n-well no sheet resistance, so the n-well that holds both PMOS rows joins their ntap rails through the tap contacts, in parallel with the via cuts and the trunk. The network also joins some source strips to their rail at the edge of a tile rather than at the strip, and gives the rails less resistance than their squares do. The extracted check is therefore the optimistic figure, and the hand calculation is the one that bounds the drop. The hand calculation stops at the edge of the active area, so the metal1 over the channel and the diffusion contacts are left out, and the study runs at ff_cold only. It uses the typical column of Magic's rules. The kit's high-end column (0.135 Ohm per square in metal1, 0.103 Ohm per square in metal3 and 20 Ohm per via1 or via2 cut) raises the PMOS spread to about 190 uV by the same terms, still within 0.5 mV (design review RL-8, reasoned and not run).

Second extraction with klayout-pex
----------------------------------

The binding rows are judged after extraction with Magic, and klayout-pex is the alternative extraction. studies/pex_klayout extracts build/gds/tia.gds with klayout-pex 0.6.12 (its 2.5D engine in RC mode, with the technology files that the package carries for the kit and the MIM capacitor kept as a device) beside ``signoff extract signoff/tia.toml``. It puts kpex's ports into the schematic's order by their labels, and runs ac at ss_hot and ff_hot and stb at every corner of signoff/tia.toml on both netlists, with nominal devices. All figures in this section come from ``make pex-compare`` on commit 9a1d02a.

==========================  ======  ========  ========  =================
Figure                      Corner  Magic     kpex      kpex, post-layout
==========================  ======  ========  ========  =================
rin (Ohm)                   ss_hot  82.19     82.40     81.62
flatness (dB)               ss_hot  -0.0036   -0.0038   -0.0034
phase margin, 1k (deg)      ss_hot  98.57     97.73     98.60
phase margin, 100k (deg)    ss_hot  81.48     78.18     82.42
phase margin, 10 Meg (deg)  ss_hot  80.00     76.63     80.98
rin (Ohm)                   ff_hot  45.51     45.48     45.00
flatness (dB)               ff_hot  -0.0011   -0.0011   -0.0010
phase margin, 1k (deg)      ff_hot  89.75     88.04     89.92
phase margin, 100k (deg)    ff_hot  65.89     62.07     66.93
phase margin, 10 Meg (deg)  ff_hot  64.33     60.42     65.42
wiring capacitance (fF)             132.86    100.67    100.67
==========================  ======  ========  ========  =================

``signoff extract`` adds pre_layout=0 to every transistor and postsim=1 to every resistor of Magic's netlist, so that the kit's models leave out their own estimate of the overlap and fringe capacitance of the transistors and of the resistors' contacts, which the extraction holds. kpex 0.6.12 writes neither. Its netlist as written therefore gives 3.3 to 3.9 degrees less phase margin than Magic's at 100k and 10 Meg, and its least phase margin over the eleven corners is 60.42 degrees at ff_hot, against 64.25 degrees at ss_low_rc_hot with Magic's. The post-layout column is kpex's netlist with both switches set, which gives 0.9 to 1.4 degrees more phase margin than Magic's at 100k and 10 Meg. A netlist from kpex must be given the two switches before it is simulated.

kpex finds 32.2 fF less wiring capacitance than Magic. Of this, 24.2 fF lies on floating nodes of Magic's netlist at the bodies of the eleven resistor bars, which load no net. On in, out, g2 and x kpex finds 11 % to 25 % less, which agrees with its higher phase margin once the switches are set. The two tools use their own capacitance rules, and the difference was not traced to layers. rin agrees within 0.57 Ohm and the flatness within 0.0002 dB. The phase margin row holds on all three netlists. The other binding rows, the mismatch samples and the sign-off itself run on Magic's netlist only.

Hand-sized point
----------------

=======  ======  ===================  ====  ===================================================
Device   Type    W / L (um)           ng    Role
=======  ======  ===================  ====  ===================================================
M1       NMOS    16.4 / 4             4     input bias sink, 24.8 uA at tt
M2       NMOS    20 / 0.3             4     common-gate device
M3, M4   PMOS    10 / 0.5             2     regulation pair (subcircuit tia_pair), sense and vref
M5, M6   NMOS    3 / 1                3     mirror load of the pair (in tia_pair)
M7       PMOS    19.8 / 3             2     tail, 8 uA
M8       NMOS    2.75 / 4             1     lower bias diode; M1 and M9 mirror it
M16      NMOS    7.7 / 2              1     upper bias diode, stacked on M8 under ibias
M9       NMOS    2.75 / 4             1     feeds the PMOS bias diode, 4 uA
M15      NMOS    3.3 / 2              1     cascode of M9, gate on ibias
M10      PMOS    9.9 / 3              1     PMOS bias diode
M11      NMOS    4.5 / 1              9     second stage, drives the gate of M2
M12      PMOS    39.6 / 3             4     second-stage load, 16 uA
M13      PMOS    39.2 / 4             4     bleed, 11.7 uA into out
R        rppd    0.5 / 15.48          4     load resistor, 32 kOhm nominal, four segments in series
Rz       rppd    0.5 / 10             3     nulling resistor, three segments in series
Cc       cmim    9.25 / 9.25                Miller capacitor, about 128 fF
=======  ======  ===================  ====  ===================================================

The options of the generator are amplifier = two_stage, bleed = on and cascode = off. The input pair is PMOS so that vref can sit at 0.3 V, the lowest value the plan allows, which leaves M2 the most drain-source voltage at ss_hot. The NMOS bias mirrors M8 and M9 use one 2.75 um by 4 um finger, and the PMOS mirrors M10, M7 and M12 the 9.9 um by 3 um finger of M10, because the kit model does not scale with finger width. M1 breaks that rule: six 4 um fingers do not fit the 20 um cell, so it has four 4.1 um fingers at the W/L of six M8 fingers and carries 24.8 uA at tt, 3 % more than the ratio gives. The bleed uses 9.8 um fingers at L = 4 um, about the W/L of three M10 fingers at a longer channel, which halves its output conductance. M15 holds the drain of M9 near the level of M8's, so the bleed tracks M1 over supply and corners. M16 is wider than M15, which shares the little headroom between M15 at ss_cold and M9 at ff_hot. The channel lengths of the bias chain were set by the noise study (studies/noise, ``make study-noise``), whose fourth attempt is this point.

Layout
------

``make layout`` draws the signed-off point with KLayout and the kit's SG13_dev PCells. Rows are stacked in y and centred on one axis, and every row of transistors is one PCell whose fingers share diffusion, with each finger's gate and each diffusion strip routed on its own. Nets that span rows run on vertical Metal3 trunks, and the loop nodes x, g2 and cz join neighbouring rows only. Where the next finger of a row cannot share a strip with the last (M9 after an odd count of M1, for example), the row goes on in a new block 0.6 um away. The script refuses a point whose mirror groups do not share one length and finger width, and a centroid pair with an odd finger count.

=======================  ==========================================================  ===========
Row, from the bottom     Contents                                                    Tap
=======================  ==========================================================  ===========
R                        five rhigh bars and two dummy bars
M16, M15                 cascode bias, one row each                                  p-tap rail
M8 + M1 + M9             D8 S D1 S D1 S D9, one 5.3 um by 2 um finger each           p-tap ring
M2                       five 9.4 um fingers                                         p-tap ring
Cc, Rz                   MIM capacitor, two rppd bars and two dummy bars
M11                      five fingers                                                p-tap rail
M5 + M6                  ABBA, drains of M5 at the ends                              p-tap ring
M3 + M4                  dummy, ABBAABBA, dummy                                      n-tap ring
M10 + M7                 D10 S D7 S D7 S                                             n-tap rail
M12                      seven fingers of M10's size                                 n-tap rail
=======================  ==========================================================  ===========

The pair is one row of eight 6.3 um fingers in the order ABBAABBA (A is M3 on sense, B is M4 on vref). The tail strips lie between the fingers, M3's drains at the ends and in the middle, and M4's drains between them, so both devices have their centroid at the row's centre and every finger of one has a partner of the other turned the same way. tests/test_layout.py reads the gate nets back from the GDS through the port labels and checks the order and the centroids. A dummy finger of the same size stands on its own diffusion at each end of the row, with gate, source and drain on vdd. Its active area is 0.3 um from the array's, so its gate lies 1.28 um from the array's end gate against the array's pitch of 0.68 um. The row and its dummies sit in one n-well inside a closed n-tap ring, which is the row's own tap rail below, a rail above the gate tracks and two 0.6 um columns 0.6 um outside the dummies, with contacts every 0.36 um under Metal1 and tied to vdd where the vdd trunk crosses its rails. M5 and M6 form the same pattern with two fingers each (ABBA) inside a p-tap ring tied to vss, and the rows of M8, M1 and M9 and of M2, whose drains are the input node, have p-tap rings as well.

The bias mirrors are drawn from one unit finger per group. M8, M1 and M9 share one row, M1's four fingers between the reference M8 at one end and M9 at the other. M10 and M7 share a row, and M12 fills the row above it. The vdd and vss trunks are 1.0 um wide on Metal3 (0.22 um before), and each rail meets its trunk through two via1 and two via2 cuts.

``make guard-ring`` checks both rings with the project's own rule (nipsizer/checks/guard_ring.py, ``nipsizer guard-ring``), and CI runs it after the layout. A ring passes when a closed tap polygon of its kind holds the whole active area of every listed device and dummy, no point of it lies more than 1.0 um from a contact under Metal1, and its metal reaches the label of its own supply and no other. tests/test_guard_ring.py draws a ring with a gap, a missing ring, a ring that leaves a dummy outside, rings tied to the wrong net and a side with no contacts, and each fails. The cell's rings pass (tests/test_layout.py).

R and Rz are folded: each is a stack of parallel bars at one pitch, joined at alternate ends by Metal1 jumpers, with a dummy bar of the same size below and above the stack, both ends tied to vss.

========  =====  ====  ==============  =========  ===========  ==============================
Resistor  Type   Bars  Bar (um)        Pitch      Dummy bars   After extraction
========  =====  ====  ==============  =========  ===========  ==============================
R         rhigh  5     2 by 8.92       3.1 um     2            5 bars of 2 by 8.92 um
Rz        rppd   2     0.5 by 11       1.6 um     2            2 bars of 0.5 by 11 um
========  =====  ====  ==============  =========  ===========  ==============================

LVS matched the cell with its dummies ("28 devices and 7 ports match", the count of instances in cells/tia.spice). The extracted netlist keeps each bar at its drawn size, with the jumpers as wiring resistance, and the transimpedance at tt after extraction is 32.02 kOhm against R's 32 kOhm at tt. These figures come from the sign-off run of commit a0f3960.

Two faults test the layout flow in signoff's faults check. m2_tenth (tests/faults/m2_tenth.patch) cuts M2 to a tenth of its width in designs/tia.json and rebuilds the netlist and the layout, and spec:rin fails with 108.0 Ohm at ss_hot after extraction. resistor_short (tests/faults/resistor_short.patch) makes the layout script draw Metal2 from R's vdd end to its out end, and LVS fails with "the ports out and vdd are shorted".

The hand-sized point can no longer be drawn, because its mirrors do not share one unit finger (M1 has 4.1 um fingers against M8's 2.75 um, and M13 is at L = 4 um against M10's 3 um). Its figures below are from its own sign-off run with the earlier layout.

Row tile
--------

Every array row has its own channel, so the cell is placed once per row at a pitch of 20 um, the width row's limit. ``make tile`` (``nipsizer tile``, nipsizer/layout/tile.py) draws tia_tile2, two cells at that pitch as the row tile places them, and signoff/tia.toml lists it with its schematic cells/tia_tile2.spice, so signoff's DRC and LVS judge the abutment.

=========================  =========  ==========================================================
Port                       Direction  Function
=========================  =========  ==========================================================
in_0, sense_0, out_0,      as in tia  the ports of channel 0
ibias_0
in_1, sense_1, out_1,      as in tia  the ports of channel 1
ibias_1
vref, vdd, vss             as in tia  shared by both channels
=========================  =========  ==========================================================

The second channel is a copy of the first moved by the pitch, not mirrored, so every device of one channel has the same orientation and the same neighbours as its counterpart in the other, and a gradient across the array moves all channels alike. The cell's port labels are taken off the copies and put on the tile, with a channel suffix for the ports of each channel. vdd and vss are joined by 1.0 um Metal4 straps across both channels' supply trunks, and vref by a Metal4 strap between via stacks on each channel's vref track.

The n-well of every row reaches both edges of the cell, so two neighbouring wells are 20 um less the cell's width apart. Both wells are on vdd, so NW.b (0.62 um between wells on one net) holds and NW.b1 (1.80 um between wells on different nets) does not apply. The layout script therefore refuses a cell wider than 19.38 um, and the search's width bound is tightened to the same figure. The signed-off cell is 18.96 um wide and leaves 1.04 um between wells. Channels with wells on different nets would have to stay under 18.2 um.

Antennas
--------

signoff's DRC leaves the antenna rules out, so ``make antenna`` (``nipsizer antenna``, nipsizer/checks/antenna.py) runs the kit's antenna deck on build/gds/tia.gds and build/gds/tia_tile2.gds, and CI stops when it fails. Both pass all 31 rules (45 gates in the cell, 90 in the tile, in the CI run of commit f4e28ff). The deck takes any source, drain or tap diffusion of more than 0.16 um2 on a net as its diode, so only the pair's gates on sense and vref are held to the limits without a diode. Their metal is short inside the cell, and the wiring they meet outside the tile is not judged here. tests/test_antenna.py draws a lone gate under 100 um2 of Metal1, which the target fails on Ant.b_Metal1.

Results of the hand-sized point
-------------------------------

The figures below come from ``signoff run signoff/tia.toml`` on commit 538abe7 (extracted netlist, rc parasitics), whose design point last changed at commit 2dd7b97, and from ``signoff sim signoff/tia.toml op ac stb noise startup tran mc --schematic`` on commit 188f769, which has the same design point. Each is the worst over the five corners of signoff/tia.limits.toml and the crossings of signoff/parts/tia_crossings.toml: ff at 125 C and 1.08 V, ss with low resistance and capacitance, ff with high resistance and capacitance, each at -40 C and 125 C, and, in the sign-off run only, ss at -15 C (ss_cool), which was added after the schematic run and sets no worst figure. The verdict of the run is SIGNOFF PASS.

=====================  =============  ==============================  ==============================
Row                    Limit          Schematic                       Extracted
=====================  =============  ==============================  ==============================
rin                    at most 100    84.1 Ohm at ss_hot              87.3 Ohm at ss_hot
zt_flatness            -1 to 1        -0.041 dB at ff_high_rc_hot     -0.037 dB at ff_high_rc_hot
phase_margin           at least 60    66.3 deg at ff_hot, 10 MOhm     62.5 deg at ff_hot, 10 MOhm
supply_current         at most 60     56.8 uA at ff_cold              56.2 uA at ff_cold
width                  at most 20                                     19.24 um
startup                at least 1     1 at every corner               1 at every corner
rin_mismatch           at most 100    87.5 Ohm at ss_hot              92.2 Ohm at ss_hot
saturation_mismatch    at least 0     5.0 mV at ss_cold (M15)         6.8 mV at ss_cold
zt_match               -3 to 3        -2.82 % at ff_cold              -2.31 % at ff_cold
transimpedance         28.8 to 35.2   28.06 to 35.28 kOhm             28.14 to 35.39 kOhm
                                      (stretch, missed)               (stretch, missed)
noise                  at most 1.9    5.84 nA at ss_low_rc_hot        5.83 nA at ss_low_rc_hot
                                      (stretch, missed)               (stretch, missed)
output_offset          none           21.7 mV at tt                   23.8 mV at tt
large_signal           -1 to 1        -0.44 dB at ss_low_rc_hot       -0.49 dB at ss_low_rc_hot
=====================  =============  ==============================  ==============================

rin_mismatch, saturation_mismatch and zt_match are rows of the project's own configuration, run on 40 fixed-seed mismatch samples at each of the five sign-off corners. The transimpedance row is missed at both ends. Its lowest value is at ff_cold (28.14 kOhm after extraction), and at ss_hot it reaches 35.39 kOhm after extraction (35.28 kOhm on the schematic), above the 35.2 kOhm limit, because rppd spans more over the corners than the row allows. The output offset is the half-width of the 3 sigma band of the output level in 40 mismatch samples at tt: the band runs from 767.5 mV to 815.0 mV after extraction and from 758.0 mV to 801.3 mV on the schematic. On the schematic the least saturation margin belongs to the cascode M15 at ss_cold. Against the previous bias chain (the sign-off run of commit 2cfeb91), the quieter point lost 1.9 degrees of phase margin (64.4 degrees before), 2.7 Ohm of rin_mismatch (89.5 Ohm before) and 5.8 mV of saturation margin (12.6 mV before). The cause of the phase-margin loss was not studied.

Three changes to the bias and the bleed were tried and left out. The study in studies/cascodes (``make study-cascodes``) applies each to the design point and simulates the schematic netlist at the five corners and the five crossings. The figures below are taken from its results file, run on the design point of commit 2dd7b97. They replace the figures of the first attempts, which were made on the point before the cascode on M9 and the longer bleed and were not kept.

- A cascode on the bleed, with its gate at the foot of a resistor under M10 and the bleed at 10 uA, so that R carries 14.8 uA to 16.6 uA. The resistor's drop is taken from M15's drain, so no length of it holds both devices in saturation. With one segment of R's size (about 8 kOhm) M13 has -89.0 mV of margin at ss_low_rc_hot and M15 has -22.7 mV at ss_cold. With six segments M13 is saturated but M15 has -157.7 mV at ss_cold. rin at ss_hot rises from 84.1 Ohm to between 90.7 Ohm and 94.0 Ohm.
- A cascode on M2, with its gate driven by a PMOS follower of vref. rin at ss_hot falls from 84.1 Ohm to 46.2 Ohm, but the cascode M14 itself leaves saturation at ss_hot (-14.7 mV), M2 keeps only 25.2 mV and 23.2 mV of saturation margin at ss_hot and ss_cold, and the follower's current source keeps 6.1 mV at ss_hot. With the bleed at 16 uA, which leaves 8.8 uA to 9.5 uA in R instead of about 13 uA and raises the output at ss, every device stays saturated, but Zt falls 7.05 % below R at ss_low_rc_hot and more than 3 % below it at every corner.
- The bleed at L = 6 um with M9 uncascoded keeps every device saturated (45.5 mV at least, M1 at ss_hot), and Zt falls at most 2.13 % below R (ff_cold). M9 then carries 11.6 % more than M8 at ff_cold, and R carries 11.6 uA there. rin at ss_hot falls to 79.0 Ohm. On the point before the noise study (commit 91ff3d6) the same study put Zt 3.77 % below R at ff_hot. The change was not adopted, because it removes the cascode on M9, which was added to make the bleed track M1 over supply and under mismatch (RV-1, RV-6), and the study runs nominal devices at each corner's supply only. It has not been run under mismatch or over the supply range.

The noise is dominated by the bias chain, whose devices are unfiltered. M1 copies the noise of M8 six times, and M13 copies that of M9 and M10 three times. The noise study (studies/noise, ``make study-noise``) breaks the input-referred noise down by device and source at tt. The hand-sized point before the study measured 7.18 nA on the schematic, of which M10 gave 3.70 nA, M8 3.56 nA, M9 3.38 nA, M1 2.90 nA and M13 1.84 nA, with flicker and thermal noise of the same size in every bias device. Longer and lower-gm/ID bias devices brought it to 5.82 nA on the schematic and 5.80 nA at tt after extraction. The thermal floor of the topology (R, the 100 kOhm source, and M1 and M13 at the lowest gm that keeps them saturated at ss_hot and ff_hot) is 2.12 nA by hand calculation and 2.49 nA in simulation, above the 1.9 nA stretch row, so the row is out of reach with 24 uA in M1 and the input node at 0.3 V.

Hand prediction
---------------

nipsizer carries the thesis equations ("CMOS Electrochemical Camera for Biological Cell Impedance Imaging", section 2.2) in nipsizer/hand.py and predicts the cell from the gm/ID tables of the kit (``make tables``) at any corner, with the bleed on or off. Each transistor is looked up at the current that its mirror ratio gives and at the drain-source and source-bulk voltages that its neighbours give it, and the small-signal figures follow from equations 2.1 and 2.2, the gain of the second stage, the poles and zero of the Miller pair with its nulling resistor and M2 as a follower into the input node. ``nipsizer hand designs/tia.json --corner tt --corner ss_hot`` prints the prediction beside ngspice on the schematic netlist, and tests/test_hand_prediction.py requires every figure of both design points to lie within a factor of 1.5 of ngspice at the five corners.

==========================  ==================  ==================
designs/tia.json            tt, hand / ngspice  ss_hot, hand / ngspice
==========================  ==================  ==================
pair gain                   23.33 / 22.53       20.85 / 20.03
second-stage gain           26.39 / 26.55       21.61 / 21.70
rin at 1 kHz                7.60 / 7.81 Ohm     13.76 / 14.28 Ohm
rin at 1 MHz                41.12 / 42.90 Ohm   70.32 / 80.47 Ohm
supply current              52.37 / 52.38 uA    52.32 / 52.34 uA
loop gain, 10 MOhm source   515.3 / 498.9       364.4 / 350.9
dominant pole, 10 MOhm      188.1 / 188.7 kHz   199.5 / 183.0 kHz
phase margin, 10 MOhm       91.2 / 82.1 deg     87.8 / 83.8 deg
least saturation margin     183.4 / 183.3 mV    99.3 / 99.5 mV
==========================  ==================  ==================

The figures are from studies/hand_prediction (``make study-hand_prediction``), whose results files hold every figure of both points at the five corners, with gm, gds and the drain current of every transistor. The phase margin is the widest gap at the ff corners (up to 28 % high at ff_hot), because the model leaves out the junction capacitance at the input node and the gate of M2. The bound of DR-1 on the standing current through R, with out 0.1 V above the input node, is 19.87 uA at ss_hot by hand and in benches/r_bound.sp. R is rhigh in designs/tia.json, so the least bound is 13.57 uA at ss_cold, where rhigh is highest, against 12.0 uA through R there.

Continuous integration
----------------------

.ci/run prints the time of each step. A clean clone of commit b9c8ea5, run with an empty HOME and held to two cores (``taskset -c 0,1``), took the times below and passed.

=====================  ========
Step                   Seconds
=====================  ========
tools and packages     0.2
venv from PyPI         36.2
tests                  43.1
netlist                0.3
layout                 4.0
signoff run, TIA       426.2
vgs-check              4.9
=====================  ========

The whole run took under nine minutes, against the 60 minute budget. The tests run the committed benches on stand-in cells and the study tests, and the sign-off run has one more crossing (ss_cool) than before. The studies in studies/ are not run in CI.

Since then CI also builds .venv-hdl21 and the Hdl21 netlist, and the tests build gm/ID tables at tt and run a 20-trial search. A clean clone of commit a8f76ce on eight cores took 44.3 s for the venv, 35.7 s for .venv-hdl21, 140.2 s for the tests, 1.3 s for the Hdl21 netlist and 210.5 s for the sign-off run, and passed.

CI now also builds .venv-kpex, draws the tile, checks the guard rings and runs the antenna deck. A clean clone of commit f4e28ff, run with an empty HOME and held to two cores (``taskset -c 0,1``), took the times below and passed, about 19 minutes in all against the 60 minute budget.

=====================  ========
Step                   Seconds
=====================  ========
venv                   35.7
venv-hdl21             29.7
kpex-python            3.6
venv-kpex              18.3
tests                  221.9
netlist and Hdl21      1.4
layout and tile        6.2
guard-ring             1.0
antenna                6.0
signoff run, TIA       806.2
vgs-check              4.5
=====================  ========
