# iprssi_tile datasheet

Closed-loop RSSI power detector tile (SKY130) after the wide range power detector of Lee, Song and Nam, "A Fast RSSI
using Novel Logarithmic Gain Amplifiers" (2009), section III.1. Signed off so far: the log-VGA input stage `lvga`
at N = 2, the bias block (reference current, conveyor references, Vref trim DAC, vcm, start-up, enable;
docs/bias.md), the trim register (digital, sky130_fd_sc_hd), the log VGA at N = 8 (docs/vga.md), the quadrature
squarer (docs/squarer.md) and the loop filter (docs/loop.md). The detector (bias + VGA + squarer + loop,
docs/detector.md) is laid out whole and measured on its schematic and on its extracted layout (the reduced
extraction, held against the full one by det_reduce_*_xcheck): the spec's binding rows have both figures at every
spec corner below, beside their limits. The analog test mux with its pad buffer (docs/mux.md) is laid out and
measured on both views; the detector is also simulated with it on Vc, Vref and vsq (det_mux_shift). The tile (the
pads, the tile top) is not built yet.

Written by `make datasheet` (flow/datasheet.tcl) from spec/spec.tsv and the result files under build/results/; do not edit by hand. The method cross-checks (spec rows of kind xcheck) are gates too; their report is docs/xcheck.md.

Run: `make` (full form: every spec corner of both views), sources at commits 961ce09bbd (637 results), 4e2f145f6c (36 results), 4eb3dfbf2d (3 results), corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, levels tb_detector_sweep pex: 26 levels of 2 dB; tb_detector_sweep sch: 26 levels of 2 dB, Monte Carlo seed 20261216 (30 runs), seeds 20261216, 7031, 9157 (200 runs each).

Unmet rows: 9; not built yet: 19 (the list with reasons: `make unmet`).

## Figures

Values over the row's corners as min / typ (tt) / max, in the row's unit. sch: xschem netlist; pex: RC-extracted layout; n/a: the row is not judged on that view. Limit: the row's one limit (spec/spec.tsv; a limit never changes once set). Margin: worst distance to the limit over every measured view and corner (negative: outside). A miss listed in spec/misses.tsv is a known one (its reason there); any other fails make verdicts. Stretch rows are goals, not gates. 'not built yet': nothing runs the row's bench on that view yet, by its entry in spec/unbuilt.tsv (the block has no layout, or its benches on the extracted view are not built); the row stays unmet until they run.

