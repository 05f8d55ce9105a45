* tb_bias_mc: device mismatch of bias (Monte Carlo, tt corner, MC_MM_SWITCH=1 in corner.lib): the VR spacing, Vref
* at the reset code and the trim steps, per sample.
* Run by flow/bench.tcl (tokens from spec/conditions.tsv, runs = mc_runs unless overridden, seed mc_seed; the code
* loop from tb_bias_mc.tcl); tb_bias_mc.tcl derives the sigmas. Wiring and loads as tb_bias_dc.
* Seeding (flow-facts): setseed once, then mc_source before each sample; numbers that must survive a re-source live
* in `set` variables; plots are destroyed per sample.
* Per sample k: RESULT s k vr0 vr6 (op at code 8), RESULT c k code vref (op per code), and the same by a dc sweep of
* vdd over its one nominal point (another analysis, for the cross-check; a one-point sweep gives scalars): RESULT d k vr0 vr6, RESULT e k code vref.
.lib corner.lib corner
* KLU: the extracted netlist's operating point converges ten times faster than with the default solver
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
setseed @seed@
set k = 0
repeat @runs@
  mc_source
  alter vt0 dc=0
  alter vt1 dc=0
  alter vt2 dc=0
  alter vt3 dc=@vdd@
  op
  echo RESULT s $k $&v(vr0) $&v(vr6)
  destroy all
  dc vsup @vdd@ @vdd@ 0.1
  let a = v(vr0)
  let b = v(vr6)
  echo RESULT d $k $&a $&b
  destroy all
@code_loop@
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT runs $k
echo RESULT done 1
.endc
.end
