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

Run: `make -j6` (full form: every spec corner of both views; sweep in 2 dB steps, 26 levels), sources at commit 3a9eb67a40, corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216 (30 runs).

### The reduced extraction

The full extraction (1482 devices, 21666 R, 7578 C) holds 13725 resistors on vss and 1877 on vdd. Most of those on
vss are Magic's resistance mesh of the p-substrate and the wells between the taps (values up to 533 kOhm): a body
the field's extraction leaves to a substrate model, not a sheet of resistors. The detector's `signoff.tcl` declares
`pex_lumped {vdd vss}`: flow/pex.tcl writes two netlists of one extraction (one Magic run), with every net's
resistance into `build/pex/detector.full.spice` and without the resistor networks of vdd and vss (Magic's
`extresist ignore`, one net a call: docs/flow-traps.md) into `build/pex/detector.spice`, the pex view every bench
runs: 6064 resistors and 6328 capacitors where the full one has 21666 and 7578 (build/reports/pex_detector.txt).
Each supply net is then one node with all its capacitance; every signal net keeps its resistor network. The check
of flow/pex.tcl holds both: pins, devices against the schematic's fingers, and no resistor left on a lumped net of
the reduced netlist while the full one has some (tests/test_gates_signoff.tcl, cases pex_lumped and
pex_lumped_nosuch).

`tb_detector_reduce` holds the reduced netlist against the full one: both in one circuit, each with its own supply
source, tone and loads, from enable at det_lvl_hi (where Vc creeps longest and the ripple is largest) to det_t_end,
each read as tb_detector_enable reads a level:

| at tt, det_lvl_hi | reduced (pex view) | full extraction | reduced - full | row, bound |
|---|---|---|---|---|
| final Vc | 0.1914 V | 0.1924 V | -0.068 dB of input | det_reduce_vc_xcheck, +-0.2 dB |
| settling to +-1 dB | 5.335 us | 5.325 us | +0.01 us | det_reduce_settle_xcheck, +-0.5 us |
| ripple (tone's part) | 1.399 mV | 1.338 mV | +0.061 mV | det_reduce_ripple_xcheck, +-3 mV |
| supply current | 0.4256 mA | 0.4143 mA | +2.73 % | det_reduce_idd_xcheck, +-5 % |
| Vref | 0.2005 V | 0.2018 V | -1.27 mV | (printed) |

The reduction takes out the drops along the supply nets: the full extraction's devices sit on a vdd up to some mV
below the pin and a vss above it, so it draws 2.7 % less current, and its Vref (a tap of the bias under its own
ground) reads 1.3 mV higher; Vc moves by 0.07 dB of input, the settling by 10 ns, the ripple by 0.06 mV. Each
bound is a tenth or less of the room its binding row leaves (idd_on 1.55 mA of margin: 5 % of 0.43 mA is 21 uA;
ripple 28.6 mV: 3 mV; settle_en 4.7 us: 0.5 us), and the final Vc's 0.2 dB is a fifteenth of det_intercept's
+-3 dB. The bench runs the full extraction at tt only: it took 298 s of this run (the full netlist about 80 % of it),
where the reduced netlist alone ran the same 16 us in 70 s outside make. A trial extraction of the same layout made
earlier in this issue (tb_detector_reduce in a working tree of commit 2954f28; Magic's extraction of the detector is
not bit-for-bit repeatable) gave the same currents and Vc to 0.1 dB, and a ripple of 1.90 against 0.73 mV, the 2f
line 0.87 against 0.28 mV: the tone's 2f line on Vc, which comes from the difference between the I and Q paths,
moves by fractions of a mV with the extraction's details; all of it stays under a twentieth of the ripple row's
limit.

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

| row | limit | corner | schematic | extracted | margin sch / pex | pex - sch | > margin/10 |
|---|---|---|---|---|---|---|---|
| log_range | >= 30 dB | tt | 35.35 | 35.72 | 5.348 / 5.723 | 0.3747 |  |
| log_range | >= 30 dB | ss_hot | 35.82 | 35.71 | 5.816 / 5.708 | -0.1082 |  |
| log_range | >= 30 dB | ff_cold | 37.26 | 36.73 | 7.26 / 6.731 | -0.5291 |  |
| log_range | >= 30 dB | sf_hl | 35.25 | 35.01 | 5.255 / 5.006 | -0.2482 |  |
| log_range | >= 30 dB | fs_lh | 35.86 | 35.9 | 5.864 / 5.897 | 0.0331 |  |
| log_conformance | <= 1.5 dB | tt | 0.4969 | 0.5866 | 1.003 / 0.9134 | 0.08978 |  |
| log_conformance | <= 1.5 dB | ss_hot | 0.6144 | 0.5507 | 0.8856 / 0.9493 | -0.0637 |  |
| log_conformance | <= 1.5 dB | ff_cold | 0.3742 | 0.4772 | 1.126 / 1.023 | 0.103 |  |
| log_conformance | <= 1.5 dB | sf_hl | 0.5552 | 0.6054 | 0.9448 / 0.8946 | 0.05024 |  |
| log_conformance | <= 1.5 dB | fs_lh | 0.5271 | 0.4619 | 0.9729 / 1.038 | -0.06516 |  |
| settle_en | <= 10 us | tt | 5.17 | 5.335 | 4.83 / 4.665 | 0.165 |  |
| settle_en | <= 10 us | ss_hot | 5.695 | 5.835 | 4.305 / 4.165 | 0.14 |  |
| settle_en | <= 10 us | ff_cold | 4.27 | 4.35 | 5.73 / 5.65 | 0.08 |  |
| settle_en | <= 10 us | sf_hl | 5.18 | 5.285 | 4.82 / 4.715 | 0.105 |  |
| settle_en | <= 10 us | fs_lh | 5.12 | 5.295 | 4.88 / 4.705 | 0.175 |  |
| ripple | <= 30 mV | tt | 0.316 | 1.4 | 29.68 / 28.6 | 1.084 |  |
| ripple | <= 30 mV | ss_hot | 0.6435 | 0.906 | 29.36 / 29.09 | 0.2624 |  |
| ripple | <= 30 mV | ff_cold | 0.4951 | 1.518 | 29.5 / 28.48 | 1.023 |  |
| ripple | <= 30 mV | sf_hl | 0.2479 | 1.064 | 29.75 / 28.94 | 0.8157 |  |
| ripple | <= 30 mV | fs_lh | 0.5337 | 1.3 | 29.47 / 28.7 | 0.7662 |  |
| idd_on | <= 2 mA | tt | 0.4562 | 0.4537 | 1.544 / 1.546 | -0.002538 |  |
| idd_on | <= 2 mA | ss_hot | 0.4117 | 0.4083 | 1.588 / 1.592 | -0.003434 |  |
| idd_on | <= 2 mA | ff_cold | 0.5252 | 0.5246 | 1.475 / 1.475 | -0.000628 |  |
| idd_on | <= 2 mA | sf_hl | 0.3626 | 0.3723 | 1.637 / 1.628 | 0.009694 |  |
| idd_on | <= 2 mA | fs_lh | 0.5878 | 0.5676 | 1.412 / 1.432 | -0.0202 |  |
| idd_off | <= 1 uA | tt | 0.003155 | 0.003853 | 0.9968 / 0.9961 | 0.0006981 |  |
| slope_var | <= 10 % | tt | 4.598 | 3.518 | 5.402 / 6.482 | -1.08 | yes |
| slope_var | <= 10 % | ss_hot | 2.531 | 2.524 | 7.469 / 7.476 | -0.00714 |  |
| slope_var | <= 10 % | ff_cold | 3.305 | 4.2 | 6.695 / 5.8 | 0.8952 | yes |
| slope_var | <= 10 % | sf_hl | 9.13 | 8.881 | 0.8697 / 1.119 | -0.2489 | yes |
| slope_var | <= 10 % | fs_lh | 1.124 | 1.098 | 8.876 / 8.902 | -0.02547 |  |
| det_fc | 0.5 .. 2 MHz | tt | 0.5708 | 0.553 | 0.07077 / 0.05302 | -0.01774 | yes |
| det_fc | 0.5 .. 2 MHz | ss_hot | 0.4115 | 0.3845 | -0.08853 / -0.1155 | -0.02696 | yes |
| det_fc | 0.5 .. 2 MHz | ff_cold | 0.7191 | 0.6857 | 0.2191 / 0.1857 | -0.03331 | yes |
| det_fc | 0.5 .. 2 MHz | sf_hl | 0.5458 | 0.5078 | 0.04579 / 0.007764 | -0.03802 | yes |
| det_fc | 0.5 .. 2 MHz | fs_lh | 0.6101 | 0.6067 | 0.1101 / 0.1067 | -0.003421 |  |
| det_pm | >= 45 deg | tt | 68.05 | 59.65 | 23.05 / 14.65 | -8.406 | yes |
| det_pm | >= 45 deg | ss_hot | 72.4 | 67.35 | 27.4 / 22.35 | -5.058 | yes |
| det_pm | >= 45 deg | ff_cold | 67.01 | 56.68 | 22.01 / 11.68 | -10.33 | yes |
| det_pm | >= 45 deg | sf_hl | 61.43 | 52.79 | 16.43 / 7.792 | -8.637 | yes |
| det_pm | >= 45 deg | fs_lh | 75.95 | 69.12 | 30.95 / 24.12 | -6.827 | yes |
| det_intercept | -3 .. 3 dB | tt | -0.001242 | 0.5984 | 2.999 / 2.402 | 0.5997 | yes |
| det_intercept | -3 .. 3 dB | ss_hot | 1.4 | 1.911 | 1.6 / 1.089 | 0.5103 | yes |
| det_intercept | -3 .. 3 dB | ff_cold | -0.9463 | -0.2201 | 2.054 / 2.78 | 0.7262 | yes |
| det_intercept | -3 .. 3 dB | sf_hl | -1.721 | -1.057 | 1.279 / 1.943 | 0.6641 | yes |
| det_intercept | -3 .. 3 dB | fs_lh | 2.009 | 2.561 | 0.9909 / 0.4388 | 0.5521 | yes |
| det_slope | 12.9 .. 15.7 mV/dB | tt | 13.62 | 13.78 | 0.7233 / 0.8776 | 0.1543 | yes |
| det_slope | 12.9 .. 15.7 mV/dB | ss_hot | 13.92 | 13.92 | 1.018 / 1.02 | 0.0011 |  |
| det_slope | 12.9 .. 15.7 mV/dB | ff_cold | 13.81 | 13.68 | 0.9081 / 0.7802 | -0.1279 | yes |
| det_slope | 12.9 .. 15.7 mV/dB | sf_hl | 12.98 | 13.01 | 0.0762 / 0.1117 | 0.0355 | yes |
| det_slope | 12.9 .. 15.7 mV/dB | fs_lh | 14.44 | 14.44 | 1.259 / 1.263 | -0.0037 |  |
| det_idd_off_hot | <= 1 uA | ss_hot | 0.07841 | 0.1249 | 0.9216 / 0.8751 | 0.04651 |  |

Every binding row holds on the extracted detector at every spec corner. The differences larger than a tenth of the
schematic's margin:
- **det_intercept** (+0.51 to +0.73 dB at every corner): the extracted squarer needs more input for the same
  output: its own benches put its intercept 0.56 dB higher extracted than on the schematic at tt (tb_squarer_quad_law
  0.70 against 0.14 dB), and the extracted VGA gives 0.09 dB less gain at Vc = Vmid (tb_vga_law's curve at 0.36 V:
  2.76 against 2.85 dB): +0.65 dB, against the +0.60 dB measured at tt. The loop holds the squarer's output at Vref,
  so the whole law moves by that much; det_intercept's +-3 dB keeps 0.44 dB at fs_lh, its worst corner on both
  views (2.01 dB on the schematic, 2.56 extracted).
- **det_pm** (-5 to -10 deg) and **det_fc** (-0.5 to -6 %): the Vc node of the extracted detector carries its
  route across the detector to the conveyor: the probe reads 1.9 to 2.1 pF on it where the schematic's node has 0.54
  to 0.77 pF (c_node_pf). With the loop filter's R_Z (23.3 kOhm extracted at tt, tb_loop_ac) that capacitance puts a
  pole at 3.4 MHz instead of about 9 MHz, which at a crossover near 0.55 MHz costs about 6 deg more; the filter's
  own extracted zero (R_Z 23.3 kOhm and 10.7 pF against 25.6 kOhm and 10.2 pF) moves it too. det_pm keeps 7.8 deg at
  sf_hl, its worst corner; det_fc misses at ss_hot on both views (0.411 MHz on the schematic, 0.385 extracted,
  listed in spec/misses.tsv).
- **slope_var** (tt, ff_cold, sf_hl) and **det_slope** (tt, ff_cold, sf_hl): the slope of the law's best line moves
  by 1.2 % at tt (13.62 to 13.78 mV/dB), 0.9 % at ff_cold and 0.3 % at sf_hl. Each view's line is fitted over its own
  +-1.5 dB range, whose ends move with the intercept by a part of a tap, and the extracted VGA's own slope is 1.5 %
  lower (tb_vga_law at tt: 14.03 against 14.24 mV/dB). slope_var is |slope / 14.28 - 1|: a 1 % move of the slope is
  a point of slope_var, more than a tenth of its margin wherever that margin is under ten points, and at sf_hl the
  margin is 0.87 points on the schematic and 1.12 extracted (slope_var 9.13 and 8.88 %), det_slope's 0.08 and
  0.11 mV/dB: sf_hl is the corner to watch on both views.
- The ripple grows from 0.25 to 0.64 mV on the schematic to 0.91 to 1.52 mV extracted, less than a tenth of its
  29.4 mV margin at every corner (not marked): the extracted I and Q paths are not equal to the last fF, and the 2f
  line on Vc follows (see the reduction above).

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

Across the final window (14 to 16 us) Vc drifts by at most 0.27 mV at the top level (sf_hl, schematic), 0.019 dB of
input; every level at every corner on both views stays under 0.019 dB against det_drift_xcheck's 0.1 dB. From 8 to
14 us Vc rose 4.6 mV at det_lvl_hi at tt on the schematic, and 0.5 mV more from 16 to 30 us (a 30 us run of the enable
deck outside make, at commit 2954f28): what is left at 16 us moves the final value by about 0.03 dB.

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

| at tt, schematic | libs.tech/combined (reference) | libs.tech/ngspice | row |
|---|---|---|---|
| log range | 35.35 dB (2 dB steps) | 33.79 dB (6 dB steps) | log_range >= 30 dB |
| conformance | 0.497 dB | 0.413 dB | log_conformance <= 1.5 dB |
| slope variation | 4.60 % | 4.64 % | slope_var <= 10 % |
| settling | 5.17 us | 5.72 us (+0.55 us) | settle_en <= 10 us; det_models_settle_xcheck +-2 us |
| ripple | 0.316 mV | 0.269 mV | ripple <= 30 mV |
| supply current, enabled | 0.456 mA | 0.486 mA (+6.5 %, +30 uA) | idd_on <= 2 mA; det_models_idd_xcheck +-10 % |
| supply current, disabled | 3.16 nA | 3.26 nA | idd_off <= 1 uA |
| binding rows missed | | 0 | det_models_xcheck = 0 |

The two sets agree on the law (the range differs mostly by the grid: CI's 6 dB steps read the range's ends
coarser; tb_detector_sweep at tt on CI's grid gave 33.78 dB on the schematic in a .ci/run at commit b77032b) and
differ by 30 uA of supply current and 0.55 us of settling at the top level, as the issue's own deck found (about
30 uA and 1 us). The
binned set is the slower one to simulate: reading its models and the first operating point take 28 s on the
schematic detector (under 2 s with the reference set) and each us of transient about 3.5 times as long; this bench
took 348 s.

### Run times and CI's short form

Run time of each bench per view and corner (sim_s, s; one thread each, six at a time on six cores, of the run named
at the top of this section):

| bench | view | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|---|
| tb_detector_sweep | sch | 74.6 | 79.2 | 80.1 | 70.5 | 68.9 |
| tb_detector_sweep | pex | 563.8 | 554.9 | 613.4 | 552.4 | 550.6 |
| tb_detector_enable | sch | 26.3 | 26 | 33.5 | 25.8 | 24.4 |
| tb_detector_enable | pex | 177.8 | 181.8 | 199.1 | 210.1 | 187.1 |
| tb_detector_probe | sch | 38.5 | 37.5 | 50.2 | 41 | 40.7 |
| tb_detector_probe | pex | 232.6 | 238.2 | 296 | 239 | 244.5 |
| tb_detector_off | sch | 1.8 | 1.6 | - | - | - |
| tb_detector_off | pex | 10.5 | 12.2 | - | - | - |
| tb_detector_op | pex | 13.6 | - | - | - | - |
| tb_detector_reduce | pex | 297.6 | - | - | - | - |
| tb_detector_models | sch | 347.7 | - | - | - | - |
| tb_detector_mc | sch | 300.6 | - | - | - | - |

The full form adds to `make` about 1.5 h of CPU for the extracted detector (5375 s; the sweep's 26 levels 551 to 613 s a
corner, the longest single runs), and the whole `make -j6` above took 47.6 min on six cores. CI's short form runs the
extracted detector at tt with the sweep's nine levels of 6 dB, the enable bench's three levels and the probe's six
frequencies as they are (det_fc and det_pm are read at 0.38 to 0.69 MHz, interpolated between the probe's
frequencies there: fewer would read them worse), the disabled point, the operating point, the reduction's cross-check and the model sets' (on the
schematic): 1504 s of CPU in the run below, the reduction's cross-check (its full netlist) the longest. On two cores
(`taskset -c 0,1`, an empty HOME, CI set) a clean clone's .ci/run took 50 min at commit b77032b, a working commit of
this issue: the prelude to the hand step 4.9 min, the step sim (both views' benches, 4617 s of CPU) 2345 s, the
faults 268 s, the rest under a minute. Since then the model sets' sweep runs on CI's grid in both forms (its bench
took 428 s of that run, 348 s in the run above) and make faults reads the baselines make already holds (the untouched
views' DRC, LVS and guard reports, and the bench results at tt, where `make -q` finds them up to date). Since issue
17 no step has a clock of its own (tests/run.tcl had cut each at 2700 s): counts bound every simulation
(flow/ngspice.tcl) and .ci/run's hour is the one clock.

## Ripple and the intercept under mismatch (issue 16)

Run: `make -j5` with tb_detector_mc made by `make -j1` beside it (full form: every spec corner of both views; the sweep in 2 dB steps; tb_detector_mc at mc_seed 20261216, 7031 and 9157, 200 runs each), sources at commit f878b56, corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seeds 20261216, 7031, 9157.

"Before": the same form at commit 188529b (the sources of issue 15's release), seed 20261216, 30 runs.

**Where the ripple came from.** hand/ripple_split.tcl switches each block's mismatch on alone and splits Vc into the
tone's lines (docs/hand-analysis.md section 8 has the table before and after). Under mismatch, the largest ripple
tb_detector_mc read was the VGA's, at f, and it was no steady ripple: a VGA half's output offset moves with its
gain, the squarer's couplings passed each move as an offset decaying with R_b C_ac (1.1 to 1.4 us), and the bench
reads each level 6 us after a 12 dB step. The couplings now high-pass at 400 kHz (docs/squarer.md); the VGA's line
at f at the middle level fell from 3.27 to 0.58 mV RMS, and the squarer's cells' own offsets (2.97 mV RMS at f,
through the loop filter's R_Z) and the VGA's I/Q mismatch at 2f (1.1 mV RMS) are what remains, with the nominal
detector's creep at det_lvl_hi (the slow end of the gain-control port).

**Monte Carlo** (tt, schematic, 200 runs a seed; rows' limits in spec/spec.tsv):

| seed | det_ripple_mc (mV, <= 30) | det_intercept_sigma (dB, <= 0.5) | det_conformance_mc (dB, <= 1.5) |
|---|---|---|---|
| 20261216 | 18.21 | 0.831 | 1.254 |
| 7031 | 19.87 | 0.824 | 1.475 |
| 9157 | 19.48 | 0.727 | 1.335 |
| before (20261216, 30 runs; 7031 and 9157, 40 runs) | 28.2; 34.9; 44.6 | 0.644; 0.511; 0.720 | 1.032 |

The ripple holds at every seed with 10 mV to spare (the aim of 15 mV is not reached: the cells' offsets at f and
the creep at the high level are most of what is left). The intercept sigma misses at every seed, now by more:
the squarer's law no longer expands, so a relative error of vsq moves the intercept by more (docs/squarer.md, "The
intercept spread", with the eight attempts, and its split by block: with the squarer's output stage's mismatch gone
the other blocks still give 0.51 dB, so the row stands as out of reach of the squarer's work). det_conformance_mc holds at all three seeds, with 0.025 dB to spare at
seed 7031: 200 runs at three seeds find samples the 30 runs of one did not.

**The binding rows and the loop rows** (schematic / extracted, before -> after; the smallest margin over corners):

| row (limit) | tt | ss_hot | ff_cold | sf_hl | fs_lh | least margin |
|---|---|---|---|---|---|---|
| log_range (30..-) | 35.35->36.09 / 35.72->35.71 | 35.82->35.84 / 35.71->35.7 | 37.26->37.28 / 36.72->36.6 | 35.25->35.2 / 35.01->35 | 35.86->35.85 / 35.91->35.91 | 5 (pex sf_hl) |
| log_conformance (-..1.5) | 0.4969->0.5712 / 0.5824->0.5901 | 0.6144->0.6274 / 0.5438->0.5865 | 0.3742->0.3361 / 0.4718->0.4785 | 0.5552->0.5436 / 0.608->0.6203 | 0.5271->0.523 / 0.4598->0.4597 | 0.873 (sch ss_hot) |
| settle_en (-..10) | 5.17->3.36 / 5.335->3.485 | 5.695->3.925 / 5.835->4.085 | 4.27->2.81 / 4.895->2.85 | 5.18->3.42 / 5.285->4.015 | 5.12->3.215 / 5.295->3.345 | 5.92 (pex ss_hot) |
| ripple (-..30) | 0.316->0.3453 / 0.9799->0.7009 | 0.6435->0.7307 / 0.7074->0.5475 | 0.4951->0.529 / 1.014->0.5604 | 0.2479->0.1813 / 0.6717->0.3845 | 0.5337->0.6426 / 0.9762->0.5774 | 29.3 (sch ss_hot) |
| idd_on (-..2) | 0.4562->0.4563 / 0.4537->0.4536 | 0.4117->0.4117 / 0.4083->0.4081 | 0.5252->0.5255 / 0.5246->0.5247 | 0.3626->0.3627 / 0.3724->0.3723 | 0.5878->0.5879 / 0.5677->0.5675 | 1.41 (sch fs_lh) |
| idd_off (-..1) | 0.003155->0.003155 / 0.003853->0.003854 |  /  |  /  |  /  |  /  | 0.996 (pex tt) |
| slope_var (-..10) | 4.598->3.202 / 3.493->3.514 | 2.531->2.514 / 2.486->2.608 | 3.305->3.199 / 4.168->4.268 | 9.13->9.052 / 8.849->8.837 | 1.124->1.15 / 1.151->1.096 | 0.948 (sch sf_hl) |
| det_fc (0.5..2) | 0.5708->0.6106 / 0.5536->0.5929 | 0.4115->0.4512(MISS) / 0.3847->0.4269(MISS) | 0.7191->0.7207 / 0.6866->0.6912 | 0.5458->0.5948 / 0.5086->0.5493 | 0.6101->0.6317 / 0.6072->0.6328 | -0.0731 (pex ss_hot) |
| det_pm (45..-) | 68.05->63.36 / 59.62->53.53 | 72.4->68.35 / 67.39->62 | 67.01->64.98 / 56.68->53.63 | 61.43->56.35 / 52.77->46.78 | 75.95->72.27 / 69.08->63.11 | 1.78 (pex sf_hl) |
| det_intercept (-3..3) | -0.001242->0.0312 / 0.6077->0.5972 | 1.4->1.23 / 1.92->1.724 | -0.9463->-0.6835 / -0.2093->-0.03037 | -1.721->-1.659 / -1.047->-1.043 | 2.009->2.041 / 2.572->2.577 | 0.423 (pex fs_lh) |
| det_slope (12.9..15.7) | 13.62->13.82 / 13.78->13.78 | 13.92->13.92 / 13.93->13.91 | 13.81->13.82 / 13.68->13.67 | 12.98->12.99 / 13.02->13.02 | 14.44->14.44 / 14.44->14.44 | 0.0873 (sch sf_hl) |
| det_ripple_mc (-..30) | 28.21->19.87 /  |  /  |  /  |  /  |  /  | 10.1 (sch tt) |
| det_intercept_sigma (-..0.5) | 0.6439->0.8309(MISS) /  |  /  |  /  |  /  |  /  | -0.331 (sch tt) |
| det_conformance_mc (-..1.5) | 1.032->1.475 /  |  /  |  /  |  /  |  /  | 0.0255 (sch tt) |

Settling from enable is 1.4 to 2 us faster at every corner: the couplings restore their level in 0.4 us. det_fc is
back above 0.5 MHz at tt, ff_cold, sf_hl and fs_lh after the loop filter's change (docs/loop.md) and better at
ss_hot, where it stays the miss it was (0.451 / 0.427 MHz, listed). det_pm lost 4 to 6 deg at every corner (the
couplings' phase near the crossover): 46.8 deg extracted at sf_hl, 1.8 deg over its limit of 45.

## The mux on the observed nodes (issue 20)

tb_detector_mux runs the detector with the analog test mux of the same view (flow/bench.tcl's `with`: the mux's
netlist included beside the DUT and wired by pin name) in place of the stand-in loads on vc, vref and vsq, the mux
on a supply of its own and its output into the pad's 20 pF (c_pad). It repeats tb_detector_enable's runs and
tb_detector_probe's injection with msel 0 (Vc), 1 (Vref) and 2 (vsq), and judges each change against the detector's
own figure of the same view and corner as a fraction of a tenth of that row's margin: det_fc (the crossover),
settle_en, ripple, idd_on and the final Vc in dB of input (against log_conformance's margin). det_mux_shift is the
largest fraction (limit 1); det_mux_fc_xcheck predicts the crossover's shift at msel 0 from the mux alone (its AC
input admittance at vc) and divides it by the measured one.

Run: `make -j5` on tb_detector_mux's schematic results (inside make's full form, `make -j7`), sources at commit 4e2f145f6c, corners sch tt ss_hot ff_cold sf_hl fs_lh, seed none.

The detector's own results it reads are of the same make at 961ce09bbd, which differs from 4e2f145f6c in no file
those benches read; the whole set (three levels, the probe at every selection). Fractions of a tenth of the margin,
the largest over levels, for det_fc per selection (msel 0 / 1 / 2) and for the other rows over the selections:

| corner | det_mux_shift (worst msel) | det_fc 0 / 1 / 2 | settle_en | ripple | idd_on | final Vc | det_fc without the mux (MHz) | crossover with it, msel 0 / 1 / 2 (MHz) | phase margin 0 / 1 / 2 (deg) | mux at vc (fF) | shift measured / predicted % (ratio) | sim_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.551 (0) | 0.551 / 0.005 / 0.472 | 0.068 | 0.033 | 2.1e-05 | 0.003 | 0.6107 | 0.6046 / 0.6107 / 0.6159 | 62.5 / 63.4 / 57.3 | 182 | -1.00 / -0.98 (0.976) | 532 |
| ss_hot | 1.172 (0) | 1.172 / 0.016 / 0.307 | 0.075 | 0.092 | 1.3e-05 | 0.075 | 0.4451 | 0.4387 / 0.4452 / 0.4468 | 67.1 / 67.8 / 62.1 | 187 | -1.44 / -1.39 (0.960) | 487 |
| ff_cold | 0.355 (2) | 0.279 / 0.014 / 0.355 | 0.118 | 0.042 | 1.4e-04 | 0.195 | 0.7222 | 0.7160 / 0.7225 / 0.7301 | 64.3 / 65.3 / 59.8 | 151 | -0.86 / -0.88 (1.031) | 646 |
| sf_hl | 0.623 (0) | 0.623 / 0.007 / 0.380 | 0.127 | 0.071 | 6.7e-05 | 0.019 | 0.6181 | 0.6107 / 0.6182 / 0.6226 | 56.8 / 57.9 / 50.6 | 188 | -1.19 / -1.13 (0.949) | 512 |
| fs_lh | 0.526 (2) | 0.466 / 0.004 / 0.526 | 0.045 | 0.047 | 6.7e-05 | 0.001 | 0.6103 | 0.6052 / 0.6103 / 0.6161 | 69.1 / 69.9 / 64.7 | 177 | -0.84 / -0.86 (1.020) | 505 |

- The crossover is the figure that binds, as the design note expects: with Vc selected the transmission gate and the
  buffer's input pairs put 151 .. 188 fF on the loop's node (10 pF plus the stand-in before), and the crossover falls
  0.8 .. 1.4 %; with vsq selected the same load lowers the squarer's output pole, the crossover rises 0.7 .. 1.1 %
  and the phase margin falls 5 .. 7 deg (50.6 deg at sf_hl, det_pm's limit 45 deg; det_pm is no binding row and
  det_mux_shift does not judge it). Vref is held by the bias and is no node of the loop: 0.016 of a tenth at most.
- The binding rows move by 0.13 of a tenth at most (settle_en at sf_hl, msel 2); the final Vc by 0.2 of a tenth at
  ff_cold (msel 2, 0.3 mV), the supply current not at all (the mux is on its own supply here).
- At ss_hot det_fc already misses its limit (0.4451 MHz against 0.5, spec/misses.tsv), so the margin is that miss
  (0.055 MHz) and a tenth of it 5.5 kHz, less than the 6.4 kHz the mux takes off the crossover: det_mux_shift at
  ss_hot is a listed miss (spec/misses.tsv) until det_fc is met there.
- The cross-check agrees within 5 % at every corner: the shift is the mux's capacitance on the loop's node and
  nothing else.
- The extracted view is not run (spec/unbuilt.tsv, tb_detector_mux.pex): the extracted detector takes 190 .. 230 s a
  16 us enable run and about 115 s a probe frequency, so the whole set is some 40 min a corner and CI's short form
  about 17 min at tt.
- CI's short form runs the enable runs at the enable bench's slowest level only and the probe at msel 0 and 2: those
  hold det_mux_shift's figure at every corner (det_fc at msel 0 or 2). The other rows' largest fractions (0.2 at
  most) fall at other levels at some corners (settle_en at det_lvl_lo at sf_hl and at det_lvl_mid at ff_cold; the
  run folder's shift.txt lists every change), which only make's full form runs.

## Conformance over a fixed window

Issue 25: log_conformance was taken over the central 30 dB of the +-1.5 dB run, which the band itself defines, so
it could hardly pass 1.5 dB. On a made-up law of 13.6 mV/dB on the 2 dB grid whose levels above -22 dBV read 3, 4
or 6 dB low, the run shrinks to -50 .. -22 dBV, log_range fails and that conformance read 0.00 dB
(tests/test_detector_post.tcl, sweep_window_figures, fails so on the old post). It is now taken over a fixed
window of input level, det_conf_width (30 dB) centred on the nominal intercept det_lvl_nom (-20.8 dBV), against the
best line of the levels inside (`loglaw::window_conformance`): -34 .. -6 dBV, 15 levels on the 2 dB grid, 5 on
CI's 6 dB grid. On the same law it reads 1.63 / 2.29 / 3.77 dB for the three steps and 0.49 dB for a 1 dB step; a
2.8 dB step reads 1.51 dB (fails), 2.75 dB 1.48 dB (passes). A window that reaches past the levels measured leaves
the figure out, with its reason on stderr, and the run fails. log_range keeps its method; the limit is unchanged.

The detector's schematic runs of `make` with the new post, beside the old method's figure recomputed from each
result's curve and range ends (the central 30 dB of the +-1.5 dB range, its own line). At ss_hot the old figure
equals the one the old post wrote at commit cffcfbc426 (0.644 dB); `tclsh hand/conformance_repost.tcl BUILD` reads
a build's sweep runs again with the current post, no simulation (every other figure came out equal):

Run: `make -j7` (full form: 2 dB steps, 26 levels), sources at commit 961ce09bbd (the post of 3bb5a0a), corners sch tt ss_hot ff_cold sf_hl fs_lh, seed none.

| view | corner | +-1.5 dB range | conformance_db, central 30 dB of the range | conformance_db, fixed window | log_conformance <= 1.5 dB |
|---|---|---|---|---|---|
| sch | tt | -38 .. -4 dBV | 0.568 dB | 0.555 dB | pass |
| sch | ss_hot | -38 .. -4 dBV | 0.644 dB | 0.667 dB | pass |
| sch | ff_cold | -40 .. -4 dBV | 0.331 dB | 0.452 dB | pass |
| sch | sf_hl | -38 .. -6 dBV | 0.458 dB | 0.524 dB | pass |
| sch | fs_lh | -38 .. -4 dBV | 0.628 dB | 0.645 dB | pass |

The extracted view, from the same make (the sweep's results at commits 961ce09bbd and 4e2f145f6c, which differ from
961ce09bbd in no file the bench reads), beside the old method's figure as the datasheet of make's full form at commit
c196c0f91e gave it (before this issue):

| view | corner | +-1.5 dB range (dB) | conformance_db, old method (c196c0f91e) | conformance_db, fixed window | log_conformance <= 1.5 dB |
|---|---|---|---|---|---|
| pex | tt | 35.71 | 0.5885 dB | 0.606 dB | pass |
| pex | ss_hot | 35.70 | 0.625 dB | 0.672 dB | pass |
| pex | ff_cold | 36.61 | 0.4697 dB | 0.472 dB | pass |
| pex | sf_hl | 35.75 | 0.6052 dB | 0.612 dB | pass |
| pex | fs_lh | 35.66 | 0.5615 dB | 0.607 dB | pass |

## Planted faults (`tests/faults/detector/`, each a deliberate test bug applied to a copy)

| fault | what | must fail |
|---|---|---|
| iq_short | the squarer's Q inputs on the I channel's outputs: I^2 + I^2 has a 2f line as large as its mean | ripple |
| loop_cap_open | the six loop caps on a node of their own: no integrator | settle_en, ripple |
| gm_swap | the transconductor's inputs swapped: the loop runs the wrong way | settle_en |
| det_seg_spacing | one segment pair of the detector (XP0 of the half XHIP, moved onto a copy of vga_seg) with a metal1 bar 0.10 um above its top bar (met1.2: 0.14 um); the other 31 pairs of the VGA untouched | drc_magic, drc_klayout |
| det_route_short | vref's track and vmid's, one pitch apart in the DC bundle, joined by a metal3 box | lvs |
| det_route_open | Vc's track in the DC bundle cut in the middle: the conveyor no longer sees Vc | lvs |
| det_lvs_width | the loop's tail XT1 1.05 % wider in the copy's reference netlist (netgen reads 1.04 % against its 1 %); the layout untouched | lvs (property) |
| det_lvs_ports | the squarer's vcm and ib2 swapped on its subcircuit line in the copy's reference netlist; the layout untouched | lvs |
| det_squarer_guard_open | squarer_quad's own guard fault (the leaves' ring cut on its west side) planted in the copy, the detector's GDS written anew | guard |
| det_tap_ratio | the shunt rung of the fourth ladder section (XU3) of every VGA half drawn at R where 2R belongs (issue 15) | slope_var, det_slope; log_conformance misses it (a listed miss) |
| det_tap_series_half | the series strip of XU3 of every VGA half at L x 0.5 (R x 0.550) (issue 25) | log_conformance, log_range, slope_var: none catches it (listed misses) |
| det_tap_series_double | the series strip of XU3 at L x 2 (R x 1.900) (issue 25) | slope_var in the full form; log_conformance, log_range, and slope_var on CI's grid miss it (listed) |
| det_tap_rung_half | both strips of XU3's rung at L x 0.5 (R x 0.550) (issue 25) | slope_var; log_conformance and log_range miss it (listed) |
| det_tap_rung_double | both strips of XU3's rung at L x 2 (R x 1.900) (issue 25) | log_conformance, log_range, slope_var: none catches it (listed misses) |

The bench gates (spec:<row>) run the row's bench at tt on the copy's schematic netlist, in the form of the run
(`make faults`: 2 dB sweep steps; CI: 6 dB). They are not run on the extracted view: each would need the planted
layout drawn, extracted and its extracted benches run (about 5 min of CPU for the sweep alone at tt, on top of the
untouched copy's), beyond what CI's hour on two cores holds; the faults of the layout itself (det_seg_spacing to
det_squarer_guard_open) are judged on the layout by DRC, LVS and the guard check.

det_tap_ratio: node t4 sees R in parallel with the 2R of the rest of the ladder, 2R/3 instead of R, so t4 sits at
0.4 t3 instead of 0.5 t3 (1.9 dB) and every later tap with it, one step in the law where the conveyor hands the tail
from t3 to t4. The best line of the +-1.5 dB range takes the step up as slope, so the law's departure from its line
does not grow:

Run: `make faults` (full form: 2 dB sweep steps), sources at commit 3a9eb67a40, corners tt, seed none.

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

### Ladder tap faults: what the law shows

What log_conformance, log_range and slope_var see of one ladder element at a wrong ratio (issue 25).
`hand/tap_study.tcl` runs tb_detector_enable and then tb_detector_sweep (which reads the enable result of the same
netlist) on copies of the detector's schematic netlist in which one section of vga_half is moved onto its own copy
of ladder_unit with one element changed, by flow/faults.tcl's faults::netlist_variant, the edit the planted faults
make; the four VGA halves share vga_half, so every half carries it. A wrong ratio is a strip's length scaled, as the
VGA's tap faults scale theirs (faults::scale_param L), both strips of a rung together. The strips' heads do not
scale with L: by an op of one res_high_po_0p69 strip at tt (the script's strips/ run), L 5, 10 and 20 um read 2880.6,
5235.4 and 9945.2 Ohm, so L x 0.5 is R x 0.550 and L x 2 is R x 1.900. rung_one is det_tap_ratio's own edit (one strip
of the rung taken away: R x 0.5 exactly). Each section XU0 .. XU6 is a series strip XRs from t_k to t_k+1 and a rung
XRp1 + XRp2 from t_k+1 to vcm; the last section XU7 has both its ends on t7 (`XU7 t7 t7 vcm vss ladder_unit`), so its
series strip carries nothing, and XU6 is the last section whose series strip is in the ladder. Conformance is given
both ways: over the fixed window of input level (det_conf_width, 30 dB, centred on det_lvl_nom: the row's method
since issue 25), re-read from the same waveforms by the bench's post as it stands at commit aabdebd
(`tclsh hand/tap_study.tcl -post 1`), and over the central 30 dB of the +-1.5 dB range (the method before, the result
files of the run).

Run: `tclsh hand/tap_study.tcl -j 2` (full form: 2 dB sweep steps, 26 levels; CI not set), sources at commit a8e15ce, corners tt (schematic), seed none; the fixed-window conformance by `tclsh hand/tap_study.tcl -post 1` on the same runs at commit aabdebd.

| variant | element, section | R of the element | conformance, fixed window (dB) | conformance, central 30 dB of the range (dB) | range (dB) | slope (mV/dB) | slope_var (%) | intercept (dB) |
|---|---|---|---|---|---|---|---|---|
| base | none | - | 0.555 | 0.569 | 36.09 | 13.83 | 3.2 | 0.04 |
| rung_half_XU0 | rung, XU0 (first) | x 0.550 | 0.605 | 0.643 | 36.84 | 13.36 | 6.4 | 1.65 |
| rung_double_XU0 | rung, XU0 | x 1.900 | 0.729 | 0.495 | 34.42 | 13.83 | 3.2 | -1.08 |
| rung_half_XU3 | rung, XU3 (middle) | x 0.550 | 0.565 | 0.517 | 35.81 | 12.62 | 11.6 | 0.92 |
| rung_double_XU3 | rung, XU3 | x 1.900 | 0.613 | 0.512 | 35.48 | 14.55 | 1.9 | -0.69 |
| rung_one_XU3 | rung, XU3, one strip (det_tap_ratio) | x 0.5 | 0.507 | 0.475 | 35.87 | 12.42 | 13.0 | 1.08 |
| rung_half_XU7 | rung, XU7 (last, the terminator) | x 0.550 | 0.467 | 0.467 | 38.07 | 13.70 | 4.0 | 0.06 |
| rung_double_XU7 | rung, XU7 | x 1.900 | 0.802 | 0.599 | 34.40 | 13.82 | 3.2 | 0.01 |
| series_half_XU0 | series, XU0 (first) | x 0.550 | 1.091 | 0.425 | 33.96 | 14.07 | 1.5 | -2.18 |
| series_double_XU0 | series, XU0 | x 1.900 | 0.731 | 0.804 | 38.75 | 13.19 | 7.6 | 3.25 |
| series_half_XU3 | series, XU3 (middle) | x 0.550 | 0.800 | 0.862 | 35.98 | 14.75 | 3.3 | -0.12 |
| series_double_XU3 | series, XU3 | x 1.900 | 0.499 | 0.499 | 36.63 | 12.67 | 11.3 | 0.24 |
| series_half_XU6 | series, XU6 (last in the ladder) | x 0.550 | 0.602 | 0.463 | 34.72 | 13.54 | 5.1 | 0.07 |
| series_double_XU6 | series, XU6 | x 1.900 | 0.526 | 0.545 | 37.24 | 13.89 | 2.7 | -0.01 |
| series_half_XU7 | series, XU7 (shorted) | x 0.550 | 0.555 | 0.569 | 36.09 | 13.83 | 3.2 | 0.04 |
| series_double_XU7 | series, XU7 (shorted) | x 1.900 | 0.555 | 0.569 | 36.09 | 13.83 | 3.2 | 0.04 |

Limits: log_conformance <= 1.5 dB, log_range >= 30 dB, slope_var <= 10 %, det_slope 12.9 .. 15.7 mV/dB, det_intercept
-3 .. 3 dB. No variant reaches the conformance limit by either method: the largest is 1.09 dB over the fixed window
(the first section's series strip at x 0.550), 0.86 dB over the central 30 dB of the range (the middle section's
series strip at x 0.550). No range falls below 33.9 dB. slope_var goes past 10 % only for the three middle-section
variants whose slope falls (the rung at x 0.550 and at x 0.5, the series strip at x 1.900), and the same three fall
below det_slope's 12.9 mV/dB (12.62, 12.42, 12.67); no slope reaches 15.7. The first section's series strip at x 1.900
moves the intercept by 3.25 dB, past det_intercept's 3 dB, which is not one of the tap faults' gates. The XU7 series
variants read the untouched figures (to the fifth decimal), as the netlist says they must.

The same middle-section variants on CI's grid (make faults in CI judges on it):

Run: `CI=1 tclsh hand/tap_study.tcl -j 2 -out build/tap_study_ci -variants base,rung_one_XU3,series_half_XU3,series_double_XU3,rung_half_XU3,rung_double_XU3` (CI's short form: 6 dB sweep steps, 9 levels), sources at commit aa71003, corners tt (schematic), seed none.

| variant | conformance, fixed window (dB) | range (dB) | slope (mV/dB) | slope_var (%) | intercept (dB) |
|---|---|---|---|---|---|
| base | 0.250 | 33.83 | 13.77 | 3.6 | -0.03 |
| rung_one_XU3 (det_tap_ratio) | 0.272 | 31.23 | 11.90 | 16.6 | 1.11 |
| rung_half_XU3 | 0.270 | 31.66 | 12.14 | 15.0 | 0.93 |
| rung_double_XU3 | 0.211 | 34.73 | 14.62 | 2.4 | -0.80 |
| series_half_XU3 | 0.422 | 34.54 | 14.62 | 2.4 | -0.24 |
| series_double_XU3 | 0.409 | 36.79 | 13.16 | 7.9 | 0.21 |

On the 6 dB grid the series strip at x 1.900 reads a slope variation of 7.9 % where the 2 dB grid reads 11.3 %: in CI's
short form slope_var does not catch it.

The five tap faults judged by the fault machinery (flow/faults.tcl, the command `make faults` runs, here called on
its own: `make faults` first builds every layout, the digital blocks' included, for the layout faults; the detector's
layout and netlists were built, and the untouched baselines are make's own results of tb_detector_enable and
tb_detector_sweep at tt, which flow/faults.tcl reads where `make -q` finds them up to date). Each fault's figures are
the study's to the last printed digit (the same edit on the same netlist). Times: wall time from one fault's last verdict line
to the next (copy, plant, tb_detector_enable and tb_detector_sweep on the copy, one ngspice at a time), with main's
`make -j7` running on the same eight cores.

Run: `tclsh flow/faults.tcl det_tap_ratio det_tap_series_half det_tap_series_double det_tap_rung_half det_tap_rung_double` (full form: 2 dB sweep steps; CI not set), sources at commit 9cb62e3, corners tt (schematic), seed none; and the same with `CI=1` (CI's short form: 6 dB steps) on commit 9cb62e3 with a comment of tests/faults/detector/det_tap_ratio.tcl edited, uncommitted (the results' headers mark that commit dirty), baselines made by `CI=1 make build/results/sch/tb_detector_sweep/tt.txt` first.

| fault | full form: caught by | full form: listed misses | full form time (s) | CI's short form: caught by | CI's short form: listed misses | CI time (s) |
|---|---|---|---|---|---|---|
| det_tap_ratio | slope_var 13.0 %, det_slope 12.42 mV/dB | log_conformance 0.51 dB | 314 | slope_var 16.6 %, det_slope 11.90 mV/dB | log_conformance 0.27 dB | 197 |
| det_tap_rung_double | none | log_conformance 0.61 dB, log_range 35.5 dB, slope_var 1.9 % | 308 | none | log_conformance 0.21 dB, log_range 34.7 dB, slope_var 2.4 % | 189 |
| det_tap_rung_half | slope_var 11.6 % | log_conformance 0.56 dB, log_range 35.8 dB | 327 | slope_var 15.0 % | log_conformance 0.27 dB, log_range 31.7 dB | 174 |
| det_tap_series_double | slope_var 11.3 % | log_conformance 0.50 dB, log_range 36.6 dB | 320 | none | log_conformance 0.41 dB, log_range 36.8 dB, slope_var 7.9 % | 171 |
| det_tap_series_half | none | log_conformance 0.80 dB, log_range 36.0 dB, slope_var 3.3 % | 355 | none | log_conformance 0.42 dB, log_range 34.5 dB, slope_var 2.4 % | 167 |

No fault of the five fails make faults: each gate catches it or is listed (`spec/unbuilt.tsv`, entries
detector.det_tap_*), and every listed miss prints a `LISTED` line. The four new faults add four runs of the enable
bench and the sweep to make faults; the faults of one block go to one worker (flow/faults.tcl, faults::parallel), so
in CI they run one after another, after det_tap_ratio and the detector's other faults. In the CI-form run above each new fault
took 167 .. 189 s of wall time (sim_s: the enable bench 69.5 .. 79.3 s, the sweep 93.3 .. 106.3 s), so the four add
about 11.7 min to the detector's worker on a machine loaded as this one was (load average about 10 on 8 cores).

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
| tb_detector_sweep | stepped quadrature tone from det_lvl_min to det_lvl_max in 2 dB steps (6 dB in CI's short form), each level held 5 us (the first 8 us, from enable); Vc, vsq and the current over the last 1 us of each level | log_range, log_range_x (+-1.5 dB, flow/loglaw.tcl's method on level against Vc, band crossings interpolated), log_conformance (largest error over det_conf_width, 30 dB, centred on det_lvl_nom; before issue 25 over the central 30 dB of the range), slope_var, det_slope, det_intercept (level at Vc = 0.36 V against det_lvl_nom) | det_sweep_xcheck: Vc at the enable bench's levels, from enable instead of stepped; det_idd_xcheck: the current likewise |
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
