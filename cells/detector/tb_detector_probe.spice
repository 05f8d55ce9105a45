* tb_detector_probe: the loop gain of the closed detector by a probe at Vc while the tone runs (det_lvl_mid): a
* sinusoidal current of det_probe_i is injected into Vc at each frequency of det_probe_f, from t = 0 (so the loop
* is settled around it by det_probe_t0), and the lines of Vc and vsq at that frequency are taken over det_probe_win
* (whole periods of the injection and of the tone). tb_detector_probe.tcl turns them into the loop gain.
* Raw per frequency: RESULT pf f vc_cos vc_sin vsq_cos vsq_sin (integrals of v cos(wt) and v sin(wt) over the
* window); the injected current is det_probe_i sin(wt).
.lib corner.lib corner
.include dut.spice
.temp @temp@
* The solver by view (tb_detector_enable::solver): KLU on the extracted view, where the default solver reached 1.2 us
* of a transient in the time KLU took for 8 us (docs/detector.md); the default one on the schematic, where KLU lost
* its step at the enable edge of tb_detector_sweep at fs_lh and is slower (9.8 s against 7.7 s for 12 us)
@solver@
.param fm = 1e6
.param amp = {10 ^ (@det_lvl_mid@ / 20)}
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 pwl(0 0 @t_det_en@ 0 {@t_det_en@ + 1n} @vdd@)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
* the tone rides on the detector's own vcm seen through 1 ns (10 kOhm, 0.1 pF): a source tied to vcm without lag
* closed an algebraic loop through the ladders that lost ngspice its step at enable (fs_lh)
Rvf vcm vcmf 10k
Cvf vcmf 0 0.1p
Bip vip 0 v = v(vcmf) + 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bim vim 0 v = v(vcmf) - 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bqp vqp 0 v = v(vcmf) + 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Bqm vqm 0 v = v(vcmf) - 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Co1 vcm 0 @c_det_out@
Co2 vc 0 @c_det_out@
Co3 vref 0 @c_det_out@
Co4 vsq 0 @c_det_out@
Iinj 0 vc dc 0 sin(0 @det_probe_i@ {fm} 0)
.control
foreach f @det_probe_f@
  alterparam fm = $f
  reset
  tran 5n @t_probe_end@ 0 5n
  let w = 2 * pi * $f
  let vcc = v(vc) * cos(w * time)
  let vcs = v(vc) * sin(w * time)
  let sqc = v(vsq) * cos(w * time)
  let sqs = v(vsq) * sin(w * time)
  meas tran a1 integ vcc from=@det_probe_t0@ to=@t_probe_end@
  meas tran a2 integ vcs from=@det_probe_t0@ to=@t_probe_end@
  meas tran a3 integ sqc from=@det_probe_t0@ to=@t_probe_end@
  meas tran a4 integ sqs from=@det_probe_t0@ to=@t_probe_end@
  echo RESULT pf $f $&a1 $&a2 $&a3 $&a4
  destroy all
end
echo RESULT done 1
.endc
.end
