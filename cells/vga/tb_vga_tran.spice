* tb_vga_tran: transient cross-checks of vga against the AC and dc-sweep figures of tb_vga_law.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and (tb_vga_tran.tcl's
* tokens) from the tb_vga_law result of the same view and corner: the references and vcm it used (bias's), the Vc
* of the two ends of its +-1 dB range and of the top of its sweep, its 1 MHz gains there (the input amplitudes) and
* the window top it found.
* Same wiring as tb_vga_law. Vc and vr6 are PWL sources, rewritten by alter for each run.
* Tones: at each Vc (range low end, range high end, top of the sweep) a tone at f_tone on vip of the amplitude that
* gives vga_a_out at oip by the AC gain, 6 periods, steps of at most 1/200 period; amplitude of oip = half its
* peak-to-peak over the last 2 periods (amp_X), supply current = mean of i(Vsup) over the same 2 periods (idd_X).
* Window: one transient through a staircase, 1 us a level (10 ns edges): vr6 and Vc at vdd (the top pair off), then
* with Vc at vc_win vr6 at bias's VR6, at the window top found by tb_vga_law -5 mV and +5 mV; idd_wK is the mean of
* the supply current over the last 0.4 us of level K.
.lib corner.lib corner
.include dut.spice
.temp @temp@
* no first plain Newton attempt: every operating point of vga ends in dynamic gmin stepping anyway (source
* stepping is faster but landed on other solutions at some Vc points, 0.5 dB off)
.option klu
Vsup vdd 0 @vdd@
Vbsup vbsup 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm_b@
Vip vip 0 dc @vcm_b@ sin(@vcm_b@ 0 @f_tone@)
Vim vim 0 @vcm_b@
Vqp vqp 0 @vcm_b@
Vqm vqm 0 @vcm_b@
Vc vc 0 dc 0 pwl(0 0 1 0)
Vr0 vr0 0 @vr0_b@
Vr1 vr1 0 @vr1_b@
Vr2 vr2 0 @vr2_b@
Vr3 vr3 0 @vr3_b@
Vr4 vr4 0 @vr4_b@
Vr5 vr5 0 @vr5_b@
Vr6 vr6 0 dc @vr6_b@ pwl(0 @vr6_b@ 1 @vr6_b@)
Iib vbsup ib @iref_nom@
Inb2 vbsup nb2 @iref_nom@
Coip oip 0 @c_vga_out@
Coim oim 0 @c_vga_out@
Coqp oqp 0 @c_vga_out@
Coqm oqm 0 @c_vga_out@
.control
* see tb_vga_law: every op of vga ends in gmin stepping
option noopiter
let per = 1 / @f_tone@
let tstop = 6 * per
let tfrom = 4 * per
let tmax = per / 200
@tones@

alter @vip[sin] = [ @vcm_b@ 0 @f_tone@ ]
alter @vc[pwl] = [ @win_vc_pwl@ ]
alter @vr6[pwl] = [ @win_vr6_pwl@ ]
tran 20n @win_tstop@ 0 20n
@win_means@
echo RESULT done 1
.endc
.end
