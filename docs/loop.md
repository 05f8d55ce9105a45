# loop: the detector's loop filter

The block that closes the detector (issue 8): a transconductor compares the squarer's output vsq with Vref from
bias and charges the loop capacitor; its voltage Vc sets the VGA's gain and is the detector's output. The schematic
is written by `cells/loop/loop_sch.tcl` (its comments say what every device does), the layout by `cells/loop/loop.tcl`.
Limits: the `loop_*` rows of `spec/spec.tsv`; figures per corner: `docs/datasheet.md`. The figures this note quotes
from the detector's benches on its schematic (tb_detector_probe, tb_detector_mc) are those of this run, made while
the loop capacitor's units were 29 x 29 um (10.2 pF at tt, 5 % more than now):

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

Those of tb_loop_ac, tb_loop_tran and tb_loop_probe on both views are of this run, with the units at 28.27 x 28.27 um:

Run: `make -j3` of the results of tb_loop_ac, tb_loop_tran and tb_loop_probe (full form: every spec corner of both views), sources at commit 0da0535bb2, corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, seed none.

## Circuit

| part | devices | what |
|---|---|---|
| bias | XNB XNP XPB | bias's 2 uA (ib3) into an nfet diode, mirrored onto the pfet line pb |
| transconductor | XT1 XT2 (pfet 7/2, 3.5 uA each), XPA XPB2 (pfet 8/0.5), XRS (100 um, ~100 kOhm) | a pfet pair with its gates near ground (vsq and Vref sit at 0..0.4 V), each side on its own tail, degenerated between the sources by R_S: gm 12.1 uS at tt, 10.2 .. 14.4 uS over the corners (tb_loop_ac, both views) |
| output | XNA XNBD (nfet diodes), XM2 (pull-down, i(B)), XM1 / XP1 / XP2 (pull-up, i(A) halved and doubled back) | i(A) - i(B) into Vc: vsq below Vref (too little amplitude) raises Vc and the gain |
| clamp | XC1 (vcm) / XC2 (Vc, 4x wider) | the pull-up current is taken away from XP1 as Vc nears vcm: Vc stops at 0.79 .. 0.84 V over the corners, vcm being 0.9 V (tb_loop_tran's vc_max_v; the note's clamp near 0.85 V: above the top reference the gain no longer moves) |
| filter | XCL0..XCL5 (MiM 28.27 x 28.27 um) in series with XRZ (30 um; 25 um before issue 16) | integrator with a zero: C 9.73 pF and R_Z 30.5 kOhm at tt on the schematic (10.2 pF, 27.8 kOhm extracted; tb_loop_ac), a zero at 0.54 MHz; C 8.61 .. 10.92 pF over the corners on the schematic, 9.08 .. 11.39 pF extracted (section Layout) |
| pre-charge | XSA1/XSA2, XSB1/XSB2 (input switches), XSRS (pfet 1/0.15, gate preb), XSRZ (nfet 1/0.15, gate pre) | while pre is high the transconductor's inputs are (Vc, vmid) instead of (vsq, Vref): it is a follower and drives Vc to vmid itself; XSRS shorts R_S (sa, sb near 1.2 V) and XSRZ shorts R_Z (cz to vss), so that the follower has the pair's own gm and no zero |
| timer | XPT (0.25 uA from pb), XCT (MiM 20 x 20), XRT, XI1 XI2 XI3, NAND XNDP1/2 XNDN1/2 | pre = en and (vt below XI2's threshold); vt is held at 0 while disabled and charged once bias's current flows: the pre-charge lasts the bias start-up plus 1.2 .. 1.7 us (tb_loop_tran) |
| disabled | XDV | Vc held at 0; every branch is off with bias's current; the logic is static CMOS |

pre and preb are pins: the squarer's coupling switches take them too.

## Why the loop is not the note's integrator

The note (docs/hand-analysis.md section 7) planned a pure integrator, gm = 18.1 uS on 10 pF, crossing at 0.84 MHz
with 64 deg of margin, the VGA taken as a fixed gain with a pole at 7.8 MHz. The detector's probe
(tb_detector_probe: a current injected into Vc while the tone runs, the lines of Vc and vsq demodulated) shows what
the note could not know: the VGA's gain-control port lags. The probe's loop phase at 0.2 MHz (l_ph_02) reads -99 deg
at tt and -85 .. -111 deg over the corners, where the integrator with the zero below would give about -72 deg; its
curve over frequency is curve_lph_deg_vs_f_mhz of the same result. The conveyor steers its 5 uA through mirror nodes
that carry the bn diodes and the 32 segment tails (about 4 pF each), slow when a tap carries little current. With
the integrator alone that lag leaves the loop little margin, and it rings.

The filter therefore has a zero, R_Z in series with the capacitor, and less transconductance than the note planned:
10.2 .. 14.4 uS over the corners against its 18.1 uS. That is below loop_gm's 12.7 uS at tt, ss_hot and sf_hl on
both views, and loop_gm stays a miss there (`spec/misses.tsv`, `make unmet`) until the loop meets it. R_Z is a
trade: a larger R_Z (a lower zero) buys phase margin, but R_Z passes the squarer's ripple at the tone's frequency
straight to Vc (gm R_Z of it, against gm / (w C) for the capacitor alone). At 25 kOhm (the zero at 0.61 MHz with
the former 10.2 pF, 0.64 MHz now) the detector crossed at 0.41 .. 0.72 MHz with 61 .. 76 deg at the middle level
(tb_detector_probe, schematic) and its ripple with mismatch was at most 26.7 mV p-p over 30 samples at tt
(tb_detector_mc, docs/detector.md), both in the run of commit 744b3aa with the 29 x 29 um units.

## Loop filter, issue 16

Issue 16 took two things from the loop's gain and margin. The squarer's law no longer expands (docs/squarer.md,
"Output": exponent 2.26 -> 1.96 at tt), which is 13 % less loop gain, and the squarer's couplings now high-pass at
400 kHz (R_b 0.4 MOhm, for the VGA's offset steps to leave the coupled nodes in time), which costs the envelope
some phase near the crossover. With the loop as it was (R_S 100 um, R_Z 25 um), tb_detector_probe on the schematic
detector read det_fc 0.487 MHz at tt and 0.480 at sf_hl, under det_fc's 0.5, and det_pm 64.0 and 57.1 deg
(`tclsh flow/bench.tcl tb_detector_probe sch <corner> -netlist <variant>` with that loop's own tb_loop_ac result
as its reference, commit 764c401). R_S 80 um and R_Z 30 um (gm 14.3 uS, R_Z 30.5 kOhm at tt) give det_fc 0.611
and 0.595 MHz and det_pm 63.4 and 56.4 deg there (make's full form at f878b56, table below).

The settings between were compared by the largest Monte Carlo ripple (tb_detector_mc at the three seeds of make's
full form, 40 runs each, tt, schematic; mV p-p, the fixed seed's / 7031's / 9157's):

| R_S, R_Z (um) | ripple, 40 runs |
|---|---|
| 100, 25 | 12.0 (fixed seed only) |
| 60, 25 | 17.5 / 17.0 / 20.4 |
| 85, 30 | 18.7 (fixed seed only) |
| **80, 30** | **16.6 / 16.3 / 19.6** |
| 90, 35 | 21.0 (fixed seed only) |
| 80, 40 | 21.1 (fixed seed only) |
| 80, 50 | 24.8 (fixed seed only) |

Above the zero the loop is proportional, gm R_Z K, so the crossover and the ripple R_Z passes to Vc grow together.
The crossover and margin of these settings were read too, but with the reference of the loop before the change:
tb_detector_probe takes the transconductance from tb_loop_ac's result to split the loop at Vc, and with R_S
shortened that gm was no longer the variant's, so those figures are not reported here (the probe of the chosen
setting with its own reference is the table below). 80 and 30 um were taken as the setting with the smallest
ripple that brings det_fc back above 0.5 MHz at tt and sf_hl; det_fc at ss_hot stays the miss it was, now at 0.451
(0.411 before), which the faster gain-control port (its own issue) is to remove. det_pm fell 4 to 6 deg at every
corner (the couplings' phase): 46.8 deg extracted at sf_hl, 1.8 deg over its limit.

## The loop after issue 16

Each figure schematic / extracted, before -> after (MISS: a miss listed in spec/misses.tsv); the least margin over the
corners of both views:

Run: `make -j5` (full form: every spec corner of both views), sources at commit f878b56, corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, seed none. "Before" (the left figure of each pair): the same form at commit 188529b.

| row (limit) | tt | ss_hot | ff_cold | sf_hl | fs_lh | least margin |
|---|---|---|---|---|---|---|
| loop_gm (12.7..23.5) | 12.12->14.3 / 12.1->14.28 | 10.19->11.99(MISS) / 10.19->11.99(MISS) | 14.36->16.98 / 14.32->16.93 | 11.1->13.16 / 10.98->13.01 | 13.47->15.79 / 13.6->15.94 | -0.708 (sch ss_hot) |
| loop_slew (0.5..-) | 0.643->0.7321 / 0.621->0.7079 | 0.5481->0.6549 / 0.5303->0.6319 | 0.7343->0.788 / 0.7048->0.7623 | 0.6978->0.8301 / 0.664->0.7866 | 0.5551->0.591 / 0.5534->0.5978 | 0.091 (sch fs_lh) |
| loop_vc_min (-..0.05) | 3.175e-05->1.791e-05 / 8.223e-05->7.117e-05 | 0.0001084->5.681e-05 / 0.0001575->0.0001098 | 1.279e-05->1.194e-05 / 6.627e-05->6.563e-05 | 3.051e-05->1.996e-05 / 7.731e-05->7.056e-05 | 2.079e-05->1.582e-05 / 7.538e-05->7.058e-05 | 0.0499 (pex ss_hot) |
| loop_vc_max (0.75..0.95) | 0.8206->0.834 / 0.8205->0.8339 | 0.7877->0.8025 / 0.7888->0.8036 | 0.8416->0.8548 / 0.8403->0.8535 | 0.8176->0.8306 / 0.8154->0.8285 | 0.8258->0.8397 / 0.8275->0.8413 | 0.0525 (sch ss_hot) |
| loop_cap (8.5..11.5) | 10.24->9.733 / 10.72->10.19 | 11.49->10.92 / 11.96->11.36 | 9.055->8.608 / 9.552->9.079 | 9.056->8.608 / 9.541->9.065 | 11.48->10.92 / 11.97->11.38 | 0.108 (sch ff_cold) |
| loop_fc (0.5..2) | 0.5264->0.6886 / 0.5119->0.6712 | 0.4476->0.6118 / 0.4394->0.6015 | 0.6173->0.7792 / 0.5944->0.7533 | 0.5607->0.7369 / 0.5246->0.6925 | 0.5019->0.6482 / 0.5044->0.6528 | 0.101 (pex ss_hot) |
| loop_pm (50..-) | 84.07->86.98 / 80.97->81.64 | 91.71->94.17 / 88.4->88.31 | 76.35->79.53 / 73.46->74.65 | 84.21->87.07 / 80.66->80.88 | 82.87->85.81 / 80.23->81.39 | 24.7 (pex ff_cold) |
| loop_precharge (-..10) | 3.83->3.294 / 4.22->3.581 | 6.869->5.759 / 7.107->5.887 | 2.564->2.321 / 2.915->2.588 | 3.448->2.904 / 4.636->3.818 | 5.394->4.915 / 4.157->3.643 | 4.11 (pex ss_hot) |
| loop_idd (-..20) | 14.27->14.27 / 14.26->14.26 | 14.29->14.29 / 14.27->14.27 | 14.33->14.33 / 14.34->14.34 | 14.47->14.47 / 14.23->14.23 | 14.06->14.07 / 14.29->14.29 | 5.53 (sch sf_hl) |
| loop_idd_off (-..50) | 0.3684->0.3684 / 0.389->0.389 |  /  |  /  |  /  |  /  | 49.6 (pex tt) |

## Pre-charge

As the loop's transconductor (gm 12 uS, R_Z in series with C) the follower of the pre-charge would settle with C (1 +
gm R_Z) / gm, about 1.1 us, too slow: pre ends 1.2 .. 1.7 us after bias's current starts (tb_loop_tran's t_pre_us
counts from the enable, 0.5 us before the bench's current starts). During pre XSRS shorts R_S, so the pair's gm is
the devices' own (about 56 uS each at 3.5 uA, XSRS's 4.8 kOhm in series: about 50 uS), and XSRZ shorts R_Z, so no
zero slows the follower and the capacitor alone holds Vc - vss = vmid when the switches open. Vc first slews (7 uA
into the loop capacitor), then settles with C / gm, 0.15 us (ff_cold) to 0.30 us (ss_hot); what is left at the end
of pre is 2.3 .. 5.8 mV on the schematic and 2.6 .. 5.9 mV extracted (precharge_mv, every corner), part of it the
transconductor's own imbalance (its mirrors), which does not settle away. tb_loop_tran reads the level as preb, the
first of the pair, starts to rise: when the switches open they kick Vc by about 10 mV for some ns (charge into Vc's
own capacitance, taken away through R_Z), and a reading at pre's 50 % crossing would measure that kick and the
simulator's time step instead of the level. 50 ns later Vc sits at the capacitor's level plus R_Z times the
imbalance current (vc_post_pre_v).

## Slew and the rate in use

loop_slew is measured as an OTA's: a differential step of 0.8 V at the input, beyond the transconductor's +-0.6 V
input range, both ways (tb_loop_tran: vsq to vref + 0.8 V; then vsq = 0 with vref raised to 0.8 V, because vsq below
ground turns on the off pre-charge switch XSA2 from Vc to the pair's input, 8 uA at -0.6 V), the smaller of the two
rates between 20 % and 80 % of the swing from the clamp to Vc's lowest: about 7 uA, both tails, on the capacitor,
0.58 .. 0.77 V/us over the corners on the schematic, 0.56 .. 0.74 V/us extracted. In the detector vsq is never below
ground, so the loop never pulls up that hard: its pull-up is at most gm x Vref (about 2.4 uA at tt) and **Vc rises at
gm x Vref / C at most** (0.21 V/us at tt; rise_in_use_v_us, 0.14 .. 0.29 V/us over the corners and both views, reads
that swing from Vc at rest to the clamp); its fall, with vsq far above Vref, can use the full current. The step moves
Vc at once by I R_Z (about 0.17 V at 7 uA, near the 20 % level of the swing): the figure counts it as the swing's, as
loop_slew_xcheck's quasi-static prediction does; the cross-check compares the two past the jump, whose end the
transconductor's switching rounds off.

## The probe's VGA

tb_loop_probe closes the loop around a behavioural VGA and squarer. With the VGA as a pure exponential gain, gm K R_Z
is about 1 (K = dvsq/dVc), so |T| stays near 1 over a wide band above 1 MHz and the crossing is ill-conditioned. The
real VGA's gain-control port lags (above): the probe's VGA follows Vc through one pole at vga_ctl_pole (0.5 MHz,
spec/conditions.tsv), a B-source copy of Vc into an R C, so that fc and pm describe the loop the detector has; a
single pole is a rough fit of that lag. The crossing then reads 0.46 .. 0.63 MHz on the schematic (0.45 .. 0.61 MHz
extracted) with 75 .. 90 deg of margin (72 .. 87 deg extracted). At ss_hot (0.46 MHz, 0.45 MHz extracted) it is below
loop_fc's 0.5 MHz, and loop_fc stays a miss there.

## Layout

Flat, 97.6 x 91.5 um (0.0089 mm2): six rows of devices with routing channels between them on the left (logic pfets,
logic nfets and switches with XSRZ, analog nfets, pfet mirrors, the transconductor's pair and tails ABBA between the
tails' halves with XSRS at the end, the resistors and the timer's cap), the loop capacitor as one 2 x 3 array of the
kit's MiM generator on the right (top plates on vc, bottom plates on cz). Every resistor is one device folded into two
segments at least (both heads at the top, where the row's routing takes them). DRC 0 on both decks, LVS with sizes,
PEX 55 devices (1203 R, 527 C). The extracted capacitor reads about 0.47 pF above the schematic's, the wiring of vc
(tb_loop_ac: 8.61 .. 10.92 pF on the schematic, 9.08 .. 11.39 pF extracted). The MiM corners move the units by
about +-12 %, so loop_cap's 8.5 .. 11.5 pF leaves a unit of about 28.1 .. 28.4 um: the schematic at the C-low corners
(ff_cold, sf_hl) sets the lower end, the extraction at the C-high corners (ss_hot, fs_lh) the upper. 28.27 um leaves
0.11 pF at both: 8.608 pF at ff_cold on the schematic, 11.392 pF at fs_lh extracted. With 29 x 29 um units the
extracted capacitor read 11.96 pF at ss_hot and 11.97 pF at fs_lh, past the limit.

## Planted faults

Deliberate test bugs in `tests/faults/loop/`, applied by `make faults` to a copy of the built views.

| fault | what | caught by |
|---|---|---|
| loop_vc_open | the vc track cut between the device rows and the capacitor array | LVS |
| loop_vsq_vref_short | vsq and vref joined by metal3 at the west edge | LVS |

The detector's faults that act on the loop (`tests/faults/detector/`): `loop_cap_open` (the six caps left on a
node of their own: settle_en and ripple must fail) and `gm_swap` (the transconductor's inputs swapped: settle_en).
