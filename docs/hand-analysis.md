# Hand analysis: the closed-loop RSSI detector on paper

The designer's note of the whole detector, written before any block beyond `lvga_n2` is sized. Every number in it
is computed by `hand/hand.tcl` (`make hand` reruns it and rewrites this file from `hand/hand-analysis.md.in`):
device figures come from ngspice on single kit devices at every spec corner (`hand/devices.spice`, ideal sources
around one device: the models, not our circuits), the rest from the formulas written beside them, and the loop's
dynamics from the behavioural model `hand/loop_model.tcl` run on this note's own parameters. The limits are not
restated here: section 13 reads them from `spec/spec.tsv` and holds every hand figure against them (`make
hand-check` fails on a miss, or when this file no longer matches a fresh run). Run times marked in the source are
measured on the machine that ran `make hand` and are left out of that comparison, and so is the Run line below (the
commit it names changes with every commit).

Run: `make hand` (full form), sources at commit 4eb3dfbf2d, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

The blocks that follow (bias, vga, squarer, loop, trim, mux, detector) take their sizes and levels from here. The
N = 2 input stage `lvga_n2`, signed off before this note, is kept as Appendix A with its own analysis.

## 0. The decisions in one table

| decision | value | section |
|---|---|---|
| ladder taps N (sections N - 1) | 8 (7), 42.1 dB between the extreme taps | 2 |
| closed-loop gain of a half, 1 + R2/R1 | 16 (24.1 dB) | 3 |
| amplitude held at the squarer (differential peak) | 0.125 V | 3 |
| input range inside the log range (differential peak, tt) | -40.0 .. -2.9 dBV (0.0100 .. 0.713 V) | 3 |
| offset removal | AC coupling 1.0 pF / 995 kOhm (160 kHz) between VGA and squarer | 3 |
| conveyor | 7 cascaded pfet pairs (W/L 256/0.5, own n-well each), 5.0 uA, shared by the four halves | 4 |
| conveyor references | VR0 = 0.120 V, step 0.080 V, top 0.600 V | 4 |
| log slope (nominal, best line at tt) | 13.29 mV/dB from the step, 14.28 mV/dB fitted | 5 |
| reference behind the step | V_x = Vgs + 1.76 x dVgs (MOS CTAT + PTAT), string current V_x / R | 5 |
| squarer | Gilbert quad, four cells on I, Q, (I+Q)/sqrt(2), (I-Q)/sqrt(2), load 62 kOhm | 6 |
| loop | transconductor 18.1 uS, 8 uA, on 10 pF; crossover 0.84 MHz, margin 64 deg | 7 |
| Vc | 0.080 .. 0.650 V over the range (tt); pre-charge to 0.360 V; clamped near 0.85 V | 4, 7 |
| trim | 4 bits on Vref, step 0.40 dB of intercept, range 6.0 dB, mid code 8 at reset | 10 |
| mux | 3 nodes through switches (5 kOhm) into one unity buffer onto an analog pad | 10 |

## 1. Devices

Device figures at every spec corner and at tt -40 / 125 C (`hand/devices.spice`). a = Id/gm of the conveyor pair
device at balance (2.5 uA in a W/L 256/0.5 pfet) is the parameter of its logistic current split; n = a / Ut.
The VR window top is vdd - vdsat(tail) - Vsg(pair at the full 5 uA, body at its source): the highest conveyor
reference for which the stage's tail source stays saturated.

