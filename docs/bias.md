# bias: reference, conveyor references, Vref trim DAC, vcm, start-up and enable

The block every other block takes its currents and levels from, and the one that sets the log slope over the
corners (the VR spacing). Schematic `cells/bias/bias.sch` (netlist view `bias.spice`), layout generator
`cells/bias/bias.tcl`, benches `tb_bias_dc`, `tb_bias_start`, `tb_bias_ramp`, `tb_bias_mc`, planted faults in
`tests/faults/bias/`. Limits: the `bias_*` rows of `spec/spec.tsv`; figures per corner: `docs/datasheet.md`. The measured
figures in this note (tb_bias_dc, tb_bias_start, tb_bias_ramp on both views at every spec corner, tb_bias_mc) are
those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

## Pins

`vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3`

| pin | what |
|---|---|
| en | enable (1.8 V logic); low turns every branch off |
| t0..t3 | trim code of Vref, t0 the LSB; from the trim register (reset code 8 = t3 high) |
| vr0..vr6 | conveyor references, VR0 = 0.120 V, spacing 79.8 mV (tt, schematic): each drives one conveyor pair gate |
| vmid | mid-scale (0.360 V at tt, = VR3) for the pre-charge of the loop capacitor; high impedance (a buffer's gate) |
| vref | the loop comparator's reference, 0.200 V at code 8 (tt), 16 geometric codes of 0.40 dB (in power) |
| vcm | common mode of the inputs and ladders, 0.900 V at tt, buffered |
| ib0..ib3 | reference currents, 1.93 uA each at tt (2 uA nominal), sourced into a block's nfet diode (V_x / R: they track the strings) |

## The circuit

**Reference V_x.** A beta multiplier: nfet diode MN1 (W/L 8/2) against MN2 (eight of them, 64/2, on R1 = 40 um of
res_high_po_0p35), mirrored by the pfets MPA/MPB (8/2), carries dVgs / R1 per branch. MPA's copy runs through R3
(91 um) into MN1, so the top of R3 sits at V_x = Vgs(MN1) + (R3/R1) dVgs: a falling Vgs plus a PTAT term whose
ratio of resistors nulls the drift. At this current density the null lies at R3/R1 = 2.2 (dVgs is reduced by MN2's
source resistor and body). V_x = 0.758 V at tt (the spacing times 19/2); its drift over temperature at one process
corner is not a bench of its own: the spec corners mix temperature with process and supply.

**The strings.** An nfet amplifier (XMA1/XMA2 on a 7.4 uA tail, pfet mirror load) forces V_x onto the tap sx of
the VR string through the pass pfet XMP: the string current is V_x / R and every tap is a ratio of identical
res_high_po_0p69 strips (L = 7 um) times V_x: VR0 three strips up, two strips per spacing, sx at 19, the top
(vcm's reference) at 22.56 strips. The spacing is therefore V_x x 2/19: the reference's spread is the slope's,
and nothing of the sheet resistance or its corner is left. A second string from the same top (res_high_po_0p35,
2 uA) carries the 16 Vref taps at exact geometric ratios (each segment drawn to its own length: 0.2 V x
10^((k-8) x 0.04)) and vmid; a binary tree of nfet switches (t0 at the taps, t3 at the output) selects one. Miller
compensation with a nulling resistor (XCC 12 x 12 um, XRZ2) keeps the string loop stable (no bench measures its
phase margin; tb_bias_start's enable step and tb_bias_ramp show the settling).

**vcm.** A two-stage buffer (nfet pair on 7.4 uA, pfet common source with an nfet sink) in unity gain from the
string top; XCB 24 x 24 um with XRZ compensates it into 2 pF (c_vcm of spec/conditions.tsv).

**Outputs.** ib0..ib3 are pfets on the pass device's gate (W 3.7 against the pass's 24): currents of V_x / R.

**Start-up and enable.** MS1 pulls the core's pfet gates low while MS3 (a copy of MN1's current) lets the weak
pfet MS2 hold its gate high, i.e. while the core carries no current; once it does, MS3 wins and MS1 is off. Enable
low pulls the pfet gates (pg, the pass gate, the buffer's output gate) to vdd and the nfet gate line ng to ground,
and turns MS2 off: what remains is leakage (tb_bias_dc: 0.36 nA at tt and 6.3 nA at ss_hot on the schematic, 0.39 and
7.5 nA extracted).

## What the corners do, and the limits the block misses

The spacing follows V_x alone, and V_x moves -5.0 % (sf_hl) / +5.3 % (fs_lh) between the skewed corners (the
spacing of tb_bias_dc: 75.8 / 84.0 mV on the schematic, 76.1 / 83.9 mV extracted, against 79.8 at tt): the nfet
threshold moves Vgs, and the spec pairs the fast nfet with high R (less current, Vgs lower still) and the slow nfet
with low R. The note had assumed +-3.3 % from Vgs at a fixed current. The slope's share is therefore +-5 % (within
slope_var's +-10 % with the law's 1.4 %, docs/hand-analysis.md section 5), and the VR spacing stays inside
bias_vr_step's limit. Five rows miss their limits at some corners, three because their figures follow V_x and two
through the start-up, and stay misses (`spec/misses.tsv`, `make unmet`) until the block meets them:
- `bias_vmid` (0.34 .. 0.38 V): 0.342 .. 0.379 V on the schematic, 0.344 .. 0.380 V extracted: fs_lh extracted
  is just above;
- `bias_vcm` (0.87 .. 0.93 V): 0.855 V at sf_hl and 0.948 V at fs_lh on the schematic, 0.859 and 0.948 V
  extracted: both skewed corners, both views;
- `bias_trim_mid` (+-0.2 dB): Vref at code 8 follows V_x, -0.23 dB at sf_hl and +0.23 dB at fs_lh on the
  schematic, -0.19 and +0.24 dB extracted; the trim's +-3 dB takes it out;
- `bias_start` (0.5 us): each VR tap carries a conveyor gate (1 pF); within the 60 uA budget the string and the
  vcm buffer settle to 1 % in 0.45 .. 0.62 us on the schematic (fs_lh alone inside) and 0.53 .. 0.76 us
  extracted (every corner past it). Where the time goes, and a change that brings the schematic inside: "Start-up: where the
  time goes (issue 18)" below. The loop has the room: the detector settles in 4.3 .. 5.7 us against
  settle_en's 10 us (docs/detector.md);
- `bias_start_ramp` (1 us): with a 10 us supply ramp, 90 % comes before the ramp ends, and vcm follows the ramp's
  slope (its buffer's Miller capacitor carries C dV/dt): every corner is inside on the schematic (-1.44 .. -0.12 us,
  counted from vdd at 90 %), but sf_hl extracted reads 1.002 us.

A reference whose nfet and pfet thresholds cancel at the skewed corners (sf moves them in opposite directions) would
take the spread to about +-1.5 %; it needs a second, pfet-based CTAT term summed into the string current. It is
the way to the rows above that follow V_x: issue 18 designs it (the next section), not yet in the product.

## The reference over the skewed corners (issue 18): design

State: a design on paper from single-device simulations, and a check of the recommended candidate on the schematic
(a variant of bias.spice written under build/, run by the benches). The product, `cells/bias/`, is unchanged: no
layout, no extraction and no Monte Carlo of the candidate exist yet, and it makes one known miss worse (bias_start,
below). `hand/vx_study.tcl` (deck `hand/vx_study.spice`) simulates the devices of the reference at the five spec
corners and at tt -40 C and 125 C, solves today's reference and the candidates on those tables, writes each
candidate's variant of bias.spice, and holds the model against the circuit's own operating point
(`hand/vx_circuit.spice`: bias itself, today's and the candidate's, at every condition and at vdd -10 % / +10 %).

Run: `tclsh hand/vx_study.tcl -check build/vxr/today_tb_bias_dc -cand build/vxr/E_tb_bias_dc` (full form: the script has no other; seven device runs, then today's bias and candidate E at their operating points at seven conditions and vdd -10 % / +10 %, one ngspice run at a time), sources at commit d36c4d8, corners tt ss_hot ff_cold sf_hl fs_lh and tt at -40 C and 125 C (tt_m40, tt_125), seed none.

**The devices.** At 2 uA the nfet diode MN1 (8/2) moves -27.4 mV at sf_hl and +27.5 mV at fs_lh against tt; a pfet
diode of MPA's size (16/4 nf 2, source and well at its node, gate and drain at vss) moves +37.8 / -37.8 mV: the two
thresholds move against each other at the skewed corners, and the same way at ss and ff (at 125 C ss_hot against
tt_125: nfet +15.8 mV, pfet +11.1 mV; at -40 C ff_cold against tt_m40: -15.6 and -10.7 mV). Between -40 C and 125 C
the nfet diode falls 0.68 mV/K and the pfet diode 1.52 mV/K. The sheet of res_high_po_0p35 (from L 40 and 91 um) is
348 Ohm/sq at tt, 396 at sf_hl (R high) and 297 at fs_lh (R low); the beta multiplier's current, solved from the
tables, is 1.84 uA at tt, 1.59 uA at sf_hl and 2.21 uA at fs_lh.

| condition | T (C) | vdd (V) | Vgs MN1 8/2 at 2 uA (V) | Vsg pfet diode 16/4 nf 2 at 2 uA (V) | Vsg 4/4 (V) | Vsg 2/8 (V) | res_high_po_0p35 sheet (Ohm/sq) | head (Ohm) | beta multiplier's current, model (uA) | dVgs = I R1 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 0.5925 | 1.1368 | 1.2583 | 1.5000 | 348.2 | 963 | 1.844 | 75.2 |
| ss_hot | 125 | 1.62 | 0.5441 | 0.9975 | 1.1475 | 1.4410 | 407.1 | 1077 | 2.036 | 96.9 |
| ff_cold | -40 | 1.98 | 0.6243 | 1.2259 | 1.3256 | 1.5290 | 298.4 | 853 | 1.771 | 61.9 |
| sf_hl | 27 | 1.80 | 0.5651 | 1.1746 | 1.2982 | 1.5423 | 396.4 | 1087 | 1.589 | 73.7 |
| fs_lh | 27 | 1.80 | 0.6200 | 1.0990 | 1.2185 | 1.4578 | 296.8 | 837 | 2.212 | 76.9 |
| tt_m40 | -40 | 1.80 | 0.6399 | 1.2366 | 1.3376 | 1.5444 | 338.3 | 956 | 1.526 | 60.5 |
| tt_125 | 125 | 1.80 | 0.5283 | 0.9864 | 1.1347 | 1.4227 | 369.6 | 978 | 2.276 | 98.4 |

**Today's reference, modelled.** The beta multiplier solved on the tables: MN1's Vgs at its current equals MN2's
gate at MN2's current with MN2's source on R1 (I R1) and its drain on pg (vdd - Vsg of MPB); MN1's current is MPA's
copy, read at MPA's own Vsd; V_x = Vgs(MN1) + I1 R3, the spacing V_x x 2/19. At sf_hl Vgs(MN1) falls 34.7 mV (the
nfet's threshold, and the lower current of high R) and the PTAT term I1 R3 3.1 mV: -5.00 %; at fs_lh +36.5 and
+3.8 mV: +5.33 %. tb_bias_dc reads -4.99 / +5.32 %: the model reproduces the circuit's spread within 0.03 points of
% at the five corners; against the circuit's operating point at the seven conditions and vdd -10 % / +10 % (21
points) within 0.23 points, the largest at tt_125 (the model 0.2 % high at 125 C; not traced). The temperature
alone moves today's V_x +0.94 % at -40 C and -0.18 % at 125 C (the circuit's operating point), figures no bench
gave before.

