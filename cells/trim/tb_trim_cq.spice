* tb_trim_cq: clock-to-Q of the trim register's reset flop (its kit_cell in tb_trim_cq.tcl, the transistor netlist
* from the kit's spice library) at one point of its Liberty tables: clock slew cq_slew and load cq_load.
* Run by flow/bench.tcl at the Liberty's temperature and supply (not the spec corner's: tb_trim_cq.tcl's conditions),
* with the spec corner's FET models. The clock ramp is linear, cq_ramp from 0 to vdd, so that its time between the
* Liberty's slew thresholds is the table's transition; delays run from the clock crossing the Liberty's input
* threshold to Q crossing its output threshold, as the Liberty measures them.
* Sequence: RESET_B low then high (Q = 0); D = 1 and a rising clock edge (Q rises); D = 0 and the next rising edge
* (Q falls). Raw results: cq_rise and cq_fall in s, and the Liberty the point belongs to.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vpwr vpwr vdd 0
Vpb vpb vdd 0
Vgnd vgnd 0 0
Vnb vnb 0 0
Vrst reset_b 0 PWL(0 0 1n 0 1.2n @vdd@)
Vd d 0 PWL(0 @vdd@ 8n @vdd@ 8.2n 0)
Vclk clk 0 PWL(0 0 4n 0 {4e-9+@cq_ramp@e-9} @vdd@ 6n @vdd@ {6e-9+@cq_ramp@e-9} 0 12n 0 {12e-9+@cq_ramp@e-9} @vdd@)
Cq q 0 @cq_load@p
.control
tran 1p 18n
meas tran cq_rise trig v(clk) val=@v_in_rise@ rise=1 targ v(q) val=@v_out_rise@ rise=1
echo RESULT cq_rise $&cq_rise
meas tran cq_fall trig v(clk) val=@v_in_rise@ rise=2 targ v(q) val=@v_out_fall@ fall=1
echo RESULT cq_fall $&cq_fall
echo RESULT liberty @liberty@
echo RESULT done 1
.endc
.end