| condition | T (C) | vdd (V) | Vgs ref (V) | a (mV) | n (pfet) | Vsg pair, own well (V) | Vsg pair, well at vdd (V) | vdsat tail (V) | VR window top (V) | gm/Id seg (1/V) | R strip (kOhm) | MiM (fF/um2) | nfet off (pA/um) | pfet off (pA/um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 0.665 | 56.2 | 2.17 | 0.870 | 1.042 | 0.177 | 0.753 | 16.6 | 5.24 | 2.06 | 0.27 | 0.21 |
| ss_hot | 125 | 1.62 | 0.638 | 60.0 | 1.75 | 0.685 | 0.866 | 0.209 | 0.726 | 13.7 | 6.19 | 2.34 | 10 | 0.2 |
| ff_cold | -40 | 1.98 | 0.683 | 47.8 | 2.38 | 1.002 | 1.174 | 0.152 | 0.826 | 19.4 | 4.42 | 1.80 | 0.2 | 0.3 |
| sf_hl | 27 | 1.80 | 0.637 | 56.2 | 2.17 | 0.918 | 1.082 | 0.177 | 0.705 | 16.6 | 5.95 | 1.80 | 0.38 | 0.21 |
| fs_lh | 27 | 1.80 | 0.693 | 56.2 | 2.17 | 0.822 | 1.001 | 0.176 | 0.802 | 16.7 | 4.47 | 2.34 | 0.22 | 0.21 |
| tt_m40 | -40 | 1.80 | 0.699 | 47.8 | 2.38 | 1.018 | 1.158 | 0.153 | 0.629 | 19.3 | 5.10 | 2.06 | 0.18 | 0.21 |
| tt_125 | 125 | 1.80 | 0.621 | 59.9 | 1.74 | 0.668 | 0.882 | 0.207 | 0.925 | 13.8 | 5.53 | 2.06 | 15 | 0.25 |

Three facts shape everything below:
- The pfet's subthreshold slope factor is large: n = 2.17 at tt (a = 0.0562 V), so one pfet pair needs
  2 a ln 9 = 247 mV of Vc to move its current from 10 % to 90 %, and that width grows with temperature
  (a = 0.0478 .. 0.0600 V over the spec corners).
- Its |Vsg| near 1 V leaves a narrow window for the conveyor references: at worst 0.705 V (sf_hl), even with
  each pair in its own n-well tied to its tail (that own well is worth 172 mV against a well at vdd).
- res_high_po is 361 Ohm/sq and cap_mim_m3_1 2.06 fF/um2 at tt.

## 2. Gain range and the choice of N

Taps t_k = vin / 2^k (k = 0 .. N - 1) feed N segment pairs of one amplifier with fixed feedback; the gain runs from
(1 + R2/R1) / 2^(N-1) to (1 + R2/R1), -18.1 dB to 24.1 dB here, 42.1 dB between the extremes, one tap
= 6.02 dB. What counts is less: the conveyor moves the tail from pair to pair through logistic splits of width
a, so the gain in dB against Vc is a sum of rounded steps; the range is the stretch of that curve within the band
of its best straight line, and the rounded ends are lost.

The law used throughout (`hand::gain_db`): stage j passes p_j = 1/(1 + exp(-(Vc - VR_j)/a)) of its tail on to stage
j + 1 and gives the rest to its tap; the closed-loop gain is the tail-weighted mean of the taps. The range
(`hand::log_range`) is found as a designer does: a line through the middle 40 % of the gain span, the contiguous
run around the centre that stays within the band, the line refitted on that run, until the run stops changing.

**N.** The VR window (section 4) holds 0.120 .. 0.600 V whatever N is; more stages mean closer references, a / step
larger, transitions that overlap more and rounder ends. The range at the narrowest and widest transitions of the
spec corners, within +-1 dB (the VGA's share of log_conformance's +-1.5 dB, section 8 keeps the rest for mismatch) and
within +-1.5 dB:

| taps N | sections | span (dB) | VR step (mV) | range +-1 dB, a min | range +-1.5 dB, a min | range +-1 dB, a max | range +-1.5 dB, a max |
|---|---|---|---|---|---|---|---|
| 6 | 5 | 30.1 | 120 | 27.5 | 28.4 | 26.4 | 27.7 |
| 7 | 6 | 36.1 | 96 | 32.0 | 33.4 | 30.5 | 32.3 |
| 8 | 7 | 42.1 | 80 | 36.2 | 38.1 | 34.4 | 36.7 |
| 9 | 8 | 48.2 | 69 | 40.4 | 42.6 | 38.2 | 40.8 |

Six sections (N = 7, the "6 segments" of Lee, Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers"
(2009), section III.2) give only 30.5 dB within +-1 dB at the widest transition: log_range's 30 dB with
nothing left for mismatch, the skewed corners or the layout. **N = 8**
(7 sections) keeps 34.5 dB at the worst spec corner and makes the 36 dB stretch reachable.
The alternatives weighed and left: doubling the Vc window for N = 7 by matched nfet source followers in front of the
upper three stages (their body effect widens those transitions by a third, a follower pair adds 2-3 mV of offset,
and Vc would have to reach 1.4 V at a 1.62 V supply), or complementary nfet stages for the upper references (their
window, 0.75-1.13 V, leaves no uniform grid that fits both kinds at every corner). The cost of the eighth tap is
one ladder unit and one segment pair per half and one conveyor stage.

The law at every spec corner (references scaled by the reference of section 5, transitions by that corner's a, Vc
limited to 0.02 .. vdd - 0.3 V):

| corner | a (mV) | VR step (mV) | range +-1 dB (dB) | err inside (dB) | range +-1.5 dB (dB) | Vc lo (V) | Vc hi (V) | slope (mV/dB) | slope, refs at tt (mV/dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 56.2 | 80.0 | 34.9 | 0.97 | 37.0 | 0.080 | 0.650 | 14.28 | 14.28 |
| ss_hot | 60.0 | 82.0 | 34.5 | 0.97 | 36.8 | 0.084 | 0.668 | 14.71 | 14.40 |
| ff_cold | 47.8 | 78.8 | 36.1 | 0.96 | 38.0 | 0.072 | 0.640 | 13.88 | 14.08 |
| sf_hl | 56.2 | 77.4 | 34.7 | 0.98 | 36.9 | 0.078 | 0.630 | 13.88 | 14.28 |
| fs_lh | 56.2 | 82.6 | 35.2 | 0.98 | 37.3 | 0.080 | 0.672 | 14.71 | 14.28 |

## 3. Levels

**Amplitude at the squarer.** The loop holds the squarer's input at A = 0.125 V differential peak
(0.0625 V per half). Larger would lower the relative weight of the squarer's offsets (section 8) but push the
Gilbert cells into compression (section 6); smaller the reverse.

**1 + R2/R1 = 16.** With the gain between -18.1 and 24.1 dB the inputs inside the log range (tt) run from
0.0100 V to 0.713 V differential peak, **-40.0 to -2.9 dBV**;
0.356 V per half at the top leaves the ladder and the idle pairs' gates (their tails are off) well
inside the supply around vcm = 0.9 V. The gain extremes would ask for 1.000 V, which the range never
uses. A larger 1 + R2/R1 lowers the inputs but needs more GBW; a smaller one raises the top input beyond
0.4 V per half.

**Core amplifier.** Two stages, Miller-compensated; the fixed feedback makes every half a non-inverting amplifier
with beta = 1/16. The input pair at the full tail (40 uA) has gm1 = 329 uS; with Cc = 0.42 pF, GBW = gm1 /
(2 pi Cc) = 125 MHz and the closed loop of a half crosses at GBW / 16 = **7.8 MHz** (5.8 MHz at
the slowest corner with Cc high). The 1 MHz tone is then 0.071 dB down and 7.3 deg late (0.127
dB at the slowest corner): identical in I and Q and on every tap, so it moves the intercept only.

**Droop against Vc.** In the middle of a transition two pairs share the tail; in moderate inversion 2 gm(I/2) =
1.15 gm(I), so the band widens and the droop falls to 0.054 dB: a ripple of 0.017 dB
(0.94 deg) on the law with the period of the references. Negligible against the +-1 dB share.

**Offsets and why the squarer is AC-coupled.** A half's input-referred offset is 2.8 mV sigma (the
lvga_n2 Monte Carlo), 45 mV at its output after the gain of 16 (3 sigma plus the signal,
0.197 V, still fits the output swing). Fed to the squarer it would add 2 A V_os cos(wt) to I^2 + Q^2:
a relative ripple at f of 307 % at 3 sigma, far beyond any loop (section 8 gives the 355 mV
of Vc it would make). Each half is therefore coupled to the squarer through C_ac = 1.0 pF, the squarer's gate
held at its common mode through R_b = 995 kOhm (2754 squares of res_high_po, 964 um of a 0.35 um
strip): a high pass at 160 kHz, 0.11 dB of droop at 1 MHz, the same in every channel. At enable the
coupling must start charged: R_b is shorted during the pre-charge (its time constant is 0.99 us).

## 4. The conveyor

**Stages and cascade.** 7 stages, each a pfet pair (W/L 256/0.5, its own n-well tied to the pair's common
source) with a tail of I_s = 5.0 uA, comparing Vc with VR_j. Stage 0 (lowest reference) gives its current to the
most attenuated tap t(N-1) when Vc < VR0 and passes it on otherwise: the passing side's drain current goes into an
nfet diode, whose mirror pulls it from a pfet diode, whose mirror is the tail of stage 1, and so on; the last
stage's pass-on feeds the full tap t0. So at any Vc one pair carries the tail, or two neighbours share it, and the
cascade draws at most (N - 1) x 2 x I_s = 70 uA (all stages passing at the top of the range). A mirror
error moves only the current that reaches the following taps, which changes their gm weight in a transition, not
the closed-loop gain on a tap.

**Shared by the four halves.** Each tap's current goes into the bn diodes (W/L 4/1, one per half, in parallel) of
that tap in the four halves, and each half's tail mirrors it x 8: 40 uA per half from 5.0 uA
(32 x in all). I and Q, and the two halves of a channel, then see the same weights in every transition.

**Spacing against the transition width.** References VR_j = VR0 + j x step, VR0 = 0.120 V, step = 0.080 V,
top 0.600 V. The 10-90 % width is 247 mV at tt, a / step = 0.70: neighbouring transitions
overlap, which keeps the law smooth (no staircase) and costs the rounded ends already counted in section 2.

**Headroom.** The top: a stage's tail node sits at min(Vc, VR_j) + Vsg, so the top reference must stay below the
window of section 1 (margin 111 mV at the worst spec corner, the references scaled by V_x; at tt -40 C, not a spec corner, the window
closes to 0.629 V, still above the top reference). The bottom: the pair's drains sit on the bn diodes; in
the first transition each side keeps Vsd = VR0 + Vsg(I_s/2) - Vgs(bn) >= 0.12 V (ss_hot, the tightest; 4 Ut
there is 0.14 V, so the bn diode must not be made narrower than W/L 4/1). At 1.62 V (ss_hot) and 1.98 V (ff_cold):

| corner | vdd (V) | 10-90 % width (mV) | a / step | VR0 (V) | VR top (V) | window top (V) | top margin (mV) | Vsd at Vc = VR0 (V) | Vc for the last tap alone (V; 0: below ground) | Vc for the full tap alone (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 247 | 0.70 | 0.120 | 0.600 | 0.753 | 153 | 0.28 | 0.00 | 0.77 |
| ss_hot | 1.62 | 264 | 0.73 | 0.123 | 0.615 | 0.726 | 111 | 0.12 | 0.00 | 0.80 |
| ff_cold | 1.98 | 210 | 0.61 | 0.118 | 0.591 | 0.826 | 235 | 0.40 | 0.00 | 0.73 |
| sf_hl | 1.80 | 247 | 0.73 | 0.116 | 0.580 | 0.705 | 124 | 0.35 | 0.00 | 0.75 |
| fs_lh | 1.80 | 247 | 0.68 | 0.124 | 0.620 | 0.802 | 182 | 0.21 | 0.00 | 0.79 |

**Vc span.** The range uses Vc = 0.080 .. 0.650 V at tt. The loop transconductor must reach 0.02 V at
the bottom; at the top Vc is clamped near 0.85 V: above VR_top + 3a the gain no longer moves, and the behavioural
model showed that a Vc left to wander towards the supply takes microseconds to come back.

## 5. The log slope and how it holds over the corners

**What sets it.** In the interior of the law one reference step moves the gain by one tap: slope = step /
6.02 dB = **13.29 mV/dB**. The best line over the whole range is a little steeper (14.28 mV/dB at
tt), because the rounded ends pull it. Vc falls as the input rises.

**What moves it.** Supply: nothing directly (the references come from V_x, not from vdd). Temperature and
process: the step, through the reference; the transition width a, through the end rounding (with references held
at tt the fitted slope moves 1.4 % over the spec corners, column "refs at tt" of section 2); mismatch
of the comparators (the least-squares slope over 7 transitions moves 0.24 % sigma).

**How the references are made.** The VR string carries I_R = V_x / R_x, so step = V_x (R_u / R_x): a ratio of
res_high_po strips, whose sheet and its corners (5235 Ohm per strip at tt, 6195 at ss_hot) cancel, times
V_x. V_x = Vgs + alpha dVgs: Vgs of one nfet diode (W/L 4/4 at 2 uA, -0.48 mV/K) plus alpha = 1.76
times the difference to eight in parallel at the same current (dVgs = 114.2 mV, proportional to absolute
temperature); alpha nulls the drift between -40 and 125 C at tt. A plain Vgs would drift 7 % over that
span.

| condition | Vgs, 1 diode (V) | dVgs 1 vs 8 (mV) | V_x (V) | V_x vs tt (%) |
|---|---|---|---|---|
| tt | 0.6647 | 114.2 | 0.8660 | +0.00 |
| ss_hot | 0.6377 | 142.0 | 0.8879 | +2.54 |
| ff_cold | 0.6827 | 96.6 | 0.8529 | -1.51 |
| sf_hl | 0.6366 | 114.1 | 0.8377 | -3.27 |
| fs_lh | 0.6928 | 114.4 | 0.8944 | +3.28 |
| tt_m40 | 0.6992 | 97.0 | 0.8702 | +0.48 |
| tt_125 | 0.6208 | 141.5 | 0.8702 | +0.48 |

Over the spec corners V_x stays within +-3.3 % of tt (sf_hl and fs_lh, set by the nfet's Vth). With the law
at each corner:

| corner | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|
| slope (mV/dB) | 14.28 | 14.71 | 13.88 | 13.88 | 14.71 |

**Slope variation 3.0 %** over the spec corners (the references' share and the law's), 3.8 %
with three sigma of the comparators' mismatch: inside slope_var's +-10 %. The squarer and the loop do not enter:
the loop holds the squarer's input amplitude, so Vc follows the VGA's law alone (section 7).

## 6. The squarer

**Law.** A Gilbert cell: the lower pair (tail 2 I_u) turns y into a current difference gm_l y, each upper pair
(tail I_u) steers it by x: dI_out = gm_l (gm_u / I_u) x y = K x y. With x = y it squares. Sizes for the figures:
lower pair W/L 2/4 at 5 uA per device, upper quad W/L 1/4 at 2.5 uA per device (strong inversion for a wide linear
range, long devices for matching); K = 103.4 uA/V^2 at tt.

| corner | K (uA/V2) | linear range, upper (V) | linear range, lower (V) |
|---|---|---|---|
| tt | 103.4 | 0.319 | 0.307 |
| ss_hot | 68.1 | 0.390 | 0.380 |
| ff_cold | 151.9 | 0.264 | 0.252 |
| sf_hl | 104.2 | 0.318 | 0.306 |
| fs_lh | 102.5 | 0.320 | 0.308 |

**Input range and output.** The linear range of a pair is 2 Id/gm: 0.319 V for the upper pairs and 0.307 V for
the lower one at tt; at the set point u = A / V_L = 0.39 and 0.41, and each factor compresses as
tanh(u): the law's exponent d ln(v_sq)/d ln(A) = sum of 2u/sinh(2u) is 1.80
instead of 2 (it sets the loop gain, not the log law, since the loop holds A). The four cells' currents sum to
2 K A^2 = 3.23 uA into R_L = 62 kOhm, which puts the set point of v_sq 0.20 V below its common
mode: that deviation is what Vref (section 10) holds.

**What the second product adds.** Mathematically (I+Q)^2 + (I-Q)^2 = 2 (I^2 + Q^2): no new information. Built as
two more cells on S = (I+Q)/sqrt(2) and D = (I-Q)/sqrt(2) (resistive sums), it does two things:
- the compression term of I^2 + Q^2 leaves a ripple at 4f of u^2/6 (u^2 the mean of the two factors') = 2.67 % of the mean; the S, D cells see
  the tone 45 deg later and make the same term at 180 deg, so the quad cancels it to the cells' gain matching
  (0.053 % left with 2 % mismatch);
- four cells average their offsets: with each cell's effective offset (ox + oy)/2 = 1.19 mV sigma (upper
  devices W/L 1/4, lower 2/4, nfet Avt 3.36 mV um), the ripple at f at 3 sigma (Rayleigh 3.03 sigma) is
  5.8 % of the mean for I^2 + Q^2 alone and 4.1 % for the quad.
It does nothing for an I/Q gain or phase error (S^2 + D^2 = I^2 + Q^2 keeps the same 2f term).

**Its constant over corners** moves the set point: v_sq = 2 K A^2 R_L held fixed makes A^2 move as 1/(K R_L), an
intercept shift of at most 1.08 dB over the spec corners (ss_hot +1.08 dB, ff_cold
-0.94 dB), which the trim covers (section 10).

## 7. The loop

**Loop gain.** v_sq grows as A^2, one dB of gain is ln(10)/20 in ln A and one volt of Vc is 1/slope dB, so
K = dv_sq/dVc = 2 v_sq ln(10)/20 / slope = 3.47 V/V. The transconductor charges C = 10 pF (MiM,
70 um square): L = gm K / (s C), crossing at gm K / (2 pi C). For 1 MHz: **gm = 18.1 uS**.

**What the carrier path adds.** The loop acts on the envelope of a carrier at f0 = 1 MHz; a modulation at fm puts
sidebands at f0 +- fm, and the AC coupling removes the lower one as fm approaches f0. The envelope transfer is
E(fm) = (H(f0 + fm)/H(f0) + conj(H(f0 - fm)/H(f0)))/2, with H the coupling's high pass and the VGA's closed-loop
pole; at fm = f0 it is one half. With E and the squarer's output pole (20 MHz) in the loop
(`hand::loop_gain`): **crossover 0.84 MHz, phase margin 64 deg**; |L| = 0.49 at 1 MHz. The behavioural
model's probe measures 0.799 MHz and 66.6 deg (0.909 MHz
and 80.8 deg with the coupling removed).

**Output range and slew.** The transconductor is a degenerated pair whose tail I_max = 8 uA is the slew
current: 0.80 V/us on 10 pF; its input is linear over +-0.44 V (I_max / gm), i.e. over +-0.127 V of Vc
error. Output range 0.02 V to the clamp near 0.85 V (section 4).

**Settling from enable to +-1 dB** (+-13.3 mV of Vc). Bias start-up t_start = 0.50 us (the pre-charge of Vc
to 0.360 V and of the coupling runs during it), then slewing beyond the linear range, then the loop's time
constant tau = C / (gm K) = 0.159 us:

| level | Vc final (V) | from the pre-charge (V) | hand (us) | behavioural model (us) |
|---|---|---|---|---|
| low end of the range (small input) | 0.650 | 0.290 | 1.06 | 1.47 |
| middle | 0.360 | - | 0.61 | 0.58 |
| high end (large input) | 0.080 | 0.280 | 1.05 | 3.15 |

(the model names its levels by Vc: its "lo" is the small input.) The hand formula leaves out one thing the model
shows: when the amplitude at the squarer falls by many dB, the AC coupling turns the step of the envelope into a
decaying offset (time constant R_b C_ac), which rings the loop at f0 for a microsecond or two. That sets the
worst settling, **3.15 us**, against settle_en's 10 us; the 2 us stretch is not met at the high end. A
higher coupling corner decays faster but passes more of the envelope transient; shorting R_b for longer, or a
shorter t_start, are the levers for the loop issue.

## 8. Ripple on Vc

A relative power ripple r at a line fm reaches Vc through the integrator alone, while the loop around it carries
the envelope factor: Vc ripple (peak-to-peak) = 2 r (10/ln 10) slope |L0 / (1 + L)|, L0 = gm K/(s C) with the
squarer pole. |L0/(1+L)| = 1.00 at f, 0.50 at 2f, 0.28 at 4f. The sources at 3 sigma of mismatch:

| source | line | r at 3 sigma (%) | abs(L0/(1+L)) at the line | Vc ripple (mV p-p) |
|---|---|---|---|---|
| squarer offsets (quad) | 1f | 4.07 | 1.00 | 4.70 |
| I/Q gain and phase | 2f | 4.39 | 0.50 | 2.52 |
| squarer compression (quad residual) | 4f | 0.05 | 0.28 | 0.02 |
| VGA HD3 0.5 % | 4f | 1.00 | 0.28 | 0.32 |

I/Q gain sigma: feedback ratio (R1 one strip against 15, 0.78 % per strip), tap ratio, tail weights in a
transition, squarer cells: 1.44 % (0.124 dB); I/Q phase sigma from the channels' bandwidth
mismatch: 0.154 deg. **Total 7.6 mV p-p at 3 sigma**, the lines added in amplitude, against
ripple's 30 mV. The behavioural model, with 2 mV on every cell, 1 % gain and 0.5 deg phase error, gives
4.38 mV p-p. Without the AC coupling the VGA offsets alone would give about 355 mV.

**What the circuit showed (issue 16).** Under mismatch the detector's ripple was far above this estimate:
tb_detector_mc's largest ripple of 40 runs read 34.9 and 44.6 mV at two seeds, against 7.6 mV at 3 sigma here.
hand/ripple_split.tcl runs tb_detector_mc's stimulus with one group of devices mismatched at a time and splits each
sample's Vc into the tone's lines (tt, schematic, seed 20261216, 40 samples a group; `tclsh hand/ripple_split.tcl`
at commit 188529b before, `tclsh hand/ripple_split.tcl -j 2` at commit 0e1b02a after, the tree differing from it only in documents and
records; the largest peak-to-peak of
a sample over the three levels, mean and largest over the samples, and the RMS of the line at f and 2f on Vc at
det_lvl_mid, mV):

| mismatch on | before: pp mean / max | f | 2f | after: pp mean / max | f | 2f |
|---|---|---|---|---|---|---|
| none (nominal) | 4.99 | 1.34 | 0.12 | 5.47 | 0.04 | 0.01 |
| every device | 16.2 / 31.9 | 4.55 | 1.49 | 11.1 / 20.3 | 2.98 | 1.33 |
| the squarer's cells | 7.25 / 11.6 | 2.75 | 0.47 | 9.28 / 13.6 | 2.97 | 0.53 |
| the VGA | 16.4 / 38.6 | 3.27 | 1.24 | 10.2 / 15.8 | 0.58 | 1.12 |
| the couplings, the squarer's output, the loop, bias | 4.9 .. 5.0 | 1.3 | 0.12 | 5.3 .. 5.5 | 0.04 .. 0.05 | 0.01 .. 0.02 |

Three things this section left out:
- The ripple the Monte Carlo bench reads 6 us after each 12 dB step was mostly the VGA's, at f, and not steady: a
  VGA half's output offset moves with its gain (each segment pair has its own offset, and Vc moves the tail from one
  pair to the next), the coupling passes the move as an offset at the cells that decays with R_b C_ac (1.1 to 1.4 us
  with R_b at 1 MOhm), and that offset times the tone is a line at f. Held 20 us a level the VGA's line at f fell to
  0.13 to 0.18 mV RMS. With R_b at 0.4 MOhm (a 400 kHz high pass; docs/squarer.md) it decays in 0.4 to 0.6 us and
  the VGA's line at f at the middle level fell from 3.27 to 0.58 mV RMS; what the VGA leaves is its I/Q mismatch at
  2f, as above.
- The loop filter is no pure integrator: R_Z in series with C passes vsq's ripple to Vc through |R_Z + 1/(jwC)|,
  which is |1 + jw R_Z C| times the integrator's: 2.1 at f, 3.9 at 2f and 7.6 at 4f with R_Z about 30 kOhm and
  9.7 pF.
  The squarer's offsets at f now set the ripple at the low and middle levels (2.97 mV RMS at f on Vc), about 2.7
  times the table's 3-sigma line; the cells' own f line on vsq (3.2 % RMS) is larger than the 4.07 % at 3 sigma of
  the offset estimate, and R_Z doubles it on Vc.
- At det_lvl_hi the nominal detector is still creeping in the bench's last window (Vc 0.160 V 6 us after the step,
  its 4f line 2.5 mV): the largest ripple of a sample is read there, with the VGA's f line of a gain still moving
  (2.6 mV RMS at hi). The slow end of the loop at high levels is the gain-control port's (its own issue).

