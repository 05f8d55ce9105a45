* tb_lvga_tran: the gain step of lvga_n2 by a transient tone, an independent check of the AC step.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner.
* Same wiring as tb_lvga_ac; vin carries a sine of a_tone at f_tone on vcm. Per Vc extreme the transient runs
* 12 periods and the amplitude of out is half its peak-to-peak over the last 4 (the first 8 let the output pole,
* about 0.1 us, settle many times over). The AC gain at f_tone of the same states, from a one-point ac in this deck,
* gives the AC step it is compared with (so the check does not depend on tb_lvga_ac's frequency choice).
* idd_tran is the mean supply current over whole periods at Vc = vc_hi, idd_op the op-point current there.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vin vin 0 dc @vcm@ ac 1 sin(@vcm@ @a_tone@ @f_tone@)
Vfb fb 0 @vcm@
Vc vc 0 @vc_lo@
Vr0 vr0 0 @vr0@
Ibias vbp 0 @ibias@
Cload out 0 @cload@
.control
let per = 1 / @f_tone@
let tstop = 12 * per
let tfrom = 8 * per
let tmax = per / 500

alter vc @vc_lo@
ac lin 1 @f_tone@ @f_tone@
let g = vdb(out)
echo RESULT gac_lo $&g
tran $&tmax $&tstop 0 $&tmax
meas tran vmax max v(out) from=$&tfrom to=$&tstop
meas tran vmin min v(out) from=$&tfrom to=$&tstop
let amp = (vmax - vmin) / 2
echo RESULT amp_lo $&amp

alter vc @vc_hi@
op
let idd = -i(vsup)
echo RESULT idd_op $&idd
ac lin 1 @f_tone@ @f_tone@
let g = vdb(out)
echo RESULT gac_hi $&g
tran $&tmax $&tstop 0 $&tmax
meas tran vmax max v(out) from=$&tfrom to=$&tstop
meas tran vmin min v(out) from=$&tfrom to=$&tstop
let amp = (vmax - vmin) / 2
echo RESULT amp_hi $&amp
meas tran isup avg i(vsup) from=$&tfrom to=$&tstop
let idd = -isup
echo RESULT idd_tran $&idd
echo RESULT done 1
.endc
.end