| id | kind | figure | unit | limit | sch min / typ / max | pex min / typ / max | margin | status |
|---|---|---|---|---|---|---|---|---|
| log_range | binding | log range within the conformance band, 1 MHz quadrature tone | dB | >= 30 | 35.29 / 36.09 / 37.27 | 35.66 / 35.71 / 36.61 | 5.29 dB | pass (10 of 10) |
| log_conformance | binding | log conformance error: largest departure of the input level from the law's best line over a fixed window of input level, det_conf_width centred on the nominal intercept det_lvl_nom | dB | <= 1.5 | 0.4524 / 0.5553 / 0.6672 | 0.4724 / 0.6065 / 0.6719 | 0.828 dB | pass (10 of 10) |
| settle_en | binding | settling, enable to +-1 dB of final value | us | <= 10 | 2.77 / 3.365 / 4.01 | 2.845 / 3.47 / 4.195 | 5.8 us | pass (10 of 10) |
| ripple | binding | ripple on Vc, 1 MHz quadrature tone | mV | <= 30 | 0.3232 / 0.3232 / 0.7646 | 0.7153 / 0.8172 / 1.075 | 28.9 mV | pass (10 of 10) |
| idd_on | binding | supply current, enabled, from 1.8 V | mA | <= 2 | 0.3868 / 0.4594 / 0.5596 | 0.3975 / 0.4563 / 0.5377 | 1.44 mA | pass (10 of 10) |
| idd_off | binding | supply current, disabled (tt, 27 C) | uA | <= 1 | 0.003161 / 0.003161 / 0.003161 | 0.00386 / 0.00386 / 0.00386 | 0.996 uA | pass (2 of 2) |
| slope_var | binding | log slope variation across corners | % | <= 10 | 2.673 / 3.186 / 4.59 | 2.887 / 3.475 / 3.783 | 5.41 % | pass (10 of 10) |
| log_range_x | stretch | log range within the conformance band (stretch) | dB | >= 36 | 35.29 / 36.09 / 37.27 | 35.66 / 35.71 / 36.61 | -0.713 dB | not met |
| settle_en_x | stretch | settling, enable to +-1 dB (stretch) | us | <= 2 | 2.77 / 3.365 / 4.01 | 2.845 / 3.47 / 4.195 | -2.2 us | not met |
| area_x | stretch | tile area (stretch) | mm2 | <= 0.04 | n/a | - | - | not measured |
| lvga_step | derived | gain step between Vc extremes (t0 over t1), nominal 6.02 dB | dB | 5.72 .. 6.32 | 5.979 / 6.001 / 6.016 | 5.981 / 6.007 / 6.026 | 0.259 dB | pass (10 of 10) |
| lvga_mono | derived | gain steps that fall as Vc rises (fine Vc sweep) | count | <= 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (10 of 10) |
| lvga_lindev | derived | departure of the dB-vs-Vc curve from a straight line across the transition | dB | <= 0.75 | 0.329 / 0.393 / 0.4156 | 0.3322 / 0.398 / 0.4233 | 0.327 dB | pass (10 of 10) |
| lvga_idd | derived | supply current from vdd, Ibias included | uA | 52 .. 88 | 63.53 / 64.69 / 65.39 | 63.08 / 64.46 / 65.37 | 11.1 uA | pass (10 of 10) |
| lvga_bw | derived | -3 dB bandwidth at out, worse of the two Vc extremes | MHz | >= 5 | 7.99 / 8.875 / 10.04 | 6.074 / 6.874 / 7.96 | 1.07 MHz | pass (10 of 10) |
| lvga_vos | derived | input-referred offset, Monte Carlo sigma (mismatch) | mV | <= 4 | 2.8 / 2.8 / 2.8 | n/a | 1.2 mV | pass (1 of 1) |
| lvga_step_sigma | derived | gain step, Monte Carlo sigma (mismatch) | dB | <= 0.25 | 0.05323 / 0.05323 / 0.05323 | n/a | 0.197 dB | pass (1 of 1) |
| bias_iref | derived | reference current V_x / R_x (the bias of every block) | uA | 1.5 .. 2.5 | 1.622 / 1.933 / 2.306 | 1.611 / 1.911 / 2.268 | 0.111 uA | pass (10 of 10) |
| bias_vr_step | derived | conveyor reference spacing VR(k+1) - VR(k), mean over the string (sets the slope) | mV | 75.2 .. 84.8 | 79.45 / 79.77 / 80.27 | 79.22 / 79.63 / 80.24 | 4.02 mV | pass (10 of 10) |
| bias_vr0 | derived | lowest conveyor reference VR0 | V | 0.11 .. 0.13 | 0.1192 / 0.1197 / 0.1204 | 0.119 / 0.1196 / 0.1205 | 0.00902 V | pass (10 of 10) |
| bias_vmid | derived | mid-scale voltage for the pre-charge of the loop capacitor | V | 0.34 .. 0.38 | 0.3578 / 0.3599 / 0.3627 | 0.3576 / 0.3604 / 0.3639 | 0.0161 V | pass (10 of 10) |
| bias_vcm | derived | input and ladder common mode vcm | V | 0.87 .. 0.93 | 0.8969 / 0.9003 / 0.9059 | 0.8945 / 0.8989 / 0.9058 | 0.0241 V | pass (10 of 10) |
| bias_trim_range | derived | Vref trim range, codes 0 to 15, as intercept | dB | >= 5 | 5.987 / 6 / 6.009 | 5.983 / 5.998 / 6.011 | 0.983 dB | pass (10 of 10) |
| bias_trim_step | derived | Vref trim step as intercept, every code | dB | 0.25 .. 0.55 | 0.3966 / 0.3997 / 0.4022 | 0.3974 / 0.4054 / 0.4092 | 0.141 dB | pass (10 of 10) |
| bias_trim_mono | derived | Vref trim steps of the wrong sense | count | <= 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (10 of 10) |
| bias_trim_mid | derived | Vref at the reset code 8 against its nominal, as intercept | dB | -0.2 .. 0.2 | -0.02701 / -0.001108 / 0.03297 | -0.02111 / 0.01286 / 0.05528 | 0.145 dB | pass (10 of 10) |
| bias_start | derived | start-up, enable to every reference within 1 % of final | us | <= 0.5 | 0.4511 / 0.5034 / 0.5701 | 0.6029 / 0.6704 / 0.8097 | -0.31 us | fail (unmet): 9 of 10 listed misses (spec/misses.tsv) |
| bias_start_ramp | derived | start-up with vdd ramping from 0 V in 10 us, from vdd at 90 % | us | <= 1 | -1.377 / -0.8965 / -0.3097 | -1.625 / -0.87 / -0.2372 | 1.24 us | pass (10 of 10) |
| bias_vdd_sens | derived | VR spacing change for vdd -10 % .. +10 % | % | <= 1 | 0.3749 / 0.5921 / 0.6584 | 0.3833 / 0.593 / 0.6576 | 0.342 % | pass (10 of 10) |
| bias_idd | derived | supply current, enabled | uA | <= 60 | 43.57 / 48.71 / 56.24 | 43.89 / 48.21 / 54.67 | 3.76 uA | pass (10 of 10) |
| bias_idd_off | derived | supply current, disabled | nA | <= 100 | 0.3672 / 0.3672 / 0.3672 | 0.3995 / 0.3995 / 0.3995 | 99.6 nA | pass (2 of 2) |
| bias_vr_step_sigma | derived | VR spacing, Monte Carlo sigma | % | <= 1 | 0.675 / 0.675 / 0.675 | n/a | 0.325 % | pass (1 of 1) |
| bias_vref_sigma | derived | Vref at the mid code, Monte Carlo sigma, as intercept | dB | <= 0.2 | 0.03346 / 0.03346 / 0.03346 | n/a | 0.167 dB | pass (1 of 1) |
| bias_trim_step_sigma | derived | trim step, Monte Carlo sigma | dB | <= 0.05 | 0.008618 / 0.008618 / 0.008618 | n/a | 0.0414 dB | pass (1 of 1) |
| vga_range | derived | gain range of the 1 MHz law within +-1 dB of its best straight line (method of docs/hand-analysis.md section 2; the VGA's share of the band; the +-1.5 dB range is printed beside it) | dB | >= 33 | 33.04 / 33.55 / 35.28 | 32.65 / 33.3 / 34.92 | -0.35 dB | fail (unmet): 1 of 10 listed misses (spec/misses.tsv) |
| vga_conformance | derived | largest departure of the 1 MHz law from the best line of the +-1 dB range over the central 30 dB of that range | dB | <= 0.75 | 0.3061 / 0.3061 / 0.3691 | 0.3295 / 0.348 / 0.3943 | 0.356 dB | pass (10 of 10) |
| vga_slope | derived | slope of the best line of the 1 MHz law over its +-1.5 dB range (the note's fit), Vc per dB of gain, references from bias | mV/dB | 13 .. 15.6 | 14.22 / 14.24 / 14.26 | 13.93 / 13.99 / 14.1 | 0.927 mV/dB | pass (10 of 10) |
| vga_slope_var | derived | slope variation across corners, references of bias included: \|slope / vga_slope_nom - 1\| at each corner, vga_slope_nom the note's 14.28 mV/dB at tt (a result cannot read another corner's) | % | <= 7 | 0.1656 / 0.2928 / 0.434 | 1.285 / 2.036 / 2.471 | 4.53 % | pass (10 of 10) |
| vga_mono | derived | gain steps that fall as Vc rises (fine Vc sweep) | count | <= 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (10 of 10) |
| vga_gain_max | derived | gain at the full tap, 1 + R2/R1: the low-frequency law at the top of the Vc sweep (vga_vc_max) | dB | 23.6 .. 24.6 | 23.8 / 23.93 / 23.96 | 23.77 / 23.88 / 23.9 | 0.168 dB | pass (10 of 10) |
| vga_bw | derived | closed-loop -3 dB bandwidth of a half, worst Vc | MHz | >= 4 | 6.484 / 9.092 / 12.71 | 6.616 / 9.4 / 13.19 | 2.48 MHz | pass (10 of 10) |
| vga_droop_var | derived | change of the 1 MHz gain against the low-frequency law over Vc: max - min over the Vc sweep of (gain at f_lo - gain at f_tone) | dB | <= 0.1 | 0.01401 / 0.03026 / 0.06002 | 0.01072 / 0.02445 / 0.05343 | 0.04 dB | pass (10 of 10) |
| vga_thd | derived | distortion at the squarer level (a_sq / 2 per half), 1 MHz, of the channels' differential outputs (what the squarer takes), worst Vc | % | <= 1 | 0.05822 / 0.4352 / 0.7718 | 0.08116 / 0.4343 / 0.8296 | 0.17 % | pass (10 of 10) |
| vga_pm | derived | phase margin of a closed half (loop-break probe), lowest and highest gain | deg | >= 60 | 68.32 / 70.65 / 72.89 | 62.92 / 66.5 / 68.96 | 2.92 deg | pass (10 of 10) |
| vga_iq_gain_sigma | derived | I/Q gain match at 1 MHz, Monte Carlo sigma | dB | <= 0.2 | 0.1264 / 0.1264 / 0.1264 | n/a | 0.0736 dB | pass (1 of 1) |
| vga_iq_phase_sigma | derived | I/Q phase match at 1 MHz, Monte Carlo sigma | deg | <= 0.5 | 0.08562 / 0.08562 / 0.08562 | n/a | 0.414 deg | pass (1 of 1) |
| vga_vos_out_sigma | derived | output offset of a half, Monte Carlo sigma | mV | <= 60 | 40.1 / 40.1 / 40.1 | n/a | 19.9 mV | pass (1 of 1) |
| vga_window | derived | conveyor headroom: window top minus the top reference; window top: the level of vr6 (Vc far above it) at which the top stage's tail current, read as the supply current above its value with that pair off, has fallen 1 % (its tail pfet leaving saturation) | mV | >= 50 | 63.16 / 89.01 / 126.3 | 55.1 / 83.79 / 123.6 | 5.1 mV | pass (10 of 10) |
| vga_idd | derived | supply current from vdd (ib and nb2 sourced apart), enabled, largest over the Vc sweep | uA | <= 500 | 343 / 360.6 / 378.7 | 340.1 / 352.9 / 365.6 | 121 uA | pass (10 of 10) |
| vga_idd_off | derived | supply current, disabled (ib = nb2 = 0) | nA | <= 200 | 1.615 / 1.615 / 1.615 | 2.388 / 2.388 / 2.388 | 198 nA | pass (2 of 2) |
| sq_intercept | derived | intercept moved by the squarer's constant and load over corners | dB | <= 2.5 | 0.1491 / 0.1491 / 1.497 | 0.3229 / 0.7509 / 2.083 | 0.417 dB | pass (10 of 10) |
| sq_exponent | derived | law exponent d ln(v_sq) / d ln(A) at the set point | 1 | 1.6 .. 2.2 | 1.719 / 1.964 / 2.043 | 1.752 / 2.006 / 2.087 | 0.113 1 | pass (10 of 10) |
| sq_ripple | derived | relative output ripple with an ideal quadrature tone at the set point | % | <= 0.5 | 0.1285 / 0.2135 / 0.214 | 0.1237 / 0.2162 / 0.2162 | 0.284 % | pass (10 of 10) |
| sq_ripple_mc | derived | relative output ripple at f, Monte Carlo 3 sigma | % | <= 8 | 5.838 / 5.838 / 5.838 | n/a | 2.16 % | pass (1 of 1) |
| sq_bw | derived | output pole | MHz | >= 10 | 11.56 / 13.43 / 15.27 | 8.57 / 10.99 / 13.14 | -1.43 MHz | fail (unmet): 1 of 10 listed misses (spec/misses.tsv) |
| sq_idd | derived | supply current, enabled | uA | <= 80 | 50.28 / 51.08 / 51.65 | 50.02 / 50.96 / 51.57 | 28.4 uA | pass (10 of 10) |
| loop_gm | derived | transconductance of the loop transconductor | uS | 12.7 .. 23.5 | 11.99 / 14.3 / 16.98 | 11.99 / 14.28 / 16.93 | -0.708 uS | fail (unmet): 2 of 10 listed misses (spec/misses.tsv) |
| loop_slew | derived | slew rate of Vc on the loop capacitor | V/us | >= 0.5 | 0.591 / 0.7321 / 0.8301 | 0.5978 / 0.7079 / 0.7866 | 0.091 V/us | pass (10 of 10) |
| loop_vc_min | derived | lowest Vc the transconductor reaches | V | <= 0.05 | 1.194e-05 / 1.791e-05 / 5.681e-05 | 6.563e-05 / 7.117e-05 / 0.0001098 | 0.0499 V | pass (10 of 10) |
| loop_vc_max | derived | Vc clamp, highest Vc | V | 0.75 .. 0.95 | 0.8025 / 0.834 / 0.8548 | 0.8036 / 0.8339 / 0.8535 | 0.0525 V | pass (10 of 10) |
| loop_cap | derived | loop capacitor | pF | 8.5 .. 11.5 | 8.608 / 9.733 / 10.92 | 9.065 / 10.19 / 11.38 | 0.108 pF | pass (10 of 10) |
| loop_fc | derived | loop crossover (behavioural squarer and VGA), probe | MHz | 0.5 .. 2 | 0.6118 / 0.6886 / 0.7792 | 0.6015 / 0.6712 / 0.7533 | 0.101 MHz | pass (10 of 10) |
| loop_pm | derived | loop phase margin, probe | deg | >= 50 | 79.53 / 86.98 / 94.17 | 74.65 / 81.64 / 88.31 | 24.7 deg | pass (10 of 10) |
| loop_precharge | derived | abs(Vc - Vmid) at the end of the pre-charge | mV | <= 10 | 2.321 / 3.294 / 5.759 | 2.588 / 3.581 / 5.887 | 4.11 mV | pass (10 of 10) |
| loop_idd | derived | supply current, enabled | uA | <= 20 | 14.07 / 14.27 / 14.47 | 14.23 / 14.26 / 14.34 | 5.53 uA | pass (10 of 10) |
| loop_idd_off | derived | supply current, disabled | nA | <= 50 | 0.3684 / 0.3684 / 0.3684 | 0.389 / 0.389 / 0.389 | 49.6 nA | pass (2 of 2) |
| trim_readback | derived | trim codes (16) and msel values (4) not read back right on the DAC and mux inputs after a serial load; gate-level functional simulation (sch: synthesized netlist, pex: routed netlist; the same at every corner, timing is trim_setup_slack and trim_hold_slack) | count | <= 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (6 of 6) |
| trim_reset | derived | code after reset as 16 msel + trim (8: trim 8 with msel 0); gate-level functional simulation (sch: synthesized netlist, pex: routed netlist; the same at every corner) | code | 8 .. 8 | 8 / 8 / 8 | 8 / 8 / 8 | 0 code | pass (6 of 6) |
| trim_setup_slack | derived | setup slack of the trim register (worst of setup and recovery; clock, delays, derates and the corner's Liberty and RC from spec/timing.tsv; timed at the Liberty's temperature and supply) | ns | >= 0 | 38.44 / 39 / 39.14 | 38.41 / 38.99 / 39.13 | 38.4 ns | pass (6 of 6) |
| trim_hold_slack | derived | hold slack of the trim register (worst of hold and removal; as trim_setup_slack) | ns | >= 0 | 0.1524 / 0.294 / 0.7043 | 0.1571 / 0.3021 / 0.7242 | 0.152 ns | pass (6 of 6) |
| trim_idd_off | derived | leakage of the trim register from vdd at rest after reset, ngspice on the kit cells' transistors (sch: synthesized netlist, pex: routed netlist with its taps and decaps) | nA | <= 50 | 0.4573 / 0.4573 / 0.4573 | 0.4577 / 0.4577 / 0.4577 | 49.5 nA | pass (2 of 2) |
| mux_ron | derived | on-resistance of a mux switch, 0 .. 1 V | kOhm | <= 5 | 0.9989 / 3.153 / 3.967 | 1.072 / 3.209 / 4.039 | 0.961 kOhm | pass (10 of 10) |
| mux_offset | derived | offset of the pad buffer | mV | <= 5 | 0.345 / 0.37 / 1.262 | 0.446 / 0.446 / 1.249 | 3.74 mV | pass (10 of 10) |
| mux_settle | derived | pad buffer settling to 1 mV into 20 pF | us | <= 10 | 2.275 / 3.155 / 3.96 | 2.325 / 3.235 / 4.065 | 5.93 us | pass (10 of 10) |
| mux_idd | derived | supply current, enabled | uA | <= 30 | 16.46 / 19.88 / 26.24 | 16.39 / 19.81 / 26.17 | 3.76 uA | pass (10 of 10) |
| mux_idd_off | derived | supply current, disabled (the tile's idd_off shares 1 uA among the blocks) | nA | <= 50 | 1.288 / 1.288 / 1.288 | 1.316 / 1.316 / 1.316 | 48.7 nA | pass (2 of 2) |
| mux_route | derived | msel settings (of 4) whose output is not the selected input, or vss when parked, within mux_route_tol | count | <= 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (10 of 10) |
| mux_offset_sigma | derived | offset of the pad buffer, Monte Carlo sigma (mismatch): three sigma within mux_offset less the systematic offset | mV | <= 1.6 | 1.457 / 1.457 / 1.457 | n/a | 0.143 mV | pass (1 of 1) |
| det_fc | derived | loop crossover, probe at Vc while the tone runs | MHz | 0.5 .. 2 | 0.4451 / 0.6107 / 0.7222 | 0.4216 / 0.591 / 0.6926 | -0.0784 MHz | fail (unmet): 2 of 10 listed misses (spec/misses.tsv) |
| det_pm | derived | loop phase margin, probe | deg | >= 45 | 57.79 / 63.36 / 69.85 | 48.23 / 53.58 / 61.22 | 3.23 deg | pass (10 of 10) |
| det_intercept | derived | input level at Vc = Vmid against nominal, trim at the mid code | dB | -3 .. 3 | -0.5256 / 0.03586 / 0.8299 | 0.07293 / 0.5597 / 1.295 | 1.7 dB | pass (10 of 10) |
| det_slope | derived | slope magnitude of Vc against input level | mV/dB | 12.9 .. 15.7 | 13.62 / 13.82 / 13.9 | 13.74 / 13.78 / 13.87 | 0.724 mV/dB | pass (10 of 10) |
| det_ripple_mc | derived | ripple on Vc, largest of the Monte Carlo runs | mV | <= 30 | 20.35 / 20.35 / 20.35 | n/a | 9.65 mV | pass (1 of 1) |
| det_intercept_sigma | derived | intercept (input level at Vc = Vmid), Monte Carlo sigma over comparator offset and squarer mismatch | dB | <= 0.5 | 0.8202 / 0.8202 / 0.8202 | n/a | -0.32 dB | fail (unmet): 1 of 1 listed misses (spec/misses.tsv) |
| det_conformance_mc | derived | largest departure of the middle level from the line through both ends of the range, over the Monte Carlo runs | dB | <= 1.5 | 1.282 / 1.282 / 1.282 | n/a | 0.218 dB | pass (1 of 1) |
| det_idd_off_hot | derived | supply current, disabled, at the hot corner (idd_off binds tt at 27 C; the note expects 42 nA here) | uA | <= 1 | 0.07837 / - / 0.07837 | 0.125 / - / 0.125 | 0.875 uA | pass (2 of 2) |
| det_mux_shift | derived | the detector with the mux on its observed nodes, selecting Vc, Vref and vsq in turn: the largest change of the loop's crossover (det_fc) and of the binding rows' figures (settling, ripple, supply current, final Vc in dB of input at the nominal slope) against the detector's own without the mux, each as a fraction of a tenth of its row's margin (the reference figure's distance to the row's limit; the conformance's for Vc) | 1 | <= 1 | 0.3554 / 0.5513 / 1.172 | not built yet | -0.172 1 | fail (unmet): 1 of 5 listed misses (spec/misses.tsv); pex not built yet |
| sq_pre_spread | derived | largest difference between two coupled nodes of one level in their distance from their enabled bias point, sq_pre_t_read after the pre-charge switches open, the squarer driven as at the detector's enable (an input offset of the leaves: a line at f on vsq until R_b C_ac takes it away) | mV | <= 4 | 0 / 0 / 0 | 0.00143 / 0.001838 / 0.002 | 4 mV | pass (10 of 10) |

## What the blocks give the binding rows

From spec/feeds.tsv: a block's figure beside the binding row it feeds, min / typ (tt) / max over that row's corners (sch, pex).

| binding | limit | row | figure | what | sch min / typ / max | pex min / typ / max |
|---|---|---|---|---|---|---|
| slope_var | <= 10 % | bias_vr_step | vr_step_mv | the conveyor references' spacing: the slope follows it (spread over the corners = the references' share) | 79.45 / 79.77 / 80.27 | 79.22 / 79.63 / 80.24 |
| idd_on | <= 2 mA | bias_idd | idd_ua | supply current of bias | 43.57 / 48.71 / 56.24 | 43.89 / 48.21 / 54.67 |
| idd_off | <= 1 uA | bias_idd_off | idd_off_na | disabled current of bias | 0.3672 / 0.3672 / 0.3672 | 0.3995 / 0.3995 / 0.3995 |
| idd_off | <= 1 uA | trim_idd_off | idd_off_na | leakage of the trim register | 0.4573 / 0.4573 / 0.4573 | 0.4577 / 0.4577 / 0.4577 |
| log_range | >= 30 dB | vga_range | range_db | the VGA law's range within +-1 dB of its best line (the VGA's share of the band) | 33.04 / 33.55 / 35.28 | 32.65 / 33.3 / 34.92 |
| log_range | >= 30 dB | vga_range | range15_db | the VGA law's range within +-1.5 dB of its best line (log_conformance's band, the law alone) | 35.53 / 36.26 / 37.41 | 34.84 / 35.44 / 36.41 |
| log_conformance | <= 1.5 dB | vga_conformance | conformance_db | the VGA law's largest departure from its line over the central 30 dB | 0.3061 / 0.3061 / 0.3691 | 0.3295 / 0.348 / 0.3943 |
| slope_var | <= 10 % | vga_slope | slope_mv_db | the VGA's slope, Vc per dB, with bias's references at each corner: its spread is the tile's slope spread less the loop's | 14.22 / 14.24 / 14.26 | 13.93 / 13.99 / 14.1 |
| slope_var | <= 10 % | vga_slope_var | slope_var_pct | the VGA's slope against the note's 14.28 mV/dB | 0.1656 / 0.2928 / 0.434 | 1.285 / 2.036 / 2.471 |
| idd_on | <= 2 mA | vga_idd | idd_ua | supply current of the VGA (four halves and the conveyor), largest over Vc | 343 / 360.6 / 378.7 | 340.1 / 352.9 / 365.6 |
| idd_off | <= 1 uA | vga_idd_off | idd_off_na | current of the VGA with bias off | 1.615 / 1.615 / 1.615 | 2.388 / 2.388 / 2.388 |

