# Measurement plan: iprssi_tile on first silicon

The plan a lab follows on the first dies of the tile: three sweeps (the tone sweep, the enable step, the trim sweep),
the instruments and levels of each, the mux and trim settings, the serial load, the expected figure of each spec row
and how a reading becomes that figure. Limits are not restated here: a reading passes when it lies within the limit
of its row in `spec/spec.tsv` (columns min and max), at every condition the row's corners name.

## 1. Scope

- The tile is not built yet (`spec/unbuilt.tsv`: entries pads, tile). This plan takes the tile as those entries
  describe it: the detector (`docs/detector.md`), the trim register (`cells/trim/trim.v`), the analog mux with its
  pad buffer (`cells/mux`, `docs/mux.md`), the pads. The tile's pad names are not fixed; the plan uses the detector's and the
  register's pin names (section 3).
- Each figure is computed from lab readings exactly as the benches compute it from simulated waveforms (sections 7
  to 9 name the bench script and proc). Compute the figures with the project's own procs on the readings:
  `loglaw::log_range` and `loglaw::fit` (`flow/loglaw.tcl`), `tb_detector_enable::tone_part` and `last_outside`
  (`cells/detector/tb_detector_enable.tcl`), the trim arithmetic of `tb_bias_dc::post` (`cells/bias/tb_bias_dc.tcl`).
- Lee, Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section IV, measured the same
  three things on their detector: the transfer curve, the transient from the enable signal, the ripple on the
  output; their section III.4 reports the internal value through a DAC to an external pin for verification, as
  this tile brings Vc, Vref and vsq out through the mux and its pad buffer. Their serial interface (section IV) set
  the calibration; here the serial register sets the trim code and the mux select.

## 2. Where the expected figures come from

Every expected figure below is copied from `docs/datasheet.md` ("Per corner": schematic / extracted, each spec
corner), which names its run in its header:

Run: `make` (full form: every spec corner of both views), sources at commits 961ce09bbd (637 results), 4e2f145f6c (36 results), 4eb3dfbf2d (3 results), corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, levels tb_detector_sweep pex: 26 levels of 2 dB; tb_detector_sweep sch: 26 levels of 2 dB, Monte Carlo seed 20261216 (30 runs), seeds 20261216, 7031, 9157 (200 runs each).

Stimulus values (levels, times, nominal references) come from `spec/conditions.tsv`, not from a run. Each table of
expected figures below is from the run above; tables of settings hold conditions only. Where a figure is not in the
datasheet, the plan names the document and section that holds it, with that document's run.

A spec corner joins a process corner with a temperature and a supply (`spec/corners.tsv`). The lab sets the
temperature and the supply only; the process is the die's. The lab conditions and the corner columns they stand
beside:

