# mux: the analog test mux and its pad buffer

The tile's test path (issue 20): one of the detector's observed nodes, selected by the trim register's msel bits,
through a transmission gate to a unity-gain buffer that drives the analog pad. The schematic is written by
`cells/mux/mux_sch.tcl` (its comments say what every device does), the layout by `cells/mux/mux.tcl`. Limits: the
`mux_*` rows of `spec/spec.tsv`; figures per corner: `docs/datasheet.md`; the lab's use of it:
`docs/measurement-plan.md`.

Pins: `en m0 m1 vc vref vsq vdd vss aout`. en is the detector's enable (the tile ties them), m1 m0 are the
register's msel[1] msel[0].

The select, msel = 2 m1 + m0:
- msel 0 (the reset value): switch XTN0 / XTP0, aout follows Vc, the detector's output;
- msel 1: switch XTN1 / XTP1, Vref, the loop's set point;
- msel 2: switch XTN2 / XTP2, vsq, the squarer's output;
- msel 3: XPK (nfet to vss) parks the buffer's input at vss; the output stage bottoms out a few mV above vss.

## Circuit

| part | devices | what |
|---|---|---|
| decoder | XIEP/XIEN, XI0P/XI0N, XI1P/XI1N (inverters), XD<k>PA/PB/NA/NB (NOR2, k = 0..3), XC<k>P/XC<k>N (complements) | static CMOS: s<k> high selects input k, s<k>b its complement |
| switches | XTN0..2 (nfet 3/0.15), XTP0..2 (pfet 8/0.15), XPK (nfet 0.5/0.15) | transmission gates into bi, the buffer's input |
| bias | XMPB (pfet diode 4/2), XRB (high-po 0.35, 270 um), XMNE (enable), XMPE (pull-up of pb while disabled) | about 2 uA at tt |
| buffer | XMT (pfet tail), XMPA/XMPB2 (pfet pair 16/2), XMNA/XMNB (nfet mirror 4/8, two fingers); XMPN, XMNN, XMTN (nfet tail), XMNP1/XMNP2 (nfet pair 16/2), XMPD/XMPM (pfet mirror 8/4, two fingers); XMN5 (nfet 24/2), XMP6 (pfet source 24/2, 1:6 of pb) | complementary input pairs sharing o1, a common-source output stage into aout |
| compensation | XCC0..2 (MiM 26 x 26 um, about 4 pF), XRZ (high-po 0.35, 15 um) | Miller capacitor with its nulling resistor, o1 to aout |
| disabled | XMNO, XMND, XMNBO | o1, aout and nb held at vss; with XMNE open and XMPE pulling pb to vdd every branch is off |

The pad's 20 pF (`c_pad`, spec/conditions.tsv) stays behind the buffer: the detector's nodes see their switch
(2.9 fF on an unselected input, 33 fF on the selected one with the buffer's input: an AC analysis of the input's
current at tt on the schematic, a scratch deck of the prototype with these switches) and never the pad. The design
note (docs/hand-analysis.md section 10) put 20 pF on
Vc at a crossover of 0.33 MHz; the detector benches' load on each observed output, c_det_out (5 fF), holds for the
unselected inputs.

## Why it is drawn so