## Area

The layouts of the blocks the spec rows measure, as `make layout` drew them (build/logs/magic_<cell>.log); a block that places others beside the sum of their areas.

| layout | width (um) | height (um) | area (mm2) | places | sum of their areas (mm2) |
|---|---|---|---|---|---|
| bias | 140.74 | 141.95 | 0.0200 |  |  |
| detector | 720.70 | 221.10 | 0.1593 | bias, vga, squarer_quad, loop | 0.0924 |
| loop | 97.62 | 91.52 | 0.0089 |  |  |
| lvga_n2 | 37.78 | 24.95 | 0.0009 |  |  |
| mux | 89.40 | 128.34 | 0.0115 |  |  |
| squarer_quad | 130.53 | 150.39 | 0.0196 |  |  |
| vga | 284.52 | 154.20 | 0.0439 |  |  |

area_x (stretch, tile): tile area (stretch), limit <= 0.04 mm2; not measured: no tile layout yet (spec/unbuilt.tsv).

## Per corner

Each row with a bench at each spec corner, schematic / extracted, in the row's unit.

| id | unit | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|---|
| log_range | dB | 36.09 / 35.71 | 35.88 / 35.7 | 37.27 / 36.61 | 35.29 / 35.75 | 35.83 / 35.66 |
| log_conformance | dB | 0.5553 / 0.6065 | 0.6672 / 0.6719 | 0.4524 / 0.4724 | 0.524 / 0.6118 | 0.6447 / 0.6071 |
| settle_en | us | 3.365 / 3.47 | 4.01 / 4.195 | 2.77 / 2.845 | 3.295 / 3.77 | 3.325 / 3.465 |
| ripple | mV | 0.3232 / 0.8172 | 0.7646 / 0.7153 | 0.6483 / 1.075 | 0.7162 / 0.7234 | 0.5795 / 1.008 |
| idd_on | mA | 0.4594 / 0.4563 | 0.4113 / 0.4074 | 0.5309 / 0.5293 | 0.3868 / 0.3975 | 0.5596 / 0.5377 |
| idd_off | uA | 0.003161 / 0.00386 | - / - | - / - | - / - | - / - |
| slope_var | % | 3.186 / 3.475 | 3.465 / 3.585 | 2.673 / 3.783 | 4.59 / 2.887 | 3.311 / 3.781 |
| log_range_x | dB | 36.09 / 35.71 | 35.88 / 35.7 | 37.27 / 36.61 | 35.29 / 35.75 | 35.83 / 35.66 |
| settle_en_x | us | 3.365 / 3.47 | 4.01 / 4.195 | 2.77 / 2.845 | 3.295 / 3.77 | 3.325 / 3.465 |
| lvga_step | dB | 6.001 / 6.007 | 5.979 / 5.981 | 6.015 / 6.026 | 6.016 / 6.019 | 5.992 / 6.002 |
| lvga_mono | count | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| lvga_lindev | dB | 0.393 / 0.398 | 0.4142 / 0.4151 | 0.329 / 0.3322 | 0.4156 / 0.4233 | 0.3732 / 0.3755 |
| lvga_idd | uA | 64.69 / 64.46 | 64.52 / 64.11 | 64.59 / 64.61 | 65.39 / 65.37 | 63.53 / 63.08 |
| lvga_bw | MHz | 8.875 / 6.874 | 9.236 / 7.132 | 9.413 / 7.337 | 10.04 / 7.96 | 7.99 / 6.074 |
| lvga_vos | mV | 2.8 / - | - / - | - / - | - / - | - / - |
| lvga_step_sigma | dB | 0.05323 / - | - / - | - / - | - / - | - / - |
| bias_iref | uA | 1.933 / 1.911 | 1.622 / 1.611 | 2.306 / 2.268 | 1.669 / 1.693 | 2.303 / 2.223 |
| bias_vr_step | mV | 79.77 / 79.63 | 79.45 / 79.22 | 80.27 / 80.24 | 79.88 / 80.19 | 79.83 / 79.25 |
| bias_vr0 | V | 0.1197 / 0.1196 | 0.1192 / 0.119 | 0.1204 / 0.1205 | 0.1198 / 0.1204 | 0.1197 / 0.1191 |
| bias_vmid | V | 0.3599 / 0.3604 | 0.3578 / 0.3576 | 0.3627 / 0.3639 | 0.3603 / 0.3626 | 0.3605 / 0.3592 |
| bias_vcm | V | 0.9003 / 0.8989 | 0.8969 / 0.8945 | 0.9059 / 0.9058 | 0.9015 / 0.9052 | 0.9011 / 0.8947 |
| bias_trim_range | dB | 6 / 5.998 | 5.987 / 5.983 | 6.009 / 6.011 | 5.997 / 5.994 | 6.005 / 6.006 |
| bias_trim_step | dB | 0.3997 / 0.4054 | 0.3966 / 0.3974 | 0.4022 / 0.4092 | 0.3991 / 0.4039 | 0.4012 / 0.4081 |
| bias_trim_mono | count | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bias_trim_mid | dB | -0.001108 / 0.01286 | -0.02701 / -0.02111 | 0.03297 / 0.05528 | 0.003364 / 0.03891 | 0.006184 / -0.0006515 |
| bias_start | us | 0.5034 / 0.6704 | 0.5147 / 0.8097 | 0.5631 / 0.6409 | 0.5701 / 0.7368 | 0.4511 / 0.6029 |
| bias_start_ramp | us | -0.8965 / -0.87 | -0.3097 / -0.2372 | -0.8051 / -1.625 | -0.4997 / -0.4486 | -1.377 / -1.384 |
| bias_vdd_sens | % | 0.5921 / 0.593 | 0.3749 / 0.3833 | 0.6584 / 0.6576 | 0.5857 / 0.5814 | 0.5867 / 0.5912 |
| bias_idd | uA | 48.71 / 48.21 | 48.85 / 48.19 | 51.14 / 50.82 | 43.57 / 43.89 | 56.24 / 54.67 |
| bias_idd_off | nA | 0.3672 / 0.3995 | - / - | - / - | - / - | - / - |
| bias_vr_step_sigma | % | 0.675 / - | - / - | - / - | - / - | - / - |
| bias_vref_sigma | dB | 0.03346 / - | - / - | - / - | - / - | - / - |
| bias_trim_step_sigma | dB | 0.008618 / - | - / - | - / - | - / - | - / - |
| vga_range | dB | 33.55 / 33.3 | 33.04 / 32.65 | 35.28 / 34.92 | 33.62 / 33.28 | 33.48 / 33.3 |
| vga_conformance | dB | 0.3061 / 0.348 | 0.3289 / 0.3943 | 0.3691 / 0.3295 | 0.309 / 0.3703 | 0.3081 / 0.3672 |
| vga_slope | mV/dB | 14.24 / 13.99 | 14.22 / 14.1 | 14.24 / 13.93 | 14.24 / 14.06 | 14.26 / 13.94 |
| vga_slope_var | % | 0.2928 / 2.036 | 0.434 / 1.285 | 0.2552 / 2.471 | 0.2868 / 1.539 | 0.1656 / 2.352 |
| vga_mono | count | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| vga_gain_max | dB | 23.93 / 23.88 | 23.8 / 23.77 | 23.96 / 23.9 | 23.93 / 23.87 | 23.93 / 23.87 |
| vga_bw | MHz | 9.092 / 9.4 | 6.484 / 6.616 | 12.71 / 13.19 | 10.07 / 10.61 | 8.233 / 8.325 |
| vga_droop_var | dB | 0.03026 / 0.02445 | 0.06002 / 0.05343 | 0.01401 / 0.01072 | 0.02543 / 0.0188 | 0.03603 / 0.03085 |
| vga_thd | % | 0.4352 / 0.4343 | 0.7718 / 0.8296 | 0.05822 / 0.08116 | 0.6846 / 0.7019 | 0.1903 / 0.1598 |
| vga_pm | deg | 70.65 / 66.5 | 71.37 / 67 | 69.21 / 64.15 | 68.32 / 62.92 | 72.89 / 68.96 |
| vga_iq_gain_sigma | dB | 0.1264 / - | - / - | - / - | - / - | - / - |
| vga_iq_phase_sigma | deg | 0.08562 / - | - / - | - / - | - / - | - / - |
| vga_vos_out_sigma | mV | 40.1 / - | - / - | - / - | - / - | - / - |
| vga_window | mV | 89.01 / 83.79 | 86.35 / 79.74 | 126.3 / 123.6 | 63.16 / 55.1 | 117.5 / 118.1 |
| vga_idd | uA | 360.6 / 352.9 | 373.3 / 364.1 | 361.7 / 356 | 343 / 340.1 | 378.7 / 365.6 |
| vga_idd_off | nA | 1.615 / 2.388 | - / - | - / - | - / - | - / - |
| sq_intercept | dB | 0.1491 / 0.7509 | 1.497 / 2.083 | 0.2929 / 0.3229 | 0.4816 / 1.168 | 0.6965 / 1.201 |
| sq_exponent | 1 | 1.964 / 2.006 | 1.719 / 1.752 | 2.042 / 2.086 | 2.043 / 2.087 | 1.889 / 1.923 |
| sq_ripple | % | 0.2135 / 0.2162 | 0.1287 / 0.1237 | 0.1285 / 0.1377 | 0.144 / 0.1566 | 0.214 / 0.2065 |
| sq_ripple_mc | % | 5.838 / - | - / - | - / - | - / - | - / - |
| sq_bw | MHz | 13.43 / 10.99 | 11.56 / 8.57 | 15.27 / 13.14 | 13.21 / 10.37 | 14.12 / 11.66 |
| sq_idd | uA | 51.08 / 50.96 | 51.65 / 51.32 | 50.28 / 50.49 | 51.23 / 51.57 | 50.56 / 50.02 |
| loop_gm | uS | 14.3 / 14.28 | 11.99 / 11.99 | 16.98 / 16.93 | 13.16 / 13.01 | 15.79 / 15.94 |
| loop_slew | V/us | 0.7321 / 0.7079 | 0.6549 / 0.6319 | 0.788 / 0.7623 | 0.8301 / 0.7866 | 0.591 / 0.5978 |
| loop_vc_min | V | 1.791e-5 / 7.117e-5 | 5.681e-5 / 0.0001098 | 1.194e-5 / 6.563e-5 | 1.996e-5 / 7.056e-5 | 1.582e-5 / 7.058e-5 |
| loop_vc_max | V | 0.834 / 0.8339 | 0.8025 / 0.8036 | 0.8548 / 0.8535 | 0.8306 / 0.8285 | 0.8397 / 0.8413 |
| loop_cap | pF | 9.733 / 10.19 | 10.92 / 11.36 | 8.608 / 9.079 | 8.608 / 9.065 | 10.92 / 11.38 |
| loop_fc | MHz | 0.6886 / 0.6712 | 0.6118 / 0.6015 | 0.7792 / 0.7533 | 0.7369 / 0.6925 | 0.6482 / 0.6528 |
| loop_pm | deg | 86.98 / 81.64 | 94.17 / 88.31 | 79.53 / 74.65 | 87.07 / 80.88 | 85.81 / 81.39 |
| loop_precharge | mV | 3.294 / 3.581 | 5.759 / 5.887 | 2.321 / 2.588 | 2.904 / 3.818 | 4.915 / 3.643 |
| loop_idd | uA | 14.27 / 14.26 | 14.29 / 14.27 | 14.33 / 14.34 | 14.47 / 14.23 | 14.07 / 14.29 |
| loop_idd_off | nA | 0.3684 / 0.389 | - / - | - / - | - / - | - / - |
| trim_readback | count | 0 / 0 | 0 / 0 | 0 / 0 | - / - | - / - |
| trim_reset | code | 8 / 8 | 8 / 8 | 8 / 8 | - / - | - / - |
| trim_setup_slack | ns | 39 / 38.99 | 38.44 / 38.41 | 39.14 / 39.13 | - / - | - / - |
| trim_hold_slack | ns | 0.294 / 0.3021 | 0.7043 / 0.7242 | 0.1524 / 0.1571 | - / - | - / - |
| trim_idd_off | nA | 0.4573 / 0.4577 | - / - | - / - | - / - | - / - |
| mux_ron | kOhm | 3.153 / 3.209 | 3.967 / 4.039 | 0.9989 / 1.072 | 3.889 / 3.944 | 2.606 / 2.663 |
| mux_offset | mV | 0.37 / 0.446 | 1.262 / 1.249 | 0.564 / 0.582 | 0.553 / 0.567 | 0.345 / 0.451 |
| mux_settle | us | 3.155 / 3.235 | 3.96 / 4.065 | 2.275 / 2.325 | 3.4 / 3.49 | 2.84 / 2.905 |
| mux_idd | uA | 19.88 / 19.81 | 16.46 / 16.39 | 26.24 / 26.17 | 16.96 / 16.83 | 23.81 / 23.82 |
| mux_idd_off | nA | 1.288 / 1.316 | - / - | - / - | - / - | - / - |
| mux_route | count | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| mux_offset_sigma | mV | 1.457 / - | - / - | - / - | - / - | - / - |
| det_fc | MHz | 0.6107 / 0.591 | 0.4451 / 0.4216 | 0.7222 / 0.6926 | 0.6181 / 0.5823 | 0.6103 / 0.6076 |
| det_pm | deg | 63.36 / 53.58 | 67.74 / 61.22 | 65.21 / 53.89 | 57.79 / 48.23 | 69.85 / 60.59 |
| det_intercept | dB | 0.03586 / 0.5597 | 0.8299 / 1.295 | -0.5256 / 0.07293 | -0.0254 / 0.6655 | 0.4759 / 0.8891 |
| det_slope | mV/dB | 13.82 / 13.78 | 13.79 / 13.77 | 13.9 / 13.74 | 13.62 / 13.87 | 13.81 / 13.74 |
| det_ripple_mc | mV | 20.35 / - | - / - | - / - | - / - | - / - |
| det_intercept_sigma | dB | 0.8202 / - | - / - | - / - | - / - | - / - |
| det_conformance_mc | dB | 1.282 / - | - / - | - / - | - / - | - / - |
| det_idd_off_hot | uA | - / - | 0.07837 / 0.125 | - / - | - / - | - / - |
| det_mux_shift | 1 | 0.5513 / - | 1.172 / - | 0.3554 / - | 0.6228 / - | 0.5259 / - |
| sq_pre_spread | mV | 0 / 0.001838 | 0 / 0.00143 | 0 / 0.001442 | 0 / 0.002 | 0 / 0.001841 |

