* tb_squarer_quad_law: the squarer's law at the set point: the amplitude A_set at which the mean of vsq equals
* vref_nom (the intercept against vga_a_sq), the law's exponent there, the ripple of vsq with an ideal quadrature tone,
* the supply current.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and the amplitude
* runs (tb_squarer_quad_law.tcl writes them into the control block).
* Stimulus: vcm ideal; ib takes iref_nom sourced from a supply of its own (bias's, not counted in idd); pre low, preb
* high; vsq loaded with c_vsq (the loop's input and a mux switch). The VGA outputs are ideal sources at vcm plus a quadrature tone at
* f_tone of amplitude A, A being the DIFFERENTIAL PEAK of a channel (vga_a_sq's definition): oip, oim = vcm +- A/2
* cos(wt), oqp, oqm = vcm +- A/2 sin(wt), so oip - oim = A cos(wt) and oqp - oqm = A sin(wt).
* Each run lets the AC couplings settle for sq_t_settle (the op at t = 0 charges them to the tones' values there, an
* offset of up to A on a channel that decays with R_b C_ac, 1.1 to 1.4 us over the corners) and measures over the
* next 2 whole periods, steps of at most 1/500 period. Runs (RESULT run tag ah mean max min isup; ah = A/2):
*   a0    A = vga_a_sq
*   a1    A = vga_a_sq (vref_nom / mean_a0)^(1/1.5), 0.5 dB further in the same direction: past vref_nom for any
*         exponent above 1.5, so a0 and a1 bracket it
*   set   A_set, the log-log interpolation of (a0, a1) to mean = vref_nom (a first estimate: tb_squarer_quad_law.tcl
*         interpolates A_set again between the closest bracketing runs); the ripple run: its vsq is written
*         (linearized) to set_vsq.txt, whose DFT lines (f to 8f) give the lines and the ripple again, the waveform
*         rebuilt from them
*   lo hi A_set -1 dB and +1 dB: the exponent
* Before the runs an op with every tone source at its dc value vcm: RESULT idd_op, vsq_op (no signal).
.lib corner.lib corner
.include dut.spice
.temp @temp@
.option klu
Vsup vdd 0 @vdd@
Vbsup vbsup 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Iib vbsup ib @iref_nom@
Vpre pre 0 0
Vpreb preb 0 @vdd@
Vip oip 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 90)
Vim oim 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 270)
Vqp oqp 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 0)
Vqm oqm 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 180)
Cvsq vsq 0 @c_vsq@
.control
set wr_singlescale
set wr_vecnames
let per = 1 / @f_tone@
let tmax = per / 500
let tfrom = @sq_t_settle@
let tstop = tfrom + 2 * per
op
let idd = -i(vsup)
echo RESULT idd_op $&idd
let v = v(vsq)
echo RESULT vsq_op $&v
destroy all
@runs_block@
echo RESULT done 1
.endc
.end
