# bias: reference, conveyor references, Vref trim DAC, vcm, start-up and enable

The block every other block takes its currents and levels from, and the one that sets the log slope over the
corners (the VR spacing). Schematic `cells/bias/bias.sch` (netlist view `bias.spice`), layout generator
`cells/bias/bias.tcl`, benches `tb_bias_dc`, `tb_bias_start`, `tb_bias_ramp`, `tb_bias_mc`, planted faults in
`tests/faults/bias/`. Limits: the `bias_*` rows of `spec/spec.tsv`; figures per corner: `docs/datasheet.md`. The measured
figures in this note (tb_bias_dc, tb_bias_start, tb_bias_ramp on both views at every spec corner, tb_bias_mc) are
those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

## Pins

`vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3`

| pin | what |
|---|---|
| en | enable (1.8 V logic); low turns every branch off |
| t0..t3 | trim code of Vref, t0 the LSB; from the trim register (reset code 8 = t3 high) |
| vr0..vr6 | conveyor references, VR0 = 0.120 V, spacing 79.8 mV (tt, schematic): each drives one conveyor pair gate |
| vmid | mid-scale (0.360 V at tt, = VR3) for the pre-charge of the loop capacitor; high impedance (a buffer's gate) |
| vref | the loop comparator's reference, 0.200 V at code 8 (tt), 16 geometric codes of 0.40 dB (in power) |
| vcm | common mode of the inputs and ladders, 0.900 V at tt, buffered |
| ib0..ib3 | reference currents, 1.93 uA each at tt (2 uA nominal), sourced into a block's nfet diode (V_x / R: they track the strings) |

## The circuit

**Reference V_x.** A beta multiplier: nfet diode MN1 (W/L 8/2) against MN2 (eight of them, 64/2, on R1 = 40 um of
res_high_po_0p35), mirrored by the pfets MPA/MPB (8/2), carries dVgs / R1 per branch. MPA's copy runs through R3
(91 um) into MN1, so the top of R3 sits at V_x = Vgs(MN1) + (R3/R1) dVgs: a falling Vgs plus a PTAT term whose
ratio of resistors nulls the drift. At this current density the null lies at R3/R1 = 2.2 (dVgs is reduced by MN2's
source resistor and body). V_x = 0.758 V at tt (the spacing times 19/2); its drift over temperature at one process
corner is not a bench of its own: the spec corners mix temperature with process and supply.

**The strings.** An nfet amplifier (XMA1/XMA2 on a 7.4 uA tail, pfet mirror load) forces V_x onto the tap sx of
the VR string through the pass pfet XMP: the string current is V_x / R and every tap is a ratio of identical
res_high_po_0p69 strips (L = 7 um) times V_x: VR0 three strips up, two strips per spacing, sx at 19, the top
(vcm's reference) at 22.56 strips. The spacing is therefore V_x x 2/19: the reference's spread is the slope's,
and nothing of the sheet resistance or its corner is left. A second string from the same top (res_high_po_0p35,
2 uA) carries the 16 Vref taps at exact geometric ratios (each segment drawn to its own length: 0.2 V x
10^((k-8) x 0.04)) and vmid; a binary tree of nfet switches (t0 at the taps, t3 at the output) selects one. Miller
compensation with a nulling resistor (XCC 12 x 12 um, XRZ2) keeps the string loop stable (no bench measures its
phase margin; tb_bias_start's enable step and tb_bias_ramp show the settling).

**vcm.** A two-stage buffer (nfet pair on 7.4 uA, pfet common source with an nfet sink) in unity gain from the
string top; XCB 24 x 24 um with XRZ compensates it into 2 pF (c_vcm of spec/conditions.tsv).

**Outputs.** ib0..ib3 are pfets on the pass device's gate (W 3.7 against the pass's 24): currents of V_x / R.

**Start-up and enable.** MS1 pulls the core's pfet gates low while MS3 (a copy of MN1's current) lets the weak
pfet MS2 hold its gate high, i.e. while the core carries no current; once it does, MS3 wins and MS1 is off. Enable
low pulls the pfet gates (pg, the pass gate, the buffer's output gate) to vdd and the nfet gate line ng to ground,
and turns MS2 off: what remains is leakage (tb_bias_dc: 0.36 nA at tt and 6.3 nA at ss_hot on the schematic, 0.39 and
7.5 nA extracted).

## What the corners do, and the limits the block misses

The spacing follows V_x alone, and V_x moves -5.0 % (sf_hl) / +5.3 % (fs_lh) between the skewed corners (the
spacing of tb_bias_dc: 75.8 / 84.0 mV on the schematic, 76.1 / 83.9 mV extracted, against 79.8 at tt): the nfet
threshold moves Vgs, and the spec pairs the fast nfet with high R (less current, Vgs lower still) and the slow nfet
with low R. The note had assumed +-3.3 % from Vgs at a fixed current. The slope's share is therefore +-5 % (within
slope_var's +-10 % with the law's 1.4 %, docs/hand-analysis.md section 5), and the VR spacing stays inside
bias_vr_step's limit. Five rows miss their limits at some corners, three because their figures follow V_x and two
through the start-up, and stay misses (`spec/misses.tsv`, `make unmet`) until the block meets them:
- `bias_vmid` (0.34 .. 0.38 V): 0.342 .. 0.379 V on the schematic, 0.344 .. 0.380 V extracted: fs_lh extracted
  is just above;
- `bias_vcm` (0.87 .. 0.93 V): 0.855 V at sf_hl and 0.948 V at fs_lh on the schematic, 0.859 and 0.948 V
  extracted: both skewed corners, both views;
- `bias_trim_mid` (+-0.2 dB): Vref at code 8 follows V_x, -0.23 dB at sf_hl and +0.23 dB at fs_lh on the
  schematic, -0.19 and +0.24 dB extracted; the trim's +-3 dB takes it out;
- `bias_start` (0.5 us): each VR tap carries a conveyor gate (1 pF); within the 60 uA budget the string and the
  vcm buffer settle to 1 % in 0.45 .. 0.62 us on the schematic (fs_lh alone inside) and 0.53 .. 0.76 us
  extracted (every corner past it). The loop has the room: the detector settles in 4.3 .. 5.7 us against
  settle_en's 10 us (docs/detector.md);
- `bias_start_ramp` (1 us): with a 10 us supply ramp, 90 % comes before the ramp ends, and vcm follows the ramp's
  slope (its buffer's Miller capacitor carries C dV/dt): every corner is inside on the schematic (-1.44 .. -0.12 us,
  counted from vdd at 90 %), but sf_hl extracted reads 1.002 us.

A reference whose nfet and pfet thresholds cancel at the skewed corners (sf moves them in opposite directions) would
take the spread to about +-1.5 %; it needs a second, pfet-based CTAT term summed into the string current. It is
left to a later issue of this block, and it is the way to the rows above that follow V_x.

## Benches (all five corners, schematic and extracted; Monte Carlo tt, schematic)

| bench | what | cross-check (another analysis) |
|---|---|---|
| tb_bias_dc | op at code 8: VR0..VR6, vmid, vcm, ib0..3, idd; op at every code: Vref, range, step, wrong-sense steps, code 8 against 0.2 V; op at vdd -+10 %; op with en low | a transient holding each code 1.5 us (Vref per code, the range computed by ngspice, all references and currents at code 8); a dc sweep of vdd (spacing change); a dc point with en low |
| tb_bias_start | enable edge: the last time any reference leaves 1 % of its final value | the same transient by gear integration (steps of at most 5 ns) |
| tb_bias_ramp | vdd 0 -> vdd in 10 us with en tied to vdd: the same time, from vdd at 90 % | gear (steps of at most 5 ns) |
| tb_bias_mc | 30 runs, fixed seed: sigma of the spacing, of Vref at code 8 (as intercept), of each trim step (the largest) | the same samples by a dc sweep, sigma by the pairwise formula |

## Planted faults

`make faults` plants each (deliberate test bugs in `tests/faults/bias/`, applied to a copy) and prints the figure its gate read (build/reports/faults.txt); `make` does not run them.

| fault | what | caught by |
|---|---|---|
| startup_cut | MS1's drain on a net of its own | bias_start_ramp (the core stays off until leakage starts it; bias_start, a known miss at tt on the untouched bias, cannot tell it apart) |
| enable_stuck | every gate on en tied to vdd inside the block | bias_idd_off (the enabled current flows with en low) |
| trim_weight | the LSB's "1" switches take tap 2i+2: t0 weighs two steps | bias_trim_mono (wrong-sense steps), bias_trim_step |
| vr_strip_short | the VR string's strip above sx (XRV19) shorted: the string's top, and vcm, vmid and Vref with it, fall | bias_vcm |