| lab condition | temperature | vdd | corner columns it stands beside |
|---|---|---|---|
| N | 27 C | 1.80 V | tt; sf_hl and fs_lh (the skewed processes at the same temperature and supply bracket the dies' spread) |
| HOT | 125 C | 1.62 V | ss_hot |
| COLD | -40 C | 1.98 V | ff_cold |
| N_LO | 27 C | 1.62 V | none (vdd -10 %) |
| N_HI | 27 C | 1.98 V | none (vdd +10 %) |

A typical die at HOT is not the ss_hot corner: the corner columns give the span to expect, the row's limit gives the
verdict. Rows whose corners are `all` are judged at every lab condition; idd_off at N only (its row names tt, 27 C);
det_idd_off_hot at HOT only.

## 3. The tile as the lab sees it

Pins used (detector and register names; the tile's pad names are to be fixed by the tile top):

| pin | what | driven or read by |
|---|---|---|
| vdd, vss | 1.8 V core supply and ground of the detector, register and mux | SMU |
| en | enable of the detector and of the mux (the mux's en is the detector's: the buffer is off while disabled, its output held at vss) | pattern generator |
| vip, vim | I channel, pseudo-differential around vcm | quadrature source |
| vqp, vqm | Q channel, pseudo-differential around vcm | quadrature source |
| clk, rst_n, sdi, ld | the serial register's inputs | pattern generator |
| sdo | last stage of the register's shift chain | pattern generator (capture) or scope |
| analog pad | output of the pad buffer: the node msel selects | DMM, oscilloscope |

The analog mux (`cells/mux`, `docs/mux.md`) selects with the register's msel bits (m1 = msel[1], m0 = msel[0]):

| msel | node on the pad buffer's input | use |
|---|---|---|
| 0 (reset value) | Vc, the loop's output: the detector's output | tone sweep, enable step, trim sweep |
| 1 | Vref, the loop's set point from the trim DAC | trim sweep, regulation check |
| 2 | vsq, the squarer's output | regulation check |
| 3 | none: the buffer's input parked at vss (switch XPK) | floor of the pad path: the buffer's output with its input at vss, where its output stage bottoms out (not an offset reading, section 6) |

The trim code drives the detector's t3..t0 (t0 the LSB, `docs/bias.md`): trim[3] is t3. Code 8 (t3 high) is the
reset code: Vref at its nominal (vref_nom, 0.2 V, `spec/conditions.tsv`), the code of det_intercept and of every
detector bench.

## 4. Serial load of the register

The register (`cells/trim/trim.v`): a 6-bit chain takes sdi on each rising clk, MSB first, as the word
{trim[3:0], msel[1:0]}; sdo is the chain's last stage. With ld high at a rising clk the output register takes the
chain as it stood before that edge (the chain shifts on that edge too). Only the output register drives the DAC and
the mux: they hold still while a word shifts in. rst_n low (asynchronous) clears the chain and sets trim 8, msel 0.

Timing (`spec/timing.tsv`): the register is timed at a 100 ns clock (10 MHz); sdi, ld and rst_n change at the
falling clk edge; sdo is sampled at the rising edge. A slower clock is as good (static logic): the pattern generator
may run at any rate up to that clock.

Sequence of one load (the one `cells/trim/tb_trim_load.v` applies):

1. After vdd is up: rst_n low, then high, with clk low. The outputs now hold trim 8, msel 0: the pad shows Vc.
2. For each bit of the word, t3 first, then t2, t1, t0, m1, m0: at a falling clk edge set sdi to the bit, ld low;
   the next rising edge shifts it in. Six rising edges.
3. At the next falling edge set ld high (sdi any value); the rising edge after it loads the output register.
4. At the next falling edge set ld low. Seven clock periods in all; trim and msel change at step 3's rising edge.

Words used (bits sent left first; a word is the 6-bit number 4 x trim + msel):

| setting | word |
|---|---|
| trim 8, msel 0 (the reset state) | 100000 |
| trim 8, msel 1 | 100001 |
| trim 8, msel 2 | 100010 |
| trim 8, msel 3 | 100011 |
| trim 0, msel 1 | 000001 |
| trim 15, msel 1 | 111101 |
| trim k, msel m | the bits of 4 k + m, MSB first |

Read-back on sdo (the method of tb_trim_load, row trim_sdo_xcheck): sample sdo at the rising edge of step 3 and at
the five rising edges after it, each sample the value just before its edge (ld low, sdi any: the outputs hold).
The six samples are the word just loaded, t3 first. A word that does not come back is a load to repeat before any
analog reading.

## 5. Instruments and set-up

### 5.1 Instruments

- Quadrature source, 1 MHz (f_tone, `spec/conditions.tsv`; the binding rows name "1 MHz quadrature tone"). Either:
  - a four-channel arbitrary waveform generator (or two two-channel ones on one 10 MHz timebase) with the channels
    at 0, 180, 90 and 270 deg for vip, vim, vqp, vqm, each at A/2 peak on a DC offset equal to vcm, its load setting
    at high impedance; or
  - one generator into a step attenuator, a 90 deg hybrid at 1 MHz (I and Q outputs), and per channel a balun or a
    centre-tapped transformer whose centre tap sits at vcm (from a DC source), its two ends on the p and m pins.
- SMU on vdd: source 1.62, 1.80 and 1.98 V; read the current from nA (disabled) to mA (enabled).
- A separate supply for the pads' I/O rail (the pads' own leakage and drive are there, not on the 1.8 V:
  `docs/hand-analysis.md` section 9).
- DMM on the analog pad (DC mean of Vc, Vref, vsq) and on the input pins (DC level).
- Oscilloscope, four channels or more: the analog pad (active probe), en, I and Q at the pins (differential probes).
  Its timebase locked to the source's 10 MHz, sampling at 5 ns (200 samples a tone period, as the benches' waveforms).
- Pattern generator (or digital I/O) for en, clk, rst_n, sdi, ld, and a capture of sdo; on the source's timebase, so
  that the en edge can sit at a fixed phase of the tone.
- Climate chamber or thermal forcer for 125 C and -40 C. Soak until the Vref reading at code 8 (msel 1) stops
  drifting.

### 5.2 Levels at the pins

A level L (dBV) is the differential peak A = 10^(L/20) V of each channel's tone (det_lvl_min's note in
`spec/conditions.tsv`). Each pin carries half of it around vcm, as in the benches (`tb_detector_sweep.spice`):

- vip = vcm + (A/2) sin(2 pi f t), vim = vcm - (A/2) sin(2 pi f t)
- vqp = vcm + (A/2) cos(2 pi f t), vqm = vcm - (A/2) cos(2 pi f t)

So each pin's peak is A/2, 6.02 dB below L in dBV; I and Q have equal amplitude and 90 deg between them. The levels
the sweeps use (names from `spec/conditions.tsv`):

| name | L (dBV) | A, differential peak (V) | each pin, peak (V) | each pin, peak (dBV) | A as RMS, differential (V) |
|---|---|---|---|---|---|
| det_lvl_min | -50 | 0.003162 | 0.001581 | -56.02 | 0.002236 |
| det_lvl_lo | -32 | 0.02512 | 0.01256 | -38.02 | 0.01776 |
| det_lvl_nom | -20.8 | 0.09120 | 0.04560 | -26.82 | 0.06449 |
| det_lvl_mid | -20 | 0.1000 | 0.05000 | -26.02 | 0.07071 |
| det_lvl_hi | -8 | 0.3981 | 0.1991 | -14.02 | 0.2815 |
| det_lvl_max | 0 | 1.000 | 0.5000 | -6.02 | 0.7071 |

