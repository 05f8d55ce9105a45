# iprssi_tile method cross-checks

Each row measures a figure of the datasheet a second way and bounds the difference (the reasons and limits: docs/hand-analysis.md). Written by `make datasheet` (flow/xcheck_report.tcl) from spec/spec.tsv and the result files under build/results/; do not edit by hand.

Run: `make` (full form: every spec corner of both views), sources at commits 961ce09bbd (554 results), 4e2f145f6c (24 results), 4eb3dfbf2d (4 results), corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, levels tb_detector_sweep pex: 26 levels of 2 dB; tb_detector_sweep sch: 26 levels of 2 dB, Monte Carlo seed 20261216 (30 runs), seeds 20261216, 7031, 9157 (200 runs each).

Values over the row's corners as min / max, in the row's unit; n/a: the row is not judged on that view. A miss listed in spec/misses.tsv is a known one (its reason there); any other fails make verdicts.

| id | cross-check | unit | limit | bench | sch min / max | pex min / max | status |
|---|---|---|---|---|---|---|---|
| lvga_step_xcheck | gain step by a 1 MHz transient tone minus the AC step | dB | -0.2 .. 0.2 | tb_lvga_n2_tran | -0.04284 / -0.01663 | -0.0494 / -0.01699 | pass (10 of 10) |
| lvga_idd_xcheck | supply current, mean over a transient tone minus the op point, per Vc state and for the reported (larger) | % | -0.25 .. 0.25 | tb_lvga_n2_tran | -0.0001586 / 0 | -0.0001597 / 2.217e-14 | pass (10 of 10) |
| lvga_bw_xcheck | transient tone at the AC -3 dB frequency over one at 10 kHz (worse Vc state), less the -3 dB expected | dB | -0.5 .. 0.5 | tb_lvga_n2_tran | 0.003503 / 0.006048 | 0.003529 / 0.007662 | pass (10 of 10) |
| lvga_sweep_xcheck | Vc sweep end points minus the AC gains at vc_lo and vc_hi, larger \|difference\| | dB | <= 0.05 | tb_lvga_n2_sweep | 0 / 0.0001 | 0 / 0 | pass (10 of 10) |
| lvga_vos_xcheck | Monte Carlo offset by a dc sweep minus the Newton value, largest \|difference\| over samples and Vc states | mV | <= 0.05 | tb_lvga_n2_mc | 0.00323 / 0.00323 | n/a | pass (1 of 1) |
| lvga_curve_xcheck | gain-vs-Vc curve from dc op points (vin at vcm +-0.1 mV) minus the AC curve, largest \|difference\| over the Vc steps | dB | <= 0.05 | tb_lvga_n2_sweep | 0.0003 / 0.0005 | 0.0003 / 0.0006 | pass (10 of 10) |
| lvga_lindev_xcheck | lindev of the dc-op curve minus lindev of the AC curve (same post-processing) | dB | -0.05 .. 0.05 | tb_lvga_n2_sweep | -0.0001388 / 7.563e-05 | -0.0001478 / 4.58e-05 | pass (10 of 10) |
| lvga_mono_xcheck | falling steps of the dc-op curve minus those of the AC curve (same post-processing) | count | 0 .. 0 | tb_lvga_n2_sweep | 0 / 0 | 0 / 0 | pass (10 of 10) |
| lvga_step_mc_xcheck | Monte Carlo gain step from dc op points (vin at vcm +-0.1 mV) minus the AC step, largest \|difference\| over samples | dB | <= 0.02 | tb_lvga_n2_mc | 0.0004 / 0.0004 | n/a | pass (1 of 1) |
| lvga_step_sigma_xcheck | Monte Carlo sigma of the dc-op step minus the reported step sigma | dB | -0.002 .. 0.002 | tb_lvga_n2_mc | -3.2e-06 / -3.2e-06 | n/a | pass (1 of 1) |
| trim_sdo_xcheck | loads of tb_trim_load whose code read back bit by bit on sdo differs from the outputs held meanwhile, plus loads missing from the 16 (a second reading of trim_readback) | count | 0 .. 0 | tb_trim_load | 0 / 0 | 0 / 0 | pass (6 of 6) |
| trim_rtl_xcheck | clock periods of tb_trim_load at which the gate-level trim, msel or sdo differ from the RTL simulated beside it | count | 0 .. 0 | tb_trim_load | 0 / 0 | 0 / 0 | pass (6 of 6) |
| trim_leak_xcheck | leakage of tb_trim_leak over the same cells each simulated alone in the state the kit Liberty's logic gives them after reset (the whole over the sum of its parts) | ratio | 0.95 .. 1.05 | tb_trim_leak | 1 / 1 | 1.001 / 1.001 | pass (2 of 2) |
| trim_leak_lib_xcheck | leakage of tb_trim_leak over the kit Liberty leakage (the tt Liberty of spec/timing.tsv) of the same instances in that state. The bound 0.2 to 5 is loose on purpose: the kit's Liberty and its own transistor models disagree 2 to 4 times on leakage (docs/flow-traps.md; the ratio is about 4 on the synthesized netlist, about 2 on the routed one, whose decaps leak in the Liberty only), so this row catches gross errors only (a wrong Liberty, power unit or supply, an order of magnitude off); the tight check of the leakage is trim_leak_xcheck (ngspice against ngspice, 0.95 to 1.05) | ratio | 0.2 .. 5 | tb_trim_leak | 4.145 / 4.145 | 2.187 / 2.187 | pass (2 of 2) |
| bias_vref_xcheck | Vref of every trim code held in a transient minus its op value, largest difference | mV | <= 0.5 | tb_bias_dc | 0.004 / 0.013 | 0.005 / 0.024 | pass (10 of 10) |
| bias_trim_range_xcheck | trim range computed by ngspice from the transient samples minus the reported one | dB | -0.01 .. 0.01 | tb_bias_dc | -1.006e-06 / 5.551e-05 | -1.538e-05 / 7.355e-05 | pass (10 of 10) |
| bias_refs_xcheck | VR0..VR6, vmid and vcm at the end of the transient code-8 slot minus their op values, largest difference | mV | <= 0.5 | tb_bias_dc | 0 / 0.011 | 0.003 / 0.024 | pass (10 of 10) |
| bias_vr_step_xcheck | VR spacing from the transient minus the reported one | mV | -0.05 .. 0.05 | tb_bias_dc | 0 / 0 | -0.0001667 / 0.0001667 | pass (10 of 10) |
| bias_iref_xcheck | reference current from the transient (same output rule) over the reported one, less 1 | % | -0.5 .. 0.5 | tb_bias_dc | -0.0005175 / 0 | -0.0005908 / 0 | pass (10 of 10) |
| bias_idd_xcheck | supply current from the transient over the op one, less 1 | % | -0.5 .. 0.5 | tb_bias_dc | -0.0001778 / 0 | -0.0004557 / 0 | pass (10 of 10) |
| bias_vdd_sens_xcheck | VR spacing change over vdd from the ends of a dc sweep minus the one from op points | % | -0.01 .. 0.01 | tb_bias_dc | 0 / 0 | 0 / 0 | pass (10 of 10) |
| bias_idd_off_xcheck | disabled current at a dc sweep point minus the op one | nA | -0.01 .. 0.01 | tb_bias_dc | 0 / 0 | 0 / 0 | pass (2 of 2) |
| bias_start_xcheck | start-up time by gear integration (steps of at most 5 ns) over the reported (trapezoidal, 2 ns), less 1 | % | -20 .. 20 | tb_bias_start | -3.187 / 0.2565 | -0.6004 / -0.298 | pass (10 of 10) |
| bias_start_ramp_xcheck | start-up with the supply ramp by gear integration (steps of at most 5 ns) minus the reported (trapezoidal, 2 ns) | us | -0.1 .. 0.1 | tb_bias_ramp | -0.00346 / 4e-05 | -0.0021 / 0.00172 | pass (10 of 10) |
| bias_vr_step_sigma_xcheck | VR spacing sigma from dc-sweep samples by the pairwise formula minus the reported one | % | -0.02 .. 0.02 | tb_bias_mc | -1.11e-16 / -1.11e-16 | n/a | pass (1 of 1) |
| bias_vref_sigma_xcheck | Vref sigma from dc-sweep samples by the pairwise formula minus the reported one | dB | -0.002 .. 0.002 | tb_bias_mc | -2.082e-17 / -2.082e-17 | n/a | pass (1 of 1) |
| bias_trim_step_sigma_xcheck | largest trim step sigma from dc-sweep samples by the pairwise formula minus the reported one | dB | -0.002 .. 0.002 | tb_bias_mc | 0 / 0 | n/a | pass (1 of 1) |
| bias_vx_model_xcheck | V_x (the string amplifier's input vm) by the single-device model of the design note over the circuit's operating point, less 1 | % | -0.3 .. 0.3 | tb_bias_vx | -0.06592 / 0.04611 | n/a | pass (5 of 5) |
| bias_vx0_model_xcheck | the reference's nfet term vx0 (the top of R3) by the single-device model over the circuit's, less 1 | % | -0.3 .. 0.3 | tb_bias_vx | -0.03108 / 0.04022 | n/a | pass (5 of 5) |
| bias_q_model_xcheck | the reference's pfet term q (the pfet diode's source) by the single-device model over the circuit's, less 1 | % | -0.3 .. 0.3 | tb_bias_vx | -0.06045 / 0.02667 | n/a | pass (5 of 5) |
| vga_curve_xcheck | low-frequency law from dc sweeps (vip at vcm +-0.1 mV) minus the AC law at f_lo, largest \|difference\| over the Vc steps | dB | <= 0.05 | tb_vga_law | 0.0001 / 0.0001 | n/a | pass (5 of 5) |
| vga_range_xcheck | +-1 dB range of the dc-sweep law minus the reported one (same procedure) | dB | -1 .. 1 | tb_vga_law | -0.0007575 / 0.007297 | n/a | pass (5 of 5) |
| vga_conformance_xcheck | conformance of the dc-sweep law minus the reported one (same procedure) | dB | -0.1 .. 0.1 | tb_vga_law | -0.0004993 / 0.00483 | n/a | pass (5 of 5) |
| vga_slope_xcheck | slope of the dc-sweep law over the reported one, less 1 | % | -1 .. 1 | tb_vga_law | -0.01623 / -0.004378 | n/a | pass (5 of 5) |
| vga_slope_var_xcheck | slope variation of the dc-sweep law minus the reported one | % | -1 .. 1 | tb_vga_law | 0.004367 / 0.01619 | n/a | pass (5 of 5) |
| vga_mono_xcheck | falling steps of the dc-sweep law minus those of the reported law | count | 0 .. 0 | tb_vga_law | 0 / 0 | n/a | pass (5 of 5) |
| vga_gain_max_xcheck | dc-sweep law at the top of the sweep minus the reported full-tap gain | dB | -0.05 .. 0.05 | tb_vga_law | 0 / 0 | n/a | pass (5 of 5) |
| vga_droop_xcheck | droop variation with the dc-sweep law as the low-frequency law minus the reported one | dB | -0.02 .. 0.02 | tb_vga_law | -2e-05 / 1e-05 | n/a | pass (5 of 5) |
| vga_idd_off_xcheck | disabled current at a dc sweep point minus the op one | nA | -0.01 .. 0.01 | tb_vga_law | 0 / 0 | 0 / 0 | pass (2 of 2) |
| vga_tone_xcheck | gain by a 1 MHz transient tone minus the AC gain, at both ends of the +-1 dB range and at the top of the sweep, largest \|difference\| | dB | -0.2 .. 0.2 | tb_vga_tran | -0.006285 / 0.01073 | n/a | pass (5 of 5) |
| vga_idd_xcheck | supply current, mean over each transient tone over the dc-sweep value at its Vc, and the reported (largest) over the largest mean, less 1, largest \|difference\| | % | -0.5 .. 0.5 | tb_vga_tran | -0.06573 / -0.008295 | n/a | pass (5 of 5) |
| vga_window_xcheck | window from a transient staircase of vr6 (levels 5 mV either side of the reported window top, interpolated) minus the reported one | mV | -5 .. 5 | tb_vga_tran | 0.1055 / 0.3491 | n/a | pass (5 of 5) |
| vga_bw_xcheck | transient tone at the ac -3 dB frequency over one at 1 kHz (worst Vc, half ip), less the -3 dB expected | dB | -0.5 .. 0.5 | tb_vga_step | -0.06638 / -0.01617 | n/a | pass (5 of 5) |
| vga_thd_xcheck | THD by a DFT (tb_vga_thd.tcl) of the run's samples minus ngspice's fourier of the same run, largest difference over Vc points, halves and channels | % | -0.05 .. 0.05 | tb_vga_thd | -1.648e-05 / -4.689e-06 | n/a | pass (5 of 5) |
| vga_pm_mb_xcheck | phase margin of half ip from its pins (tb_vga_loop's method) minus Middlebrook's double injection at a cut of its fb node (schematic copy), larger difference of the two Vc extremes | deg | -5 .. 2 | tb_vga_mb | -4.879 / -2.625 | n/a | pass (5 of 5) |
| vga_pm_tran_xcheck | phase margin by tb_vga_loop's relation from transient tones (DFT) at its crossing and at 1 kHz minus the ac margin, larger difference of the two Vc extremes | deg | -1 .. 1 | tb_vga_step | -1.116 / 0.0315 | n/a | fail (unmet): 1 of 5 listed misses (spec/misses.tsv) |
| vga_vos_xcheck | Monte Carlo output offset of half ip from a dc sweep of its input (crossing of vcm times the sweep's slope) minus the op value, largest \|difference\| over the samples of the subset | mV | <= 0.05 | tb_vga_mc | 0.0002 / 0.0002 | n/a | pass (1 of 1) |
| vga_iq_gain_xcheck | Monte Carlo I/Q gain match at VR3 from a transient tone (DFT) minus the ac value of the same sample, largest \|difference\| over the subset | dB | <= 0.005 | tb_vga_mc | 5.097e-07 / 5.097e-07 | n/a | pass (1 of 1) |
| vga_iq_phase_xcheck | Monte Carlo I/Q phase match at VR3 from a transient tone (DFT) minus the ac value of the same sample, largest \|difference\| over the subset | deg | <= 0.02 | tb_vga_mc | 2.313e-06 / 2.313e-06 | n/a | pass (1 of 1) |
| trim_cq_rise_xcheck | clock-to-Q rise of the register's reset flop (the bits that reset to 0; tb_trim_cq's kit_cell), ngspice on the kit transistor netlist minus the kit Liberty, % of the Liberty; at the Liberty's temperature and supply (not the spec corner's) and the point cq_slew, cq_load of spec/timing.tsv | % | -20 .. 40 | tb_trim_cq | -7.478 / 31.19 | n/a | pass (3 of 3) |
| trim_cq_fall_xcheck | clock-to-Q fall of the register's reset flop, ngspice minus the kit Liberty, % of the Liberty (as trim_cq_rise_xcheck) | % | -42 .. 5 | tb_trim_cq | -36.01 / -15.16 | n/a | pass (3 of 3) |
| trim_cq_order_xcheck | clock-to-Q: the slower edge by ngspice is not the Liberty's slower edge (as trim_cq_rise_xcheck) | count | 0 .. 0 | tb_trim_cq | 0 / 0 | n/a | pass (3 of 3) |
| trim_cq_set_rise_xcheck | clock-to-Q rise of the register's set flop (trim[3]; tb_trim_cq_set's kit_cell), ngspice on the kit transistor netlist minus the kit Liberty, % of the Liberty (as trim_cq_rise_xcheck, the same bounds) | % | -20 .. 40 | tb_trim_cq_set | -17.01 / 22.47 | n/a | pass (3 of 3) |
| trim_cq_set_fall_xcheck | clock-to-Q fall of the register's set flop, ngspice minus the kit Liberty, % of the Liberty (as trim_cq_set_rise_xcheck; -34 % at ss_hot, and -42 % against the tt Liberty at ff_cold, which the bound must catch) | % | -38 .. 5 | tb_trim_cq_set | -34.02 / -13.76 | n/a | pass (3 of 3) |
| trim_cq_set_order_xcheck | clock-to-Q of the set flop: the slower edge by ngspice is not the Liberty's slower edge (as trim_cq_set_rise_xcheck) | count | 0 .. 0 | tb_trim_cq_set | 0 / 0 | n/a | pass (3 of 3) |
| trim_cq_sta_xcheck | clock-to-Q of every flop of the register (each checked by its clock-to-Q bench) as OpenSTA reports it at the point of trim_cq_rise_xcheck minus flow/liberty.tcl's reading of the same Liberty, largest over flops and edges, % of the Liberty | % | -0.5 .. 0.5 | sta_trim | 2.43e-05 / 5.288e-05 | n/a | pass (3 of 3) |
| mux_ron_xcheck | on-resistance from the real part of the AC impedance at bi (mux_f_ron), the largest over switches and levels, over the dc value, less 1 | % | -1 .. 1 | tb_mux_dc | 0.01892 / 0.5521 | 0.02145 / 0.5455 | pass (10 of 10) |
| mux_offset_xcheck | offset from a transient (msel 0, each offset level of vc held mux_t_slot, sampled at its end) minus the op value, largest \|difference\| over the levels | mV | <= 0.1 | tb_mux_dc | 0.0082 / 0.012 | 0.01 / 0.013 | pass (10 of 10) |
| mux_idd_xcheck | enabled supply current by an op (msel 0, vc at mux_route_vc) over the mean of the transient's first slot's second half, less 1 | % | -0.5 .. 0.5 | tb_mux_dc | 0 / 0 | 0 / 0 | pass (10 of 10) |
| mux_idd_off_xcheck | disabled current at a dc sweep point minus the op one | nA | -0.01 .. 0.01 | tb_mux_dc | 0 / 0 | 0 / 0 | pass (2 of 2) |
| mux_route_xcheck | wrong routes read at the ends of the transient's msel slots minus those of the ops | count | 0 .. 0 | tb_mux_dc | 0 / 0 | 0 / 0 | pass (10 of 10) |
| mux_settle_xcheck | settling by the gear integrator over the trapezoidal one, less 1 | % | -5 .. 5 | tb_mux_tran | 0 / 0 | 0 / 0 | pass (10 of 10) |
| mux_gain_xcheck | the pad buffer's gain at f_tone from a transient tone (DFT of aout over vc) minus the AC value (the gain a lab divides the pad's ripple lines by) | dB | -0.05 .. 0.05 | tb_mux_tran | -0.02852 / -0.01201 | -0.03195 / -0.01346 | pass (10 of 10) |
| mux_offset_sigma_xcheck | offset sigma from dc-sweep samples by the pairwise formula minus the reported one | mV | -0.002 .. 0.002 | tb_mux_mc | 4.441e-16 / 4.441e-16 | n/a | pass (1 of 1) |
| det_sweep_xcheck | Vc of the stepped sweep at the enable bench's three levels minus the enable bench's settled Vc, largest \|difference\| in dB of input | dB | <= 0.3 | tb_detector_sweep | 0.05092 / 0.1325 | 0.04171 / 0.1675 | pass (10 of 10) |
| det_ripple_xcheck | ripple as twice the sum of the Vc spectrum's lines at the tone's harmonics over the peak-to-peak ripple, worst level | 1 | 0.9 .. 1.9 | tb_detector_enable | 1.008 / 1.667 | 1.163 / 1.27 | pass (10 of 10) |
| det_settle_xcheck | settling read on vsq (within +-26 % of its final value, 1 dB of amplitude) over settling read on Vc, worst level | 1 | 0.6 .. 1.6 | tb_detector_enable | 0.8321 / 1.058 | 0.8418 / 1.071 | pass (10 of 10) |
| det_idd_xcheck | supply current of the enable bench's middle level minus the sweep's at the same level | % | -3 .. 3 | tb_detector_sweep | -0.005764 / 0.02067 | -0.01755 / 0.0254 | pass (10 of 10) |
| det_fc_xcheck | crossover from the path product gm(tb_loop_ac) K(vsq/Vc) Z(loop filter) over the crossover from the injection | 1 | 0.8 .. 1.25 | tb_detector_probe | 0.9539 / 1.009 | 0.9137 / 0.9829 | pass (10 of 10) |
| det_pm_xcheck | phase margin from the path product minus the margin from the injection | deg | -10 .. 10 | tb_detector_probe | -5.554 / 0.08434 | -9.227 / -3.651 | pass (10 of 10) |
| det_mc_xcheck | intercept sigma by the pairwise formula over the reported sigma | 1 | 0.99 .. 1.01 | tb_detector_mc | 1 / 1 | n/a | pass (1 of 1) |
| det_idd_off_xcheck | disabled supply current by a one-point dc sweep over the operating point, minus 1 | % | -2 .. 2 | tb_detector_off | 0 / 0 | 0 / 0 | pass (4 of 4) |
| det_pex_op | supply current of one operating point of the enabled detector (no tone, trim at the mid code) on the extracted view over the schematic's, from one run holding both, minus 1: the smoke test of the extracted detector | % | -5 .. 5 | tb_detector_op | n/a | -0.8014 / -0.8014 | pass (1 of 1) |
| det_drift_xcheck | drift of Vc across the enable bench's final window (the straight line through the means of its first and last tone periods), largest of the three levels, in dB of input at the nominal slope: the final value and the ripple are read where the creep has ended | dB | <= 0.1 | tb_detector_enable | 0.009402 / 0.01698 | 0.007166 / 0.01594 | pass (10 of 10) |
| det_reduce_vc_xcheck | final Vc of the reduced extracted detector (the pex view: no resistor network on vdd and vss) minus that of its full extraction, one run holding both from enable at det_lvl_hi, in dB of input at the nominal slope | dB | -0.2 .. 0.2 | tb_detector_reduce | n/a | -0.1765 / -0.1765 | pass (1 of 1) |
| det_reduce_settle_xcheck | settling to +-1 dB of the reduced extracted detector minus that of its full extraction (same run) | us | -0.5 .. 0.5 | tb_detector_reduce | n/a | 0.005 / 0.005 | pass (1 of 1) |
| det_reduce_idd_xcheck | supply current of the reduced extracted detector over that of its full extraction (same run), minus 1 | % | -5 .. 5 | tb_detector_reduce | n/a | 2.904 / 2.904 | pass (1 of 1) |
| det_reduce_ripple_xcheck | ripple (the tone's part of Vc) of the reduced extracted detector minus that of its full extraction (same run), in mV: a tenth of the ripple row's limit | mV | -3 .. 3 | tb_detector_reduce | n/a | -0.3014 / -0.3014 | pass (1 of 1) |
| det_models_xcheck | binding rows of the detector (its sweep, enable and disabled benches) whose figure at tt on the kit's other model set (libs.tech/ngspice, binned) misses the row's limit | count | <= 0 | tb_detector_models | 0 / 0 | n/a | pass (1 of 1) |
| det_models_idd_xcheck | supply current enabled at tt on the kit's other model set over that on the reference set (libs.tech/combined), minus 1 | % | -10 .. 10 | tb_detector_models | 6.762 / 6.762 | n/a | pass (1 of 1) |
| det_models_settle_xcheck | settling to +-1 dB at tt on the kit's other model set minus that on the reference set (slowest of the three levels) | us | -2 .. 2 | tb_detector_models | 0.04 / 0.04 | n/a | pass (1 of 1) |
| det_mux_fc_xcheck | crossover shift with the mux selecting Vc predicted from the mux alone (its input admittance at vc by an AC analysis, less the stand-in c_det_out, added to the reference loop's node) over the shift the injection measured, signed | 1 | 0.8 .. 1.25 | tb_detector_mux | 0.9491 / 1.031 | - | unmet: 5 of 5 pass; pex not built yet |
| sq_ripple_xcheck | ripple of vsq at A_set again from its DFT lines: the waveform rebuilt from the harmonics f to 8f (amplitudes and phases) on the same samples, its (max - min) / (2 mean), over the reported (max - min) / (2 mean) of the two periods | 1 | 0.97 .. 1.03 | tb_squarer_quad_law | 0.9915 / 1.01 | 0.983 / 0.9999 | pass (10 of 10) |
| sq_intercept_xcheck | A_set by log-log interpolation between the runs at A_set -1 dB and +1 dB minus the reported (interpolated between the closest bracketing runs) | dB | -0.1 .. 0.1 | tb_squarer_quad_law | -0.02387 / -0.002406 | -0.02173 / 6.439e-05 | pass (10 of 10) |
| sq_exponent_xcheck | law exponent of the bracketing pair of runs (vga_a_sq and its first step towards vref_nom) minus the reported (A_set -+ 1 dB) | 1 | -0.1 .. 0.1 | tb_squarer_quad_law | -0.0349 / 0.009601 | -0.05704 / 0.001074 | pass (10 of 10) |
| sq_idd_xcheck | supply current by an op without signal over the transient mean at A_set, less 1 (the op's is higher by 0.5 to 0.7 %: without signal the output node z sits lower and the copy XPMP carries more) | % | -1.5 .. 1.5 | tb_squarer_quad_law | 0.04753 / 0.2338 | 0.06041 / 0.2331 | pass (10 of 10) |
| sq_bw_xcheck | output pole from the tone pair f_tone and sq_bw_f_x over the reported (f_tone and sq_bw_f_hi) | 1 | 0.85 .. 1.15 | tb_squarer_quad_bw | 1.057 / 1.147 | 1.052 / 1.14 | pass (10 of 10) |
| sq_mc_xcheck | Monte Carlo sigma of the line at f by the pairwise formula over the reported sigma | 1 | 0.99 .. 1.01 | tb_squarer_quad_mc | 1 / 1 | n/a | pass (1 of 1) |
| loop_gm_xcheck | transconductance by the slope of a dc sweep of vsq at vref_nom over the AC value, signed (a swapped sense reads -1) | 1 | 0.98 .. 1.02 | tb_loop_ac | 1 / 1 | 1 / 1 | pass (10 of 10) |
| loop_cap_xcheck | loop capacitor from Z at loop_f_cap_x over the reported (loop_f_cap) | 1 | 0.97 .. 1.03 | tb_loop_ac | 1 / 1 | 1.002 / 1.005 | pass (10 of 10) |
| loop_slew_xcheck | smaller slope of the large differential step's two swings (down and up) predicted quasi-statically from the dc output current against Vc (tb_loop_tran's sweeps) with tb_loop_ac's C and R_Z, over the smaller of the transient's, each between the reported's 20 % and 80 % levels (the lower one at least 10 % of the swing past the step's I R_Z jump, whose end the transconductor's switching rounds off and no quasi-static model times) | 1 | 0.95 .. 1.05 | tb_loop_tran | 0.9948 / 1.001 | 0.9871 / 0.9979 | pass (10 of 10) |
| loop_vcmax_xcheck | Vc at the end of the rise in use (vsq = 0, vref_nom) minus the dc clamp (Vc held by a swept source, vsq = 0, where the output current crosses zero) | mV | -1 .. 1 | tb_loop_tran | -0.01432 / -0.0007781 | -0.01972 / -0.0008084 | pass (10 of 10) |
| loop_idd_xcheck | enabled supply current by an op (vsq = vref_nom, Vc free) over the mean of the transient's quiet interval, less 1 | % | -0.5 .. 0.5 | tb_loop_tran | 0.002073 / 0.03626 | 0.01827 / 0.03009 | pass (10 of 10) |
| loop_probe_xcheck | loop crossover by transient injections at fc / 1.25, fc and 1.25 fc (DFT, interpolated in log f) over the AC crossover | 1 | 0.98 .. 1.02 | tb_loop_probe | 0.9991 / 0.9992 | 0.9991 / 0.9997 | pass (10 of 10) |
| loop_probe_pm_xcheck | phase margin by the same transient injections minus the AC margin | deg | -1 .. 1 | tb_loop_probe | -0.001288 / 0.003743 | 0.00148 / 0.007044 | pass (10 of 10) |
| sq_pre_decay_xcheck | the farthest coupled node's distance from its bias point sq_pre_t_decay after the first reading, over the one-pole decay of the first reading, exp(-t_decay / tau) with tau from the node's AC impedance at sq_pre_f_ac (the target by an op, the reading by a transient) | 1 | 0.9 .. 1.1 | tb_squarer_quad_precharge | 1.004 / 1.014 | 1.003 / 1.012 | pass (10 of 10) |