## Plots

- tb_bias_dc pex: vref_v vs code, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_bias_dc_pex_curve_vref_v_vs_code](plots/tb_bias_dc_pex_curve_vref_v_vs_code.png)
- tb_bias_dc sch: vref_v vs code, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_bias_dc_sch_curve_vref_v_vs_code](plots/tb_bias_dc_sch_curve_vref_v_vs_code.png)
- tb_bias_mc sch tt: vr_step_mv histogram, n 30, mean 79.72 mV, sigma 0.5381 mV, seed 20261216, runs 30: ![tb_bias_mc_sch_samples_vr_step_mv_tt](plots/tb_bias_mc_sch_samples_vr_step_mv_tt.png)
- tb_bias_mc sch tt: vref_v histogram, n 30, mean 0.1999 V, sigma 0.001548 V, seed 20261216, runs 30: ![tb_bias_mc_sch_samples_vref_v_tt](plots/tb_bias_mc_sch_samples_vref_v_tt.png)
- tb_detector_enable pex: vc_v vs t_us, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_enable_pex_curve_vc_v_vs_t_us](plots/tb_detector_enable_pex_curve_vc_v_vs_t_us.png)
- tb_detector_enable sch: vc_v vs t_us, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_enable_sch_curve_vc_v_vs_t_us](plots/tb_detector_enable_sch_curve_vc_v_vs_t_us.png)
- tb_detector_mc sch tt: intercept_db histogram, n 600, mean -0.5234 dB, sigma 0.7902 dB, seed 20261216, runs 200: ![tb_detector_mc_sch_samples_intercept_db_tt](plots/tb_detector_mc_sch_samples_intercept_db_tt.png)
- tb_detector_mc sch tt: ripple_mv histogram, n 600, mean 10.41 mV, sigma 2.743 mV, seed 20261216, runs 200: ![tb_detector_mc_sch_samples_ripple_mv_tt](plots/tb_detector_mc_sch_samples_ripple_mv_tt.png)
- tb_detector_probe pex: lmag vs f_mhz, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_probe_pex_curve_lmag_vs_f_mhz](plots/tb_detector_probe_pex_curve_lmag_vs_f_mhz.png)
- tb_detector_probe pex: lph_deg vs f_mhz, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_probe_pex_curve_lph_deg_vs_f_mhz](plots/tb_detector_probe_pex_curve_lph_deg_vs_f_mhz.png)
- tb_detector_probe sch: lmag vs f_mhz, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_probe_sch_curve_lmag_vs_f_mhz](plots/tb_detector_probe_sch_curve_lmag_vs_f_mhz.png)
- tb_detector_probe sch: lph_deg vs f_mhz, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_probe_sch_curve_lph_deg_vs_f_mhz](plots/tb_detector_probe_sch_curve_lph_deg_vs_f_mhz.png)
- tb_detector_sweep pex: vc_v vs level_dbv, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_sweep_pex_curve_vc_v_vs_level_dbv](plots/tb_detector_sweep_pex_curve_vc_v_vs_level_dbv.png)
- tb_detector_sweep sch: vc_v vs level_dbv, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_detector_sweep_sch_curve_vc_v_vs_level_dbv](plots/tb_detector_sweep_sch_curve_vc_v_vs_level_dbv.png)
- tb_lvga_n2_mc sch tt: step_db histogram, n 30, mean 6.003 dB, sigma 0.05323 dB, seed 20261216, runs 30: ![tb_lvga_n2_mc_sch_samples_step_db_tt](plots/tb_lvga_n2_mc_sch_samples_step_db_tt.png)
- tb_lvga_n2_mc sch tt: vos_hi_mv histogram, n 30, mean -0.6826 mV, sigma 2.8 mV, seed 20261216, runs 30: ![tb_lvga_n2_mc_sch_samples_vos_hi_mv_tt](plots/tb_lvga_n2_mc_sch_samples_vos_hi_mv_tt.png)
- tb_lvga_n2_mc sch tt: vos_lo_mv histogram, n 30, mean -0.8788 mV, sigma 2.679 mV, seed 20261216, runs 30: ![tb_lvga_n2_mc_sch_samples_vos_lo_mv_tt](plots/tb_lvga_n2_mc_sch_samples_vos_lo_mv_tt.png)
- tb_lvga_n2_sweep pex: gain_db vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_lvga_n2_sweep_pex_curve_gain_db_vs_vc](plots/tb_lvga_n2_sweep_pex_curve_gain_db_vs_vc.png)
- tb_lvga_n2_sweep sch: gain_db vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_lvga_n2_sweep_sch_curve_gain_db_vs_vc](plots/tb_lvga_n2_sweep_sch_curve_gain_db_vs_vc.png)
- tb_mux_dc pex: ron_kohm vs v, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_mux_dc_pex_curve_ron_kohm_vs_v](plots/tb_mux_dc_pex_curve_ron_kohm_vs_v.png)
- tb_mux_dc sch: ron_kohm vs v, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_mux_dc_sch_curve_ron_kohm_vs_v](plots/tb_mux_dc_sch_curve_ron_kohm_vs_v.png)
- tb_mux_mc sch tt: offset_mv histogram, n 30, mean -0.4598 mV, sigma 1.457 mV, seed 20261216, runs 30: ![tb_mux_mc_sch_samples_offset_mv_tt](plots/tb_mux_mc_sch_samples_offset_mv_tt.png)
- tb_squarer_quad_law pex: vsq_v vs a, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_squarer_quad_law_pex_curve_vsq_v_vs_a](plots/tb_squarer_quad_law_pex_curve_vsq_v_vs_a.png)
- tb_squarer_quad_law sch: vsq_v vs a, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_squarer_quad_law_sch_curve_vsq_v_vs_a](plots/tb_squarer_quad_law_sch_curve_vsq_v_vs_a.png)
- tb_squarer_quad_mc sch tt: ripple_f_pct histogram, n 30, mean 2.38 %, sigma 1.244 %, seed 20261216, runs 30: ![tb_squarer_quad_mc_sch_samples_ripple_f_pct_tt](plots/tb_squarer_quad_mc_sch_samples_ripple_f_pct_tt.png)
- tb_vga_law pex: gain_db vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_law_pex_curve_gain_db_vs_vc](plots/tb_vga_law_pex_curve_gain_db_vs_vc.png)
- tb_vga_law sch: gain_db vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_law_sch_curve_gain_db_vs_vc](plots/tb_vga_law_sch_curve_gain_db_vs_vc.png)
- tb_vga_loop pex: bw_mhz vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_loop_pex_curve_bw_mhz_vs_vc](plots/tb_vga_loop_pex_curve_bw_mhz_vs_vc.png)
- tb_vga_loop pex: pm_deg vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_loop_pex_curve_pm_deg_vs_vc](plots/tb_vga_loop_pex_curve_pm_deg_vs_vc.png)
- tb_vga_loop sch: bw_mhz vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_loop_sch_curve_bw_mhz_vs_vc](plots/tb_vga_loop_sch_curve_bw_mhz_vs_vc.png)
- tb_vga_loop sch: pm_deg vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_loop_sch_curve_pm_deg_vs_vc](plots/tb_vga_loop_sch_curve_pm_deg_vs_vc.png)
- tb_vga_mc sch tt: iq_gain_mid_db histogram, n 30, mean 0.01239 dB, sigma 0.1034 dB, seed 20261216, runs 30: ![tb_vga_mc_sch_samples_iq_gain_mid_db_tt](plots/tb_vga_mc_sch_samples_iq_gain_mid_db_tt.png)
- tb_vga_mc sch tt: iq_phase_mid_deg histogram, n 30, mean -0.01701, sigma 0.06599, seed 20261216, runs 30: ![tb_vga_mc_sch_samples_iq_phase_mid_deg_tt](plots/tb_vga_mc_sch_samples_iq_phase_mid_deg_tt.png)
- tb_vga_mc sch tt: vos_ip_mv histogram, n 30, mean 11.36 mV, sigma 34.75 mV, seed 20261216, runs 30: ![tb_vga_mc_sch_samples_vos_ip_mv_tt](plots/tb_vga_mc_sch_samples_vos_ip_mv_tt.png)
- tb_vga_thd pex: thd_pct vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_thd_pex_curve_thd_pct_vs_vc](plots/tb_vga_thd_pex_curve_thd_pct_vs_vc.png)
- tb_vga_thd sch: thd_pct vs vc, corners tt, ss_hot, ff_cold, sf_hl, fs_lh: ![tb_vga_thd_sch_curve_thd_pct_vs_vc](plots/tb_vga_thd_sch_curve_thd_pct_vs_vc.png)