det_lvl_nom is no stimulus of its own: it is the input level at Vc = Vmid on the schematic at tt, code 8, against
which det_intercept is read.

The DC level of the pins is the detector's vcm (the benches centre the tone on the detector's own vcm). Each input
sees the R-2R ladder of its VGA half, about 2R = 10.4 kOhm to vcm, and the ladder carries no DC current
(`docs/hand-analysis.md` Appendix A.2). Two ways to hold it:

- DC coupling at vcm: set the source's offset (or the transformer's centre tap) to the die's vcm, read at an input
  pin with the source AC-coupled or disconnected and the detector enabled (the ladder then pulls the pin to vcm; the
  DMM's input resistance against 2R sets that reading's error). The datasheet's bias_vcm figures give what
  to expect (section 10). p and m pins share one DC level: no differential DC.
- AC coupling: a series capacitor per pin, large against 10.4 kOhm at 1 MHz. The pins then sit at the detector's
  own vcm, as in the benches. Not for the enable step: vcm moves at enable, and the coupling capacitor with the
  ladder's 2R holds the pins off vcm for far longer than the settling being measured.

Set and check the levels at the pins, not at the source:

- Read A at the pins at det_lvl_max and det_lvl_hi with the differential probes (vip - vim and vqp - vqm), and the
  phase between I and Q. A source into the ladder's 10.4 kOhm is near open circuit: a generator set for a 50 Ohm
  load gives twice its setting there, unless each line is terminated in 50 Ohm at the pin.