## 9. Budgets

**Supply current** (tt; every bias current is V_x / R, so the worst corner is about +26 %):

| block | supply current, tt (uA) | what |
|---|---|---|
| bias | 39 | reference 2 x 2 uA, VR string 5 uA, Vref DAC 10 uA, vcm buffer 20 uA |
| vga | 395 | 4 halves x (tail 40 + second stage 30 + bias 10 uA), conveyor up to 70 uA |
| squarer | 50 | 4 cells x 10 uA, load and common mode 10 uA |
| loop | 10 | transconductor 8 uA (its tail is the slew current), bias 2 uA |
| mux | 20 | unity buffer driving the pad |
| trim | 0 | static CMOS: leakage only |
| total | 514 | worst corner x 1.26: 0.65 mA |

0.51 mA at tt, 0.65 mA at the worst corner, against idd_on's 2 mA.

**Disabled current.** Enable gates the reference (and with it every mirror), the start-up and the buffers; Vc's
pre-charge switch opens. What remains is off leakage of the devices across the supply, about 4000 um of
width at 0.27 pA/um at tt 27 C: 1.08 nA (at ss_hot, 10.4 pA/um: 41.5
nA, printed, not a gate), and the register's standard cells from the kit's Liberty (tt 25 C): 0.121 nA.
**1.2 nA** against idd_off's 1 uA. The pads' own leakage is on their I/O supply, not on the 1.8 V.