## Corners

From spec/corners.tsv (rc: res_high_po letter, then cap_mim letter).

| id | fet | rc | temp (C) | vdd (V) | note |
|---|---|---|---|---|---|
| tt | tt | tt | 27 | 1.80 | nominal |
| ss_hot | ss | hh | 125 | 1.62 | slow FETs, R and C high, hot, supply -10 % |
| ff_cold | ff | ll | -40 | 1.98 | fast FETs, R and C low, cold, supply +10 % |
| sf_hl | sf | hl | 27 | 1.80 | skewed FETs (kit sf: fast nfet, slow pfet), R high, C low |
| fs_lh | fs | lh | 27 | 1.80 | skewed FETs (kit fs: slow nfet, fast pfet), R low, C high |

## Monte Carlo

Set in spec/conditions.tsv: seed 20261216, 30 runs in make test.

- tb_lvga_n2_mc, sch, tt: seed 20261216, runs 30
- tb_bias_mc, sch, tt: seed 20261216, runs 30
- tb_vga_mc, sch, tt: seed 20261216, runs 30
- tb_squarer_quad_mc, sch, tt: seed 20261216, runs 30
- tb_mux_mc, sch, tt: seed 20261216, runs 30
- tb_detector_mc, sch, tt: seed 20261216, runs 200
