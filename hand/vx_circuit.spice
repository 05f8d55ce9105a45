* vx_circuit.spice: bias (today's or a candidate's variant) at one condition, its reference's nodes at the operating
* point: the circuit's own figures the single-device model of hand/vx_study.tcl is held against. Filled by
* hand/vx_study.tcl (@token@). Ideal sources as stimulus only (enable high, trim code 8, the ib outputs held at
* 0.7 V as tb_bias_dc holds them); the block itself is the netlist's.
.lib corner.lib corner
.option klu
.include @netlist@
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
Vib0 ib0 0 0.7
Vib1 ib1 0 0.7
Vib2 ib2 0 0.7
Vib3 ib3 0 0.7
XDUT vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3 bias

.control
foreach f 1.0 0.9 1.1
  let vs = @vdd@ * $f
  alter vsup dc = $&vs
  alter ven dc = $&vs
  alter vt3 dc = $&vs
  op
  let sp = (v(vr6) - v(vr0)) / 6
  echo RESULT sp_$f $&sp
  echo RESULT vx_$f $&v(xdut.@vx@)
  echo RESULT sx_$f $&v(xdut.sx)
  echo RESULT i_$f $&@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id]
  @extra@
  destroy all
end
echo RESULT done 1
.endc
.end
