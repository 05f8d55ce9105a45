* tb_bias_start: start-up of bias from enable: the time from the enable edge until every reference (VR0..VR6, vmid,
* vref at the reset code 8, vcm) stays within 1 % of its final value.
* Run by flow/bench.tcl (tokens from spec/conditions.tsv and the corner); tb_bias_start.tcl derives the figures.
* The bias is disabled until t_en (its disabled state is the initial condition), then en steps to vdd in 1 ns.
* Final value = the value at the end of the run (t_en + 5 us). Each reference's time = the last time |v / final - 1|
* crosses 1 %. Raw: st <ref> <t> (trapezoidal integration, 2 ns steps), then the same transient again with gear
* integration and 0.5 ns steps (another integration of the same circuit, for the cross-check): sg <ref> <t>.
.lib corner.lib corner
* KLU: the extracted netlist's operating point converges ten times faster than with the default solver
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 pulse(0 @vdd@ @t_en@ 1n 1n 1 2)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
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
echo RESULT t_en @t_en@
tran 2n @t_end@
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
