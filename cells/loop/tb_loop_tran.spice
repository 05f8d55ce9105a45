* tb_loop_tran: large-signal behaviour of the loop filter: disabled current, the enable and its pre-charge of Vc to
* vmid, the pull-up in use (vsq = 0) to the clamp, then the slew rate by a large differential step at the input both
* ways (down, then up), Vc's extremes, the enabled supply current; dc sweeps and an op for the cross-checks.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and the times
* (tb_loop_tran.tcl: t_on = t_en + 1 ns, t_ib0/t_ib1 the ib step, t_err the first vsq step, t_q0 the quiet
* interval's start, t_fall the step down, t_up the step up, t_end, t_last = t_end - 1 ns).
* Stimulus: vref = vref_nom, vmid = vmid_nom, vcm ideal; pre and preb loaded with c_pre; ib sourced from a supply of
* its own (bias's, not counted in idd). en low and ib 0 until loop_t_en, en high then (1 ns edge), ib on to iref_nom
* loop_t_ib later (10 ns ramp); vsq = vref until loop_t_err after the edge, then 0 for loop_t_rise, then
* vref_nom + loop_slew_step for loop_t_fall, then 0 with vref = loop_slew_step for loop_t_up (1 ns edges). vc is
* free in the transient: rh (1e15 Ohm to the source vh) is open.
* The slew rate is measured as an OTA's: a differential step of loop_slew_step (0.8 V, beyond the transconductor's
* +-0.6 V input range, so that one side takes both tails: about 7 uA into 10 pF) both ways, the smaller of the two
* rates. Up, vsq = vref - loop_slew_step is reached with vsq = 0 and vref raised to loop_slew_step: vsq below ground
* turns on the pre-charge switch XSA2 (nfet, gate at 0 once pre is low) between vc and the pair's input, 8 uA at
* vsq = -0.6 V, which holds Vc near vmid. In the detector vsq is never below ground: the pull-up in use is at most
* gm x Vref (about 2.4 uA at tt), and Vc rises at gm x Vref / C at most (about 0.24 V/us); that rate is the first
* swing here, reported beside the slew rate (rise_in_use_v_us).
* Raw: RESULT idd_off (op, disabled), idd_off_tran (mean over the disabled interval), t_pre_r t_pre_f (pre's edges),
* vc_pre (Vc as preb, the NAND's output and the first of the pair, crosses 10 % of vdd rising: the level the
* pre-charge reached, before a switch moves; at pre's own 50 % crossing the kick of the switches opening, about
* 10 mV for some ns that R_Z and Vc's own capacitance take away, is on Vc, and its value there depends on the time
* step), vc_post (Vc 50 ns after pre's falling edge: the kick gone, Vc at the capacitor's level plus R_Z times the
* transconductor's imbalance current), idd_q (mean over the quiet interval), vc_err (Vc at the first vsq step),
* vc_rise_end, vc_fall_end, vc_up_end; vc.txt (v(vc) linearized on the 5 ns grid) for the slopes: each swing from
* Vc at its vsq step to Vc at the end of its interval (the step up: to the clamp in use, vc_rise_end, the same range
* as the step down; past it, with no pull-down left, Vc creeps on to vc_up_end), its slope 0.6 x swing over the time
* between its 20 % and 80 % levels (crossed first after the step). The current's step moves Vc at once by I R_Z
* (R_Z in series with the capacitor): that part of a swing is counted as the swing's, as the cross-check's
* prediction counts it. With the large step's 7 uA the jump is about 0.17 V, near the 20 % level of the 0.82 V
* swings, where the transconductor's switching (tens of ns) rounds it off: the cross-check compares the two past it
* (tb_loop_tran.tcl, swing_check).
* Then with rh = 1 mOhm (Vc held by vh), en high and ib on: dc sweeps of vh over 0 .. vcm at vsq = 0 (iv_lo.txt),
* vsq = vref_nom (iv_ref.txt), vsq = vref_nom + loop_slew_step (iv_hi.txt), and vsq = 0 with vref = loop_slew_step
* (iv_up.txt): the current the DUT delivers into vc, i(vh); and with rh open again, vsq = vref = vref_nom, an op of
* the enabled loop: RESULT idd_op, vc_op.
.lib corner.lib corner
.include dut.spice
.temp @temp@
.option klu
Vsup vdd 0 @vdd@
Vbsup vbsup 0 @vdd@
Vss vss 0 0
Ven en 0 dc 0 pwl(0 0 @loop_t_en@ 0 @t_on@ @vdd@)
Iib vbsup ib dc 0 pwl(0 0 @t_ib0@ 0 @t_ib1@ @iref_nom@)
Vref vref 0 dc @vref_nom@ pwl(0 @vref_nom@ @t_up@ @vref_nom@ @t_up1@ @loop_slew_step@ @t_end@ @loop_slew_step@)
Vmid vmid 0 @vmid_nom@
Vcm vcm 0 @vcm@
Vsq vsq 0 dc @vref_nom@ pwl(0 @vref_nom@ @t_err@ @vref_nom@ @t_err1@ 0 @t_fall@ 0 @t_fall1@ @vsq_hi@ @t_up@ @vsq_hi@ @t_up1@ 0 @t_end@ 0)
Vh vh 0 0
Rh vh vc 1e15
Cpre pre 0 @c_pre@
Cpreb preb 0 @c_pre@
.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
echo RESULT idd_off $&idd
destroy all
tran 5n @t_end@ 0 5n
let half = @vdd@ / 2
let tenth = @vdd@ / 10
meas tran t_pre_r when v(pre)=$&half rise=1
meas tran t_pre_f when v(pre)=$&half fall=1
meas tran vc_pre find v(vc) when v(preb)=$&tenth rise=1
let t_post = t_pre_f + 50n
meas tran vc_post find v(vc) at=$&t_post
meas tran ioff avg i(vsup) from=0 to=@loop_t_en@
meas tran iq avg i(vsup) from=@t_q0@ to=@t_err@
meas tran vc_err find v(vc) at=@t_err@
meas tran vc_rise_end find v(vc) at=@t_fall@
meas tran vc_fall_end find v(vc) at=@t_up@
meas tran vc_up_end find v(vc) at=@t_last@
let ioffp = -ioff
let iqp = -iq
echo RESULT t_pre_r $&t_pre_r
echo RESULT t_pre_f $&t_pre_f
echo RESULT vc_pre $&vc_pre
echo RESULT vc_post $&vc_post
echo RESULT idd_off_tran $&ioffp
echo RESULT idd_q $&iqp
echo RESULT vc_err $&vc_err
echo RESULT vc_rise_end $&vc_rise_end
echo RESULT vc_fall_end $&vc_fall_end
echo RESULT vc_up_end $&vc_up_end
linearize v(vc)
wrdata vc.txt v(vc)
destroy all
alter rh = 1e-3
alter ven dc=@vdd@
alter iib dc=@iref_nom@
alter vsq dc=0
dc vh 0 @vcm@ 5e-3
wrdata iv_lo.txt i(vh)
destroy all
alter vsq dc=@vref_nom@
dc vh 0 @vcm@ 5e-3
wrdata iv_ref.txt i(vh)
destroy all
alter vsq dc=@vsq_hi@
dc vh 0 @vcm@ 5e-3
wrdata iv_hi.txt i(vh)
destroy all
alter vsq dc=0
alter vref dc=@loop_slew_step@
dc vh 0 @vcm@ 5e-3
wrdata iv_up.txt i(vh)
destroy all
alter rh = 1e15
alter vref dc=@vref_nom@
alter vsq dc=@vref_nom@
* at the default reltol the op of the extracted loop stops with its timer node 30 mV below vdd and 0.1 uA more
* supply current than the transient settles to (docs/flow-traps.md)
option reltol=1e-5
op
let idd = -i(vsup)
echo RESULT idd_op $&idd
echo RESULT vc_op $&v(vc)
echo RESULT done 1
.endc
.end
