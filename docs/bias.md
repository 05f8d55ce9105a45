# bias: reference, conveyor references, Vref trim DAC, vcm, start-up and enable

The block every other block takes its currents and levels from, and the one that sets the log slope over the
corners (the VR spacing). Schematic `cells/bias/bias.sch` (netlist view `bias.spice`), layout generator
`cells/bias/bias.tcl`, benches `tb_bias_dc`, `tb_bias_start`, `tb_bias_ramp`, `tb_bias_mc`, planted faults in
`tests/faults/bias/`. Limits: the `bias_*` rows of `spec/spec.tsv`; figures per corner: `docs/datasheet.md`. The measured
figures in this note (tb_bias_dc, tb_bias_start, tb_bias_ramp on both views at every spec corner, tb_bias_mc) are
those of this run:

Run: `make -j7` (full form), sources at commit c196c0f, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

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

**Reference V_x.** Two terms whose threshold moves cancel at the skewed corners (issue 18; the design, from single
devices, in "The reference over the skewed corners" below), summed at the node vm that the string amplifier reads:
- the core, a beta multiplier: nfet diode MN1 (W/L 8/2) against MN2 (eight of them, 64/2, on R1 = 40 um of
  res_high_po_0p35), mirrored by the pfets MPA/MPB (16/4 nf 2), carries dVgs / R1 per branch. MPA's copy runs through
  R3 (91 um) into MN1, so the top of R3 sits at vx0 = Vgs(MN1) + (R3/R1) dVgs: a falling Vgs plus a PTAT term whose
  ratio of resistors nulls the drift. vx0 follows the nfet threshold (-4.2 % at sf_hl, +4.5 % at fs_lh against tt);
- a pfet diode MPD (16/4 nf 2, its source and its own well at q, gate and drain at vss) fed by MPQ (8/2 on MPB's
  gate): q = Vsg(MPD), which moves against the nfet term at the skewed corners (+2.0 % at sf_hl, -1.8 % at fs_lh);
- a PTAT current I_x from MPX (8/4, a copy of MPA's half) into vm.
R_a (15 strips, 981 um in all) from vx0, R_b (6 strips, 418 um) from q and R_g (7 strips, 431 um) to vss make
V_x = R_p (vx0 / R_a + q / R_b + I_x), R_p = R_a || R_b || R_g: every weight a ratio of resistors or of mirrors, so
the sheet's corner leaves only through the currents. V_x = 0.757 V at tt (the spacing times 19/2). Over the five
spec corners the spacing moves -0.4 .. +0.6 % against tt (was -5.0 .. +5.3 % with vx0 alone), and between
-40 C and 125 C at tt by less than 0.2 % (the circuit's operating point, hand/vx_study.tcl).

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
string top; XCB 17 x 17 um with XRZ (24 um) compensates it into 2 pF (c_vcm of spec/conditions.tsv). Its tail XMB1
and its sink XMB7, like the string amplifier's tail XMT1, are nfets at L 0.5 um on ng (issue 18: a quarter of the
gate area they put on ng at L 2, for the start-up).

**Outputs.** ib0..ib3 are pfets on the pass device's gate (W 3.7 against the pass's 24): currents of V_x / R.

