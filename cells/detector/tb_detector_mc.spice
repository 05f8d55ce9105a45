* tb_detector_mc: Monte Carlo of the closed detector (mismatch of every device: the transconductor's offset, the
* squarer's cells and couplings, the VGA and bias too), runs samples from seed mc_seed. Each sample: enabled at
* t_det_en with the tone at det_lvl_lo, held to det_t_first, then det_lvl_mid and det_lvl_hi each det_mc_t_lvl.
* Raw per sample: RESULT run k vc_lo vc_mid vc_hi pp_lo pp_mid pp_hi: the mean of Vc and the peak-to-peak of its
* tone's part (Vc less the straight line through its values at the window's ends, its drift) over the last det_t_win
* of each level (one whole tone period).
.lib corner.lib corner
.include dut.spice
.temp @temp@
* ngspice's default solver: KLU lost its step at the enable edge of the schematic detector (tb_detector_sweep,
* fs_lh) where the default solver does not, and it is faster on the schematic (7.7 s against 9.8 s for 12 us)
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 pwl(0 0 @t_det_en@ 0 {@t_det_en@ + 1n} @vdd@)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
Vamp amp 0 pwl(0 {10 ^ (@det_lvl_lo@ / 20)} @t1@ {10 ^ (@det_lvl_lo@ / 20)} {@t1@ + 1p} {10 ^ (@det_lvl_mid@ / 20)} @t2@ {10 ^ (@det_lvl_mid@ / 20)} {@t2@ + 1p} {10 ^ (@det_lvl_hi@ / 20)})
* the tone rides on the detector's own vcm seen through 1 ns (10 kOhm, 0.1 pF): a source tied to vcm without lag
* closed an algebraic loop through the ladders that lost ngspice its step at enable (fs_lh)
Rvf vcm vcmf 10k
Cvf vcmf 0 0.1p
Bip vip 0 v = v(vcmf) + 0.5 * v(amp) * sin(2 * pi * @f_tone@ * time)
Bim vim 0 v = v(vcmf) - 0.5 * v(amp) * sin(2 * pi * @f_tone@ * time)
Bqp vqp 0 v = v(vcmf) + 0.5 * v(amp) * cos(2 * pi * @f_tone@ * time)
Bqm vqm 0 v = v(vcmf) - 0.5 * v(amp) * cos(2 * pi * @f_tone@ * time)
Co1 vcm 0 @c_det_out@
Co2 vc 0 @c_det_out@
Co3 vref 0 @c_det_out@
Co4 vsq 0 @c_det_out@
.control
setseed @seed@
set k = 0
repeat @runs@
  mc_source
  tran 5n @t3@ 0 5n
  meas tran vlo avg v(vc) from=@w1@ to=@t1@
  meas tran vmi avg v(vc) from=@w2@ to=@t2@
  meas tran vhi avg v(vc) from=@w3@ to=@t3@
  * the ripple on the tone's part: Vc less the straight line through its ends (one tone period apart)
  meas tran a0 find v(vc) at=@w1@
  meas tran a1 find v(vc) at=@t1@
  let rl = v(vc) - (a1 - a0) * (time - @w1@) / (@t1@ - @w1@)
  meas tran plo pp rl from=@w1@ to=@t1@
  meas tran a0 find v(vc) at=@w2@
  meas tran a1 find v(vc) at=@t2@
  let rl = v(vc) - (a1 - a0) * (time - @w2@) / (@t2@ - @w2@)
  meas tran pmi pp rl from=@w2@ to=@t2@
  meas tran a0 find v(vc) at=@w3@
  meas tran a1 find v(vc) at=@t3@
  let rl = v(vc) - (a1 - a0) * (time - @w3@) / (@t3@ - @w3@)
  meas tran phi pp rl from=@w3@ to=@t3@
  echo RESULT run $k $&vlo $&vmi $&vhi $&plo $&pmi $&phi
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT runs $k
echo RESULT done 1
.endc
.end