- Reach the low levels by the step attenuator (or the generator's amplitude setting) from a level read at the pins;
  check the attenuator's steps at 1 MHz before use.
- Record the I/Q amplitude ratio and phase at the pins. An I/Q error adds a 2f line to Vc (`docs/hand-analysis.md`
  section 8); keep the source's I/Q error small against the VGA's own (vga_iq_gain_sigma 0.1264 dB and
  vga_iq_phase_sigma 0.08562 deg, schematic at tt, `docs/datasheet.md`), so that the ripple read is the tile's.
- Keep the source's harmonics small against the VGA's own distortion (row vga_thd; its figures in the datasheet):
  they reach Vc as lines at the tone's harmonics, as the VGA's HD3 does at 4f (`docs/hand-analysis.md` section 8).

### 5.3 Order of work on a die

1. At N: vdd up with en low, digital inputs static (0 V or vdd), inputs at 0.90 V DC with no tone. Read idd_off
   (section 8).
2. rst_n low then high. en high, no tone. Read the pad (msel 0): Vc rests at the loop's clamp with no tone
   (section 10, loop_vc_max). Load trim 8, msel 1: read Vref. Load trim 8, msel 2: read vsq (far below Vref with no
   tone: `docs/squarer.md`, section Output). Load trim 8, msel 3: read the parked level (a few mV: the buffer's output with its input at vss).
3. Tone on at det_lvl_mid, msel 0: Vc moves into the range. Load msel 2 then 1: vsq over Vref must lie within
   0.794 .. 1.259 (the loop regulates: the test of `tb_detector_enable::level`). Back to msel 0.
4. The tone sweep (section 7), the enable step (section 8), the trim sweep (section 9), at N.
5. The same at N_LO and N_HI, then at HOT and COLD in the chamber.

## 6. Reading error of the pad path

Every analog reading passes through a mux switch and the pad buffer. What they add, and the rows that bound it:

- **Offset** (row mux_offset: the largest |aout - input| over 0.05 .. 1 V and the three inputs, tb_mux_dc;
  mux_offset_sigma: its Monte Carlo sigma, tb_mux_mc; per corner in `docs/datasheet.md`). It adds to every DC
  reading. It does not move the slope, the log range, the conformance, the ripple or the settling (each is a
  difference of Vc readings or a band around a final value). It moves the intercept by the offset over the slope
  (mV over mV/dB): Vc falls as the input rises, so a positive offset reads the intercept high. It moves Vref
  readings by the offset, so each trim step reads 10 log10((V(k+1) + d) / (V(k) + d)) where 10 log10(V(k+1) / V(k))
  is meant (d the offset): the error is largest at the low codes (Vref smallest). The offset cannot be read on
  silicon apart: msel 3 parks the buffer's input at vss, where its output stage bottoms out a few mV above vss
  (no linear reading). The simulated offset per corner and its mismatch sigma bound it; section 9 says how a trim
  reading carries it.
- **Settling** (row mux_settle: a 0.1 to 0.9 V step on the selected input to within 1 mV into 20 pF, tb_mux_tran).
  It adds to time readings. A reading taken after a load of msel waits for it. The enable step reads the
  detector's settling and the buffer's start-up and settling together: the mux is off while disabled.
- **Load at the pad.** mux_settle's 20 pF (c_pad, `spec/conditions.tsv`) is the pad and the probe together. Use an
  active probe; no bare coaxial cable on the pad. Add a capacitor to bring the load to 20 pF when reading
  mux_settle itself (section 10); the pad's own capacitance is needed for that (open point, section 12).
- **Gain and bandwidth.** The buffer follows its input to within its offset over 0.05 .. 1 V (the offset's change
  over that span, tb_mux_dc's ops at msel 0, is its gain error: 0.19 .. 0.53 mV over 0.95 V at tt, ff_cold, sf_hl
  and fs_lh on the schematic (0.06 .. 0.44 extracted), 1.26 mV at ss_hot (1.15 extracted), at most 0.13 %, so
  det_slope and slope_var read through it as on Vc; from the RESULT off lines of tb_mux_dc's run folders of `make
  -j7`, full form, commit 961ce09bbd, every spec corner of both views). Its bandwidth is not large against the tone: tb_mux_tran's extras give the
  closed-loop gain from vc to the pad into 20 pF at f_tone, 2 f_tone and 4 f_tone (gain_f1_db, gain_f2_db,
  gain_f4_db; bw_mhz the -3 dB bandwidth; per corner in the datasheet's tb_mux_tran figures and in
  `docs/mux.md`, from the same run): -4.76 dB at 1 MHz at tt, -10.87 dB at ss_hot on the schematic. The ripple's lines reach the pad attenuated by
  these (section 7).
- **Input range.** Vc spans about 0.08 .. 0.65 V over the log range at tt, Vref about 0.096 .. 0.381 V over the
  codes (`docs/hand-analysis.md` sections 4 and 10: `make hand`, sources at commit caeb786b54, corners tt ss_hot
  ff_cold sf_hl fs_lh, seed none); with no tone Vc rests at the loop's clamp (loop_vc_max, 0.8025 .. 0.8548 V over
  the corners on both views in the datasheet). The buffer's rows hold over 0.05 .. 1 V (mux_offset) and the
  switches' over 0 .. 1 V (mux_ron): every one of them is inside.
- **Switch.** mux_ron times the leakage at the buffer's input: 5.0 uV for a nA (`docs/hand-analysis.md`
  section 10), negligible.

Scale: 1 mV of Vc is 0.07 dB of input at the nominal slope (vga_slope_nom, 14.28 mV/dB, `spec/conditions.tsv`).

## 7. Sweep 1: the tone sweep

What it gives: the law Vc against input level at code 8, and from it log_range, log_range_x, log_conformance,
det_slope, slope_var, det_intercept; the ripple at each level. Bench: `cells/detector/tb_detector_sweep.spice` and
`.tcl` (the ripple: `tb_detector_enable.tcl`).

Settings:

- Register: the reset state (trim 8, msel 0), after rst_n; or word 100000 loaded.
- en high. Tone at 1 MHz in quadrature (section 5.2), DC at vcm.
- Levels: det_lvl_max down to det_lvl_min in det_lvl_step (2 dB): 0, -2, ..., -50 dBV, 26 levels, the grid of the
  datasheet's run. Step downwards: a step up leaves the VGA's higher-gain taps turning off over tens of us, and Vc
  creeps (`docs/detector.md`); a 2 dB step down settles in about 1 us (det_t_level's note).
- Hold the first level at least det_t_first (8 us) from enable and each further level at least det_t_level (5 us),
  then until the DMM reading stops moving.

Readings at each level:

- Vc: the DMM's DC mean on the pad, integrating over many tone periods (the bench: the mean over det_t_win, whole
  tone periods at the level's end).
- Supply current: the SMU's mean (the bench's idd at each level).
- The ripple, at det_lvl_lo, det_lvl_mid and det_lvl_hi at least (every level if time allows): a scope capture of
  the pad over a whole number of tone periods, 5 ns sampling, timebase locked to the source.

How the readings become the figures (`tb_detector_sweep::post` with `loglaw::log_range`):

1. Take the points (x = Vc in V, y = level in dBV), 26 of them.
2. Log range: the best straight line of y on x (least squares) within a band of 1.5 dB (the band the bench passes to
   `loglaw::log_range`): start from the line through the points in the middle 40 % of the level span; take the
   contiguous run of points around the centre whose |y - line| stays within the band; refit the line on that run;
   repeat until the run no longer changes. Move each end of the run to where the error reaches the band, by linear
   interpolation between the last point inside and the first outside. range_db is the level span between those two
   ends. It is the figure of log_range and of log_range_x (the stretch row, the same figure). The same call with a
   band of 1 dB gives range1_db, printed beside it (no row).
3. Conformance (`loglaw::window_conformance`, issue 25): the points whose level lies within a fixed window of input
   level, det_conf_width (30 dB) centred on the nominal intercept det_lvl_nom (-20.8 dBV), -35.8 .. -5.8 dBV: 15
   points on the 2 dB grid; a least-squares line of level on Vc through those points; conformance_db is the largest
   |level - line| over them. Figure of log_conformance. The window does not depend on the run, so a step in the law
   shows in it; a window that reaches past the levels measured gives no figure (the row fails).
4. Slope: the log range's line has slope m in dB per V; det_slope is |1000 / m| in mV/dB. Vc falls as the level
   rises.
5. Slope variation: slope_var = |det_slope / 14.28 - 1| x 100 %, 14.28 mV/dB the note's nominal (vga_slope_nom). Per
   die and condition; the row's "across corners" is this figure at each one.
6. Intercept: the level at which the measured curve (not the line) crosses Vc = Vmid, by linear interpolation
   between the two points around it, less det_lvl_nom (-20.8 dBV). Vmid here is the nominal 0.36 V (vga_vr0 +
   3 vga_vr_step, `spec/conditions.tsv`), not the die's own vmid. Figure of det_intercept (code 8).
7. Ripple (`tb_detector_enable::tone_part`): over the capture, the drift is the straight line through the means of
   the first and the last tone period; take it out; fold what is left onto one tone period and average over the
   periods; ripple_mv is the peak-to-peak of that average (the lines at 1 MHz and its harmonics). The ripple row's
   figure is the largest of det_lvl_lo, det_lvl_mid and det_lvl_hi (its bench reads these three, section 8). More
   periods than the benches' one or two average the scope's noise away and keep the definition.
8. Floor of the pad path: the same capture at msel 3 with the tone on at det_lvl_max, computed as in 7. Record it
   beside the ripple: it is the tone's coupling into the pad path, not ripple on Vc.

Reading errors: the buffer's offset moves det_intercept only (section 6); its gain error (at most 0.13 %) leaves
det_slope and slope_var as on Vc; its response at the tone's lines scales the ripple down. Judge the ripple row on
the pad's reading divided by the buffer's gain: take the capture's lines at f_tone, 2 f_tone and 4 f_tone (a DFT
over the whole periods of the capture), divide each by the buffer's gain at that line at the lab condition's corner
columns (gain_f1_db, gain_f2_db, gain_f4_db of tb_mux_tran; at N the least gain of tt, sf_hl and fs_lh: it makes the
largest estimate), rebuild the period from the corrected lines and take its peak-to-peak. A ripple so estimated
within the row's limit passes; the pad's reading alone, uncorrected, never does.

Expected (schematic / extracted, per spec corner, `docs/datasheet.md` "Per corner"):

| row | kind | unit | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|---|---|
| log_range | binding | dB | 36.09 / 35.71 | 35.88 / 35.7 | 37.27 / 36.61 | 35.29 / 35.75 | 35.83 / 35.66 |
| log_range_x | stretch | dB | 36.09 / 35.71 | 35.88 / 35.7 | 37.27 / 36.61 | 35.29 / 35.75 | 35.83 / 35.66 |
| log_conformance | binding | dB | 0.5553 / 0.6065 | 0.6672 / 0.6719 | 0.4524 / 0.4724 | 0.524 / 0.6118 | 0.6447 / 0.6071 |
| slope_var | binding | % | 3.186 / 3.475 | 3.465 / 3.585 | 2.673 / 3.783 | 4.59 / 2.887 | 3.311 / 3.781 |
| det_slope | derived | mV/dB | 13.82 / 13.78 | 13.79 / 13.77 | 13.9 / 13.74 | 13.62 / 13.87 | 13.81 / 13.74 |
| det_intercept | derived | dB | 0.03586 / 0.5597 | 0.8299 / 1.295 | -0.5256 / 0.07293 | -0.0254 / 0.6655 | 0.4759 / 0.8891 |
| ripple | binding | mV | 0.3232 / 0.8172 | 0.7646 / 0.7153 | 0.6483 / 1.075 | 0.7162 / 0.7234 | 0.5795 / 1.008 |

The stretch row log_range_x meets its goal at some corners only (datasheet status: not met; a goal, not a gate).
The curve Vc against level per corner is plotted in the datasheet (section Plots: tb_detector_sweep sch and pex,
vc_v vs level_dbv); the lab's curve goes beside it.

Pass: log_range, log_conformance, slope_var and ripple within their rows' limits at every lab condition; det_slope
and det_intercept likewise (derived rows, judged the same way on silicon).

## 8. Sweep 2: the enable step

What it gives: settle_en and settle_en_x (settling from en to +-1 dB of the final value), the steady-state ripple
and idd_on at three levels; idd_off and det_idd_off_hot with en low. Bench: `cells/detector/tb_detector_enable.spice`
and `.tcl`; `tb_detector_off.spice` for the disabled current.

Settings:

- Register: trim 8, msel 0 (the reset state) for every capture.
- Tone on before the edge, at det_lvl_lo, det_lvl_mid and det_lvl_hi in turn (-32, -20, -8 dBV), DC coupled at vcm
  (section 5.2).
- en from low to vdd by the pattern generator, as fast an edge as it gives (the bench: 1 ns), at a fixed phase of
  the tone (the bench's edge falls on a whole number of tone periods).
- Before each edge, hold en low long enough that a longer disabled time no longer changes the trace (check it once
  at N by doubling it): the bench starts from the disabled operating point.
- Scope: the pad (msel 0) and en, triggered on en, 5 ns sampling, from before the edge to at least
  det_t_end - t_det_en = 15 us after it. Three captures per level; the figure is the largest.

How the readings become the figures (`tb_detector_enable::level` and `post`):

1. t = 0 at en's crossing of vdd / 2 at the pin.
2. Final value: the mean of the pad over the last det_t_final (2 us, two tone periods) of the 15 us record.
3. Settling: the last time the pad reading lies outside final +- 14.28 mV (1 dB of input at vga_slope_nom), from
   t = 0. settle_en is the slowest of the three levels; settle_en_x is the same figure against the stretch row.
4. Regulation: at each level, read vsq (msel 2) and Vref (msel 1) in steady state by DMM after the capture, then
   load msel 0 again. A level whose vsq / Vref lies outside 0.794 .. 1.259 has not settled at all: its settling is
   the whole record (the bench's rule for a loop that does not regulate).
5. Drift: the tone_part drift across the final window over 14.28 mV, in dB of input. It must stay within the bound
   of row det_drift_xcheck for the final value to be final; when it does not, lengthen the record and say so.
6. Ripple: tone_part over the final window (section 7, step 7), the largest of the three levels: the ripple row's
   figure as its bench reads it.
7. idd_on: the SMU's mean in steady state at each level; the figure is the largest of the three, at each condition's
   vdd.
8. idd_off: en low, inputs at 0.90 V DC with no tone (vcm of `spec/conditions.tsv`, as `tb_detector_off.spice`:
   the disabled detector's own vcm floats), digital inputs static at 0 V or vdd, code 8 after reset. SMU on its
   lowest current range, mean over a settled reading. At N for idd_off; at HOT for det_idd_off_hot.

Second readings (the silicon form of two cross-check rows; printed, no verdict):

- Settling read on vsq: the same step with msel 2 loaded before en falls; the last time vsq lies outside
  x 0.794 .. x 1.259 of its final value (1 dB of amplitude, vsq going as the square). Its bench analogue is
  det_settle_xcheck.
- The sweep against the step: Vc of the tone sweep at -32, -20 and -8 dBV against the final values here, the
  largest difference over 14.28 mV in dB of input. Its bench analogue is det_sweep_xcheck.

Reading errors: the mux is off while disabled, so the buffer starts with the detector. The pad's settling is the
detector's plus at most the buffer's start-up and settling (row mux_settle, per corner in the datasheet). A reading
within settle_en's limit passes the row; a reading past it by less than the buffer's own settling is not conclusive:
repeat it with msel 2 (the settling read on vsq, below) and judge on both. The pre-charge plateau (Vc at vmid during the pre-charge, 1.2 .. 1.7 us after the bias current flows:
`docs/loop.md`, section Pre-charge) shows on the trace only if the buffer follows it in time.

On silicon idd_on and idd_off hold the whole core supply: the detector, the register and the mux. The datasheet's
figures are the detector's alone (its benches); the mux adds its own current (row mux_idd, per corner in the
datasheet: subtract it from the reading before judging idd_on; disabled, row mux_idd_off) and the register its
leakage (trim_idd_off 0.4573 / 0.4577 nA at tt, schematic / extracted).

Expected (schematic / extracted, per spec corner, `docs/datasheet.md` "Per corner"):

| row | kind | unit | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|---|---|
| settle_en | binding | us | 3.365 / 3.47 | 4.01 / 4.195 | 2.77 / 2.845 | 3.295 / 3.77 | 3.325 / 3.465 |
| settle_en_x | stretch | us | 3.365 / 3.47 | 4.01 / 4.195 | 2.77 / 2.845 | 3.295 / 3.77 | 3.325 / 3.465 |
| ripple | binding | mV | 0.3232 / 0.8172 | 0.7646 / 0.7153 | 0.6483 / 1.075 | 0.7162 / 0.7234 | 0.5795 / 1.008 |
| idd_on | binding | mA | 0.4594 / 0.4563 | 0.4113 / 0.4074 | 0.5309 / 0.5293 | 0.3868 / 0.3975 | 0.5596 / 0.5377 |
| idd_off | binding | uA | 0.003161 / 0.00386 | - / - | - / - | - / - | - / - |
| det_idd_off_hot | derived | uA | - / - | 0.07837 / 0.125 | - / - | - / - | - / - |
| loop_precharge | derived | mV | 3.294 / 3.581 | 5.759 / 5.887 | 2.321 / 2.588 | 2.904 / 3.818 | 4.915 / 3.643 |

settle_en_x (a stretch row) is not met at any corner in the datasheet. The trace of Vc from enable per corner is
plotted in the datasheet (section Plots: tb_detector_enable sch and pex, vc_v vs t_us).

Pass: settle_en, ripple and idd_on within their rows' limits at every lab condition; idd_off within its row's limit
at N; det_idd_off_hot within its row's limit at HOT.

## 9. Sweep 3: the trim sweep

What it gives: Vref at the 16 trim codes (bias_trim_range, bias_trim_step, bias_trim_mono, bias_trim_mid), the
intercept at each code through Vc, and a functional check of the register (trim_readback, trim_reset). Bench:
`cells/bias/tb_bias_dc.tcl` (its trim arithmetic) for Vref; `tb_trim_load.v` for the register.

Settings:

- en high. Tone at det_lvl_mid (-20 dBV, inside the log range at every corner), DC coupled at vcm.
- For k = 0, 1, ..., 15 in order:
  1. Load trim k, msel 1 (word 4 k + 1; section 4). Wait for the pad buffer (row mux_settle). Read Vref(k) by DMM.
  2. Load trim k, msel 0 (word 4 k). Wait for Vc to settle (the loop follows the new Vref; the DMM's own reading
     time is far longer than settle_en). Read Vc(k) by DMM.
  3. At k = 0, 8 and 15 also load trim k, msel 2 and read vsq: vsq / Vref(k) within 0.794 .. 1.259 (the loop
     regulates at the ends of the trim range too).
- Check each load by its sdo read-back (section 4).

How the readings become the figures (`tb_bias_dc::post`):

1. Steps: s(k) = 10 log10(Vref(k+1) / Vref(k)) dB for k = 0 .. 14: the step as intercept (the loop holds vsq, which
   goes as the square of the amplitude, at Vref: a ratio of Vref is a ratio of power).
2. bias_trim_mono: the count of k with Vref(k+1) <= Vref(k).
3. bias_trim_step: of the 15 steps, the one farthest from trim_step_nom (0.4 dB, `spec/conditions.tsv`); the
   smallest and largest steps are printed beside it.
4. bias_trim_range: 10 log10(Vref(15) / Vref(0)) dB.
5. bias_trim_mid: 10 log10(Vref(8) / 0.2 V) dB, 0.2 V the nominal Vref at the reset code (vref_nom).
6. Intercept at code k (no row; the trim's purpose): det_lvl_mid + (Vc(k) - 0.36 V) / det_slope - det_lvl_nom, in
   dB, det_slope the tone sweep's at the same condition (mV/dB). It holds while Vc(k) lies inside the log range.
   At code 8 it agrees with det_intercept of the tone sweep to within the curve's departure from its line.
7. The intercept's step between codes is s(k) x 2 / n, n the squarer's law exponent (row sq_exponent, per corner in
   the datasheet): equal to s(k) for a square law. A ratio far from that marks a reading error, not a trim error.
8. Trimmed code: the k whose intercept lies nearest 0 dB. Record it; the spec rows stay judged at code 8.

Register checks (functional; the rows' figures are gate-level simulation):

- trim_reset: after rst_n, the pad shows Vc (msel 0: it follows the tone's level); Vc after reset and Vc after an
  explicit load of trim 8, msel 0 agree (trim 8 at reset); the chain reads back all zeros on sdo before any word.
- trim_readback: every code 0 .. 15 took effect (bias_trim_mono 0 and 16 distinct Vref readings), each msel value
  0 .. 3 shows its node (Vc follows the tone level, Vref follows the code, vsq tracks Vref when the loop regulates,
  msel 3 the parked level), and every word read back right on sdo.
- trim_setup_slack and trim_hold_slack are static timing rows: the loads at the 100 ns clock of `spec/timing.tsv`
  show that the register works at that clock, not its slack.

Reading errors: the buffer's offset d enters each Vref reading (section 6) and each step as
10 log10((V(k+1) + d) / (V(k) + d)); with |d| at most the mux_offset figure of the condition's corner columns plus
three mux_offset_sigma, a step at code 0 (Vref near 0.1 V) reads within 10 log10((0.1 + d) / 0.1) dB of its own:
record that bound beside bias_trim_step and bias_trim_mid. The buffer's gain error cancels in every ratio.

Expected (schematic / extracted, per spec corner, `docs/datasheet.md` "Per corner"):

| row | kind | unit | tt | ss_hot | ff_cold | sf_hl | fs_lh |
|---|---|---|---|---|---|---|---|
| bias_trim_range | derived | dB | 6 / 5.998 | 5.987 / 5.983 | 6.009 / 6.011 | 5.997 / 5.994 | 6.005 / 6.006 |
| bias_trim_step | derived | dB | 0.3997 / 0.4054 | 0.3966 / 0.3974 | 0.4022 / 0.4092 | 0.3991 / 0.4039 | 0.4012 / 0.4081 |
| bias_trim_mono | derived | count | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bias_trim_mid | derived | dB | -0.001108 / 0.01286 | -0.02701 / -0.02111 | 0.03297 / 0.05528 | 0.003364 / 0.03891 | 0.006184 / -0.0006515 |
| trim_readback | derived | count | 0 / 0 | 0 / 0 | 0 / 0 | - / - | - / - |
| trim_reset | derived | code | 8 / 8 | 8 / 8 | 8 / 8 | - / - | - / - |
| sq_exponent | derived | 1 | 1.964 / 2.006 | 1.719 / 1.752 | 2.042 / 2.086 | 2.043 / 2.087 | 1.889 / 1.923 |

Vref against code per corner is plotted in the datasheet (section Plots: tb_bias_dc sch and pex, vref_v vs code).
The design note's nominal codes: Vref 0.096 V at code 0, 0.20 V at code 8, 0.381 V at code 15, steps of 0.40 dB
(`docs/hand-analysis.md` section 10, its run named in section 6 above).

Pass: bias_trim_range, bias_trim_step, bias_trim_mono and bias_trim_mid within their rows' limits at every lab
condition; trim_reset and trim_readback as their rows' figures read on silicon (code 8 after reset; no code or msel
value wrong).

## 10. Rows not measured through the pads

The pads reach the supply current, the inputs, en, the register and the one node msel selects. Every other node is
internal. Row by row:

| rows | measured on silicon? | how the plan covers them |
|---|---|---|
| log_range, log_range_x, log_conformance, slope_var, det_slope, det_intercept | yes | tone sweep (section 7) |
| ripple | yes, through the buffer | tone sweep and enable step; judged once the buffer's response is known (section 7) |
| settle_en, settle_en_x | yes, through the buffer | enable step; the buffer's settling adds (section 8) |
| idd_on, idd_off, det_idd_off_hot | yes, with the mux and register in the reading | enable step (section 8) |
| bias_trim_range, bias_trim_step, bias_trim_mono, bias_trim_mid | yes, through the buffer | trim sweep (section 9) |
| trim_readback, trim_reset | functionally | trim sweep and sdo read-back (sections 4 and 9) |
| trim_setup_slack, trim_hold_slack, trim_cq_* | no (static timing, clock-to-Q of kit cells) | loads at the 100 ns clock show function only |
| trim_idd_off | inside idd_off | not apart |
| det_ripple_mc, det_intercept_sigma, det_conformance_mc | as a population over dies | at N, code 8, per die: the largest ripple at the three levels; the intercept between the two levels around Vc = 0.36 V (linear in dB) less det_lvl_nom, its sample sigma over the dies; the middle level's departure from the line through det_lvl_lo and det_lvl_hi over that line's slope (`tb_detector_mc::sample_figures`). Dies differ by process as well as mismatch: a comparison, not the rows' verdict |
| loop_vc_max | indirectly | Vc with en high and no tone rests at the clamp (`docs/detector.md`, section Extraction and the operating point); read at msel 0 with the buffer's offset in it |
| bias_vcm | indirectly | the DC of an input pin with the source AC-coupled or off (section 5.2) |
| bias_vmid, loop_precharge | indirectly, if the buffer follows | the pre-charge plateau on the enable trace (section 8) |
| bias_vr_step, vga_range, vga_conformance, vga_slope, vga_slope_var | through the tile's law only | they feed log_range, log_conformance and slope_var (`spec/feeds.tsv`) |
| bias_idd, bias_idd_off, vga_idd, vga_idd_off | inside idd_on, idd_off | not apart |
| mux_settle | yes, at the pad (the bench steps the input; on silicon a select step does it) | with the tone at det_lvl_lo (Vc high) load msel 1 (Vref near 0.2 V), then msel 0; the time from the loading rising clk edge to within 1 mV of the final reading, the pad loaded to 20 pF |
| mux_offset, mux_offset_sigma | no | msel 3 parks at vss, where the buffer is not linear; the simulated figures bound every reading (section 6) |
| mux_ron, mux_route | mux_route functionally; mux_ron no | each msel value shows its node (section 9, trim_readback); mux_ron is inside the buffer's input |
| mux_idd, mux_idd_off | inside idd_on, idd_off | the mux's en is the detector's: not apart |
| det_fc, det_pm | no | the probe injects a current into Vc while the tone runs; no pad reaches Vc but through the buffer |
| every other bias_*, vga_*, sq_*, loop_* row | no | internal nodes; the datasheet's simulated figures stand |
| lvga_* | no | lvga_n2 is not placed in the tile (`spec/unbuilt.tsv`, entry tile) |
| area_x | no | a layout figure, not a lab one |
| rows of kind xcheck | no | method cross-checks of the benches; det_sweep_xcheck and det_settle_xcheck have a silicon analogue (section 8), printed only |

Two misses stand in `spec/misses.tsv` among the rows this plan reads or compares: det_intercept_sigma (out of reach
on the schematic at tt) and det_fc (ss_hot, both views; not measured here). The silicon population's intercept
spread goes beside the first.

## 11. Record of a run

One file per die and lab condition, in the shape of a result file (`docs/architecture.md`, Result files): a header
(die, lab condition, temperature, vdd, trim code, msel, the instruments and their calibration dates, the date, the
commit of this plan), then the figures under the `measure` names of `spec/spec.tsv` (range_db, conformance_db,
slope_mv_db, slope_var_pct, intercept_db, settle_us, ripple_mv, idd_ma, idd_off_ua, trim_range_db, trim_step_db,
trim_mono, trim_mid_db), then the printed extras (range1_db, ripple at each level, the floor of the pad path, the
msel 3 reading, the trimmed code, the I/Q ratio and phase at the pins). Keep the raw readings beside it: the 26
(level, Vc, current) points, the 16 (code, Vref, Vc) points, the scope captures. A reading that could not be made is
written `nan` and fails its row, as in the benches.

## 12. Open points

Facts this plan needs that no document of the project holds yet (the mux's figures are in the datasheet and
`docs/mux.md`):

- The tile's pad names and pin list, and the pads' I/O supply and logic levels (the tile top, `spec/unbuilt.tsv`).
- Whether vcm reaches a pad (the plan reads it through an input pin otherwise).
- The analog pad's own capacitance (for the 20 pF load of mux_settle).
- The package and the thermal path to the die at 125 C and -40 C.
