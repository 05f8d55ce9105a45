* tb_squarer_quad_mc: device mismatch of squarer_quad (Monte Carlo, tt, MC_MM_SWITCH=1 in corner.lib): the line of vsq
* at the tone frequency f that the cells' offsets make with the signal, relative to the mean, at the set point.
* Run by flow/bench.tcl (mismatch on, seed mc_seed, `runs` samples), which fills the at-sign tokens, and a_half
* (tb_squarer_quad_mc.tcl: A_set / 2 from the tb_squarer_quad_law result of the same view and corner).
* Wiring and tone as tb_squarer_quad_law: an ideal quadrature tone at f_tone of differential peak A_set per channel
* (oip, oim = vcm +- A_set/2 cos(wt), oqp, oqm = vcm +- A_set/2 sin(wt)).
* Seeding (flow-facts): setseed once, mc_source before each sample; plots are destroyed per sample.
* Per sample k: a transient settled for sq_t_settle, then 2 whole periods at steps of at most 1/500 period; the
* mean of vsq and the supply current over them (RESULT s k mean isup), and vsq (linearized) written to vsq_<k>.txt,
* whose DFT lines tb_squarer_quad_mc.tcl takes: each sample's line at f relative to its mean as a vector (in phase and
* in quadrature with the I tone); ripple_f_3s_pct is its magnitude at the 0.99 point of a Rayleigh spread, 3.03 times
* the sigma of one component (docs/hand-analysis.md section 6: Rayleigh 3.03 sigma), sigma_c = sqrt((s_re^2 +
* s_im^2) / 2) over the samples.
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
Vip oip 0 dc @vcm@ sin(@vcm@ @a_half@ @f_tone@ 0 0 90)
Vim oim 0 dc @vcm@ sin(@vcm@ @a_half@ @f_tone@ 0 0 270)
Vqp oqp 0 dc @vcm@ sin(@vcm@ @a_half@ @f_tone@ 0 0 0)
Vqm oqm 0 dc @vcm@ sin(@vcm@ @a_half@ @f_tone@ 0 0 180)
Cvsq vsq 0 @c_vsq@
.control
set wr_singlescale
set wr_vecnames
let per = 1 / @f_tone@
let tmax = per / 500
let tfrom = @sq_t_settle@
let tstop = tfrom + 2 * per
setseed @seed@
set k = 0
repeat @runs@
  mc_source
  tran $&tmax $&tstop 0 $&tmax
  meas tran m avg v(vsq) from=$&tfrom to=$&tstop
  meas tran isup avg i(vsup) from=$&tfrom to=$&tstop
  echo RESULT s $k $&m $&isup
  linearize v(vsq)
  wrdata vsq_{$k}.txt v(vsq)
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT runs $k
echo RESULT done 1
.endc
.end
