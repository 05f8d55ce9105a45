* tb_mux_dc: the mux's static figures: each msel setting's route, the switches' on-resistance and the buffer's
* offset over the input levels, the supply current enabled and disabled; and each again by another analysis for the
* cross-checks.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv, the corner and tb_mux_dc.tcl
* (tokens: the msel slots and vc levels of the transient as PWL sources and samples, the op and sweep blocks per
* select and level); tb_mux_dc.tcl derives the figures.
* Wiring: the inputs vc, vref, vsq at their route levels (mux_route_*) from ideal sources, aout loaded with the
* pad's c_pad; the test current Ii into the switches' common node bi (xdut.bi, a labelled net of the layout too).
* Raw lines:
*   transient (first, while the PWL sources hold): msel 0..3 one slot (mux_t_slot) each, then msel 0 with vc at each
*     offset level (mux_off_lo .. mux_vin_hi) one slot each: troute k aout at the end of msel slot k, toff v aout at
*     the end of level v's slot; tr_idd the mean supply current over the second half of the first slot
*   op per msel k (inputs at their route levels): route k aout
*   op at msel 0, vc at mux_route_vc: idd
*   per select k (0 vc, 1 vref, 2 vsq) and level v of its input (mux_vin_lo .. mux_vin_hi): op: off k v aout and
*     iop k v idd;
*     dc sweep of Ii over -+mux_i_test: ron k v (the slope of v(bi)); AC at mux_f_ron with Ii as the 1 A
*     stimulus: zac k v (the real part of v(bi))
*   en low: op idd_off; a one-point dc sweep of vdd: dc_idd_off
.lib corner.lib corner
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vm0 m0 0 dc 0 @m0_pwl@
Vm1 m1 0 dc 0 @m1_pwl@
Vvc vc 0 dc @mux_route_vc@ @vc_pwl@
Vvr vref 0 @mux_route_vref@
Vsq vsq 0 @mux_route_vsq@
Cpad aout 0 @c_pad@
Ii 0 xdut.bi dc 0
.control
tran 10n @t_total@
@tran_samples@
destroy all
* from here on every source is dc
alter vm0 dc=0
alter vm1 dc=0
alter vvc dc=@mux_route_vc@
@route_ops@
alter vm0 dc=0
alter vm1 dc=0
op
let idd = -i(vsup)
echo RESULT idd $&idd
destroy all
@level_blocks@
alter ven dc=0
op
let idd = -i(vsup)
echo RESULT idd_off $&idd
destroy all
dc vsup @vdd@ @vdd@ 0.1
let idd = -i(vsup)
echo RESULT dc_idd_off $&idd
destroy all
echo RESULT done 1
.endc
.end
