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

## The gain-control port (issue 19): where the lag comes from

A study on the schematic, not yet a change of the cells: `hand/gcp_study.tcl` measures the transfer from Vc to the
VGA's tail currents and names the nodes that make its lag; it then measures the same for candidate changes. Each
candidate is a set of element edits applied to a copy of build/netlist/vga.spice (the whole hierarchical netlist,
as `make netlist` builds it), and tb_vga_law runs on that copy through `flow/bench.tcl -netlist`. The product cells
are unchanged. The decks use the references and vcm from bias's tb_bias_dc at the same corner, as tb_vga_law does.
Ideal sources drive Vc, ib and nb2. They are stimulus only.

Run: `tclsh hand/gcp_study.tcl` then `tclsh hand/gcp_study.tcl -cands "base I2T4W I2T4WP" -sim 0 -law 0 -extra "tb_vga_loop tb_vga_mc"` (full form: every spec corner, schematic view), sources at commit df1f43f (branch i19-study), corners sch tt ss_hot ff_cold sf_hl fs_lh, seed none (tb_vga_mc: Monte Carlo seed 20261216, 30 runs, tt).

The runs were made in three batches while candidates were being added (the decks of base, T4 and T8 from 72e692b,
those of I2, I2T4, I2T4W and I2T8W from 55629b9, I2T4WP from df1f43f). The deck text is the same in all three, and
tb_vga_law's headers read "-dirty" for some runs because the study script was edited while they ran. tb_vga_law on
the unedited copy gives what make's results at c196c0f give (range 33.5519 dB at tt, tb_vga_mc 0.126372 dB).

**What is measured.** (1) ac from Vc to the tail current of each segment of the half I+. A 0 V source sits in series
with each tail's drain in a probe copy, and 0 V sources sit between the conveyor's outputs and bn0..bn7. The sweep runs
over Vc from 0.06 to 0.70 V in 20 mV steps, at 20 points a decade from 10 kHz to 100 MHz. The port is P(f) = sum_k 2^-k
H_k(f): tap k is attenuated 2^-k by the ladder, and a segment's gm follows its tail current. As a check of those
weights, the low-frequency port over sum_k 2^-k I_k, in dB/V, reads 70.2 .. 71.8 dB/V on average over vr1..vr5 on
today's vga against the law's 70.2 dB/V (14.24 mV/dB). (2) For each node (the tap lines bn_k, which carry the four
halves' bn diodes and segment tails; the conveyor's nfet diodes ps_j and pfet diodes pb_j; each stage's tail): 1 A of ac
current is injected at 10 kHz into that node alone. That gives R = 1 / Re Y, C = Im Y / w and the node's own pole 1 / (2
pi R C). (3) A second method: a step of Vc, 1 mV centred on the point, and the response s(t) of each tail current, with
H(f) = sum (s_i - s_(i-1)) exp(-j w t_i) / 1 mV.

The port's "pole" below is the single pole that would give its worst phase at 0.6 MHz:
0.6 MHz / tan(-phase). The script also prints f45 (where the phase has fallen 45 deg) and a two-pole, one-zero fit.
The fit misses by up to 60 % at the Vc points where a tap far from its transition adds a slow doublet, so the phase
figures are the ones to read. ngspice's `pz` was tried on the whole vga and did not work: KLU refuses pz, and the
sparse solver had not finished after 5 minutes.

### Today's port

| corner | worst phase at 0.2 / 0.6 MHz (deg) | at Vc (V) | single pole giving it (MHz) | f45 lowest (MHz) |
|---|---|---|---|---|
| tt | -26.0 / -57.2 | 0.18 | 0.387 | 0.40 |
| ss_hot | -22.5 / -63.3 | 0.12 | 0.301 | 0.36 |
| ff_cold | -22.2 / -48.5 | 0.18 | 0.531 | 0.52 |
| sf_hl | -26.7 / -57.6 | 0.18 | 0.381 | 0.39 |
| fs_lh | -25.6 / -56.6 | 0.18 | 0.395 | 0.41 |

Between vr1 and vr5 the phase repeats every reference step: about -16 / -40 deg just above a reference and
-24 / -50 deg 40 .. 60 mV above it (tt). Only above vr5 does it fall off (-8 / -24 deg at vr5 + 40 mV).

