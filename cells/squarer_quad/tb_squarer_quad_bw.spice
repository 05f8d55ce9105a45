* tb_squarer_quad_bw: the squarer's output pole, from the 2f line of vsq at two tone frequencies.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and the three tone
* runs (tb_squarer_quad_bw.tcl writes them into the control block, with tb_squarer_quad_law.tcl's run_lines).
* Wiring as tb_squarer_quad_law (vcm ideal, ib iref_nom from its own supply, pre low, preb high, vsq loaded with
* c_vsq). Tone: an unbalanced quadrature tone, I at A = vga_a_sq (differential peak: oip, oim = vcm +- A/2 sin(wt)),
* Q at sq_bw_q_ratio of it in quadrature (oqp, oqm = vcm +- k A/2 cos(wt)): vsq = K (I^2 + Q^2) then carries a line
* at 2f with a fixed ratio to its mean at every frequency, and stays well above 0 (an I-only tone takes vsq to 0
* twice a period, where the output pfet XPCS turns off and clips the line).
* Runs at f_tone (lo), sq_bw_f_hi (hi) and sq_bw_f_x (x), each settled for sq_t_settle, then 2 whole periods at steps
* of at most 1/200 period written (linearized) to vsq_<tag>.txt: tb_squarer_quad_bw.tcl takes the 2f line over the
* mean, r(f), whose ratio r(f_hi) / r(f_lo) a single pole p makes sqrt((1 + (2 f_lo / p)^2) / (1 + (2 f_hi / p)^2)).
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
Vip oip 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 0)
Vim oim 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 180)
Vqp oqp 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 90)
Vqm oqm 0 dc @vcm@ sin(@vcm@ 0 @f_tone@ 0 0 270)
Cvsq vsq 0 @c_vsq@
.control
set wr_singlescale
set wr_vecnames
let tfrom = @sq_t_settle@
@runs_block@
echo RESULT done 1
.endc
.end
