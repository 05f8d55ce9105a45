* tb_loop_probe: the loop gain of the loop filter closed around a behavioural VGA and squarer, by Middlebrook's voltage
* injection: crossover and phase margin.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and slope_v, c_pole
* (tb_loop_probe.tcl: vga_slope_nom in V/dB; the capacitor of the control pole on r_pole).
* Stimulus: en at vdd, ib iref_nom from a supply of its own, vref = vref_nom, vmid = vmid_nom, vcm ideal; pre and preb
* loaded with c_pre. The model: the VGA's gain-control port lags (the detector's probe: about one pole at
* vga_ctl_pole, spec/conditions.tsv), so its gain follows vcf, vcp through that pole: the B-source bctl copies vcp
* (the model's input draws no current) onto r_pole, c_pole to ground is the pole (vcf). Then
* A = A_set 10^((v(vcf) - vmid_nom) / (20 slope)), the VGA's output amplitude rising with Vc (Vc high is the high
* gain: a small vsq raises Vc and with it A, the loop's negative feedback; Vc falls as the input rises), and
* vsq = vref_nom (A / A_set)^2 = vref_nom 10^((v(vcf) - vmid_nom) / (10 slope)): vsq = vref_nom at vcf = vmid_nom,
* dvsq/dVc = vref_nom ln(10) / (10 slope) there, below the pole. Without the pole (a pure exponential gain) gm K R_Z
* is about 1: |T| stays near 1 from 1 to 30 MHz and the crossing is ill-conditioned. The model's input vcp draws no
* current, so with the injection source vinj between the loop's vc and vcp, T = -v(vc) / v(vcp) exactly. (With A
* falling as Vc rises the loop is positive feedback: its op latches at Vc = 0 with vsq far above vref.)
* AC (1 kHz .. 1 GHz, 40 points a decade): RESULT fc (the first falling unity crossing of |T|), ph_fc (continuous
* phase of T there, degrees), t_1m (|T| at f_tone).
* Cross-check: transient injections of loop_inj_amp at fc / 1.25, fc and 1.25 fc (40 periods from the op, steps of
* 1/200 period); v(vc) and v(vcp) (linearized) written to inj_<k>.txt, RESULT inj k f; tb_loop_probe.tcl takes T at
* each from the DFT of the last 10 periods, and the crossing and its phase by interpolation in log f.
.lib corner.lib corner
.include dut.spice
.temp @temp@
* no KLU: on the extracted loop it took 10 times the steps of the default solver in the injections' transients (the
* B-source's feedback), 38 s against over 13 min; reltol 1e-5: the op at the default lands Vc 0.2 mV off there
.option reltol=1e-5
Vsup vdd 0 @vdd@
Vbsup vbsup 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Iib vbsup ib @iref_nom@
Vref vref 0 @vref_nom@
Vmid vmid 0 @vmid_nom@
Vcm vcm 0 @vcm@
Bctl vcb 0 v = v(vcp)
Rpole vcb vcf @r_pole@
Cpole vcf 0 @c_pole@
Bsq vsq 0 v = @vref_nom@ * exp(ln(10) * (v(vcf) - @vmid_nom@) / (10 * @slope_v@))
Vinj vcp vc dc 0 ac 1 sin(0 0 1e6)
Cpre pre 0 @c_pre@
Cpreb preb 0 @c_pre@
.control
set wr_singlescale
set wr_vecnames
op
echo RESULT op_vc $&v(vc)
echo RESULT op_vsq $&v(vsq)
echo RESULT op_pre $&v(pre)
destroy all
ac dec 40 1e3 1e9
let t = -v(vc) / v(vcp)
let tm = mag(t)
let tp = 180 / pi * cph(t)
meas ac fc when tm=1 fall=1
meas ac ph_fc find tp when tm=1 fall=1
meas ac t_1m find tm at=@f_tone@
echo RESULT fc $&fc
echo RESULT ph_fc $&ph_fc
echo RESULT t_1m $&t_1m
set fcs = "$&fc"
destroy all
let k = 0
foreach fx 0.8 1 1.25
  let fi = $fcs * $fx
  alter @vinj[sin] = [ 0 @loop_inj_amp@ $&fi ]
  let tmax = 1 / fi / 200
  let tstop = 40 / fi
  tran $&tmax $&tstop 0 $&tmax
  linearize v(vc) v(vcp)
  echo RESULT inj $&k $&fi
  wrdata inj_{$&k}.txt v(vc) v(vcp)
  destroy all
  let k = k + 1
end
echo RESULT done 1
.endc
.end
