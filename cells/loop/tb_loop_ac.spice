* tb_loop_ac: small-signal figures of the loop filter: the transconductance (vsq to the current into Vc) and the
* loop capacitor and zero resistor seen at vc.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and the dc sweep's
* ends (tb_loop_ac.tcl).
* Stimulus: en at vdd; ib takes iref_nom sourced from a supply of its own (bias's); vref = vref_nom, vmid = vmid_nom,
* vcm ideal; pre and preb each loaded with c_pre (the squarer's switches). The op lands in the enabled state with
* the pre-charge over: the timer's node is charged by its pfet with nothing to discharge it at dc, so pre is low
* (RESULT op_pre, op_preb; tb_loop_ac.tcl refuses the figures otherwise).
* Vc is held by the source vh through the inductor lh:
*   transconductance: lh a short (1 nH); vsq = vref_nom + AC 1; the current the DUT delivers into vc is i(vh) (a
*     pull-down reads negative): RESULT gm f re im at loop_f_gm, and the frequency where |i| is 3 dB down; a dc sweep
*     of vsq over vref_nom -+ 10 mV in 5 mV steps (RESULT sweep vsq i): its slope at vref_nom, the dc transconductance
*   capacitor: lh = loop_l_hold (Vc's dc held at vmid_nom, open at the frequencies used); vsq a fixed source; AC 1 A
*     into vc: RESULT z f re im at 10 Hz, loop_f_cap_x and loop_f_cap. tb_loop_ac.tcl takes the inductor's admittance
*     out exactly, the transconductor's output conductance (Re Y at 10 Hz: 0.6 uS at tt, which would read C 7 % high
*     at 100 kHz) out, and reads C and R_Z from the rest: Z = R_Z + 1 / (j w C); C again at loop_f_cap_x.
.lib corner.lib corner
.include dut.spice
.temp @temp@
* reltol 1e-5: at the default the op of the extracted loop stopped with its timer node 30 mV below vdd (0.1 uA
* unbalanced there: docs/flow-traps.md)
.option klu reltol=1e-5
Vsup vdd 0 @vdd@
Vbsup vbsup 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Iib vbsup ib @iref_nom@
Vref vref 0 @vref_nom@
Vmid vmid 0 @vmid_nom@
Vcm vcm 0 @vcm@
Vsq vsq 0 dc @vref_nom@ ac 1
Vh vh 0 @vmid_nom@
Lh vh vc 1e-9
Iac 0 vc dc 0 ac 0
Cpre pre 0 @c_pre@
Cpreb preb 0 @c_pre@
.control
op
echo RESULT op_pre $&v(pre)
echo RESULT op_preb $&v(preb)
let i = i(vh)
echo RESULT op_iout $&i
let idd = -i(vsup)
echo RESULT op_idd $&idd
destroy all
ac lin 1 @loop_f_gm@ @loop_f_gm@
let re = real(i(vh))
let im = imag(i(vh))
echo RESULT gm @loop_f_gm@ $&re $&im
destroy all
ac dec 20 1e3 1e9
let gmm = mag(i(vh))
let g3 = gmm[0] / sqrt(2)
meas ac f3 when gmm=$&g3 fall=1
echo RESULT gm_f3 $&f3
destroy all
dc vsq @sweep_lo@ @sweep_hi@ 5e-3
let n = length(i(vh))
let k = 0
while k < n
  let vv = v(vsq)[k]
  let ii = i(vh)[k]
  echo RESULT sweep $&vv $&ii
  let k = k + 1
end
destroy all
alter lh = @loop_l_hold@
alter @vsq[acmag] = 0
alter @iac[acmag] = 1
foreach fz 10 @loop_f_cap_x@ @loop_f_cap@
  ac lin 1 $fz $fz
  let re = real(v(vc))
  let im = imag(v(vc))
  echo RESULT z $fz $&re $&im
  destroy all
end
echo RESULT done 1
.endc
.end
