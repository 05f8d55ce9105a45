# detector: the closed loop at transistor level

Issue 8: bias + vga + squarer_quad + loop, at transistor level with no ideal element inside (the benches bring the
stimulus: the tone, the enable step, a probe current). Its schematic (`cells/detector/detector_sch.tcl`) is the
hand-sized reference for the layout of the next issue; until that layout exists its rows' extracted view is "not
built yet" (`cells::view_pending`): nothing runs for it, `make verdicts` judges the schematic view, and every row that
lists pex stays on the unmet list. The binding rows are measured here for the first time. The measured figures in
this note (the detector's benches on its schematic, the blocks' benches it quotes) are those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

## Connections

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

## Benches

| bench | what | figures | second method (cross-check rows) |
|---|---|---|---|
| tb_detector_sweep | stepped quadrature tone from det_lvl_min to det_lvl_max in 2 dB steps (6 dB in CI's short form), each level held 5 us (the first 8 us, from enable); Vc, vsq and the current over the last 1 us of each level | log_range, log_range_x (+-1.5 dB, flow/loglaw.tcl's method on level against Vc, band crossings interpolated), log_conformance (largest error over the central 30 dB), slope_var, det_slope, det_intercept (level at Vc = 0.36 V against det_lvl_nom) | det_sweep_xcheck: Vc at the enable bench's levels, from enable instead of stepped; det_idd_xcheck: the current likewise |
| tb_detector_enable | from the disabled state, enable at 1 us, three levels (det_lvl_lo, _mid, _hi: both ends and the middle of the range), 16 us each | settle_en, settle_en_x (last time Vc is outside +-1 dB x 14.28 mV of its final value), ripple (p-p of Vc over the last 2 us), idd_on | det_ripple_xcheck: the ripple from the Vc spectrum; det_settle_xcheck: the settling read on vsq |
| tb_detector_off | en low, an operating point | idd_off (tt), det_idd_off_hot (ss_hot) | det_idd_off_xcheck: a one-point dc sweep |
| tb_detector_probe | a 0.5 uA sinusoid into Vc at six frequencies while the tone runs (det_lvl_mid); lines of Vc and vsq over a 5 us window | det_fc, det_pm from L = -i_ota / (i_inj + i_ota), i_ota = -gm vsq (gm of tb_loop_ac) | det_fc_xcheck, det_pm_xcheck: L from the node's own impedance (the loop filter of tb_loop_ac and the node capacitance read at 5.2 MHz) |
| tb_detector_mc | 30 samples (seed 20261216) with mismatch of every device; per sample the three levels (8 us, then 6 us each) | det_ripple_mc (largest p-p), det_intercept_sigma, det_conformance_mc (the middle level against the line through the ends) | det_mc_xcheck: the pairwise sigma |

## Planted faults (`cells/detector/signoff.tcl`)

| fault | what | must fail |
|---|---|---|
| iq_short | the squarer's Q inputs on the I channel's outputs: I^2 + I^2 has a 2f line as large as its mean | ripple |
| loop_cap_open | the six loop caps on a node of their own: no integrator | settle_en, ripple |
| gm_swap | the transconductor's inputs swapped: the loop runs the wrong way | settle_en |

## What the schematic gives (every row, its limit and verdict in docs/datasheet.md)

From the run named at the top of this note (the detector's schematic view; its extracted view is not built yet):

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