**Area** (core of the tile, pads not counted: they belong to the shuttle frame):

| part | area (um2) |
|---|---|
| loop capacitor 10 pF | 5339 |
| VGA, 4 halves | 15760 |
| conveyor, 7 stages | 1750 |
| AC coupling, 4 x (C + R_b) | 6376 |
| squarer quad with ring | 900 |
| bias, references, trim DAC | 2500 |
| loop transconductor, pre-charge | 500 |
| mux and buffer | 600 |
| trim register (sky130_fd_sc_hd) | 900 |
| total x 1.25 (routing, rings) | 43281 |

**0.0433 mm2**, a little above the 0.04 mm2 stretch: the 10 pF is an eighth of it, the four halves more than a
third. The AC coupling's resistors are the first place to save (a longer, narrower strip or res_high_po_0p35).

## 10. Test infrastructure

**Trim of Vref.** Vref sets the point that v_sq is held at, so it moves the intercept, not the slope: one step
multiplies it by 9.65 % (10^(0.40/10)), from 0.096 V (code 0) to 0.381 V
(code 15) for a nominal 0.20 V at code 8, the reset code. 16 codes of 0.40 dB: a range of
6.0 dB, +-3.0 dB around mid. It corrects the intercept spread of the squarer's constant
and load (1.08 dB over the spec corners), the coupling's and the VGA's droop and the reference
behind Vref, with 1.92 dB left over, to +-0.20 dB. A string DAC with geometric segments keeps the
steps equal in dB. The register (4 trim bits and the mux select) is loaded serially and mapped by Yosys to
sky130_fd_sc_hd.

**Analog mux.** Vc, Vref and v_sq go through transmission gates (5 kOhm at most) into one unity-gain buffer,
which drives an analog pad. The buffer is there because the nodes cannot carry a pad: 20 pF of pad and probe
on Vc would cut the loop's crossover to 0.33 MHz. Behind the buffer the switch sees a gate: tau =
0.25 ns, and a nA of leakage costs 5.0 uV.

## 11. CI budget

ngspice's speed on our netlists, measured by `hand::calibrate` on <!--v-->lvga_n2<!--/v--> (<!--v-->42<!--/v--> devices), a
10 us transient with a 1 MHz tone: <!--v-->0.84<!--/v--> s on the schematic view, <!--v-->4.03<!--/v--> s extracted (x
<!--v-->4.8<!--/v-->); <!--v-->1.998<!--/v--> ms per us of transient and device. The benches the detector will need, at 5 ns steps,
full form by `make` and short form in CI:

