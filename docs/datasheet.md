# iprssi_tile datasheet

Closed-loop RSSI power detector tile (SKY130) after reference 000. This release signs off the log-VGA input stage
`lvga` at N = 2.

Written by `make datasheet` (flow/datasheet.tcl) from spec/spec.tsv and the result files under build/results/; do not edit by hand. The method cross-checks (spec rows of kind xcheck) are gates too; their report is docs/xcheck.md.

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