| condition | I1 (uA) | Vgs MN1 (V) | V_x model (V) | spacing, model (mV) | against tt (%) | vdd -10 % / +10 % (%) | spacing, tb_bias_dc (mV) | against tt (%) | model minus circuit (points of %) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.843 | 0.5885 | 0.7571 | 79.70 | +0.00 | -0.47 / +0.46 | 79.75 | +0.00 | +0.00 |
| ss_hot | 2.033 | 0.5451 | 0.7625 | 80.26 | +0.71 | -0.46 / +0.44 | 80.32 | +0.71 | -0.00 |
| ff_cold | 1.771 | 0.6193 | 0.7582 | 79.81 | +0.14 | -0.51 / +0.49 | 79.85 | +0.12 | +0.03 |
| sf_hl | 1.588 | 0.5538 | 0.7193 | 75.71 | -5.00 | -0.49 / +0.48 | 75.77 | -4.99 | -0.01 |
| fs_lh | 2.211 | 0.6250 | 0.7974 | 83.94 | +5.33 | -0.45 / +0.44 | 83.99 | +5.32 | +0.01 |
| tt_m40 | 1.524 | 0.6288 | 0.7643 | 80.45 | +0.95 | -0.46 / +0.45 | no bench (not a spec corner) |  |  |
| tt_125 | 2.276 | 0.5364 | 0.7574 | 79.73 | +0.04 | -0.50 / +0.49 | no bench (not a spec corner) |  |  |

