* tb_mux_mc: device mismatch of the mux's pad buffer (Monte Carlo, tt corner, MC_MM_SWITCH=1 in corner.lib): its
* offset at three levels of vc (msel 0): mux_off_lo (the pfet pair alone), mux_route_vc (both pairs), mux_vin_hi
* (the nfet pair alone), per sample.
* Run by flow/bench.tcl (tokens from spec/conditions.tsv, runs = mc_runs unless overridden, seed mc_seed);
* tb_mux_mc.tcl derives the sigmas. Wiring and loads as tb_mux_dc.
* Seeding (flow-facts): setseed once, then mc_source before each sample; the sample counter lives in a `set`
* variable; plots are destroyed per sample.
* Per sample k and level j (0, 1, 2 as above): RESULT s k j offset (op: aout - vc), and the same by a one-point dc
* sweep of vc (another analysis, for the cross-check): RESULT d k j offset.
.lib corner.lib corner
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vm0 m0 0 0
Vm1 m1 0 0
Vvc vc 0 @mux_route_vc@
Vvr vref 0 @mux_route_vref@
Vsq vsq 0 @mux_route_vsq@
Cpad aout 0 @c_pad@
.control
setseed @seed@
set k = 0
repeat @runs@
  mc_source
@level_loop@
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT runs $k
echo RESULT done 1
.endc
.end