**Where the lag comes from.** The slow nodes are the tap lines bn_k, not the conveyor's mirrors. Each bn line carries
2.1 .. 2.9 pF (the gates of four 128/1 segment tails and four 4/1 diodes), and its resistance is that of the diodes at
the line's current: about 45 kOhm uA at tt, so 21 kOhm at 2 uA. A line's pole is therefore about 1.3 MHz per uA of its
conveyor current at tt (1.1 at ss_hot). At any Vc three to five lines carry current, most of them a fraction of a uA.
The conveyor's nodes carry 0.09 .. 0.35 pF and sit at about 10 .. 146 MHz whenever they carry 1 uA or more. They slow
down only where they carry almost nothing. That is the path to the next-but-one tap (ps5, pb6 and the stage tail tail6
at 0.08 uA: 1 .. 3 MHz), and it adds a slow doublet. The port is a difference: the tap losing current moves at once (its
own line), while the tap gaining it, with twice the weight, follows through the lines. That places a right-half-plane
zero at 1.6 .. 6 MHz in the fit (Vc from vr0 to vr5), and the port lags more than any one tap carrying most of the
change. Nodes at Vc = vr3 + 40 mV (I: the conveyor's current through the node; f: the node's own pole; nodes at 10 MHz
and above are left out, the whole table is build/gcp_study/summary.md):

| node | tt: I uA, R kOhm, C pF, f MHz | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|
| bn1 | 0.076, 531, 2.14, **0.14** | 0.099, 561, 2.10, **0.135** | 0.068, 425, 2.23, **0.168** | 0.070, 559, 2.12, **0.134** | 0.078, 510, 2.16, **0.145** |
| bn2 | 0.953, 45.5, 2.61, **1.34** | 0.933, 60.5, 2.50, **1.05** | 0.949, 37.0, 2.73, **1.58** | 0.914, 46.9, 2.59, **1.31** | 0.977, 44.3, 2.63, **1.37** |
| bn3 | 2.09, 21.3, 2.78, **2.68** | 1.97, 28.4, 2.67, **2.10** | 2.38, 16.2, 2.94, **3.35** | 2.03, 21.9, 2.75, **2.64** | 2.15, 20.8, 2.83, **2.71** |
| bn4 | 1.53, 28.1, 2.72, **2.08** | 1.50, 35.8, 2.62, **1.70** | 1.54, 24.5, 2.84, **2.29** | 1.50, 28.9, 2.70, **2.04** | 1.58, 27.4, 2.76, **2.11** |
| bn5 | 0.527, 76.9, 2.51, **0.823** | 0.581, 88.0, 2.44, **0.741** | 0.423, 81.8, 2.58, **0.756** | 0.514, 79.4, 2.50, **0.803** | 0.546, 74.7, 2.53, **0.842** |
| bn6 | 0.106, 355, 2.23, **0.201** | 0.146, 331, 2.21, **0.218** | 0.077, 413, 2.26, **0.171** | 0.103, 370, 2.21, **0.194** | 0.111, 343, 2.24, **0.207** |
| ps5 | 0.076, 609, 0.091, **2.88** | 0.101, 638, 0.091, **2.74** | 0.069, 493, 0.091, **3.53** | 0.071, 640, 0.091, **2.72** | 0.079, 586, 0.090, **3.03** |
| pb6 | 0.076, 774, 0.094, **2.20** | 0.101, 709, 0.091, **2.47** | 0.069, 621, 0.102, **2.51** | 0.071, 814, 0.093, **2.11** | 0.079, 744, 0.094, **2.28** |
| tail6 | 0.076, 550, 0.294, **0.98** | 0.101, 521, 0.312, **0.98** | 0.069, 552, 0.284, **1.02** | 0.071, 577, 0.295, **0.94** | 0.079, 530, 0.294, **1.02** |
| tail5 | 1.03, 50.9, 0.294, **10.6** | 1.03, 55.2, 0.301, **9.58** | 1.02, 45.5, 0.300, **11.6** | 0.984, 52.5, 0.293, **10.4** | 1.06, 49.6, 0.296, **10.9** |

ps0..ps4 (0.09 pF), pb0..pb5 (0.12 .. 0.15 pF) and tail0..tail4 (0.30 .. 0.35 pF) are at 17 .. 146 MHz at every
corner.

### Second method

The port's phase from the step of Vc, against the ac, at four Vc points per corner:

| corner | 0.2 MHz, ac / step (deg), at vr1+40, vr3+20, vr3+40, vr5+40 mV | 0.6 MHz, ac / step |
|---|---|---|
| tt | -24.6/-26.9, -15.2/-18.1, -23.2/-25.5, -7.8/-8.1 | -40.8/-42.8, -41.6/-44.5, -38.7/-40.8, -23.7/-24.1 |
| ss_hot | -28.2/-31.0, -20.1/-23.4, -26.7/-29.5, -9.8/-10.3 | -49.0/-51.6, -49.4/-52.8, -46.9/-49.5, -29.2/-29.7 |
| ff_cold | -21.6/-23.4, -13.7/-16.0, -20.8/-22.6, -6.4/-6.7 | -36.2/-37.8, -36.0/-38.4, -34.5/-36.1, -19.8/-20.1 |
| sf_hl | -24.6/-26.9, -15.3/-18.3, -23.1/-25.5, -8.0/-8.4 | -40.9/-43.0, -42.5/-45.6, -39.0/-41.1, -24.3/-24.7 |
| fs_lh | -24.6/-26.8, -15.1/-18.0, -23.2/-25.5, -7.6/-7.9 | -40.6/-42.6, -40.8/-43.7, -38.5/-40.5, -23.2/-23.5 |

