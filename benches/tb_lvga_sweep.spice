* tb_lvga_sweep: gain of lvga_n2 (dB at 10 kHz) against Vc from vc_lo to vc_hi in vc_step steps.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and derives
* n_falling and lindev_db from the printed curve, and end_diff_db: its end points against the gains of the
* tb_lvga_ac result of the same view and corner (a sweep run backwards or on another state shows there).
* Same wiring as tb_lvga_ac. Each step is a new op point (alter, then a one-point ac, which solves the op first).
* The step index k is an integer, so the last point lands on vc_hi exactly instead of drifting by accumulated
* rounding.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vin vin 0 dc @vcm@ ac 1
Vfb fb 0 @vcm@
Vc vc 0 @vc_lo@
Vr0 vr0 0 @vr0@
Ibias vbp 0 @ibias@
Cload out 0 @cload@
.control
let nstep = floor((@vc_hi@ - @vc_lo@) / @vc_step@ + 0.5)
let k = 0
while k <= nstep
  let vcv = @vc_lo@ + k * @vc_step@
  alter vc $&vcv
  ac lin 1 10e3 10e3
  let g = vdb(out)
  echo RESULT pt $&vcv $&g
  destroy
  let k = k + 1
end
echo RESULT done 1
.endc
.end
