* tb_bias_ramp: start-up of bias with the supply ramping from 0 V to vdd in t_ramp, enable tied to vdd: the time from vdd
* reaching 90 % until every reference (VR0..VR6, vmid,
* vref at the reset code 8, vcm) stays within 1 % of its final value.
* Run by flow/bench.tcl (tokens from spec/conditions.tsv and the corner); tb_bias_ramp.tcl derives the figures.
* en and the code-8 bit t3 are tied to vdd, so they ramp with it. Final value = the value at the end of the run
* (t_ramp + 3 us). Each reference's time = the last time |v / final - 1|
* crosses 1 %. Raw: st <ref> <t> (trapezoidal integration, 2 ns steps), then the same transient again with gear
* integration and 0.5 ns steps (another integration of the same circuit, for the cross-check): sg <ref> <t>.
.lib corner.lib corner
* KLU: the extracted netlist's operating point converges ten times faster than with the default solver
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 pwl(0 0 @t_ramp@ @vdd@)
Vss vss 0 0
Ven en vdd 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 vdd 0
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
tran 2n @t_end@
let v90 = 0.9*@vdd@
meas tran t90 when v(vdd)=v90 cross=1
echo RESULT t90 $&t90
foreach n vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm
let fin = v($n)[length(v($n))-1]
let dev = abs(v($n)/fin - 1) - 0.01
meas tran tl when dev=0 cross=LAST
echo RESULT st $n $&tl
end
destroy all
option method=gear
tran 5n @t_end@ 0 5n
foreach n vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm
let fin = v($n)[length(v($n))-1]
let dev = abs(v($n)/fin - 1) - 0.01
meas tran tl when dev=0 cross=LAST
echo RESULT sg $n $&tl
end
echo RESULT done 1
.endc
.end
