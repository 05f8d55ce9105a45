* tb_detector_mux: the detector with the analog test mux on its observed nodes (the mux issue: with the mux
* selecting Vc, then Vref, then vsq, the loop's crossover and the binding rows unchanged within a tenth of their
* margin). tb_detector_mux.tcl compares its figures with the detector's own without the mux and says which runs
* this deck makes and why (its header: the selections, the level, the frequencies, and what the whole set gave).
* The circuit is tb_detector_enable's (and tb_detector_probe's, whose injection it adds) with the mux in place of
* the stand-in loads c_det_out on vc, vref and vsq: the mux of the same view (with.spice, written by flow/bench.tcl
* from the script's `with`: build/netlist/mux.spice on the schematic, build/pex/mux.spice on the extracted view),
* its inputs vc, vref and vsq on the detector's nodes of those names, en on the detector's en, m0 and m1 from ideal
* sources, aout into the pad's load c_pad, and its supply from a source of its own (Vmux on vdd_mux) so that Vsup
* carries the detector's current alone, as in the benches it is compared with. vcm is no input of the mux: its
* stand-in stays. msel = 2 m1 + m0: 0 Vc, 1 Vref, 2 vsq.
* Runs, each from the disabled state as in the bench it repeats:
*   en     tb_detector_enable's run of one level (en_levels) at each selection of en_sels: enable at t_det_en, to
*          det_t_end; its waveform (5 ns, linearized) to wave_<n>: time, Vc, vsq, the supply current, vref (the
*          enable bench's columns), aout. Raw: RESULT en <n> <msel> <level dBV>
*   probe  tb_detector_probe's run (det_lvl_mid, det_probe_i into Vc from t = 0, window det_probe_t0 ..
*          t_probe_end) at each selection of probe_sels and each frequency of probe_freqs. Raw: RESULT pf <msel> f
*          vc_cos vc_sin vsq_cos vsq_sin (integrals of v cos(wt) and v sin(wt) over the window)
*   ac     the cross-check's: the mux alone, in a second circuit of the same run (the first one's vectors are gone
*          after it), msel 0, its input vc at the enable bench's middle-level Vc (vc_x) with an AC source, vref and
*          vsq at theirs, aout into c_pad: the admittance into vc at each frequency of xc_freqs. Raw: RESULT yx f
*          re im (S)
.lib corner.lib corner
.include dut.spice
.include with.spice
.temp @temp@
* The solver by view (tb_detector_enable::solver), as in the benches this one is compared with
@solver@
.param amp = 0.1
.param fm = 1e6
.param ipk = 0
.param vm0 = 0
.param vm1 = 0
Vsup vdd 0 @vdd@
Vmux vdd_mux 0 @vdd@
Vss vss 0 0
Ven en 0 pwl(0 0 @t_det_en@ 0 {@t_det_en@ + 1n} @vdd@)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
Vm0 m0 0 {vm0}
Vm1 m1 0 {vm1}
* the tone rides on the detector's own vcm seen through 1 ns, as in tb_detector_enable (that deck says why)
Rvf vcm vcmf 10k
Cvf vcmf 0 0.1p
Bip vip 0 v = v(vcmf) + 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bim vim 0 v = v(vcmf) - 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bqp vqp 0 v = v(vcmf) + 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Bqm vqm 0 v = v(vcmf) - 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Co1 vcm 0 @c_det_out@
Cpad aout 0 @c_pad@
* the probe's injection (tb_detector_probe): amplitude 0 in the enable runs
Iinj 0 vc dc 0 sin(0 {ipk} {fm} 0)
.control
set wr_singlescale
set wr_vecnames
set n = 0
foreach sel @en_sels@
  let s = $sel
  let v1 = @vdd@ * floor(s / 2)
  let v0 = @vdd@ * (s - 2 * floor(s / 2))
  foreach lvl @en_levels@
    let a = 10 ^ ($lvl / 20)
    alterparam amp = $&a
    alterparam vm0 = $&v0
    alterparam vm1 = $&v1
    alterparam ipk = 0
    reset
    tran 5n @det_t_end@ 0 5n
    let idd = -vsup#branch
    linearize v(vc) v(vsq) idd v(vref) v(aout)
    wrdata wave_$n v(vc) v(vsq) idd v(vref) v(aout)
    echo RESULT en $n $sel $lvl
    let nn = $n + 1
    set n = "$&nn"
    destroy all
  end
end
foreach sel @probe_sels@
  let s = $sel
  let v1 = @vdd@ * floor(s / 2)
  let v0 = @vdd@ * (s - 2 * floor(s / 2))
  foreach f @probe_freqs@
    let a = 10 ^ (@det_lvl_mid@ / 20)
    alterparam amp = $&a
    alterparam vm0 = $&v0
    alterparam vm1 = $&v1
    alterparam ipk = @det_probe_i@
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
    echo RESULT pf $sel $f $&a1 $&a2 $&a3 $&a4
    destroy all
  end
end
circbyline * tb_detector_mux: the mux alone, msel 0, for the cross-check
circbyline .lib corner.lib corner
circbyline .include with.spice
circbyline .temp @temp@
circbyline Vmux vdd_mux 0 @vdd@
circbyline Vss vss 0 0
circbyline Ven en 0 @vdd@
circbyline Vm0 m0 0 0
circbyline Vm1 m1 0 0
circbyline Vvc vc 0 dc @vc_x@ ac 1
circbyline Vvref vref 0 @vref_x@
circbyline Vvsq vsq 0 @vsq_x@
circbyline Cpad aout 0 @c_pad@
circbyline .end
foreach f @xc_freqs@
  ac lin 1 $f $f
  let y = -i(vvc)
  let yr = real(y)
  let yi = imag(y)
  echo RESULT yx $f $&yr $&yi
end
echo RESULT done 1
.endc
.end