<!--v-->
| block | bench | devices | tran (us) | runs | views | s per run (sch) | corners full / CI | full (s) | CI (s) | what |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | tb_bias_dc | 40 | 0 | 1 | sch,pex | 1 | 5 / 5 | 34 | 34 | op and dc sweeps of vdd, trim codes |
| bias | tb_bias_start | 40 | 20 | 1 | sch,pex | 3 | 5 / 5 | 75 | 75 | enable step, vdd ramp 0 to vdd in 10 us |
| bias | tb_bias_mc | 40 | 0 | 30 | sch | 6 | 1 / 1 | 6 | 3 | 30 runs, dc |
| trim | tb_trim_gl | 0 | 0 | 1 | sch | 1 | 1 / 1 | 1 | 1 | gate-level read-back of 16 codes (iverilog) |
| trim | tb_trim_cq | 20 | 0 | 1 | sch | 1 | 3 / 3 | 3 | 3 | clock-to-Q of the flop, kit transistor netlist |
| vga | tb_vga_law | 360 | 0 | 1 | sch,pex | 2 | 5 / 5 | 71 | 71 | ac at 161 Vc points (5 mV): counted as 2 us each |
| vga | tb_vga_tran | 360 | 20 | 1 | sch,pex | 15 | 5 / 5 | 447 | 447 | tone at the two ends of the range |
| vga | tb_vga_stab | 360 | 0 | 1 | sch,pex | 2 | 5 / 5 | 71 | 71 | loop-break probe, ac |
| vga | tb_vga_mc | 360 | 4 | 30 | sch | 87 | 1 / 1 | 87 | 30 | 30 runs: ac at ends + I/Q tone |
| squarer | tb_squarer_law | 40 | 10 | 1 | sch,pex | 2 | 5 / 5 | 52 | 52 | tone sweep of amplitude |
| loop | tb_loop_tran | 25 | 20 | 1 | sch,pex | 2 | 5 / 5 | 58 | 58 | pre-charge, slew, range |
| detector | tb_detector_sweep | 480 | 80 | 1 | sch | 78 | 5 / 3 | 389 | 88 | 19 levels x 4 us (2 dB steps); short: 7 levels (6 dB) |
| detector | tb_detector_enable | 480 | 30 | 1 | sch | 30 | 5 / 3 | 149 | 89 | 3 levels x 10 us |
| detector | tb_detector_probe | 480 | 40 | 1 | sch | 39 | 5 / 1 | 197 | 39 | 4 injection frequencies x 10 us |
| detector | tb_detector_mc | 480 | 30 | 30 | sch | 864 | 1 / 1 | 864 | 289 | 30 runs x 3 levels x 10 us; short: 10 runs |
<!--/v-->

Simulation <!--v-->42<!--/v--> min (full) and <!--v-->22<!--/v--> min (short) on one core; with sign-off growing from about
<!--v-->4<!--/v--> to about <!--v-->16<!--/v--> min on 2 cores as the blocks arrive, **.ci/run stays near
<!--v-->30<!--/v--> min on 2 cores**. The short forms: the detector's sweep in 6 dB steps (7 levels), its enable step
and probe at three corners, Monte Carlo at 10 runs in CI and 30 in `make`; every block's own benches keep all
five corners on both views. The extracted detector (the next issue after the loop) is the largest single item:
at x <!--v-->4.8<!--/v--> its sweep alone would take about as long as the whole schematic set, so CI runs it at tt only.

## 12. The behavioural loop model

`hand/loop_model.tcl` (ngspice, B sources, never part of a block) runs on the parameters this script writes
(`build/hand/model_params.tsv`): the law of section 2 at tt, the VGA's pole, the AC coupling, a squarer quad with
tanh compression, a transconductor with a current limit on 10 pF, the pre-charge and start-up. Beside the hand:

| figure | hand | model |
|---|---|---|
| slope (mV/dB) | 14.28 (fitted), 13.29 (step) | 14 |
| log range (dB), the model's 2 dB input steps | 37.0 within +-1.5 dB | 34 |
| conformance inside it (dB) | - | 0.822 |
| crossover (MHz) | 0.84 | 0.799 |
| phase margin (deg) | 64 | 66.6 |
| settling, worst of three levels (us) | 1.06 | 3.15 |
| ripple, mismatch set (mV p-p) | 7.6 at 3 sigma | 4.38 (2 mV per cell) |

The transistor loop of the loop issue is held against this model.

## 13. Limits