**Start-up and enable.** MS1 (0.42/2) pulls the core's pfet gates low while MS3 (16/2, on ng) lets the weak pfet
MS2 (0.42/10) hold its gate high, i.e. while the core carries no current; once it does, MS3 wins and MS1 is off.
Enable low pulls the pfet gates (pg, which MPQ and MPX share, the pass gate, the buffer's output gate) to vdd and the
nfet gate line ng to ground, and turns MS2 off; the summing network then carries nothing: what remains is leakage
(tb_bias_dc: 0.37 nA at tt and 6.3 nA at ss_hot on the schematic, 0.40 and 7.6 nA extracted).

## What the corners do, and the limits the block misses

Before issue 18 the spacing followed the core's vx0 alone, which moved -5.0 % (sf_hl) / +5.3 % (fs_lh) between the
skewed corners: the nfet threshold moves Vgs, and the spec pairs the fast nfet with high R (less current, Vgs lower
still) and the slow nfet with low R. With the pfet diode's term summed in, the spacing of tb_bias_dc reads 79.45 ..
80.27 mV on the schematic (-0.40 .. +0.64 % against tt's 79.77) and 79.24 .. 80.27 mV extracted (-0.52 .. +0.78 %
against tt's 79.65), and the rows that follow V_x meet their limits at every corner on both views:

| row (limit) | tt | ss_hot | ff_cold | sf_hl | fs_lh | least margin |
|---|---|---|---|---|---|---|
| bias_vr_step (75.2 .. 84.8 mV) | 79.77 / 79.65 | 79.45 / 79.24 | 80.27 / 80.27 | 79.88 / 80.21 | 79.83 / 79.27 | 4.04 mV (ss_hot, extracted) |
| bias_vmid (0.34 .. 0.38 V) | 0.3599 / 0.3606 | 0.3578 / 0.3578 | 0.3627 / 0.3641 | 0.3603 / 0.3628 | 0.3605 / 0.3594 | 15.9 mV (ff_cold, extracted) |
| bias_vcm (0.87 .. 0.93 V) | 0.9003 / 0.8992 | 0.8969 / 0.8947 | 0.9059 / 0.9061 | 0.9015 / 0.9054 | 0.9011 / 0.8950 | 23.9 mV (ff_cold, extracted) |
| bias_trim_mid (-0.2 .. 0.2 dB) | -0.001 / +0.015 | -0.027 / -0.019 | +0.033 / +0.058 | +0.003 / +0.041 | +0.006 / +0.002 | 0.142 dB (ff_cold, extracted) |
| bias_vdd_sens (1 %) | 0.59 / 0.59 | 0.37 / 0.38 | 0.66 / 0.66 | 0.59 / 0.58 | 0.59 / 0.59 | 0.34 % (ff_cold) |
| bias_idd (60 uA) | 48.7 / 48.2 | 48.8 / 48.2 | 51.1 / 50.8 | 43.6 / 43.9 | 56.2 / 54.7 | 3.8 uA (fs_lh, schematic) |
| bias_start (0.5 us) | 0.503 / 0.670 | 0.515 / 0.810 | 0.563 / 0.641 | 0.570 / 0.737 | 0.451 / 0.603 | MISS: -0.310 us (ss_hot, extracted) |
| bias_start_ramp (1 us) | -0.90 / -0.87 | -0.31 / -0.24 | -0.81 / -1.62 | -0.50 / -0.45 | -1.38 / -1.38 | 1.24 us (ss_hot, extracted) |

Each cell: schematic / extracted; the figures of every bias row per corner are in docs/datasheet.md. bias_vmid,
bias_vcm, bias_trim_mid and bias_start_ramp have left the unmet list. The Monte Carlo figures (tt, schematic, 30 runs
at seed 20261216): the spacing's sigma 0.675 % (bias_vr_step_sigma, 1 %; 0.60 % before: the summing network's strips
and mirrors add to the core's), Vref's 0.033 dB (0.2 dB), the largest trim step's 0.009 dB (0.05 dB).

bias_start stays a miss: 0.45 .. 0.57 us on the schematic (0.45 .. 0.62 before) and 0.60 .. 0.81 us extracted (0.53 ..
0.76 before). Where the time goes, what was tried and what it would take: "Start-up: where the time goes" below.

The log slope's share: the detector's slope variation (slope_var, binding, 10 %; tb_detector_sweep) reads 2.67 ..
4.59 % on the schematic and 2.93 .. 3.84 % extracted, where it read up to 9.05 / 8.84 % at sf_hl before (the least
margin 5.41 points, was 0.95). Per corner, schematic / extracted, before -> after: tt 3.20 / 3.51 -> 3.19 / 3.52,
ss_hot 2.51 / 2.61 -> 3.47 / 3.62, ff_cold 3.20 / 4.27 -> 2.67 / 3.84, sf_hl 9.05 / 8.84 -> 4.59 / 2.93, fs_lh
1.15 / 1.10 -> 3.31 / 3.84 (before: docs/datasheet.md at commit b42916a). What is left is the VGA's and the squarer's
law over the corners, no longer the references'.

## The reference over the skewed corners (issue 18): design

State: drawn. The study below designed the reference from single-device simulations and recommended candidate E;
the block carries candidate H, E with the pfet diode's feed MPQ at 8/2 in place of 16/4 nf 2 (a quarter of its gate
area on pg, for the start-up: "Start-up on the drawn reference" below), its three lengths solved again for that
feed, R_a R_b R_g drawn as 15, 6 and 7 equal strips in series. `hand/vx_study.tcl` (its devices in
`hand/vx_devices.inc`, run by `hand/vx_study.spice`) simulates the devices of the reference at the five spec corners
and at tt -40 C and 125 C, solves the reference as it was before this issue ("today's" in the tables: the core alone,
derived from the netlist view by leaving out the summing network) and the candidates on those tables, writes each
candidate's variant of bias.spice, and holds the model against the circuit's own operating point
(`hand/vx_circuit.spice`: bias itself, the core alone and candidate H's variant, at every condition and at vdd -10 % /
+10 %). The same model, with the lengths and sizes read from the netlist view, runs in make as the bench
`tb_bias_vx` at every spec corner (rows bias_vx_model_xcheck, bias_vx0_model_xcheck, bias_q_model_xcheck, +-0.3 %).

Run: `tclsh hand/vx_study.tcl -out build/vx_study -check build/vxr/before_tb_bias_dc -cand build/results/sch/tb_bias_dc` (full form: the script has no other; seven device runs, then the core alone and candidate H at their operating points at seven conditions and vdd -10 % / +10 %, one ngspice run at a time), sources at commit c196c0f, corners tt ss_hot ff_cold sf_hl fs_lh and tt at -40 C and 125 C (tt_m40, tt_125), seed none. build/vxr/before_tb_bias_dc: tb_bias_dc at the five corners on the block before this issue (`git show b42916a:cells/bias/bias.spice > build/bias_before.spice; tclsh flow/bench.tcl tb_bias_dc sch CORNER -netlist build/bias_before.spice -result build/vxr/before_tb_bias_dc/CORNER.txt`).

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
| H | 16/4 nf 2 | W=8 L=2 nf=1 | W=8 L=4 nf=1 | 981 / 418 / 431 | -0.00 (-0.57 / +0.55) | -0.38 (-0.92 / +0.14) | +0.64 (-0.01 / +1.27) | +0.13 (-0.44 / +0.68) | +0.13 (-0.45 / +0.69) | +0.14 (-0.47 / +0.73) | +0.14 (-0.43 / +0.70) | -0.92 .. +1.27 | 2.96 / 3.59 | 0.445 | 0.66 |

Every candidate meets the aim (within +-2 % of tt over the corners, temperature and vdd +-10 %); they differ in
area, current and the pfet diode's least current. A (twice the feed) costs 4.6 uA at tt, beyond what the budget
leaves (idd 55.7 uA at fs_lh today, 60 uA limit); B and C (a 4/4 feed of vm) need R_a of 2.7 .. 7.8 mm of strip; D
and G starve the pfet diode (0.01 uA at their least). **E is the recommendation**: its three new pfets are MPA's size or
one finger of it (16/4 nf 2 twice, 8/4), its strips total 1488 um (today's block holds 605 um of res_high_po_0p35),
it adds 2.8 uA at tt, MPQ keeps 0.65 V at ss_hot's 1.62 V (least 0.46 V, at tt -40 C with vdd 1.62 V), and the model's spread is -0.35 ..
+0.41 % at the spec corners, -0.86 .. +1.05 % with vdd -10 % / +10 % on every condition.

**H, the one drawn.** On the schematic E made the start-up slower at every corner (tb_bias_start 0.70 .. 0.81 us
against 0.45 .. 0.62 us before): MPQ and MPX add 96 um2 of gate to pg, the core's pfet gate line. H feeds the pfet
diode from a pfet of the same W/L at L 2 (8/2: 16 um2 of gate where E's MPQ has 64 um2); the model follows the
feed's own table (f6 of hand/vx_devices.inc), and the three lengths come out 981 / 418 / 431 um (R_a longer
than E's, the q feed at L 2 giving its current with more channel-length modulation). Its spread is -0.38 ..
+0.64 % at the spec corners and -0.92 .. +1.27 % with vdd -10 % / +10 % on every condition, inside the aim of +-2 %;
it adds 3.0 uA at tt (3.6 uA at most); its strips total 1830 um.

**H held against the circuit.** The second computation runs bias itself (the netlist view) at its operating point.
At the skewed corners the sum cancels, so the two terms are held apart: vx0 moves -4.20 % (sf_hl) / +4.50 % (fs_lh)
and q +2.01 / -1.77 % in the model, and the circuit's values agree within 0.6 mV at both corners: a factor of 2 or a
swapped sign in either term would show as 0.7 points of % or more in V_x (the weights of vx0 and q in V_x are 0.18
and 0.42). Over the seven conditions and vdd -10 % / +10 % the model and the circuit agree within 0.29 points (the
largest at tt_125); the circuit's own spread is -0.46 .. +0.67 % over the seven conditions at their vdd, -1.05 ..
+1.28 % with vdd -10 % / +10 %. The rows at each condition's own vdd (the script's summary holds all 21):

| condition | vdd | V_x model (V) | V_x circuit (V) | spacing circuit (mV) | model against tt (%) | circuit against tt (%) | model minus circuit (points of %) | vx0 model / circuit (V) | q model / circuit (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.800 | 0.7571 | 0.7574 | 79.77 | +0.00 | +0.00 | +0.00 | 0.7571 / 0.7573 | 1.1016 / 1.1020 |
| ss_hot | 1.620 | 0.7543 | 0.7539 | 79.45 | -0.38 | -0.46 | +0.09 | 0.7612 / 0.7609 | 0.9823 / 0.9821 |
| ff_cold | 1.980 | 0.7620 | 0.7625 | 80.27 | +0.64 | +0.67 | -0.03 | 0.7588 / 0.7590 | 1.1799 / 1.1807 |
| sf_hl | 1.800 | 0.7581 | 0.7584 | 79.88 | +0.13 | +0.13 | -0.00 | 0.7253 / 0.7255 | 1.1237 / 1.1243 |
| fs_lh | 1.800 | 0.7581 | 0.7581 | 79.83 | +0.13 | +0.09 | +0.05 | 0.7912 / 0.7913 | 1.0821 / 1.0818 |
| tt_m40 | 1.800 | 0.7582 | 0.7589 | 79.89 | +0.14 | +0.19 | -0.05 | 0.7633 / 0.7635 | 1.1785 / 1.1798 |
| tt_125 | 1.800 | 0.7582 | 0.7564 | 79.70 | +0.14 | -0.13 | +0.27 | 0.7575 / 0.7560 | 0.9835 / 0.9826 |

tb_bias_dc on the block as drawn (make's results): the spacing is 79.45 .. 80.27 mV over the five corners (-0.40 ..
+0.64 % against tt, was -4.99 .. +5.32 %), within 0.05 points of the model:

| corner | V_x model (V) | spacing, model (mV) | against tt (%) | spacing, tb_bias_dc (mV) | against tt (%) | model minus circuit (points of %) | vdd_sens, tb_bias_dc (%) | idd, tb_bias_dc (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.7571 | 79.70 | -0.00 | 79.77 | +0.00 | -0.00 | 0.59 | 48.7 |
| ss_hot | 0.7543 | 79.39 | -0.38 | 79.45 | -0.40 | +0.02 | 0.37 | 48.8 |
| ff_cold | 0.7620 | 80.21 | +0.64 | 80.27 | +0.64 | +0.01 | 0.66 | 51.1 |
| sf_hl | 0.7581 | 79.80 | +0.13 | 79.88 | +0.14 | -0.01 | 0.59 | 43.6 |
| fs_lh | 0.7581 | 79.80 | +0.13 | 79.83 | +0.08 | +0.05 | 0.59 | 56.2 |

The bias rows that follow V_x, before this issue / as drawn (schematic): bias_vmid, bias_vcm and bias_trim_mid come
inside their limits at every corner; idd rises by 3 to 5 uA (56.2 uA at fs_lh against bias_idd's 60) and vdd_sens to
0.66 % at ff_cold (1 % limit):

| corner | vmid (V) | vcm (V) | trim_mid (dB) | VR0 (V) | iref (uA) | idd (uA) | vdd_sens (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.3598 / 0.3599 | 0.9001 / 0.9003 | -0.002 / -0.001 | 0.1196 / 0.1197 | 1.932 / 1.933 | 45.6 / 48.7 | 0.48 / 0.59 |
| ss_hot | 0.3617 / 0.3578 | 0.9068 / 0.8969 | +0.021 / -0.027 | 0.1205 / 0.1192 | 1.640 / 1.622 | 45.0 / 48.8 | 0.27 / 0.37 |
| ff_cold | 0.3608 / 0.3627 | 0.9011 / 0.9059 | +0.010 / +0.033 | 0.1198 / 0.1204 | 2.294 / 2.306 | 48.6 / 51.1 | 0.52 / 0.66 |
| sf_hl | 0.3417 / 0.3603 | 0.8552 / 0.9015 | -0.226 / +0.003 | 0.1137 / 0.1198 | 1.582 / 1.669 | 38.5 / 43.6 | 0.51 / 0.59 |
| fs_lh | 0.3793 / 0.3605 | 0.9481 / 0.9011 | +0.227 / +0.006 | 0.1260 / 0.1197 | 2.422 / 2.303 | 55.7 / 56.2 | 0.45 / 0.59 |

**What it costs.**
- Current: 3.0 uA more at tt (MPQ and MPX); bias_idd reads 43.6 .. 56.2 uA on the schematic (fs_lh the largest).
- Area: 1830 um of res_high_po_0p35 strips (the block held 605 um before) and three pfets; the block's layout is
  140.7 x 142.0 um (72.7 x 145.6 um before), the summing strips beside the DAC's in the resistor row, MPD in a well of
  its own beside the caps.
- Mismatch: the spacing's sigma rose from 0.60 % to 0.675 % (tb_bias_mc, 30 runs, bias_vr_step_sigma's 1 %).
- Start-up: slower where the extraction adds capacitance to the reference's high-impedance nodes: "Start-up on the
  drawn reference" below.
- Not run: a phase margin of the string loop with the drawn reference (its input now comes through R_p, about
  0.16 MOhm, at vm): tb_bias_start's and tb_bias_ramp's settling and the detector's benches are the looks at it.

## Start-up: where the time goes (issue 18)

The study that found the start-up change the block now carries (the proposal, below), made on the block as it stood
before issue 18 drew its reference: its tables are reproduced with `-base` the netlist view of that commit (`git show
e235f2b8c4:cells/bias/bias.spice > build/bias_e235f2b.spice`, then `-base build/bias_e235f2b.spice`); the drawn
block's own variants are the last subsection. `hand/bias_start_split.tcl` runs tb_bias_start (and
tb_bias_ramp, tb_bias_dc) through `flow/bench.tcl ... -netlist` on variants of a netlist of bias, each made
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

### Start-up on the drawn reference (issue 18)

The block carries the proposal (tails_miller_start) with the start-up's pull-down MS1 at 0.42/2 (the proposal's
0.42/1 pulled pg down further than the reference's new gate load lets it recover from: h_ms1_l1 below) and the
reference of candidate H. Each variant below is one change against the drawn block, the netlist view as the base:

Run: `tclsh hand/bias_start_split.tcl -variants h_e_feed,h_ms1_l1,h_mb7_w30,h_ms3_l05 -corners tt,ss_hot,ff_cold,sf_hl,fs_lh -benches tb_bias_start,tb_bias_dc -out build/bias_start/h` and `-variants h_cvm,h_cvx0 -corners tt,ss_hot -out build/bias_start/hc` (full form of this study: every variant at every spec corner, schematic; the base, the block as drawn, runs with each), sources at commit 8a08aa4, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

| variant | what changes | tt | ss_hot | ff_cold | sf_hl | fs_lh | idd at fs_lh (uA) |
|---|---|---|---|---|---|---|---|
| base | the block as drawn | 0.503 | 0.515 | 0.563 | 0.570 | 0.451 | 56.24 |
| h_e_feed | the pfet diode's feed as E had it (16/4 nf 2: 48 um2 more gate on pg) | 0.571 | 0.656 | 0.602 | 0.635 | 0.514 | 55.56 |
| h_ms1_l1 | MS1 at the proposal's 0.42/1 | 0.578 | 0.600 | 0.592 | 0.633 | 0.521 | 56.24 |
| h_mb7_w30 | the vcm buffer's sink XMB7 30 um wide (+36 % of its current) | 0.507 | 0.518 | 0.464 | 0.553 | 0.463 | 59.25 |
| h_ms3_l05 | the start-up's release device XMS3 at 4/0.5 | 0.534 | 0.543 | 4.998 (never released: idd 80 uA) | 0.604 | 0.473 | 58.08 |
| h_cvm | 0.1 pF more on vm (study only) | 0.560 | 0.639 | | | | |
| h_cvx0 | 0.1 pF more on vx0 (study only) | 0.569 | 0.653 | | | | |

Each figure is tb_bias_start's start_us (us, the slowest reference from the enable edge); the last reference is VR0
at tt, ss_hot's vref and vmid, and vcm at ff_cold and sf_hl.

What the table says:
- **The core is the slow part.** The reference's nodes settle in the order the core drives them: pg and ng, then
  q, vx0 and vm (0.28 .. 0.45 us over the corners, schematic), and the VR string's own RC (0.36 .. 0.42 us from an
  ideal step, the table above) comes after. Every gate area added to pg slows it (h_e_feed: +0.04 .. +0.14 us).
- **The extraction's share.** 0.1 pF more on vm or on vx0 delays every reference by 0.06 .. 0.14 us: these are
  nodes of the core's own loop (vx0) and of its high-impedance output (vm, R_p about 0.16 MOhm). The extracted
  block puts 34 fF on vm and 20 fF on vx0 to vss (build/pex/bias.spice, the capacitors on those nets), besides the
  strips' own capacitance along R_a R_b R_g: the extracted view reads 0.13 .. 0.29 us slower than the schematic.
- **vcm's sink.** Where vcm is last (ff_cold, sf_hl) a stronger sink brings it in (h_mb7_w30: 0.464 us at ff_cold),
  but costs 3 uA at fs_lh (59.25 uA against bias_idd's 60) and leaves VR0 where it is.
- **The release has little room**: XMS3 at 4/0.5 never releases the start-up at ff_cold.

bias_start therefore stays a miss on both views (spec/misses.tsv), better on the schematic at tt, ss_hot and sf_hl
than before this issue and worse at ff_cold and extracted.

### A faster core within the budget: three more attempts, and why the row is out of reach (issue 18)

Where the supply current goes (an operating point of the netlist view at tt, each device's drain current read
after ngspice `op`; 48.7 uA in all): the VR string and the Vref DAC ladder 12.4 uA (XMP), the vcm buffer 14.1 uA
(tail XMB1 7.0, sink XMB7 7.1), the four ib outputs 7.7 uA, the string amplifier 6.7 uA (XMT1), the core 3.7 uA
(MPA and MPB), the summing network's feeds 3.0 uA (MPQ 2.0, MPX 0.9) and the start-up's standing branch 1.1 uA (MS2
into MS3). At fs_lh the block draws 56.2 uA against bias_idd's 60: any faster branch has to be paid for by another.

The attempts, each against the block as drawn (the netlist view as the base; hand/bias_start_split.tcl's table
holds each edit):
- **h_sum2**, the summing network at half its impedance: every strip of R_a, R_b and R_g half as long, MPQ, MPX
  and the pfet diode MPD twice as wide (the current densities, and with them the reference's corner behaviour,
  kept). On the extracted view the strips' own capacitance halves with their resistance, so vm's time constant
  falls to about a quarter. Extracted, the block reads 0.638 / 0.764 / 0.614 / 0.700 / 0.583 us (tt / ss_hot /
  ff_cold / sf_hl / fs_lh) against 0.670 / 0.810 / 0.641 / 0.737 / 0.603: 0.02 .. 0.05 us gained, every corner
  still past 0.5 us; on the schematic it is slower (0.538 .. 0.591 us) because MPQ and MPX put 48 um2 more gate on
  pg (as h_e_feed did). vm's RC is not the part that costs the time.
- **h_core2**, the beta multiplier at twice its current: R1 and R3 half as long, MPA, MPB, MN1 and MN2 twice as wide
  (same densities), the tail mirrors XMT1, XMB1 and XMB7 half as wide and MPQ, MPX twice as wide, so that every
  other branch keeps its current (59.9 uA at fs_lh). The core's gate load doubles with its current, so its own
  settling keeps its time constant, and the start-up, as strong as before, now pulls twice the gate area on pg:
  0.543 / 0.743 / 0.398 / 0.558 / 0.536 us on the schematic, ss_hot 0.23 us worse.
- **h_both** (h_core2 with h_sum2): 0.509 / 0.745 / 0.434 / 0.534 / 0.506 us at 68.8 uA (fs_lh), past bias_idd.
- **h_string**, the VR string at 1.5 x its current (its RC shortened by a third): 0.484 / 0.571 / 0.546 / 0.550 /
  0.430 us at 61.6 uA (fs_lh), past bias_idd; **h_string_vcm**, the same with the vcm buffer's tail and sink at
  5/7 of their width to pay for it (57.1 uA): 0.511 / 0.570 / 0.672 / 0.593 / 0.437 us, vcm now the last reference
  at ff_cold.

Run: `tclsh hand/bias_start_split.tcl -variants h_sum2,h_core2,h_both,h_string,h_string_vcm -corners tt,ss_hot,ff_cold,sf_hl,fs_lh -benches tb_bias_start,tb_bias_dc -out build/bias_start/more -j 4` (schematic; the base runs with it and reads 0.503 / 0.515 / 0.563 / 0.570 / 0.451 us, 56.24 uA at fs_lh), and for h_sum2 extracted: its netlist (build/bias_start/more/var/h_sum2.spice without its first comment line) copied over cells/bias/bias.spice in a scratch clone, `make build/pex/bias.spice` there (the generator draws the layout from the netlist view; LVS not run, the schematic being unchanged), then `tclsh flow/bench.tcl tb_bias_start pex CORNER` at each corner; sources at commit 3c09c2b, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

Why the row is out of reach: the time is spent in series by parts whose speed is bought with current. The core
comes up in 0.28 .. 0.45 us (schematic) after the start-up has pulled pg from vdd, its settling set by its gates'
capacitance over its transconductance, which scale together with its size; the VR string then needs 0.36 .. 0.42
us from an ideal step at sx (c_vr of 1 pF on each tap), which only string current
shortens; and vcm, last at ff_cold and sf_hl, is set by the buffer's 7 uA sink into 2 pF. Each of these was made
faster in turn (the proposal and h_mb7_w30 earlier in this note, h_sum2, h_core2, h_string above); each either
moved the time to the next part or took bias_idd past 60 uA, and extraction adds 0.13 .. 0.29 us on top. The best
figures stay those of the block as drawn: 0.503 / 0.515 / 0.563 / 0.570 us (schematic, tt / ss_hot / ff_cold /
sf_hl; fs_lh meets at 0.451) and 0.670 / 0.810 / 0.641 / 0.737 / 0.603 us extracted. bias_start stands on the
unmet list as out of reach with these figures (spec/misses.tsv).

## Benches (all five corners, schematic and extracted; Monte Carlo tt, schematic)

| bench | what | cross-check (another analysis) |
|---|---|---|
| tb_bias_dc | op at code 8: VR0..VR6, vmid, vcm, ib0..3, idd; op at every code: Vref, range, step, wrong-sense steps, code 8 against 0.2 V; op at vdd -+10 %; op with en low | a transient holding each code 1.5 us (Vref per code, the range computed by ngspice, all references and currents at code 8); a dc sweep of vdd (spacing change); a dc point with en low |
| tb_bias_start | enable edge: the last time any reference leaves 1 % of its final value | the same transient by gear integration (steps of at most 5 ns) |
| tb_bias_ramp | vdd 0 -> vdd in 10 us with en tied to vdd: the same time, from vdd at 90 % | gear (steps of at most 5 ns) |
| tb_bias_mc | 30 runs, fixed seed: sigma of the spacing, of Vref at code 8 (as intercept), of each trim step (the largest) | the same samples by a dc sweep, sigma by the pairwise formula |
| tb_bias_vx | schematic only: V_x (vm), vx0 and q at the operating point, enabled, code 8 | the single-device model of V_x (hand/vx_study.tcl's, its devices swept in the same run, the lengths and sizes read from the netlist view) at the same corner: model over circuit, less 1, each of the three |

## Planted faults

`make faults` plants each (deliberate test bugs in `tests/faults/bias/`, applied to a copy) and prints the figure its gate read (build/reports/faults.txt); `make` does not run them.

| fault | what | caught by |
|---|---|---|
| startup_cut | MS1's drain on a net of its own | bias_start_ramp (the core stays off until leakage starts it; bias_start, a known miss at tt on the untouched bias, cannot tell it apart) |
| enable_stuck | every gate on en tied to vdd inside the block | bias_idd_off (the enabled current flows with en low) |
| trim_weight | the LSB's "1" switches take tap 2i+2: t0 weighs two steps | bias_trim_mono (wrong-sense steps), bias_trim_step |
| vr_strip_short | the VR string's strip above sx (XRV19) shorted: the string's top, and vcm, vmid and Vref with it, fall | bias_vcm |
| vx_feed_miswired | the PTAT feed XMPX's drain on vx0 instead of vm | bias_vx_model_xcheck (the model, solved on the drawn topology, reads V_x 22 % above the circuit at tt) |
| pd_well_vdd | the pfet diode XMPD's well on vdd instead of its source q (body effect) | bias_q_model_xcheck (q 10 % apart at tt) |
