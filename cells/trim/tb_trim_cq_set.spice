* tb_trim_cq_set: clock-to-Q of the trim register's set flop (its kit_cell in tb_trim_cq_set.tcl, the transistor
* netlist from the kit's spice library) at one point of its Liberty tables: clock slew cq_slew and load cq_load.
* Run as tb_trim_cq is (the Liberty's temperature and supply, the spec corner's FET models, a linear clock ramp
* cq_ramp from 0 to vdd, delays from the clock crossing the Liberty's input threshold to Q crossing its output
* threshold), in the order a set flop needs:
* SET_B low then high (Q = 1); D = 0 and a rising clock edge (Q falls); D = 1 and the next rising edge (Q rises).
* Raw results: cq_rise and cq_fall in s, and the Liberty the point belongs to.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vpwr vpwr vdd 0
Vpb vpb vdd 0
Vgnd vgnd 0 0
Vnb vnb 0 0
Vset set_b 0 PWL(0 0 1n 0 1.2n @vdd@)
Vd d 0 PWL(0 0 8n 0 8.2n @vdd@)
Vclk clk 0 PWL(0 0 4n 0 {4e-9+@cq_ramp@e-9} @vdd@ 6n @vdd@ {6e-9+@cq_ramp@e-9} 0 12n 0 {12e-9+@cq_ramp@e-9} @vdd@)
Cq q 0 @cq_load@p
.control
tran 1p 18n
meas tran cq_fall trig v(clk) val=@v_in_rise@ rise=1 targ v(q) val=@v_out_fall@ fall=1
echo RESULT cq_fall $&cq_fall
meas tran cq_rise trig v(clk) val=@v_in_rise@ rise=2 targ v(q) val=@v_out_rise@ rise=1
echo RESULT cq_rise $&cq_rise
echo RESULT liberty @liberty@
echo RESULT done 1
.endc
.end
