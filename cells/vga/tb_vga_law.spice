* tb_vga_law: the log law of vga, gain of the half I+ (vip to oip) against Vc from 0 to vga_vc_max in steps of
* vc_step (vga_vc_step; on the extracted view vga_vc_step_pex, where an operating point costs 7 s), with the supply current, the conveyor's headroom at the top reference and the current with the bias off.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv, the corner, and (tb_vga_law.tcl's
* tokens) from the tb_bias_dc result of the same view and corner: vcm and the references VR0..VR6 are those bias
* makes there, so the slope and its spread include the references' share.
* ib and nb2 are bias's 2 uA outputs, sourced into the pins from a supply of their own (Vbsup): i(Vsup) is then the
* vga's current alone (bias counts its outputs in its own budget). Each output carries c_vga_out (the squarer's
* coupling capacitor); the other three inputs sit at vcm.
* Law: one op and one three-point AC per Vc step (ac lin 3 f_lo f_tone: the first and last points are those two
* frequencies; lin 2 gives one point only):
* `pt vc g_lo g_1m` in dB. g_1m is the law the figures are taken from (the spec's 1 MHz); g_lo the low-frequency law
* the droop is measured against.
* Second determination of the low-frequency law (`dcpt vc g`, schematic view only): two dc sweeps of Vc over the
* same points with vip at
* vcm +- 0.1 mV, gain = the difference of v(oip) over that of v(vip) (a secant of the same transfer, another analysis;
* the half does not invert, so a path that did would make db() fail).
* Supply current over Vc (`iddpt vc idd`): from the first of those sweeps (0.1 mV at vip moves no current).
* Window: with Vc held at vc_win (far above the top reference, so the top pair's vr6 side carries its whole tail),
* a dc sweep of vr6 upwards (`winpt vr6 idd`); idd_zero is the current with that stage's pair off (vr6 and Vc at
* vdd). idd - idd_zero is the top stage's tail current times the fixed mirror ratios (its own tail and the four
* halves' tails it feeds), so its fall marks the tail pfet leaving saturation: tb_vga_law.tcl finds where.
* Off: ib and nb2 at zero (enable low), Vc at 0, one op (idd_off) and a one-point dc sweep of vc (idd_off_dc).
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
Vip vip 0 dc @vcm_b@ ac 1
Vim vim 0 @vcm_b@
Vqp vqp 0 @vcm_b@
Vqm vqm 0 @vcm_b@
Vc vc 0 0
Vr0 vr0 0 @vr0_b@
Vr1 vr1 0 @vr1_b@
Vr2 vr2 0 @vr2_b@
Vr3 vr3 0 @vr3_b@
Vr4 vr4 0 @vr4_b@
Vr5 vr5 0 @vr5_b@
Vr6 vr6 0 @vr6_b@
Iib vbsup ib @iref_nom@
Inb2 vbsup nb2 @iref_nom@
Coip oip 0 @c_vga_out@
Coim oim 0 @c_vga_out@
Coqp oqp 0 @c_vga_out@
Coqm oqm 0 @c_vga_out@
.control
* Every op and dc sweep point of vga (sch) ends in dynamic gmin stepping after a failed plain Newton attempt, some
* 600 iterations a point even 10 mV from the last (tt: 0.45 s a point): skipping the attempt saves a quarter.
option noopiter
* The step index k is an integer, so the last point lands on vga_vc_max exactly.
let nstep = floor(@vga_vc_max@ / @vc_step@ + 0.5)
let k = 0
while k <= nstep
  let vcv = k * @vc_step@
  alter vc $&vcv
  ac lin 3 @f_lo@ @f_tone@
  let g = vdb(oip)
  let glo = g[0]
  let g1m = g[2]
  echo RESULT pt $&vcv $&glo $&g1m
  destroy
  let k = k + 1
end

let vp = @vcm_b@ + 1e-4
let vm = @vcm_b@ - 1e-4
alter vip dc=$&vp
dc vc 0 @vga_vc_max@ @vc_step@
set plot_p = $curplot
let idd = -i(vsup)
let k = 0
while k < length(idd)
  let x = v(vc)[k]
  let y = idd[k]
  echo RESULT iddpt $&x $&y
  let k = k + 1
end
@dc_law_m@
destroy all
alter vip dc=@vcm_b@

alter vc @vc_win@
dc vr6 @vr6_b@ @vr6_win_end@ @win_step@
let idd = -i(vsup)
let k = 0
while k < length(idd)
  let x = v(vr6)[k]
  let y = idd[k]
  echo RESULT winpt $&x $&y
  let k = k + 1
end
destroy all
alter vr6 @vdd@
alter vc @vdd@
op
let idd = -i(vsup)
echo RESULT idd_zero $&idd
destroy all
alter vr6 @vr6_b@

alter vc 0
alter iib dc=0
alter inb2 dc=0
op
let idd = -i(vsup)
echo RESULT idd_off $&idd
destroy all
dc vc 0 0 1
let idd = -i(vsup)
echo RESULT idd_off_dc $&idd
echo RESULT done 1
.endc
.end