The two agree to within 3.4 deg, with the same sign and a lag of the same size, so a factor of 2 or a wrong sign
would show. The step always reads 0.3 .. 3.4 deg more lag. For the single taps, the step reads about 5 % more phase at
0.2 MHz and about 2 % more at 0.6 MHz (tap 4 at tt vr1+40 mV: -10.8 / -11.2 and -32.3 / -32.8 deg). The exception is a
tap that barely passes the 10 % share for being listed and lags past -120 deg at 0.2 MHz: there the two differ by up
to 14 / 20 deg (tap 1 at vr3+20 mV). The cause of the systematic few degrees was not found. A 1 mV step that is not
centred on the point gave the same figures.

### Candidates

Each candidate is a set of element edits of the vga netlist (`gcp::cands` in the script). Columns: the port's worst
phase at 0.6 MHz over vr0..vr6 and the single pole that would give it, per corner; then the worst corner's value of
tb_vga_law's figures against their rows (vga_range at least 33 dB, vga_window at least 50 mV, vga_idd at most 500 uA,
vga_slope_var at most 7 %, vga_conformance at most 0.75 dB). vga_mono (0 falling steps), vga_slope (14.14 .. 14.83
mV/dB) and vga_gain_max (23.73 .. 23.97 dB) hold for every candidate. vga_droop_var holds for every candidate except
I2T8W at ss_hot (0.103 dB against 0.1).

| cand | edits | tt | ss_hot | ff_cold | sf_hl | fs_lh | range min | window min | idd max | slope_var max | conf. max |
|---|---|---|---|---|---|---|---|---|---|---|---|
| base | today's vga | -57.2, 0.39 | -63.3, 0.30 | -48.5, 0.53 | -57.6, 0.38 | -56.6, 0.40 | 33.04 | 63.2 | 378.7 | 0.43 | 0.37 |
| I2 | conveyor at 10 uA: vconv_in XNI0 W 20, XPD0 W 16; vconv_stage XMT W 16; vconv_mirror XND, XNM W 8, XPD W 16; vga_seg XMD W 8 (x16) | -43.1, 0.64 | -48.0, 0.54 | -35.4, 0.84 | -43.3, 0.64 | -42.7, 0.65 | 32.79 | **40.8** | 445.9 | 0.84 | 0.38 |
| T4 | vga_seg XMT W 64 L 0.5 nf 8, XMD W 2 L 0.5 (x32) | -43.6, 0.63 | -48.6, 0.53 | -36.8, 0.80 | -43.3, 0.64 | -43.6, 0.63 | 32.84 | 63.6 | 420.1 | 0.74 | 0.36 |
| T8 | vga_seg XMT W 32 L 0.5 nf 4, XMD W 1 L 0.5 (x32) | -40.9, 0.69 | -44.8, 0.60 | -34.4, 0.88 | -40.9, 0.69 | -40.9, 0.69 | 32.38 | 64.2 | 468.2 | 1.01 | 0.42 |
| I2T4 | I2, vga_seg XMT W 64 L 0.5 nf 8, XMD W 4 L 0.5 (x16) | -33.2, 0.92 | -36.7, 0.81 | -28.2, 1.12 | -34.2, 0.88 | -32.4, 0.95 | 32.67 | **40.9** | 460.4 | 1.10 | 0.36 |
| **I2T4W** | I2T4 with the conveyor's mirrors at L 1: vconv_in XPD0 16/1; vconv_stage XMT 16/1; vconv_mirror XND 4/1, XNM 4/1, XPD 16/1 | -26.9, 1.18 | -31.2, 0.99 | -23.1, 1.41 | -27.7, 1.15 | -26.8, 1.19 | 32.67 | 61.4 | 454.1 | 1.20 | 0.37 |
| I2T4WP | I2T4W, vconv_stage XMA, XMB W 64 nf 8 | -24.8, 1.30 | -28.0, 1.13 | -19.0, 1.75 | -25.2, 1.27 | -24.4, 1.32 | 32.30 | **40.5** | 451.0 | 1.14 | 0.41 |
| I2T8W | I2T4W, vga_seg XMT W 32 L 0.5 nf 4, XMD W 2 L 0.5 (x16) | -25.4, 1.27 | -28.2, 1.12 | -20.3, 1.62 | -25.5, 1.26 | -25.0, 1.28 | 32.41 | 61.7 | 487.1 | 0.86 | 0.40 |

