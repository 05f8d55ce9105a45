* tb_lvga_n2_ac: small-signal gain of lvga_n2 from vin to out at the two Vc extremes.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner; tb_lvga_n2_ac.tcl
* derives the figures from the RESULT lines.
* fb is held at vcm (open loop: the half sits before its R2/R1 loop is closed). Ibias is sunk from vbp, so it flows
* out of vdd through the bias diode and is part of i(Vsup). Raw results per state X = lo (Vc = vc_lo), hi (Vc = vc_hi):
* gain_X in dB at 10 kHz (far below the pole), bw_X the first -3 dB frequency, idd_X and vout_X at the op point.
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
alter vc @vc_lo@
op
let idd = -i(vsup)
echo RESULT idd_lo $&idd
echo RESULT vout_lo $&v(out)
ac dec 50 1e3 1e10
meas ac gain find vdb(out) at=10e3
let g3 = gain - 3
meas ac bw when vdb(out)=$&g3 fall=1
echo RESULT gain_lo $&gain
echo RESULT bw_lo $&bw

alter vc @vc_hi@
op
let idd = -i(vsup)
echo RESULT idd_hi $&idd
echo RESULT vout_hi $&v(out)
ac dec 50 1e3 1e10
meas ac gain find vdb(out) at=10e3
let g3 = gain - 3
meas ac bw when vdb(out)=$&g3 fall=1
echo RESULT gain_hi $&gain
echo RESULT bw_hi $&bw
echo RESULT done 1
.endc
.end