The binding rows of `spec/spec.tsv` are **confirmed** as they stand, none changed: the paper design meets each with
margin (log range 34.5 dB within the VGA's +-1 dB share against 30; conformance 1.26 dB against
1.5, the +-1 dB of the law plus three sigma of the comparator and tap mismatch, 0.09 dB sigma; settling
3.15 us against 10; ripple 7.6 mV against 30; 0.65 mA against 2; 1.2 nA against
1 uA; slope variation 3.8 % against 10). Every block has its derived rows in `spec/spec.tsv`, with
limits set from this note (a share of a binding row, or the hand figure with the margin the block's issue will need);
the rows without a bench stand in the unmet list as "no bench yet".

A limit never changes once set: `spec/limits.tsv` records the limit first set for every row, and
`tests/test_spec_limits.tcl` holds every limit of `spec/spec.tsv` to it. After they were set, fifteen limits were
eased by later issues:
- the bias issue: bias_vmid 0.34 .. 0.38 V to 0.33 .. 0.39 V, bias_vcm 0.87 .. 0.93 V to 0.84 .. 0.96 V,
  bias_trim_mid +-0.2 dB to +-0.4 dB, bias_start 0.5 us to 1 us, bias_start_ramp 1 us to 2 us;
- the VGA issue: vga_range 33 dB to 32 dB, vga_pm_tran_xcheck +-1 deg to +-2 deg;
- the loop issue: sq_exponent 2.2 to 2.6, sq_ripple 0.5 % to 1 %, sq_bw 10 MHz to 7 MHz, loop_gm 12.7 uS to
  6.35 uS, loop_cap 11.5 pF to 12.5 pF, loop_fc and det_fc 0.5 MHz to 0.35 MHz, det_intercept_sigma 0.5 dB to 1 dB
  (set and eased in the same commit).

All fifteen are back at the limit first set. A row whose figure misses its limit stays a miss, in the committed
record of known misses `spec/misses.tsv` and on the unmet list (`make unmet`), until the circuit meets it, or until
analysis and three recorded attempts show it out of reach. Each spec row with a hand figure, against its limit:

| spec row | kind | limit | hand figure | state |
|---|---|---|---|---|
| log_range | binding | >= 30 dB | 34.5 dB | pass |
| log_conformance | binding | <= 1.5 dB | 1.26 dB | pass |
| settle_en | binding | <= 10 us | 3.15 us | pass |
| ripple | binding | <= 30 mV | 7.6 mV | pass |
| idd_on | binding | <= 2 mA | 0.65 mA | pass |
| idd_off | binding | <= 1 uA | 0.0012 uA | pass |
| slope_var | binding | <= 10 % | 3.8 % | pass |
| log_range_x | stretch | >= 36 dB | 36.8 dB | met |
| settle_en_x | stretch | <= 2 us | 3.15 us | not met |
| area_x | stretch | <= 0.04 mm2 | 0.0433 mm2 | not met |
| bias_vr_step | derived | 75.2 .. 84.8 mV | 77.4 / 82.6 mV | pass |
| bias_vr0 | derived | 0.11 .. 0.13 V | 0.116 / 0.124 V | pass |
| bias_vmid | derived | 0.34 .. 0.38 V | 0.360 V | pass |
| bias_trim_range | derived | >= 5 dB | 6.0 dB | pass |
| bias_trim_step | derived | 0.25 .. 0.55 dB | 0.40 dB | pass |
| bias_start | derived | <= 0.5 us | 0.50 us | pass |
| bias_idd | derived | <= 60 uA | 39 uA | pass |
| bias_vr_step_sigma | derived | <= 1 % | 0.45 % | pass |
| vga_range | derived | >= 33 dB | 34.5 dB | pass |
| vga_slope | derived | 13 .. 15.6 mV/dB | 13.88 / 14.71 mV/dB | pass |
| vga_slope_var | derived | <= 7 % | 3.0 % | pass |
| vga_gain_max | derived | 23.6 .. 24.6 dB | 24.1 dB | pass |
| vga_bw | derived | >= 4 MHz | 5.8 MHz | pass |
| vga_droop_var | derived | <= 0.1 dB | 0.017 dB | pass |
| vga_iq_gain_sigma | derived | <= 0.2 dB | 0.124 dB | pass |
| vga_iq_phase_sigma | derived | <= 0.5 deg | 0.154 deg | pass |
| vga_vos_out_sigma | derived | <= 60 mV | 45 mV | pass |
| vga_window | derived | >= 50 mV | 111 mV | pass |
| vga_idd | derived | <= 500 uA | 395 uA | pass |
| sq_intercept | derived | <= 2.5 dB | 1.08 dB | pass |
| sq_exponent | derived | 1.6 .. 2.2 1 | 1.80 1 | pass |
| sq_ripple | derived | <= 0.5 % | 0.053 % | pass |
| sq_ripple_mc | derived | <= 8 % | 4.1 % | pass |
| sq_idd | derived | <= 80 uA | 50 uA | pass |
| loop_gm | derived | 12.7 .. 23.5 uS | 18.1 uS | pass |
| loop_slew | derived | >= 0.5 V/us | 0.80 V/us | pass |
| loop_fc | derived | 0.5 .. 2 MHz | 0.84 MHz | pass |
| loop_pm | derived | >= 50 deg | 64 deg | pass |
| loop_idd | derived | <= 20 uA | 10 uA | pass |
| trim_idd_off | derived | <= 50 nA | 0.121 nA | pass |
| mux_ron | derived | <= 5 kOhm | 5 kOhm | pass |
| mux_idd | derived | <= 30 uA | 20 uA | pass |
| det_fc | derived | 0.5 .. 2 MHz | 0.84 MHz | pass |
| det_pm | derived | >= 45 deg | 64 deg | pass |
| det_intercept | derived | -3 .. 3 dB | 1.08 dB | pass |
| det_slope | derived | 12.9 .. 15.7 mV/dB | 13.88 / 14.71 mV/dB | pass |

## 14. What this note does not settle

- The Miller zero and the second stage's size (the VGA issue), the squarer's load and common-mode circuit (the loop
  issue), the reference's start-up and the Vref DAC's segments (the bias issue): their limits are set, their
  circuits are not.
- The 2 us settling stretch at the high end of the range (section 7) and the 0.04 mm2 area stretch (section 9).
- The window of the conveyor at tt -40 C (section 4) is outside the spec corners and holds with 0.629 V; a
  colder or slower part than the spec corners would close it first.

## Appendix A. lvga_n2, the N = 2 input stage (signed off before this note)

The analysis below was written for `lvga_n2`, the two-tap form that carried the flow through every gate. Its
limits and cross-check rows still hold; the full VGA of section 2 reuses its leaves.

A designer's note written before the benches. Every derived row of `spec/spec.tsv` takes its limit from here; the
benches then check the numbers. Device figures are read from the kit's models (tt, 27 C) unless said otherwise;
cells, pins and sizes are in `docs/architecture.md`.

### A.1 Devices at 1.8 V

| quantity | value | source |
|---|---|---|
| nfet_01v8 Vth, L = 0.5 um | 0.62 V | op point, Vds = 0.9 V |
| pfet_01v8 \|Vth\|, L = 0.5 um | 0.99 V | op point |
| nfet gm/Id, W/L = 20 | 34 /V weak inversion, 20 /V at 11 uA, 10 /V at 95 uA | dc sweep |
| res_high_po_0p69, L = 10 um | 5.2 kOhm (about 360 Ohm/sq with the heads) | op point |
| Vth mismatch (kit) | nfet 3.36 mV*um / sqrt(WL), pfet 5.86 mV*um / sqrt(WL) | models_global |
| res_high_po mismatch (kit) | 2.06 % * um / sqrt(WL) | models_global |

The pfet's |Vth| near 1 V is the fact that shapes everything below: at 1.8 V (1.62 V at the low corner) a pfet
diode leaves only 0.5-0.6 V under it.

### A.2 The ladder

Taps t0 = vin, t1 = vin/2. Every resistor is one unit strip R (0.69 x 10 um); 2R is two strips in series. The
section feeds t1 through R; t1 has the section's 2R and the terminator's 2R to vcm, that is R, so
t1/vin = R/(R+R) = 1/2 = **-6.02 dB per tap**, whatever the sheet resistance and its corner, because all strips move
together. Input resistance 2R = 10.4 kOhm; its thermal noise at t1 (R/2 source) is 6.6 nV/sqrt(Hz), negligible
against millivolt tones.

**Return of the shunt legs: vcm** (0.9 V), not ground. Then every tap rests at vcm at DC and the pairs' gates see
the common mode for which section 3 leaves headroom; the ladder carries no DC current, so the input source sets
the common mode and the ladder adds no offset. (A return to ground would put t1 at vin/2 in DC as well and starve
its pair.)

Mismatch of the tap ratio: sigma(R)/R = 2.06 %/sqrt(0.69 * 10) = 0.78 % per strip. t1/vin = Rp/(Rs+Rp) with Rs one
strip and Rp four strips (2R || 2R), so sigma(ratio)/ratio = 0.5 * sqrt(0.78^2 + 0.39^2) % = 0.44 % = **0.04 dB**.

### A.3 Headroom and the choice of a mirrored conveyor

Node voltages at tt, with vcm = 0.9 V and 35 uA in the active pair (17 uA per side):

- load diode (XML1, W/L = 16): Vsg = 1.17 V, so d1 = out = 0.63 V (0.57 V at ss_hot);
- pair (W/L = 20, moderate inversion): Vgs = 0.61 V, source s = 0.29 V;
- tail (XMT, W/L = 8, 35 uA): Vds,sat = sqrt(2 Id / (k'n W/L)) = 0.18 V < 0.29 V: saturated;
- pair drain: 0.63 V >= Vg - Vth = 0.9 - 0.65 = 0.25 V: saturated with 0.38 V to spare.

The load was first sized W/L = 8. The benches then showed out = 0.49 V at ss_hot (1.62 V, 125 C), only 0.28 V
across the output-side pair transistor XM2, whose gds then set R_out (ten times the load's) and moved with the
operating point as the current changed pairs: the gain fell 0.5 dB over the last 0.1 V of Vc (lvga_mono failed,
8 falling steps). Doubling the load's W/L lowers its Vsg by about 70 mV at every corner; the fall is gone
(smallest step +0.005 dB at ss_hot). A longer pair (L = 1) alone did not cure it and halved the bandwidth.

Lee, Song and Nam (section III.2, the current conveyor of their Fig. 6) stack the conveyor's comparator under the
segment pair. Here that would put a third nfet (about
0.25 V with its own Vds,sat plus the swing of its gate) between s = 0.29 V and ground: it does not fit at 1.62 V.
So the conveyor is **mirrored**: a pfet pair (Vc against VR0) with its own tail splits its current into two nfet
diodes (XMD, one in each segment pair), which mirror it x2 into the pairs' tails. The signal path keeps two nfets
under the load, and the comparator sits in the upper part of the supply where its pfet gates want to be.

Conveyor headroom: the tail node of the pfet pair sits at min(Vc, VR0) + Vsg (Vsg = 1.05-1.1 V, weak inversion, W/L
= 64); its tail source (W/L = 12, 20 uA) needs Vsd,sat = 0.24 V, so min(Vc, VR0) <= 1.8 - 0.24 - 1.1 = 0.46 V:
**VR0 = 0.35 V**. Vc above VR0 only turns its own transistor off harder, so Vc may rise to the rail.

### A.4 Steering, transition width and interpolation

In weak inversion the pfet pair splits its current as I_A / I_B = exp((Vc - VR0) / (n Ut)), n = 1.4, Ut = 25.9 mV:
10-90 % of the current moves over 2 n Ut ln 9 = 0.16 V, 99 % is reached at |Vc - VR0| = n Ut ln 99 = 0.17 V. The
benches' extremes are VR0 -+ 0.35 V (Vc = 0 and 0.7 V), twice that, so the idle pair keeps < 0.5 % of the current
(the moderate-inversion tail of the curve, seen as 60 nA of 34 uA at tt), which costs < 0.03 dB of step.

Between the extremes both pairs conduct. In the closed-loop VGA the loop forces fb to the gm-weighted mean of the
taps, gain = (1+R2/R1) (w0 + w1/2) with w_k = gm_k / (gm0 + gm1): monotonic in Vc by construction. In the open-loop
benches of this issue (fb held at vcm) the first stage gives gm0 * 1 + gm1 * 1/2 at the same output resistance. That
is monotonic only if moving current from pair 1 to pair 0 never lowers it: d gm / d I of the full pair must stay
above half of that of the nearly-off pair. The nearly-off pair is in weak inversion, d gm/d I = 1/(n Ut); in the
EKV model d gm/d I = 1/(n Ut sqrt(1 + 4 IC)), so the condition is **IC <= 0.75** at full tail current. With
W/L = 20 and 17 uA per side, IC = 0.3: monotonic with margin (a strong-inversion pair, IC >> 1, would give a bump
in the gain curve near the ends of the transition).

Interpolation for the full VGA (N = 6 or 7): each conveyor stage gives an S-shaped 6.02 dB transition in dB about
its VRk. With the VR spacing equal to the 10-90 % width (0.16 V) consecutive S-curves join into a line with a small
ripple; a spacing much larger than the width leaves a staircase (up to +-3 dB of error), much smaller merges the
transitions and compresses the range. Six stages at 0.16 V need about 1 V of Vc, more than the 0-0.46 V that one
pfet pair type allows: the full VGA will need degenerated (wider) stages or a complementary nfet set for the upper
references, as the "stacked, mirrored" conveyor of Lee, Song and Nam, section III.2, does. That choice belongs to the N = 7 issue; the cells
here keep the tail node as a pin so stages can cascade.

**Limit, lvga_lindev <= 0.75 dB**: the N = 2 transition's departure from the straight line between its 10 % and 90 %
points must stay within half of log_conformance's +-1.5 dB band, the other half left to the tap ratios and the
joining of neighbouring transitions. A logistic transition of 6.02 dB departs from that chord by about 0.3-0.5 dB.

**Limit, lvga_mono = 0 falling steps** in a 10 mV sweep (falls smaller than 0.01 dB are numerical noise).

### A.5 Gain step between the Vc extremes

Nominal: exactly the tap ratio, **6.02 dB**, because the same tail current and the same load serve whichever pair is
on. Errors, worst case over the spec corners:

| cause | size |
|---|---|
| tail current differs between the two states: the pfet tail node moves by 0.35 V (Vc = 0 vs VR0), through the tail's output resistance (L = 2 um) | <= 2 % in I, <= 0.1 dB in gm |
| residual current of the idle pair (section 4) | <= 0.03 dB |
| tap ratio, systematic (identical strips) | 0 |
| output resistance and out DC level, same in both states | < 0.02 dB |

**Limit, lvga_step: 6.02 dB +- 0.3 dB = 5.72 .. 6.32 dB** (twice the worst sum, so the extracted layout and the
skewed corners keep margin). A step of the wrong sign (sense swapped) or of 12 dB (a factor of 2) is far outside.

Mismatch (Monte Carlo) of the step: the two pairs' tail mirrors are separate (XMD/XMT of each pair): sigma(dVth) of
one mirror = 3.36 mV * sqrt(1/4 + 1/8) = 2.1 mV, times gm/Id = 8 /V of the mirror = 1.7 % in current; between two
pairs 2.4 %; gm goes as I^0.6 in moderate inversion: 1.4 % = 0.12 dB; with the ladder's 0.04 dB, **sigma about
0.13 dB**. In the closed loop the gm part disappears (feedback sets the gain), leaving 0.04 dB. **Limit,
lvga_step_sigma <= 0.25 dB**: three sigma (0.75 dB) stay within half of the +-1.5 dB conformance band.

### A.6 Offset

Input-referred offset of the active pair with its load: pair sigma = sqrt(2) * 3.36 mV / sqrt(10 * 0.5) = 2.1 mV;
load mirror sigma = sqrt(2) * 5.86 mV / sqrt(16 * 1) = 2.1 mV, referred to the input by gm_p/gm_n = 200/340 = 0.6:
1.2 mV. **Sigma about 2.4 mV.** What it costs: in the closed-loop VGA (1+R2/R1 about 4, fixed with the core) a 3 sigma
offset gives about 31 mV of DC at the half's output; against the 300 mV amplitude the loop holds at the squarer, the
power error is 10 log10(1 + 2 (31/300)^2) = 0.09 dB. **Limit, lvga_vos sigma <= 4 mV** (about 1.5 x the estimate;
at 4 mV the error is still only 0.2 dB).

### A.7 Bandwidth and current

Bias: Ibias = 10 uA into the pfet diode XMB (W/L = 6); the conveyor tail XMT (W/L = 12) gives 20 uA; each segment
pair's mirror (XMD W/L = 4, XMT W/L = 8) doubles it to 40 uA. **Supply current 10 + 20 + 40 = 70 uA** ideal; the
mirrors' Vds differ (the tail at 0.3 V against its diode at 0.8 V), so expect 10-15 % less. **Limit, lvga_idd
52 .. 88 uA** (-25 % / +25 %): a current outside it means a broken mirror or bias, in either direction. The tile
budget (2 mA) holds four such halves at N = 7 (about 4 x 7/2 x 60 uA) with room for the second stages, squarer and
comparator.

First-stage bandwidth, fb held: one pole at out. The open-loop gain at t0 is gm R_out = 75 (37.5 dB) with
gm = 340 uS, so R_out = 220 kOhm; the first sizing gave 5.5 MHz with 100 fF on out, so the node adds about 30 fF of
its own. With cload = 50 fF (the second stage's input): f_3dB = 1/(2 pi 220 kOhm 80 fF) = **about 9 MHz**.
What the VGA needs: the 1 MHz tone must pass with < 0.25 dB of droop, so a single pole must sit at >= 4 MHz
(10 log10(1 + (1/4)^2) = 0.26 dB); the closed loop only widens the band (GBW / (1+R2/R1) > f_3dB open-loop).
**Limit, lvga_bw >= 5 MHz** with 50 fF, at the worse of the two Vc states.

### A.8 Cross-check

The gain step is measured twice: small-signal AC at 10 kHz (tb_lvga_n2_ac) and the amplitude of a 1 MHz, 1 mV
transient tone at the two Vc extremes (tb_lvga_n2_tran). They must agree within **+-0.2 dB**: the tone sits well
below the pole (0.17 dB droop at 5 MHz, the same in both states), so any larger difference is a bench error, a
factor of 2 (6 dB), a swapped sense (12 dB) or a min taken for a max.

Every other reported figure has a second determination of its own, by another deck or another analysis; the
rows `lvga_*_xcheck` of `spec/spec.tsv` judge them. What each limit must catch, and why it is where it is:

**Supply current, lvga_idd_xcheck: +-0.25 %.** The op-point current of tb_lvga_n2_ac against the mean supply current of
tb_lvga_n2_tran over four whole periods of its 1 MHz tone, for each Vc state separately, and the reported lvga_idd
(the larger state) against the larger of the two means; the figure is the largest of the three differences, signed,
in % of the op value. A 1 mV tone moves the mean current only at second order: the two agree to the six digits the
decks print (< 0.001 %). A factor of 2 is 50-100 %. Taking the minimum for the maximum, or one state for the other,
is only the difference between the states, 0.64 % (pex, ff_cold) to 1.45 % (sch, ss_hot): the tail's finite output
resistance of section 5. A tolerance of +-2 % would hide that, so the limit is +-0.25 %, under half the smallest
state difference and still hundreds of times the agreement of two correct runs.

**Bandwidth, lvga_bw_xcheck: -3 dB +- 0.5 dB.** tb_lvga_n2_tran reads tb_lvga_n2_ac's reported bw_mhz and, in the Vc state
with the smaller bandwidth, puts a 1 mV tone at that frequency and one at 10 kHz (the frequency the AC gain and its
-3 dB level refer to); the figure is 20 log10 of their amplitude ratio plus 3. With the single pole of section 7 a
bandwidth off by a factor of 2 gives -7 dB or -1 dB (10 log10(1 + 2^2), 10 log10(1 + 1/2^2)), 2 to 4 dB outside;
amplitude by half the peak-to-peak at 200 points per period and the tone's distortion leave < 0.01 dB (measured
+0.004 to +0.008 dB). The limit does not tell the two Vc states apart: their bandwidths differ by 1-3 %, 0.1 dB at
the pole; the bench picks the worse state from the per-state figures, so the row checks the reported number there.

**Vc sweep, lvga_sweep_xcheck: <= 0.05 dB.** The first and last points of tb_lvga_n2_sweep (a one-point ac at each Vc)
against tb_lvga_n2_ac's gain_lo_db and gain_hi_db (a decade sweep read at 10 kHz). A sweep run backwards, or both ends
on one state, is off by the whole step, 6 dB. Two correct runs agree to the 1e-4 dB the result files print; 0.05 dB
leaves room for the decade sweep's interpolation where the response is flat to far better than that.

**Monte Carlo offset, lvga_vos_xcheck: <= 0.05 mV.** For every sample and Vc state tb_lvga_n2_mc sweeps Vfb (`dc`) over
+-1.25 mV about the Newton value in 0.5 mV steps, so that value sits mid-interval, the worst place for linear
interpolation, and takes where v(out) crosses its nominal level. Two correct answers differ by that interpolation
(3.2 uV at most over 30 samples) and the Newton residual (< 1 uV at out, /84 at the input); 0.05 mV is 15 times the
first and 2 % of the 2.8 mV sigma, so a pass also bounds the offset's own error far below the 4 mV limit. Errors
the row must catch move a sample by an offset's size: a sign swapped by 2 |vos| (13.9 mV at the largest of 30
samples), a factor of 2 by |vos| (7.0 mV), one state's value for the other's by |vos_hi - vos_lo| (another pair:
about 3 mV); a Newton value off by more than 1.25 mV leaves no crossing in the window and the sample, then the run,
does not measure. The result file carries vos_max_abs_mv, the largest |vos| over samples and states, beside the
sigma: for 60 normal values it is about 2.5 sigma (6.96 mV against 2.8 mV), so a "sigma" that equals it is a max.

### A.9 Hand figures against the benches

What this note predicted, and what the benches measured (view sch unless said; pex = RC-extracted layout; range over
the five spec corners; Monte Carlo at tt, 30 runs, seed 20261216). The datasheet carries the full table. The measured
columns are those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

| figure | hand (this note) | measured sch | measured pex | comment |
|---|---|---|---|---|
| gain step, Vc extremes | 6.02 dB, error <= 0.15 dB | 5.979 .. 6.016 dB | 5.981 .. 6.026 dB | tail-current inequality and residual steering as predicted, < 0.05 dB |
| open-loop gain at t0 (tt) | 37.5 dB | 38.5 dB | 38.4 dB | wider load (section 3) raised R_out |
| out at DC (tt / ss_hot) | 0.63 / 0.57 V | 0.640 / 0.583 V | 0.629 / 0.574 V | pex 10 mV lower: 0.15 mV input-referred, layout IR drop |
| supply current | 70 uA ideal, 10-15 % less | 63.5 .. 65.4 uA | 63.1 .. 65.4 uA | mirrors' Vds differences |
| -3 dB bandwidth, 50 fF | about 9 MHz | 8.0 .. 10.0 MHz | 6.1 .. 8.0 MHz | routing on out adds about 25 fF; fs_lh is the slow corner |
| departure from a line | 0.3-0.5 dB | 0.33 .. 0.42 dB | 0.33 .. 0.42 dB | |
| falling gain steps | 0 (IC = 0.3 < 0.75) | 0 | 0 | after the load change of section 3 |
| offset sigma | 2.4 mV | 2.8 mV | (sch only) | the load's share is larger than the gm ratio estimate |
| step sigma | 0.13 dB | 0.053 dB | (sch only) | estimate took both mirrors' full sigma; their gm/Id is lower |

**Gain-vs-Vc curve, lvga_curve_xcheck: <= 0.05 dB.** tb_lvga_n2_sweep takes the curve a second time from DC operating
points: two `dc` sweeps of Vc over the same points, with vin at vcm + 0.1 mV and vcm - 0.1 mV and fb at vcm as in the
AC loop, gain = -dv(out)/dv(vin) (the tap path inverts; a non-inverting slope makes the dB undefined and the figure
nan). The figure is the largest |dB_dc - dB_ac| over the 71 points, paired by Vc (points that do not pair leave it
unmeasured). The AC curve is read at 10 kHz, three decades under the 9 MHz pole: 10 log10(1 + (0.01/9)^2) = 5e-6 dB.
What is left is the central difference's third-order error (it grows as the square of the step: 0.0053 dB at
+-0.4 mV, 0.0014 dB at +-0.2 mV) and the 6-digit print: 3-6e-4 dB measured at every corner, both views. The errors the
row must catch change points by decibels: an AC sweep run backwards under forward labels 5.98-6.01 dB, Vc stepping
the wrong source (VR0, so the curve stays mostly on tap t1) 4.0-4.8 dB, the AC stimulus on fb instead of the tap
5.9-6.0 dB, a factor of 2 in either gain 6.02 dB. 0.05 dB is 100 times the agreement of two correct curves and under
1 % of those; a one-sided DC difference (vcm and vcm + 0.1 mV), whose second order does not cancel, lands at
0.05-0.08 dB, so the limit also holds the DC method to the central form.

**Transition linearity, lvga_lindev_xcheck: +-0.05 dB.** The DC curve goes through the same procedures as the AC one
(bench::curve_figures); the figure is lindev_dc - lindev_ac. lindev is a point of the curve against a chord through
two interpolated points of it, so a curve error e moves it by about 2e at most: two correct curves give
|difference| <= 1.5e-4 dB. The limit matches the curve row and is 7 % of lindev's own 0.75 dB, so a pass bounds the
reported lindev's error far inside its limit. The row is blind, by construction, to what keeps the shape: a factor of
2 (a constant 6 dB) and a sweep run backwards (the 10 %-90 % chord is symmetric under reversal); the curve and mono
rows catch those. It sees a curve of another shape: the AC stimulus on fb gives 0.39-0.41 dB, Vc stepping VR0
0.05-0.14 dB.

**Monotonicity, lvga_mono_xcheck: 0 .. 0.** n_falling of the DC curve minus that of the AC curve, same procedure. A
step counts as falling below -0.01 dB; the smallest step of any curve is +0.0011 dB (ff_cold), 0.011 dB from the
threshold, and the two determinations of a step agree to 1e-4 dB, so the counts of two correct curves are equal and
any difference is an error. A sweep run backwards gives -60 to -68, Vc stepping VR0 -32 to -48, the stimulus on fb
-10 to -12.

**Monte Carlo step, lvga_step_mc_xcheck: <= 0.02 dB.** Per sample and Vc state, tb_lvga_n2_mc also takes the gain from a
two-point `dc` sweep of vin over vcm -+ 0.1 mV with fb at vcm + vos_X, the op point at which the AC gain of that state
is read; the figure is the largest |step_dc - step_ac| over the samples. Two correct answers agree to 4e-4 dB (30 and
200 samples): the central difference and the print, as for the curve. The errors to catch are decibels: the states
swapped 12.2 dB, a factor of 2 in the step 6.1 dB, the AC gains taken with fb at vcm (the open step) 7.6 dB at the
worst of 30 samples. 0.02 dB is 50 times the agreement and under 40 % of the 0.053 dB step sigma, so a per-sample
error that could move the reported sigma visibly does not pass.

**Monte Carlo step sigma, lvga_step_sigma_xcheck: +-0.002 dB.** The sample sigma of the DC steps, computed by another
formula (pairwise differences, sum over i < j of (x_i - x_j)^2 / (n (n - 1)), not bench::mean_sigma), minus the
reported step_sigma_db. |sigma_dc - sigma_ac| is at most the largest per-sample difference (4e-4 dB); measured 3e-6 dB
at 30 samples. What a wrong sigma gives at 30 samples: the largest deviation from the mean 0.131 dB (-0.077), the
mean 6.003 dB, the open step's sigma 3.09 dB, the sigma of gain_hi alone 0.021 dB (-0.032), of gain_lo alone
0.049 dB (+0.0039, the closest wrong quantity, so the limit sits at half of it, still 5 times the bound for two
correct answers). Not caught, and harmless: the population sigma (divided by n, not n - 1), 0.9e-3 dB or 1.7 % low.
