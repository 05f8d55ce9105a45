# Hand analysis: lvga, the log-VGA input stage (N = 2 form)

A designer's note written before the benches. Every derived row of `spec/spec.tsv` takes its limit from here; the
benches then check the numbers. Device figures are read from the kit's models (tt, 27 C) unless said otherwise;
cells, pins and sizes are in `docs/architecture.md`.

## 1. Devices at 1.8 V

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

## 2. The ladder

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

## 3. Headroom and the choice of a mirrored conveyor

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

Reference 000 stacks the conveyor's comparator under the segment pair. Here that would put a third nfet (about
0.25 V with its own Vds,sat plus the swing of its gate) between s = 0.29 V and ground: it does not fit at 1.62 V.
So the conveyor is **mirrored**: a pfet pair (Vc against VR0) with its own tail splits its current into two nfet
diodes (XMD, one in each segment pair), which mirror it x2 into the pairs' tails. The signal path keeps two nfets
under the load, and the comparator sits in the upper part of the supply where its pfet gates want to be.

Conveyor headroom: the tail node of the pfet pair sits at min(Vc, VR0) + Vsg (Vsg = 1.05-1.1 V, weak inversion, W/L
= 64); its tail source (W/L = 12, 20 uA) needs Vsd,sat = 0.24 V, so min(Vc, VR0) <= 1.8 - 0.24 - 1.1 = 0.46 V:
**VR0 = 0.35 V**. Vc above VR0 only turns its own transistor off harder, so Vc may rise to the rail.

## 4. Steering, transition width and interpolation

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
references, as reference 000's "stacked, mirrored" conveyor does. That choice belongs to the N = 7 issue; the cells
here keep the tail node as a pin so stages can cascade.

**Limit, lvga_lindev <= 0.75 dB**: the N = 2 transition's departure from the straight line between its 10 % and 90 %
points must stay within half of the brief's +-1.5 dB conformance band, the other half left to the tap ratios and the
joining of neighbouring transitions. A logistic transition of 6.02 dB departs from that chord by about 0.3-0.5 dB.

**Limit, lvga_mono = 0 falling steps** in a 10 mV sweep (falls smaller than 0.01 dB are numerical noise).

## 5. Gain step between the Vc extremes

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

## 6. Offset

Input-referred offset of the active pair with its load: pair sigma = sqrt(2) * 3.36 mV / sqrt(10 * 0.5) = 2.1 mV;
load mirror sigma = sqrt(2) * 5.86 mV / sqrt(16 * 1) = 2.1 mV, referred to the input by gm_p/gm_n = 200/340 = 0.6:
1.2 mV. **Sigma about 2.4 mV.** What it costs: in the closed-loop VGA (1+R2/R1 about 4, fixed with the core) a 3 sigma
offset gives about 31 mV of DC at the half's output; against the 300 mV amplitude the loop holds at the squarer, the
power error is 10 log10(1 + 2 (31/300)^2) = 0.09 dB. **Limit, lvga_vos sigma <= 4 mV** (about 1.5 x the estimate;
at 4 mV the error is still only 0.2 dB).

## 7. Bandwidth and current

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

## 8. Cross-check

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

## 9. Hand figures against the benches

What this note predicted, and what the benches measured (view sch unless said; pex = RC-extracted layout; range over
the five spec corners; Monte Carlo at tt, 30 runs, seed 20261216). The datasheet carries the full table.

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
