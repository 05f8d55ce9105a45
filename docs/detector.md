# detector: the closed loop, laid out whole

Issue 8 built the detector (bias + vga + squarer_quad + loop) at transistor level and measured its binding rows on
the schematic; issue 14 laid it out whole (`cells/detector/detector.tcl`) and signed the layout off: DRC on both
decks, LVS with sizes, the guard rings in the flattened detector, the extraction and one operating point of the
extracted detector beside the schematic's. Issue 15 runs every bench of the detector on its extracted view at every
spec corner (section "The detector after extraction"). The figures of the layout sections below are those of this
run (issue 14's):

Run: `make -j8` (full form: every spec corner of both views), sources at commit f1495fd, corners tt (the extracted detector's one bench, tb_detector_op; the layout, its checks and its extraction have no corner), Monte Carlo seed none.

## Floor plan

One row of blocks, 216.7 um high (the floor plan's aim: 225 um or less, so that the detector can sit in a
multi-tile analog frame), the VGA's I/Q axis as the row's axis:

```
   vip vim                                                                        (north edge: the I inputs)
   ------ I bundle: oip, oim, each between two vss shield tracks --------------------------------------------
   ====== vss rail ==========================================================================================
   ====== vdd rail ==========================================================================================
   vcm track (west channel to the VGA's axis gap)
 m +------+ w +---------------------------------+ d +--------------+ e +--------+
 a | bias | e |  vga: I halves                  | r | squarer_quad | a |  loop  |
 r |      | s |  ---- conveyor ---------------- | o |  turned 90h: | s |        |
 g |      | t |  Q halves                       | p |  inputs west | t |        |
 i +------+   +---------------------------------+ s +--------------+   +--------+
 n ====== vdd rail, vss rail =================================================================================
   ------ Q bundle: oqp, oqm, each between two vss shield tracks --------------------------------------------
   ------ DC bundle: vss vc vss vref vmid vcm ib2 ib3 en vsq vss ------------------------------------------
   vqp vqm                                                                        (south edge: the Q inputs)
```

Why this plan (also in the generator's header): the VGA's outputs leave its halves at the axis gap, I at the top and
Q at the bottom, and the squarer takes all four inputs on one edge (oip oim oqp oqm); turned to face the VGA, with
the middle of its inputs on the VGA's axis, it lets the four lines be each other's mirror image about the axis. The
bias sits west, where its references meet the conveyor's west end across the west channel; the loop sits east of
the squarer, next to where vsq, pre and preb leave the squarer. Every block is drawn by its own generator and placed
unchanged.

| layout | width (um) | height (um) | area (mm2) |
|---|---|---|---|
| bias | 72.68 | 145.59 | 0.0106 |
| vga | 284.52 | 154.20 | 0.0439 |
| squarer_quad (turned) | 131.46 | 105.87 | 0.0139 |
| loop | 99.08 | 93.70 | 0.0093 |
| sum of the four blocks | | | 0.0777 |
| detector | 635.16 | 216.72 | 0.1377 |

The blocks fill 56 % of the detector; the rest is the channels (west channel 15 columns, east channel 12, the bundles and
the rails). area_x (the tile's area, a stretch row of 0.04 mm2) is judged on the tile, which is not built: the
datasheet prints the detector's area beside it. The blocks alone already take 0.0777 mm2, so area_x is out of reach
for this detector as drawn (it stays on the unmet list as a stretch row with no tile yet).

## Routing (how each kind of net is drawn)

Every net but the tone lines: horizontal on metal3, vertical on metal4, a via3 at each turn, each net on its own
track and column (0.8 um pitch). The generator checks its own wiring for shorts and for metal spacing between nets
before it draws the pins, and stops with an error naming the two nets.

**The eight coupled nodes.** The four VGA outputs each drive two coupling caps of the squarer (its u and l
levels): eight coupled nodes on four lines. Each line runs: a metal3 stub from the half's pin into the axis gap, a
metal4 riser up (I) or down (Q) the gap, a metal3 track in its bundle, a metal2 dip under a vss plate where an input
line crosses, the metal3 track on, a metal4 drop beside the squarer and a metal4 stub onto the squarer's pin. The
same layers in the same order on all four, one dip each of the same length (3.7 um), a vss shield track 0.8 um on
either side of each track, tied to the vss rail at both ends (the west-rising lines' shields at the east end and
through the plate). A line's length grows by twice its track's distance from the axis, so the generator chooses the
tracks to make the four lengths equal:

| line | length (um) | metal2 (um) | metal3 (um) | metal4 (um) | track from the axis (um) |
|---|---|---|---|---|---|
| oip | 265.325 | 3.310 | 151.550 | 110.465 | 99.33 north |
| oim | 265.325 | 3.310 | 140.750 | 121.265 | 90.23 north |
| oqp | 265.325 | 3.310 | 147.550 | 114.465 | 86.83 south |
| oqm | 265.325 | 3.310 | 144.750 | 117.265 | 102.73 south |

Lengths are centreline lengths from pin to pin as the generator draws them (it prints them in
build/logs/magic_detector.log); metal2 is each dip between its via2 centres.

I and Q are mirrored: oip and oqp rise on the west side of the gap (3.4 um from its middle), oim and oqm on the
east, the I bundle north of the VGA and the Q bundle south of it, each beyond the same pair of rails, which every
riser crosses. Two things keep it from being an exact mirror, both from the squarer's pin order (oip oim
oqp oqm along one edge, I above Q): the Q pair crosses once (oqp's dip passes under oqm's riser as well as under the
input line vqm: the plate shields the crossing), and the tracks' depths differ (I 90.23 and 99.33 um, Q 86.83 and
102.73 um from the axis) so that each line, with its own drop, comes out at the same length. The metal3 and metal4
shares differ by up to 10.8 um a line (the table); both layers have the same sheet resistance in this kit and
nearly the same capacitance per length over the field, so the four lines' R and C differ far less than the
2 x 22 x 22 um2 of MiM each line drives.

**Vc** leaves the loop at its west edge, goes down the east channel into the DC bundle, the bundle farthest from
the VGA (below the Q bundle: no tone line runs beside it), west along it to the west channel and up to the
conveyor's west end. The Q inputs (vqp, vqm) run to the south edge and must cross the DC bundle: there every DC
track (Vc among them) dips to metal2 under a grounded metal3 plate joined to the bundle's vss shields, and the input
passes over on metal4. Vc crosses no other signal.

**The references.** vr0..vr6 and the conveyor's currents ib0, ib1 go from the bias's east edge to the conveyor's
west end across the west channel, each on its own stub and column; vcm, vref, vmid, ib2 and ib3 leave the bias the
same way into the DC bundle, each on its own track: vcm to the squarer's level shift (its north edge) and the loop,
vref and vmid to the loop, ib2 to the squarer, ib3 to the loop. The VGA's vcm (its ladders' return) comes from a
track of its own next to the VGA's north edge, down the axis gap onto the VGA's vcm bridge.

**Power** on metal3 and metal4 only (no metal5): a vdd and a vss rail, 2.5 um wide, north and south of the VGA
across the whole detector, joined at the west margin by 1 um metal4 columns. Each block has its own strap to the
rails: the bias from its west pins down its own columns (apart from the join columns, so that no other block's
current flows through the bias's ground), the VGA through its axis gap (its own vdd and vss metal4 lines carried on
to the rails on both sides), the squarer straight down from its south edge, the loop down the east channel.

**Pins** at the detector's edge with their names as labels: en, t0..t3, vdd and vss (the south rails) on the west
edge, vip and vim on the north edge (metal4), vqp and vqm on the south edge (metal4), vcm, vc, vref, vsq on the east
edge (their DC tracks carried on past the loop).

## Sign-off of the whole detector

Run times: each step run alone on the detector, one after the other on an idle machine (8 cores, 2.0 GHz), on
the layout of the run named above (a later build of the same generator: the KLayout XOR of every layer is empty).

| check | result | run time (s) |
|---|---|---|
| layout: `make layout` (the detector's Magic run draws the four blocks with their own generators and joins them) | 635.16 x 216.72 um | 10.6 |
| DRC, Magic full deck (`drc(full)`, every cell of the hierarchy) | 0 | 6.2 |
| DRC, KLayout sky130A_mr.drc (feol, beol, offgrid on) | 0 | 28.8 |
| LVS: Magic extraction, then netgen with pins and sizes | match, no property error | 13.7 + 0.6 |
| guard (flow/guard.py, each unit) | closed rings: sq_cell 2 groups, ladder_unit 4, bias_r0p69_bb398b 1 | 1.6 each |
| extraction (flow/pex.tcl) | 1482 devices, 21666 R, 7578 C | 10.1 |
| operating point (tb_detector_op: the extracted and the schematic detector, KLU) | det_pex_op -2.73 % | 58.0 (the extracted point 51.4, the schematic's 3.7) |

LVS compares the Magic extraction with the detector's schematic netlist (`build/netlist/detector.spice`) with pins
and device sizes (netgen, the kit's 1 % tolerance), hierarchically: bias, vga (down to its leaves), squarer_quad and
loop are matched as the cells they are, none a black box. The guard check (`flow/guard.py` on the flattened
detector's GDS) finds a closed P+ ring around each group of instances of the units the detector declares
(`cells/detector/signoff.tcl`): the squarer's six Gilbert leaves (two groups of three in one ring), each of the four
ladders of the VGA, and the bias's VR string.

## Extraction and the operating point

`make pex` (flow/pex.tcl: Magic's RC extraction of the flattened detector, every R and C kept) gives 1482 devices
(one per finger: the check of flow/pex.tcl counts the schematic's fingers), 21666 resistors and 7578 capacitors
(build/reports/pex_detector.txt). One operating point of the enabled detector with no tone (inputs at vcm, trim at
code 8), at tt, on the extracted view and on the schematic in the same run (tb_detector_op, with KLU; row
det_pex_op, limit -5 .. +5 %):

| figure | extracted | schematic | difference |
|---|---|---|---|
| supply current (uA) | 445.57 | 458.07 | -2.73 % |
| Vc (V) | 0.8246 | 0.8225 | +2.1 mV |
| Vref (V) | 0.20178 | 0.19992 | +1.86 mV |
| vcm (V) | 0.90225 | 0.90008 | +2.17 mV |

Without a tone the loop drives Vc to its clamp: the point is a static one. The current is 12.5 uA lower on the
extracted view. The bias, the squarer and the loop each differ by at most 0.25 uA between their own extracted and
schematic benches at tt in the same run (tb_bias_dc 45.35 against 45.60 uA, tb_squarer_quad_law 50.84 against
51.03, tb_loop_tran 14.26 against 14.27), so the difference lies in the VGA (about 347 uA of the 458), whose own
benches report no supply current; issue 15 measures it (idd_on on the extracted view, "The detector after
extraction"). Vref and vcm stand 1.9
and 2.2 mV above the schematic's: the bias extracted alone gives 1.1 and 1.6 mV (tb_bias_dc), the rest is the
detector's ground between the pin vss and the bias (with the bias strapped on the columns that also join the rails,
it was 2.7 and 3.1 mV: docs/flow-traps.md). Vref 0.93 % high moves the intercept by 10 log10(1.0093) = 0.04 dB,
against det_intercept's +-3 dB. Power on metal4 or below: the detector's GDS holds no metal5 or via4 shape (KLayout,
every layer of the flattened layout listed).

**Estimate of the detector's benches on the extracted view** (made for issue 15's CI short form, before the
reduced extraction; the measured run times are in "The detector after extraction"). The operating
point alone is 14 times the schematic's (51.4 against 3.7 s, both with KLU). A transient measures the real cost: the
enable bench's circuit at det_lvl_mid, from the disabled state to 8 us (enable at 1 us), at tt, on both views, once
with ngspice's default solver (the detector decks' choice) and once with KLU:

Run: `ngspice -b run.spice` (not make: the enable bench's deck as `make` writes it for its full form at tt, cut to the level det_lvl_mid and to 8 us, with `.option klu` or without; `make -j8` ran beside it), sources at commit f1495fd, corners tt, seed none.

| view | solver | wall time for 8 us (s) | Vc at 8 us (V) |
|---|---|---|---|
| extracted | KLU | 221 | 0.3593 |
| extracted | default | stopped after 400 s at 1.2 us | |
| schematic | default | 29.0 | 0.3486 |
| schematic | KLU | 19.1 | 0.3486 |

(Vc at 8 us is no settled figure: the enable bench reads its levels at 16 us; the settled figures of both views are
in "The detector after extraction".)

The extracted detector with KLU took 221 / 29.0 = 7.6 times the schematic's run with the default solver (the
solver of the schematic benches). The schematic benches' run times (sim_s of the run named at the top of this note)
times 7.6 give the estimate per corner:

Run: `make -j8` (full form: every spec corner of both views) for the schematic's times, sources at commit f1495fd, corners tt ss_hot ff_cold sf_hl fs_lh, seed none; times 7.6 from the run above.

| bench | schematic per corner (s) | extracted, estimated per corner (s) | CI's short form at tt (s) |
|---|---|---|---|
| tb_detector_sweep (2 dB steps, 26 levels; 6 dB in CI's short form, 9 levels) | 246 .. 338 | 1870 .. 2570 | 850 |
| tb_detector_enable (3 levels of 16 us) | 69 .. 92 | 530 .. 700 | 590 |
| tb_detector_probe (six probe frequencies) | 136 .. 169 | 1030 .. 1280 | 1130 |
| tb_detector_off (tt, ss_hot) | 3.9 .. 4.4 | 136 at tt, measured (default solver) | 136 |
| tb_detector_op (tt) | | 58, measured | 58 |

The full form then adds about 5.5 h of CPU to `make` (five corners; the sweep's 43 min the longest single run). CI's
short form at tt adds about 46 min of CPU, the probe the longest run (19 min): issue 15 sized it, with the reduced
extraction ("The detector after extraction"), so that .ci/run stays within its hour. The default solver is no option on the
extracted view (it reached 1.2 us where KLU reached 8); KLU lost its step on the schematic sweep at fs_lh
(docs/flow-traps.md).

## The detector after extraction (issue 15)

Every bench of the detector runs on its extracted layout at every spec corner of its rows (`make`), beside the
schematic's; CI's short form runs the extracted view at tt only (`ci_pex_corners`) and the sweep in 6 dB steps
(`det_lvl_step_ci`: nine levels from -50 to 0 dBV, both ends of the range and five to six levels inside it) where
`make` takes 2 dB (26 levels). The figures of this section are those of this run:

@RUN_FULL@

### The reduced extraction

The full extraction (1482 devices, 21666 R, 7578 C) holds 13725 resistors on vss and 1877 on vdd. Most of those on
vss are Magic's resistance mesh of the p-substrate and the wells between the taps (values up to 533 kOhm): a body
the field's extraction leaves to a substrate model, not a sheet of resistors. The detector's `signoff.tcl` declares
`pex_lumped {vdd vss}`: flow/pex.tcl extracts the detector twice, with every net's resistance into
`build/pex/detector.full.spice` and without the resistor networks of vdd and vss (Magic's `extresist ignore`, one
net a call: docs/flow-traps.md) into `build/pex/detector.spice`, the pex view every bench runs: @REDUCED_COUNTS@.
Each supply net is then one node with all its capacitance; every signal net keeps its resistor network. The check
of flow/pex.tcl holds both: pins, devices against the schematic's fingers, and no resistor left on a lumped net of
the reduced netlist while the full one has some (tests/test_gates_signoff.tcl, cases pex_lumped and
pex_lumped_nosuch).

`tb_detector_reduce` holds the reduced netlist against the full one: both in one circuit, each with its own supply
source, tone and loads, from enable at det_lvl_hi (where Vc creeps longest and the ripple is largest) to det_t_end,
each read as tb_detector_enable reads a level:

@REDUCE_TABLE@

@REDUCE_TEXT@

### Solver and the sweep's amplitude

The extracted detector's decks run KLU (`@solver@`, by the run's view: `tb_detector_enable::solver`); the default
solver does not get through the extracted detector's transient in any useful time (it reached 1.2 us where KLU
reached 8, section "Extraction and the operating point"). The schematic's decks keep the default solver (KLU lost
its step on the schematic sweep at fs_lh). The stepped sweep's amplitude is a pwl of time inside each input's B
source: as a node read by the B sources (a voltage source), the extracted detector's disabled point at t = 0 needed
source stepping and KLU lost its step at 3 ps (docs/flow-traps.md).

### The binding rows, schematic beside extracted

Each binding row (and the detector's derived rows) per corner, schematic and extracted, with the margin to the
row's limit; the last column marks a difference larger than a tenth of the schematic's margin, each explained
below the table. The datasheet shows the same figures per corner (min / typ / max and the worst margin per view).

@ROWS_TABLE@

@ROWS_TEXT@

### Ripple and the creep of Vc

At the top of the range Vc creeps after the loop has settled: the VGA's high-gain taps turned off at the step keep
a tail current of a few nA that decays over tens of us. The ripple is read on the tone's lines: over the final window
(det_t_final, two tone periods) the drift is the straight line through the means of the first and the last period
(a periodic part adds the same to each), Vc less that line is folded onto one tone period and averaged, and the
ripple is the peak-to-peak of what is left: the lines at f_tone and its harmonics (`tb_detector_enable::tone_part`;
a least-squares line would tilt with the ripple's phase, docs/flow-traps.md). Its cross-check (det_ripple_xcheck) sums
the same lines by a DFT of Vc less its drift. The final value is the mean over the same window, and the drift across
it is a row of its own, det_drift_xcheck (at most 0.1 dB of input: a tenth of the settling band): the final value
is taken where the creep has ended. The sweep (ripple_max_mv, an extra) and the Monte Carlo bench (one period
windows: the line through the window's ends) take the drift out the same way.

@DRIFT_TEXT@

### Model sets: libs.tech/combined is the reference

The kit ships two ngspice model sets. libs.tech/ngspice holds the original micro-binned FET models: its README in
libs.tech/combined says they are accurate at the widths and lengths that were characterized and "can diverge
considerably for other device sizes". libs.tech/combined holds the continuous models, recharacterized so that their
parameters are continuous across width and length, and keeps the FET corners apart from the resistor and capacitor
corners (parameter files per corner), which the spec corners need: ss_hot crosses slow FETs with high R and C,
sf_hl and fs_lh cross skewed FETs with skewed R/C (spec/corners.tsv), pairs no section of libs.tech/ngspice holds.
Our devices are sized freely (no characterized bin in mind), so the continuous set is the reference: every bench
runs it (flow/corners.tcl).

`tb_detector_models` holds the binding rows at tt on the other set: the sweep (on CI's 6 dB grid in both forms),
the enable step at its three levels and the disabled point, read with the same procs, on the schematic (the
binned set's corner at tt only, no mismatch); its conditions name the set (`models ngspice` in the result's header).
Rows: det_models_xcheck (binding rows missed on the other set: none allowed), det_models_idd_xcheck (the enabled
current, +-10 %) and det_models_settle_xcheck (the settling, +-2 us).

@MODELS_TABLE@

@MODELS_TEXT@

### Run times and CI's short form

@TIMES_TABLE@

@CI_TEXT@

## Planted faults (`cells/detector/signoff.tcl`, each a deliberate test bug applied to a copy)

| fault | what | must fail |
|---|---|---|
| iq_short | the squarer's Q inputs on the I channel's outputs: I^2 + I^2 has a 2f line as large as its mean | ripple |
| loop_cap_open | the six loop caps on a node of their own: no integrator | settle_en, ripple |
| gm_swap | the transconductor's inputs swapped: the loop runs the wrong way | settle_en |
| det_seg_spacing | one segment pair of the detector (XP0 of the half XHIP, moved onto a copy of vga_seg) with a metal1 bar 0.10 um above its top bar (met1.2: 0.14 um); the other 63 pairs untouched | drc_magic, drc_klayout |
| det_route_short | vref's track and vmid's, one pitch apart in the DC bundle, joined by a metal3 box | lvs |
| det_route_open | Vc's track in the DC bundle cut in the middle: the conveyor no longer sees Vc | lvs |
| det_lvs_width | the loop's tail XT1 1.05 % wider in the copy's reference netlist (netgen reads 1.04 % against its 1 %); the layout untouched | lvs (property) |
| det_lvs_ports | the squarer's vcm and ib2 swapped on its subcircuit line in the copy's reference netlist; the layout untouched | lvs |
| det_squarer_guard_open | squarer_quad's own guard fault (the leaves' ring cut on its west side) planted in the copy, the detector's GDS written anew | guard |
| det_tap_ratio | the shunt rung of the fourth ladder section (XU3) of every VGA half drawn at R where 2R belongs (issue 15) | slope_var, det_slope; log_conformance misses it (a listed miss) |

The bench gates (spec:<row>) run the row's bench at tt on the copy's schematic netlist, in the form of the run
(`make faults`: 2 dB sweep steps; CI: 6 dB). They are not run on the extracted view: each would need the planted
layout drawn, extracted and its extracted benches run (about 5 min of CPU for the sweep alone at tt, on top of the
untouched copy's), beyond what CI's hour on two cores holds; the faults of the layout itself (det_seg_spacing to
det_squarer_guard_open) are judged on the layout by DRC, LVS and the guard check.

det_tap_ratio: node t4 sees R in parallel with the 2R of the rest of the ladder, 2R/3 instead of R, so t4 sits at
0.4 t3 instead of 0.5 t3 (1.9 dB) and every later tap with it, one step in the law where the conveyor hands the tail
from t3 to t4. The best line of the +-1.5 dB range takes the step up as slope, so the law's departure from its line
does not grow:

Run: `make faults` (full form: 2 dB sweep steps), sources at commit @FAULTS_COMMIT@, corners tt, seed none.

| figure at tt, schematic | untouched | det_tap_ratio | row, limit | caught |
|---|---|---|---|---|
| conformance | 0.50 dB | 0.48 dB | log_conformance, <= 1.5 dB | no (listed) |
| slope | 13.62 mV/dB | 12.41 mV/dB | det_slope, 12.9 .. 15.7 mV/dB | yes |
| slope variation | 4.6 % | 13.1 % | slope_var, <= 10 % | yes |

The issue asks log_conformance to catch it; it does not, so the fault stands on the unmet list as "not caught by
log_conformance" (`spec/unbuilt.tsv`, entry detector.det_tap_ratio.conformance, built when make faults' report shows
`caught by spec:log_conformance`): make faults prints that gate's miss as a `LISTED` line, no verdict, and fails on
any miss the record does not list. A conformance that saw this fault would have to judge the law against its
nominal slope, which slope_var already does.

## The schematic (issue 8)

The detector at transistor level, the hand-sized reference of the layout: its benches and what it gives on the
schematic view. The figures of this part are those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

### Connections

| from | to | what |
|---|---|---|
| bias ib0, ib1 | vga ib, nb2 | the conveyor's and the second stages' 2 uA |
| bias ib2 | squarer_quad ib | the Gilbert tails (4 uA each) and the level shift (docs/squarer.md) |
| bias ib3 | loop ib | the transconductor's tails, the timer |
| bias vr0..vr6, vcm | vga | the conveyor's references, the ladders' return |
| bias vcm | squarer_quad vcm | the lower coupling level (and, plus 0.38 V, the upper) |
| bias vref, vmid | loop | the set point (trim code t3..t0, 8 at reset), the pre-charge target |
| vga oip oim oqp oqm | squarer_quad | each through two coupling caps |
| squarer_quad vsq | loop vsq | |
| loop vc | vga vc | the gain control, the detector's output |
| loop pre, preb | squarer_quad | the couplings tied to their levels during the pre-charge |

Pins: `en t0 t1 t2 t3 vip vim vqp vqm vdd vss vcm vc vref vsq`. vcm, vref and vsq are brought out for the analog
mux (next issue) and for the benches, which centre the input tone on the detector's own vcm.

### Benches

| bench | what | figures | second method (cross-check rows) |
|---|---|---|---|
| tb_detector_sweep | stepped quadrature tone from det_lvl_min to det_lvl_max in 2 dB steps (6 dB in CI's short form), each level held 5 us (the first 8 us, from enable); Vc, vsq and the current over the last 1 us of each level | log_range, log_range_x (+-1.5 dB, flow/loglaw.tcl's method on level against Vc, band crossings interpolated), log_conformance (largest error over the central 30 dB), slope_var, det_slope, det_intercept (level at Vc = 0.36 V against det_lvl_nom) | det_sweep_xcheck: Vc at the enable bench's levels, from enable instead of stepped; det_idd_xcheck: the current likewise |
| tb_detector_enable | from the disabled state, enable at 1 us, three levels (det_lvl_lo, _mid, _hi: both ends and the middle of the range), 16 us each | settle_en, settle_en_x (last time Vc is outside +-1 dB x 14.28 mV of its final value), ripple (p-p of Vc over the last 2 us), idd_on | det_ripple_xcheck: the ripple from the Vc spectrum; det_settle_xcheck: the settling read on vsq |
| tb_detector_off | en low, an operating point | idd_off (tt), det_idd_off_hot (ss_hot) | det_idd_off_xcheck: a one-point dc sweep |
| tb_detector_probe | a 0.5 uA sinusoid into Vc at six frequencies while the tone runs (det_lvl_mid); lines of Vc and vsq over a 5 us window | det_fc, det_pm from L = -i_ota / (i_inj + i_ota), i_ota = -gm vsq (gm of tb_loop_ac) | det_fc_xcheck, det_pm_xcheck: L from the node's own impedance (the loop filter of tb_loop_ac and the node capacitance read at 5.2 MHz) |
| tb_detector_mc | 30 samples (seed 20261216) with mismatch of every device; per sample the three levels (8 us, then 6 us each) | det_ripple_mc (largest p-p), det_intercept_sigma, det_conformance_mc (the middle level against the line through the ends) | det_mc_xcheck: the pairwise sigma |

### What the schematic gives (every row, its limit and verdict in docs/datasheet.md)

From the run named at the top of this part (the detector's schematic view):

| spec row (schematic) | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|
| log_range (dB) | 35.3 | 35.8 | 37.3 | 35.3 | 35.9 |
| log_conformance (dB) | 0.50 | 0.61 | 0.37 | 0.56 | 0.53 |
| det_slope (mV/dB) | 13.62 | 13.92 | 13.81 | 12.98 | 14.44 |
| slope_var (%) | 4.6 | 2.5 | 3.3 | 9.1 | 1.1 |
| det_intercept (dB) | 0.00 | +1.40 | -0.95 | -1.72 | +2.01 |
| settle_en (us) | 5.17 | 5.70 | 4.27 | 5.18 | 5.12 |
| ripple (mV p-p) | 0.42 | 0.69 | 0.63 | 0.45 | 0.54 |
| idd_on (mA) | 0.456 | 0.412 | 0.525 | 0.363 | 0.588 |
| det_fc (MHz) | 0.57 | 0.41 | 0.72 | 0.55 | 0.61 |
| det_pm (deg) | 68 | 72 | 67 | 61 | 76 |
| idd_off at tt, det_idd_off_hot at ss_hot (nA) | 3.2 | 78 | | | |

Monte Carlo (tb_detector_mc, 30 runs, seed 20261216, tt): the largest ripple 26.7 mV p-p (mean 14.6: the squarer's
offsets times the signal make a line at the tone's frequency, which the loop filter's zero passes), intercept sigma
0.64 dB (the squarer's output mirror), the middle level at most 1.03 dB off the line through the ends. The intercept
sigma is above det_intercept_sigma's 0.5 dB: that row stays a miss (`spec/misses.tsv`, `make unmet`) until the
detector meets it. Two more runs of 40 samples at seeds 7031 and 9157 (`make build/results/sch/tb_detector_mc/tt.txt
RUNS=40` with that mc_seed in a copy of spec/conditions.tsv, sources at commit 744b3aa; their figures are recorded in
`spec/misses.tsv`) each had one sample over det_ripple_mc's 30 mV (34.9 and 44.7 mV p-p) and intercept sigmas of
0.51 and 0.72 dB: det_ripple_mc is a miss too.

What the figures show beyond the limits:
- The slope is lower than the VGA's own law (13.6 against 14.2 mV/dB at tt, 13.0 against 13.5 at sf_hl): at high
  input levels the idle taps' pairs see large swings, the gain sags a little, and Vc sits higher than the law says.
  sf_hl (the references' -5 % and this) is the tightest row: 9.1 % against 10.
- Stepping the input up leaves the VGA's higher-gain taps turning off over tens of us (a few nA in their mirrors), so
  Vc creeps after a step up far longer than after a step down. The sweep therefore steps down; its law and the
  enable bench's settled Vc agree within 0.15 dB (det_sweep_xcheck: 0.04 .. 0.15 dB).
- Settling from enable (4.3 .. 5.7 us) is the bias start-up (0.45 .. 0.62 us, tb_bias_start on the schematic), the
  pre-charge (1.2 .. 1.7 us after bias's current flows, Vc to vmid within 7.1 mV: tb_loop_tran) and the loop's own
  settling with the couplings' recovery; the 2 us stretch is not met (the note's model gave 3.15 us).
- The hand note's loop (docs/hand-analysis.md section 7: crossover 0.84 MHz, 64 deg; model 0.80 MHz, 67 deg) did not
  know the VGA's gain-control lag: the detector crosses at 0.41 .. 0.72 MHz with 61 .. 76 deg (docs/loop.md). At
  ss_hot the crossing (0.41 MHz) is below det_fc's 0.5 MHz: that row misses there and stays a miss
  (`spec/misses.tsv`, `make unmet`) until the loop meets it.
