# vga: the log VGA at N taps, four halves on one conveyor

The detector's central block (issue 7), laid out whole. N comes from `vga_taps` of `spec/conditions.tsv` (8: seven
sections, 42 dB between the extreme taps, docs/hand-analysis.md section 2); the schematics of the N-dependent cells are
written by their generators `cells/<cell>/<cell>_sch.tcl` through `flow/schgen.tcl`, never by hand per N, and
`make netlist-check` holds each committed schematic equal to its generator's output (`make sch-update` reruns them).
The layout generators read devices, sizes and N from the netlist views; the halves and the conveyor are drawn by the
same tiler as `lvga_n2` (`cells/lvga_tiler/lvga_tiler.tcl`, procs `half` and `conv`). Limits: the `vga_*` rows of
`spec/spec.tsv`; figures per corner: `docs/datasheet.md`. The measured figures below (the layout's size as `make`
printed it, the extraction's device, R and C counts in build/reports, the benches' figures) are those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

## Cells

| cell | what | devices |
|---|---|---|
| ladder_unit | one R-2R section (series strip, 2R shunt to vcm), res_high_po_0p69 L=10, unchanged from lvga_n2 | 3 |
| vga_seg | segment pair: nfet pair W/L 10/0.5 (fb -> d1, tap -> d2), tail 128/1 mirrored x32 from the bn diode 4/1 | 4 |
| vga_load | first stage's pfet mirror (16/1), second stage pfet 24/1 on a 60/1 sink (x15 of nb2), Miller 0.43 pF with 3.4 kOhm | 6 |
| vga_fb | feedback: R1 one strip, R2 fifteen: 1 + R2/R1 = 16 by a count of identical strips | 16 |
| vga_half | ladder (N - 1 sections and a 2R termination, a dummy strip at each end, one closed P+ ring), N segment pairs on bn0..bn(N-1), load, feedback | 80 |
| vconv_stage | conveyor stage: pfet pair 128/0.5 (16 fingers) in its own n-well tied to its tail (no body effect), tail 8/2 at 5 uA | 3 |
| vconv_mirror | link to the next stage: nfet diode and mirror, pfet diode (the next tail's gate) | 3 |
| vconv_in | bias inputs: ib (2 uA) into an nfet diode, x2.5 into the first tail; the nb2 diode of the second stages | 4 |
| vga_conv | N - 1 stages and N - 2 links: stage j gives its tail to bn(N-1-j) below vr_j and passes it on above | 43 |
| vga | the conveyor and four halves XHIP XHIM XHQP XHQM (I and Q channels, pseudo-differential) | 363 |

Pins of vga: `vip vim vqp vqm vc vcm ib nb2 vdd vss vr0..vr6 oip oim oqp oqm`. ib and nb2 take two of bias's 2 uA
outputs; with bias disabled both are zero and the VGA carries leakage only.

**Why these sizes.** Each tap's conveyor current (5 uA) feeds the bn diodes of that tap in all four halves (1.25 uA
each, 4/1: together the 16/1 the conveyor pair's headroom at ss_hot needs, note section 4), and each half's tail
mirrors it x32 to 40 uA, so I and Q, and the two halves of a channel, see the same weights in every transition. The
second stage is sized so that d2 sits where d1 does (no systematic offset): 30 uA in 24/1 against 20 uA in 16/1.

## Layout

284.5 x 154.2 um (0.0439 mm2; the note estimated 0.0158 mm2 for the four halves, which come to 0.0307 mm2: the
segment tails, W/L 128/1 in 16 fingers, are most of a half, and the ladder-and-feedback row is narrower than the
segment row). I halves above the conveyor, Q halves below it mirrored, P and M mirrored about the vertical axis; each
segment pair's inputs ABBA; each ladder with its end dummies inside one closed P+ ring, which flow/guard.py checks
around each of the four ladders of vga (a ring per group of ladder units). DRC 0 on both decks for every cell, LVS
with pins and sizes, no black box of our own cells.

## Benches

| bench | figures | second method |
|---|---|---|
| tb_vga_law | the law at 1 MHz over Vc (20 mV steps; 40 mV on the extracted view), references and vcm from bias's tb_bias_dc of the same view and corner: range within +-1 dB and +-1.5 dB (band crossings interpolated), conformance against the +-1 dB line over the central 30 dB of the law's span, slope and its variation, falling steps, gain at the full tap, droop against 10 kHz, the conveyor's window, supply current, current with bias off | the low-frequency law from two dc sweeps of Vc with vip at vcm -+ 0.1 mV, every figure recomputed (schematic) |
| tb_vga_tran | - | tones at both range ends and the top against AC; the mean supply current; the window by a staircase of vr6 |
| tb_vga_loop | closed-loop bandwidth and phase margin per half over 15 Vc points (from the pins: T = x / (1 - x), x the response over its low-frequency value) | tb_vga_mb: Middlebrook's double injection at a cut of fb (schematic); tb_vga_step: transient tones |
| tb_vga_thd | distortion at the squarer level of each channel's differential output (what the Gilbert quad takes; each half's even harmonics cancel there), worst of four Vc points; each half's printed | a DFT of the samples against ngspice's fourier |
| tb_vga_mc | 30 runs, seed 20261216: I/Q gain and phase match at 1 MHz, output offset of each half | dc-sweep offset and transient tones on a subset |

**Cost of the extracted view.** vga extracts to 1165 devices (one per finger), 15548 R and 5610 C
(build/reports/pex_vga.txt), and every operating point ends in dynamic gmin stepping, on the schematic as well
(ngspice's notes in each run's ngspice.err); each result's sim_s line says what its corner cost. Source stepping
landed on other solutions at some Vc points, so it is not used. The law is therefore sampled at 40 mV on the
extracted view, the method cross-checks are judged on the schematic, and CI runs the extracted view at tt only
(`ci_pex_corners`: the issue's short form); `make` runs every corner of both views.

## Rows it misses

vga_range asks for 33 dB within +-1 dB of the best line: the schematic gives 33.1 .. 35.0 dB over the corners, the
extracted view 32.5 .. 34.9 dB, short of it at ss_hot and sf_hl (32.5 dB). vga_pm_tran_xcheck holds the phase margin
from transient tones to within +-1 deg of the AC margin: at ss_hot it reads -1.12 deg (schematic, tb_vga_step).
Both rows stay misses (`spec/misses.tsv`, `make unmet`) until the VGA meets them.

## Planted faults

`make faults` plants each (deliberate test bugs in `tests/faults/vga/`, `vga_half/` and `vga_seg/`, applied to a copy)
and prints the figure its gate read (build/reports/faults.txt); `make` does not run them.

| fault | what | caught by |
|---|---|---|
| vga_tap_ratio | XU3 of every half on a ladder unit whose series strip is twice as long (t4 = t3 / 3) | vga_slope, vga_slope_var: the best line takes the extra 3.5 dB (a third instead of a half) up as slope, while the conformance moves too little to catch it |
| vga_ref_swap | vr2 and vr3 swapped at conveyor stages 2 and 3 | vga_range, vga_conformance |
| vga_seg_spacing | a metal1 bar 0.10 um above the pair's fb bar in vga_seg | DRC, Magic and KLayout |
| vga_half_short / vga_half_open | vin shorted to vcm; the out track cut beside its pin | LVS |