Each choice against its alternatives, by the mux's own benches on variants of its schematic netlist
(`hand/mux_variants.tcl`: each variant a copy of `cells/mux/mux.spice` with lines replaced, removed or added; the
script's header says what each variant is):

Run: `tclsh hand/mux_variants.tcl -j 6` (full form of this study: every variant of the script at the corners its table gives, the schematic view, each bench `tclsh flow/bench.tcl BENCH sch CORNER -netlist build/mux_variants/var/VARIANT.spice`), sources at commit 2eb8a58, corners sch tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216 (30 runs).

| variant | what changes | figure | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|---|---|
| base | the product | ron_kohm | 3.153 | 3.967 | 0.999 | 3.889 | 2.606 |
| sw_1_2 | switches nfet 1 / pfet 2 um | ron_kohm | 12.16 | 14.88 | 3.701 | 13.76 | 10.62 |
| sw_2_6 | switches 2 / 6 um | ron_kohm | 4.570 | 5.762 | 1.530 | 5.526 | 3.836 |
| sw_2_8 | switches 2 / 8 um | ron_kohm | 3.928 | 4.986 | 1.484 | 4.792 | 3.274 |
| sw_3_6 | switches 3 / 6 um | ron_kohm | 3.718 | 4.826 | 1.019 | 4.359 | 3.093 |
| base | the product | settle_us | 3.155 | 3.960 | 2.275 | 3.400 | 2.840 |
| pfet_only | the pfet pair alone | settle_us | 9.240 | 12.91 | - | - | - |
| base | the product | offset_tran_diff_mv | 0.009 | 0.0082 | 0.009 | 0.012 | 0.010 |
| pfet_only | the pfet pair alone | offset_tran_diff_mv | 5.700 | 6.011 | - | - | - |
| base | the product | offset_mv | 0.370 | 1.262 | 0.564 | 0.553 | 0.345 |
| mirror_l8 | the pfet mirror XMPD/XMPM at 4/8 | offset_mv | - | 19.08 | - | - | - |
| base | the product | idd_ua | 19.88 | 16.46 | 26.24 | 16.96 | 23.81 |
| rb_230 | the bias resistor at 230 um | idd_ua | - | - | 30.09 | - | - |
| base | the product | gain_f1_db | -4.758 | -10.87 | -1.363 | -4.800 | -4.655 |
| cc_small | one Miller MiM of 14 x 14 um | gain_f1_db | 1.426 | 3.522 | - | - | - |
| cc_small | one Miller MiM of 14 x 14 um | settle_us | 6.035 | 6.315 | - | - | - |
| degenerated | the first form (below) | offset_sigma_mv | 5.857 | - | - | - | - |

- **Switch widths.** The on-resistance over 0 .. 1 V (mux_ron, 5 kOhm) is worst where both devices are weak, near
  0.85 .. 1 V: the nfet's body effect, the pfet's small Vsg; ss_hot (vdd 1.62 V, 125 C) is the worst corner. Of
  the widths tried only 3 / 8 leaves a fifth of the limit for the extraction (3.97 kOhm at ss_hot; 4.04 extracted).
  An unselected switch adds 2.9 fF to its input.
- **Input pairs.** With the pfet pair alone the tail pfet XMT falls into triode near the top of the range (vc 1 V
  puts the pair's sources within a few mV of vdd): the 1 V slot of tb_mux_dc's transient has not settled after
  20 us (5.7 mV off the operating point at tt), and the 0.1 to 0.9 V step takes 9.2 us at tt and 12.9 us at
  ss_hot, past mux_settle's 10 us. Vc reaches the loop's clamp (loop_vc_max, up to 0.95 V) and the switches are
  specified to 1 V, so the buffer has a second, nfet pair on its own tail; the two pull o1 the same way (the nfet
  pair's mirror diode sits on the feedback side). With both it follows from 0.05 V to 1 V at every corner.
- **Offset under mismatch.** The first form, a pfet pair of 8/1 degenerated by 20 um of high-po from the tail to
  each source (to lower the first stage's gm) over an nfet mirror of 2/2, reads 5.9 mV of offset sigma: the
  degeneration multiplies the mirror's mismatch at the input. Without degeneration, pairs of 16/2 and long
  mirrors (nfet 4/8, pfet 8/4, two fingers each) read 1.46 mV at the worst of three levels (tb_mux_mc,
  mux_offset_sigma; the pfet
  pair alone at 0.05 V is the worst).
- **The pfet mirror's length.** At L 8 (W 4) its diode needs so much Vsg at ss_hot that the nfet pair's drain falls
  below saturation at vc 1 V: 19 mV of offset there. At 8/4 the offset at ss_hot is 1.26 mV.
- **Compensation.** With 20 pF on aout the output stage's pole sits near the first stage's crossover: the Miller
  capacitor must be large against I_tail CL / I6 (the current ratio of the two stages times the load). One MiM of
  14 x 14 um peaks the response (+1.4 dB at 1 MHz at tt, +3.5 dB at ss_hot) and rings: 6.0 us to settle against
  3.2 us. Three units of 26 x 26 um (about 4 pF; a MiM side is at most 30 um in the kit) with 15 um of high-po in
  series (XRZ) settle monotonically.
- **Current.** The bias resistor at 230 um puts mux_idd at 30.1 uA at ff_cold, past its 30 uA; at 270 um it reads
  26.2 uA, the settling still well inside its limit.

## Layout

`cells/mux/mux.tcl` draws the cell flat with the row library `cells/rowgen` (bias's rows, channels, trunks and edge
pins, moved into a library for the mux; bias's layout came out identical): eight rows, bottom up the decoder's
pfets and nfets, the switches' nfets and pfets (gates facing across one channel), the analog nfets (the nfet pair and
the nfet mirror common-centroid ABBA), the analog pfets (the pfet pair and the pfet mirror ABBA), the two resistors
in a P+ ring, and the three MiM
units on top with nothing under them. Pins: vdd vss en m0 m1 on the left edge, vc vref vsq aout on the right
(metal3). The buffer's input bi carries a plain label, so the extracted view keeps its name (tb_mux_dc injects its
test current there). 89.40 x 128.34 um; DRC clean on both decks, LVS matches with sizes, the extraction holds 80
devices (fingers), 1780 resistors and 773 capacitors (make's reports).

Not done, with the reason:
- The MiM row sets the width (three 26 um units side by side); the device rows are 24 to 38 um wide, so about 40 %
  of the cell is empty. The caps beside the row stack would make it about 70 x 100 um; the row library places
  rows only one above the other.

## Figures

Per corner in `docs/datasheet.md` (rows mux_ron, mux_offset, mux_settle, mux_idd, mux_idd_off, mux_route,
mux_offset_sigma; their cross-checks in `docs/xcheck.md`).

The buffer's closed-loop response (tb_mux_tran's extras, vc to aout at 0.1 V into 20 pF), from `make -j7` (full
form) at commit 961ce09bbd, every spec corner, schematic / extracted:

| corner | bw_mhz | gain_f1_db (1 MHz) | gain_f2_db (2 MHz) | gain_f4_db (4 MHz) |
|---|---|---|---|---|
| tt | 0.766 / 0.773 | -4.76 / -4.72 | -12.13 / -12.18 | -21.40 / -21.66 |
| ss_hot | 0.386 / 0.385 | -10.87 / -11.00 | -19.96 / -20.20 | -29.89 / -30.44 |
| ff_cold | 1.451 / 1.485 | -1.36 / -1.26 | -5.48 / -5.33 | -13.53 / -13.51 |
| sf_hl | 0.781 / 0.794 | -4.80 / -4.74 | -12.88 / -13.00 | -22.62 / -23.05 |
| fs_lh | 0.761 / 0.762 | -4.66 / -4.66 | -11.39 / -11.43 | -20.24 / -20.39 |

The pad thus carries the tone's ripple lines attenuated. A ripple read at the pad is
divided by these (docs/measurement-plan.md, sections 6 and 7). A faster buffer into 20 pF needs its output pole
several times higher: about 1.5 mS in XMN5, some 60 uA, twice mux_idd's limit.