**The candidates.** The pfet term is added as a voltage referred to ground and summed with resistors into a new
node vm that the string amplifier (XMA2's gate) reads in place of vx; today's core stays as drawn (its node vx is
vx0 in the variant):

```
  vdd ---+-----------+------------+------------+        pfets L 4, gates on pg: MPB MPA MPQ 16/4 nf 2, MPX 8/4
         |           |            |            |
       MPB(pg)      MPA          MPQ          MPX
         |           |            |            |
        pg          vx0 --R_a--+  q  --R_b--+  |
         |           |         |  |         |  |
        MN2          R3        +--|---------+--+--- vm --> XMA2's gate (the VR string's amplifier; was vx)
         |           |            |            |
         R1         ng (MN1)     MPD          R_g
         |           |            |            |
  vss ---+-----------+------------+------------+
```
R_a 653 um, R_b 401 um, R_g 434 um of res_high_po_0p35; MPD 16/4 nf 2 with its source and its own well at q, its gate
and drain at vss. R_a runs from vx0 to vm, R_b from q to vm, R_g from vm to vss. Then
V_x = R_p (vx0 / R_a + q / R_b + I_x), R_p = R_a || R_b || R_g: the nfet term (vx0, with today's PTAT part),
the pfet diode's Vsg (q) and a PTAT current I_x (MPX, a copy of MPA), each weighted by a ratio of resistors or of
mirrors, so the sheet's corner leaves only through the currents. For each choice of the pfet diode and of its feeds
the script solves the three lengths (Newton) for three conditions: V_x at tt equal to today's (the VR, vcm and Vref
strings stay as drawn), sf_hl equal to fs_lh (the threshold moves cancel), tt -40 C equal to tt 125 C (flat over
temperature). The feeds are simulated as drawn (a 4/4 pfet carries more than a quarter of a 16/4 nf 2 at the same
gate: a first variant, its feeds sized by the ratio of W in an uncommitted state of the script, read 3.9 % high at
tt on the schematic). Each cell gives V_x
against today's tt at the condition's vdd and, in brackets, at its vdd -10 % / +10 %; the extra current is that of
MPQ and MPX; vdd - q is the headroom of MPQ, least over every condition and its vdd -10 % (down to 1.458 V at
ss_hot).

| candidate | pfet diode | feed of q | feed of vm | R_a / R_b / R_g (um of 0p35) | tt | ss_hot | ff_cold | sf_hl | fs_lh | tt_m40 | tt_125 | spread (%) | extra current tt / largest (uA) | vdd - q, least (V) | pfet diode's current, least (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 16/4 nf 2 | W=32 L=4 nf=4 | W=8 L=4 nf=1 | 591 / 385 / 386 | -0.00 (-0.51 / +0.50) | -0.26 (-0.76 / +0.22) | +0.53 (-0.04 / +1.09) | +0.14 (-0.36 / +0.63) | +0.14 (-0.39 / +0.66) | +0.19 (-0.33 / +0.70) | +0.19 (-0.34 / +0.71) | -0.76 .. +1.09 | 4.59 / 5.68 | 0.394 | 1.70 |
| B | 16/4 nf 2 | W=16 L=4 nf=2 | W=4 L=4 nf=1 | 7755 / 938 / 813 | +0.00 (-0.61 / +0.60) | -0.57 (-1.14 / -0.03) | +1.03 (+0.33 / +1.71) | +0.16 (-0.44 / +0.75) | +0.16 (-0.46 / +0.78) | +0.29 (-0.35 / +0.91) | +0.29 (-0.33 / +0.89) | -1.14 .. +1.71 | 2.39 / 2.93 | 0.424 | 1.00 |
| C | 4/4 | W=16 L=4 nf=2 | W=4 L=4 nf=1 | 2731 / 576 / 582 | -0.00 (-0.54 / +0.52) | -0.71 (-1.21 / -0.23) | +0.73 (+0.09 / +1.35) | +0.19 (-0.34 / +0.71) | +0.19 (-0.36 / +0.74) | +0.08 (-0.52 / +0.64) | +0.08 (-0.46 / +0.59) | -1.21 .. +1.35 | 2.39 / 2.92 | 0.354 | 0.62 |
| D | 4/4 | W=8 L=4 nf=1 | W=4 L=4 nf=1 | 3220 / 450 / 610 | -0.00 (-0.65 / +0.62) | -1.32 (-1.81 / -0.85) | -0.96 (-1.38 / -0.07) | +0.08 (-0.62 / +0.75) | +0.08 (-0.54 / +0.69) | -0.70 (-1.03 / -0.38) | -0.70 (-1.23 / -0.19) | -1.81 .. +0.75 | 1.47 / 1.79 | 0.468 | 0.01 |
| E | 16/4 nf 2 | W=16 L=4 nf=2 | W=8 L=4 nf=1 | 653 / 401 / 434 | -0.00 (-0.56 / +0.54) | -0.35 (-0.86 / +0.15) | +0.41 (-0.25 / +1.05) | +0.12 (-0.43 / +0.66) | +0.12 (-0.45 / +0.67) | +0.04 (-0.59 / +0.64) | +0.04 (-0.52 / +0.59) | -0.86 .. +1.05 | 2.76 / 3.41 | 0.464 | 0.44 |
| G | 16/4 nf 2 | W=8 L=4 nf=1 | W=8 L=4 nf=1 | 2167 / 321 / 461 | -0.00 (-0.77 / +0.73) | -0.23 (-0.76 / +0.29) | -0.12 (-0.53 / +0.29) | +0.00 (-0.86 / +0.81) | +0.00 (-0.70 / +0.69) | +0.23 (-0.15 / +0.59) | +0.23 (-0.35 / +0.78) | -0.86 .. +0.81 | 1.84 / 2.28 | 0.559 | 0.01 |

Every candidate meets the aim (within +-2 % of tt over the corners, temperature and vdd +-10 %); they differ in
area, current and the pfet diode's least current. A (twice the feed) costs 4.6 uA at tt, beyond what the budget
leaves (idd 55.7 uA at fs_lh today, 60 uA limit); B and C (a 4/4 feed of vm) need R_a of 2.7 .. 7.8 mm of strip; D
and G starve the pfet diode (0.01 uA at their least). **E is the recommendation**: its three new pfets are MPA's size or
one finger of it (16/4 nf 2 twice, 8/4), its strips total 1488 um (today's block holds 605 um of res_high_po_0p35),
it adds 2.8 uA at tt, MPQ keeps 0.65 V at ss_hot's 1.62 V (least 0.46 V, at tt -40 C with vdd 1.62 V), and the model's spread is -0.35 ..
+0.41 % at the spec corners, -0.86 .. +1.05 % with vdd -10 % / +10 % on every condition.

**E held against the circuit.** The second computation runs bias itself (the variant) at its operating point. At
the skewed corners the sum cancels, so the two terms are held apart: vx0 moves -3.88 % (sf_hl) / +4.16 % (fs_lh) and
q +2.27 / -2.06 % in the model, and the circuit's values agree within 0.2 mV at both corners: a factor of 2 or a
swapped sign in either term would show as 2 points of % or more. Over the seven conditions and vdd -10 % / +10 %
the model and the circuit agree within 0.26 points (the largest again at tt_125); the circuit's own spread is
-0.42 .. +0.42 % over the seven conditions at their vdd, -0.98 .. +1.05 % with vdd -10 % / +10 %.

| condition | vdd | V_x model (V) | V_x circuit (V) | spacing circuit (mV) | model against tt (%) | circuit against tt (%) | model minus circuit (points of %) | vx0 model / circuit (V) | q model / circuit (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.800 | 0.7571 | 0.7573 | 79.76 | +0.00 | +0.00 | +0.00 | 0.7571 / 0.7573 | 1.0889 / 1.0890 |
| ss_hot | 1.620 | 0.7545 | 0.7542 | 79.48 | -0.35 | -0.42 | +0.07 | 0.7608 / 0.7605 | 0.9748 / 0.9747 |
| ff_cold | 1.980 | 0.7603 | 0.7605 | 80.07 | +0.41 | +0.42 | -0.01 | 0.7587 / 0.7589 | 1.1601 / 1.1603 |
| sf_hl | 1.800 | 0.7580 | 0.7581 | 79.85 | +0.12 | +0.11 | +0.01 | 0.7277 / 0.7279 | 1.1136 / 1.1137 |
| fs_lh | 1.800 | 0.7580 | 0.7582 | 79.84 | +0.12 | +0.11 | +0.01 | 0.7886 / 0.7888 | 1.0665 / 1.0665 |
| tt_m40 | 1.800 | 0.7574 | 0.7575 | 79.76 | +0.04 | +0.03 | +0.01 | 0.7628 / 0.7629 | 1.1597 / 1.1597 |
| tt_125 | 1.800 | 0.7574 | 0.7558 | 79.62 | +0.04 | -0.20 | +0.24 | 0.7574 / 0.7559 | 0.9748 / 0.9741 |

Run: `tclsh flow/bench.tcl tb_bias_dc sch CORNER -netlist NETLIST -result build/vxr/NAME_tb_bias_dc/CORNER.txt` and the same for tb_bias_start and tb_bias_ramp (full form), NETLIST cells/bias/bias.spice (today) and build/vx_study/bias_E.spice (candidate E, written by the run above), sources at commit d36c4d8, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

tb_bias_dc on the variant: the spacing is 79.48 .. 80.07 mV over the five corners (-0.35 .. +0.39 % against tt,
was -4.99 .. +5.32 %), within 0.02 points of the model:

| corner | V_x model (V) | spacing, model (mV) | against tt (%) | spacing, tb_bias_dc (mV) | against tt (%) | model minus circuit (points of %) | vdd_sens, tb_bias_dc (%) | idd, tb_bias_dc (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.7571 | 79.70 | -0.00 | 79.76 | +0.00 | -0.00 | 0.58 | 48.4 |
| ss_hot | 0.7545 | 79.42 | -0.35 | 79.48 | -0.35 | +0.01 | 0.36 | 47.7 |
| ff_cold | 0.7603 | 80.03 | +0.41 | 80.07 | +0.39 | +0.02 | 0.68 | 51.4 |
| sf_hl | 0.7580 | 79.79 | +0.12 | 79.85 | +0.11 | +0.01 | 0.57 | 42.7 |
| fs_lh | 0.7580 | 79.79 | +0.12 | 79.84 | +0.11 | +0.01 | 0.58 | 56.4 |

The rows that follow V_x, today / candidate E (schematic): bias_vmid, bias_vcm and bias_trim_mid come inside
their limits at every corner (vmid 0.358 .. 0.362 V, vcm 0.897 .. 0.904 V, trim_mid -0.026 .. +0.022 dB); idd
rises to 56.4 uA at fs_lh (60 uA limit) and vdd_sens to 0.68 % at ff_cold (1 % limit).

| corner | vmid (V) | vcm (V) | trim_mid (dB) | VR0 (V) | iref (uA) | idd (uA) | vdd_sens (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.3598 / 0.3598 | 0.9001 / 0.9002 | -0.002 / -0.002 | 0.1196 / 0.1196 | 1.932 / 1.932 | 45.6 / 48.4 | 0.48 / 0.58 |
| ss_hot | 0.3617 / 0.3579 | 0.9068 / 0.8972 | +0.021 / -0.026 | 0.1205 / 0.1192 | 1.640 / 1.623 | 45.0 / 47.7 | 0.27 / 0.36 |
| ff_cold | 0.3608 / 0.3618 | 0.9011 / 0.9036 | +0.010 / +0.022 | 0.1198 / 0.1201 | 2.294 / 2.300 | 48.6 / 51.4 | 0.52 / 0.68 |
| sf_hl | 0.3417 / 0.3601 | 0.8552 / 0.9011 | -0.226 / +0.002 | 0.1137 / 0.1198 | 1.582 / 1.668 | 38.5 / 42.7 | 0.51 / 0.57 |
| fs_lh | 0.3793 / 0.3605 | 0.9481 / 0.9012 | +0.227 / +0.007 | 0.1260 / 0.1198 | 2.422 / 2.303 | 55.7 / 56.4 | 0.45 / 0.58 |

**What it costs, and what is open.**
- Start-up: tb_bias_start reads 0.70 .. 0.81 us on the variant against 0.45 .. 0.62 us today (bias_start, 0.5 us,
  is already a listed miss; E makes it worse at every corner). tb_bias_ramp stays inside (-1.15 .. -0.17 us against
  1 us). A look at tt only (tb_bias_start's first transient with internal nodes measured as well, the deck copied by
  hand into build/ and not committed; times from enable to within 1 %): the core's ng settles at 0.37 us against
  0.31 us today (pg now also drives MPQ's and MPX's gates), q at 0.38, vx0 at 0.46 and vm at 0.48 us (today's vx
  0.39 us), the VR taps at 0.55 .. 0.63 us and vcm last at 0.75 us (today 0.39 us, VR0 last at 0.51 us). Why vcm
  now lags that much is not traced. The next things to try are a faster start of the core with the added gate
  load and a look at the vcm buffer during the start.
- Area: 1488 um of res_high_po_0p35 strips and three pfets (160 um2 of gate); no layout yet.
- Not run: the extracted view (no layout), Monte Carlo (the new strips' and mirrors' mismatch adds to
  bias_vr_step_sigma, 0.60 % today against 1 %), the detector's slope_var on the variant, a phase margin of the
  string loop (its input now comes through R_p, about 0.16 MOhm, at vm; tb_bias_start's settling is the only look).
- slope_var: the references' share would fall from +-5.3 % to about +-0.4 % on the schematic; not measured on the
  detector.

## Start-up: where the time goes (issue 18)

A study, not a change of the block: cells/bias is as above. `hand/bias_start_split.tcl` runs tb_bias_start (and
tb_bias_ramp, tb_bias_dc) through `flow/bench.tcl ... -netlist` on variants of `cells/bias/bias.spice`, each made
by element-line edits (the script's table `bss::edits` holds them), with the benches' own loads (c_vr 1 pF on each
VR tap, c_vcm 2 pF): every reference's 1 % time (the deck's `st` lines, counted from the enable edge). Three
variants carry ideal elements and are study only: cvr_off (a -1 pF capacitor on each VR tap inside the netlist
cancels the bench's c_vr), ideal_core (the string amplifier's reference and the gates of the tail mirrors driven by
ideal sources that step with en to the base netlist's op values of V_x and ng), ng_free (the tail mirrors' gates on
an ideal copy of ng, so that ng carries only the core's own gates). `rc` is the VR string below sx alone (XRV0 ..
XRV18, c_vr on each tap) driven by an ideal step to V_x.

Run: `tclsh hand/bias_start_split.tcl -corners tt,ss_hot` (each bench `tclsh flow/bench.tcl tb_bias_start sch <corner> -netlist build/bias_start/var/<variant>.spice`; full form of this study: every variant of the script at both corners, schematic), sources at commit e235f2b8c4, corners tt ss_hot, seed none.

| variant | what changes | tt: VR0 / VR6 / vref / vcm, us | tt: all | ss_hot: VR0 / VR6 / vref / vcm, us | ss_hot: all |
|---|---|---|---|---|---|
| base | bias.spice as it stands | 0.512 / 0.436 / 0.397 / 0.389 | 0.512 | 0.623 / 0.536 / 0.497 / 0.485 | 0.623 |
| cvr_off | c_vr cancelled | 0.394 / 0.394 / 0.418 / 0.414 | 0.418 | 0.488 / 0.488 / 0.516 / 0.509 | 0.516 |
| ideal_core | V_x and ng ideal steps | 0.475 / 0.377 / 0.387 / 0.416 | 0.475 | 0.521 / 0.404 / 0.420 / 0.427 | 0.521 |
| ideal_core_cvr_off | both | 0.181 / 0.181 / 0.205 / 0.418 | 0.418 | 0.170 / 0.169 / 0.208 / 0.433 | 0.433 |
| rc | VR string alone, ideal step at sx | 0.356 / 0.261 / - / - | 0.356 | 0.421 / 0.308 / - / - | 0.421 |
| ng_free | tail mirrors off ng (ideal copy) | 0.426 / 0.352 / 0.323 / 0.304 | 0.426 | 0.520 / 0.432 / 0.399 / 0.401 | 0.520 |
| tails | tail mirrors at L 0.5 um (a quarter of the gate area) | 0.469 / 0.389 / 0.322 / 0.623 | 0.623 | 0.586 / 0.479 / 0.390 / 0.516 | 0.586 |
| tails_l1 | tail mirrors XMT1, XMB1 at L 1 um | 0.484 / 0.404 / 0.351 / 0.336 | 0.484 | 0.595 / 0.501 / 0.441 / 0.434 | 0.595 |
| miller | XCB 17 x 17 um, XRZ 24 um | 0.483 / 0.410 / 0.381 / 0.476 | 0.483 | 0.592 / 0.501 / 0.473 / 0.529 | 0.592 |
| start | MS1 0.42/1, MS2 0.42/10, MS3 16/2 | 0.359 / 0.407 / 0.428 / 0.416 | 0.428 | 0.494 / 0.357 / 0.549 / 0.546 | 0.549 |
| string | VR string at 1.5 x its current | 0.490 / 0.434 / 0.386 / 0.379 | 0.490 | 0.602 / 0.535 / 0.483 / 0.474 | 0.602 |
| ideal_core_string_miller | ideal core, string x 1.5, miller | 0.367 / 0.296 / 0.322 / 0.290 | 0.367 | 0.394 / 0.309 / 0.344 / 0.320 | 0.394 |
| tails_l1_miller_start | tails_l1 + miller + start | 0.331 / 0.307 / 0.376 / 0.358 | 0.376 | 0.464 / 0.310 / 0.478 / 0.458 | 0.478 |
| tails_miller_start | tails + miller + start (the proposal) | 0.309 / 0.297 / 0.348 / 0.328 | 0.348 | 0.441 / 0.278 / 0.448 / 0.427 | 0.448 |
| tails_miller_start_ng | the proposal with MS1 from pg to ng (W/L 1/0.5) | 0.620 / 0.518 / 0.548 / 0.530 | 0.620 | 0.702 / 0.585 / 0.603 / 0.581 | 0.702 |
| tails_miller_start_ms2l5 | the proposal with MS2 at L 5 um | 0.296 / 0.293 / 0.342 / 0.324 | 0.342 | 0.424 / 0.264 / 0.427 / 0.407 | 0.427 |
| tails_l1_string_miller_start | tails_l1 + string + miller + start | 0.427 / 0.373 / 0.348 / 0.330 | 0.427 | 0.505 / 0.447 / 0.439 / 0.417 | 0.505 |

What the table says:
- **VR0 is last on the untouched block**, the taps in order from the bottom of the string (VR6 0.08 us earlier),
  vmid, vref and vcm 0.12 .. 0.14 us before VR0. Every reference is a ratio of V_x, so none settles before V_x: with c_vr
  cancelled the taps settle together at 0.394 / 0.488 us and vref is last (0.418 / 0.516 us). The core's approach
  alone misses 0.5 us at ss_hot.
- **The core's approach** is slow because the start-up (MS1) pulls pg far down until MS3 sees ng rise: MPA's current
  then lifts V_x well above its final value while ng, the gates of MN1, MN2, MS3 and the three tail mirrors (312
  um2 of gate on ng), charges through R3; V_x comes back with the core's slow mode (R3 into ng's capacitance). The
  tail mirrors' share of ng is worth 0.086 us at tt and 0.103 us at ss_hot (ng_free).
- **The VR string's own RC**: from an ideal step at sx, VR0 needs 0.356 us at tt and 0.421 us at ss_hot (R high)
  to enter its band: with the taps' c_vr on a string of about 10 uA the time constant is c_vr V_x / I of the
  string, and only more string current or a voltage above V_x at sx for a while shortens it. The string loop itself
  is quick (0.17 .. 0.18 us with the core and c_vr ideal).
- **The core's overshoot speeds the string**: it drives sx above V_x while the taps charge. With the start-up
  moved so that V_x comes up without overshoot (tails_miller_start_ng) every reference is later (0.620 / 0.702 us),
  although V_x itself settles early. A new V_x core that comes up cleanly will therefore meet the string's own RC
  in full: the string then needs more current (ideal_core_string_miller: 0.367 / 0.394 us with 1.5 x), which with
  this core only moves the time to the overshoot's tail (string: 0.490 / 0.602 us).
- **The vcm buffer** slews twice through XCB (24 x 24 um of MiM) on its tail (about 7 uA): b2 from vdd (en low holds it there) down
  to MB6's gate level, then vcm up; at ff_cold vcm follows the string top's overshoot up through MB6 and comes back
  down on MB7's 7 uA into c_vcm. With the core ideal it takes 0.418 / 0.433 us alone; with XCB at half its area
  (17 x 17 um) and XRZ doubled (24 um, the zero kept), the string at 1.5 x beside it, vcm enters its band at
  0.290 / 0.320 us.

### The proposal (tails_miller_start)

Element-line edits against `cells/bias/bias.spice` (every other line as it stands; the enable devices untouched):

```
XMT1 ot ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=25 nf=2 m=1        (was L=2 W=32 nf=2)
XMB1 bt ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=25 nf=2 m=1        (was L=2 W=32 nf=2)
XMB7 vcm ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=22 nf=2 m=1       (was L=1 W=24 nf=2)
XCB b2 bz sky130_fd_pr__cap_mim_m3_1 W=17 L=17 m=1                    (was W=24 L=24)
XRZ bz vcm vss sky130_fd_pr__res_high_po_0p35 L=24 mult=1 m=1         (was L=12)
XMS1 pg su vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 m=1        (was L=0.5 W=1)
XMS2 su enb vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 m=1      (was L=20)
XMS3 su ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 m=1          (was W=8)
```

The tail mirrors keep their currents at tt (W set for it at L 0.5 um, where the kit's nfet carries less per W/L
than at L 2 um) with a quarter of their gate area on ng; the vcm buffer's Miller capacitor has half its area and
its nulling resistor twice the length; the start-up pulls pg less hard, is released by a stronger MS3, and MS2
(twice as strong) shortens the wait before it acts. tails_l1_miller_start (XMT1 and XMB1 at L 1 um W 26 um, XMB7
as it stands, the same XCB, XRZ and start-up) is the milder form.

Run: `tclsh hand/bias_start_split.tcl -variants tails_miller_start,tails_l1_miller_start,tails_miller_start_ng,tails_miller_start_ms2l5 -corners tt,ss_hot,ff_cold,sf_hl,fs_lh -benches tb_bias_start,tb_bias_ramp,tb_bias_dc -out build/bias_start/five` (full form of this study: every spec corner, schematic; base runs with it), and `-variants tails_l1_string_miller_start -corners tt,fs_lh -benches tb_bias_start,tb_bias_dc -out build/bias_start/string`, sources at commit e235f2b8c4, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

| corner | base: start / ramp us | proposal: start / ramp us | proposal: gear start us | milder form: start / ramp us | base / proposal: idd uA | proposal: idd_off nA |
|---|---|---|---|---|---|---|
| tt | 0.512 / -0.649 | 0.348 / -0.881 | 0.353 | 0.376 / -0.853 | 45.60 / 45.74 | 0.362 |
| ss_hot | 0.623 / -0.117 | 0.448 / -0.231 | 0.449 | 0.478 / -0.272 | 45.05 / 46.05 | 6.28 |
| ff_cold | 0.507 / -1.438 | 0.453 / -1.663 | 0.444 | 0.385 / -1.420 | 48.63 / 47.96 | 0.112 |
| sf_hl | 0.576 / -0.435 | 0.433 / -0.672 | 0.415 | 0.411 / -0.655 | 38.48 / 39.30 | 0.094 |
| fs_lh | 0.448 / -0.929 | 0.318 / -0.928 | 0.318 | 0.336 / -1.049 | 55.73 / 55.03 | 1.73 |

Last reference of the proposal: vref at tt and ss_hot (VR0 0.441 us at ss_hot), vcm at ff_cold and sf_hl, vref at
fs_lh. The gear cross-check is inside bias_start_xcheck's +-20 % (-4.3 .. +1.5 %) and the ramp's gear difference
inside 0.1 us (0.004 us at most). The milder form's largest idd is 56.28 uA (fs_lh), the proposal's 55.03 uA; the
other tb_bias_dc figures (iref, spacing, vcm) move by less than 0.01 %. The VR string at 1.5 x its current
(tails_l1_string_miller_start) reads 61.88 uA at fs_lh, past bias_idd's 60 uA: the string's current has no room in
the budget unless another branch gives it up.

The start-up's release has little room: with MS2 at L 5 um (tails_miller_start_ms2l5) the start-up is never
released at ff_cold (tb_bias_start and tb_bias_ramp read 4.997 and 3.994 us: the references end elsewhere). At
L 10 um (the proposal) it is released at every spec corner (the table above). Its margin under mismatch is not
run.

The loops, broken at the amplifier's feedback gate (XMA1's gate for the string loop, XMB2's for the vcm buffer) by
a 1 kH inductor with the test signal through a 1 F capacitor (ideal elements, study only), enabled at code 8 with
the benches' loads; and a 2 uA current step pulled from vcm, then from sx: the largest excursion past the final
value after the dip, in % of the dip.

Run: `tclsh hand/bias_start_split.tcl -loops -variants base,tails_miller_start,tails_l1_miller_start -corners tt,ss_hot,ff_cold,sf_hl,fs_lh` (full form of this study: every spec corner, schematic), sources at commit e235f2b8c4, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

| corner | string loop, base: fu MHz / PM deg | proposal | vcm buffer, base: fu MHz / PM deg | proposal | step ringing, base: vcm / sx % | proposal |
|---|---|---|---|---|---|---|
| tt | 12.79 / 62.8 | 12.55 / 63.8 | 7.23 / 95.4 | 12.62 / 75.3 | 3.0 / 2.1 | 0.5 / 1.6 |
| ss_hot | 10.15 / 65.0 | 10.23 / 65.7 | 5.97 / 97.2 | 11.52 / 80.7 | 2.3 / 2.7 | 0.4 / 2.4 |
| ff_cold | 15.70 / 59.7 | 14.91 / 60.6 | 8.92 / 92.6 | 14.22 / 69.7 | 1.3 / 1.8 | 0.2 / 1.2 |
| sf_hl | 12.00 / 60.2 | 12.16 / 61.1 | 6.87 / 91.6 | 12.20 / 70.7 | 3.8 / 2.1 | 0.6 / 1.6 |
| fs_lh | 13.92 / 64.8 | 13.28 / 65.7 | 7.82 / 97.5 | 13.47 / 78.7 | 2.2 / 2.0 | 0.4 / 1.5 |

The string loop is the same (60 .. 66 degrees); the vcm buffer's margin falls from 92 .. 98 to 70 .. 81 degrees
with half its Miller capacitor, and both step responses ring by less than 3 %.

**What this does not reach, and what is not checked.** The proposal brings every corner inside 0.5 us on the
schematic (0.318 .. 0.453 us) but not with the margin extraction asks: the extracted view reads 0.1 .. 0.14 us
slower today, so ss_hot, ff_cold and sf_hl would stand near 0.53 .. 0.59 us extracted if that difference holds.
What is left is the core's approach after its start (the slow mode of R3 into ng's gates), a matter of the V_x
core, and, once a core comes up without overshoot, the VR string's own RC (0.356 / 0.421 us at tt / ss_hot), which
only more string current shortens, and which bias_idd leaves no room for at fs_lh unless another branch gives up
current. Not checked: the extracted view (the layout follows the netlist: XCB smaller, XRZ twice as long, the tail
mirrors at L 0.5 um with nf 2, which the generator draws as two nf = 1 cells below the kit's min_allc), the
start-up's release and the settling under mismatch (tb_bias_mc does not time the start-up), tb_bias_mc's figures
(the tail mirrors' mismatch moves tail currents only, not a reference) and the detector's benches with the variant.
The variant netlists stay in build/ (the script writes them); cells/bias is unchanged.

## Benches (all five corners, schematic and extracted; Monte Carlo tt, schematic)

| bench | what | cross-check (another analysis) |
|---|---|---|
| tb_bias_dc | op at code 8: VR0..VR6, vmid, vcm, ib0..3, idd; op at every code: Vref, range, step, wrong-sense steps, code 8 against 0.2 V; op at vdd -+10 %; op with en low | a transient holding each code 1.5 us (Vref per code, the range computed by ngspice, all references and currents at code 8); a dc sweep of vdd (spacing change); a dc point with en low |
| tb_bias_start | enable edge: the last time any reference leaves 1 % of its final value | the same transient by gear integration (steps of at most 5 ns) |
| tb_bias_ramp | vdd 0 -> vdd in 10 us with en tied to vdd: the same time, from vdd at 90 % | gear (steps of at most 5 ns) |
| tb_bias_mc | 30 runs, fixed seed: sigma of the spacing, of Vref at code 8 (as intercept), of each trim step (the largest) | the same samples by a dc sweep, sigma by the pairwise formula |

## Planted faults

`make faults` plants each (deliberate test bugs in `tests/faults/bias/`, applied to a copy) and prints the figure its gate read (build/reports/faults.txt); `make` does not run them.

| fault | what | caught by |
|---|---|---|
| startup_cut | MS1's drain on a net of its own | bias_start_ramp (the core stays off until leakage starts it; bias_start, a known miss at tt on the untouched bias, cannot tell it apart) |
| enable_stuck | every gate on en tied to vdd inside the block | bias_idd_off (the enabled current flows with en low) |
| trim_weight | the LSB's "1" switches take tap 2i+2: t0 weighs two steps | bias_trim_mono (wrong-sense steps), bias_trim_step |
| vr_strip_short | the VR string's strip above sx (XRV19) shorted: the string's top, and vcm, vmid and Vref with it, fall | bias_vcm |