Per corner for I2T4W (base in brackets): vga_range 33.23 (33.55), 32.67 (33.04), 35.20 (35.28), 33.32 (33.62), 33.15
(33.48) dB; vga_window 80.2 (89.0), 80.0 (86.4), 102.7 (126.3), 61.4 (63.2), 98.7 (117.5) mV; vga_idd 428.6
(360.6), 433.8 (373.3), 434.9 (361.7), 404.1 (343.0), 454.1 (378.7) uA. tb_vga_loop on I2T4W: vga_bw 6.08 .. 12.60
MHz (base 6.48 .. 12.71), vga_pm 68.1 .. 72.4 deg (68.3 .. 72.9). tb_vga_mc at tt: I/Q gain sigma 0.128 dB (base
0.126), phase sigma 0.103 deg (0.086), output offset sigma 40.0 mV (40.1). I2T4WP gives the same within 0.02 dB,
0.001 deg and 0.2 mV.

What the candidates show:
- A line's pole scales with its current over its capacitance, and so does every conveyor node's. Shrinking the tap
  lines alone (T4: 0.61 .. 0.79 pF per line, the poles of the lines x3.4) moves the port by x1.6 to x1.8 only. What is
  left is the conveyor's nodes at low current and the far taps' doublets. Doubling the current alone (I2) is the same
  x1.7, because I2 also doubles the mirrors' gates.
- Both levers together, with the conveyor's mirrors at L 1 so that their gate area does not grow with the current
  (I2T4W), give x2.7 .. x3.3 (0.99 MHz at ss_hot, where base has 0.30 MHz). The conveyor's pairs at half size (I2T4WP)
  or the tails at an eighth (I2T8W) add 10 .. 25 % more. I2T4WP loses the window (40.5 mV at sf_hl: the pair's Vsg grows
  at four times the current density). I2T8W puts the supply current at 487 uA, 13 uA from vga_idd, and its vga_droop_var
  at ss_hot reads 0.103 dB against 0.1.
- In I2 and I2T4 the window falls to 41 mV at sf_hl: at 10 uA the pair's Vsg grows by about 22 mV. In I2T4W the stage
  tails at 16/1 (W/L 16, half I2's current density) take that back (61 mV at sf_hl).
- Every candidate lowers vga_range at ss_hot, which is 33.04 dB on today's schematic and already a miss on the
  extracted view. At 10 uA the conveyor's pairs (and the tails at L 0.5) bend the law's ends more: I2T4W reads 32.67 dB
  at ss_hot.

### Recommendation and what it costs

I2T4W. As edits: vconv_in XNI0 W=20 (L 2), XPD0 W=16 L=1; vconv_stage XMT W=16 L=1; vconv_mirror XND W=4 L=1, XNM
W=4 L=1, XPD W=16 L=1; vga_seg XMT W=64 L=0.5 nf=8, XMD W=4 L=0.5. The generators cells/<cell>/<cell>_sch.tcl hold
these sizes. It keeps vga_window (61.4 mV at sf_hl), vga_idd (454 uA at fs_lh), vga_slope_var, vga_conformance,
vga_bw, vga_pm and the Monte Carlo rows on the schematic.

It costs 60 .. 75 uA of supply current (twice the conveyor's current), a quarter of the segment tails' gate area
(each half's layout shrinks), and vga_range at ss_hot: 32.67 dB against 33 (base 33.04). It does **not** reach the
aim. The port's worst single-pole equivalent is 0.99 .. 1.41 MHz over the corners against the 3 MHz aimed at, and
its worst phase at 0.6 MHz is -23 .. -31 deg (base -49 .. -63). No candidate tried puts the lag above 3 MHz inside
vga_idd. What is left after I2T4W is in the far taps' lines at 0.1 .. 0.4 uA (0.6 .. 0.7 pF) and in the stages'
tail nodes (0.28 pF, from the 128/0.5 pairs) at the same currents. A further factor of about 3 needs a change of
structure rather than of sizes, for example sharper transitions (fewer taps in conduction at once) or a standing
current in each line and stage. None of these was tried.

### Not run, not done

- No product cell was changed: no schematic, netlist view or layout. The lead integrates.
- Only the schematic view. The extracted view was not run (vga_range there is already 32.5 dB at ss_hot and sf_hl on
  today's vga).
- On the candidates only tb_vga_law (all corners), tb_vga_loop (all corners, I2T4W and I2T4WP) and tb_vga_mc (tt)
  were run. tb_vga_tran, tb_vga_thd, tb_vga_step and tb_vga_mb were not, nor the loop's or the detector's benches. The
  loop at the note's gm, loop_fc, det_fc and settle_en_x with a faster port are not known yet.
- The vga_range loss at ss_hot on the candidates was not analysed further.
- The systematic 0.3 .. 3.4 deg between the step and the ac was not explained.
- pz did not finish. The per-node poles are single-node R C figures, and the port's poles are read from its phase.
