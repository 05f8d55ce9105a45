* tb_bias_vx: the reference V_x held against its single-device model (docs/bias.md, "The reference over the skewed
* corners"). One run at the corner: bias at its operating point (enabled, trim code 8, ib0..ib3 held at v_ib as in
* tb_bias_dc), then the single devices of the model (hand/vx_devices.inc: the core's nfets and pfets, the pfet
* diode, the feeds, res_high_po_0p35 at two lengths) swept as a circuit of their own (hand/vx_study.spice, sourced). tb_bias_vx.tcl solves the model on the
* device tables with the sizes of the DUT's netlist and compares V_x (vm), vx0 and q with the circuit's.
* Ideal sources as stimulus only. Raw lines: vx, vx0, q (the DUT's nodes), the devices' tables as files.
.lib corner.lib corner
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
Vib0 ib0 0 @v_ib@
Vib1 ib1 0 @v_ib@
Vib2 ib2 0 @v_ib@
Vib3 ib3 0 @v_ib@
* the loads of the references (open at the operating point)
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
op
echo RESULT vx $&v(xdut.vm)
echo RESULT vx0 $&v(xdut.vx0)
echo RESULT q $&v(xdut.q)
* the single devices, a circuit of their own (written by tb_bias_vx.tcl into the run folder)
source @vx_deck@
echo RESULT done 1
.endc
.end
