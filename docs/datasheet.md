# iprssi_tile datasheet

Closed-loop RSSI power detector tile (SKY130) after reference 000. This release signs off the log-VGA input stage `lvga` at N = 2. Written by `make datasheet` (flow/datasheet.tcl) from spec/spec.tsv and the result files under build/results/; do not edit by hand.

Unmet figures: 7 (the list with reasons: `make unmet`).

## Figures

Values over the row's corners as min / typ (tt) / max, in the row's unit. sch: xschem netlist; pex: RC-extracted layout; n/a: the row is not judged on that view. Margin: worst distance to the limit in force over every measured view and corner (negative: outside). Stretch rows are goals, not gates.

| id | kind | figure | unit | limit | brief | revised (reason) | sch min / typ / max | pex min / typ / max | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| log_range | binding | log range within the conformance band, 1 MHz quadrature tone | dB | >= 30 | >= 30 | - | n/a | - | - | unmet (no bench) |
| log_conformance | binding | log conformance error over the log range | dB | <= 1.5 | <= 1.5 | - | n/a | - | - | unmet (no bench) |
| settle_en | binding | settling, enable to +-1 dB of final value | us | <= 10 | <= 10 | - | n/a | - | - | unmet (no bench) |
| ripple | binding | ripple on Vc, 1 MHz quadrature tone | mV | <= 30 | <= 30 | - | n/a | - | - | unmet (no bench) |
| idd_on | binding | supply current, enabled, from 1.8 V | mA | <= 2 | <= 2 | - | n/a | - | - | unmet (no bench) |
| idd_off | binding | supply current, disabled (tt, 27 C) | uA | <= 1 | <= 1 | - | n/a | - | - | unmet (no bench) |
| slope_var | binding | log slope variation across corners | % | <= 10 | <= 10 | - | n/a | - | - | unmet (no bench) |
| log_range_x | stretch | log range within the conformance band (stretch) | dB | >= 36 | >= 36 | - | n/a | - | - | not measured |
| settle_en_x | stretch | settling, enable to +-1 dB (stretch) | us | <= 2 | <= 2 | - | n/a | - | - | not measured |
| area_x | stretch | tile area (stretch) | mm2 | <= 0.04 | <= 0.04 | - | n/a | - | - | not measured |
| lvga_step | derived | gain step between Vc extremes (t0 over t1), nominal 6.02 dB | dB | 5.72 .. 6.32 | 5.72 .. 6.32 | - | 5.979 / 6.001 / 6.016 | 5.981 / 6.007 / 6.026 | 0.259 dB | pass (10 of 10) |
| lvga_mono | derived | gain steps that fall as Vc rises (fine Vc sweep) | count | <= 0 | <= 0 | - | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (10 of 10) |
| lvga_lindev | derived | departure of the dB-vs-Vc curve from a straight line across the transition | dB | <= 0.75 | <= 0.75 | - | 0.329 / 0.393 / 0.4156 | 0.3322 / 0.398 / 0.4233 | 0.327 dB | pass (10 of 10) |
| lvga_idd | derived | supply current from vdd, Ibias included | uA | 52 .. 88 | 52 .. 88 | - | 63.53 / 64.69 / 65.39 | 63.08 / 64.46 / 65.37 | 11.1 uA | pass (10 of 10) |
| lvga_bw | derived | -3 dB bandwidth at out, worse of the two Vc extremes | MHz | >= 5 | >= 5 | - | 7.99 / 8.875 / 10.04 | 6.074 / 6.874 / 7.96 | 1.07 MHz | pass (10 of 10) |
| lvga_vos | derived | input-referred offset, Monte Carlo sigma (mismatch) | mV | <= 4 | <= 4 | - | 2.8 / 2.8 / 2.8 | n/a | 1.2 mV | pass (1 of 1) |
| lvga_step_sigma | derived | gain step, Monte Carlo sigma (mismatch) | dB | <= 0.25 | <= 0.25 | - | 0.05323 / 0.05323 / 0.05323 | n/a | 0.197 dB | pass (1 of 1) |
| lvga_step_xcheck | derived | gain step by a 1 MHz transient tone minus the AC step | dB | -0.2 .. 0.2 | -0.2 .. 0.2 | - | -0.04284 / -0.02471 / -0.01663 | -0.0494 / -0.02504 / -0.01699 | 0.151 dB | pass (10 of 10) |
| lvga_idd_xcheck | derived | supply current, mean over a transient tone minus the op point, per Vc state and for the reported (larger) | % | -0.25 .. 0.25 | -0.25 .. 0.25 | - | -0.0001586 / -0.0001561 / 0 | -0.0001597 / 0 / 2.217e-14 | 0.25 % | pass (10 of 10) |
| lvga_bw_xcheck | derived | transient tone at the AC -3 dB frequency over one at 10 kHz (worse Vc state), less the -3 dB expected | dB | -0.5 .. 0.5 | -0.5 .. 0.5 | - | 0.003503 / 0.005033 / 0.006048 | 0.003529 / 0.00517 / 0.007662 | 0.492 dB | pass (10 of 10) |
| lvga_sweep_xcheck | derived | Vc sweep end points minus the AC gains at vc_lo and vc_hi, larger \|difference\| | dB | <= 0.05 | <= 0.05 | - | 0 / 0 / 0.0001 | 0 / 0 / 0 | 0.0499 dB | pass (10 of 10) |
| lvga_vos_xcheck | derived | Monte Carlo offset by a dc sweep minus the Newton value, largest \|difference\| over samples and Vc states | mV | <= 0.05 | <= 0.05 | - | 0.00323 / 0.00323 / 0.00323 | n/a | 0.0468 mV | pass (1 of 1) |
| lvga_curve_xcheck | derived | gain-vs-Vc curve from dc op points (vin at vcm +-0.1 mV) minus the AC curve, largest \|difference\| over the Vc steps | dB | <= 0.05 | <= 0.05 | - | 0.0003 / 0.0004 / 0.0005 | 0.0003 / 0.0004 / 0.0006 | 0.0494 dB | pass (10 of 10) |
| lvga_lindev_xcheck | derived | lindev of the dc-op curve minus lindev of the AC curve (same post-processing) | dB | -0.05 .. 0.05 | -0.05 .. 0.05 | - | -0.0001388 / 7.563e-05 / 7.563e-05 | -0.0001478 / 4.58e-05 / 4.58e-05 | 0.0499 dB | pass (10 of 10) |
| lvga_mono_xcheck | derived | falling steps of the dc-op curve minus those of the AC curve (same post-processing) | count | 0 .. 0 | 0 .. 0 | - | 0 / 0 / 0 | 0 / 0 / 0 | 0 count | pass (10 of 10) |
| lvga_step_mc_xcheck | derived | Monte Carlo gain step from dc op points (vin at vcm +-0.1 mV) minus the AC step, largest \|difference\| over samples | dB | <= 0.02 | <= 0.02 | - | 0.0004 / 0.0004 / 0.0004 | n/a | 0.0196 dB | pass (1 of 1) |
| lvga_step_sigma_xcheck | derived | Monte Carlo sigma of the dc-op step minus the reported step sigma | dB | -0.002 .. 0.002 | -0.002 .. 0.002 | - | -3.2e-06 / -3.2e-06 / -3.2e-06 | n/a | 0.002 dB | pass (1 of 1) |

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
