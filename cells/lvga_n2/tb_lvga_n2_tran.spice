* tb_lvga_n2_tran: transient cross-checks of lvga_n2 against the small-signal and op-point figures of tb_lvga_n2_ac.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and f_bw and vc_bw
* (tb_lvga_n2_tran.tcl) from the tb_lvga_n2_ac result file of the same view and corner (the reported bandwidth and
* the Vc state it is at).
* Same wiring as tb_lvga_n2_ac; vin carries a sine of a_tone on vcm. Amplitude of out = half its peak-to-peak over the
* last periods of a run (the first ones let the output pole settle); every run steps at most 1/200 of a period.
* Gain step: at each Vc extreme a tone at f_tone, 12 periods, amplitude over the last 4 (amp_X). The AC gain at f_tone
* of the same states (gac_X, one-point ac in this deck) gives the AC step it is compared with.
* Supply current: idd_tran_X is the mean of the supply current over those 4 whole periods, per Vc extreme, to be
* compared with tb_lvga_n2_ac's op-point idd_X; idd_op is this deck's own op point at vc_hi (shows a deck difference).
* Bandwidth: at vc_bw a tone at f_bw (8 periods, amplitude over the last 4: the pole's time constant is a sixth of
* a period) and one at 10 kHz, the frequency tb_lvga_n2_ac refers its gain to (3 periods, amplitude over the last 2):
* their ratio must be -3 dB.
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
let tmax = per / 200

alter vc @vc_lo@
ac lin 1 @f_tone@ @f_tone@
let g = vdb(out)
echo RESULT gac_lo $&g
tran $&tmax $&tstop 0 $&tmax
meas tran vmax max v(out) from=$&tfrom to=$&tstop
meas tran vmin min v(out) from=$&tfrom to=$&tstop
let amp = (vmax - vmin) / 2
echo RESULT amp_lo $&amp
meas tran isup avg i(vsup) from=$&tfrom to=$&tstop
let idd = -isup
echo RESULT idd_tran_lo $&idd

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
echo RESULT idd_tran_hi $&idd

alter vc @vc_bw@
alter @vin[sin] [ @vcm@ @a_tone@ @f_bw@ ]
let per = 1 / @f_bw@
let tstop = 8 * per
let tfrom = 4 * per
let tmax = per / 200
tran $&tmax $&tstop 0 $&tmax
meas tran vmax max v(out) from=$&tfrom to=$&tstop
meas tran vmin min v(out) from=$&tfrom to=$&tstop
let amp = (vmax - vmin) / 2
echo RESULT amp_bw $&amp

alter @vin[sin] [ @vcm@ @a_tone@ 10e3 ]
let per = 1 / 10e3
let tstop = 3 * per
let tfrom = 1 * per
let tmax = per / 200
tran $&tmax $&tstop 0 $&tmax
meas tran vmax max v(out) from=$&tfrom to=$&tstop
meas tran vmin min v(out) from=$&tfrom to=$&tstop
let amp = (vmax - vmin) / 2
echo RESULT amp_ref $&amp
echo RESULT done 1
.endc
.end
