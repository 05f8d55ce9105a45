* tb_lvga_n2_sweep: gain of lvga_n2 (dB at 10 kHz) against Vc from vc_lo to vc_hi in vc_step steps, by AC and again
* from DC operating points.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner; tb_lvga_n2_sweep.tcl
* derives n_falling and lindev_db from the printed curve, and end_diff_db: its end points against the gains of the
* tb_lvga_n2_ac result of the same view and corner (a sweep run backwards or on another state shows there).
* Same wiring as tb_lvga_n2_ac. Each step is a new op point (alter, then a one-point ac, which solves the op first).
* The step index k is an integer, so the last point lands on vc_hi exactly instead of drifting by accumulated
* rounding.
* Second determination of the curve (lines `dcpt vc gain_db`), by another analysis and another Vc stepping: two dc
* sweeps of Vc over the same points with vin at vcm + 0.1 mV and vcm - 0.1 mV (fb at vcm as above), gain = the
* difference of v(out) over that of v(vin). The tap drives XM2, whose drain is out, so the path inverts: the gain is
* -dv(out)/dv(vin), and an input that reached the non-inverting side makes db() fail. tb_lvga_n2_sweep.tcl puts this
* curve through the same procedures as the AC one and writes the differences (curve_diff_db, lindev_diff_db, mono_diff).
* +-0.1 mV moves out by +-8 mV; the secant then reads the slope low by the stage's third-order curvature: the two
* curves agree to 3-6e-4 dB, the 6-digit print included (at +-0.2 mV 0.0014 dB, at +-0.4 mV 0.0053 dB: as the square
* of the step). A one-sided difference (vcm and vcm + 0.1 mV) is off by 0.05-0.08 dB: second order does not cancel.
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
* Most op points of lvga_n2 fail ngspice's plain Newton attempt, even 10 mV from the last solution, and end in
* dynamic gmin stepping (sch and pex; the pairs with ideal tail currents alone converge directly). Skipping the
* attempt runs 20-30 % sooner, AC curve unchanged, DC points within 1e-4 dB.
option noopiter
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

let vp = @vcm@ + 1e-4
let vm = @vcm@ - 1e-4
alter vin dc=$&vp
dc vc @vc_lo@ @vc_hi@ @vc_step@
set plot_p = $curplot
alter vin dc=$&vm
dc vc @vc_lo@ @vc_hi@ @vc_step@
let gdc = db((v(out) - {$plot_p}.v(out)) / ({$plot_p}.v(vin) - v(vin)))
let k = 0
while k < length(gdc)
  let x = v(vc)[k]
  let y = gdc[k]
  echo RESULT dcpt $&x $&y
  let k = k + 1
end
echo RESULT done 1
.endc
.end
