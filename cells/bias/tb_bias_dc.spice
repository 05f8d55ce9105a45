* tb_bias_dc: the references of bias at their operating point, every trim code, the supply's effect, the disabled
* current; and each again by another analysis for the cross-checks.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv, the corner and tb_bias_dc.tcl
* (tokens: the 16 trim codes as alter blocks and as PWL sources); tb_bias_dc.tcl derives the figures.
* Loads: each VR tap carries a conveyor gate (c_vr), vmid and vref a gate, vcm c_vcm; each current output ib0..ib3
* is held at v_ib (the level of a block's nfet diode). Raw lines:
*   op at code 8:           vr0..vr6 vmid vref vcm ib0..ib3 idd (ib as the current the output sources, idd from vdd)
*   op per code k:          code k vref
*   op at vdd (1 -+ vdd_tol): vlo_<x> vhi_<x> for x = vr0 vr6 vmid vref vcm ib0
*   op with en = 0:         idd_off
*   transient, codes 0..15 held t_code each (another analysis): tcode k vref at the end of slot k, and at the end of
*                           slot 8 tr_vr0..tr_vr6 tr_vmid tr_vcm, and over its second half the mean tr_ib0..3 tr_idd;
*                           tr_range (computed here)
*   dc sweep of vdd over 1 -+ vdd_tol (another analysis): dc_vr0_lo dc_vr6_lo dc_vr0_hi dc_vr6_hi; dc sweep at en = 0:
*                           dc_idd_off
.lib corner.lib corner
* KLU: the extracted netlist's operating point converges ten times faster than with the default solver
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vt0 t0 0 @t0_dc@
Vt1 t1 0 @t1_dc@
Vt2 t2 0 @t2_dc@
Vt3 t3 0 @t3_dc@
Vib0 ib0 0 @v_ib@
Vib1 ib1 0 @v_ib@
Vib2 ib2 0 @v_ib@
Vib3 ib3 0 @v_ib@
Cr0 vr0 0 @c_vr@
Cr1 vr1 0 @c_vr@
Cr2 vr2 0 @c_vr@
Cr3 vr3 0 @c_vr@
Cr4 vr4 0 @c_vr@
Cr5 vr5 0 @c_vr@
Cr6 vr6 0 @c_vr@
Cm vmid 0 @c_vmid@
Cref vref 0 @c_vref@
Ccm vcm 0 @c_vcm@
.control
* the transient first, while the sources still carry their PWL: codes 0..15, one slot each, then back to dc
tran 5n @t_total@
@tran_samples@
let rng = 10*log10(vref15/vref0)
echo RESULT tr_range $&rng
destroy all
* from here on every source is dc: code 8 (t3 high)
@dc_sources@
op
echo RESULT vr0 $&v(vr0)
echo RESULT vr1 $&v(vr1)
echo RESULT vr2 $&v(vr2)
echo RESULT vr3 $&v(vr3)
echo RESULT vr4 $&v(vr4)
echo RESULT vr5 $&v(vr5)
echo RESULT vr6 $&v(vr6)
echo RESULT vmid $&v(vmid)
echo RESULT vref $&v(vref)
echo RESULT vcm $&v(vcm)
let ib = i(vib0)
echo RESULT ib0 $&ib
let ib = i(vib1)
echo RESULT ib1 $&ib
let ib = i(vib2)
echo RESULT ib2 $&ib
let ib = i(vib3)
echo RESULT ib3 $&ib
let idd = -i(vsup)
echo RESULT idd $&idd
destroy all
@code_ops@
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=@vdd@
alter vsup dc=@vdd_lo@
op
echo RESULT vlo_vr0 $&v(vr0)
echo RESULT vlo_vr6 $&v(vr6)
echo RESULT vlo_vmid $&v(vmid)
echo RESULT vlo_vref $&v(vref)
echo RESULT vlo_vcm $&v(vcm)
let ib = i(vib0)
echo RESULT vlo_ib0 $&ib
destroy all
alter vsup dc=@vdd_hi@
op
echo RESULT vhi_vr0 $&v(vr0)
echo RESULT vhi_vr6 $&v(vr6)
echo RESULT vhi_vmid $&v(vmid)
echo RESULT vhi_vref $&v(vref)
echo RESULT vhi_vcm $&v(vcm)
let ib = i(vib0)
echo RESULT vhi_ib0 $&ib
destroy all
alter vsup dc=@vdd@
dc vsup @vdd_lo@ @vdd_hi@ @vdd_step@
let n = length(v(vr0)) - 1
let a = v(vr0)[0]
echo RESULT dc_vr0_lo $&a
let a = v(vr6)[0]
echo RESULT dc_vr6_lo $&a
let a = v(vr0)[n]
echo RESULT dc_vr0_hi $&a
let a = v(vr6)[n]
echo RESULT dc_vr6_hi $&a
destroy all
alter ven dc=0
op
let idd = -i(vsup)
echo RESULT idd_off $&idd
destroy all
dc vsup @vdd@ @vdd@ 0.1
let idd = -i(vsup)
let a = idd
echo RESULT dc_idd_off $&a
echo RESULT done 1
.endc
.end
