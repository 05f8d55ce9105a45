* loop_model.spice: behavioural model of the closed-loop RSSI power detector (the wide range power detector of Lee,
* Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section III.1, Fig. 3), the design
* note's model: B sources, RC poles and ideal parts only; it is no part of any signed-off block.
* Template: hand/loop_model.tcl fills every at-sign token from the parameter file and from the run it makes.
* Run tokens: ain_wave (source of the input amplitude), gain_expr (G(Vc) built from n_taps), vm fm (probe tone in
* series with Vc; vm = 0 leaves the loop closed), tstep tstop tmax, g_clamp g_pre.
* Nets: ain input amplitude; in_i in_q tone; vg_i vg_q VGA out; ac_i ac_q after AC coupling; qp Q with I/Q error;
* f_i f_q f_s f_d cell outputs; vsq squarer out; vc loop capacitor; vcv VGA control (vc plus the probe).

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18

* input: quadrature tone, differential peak amplitude V(ain)
Vain ain 0 @ain_wave@
Bin_i in_i 0 V = V(ain) * cos(6.283185307179586 * @f_tone@ * time)
Bin_q in_q 0 V = V(ain) * sin(6.283185307179586 * @f_tone@ * time)

* 1. log VGA: gain from the cascade of logistic splits, then one pole at f_vga (1 kOhm and C per pole, buffered)
Bgain g 0 V = @gain_expr@
Bvg_i vgr_i 0 V = V(g) * V(in_i)
Bvg_q vgr_q 0 V = V(g) * V(in_q)
Rvg_i vgr_i vg_i 1k
Rvg_q vgr_q vg_q 1k
Cvg_i vg_i 0 {1 / (6.283185307179586 * @f_vga@ * 1e3)}
Cvg_q vg_q 0 {1 / (6.283185307179586 * @f_vga@ * 1e3)}

* 2. AC coupling: first-order high-pass at fc_ac, driven from a buffer so that it does not load the VGA pole
Bbuf_i vgb_i 0 V = V(vg_i)
Bbuf_q vgb_q 0 V = V(vg_q)
Cac_i vgb_i ac_i {1 / (6.283185307179586 * @fc_ac@ * 1e3)}
Cac_q vgb_q ac_q {1 / (6.283185307179586 * @fc_ac@ * 1e3)}
Rac_i ac_i 0 1k
Rac_q ac_q 0 1k

* 3. squarer quad: I/Q error on Q, then four cells (own offset and gain), soft compression, square, sum, pole
Bqp qp 0 V = (1 + @eps_iq@) * (V(ac_q) * cos(@phi_iq@ * 0.017453292519943295) + V(ac_i) * sin(@phi_iq@ * 0.017453292519943295))
Bf_i f_i 0 V = @v_l@ * tanh(((1 + @eps_i@) * V(ac_i) + @os_i@) / @v_l@)
Bf_q f_q 0 V = @v_l@ * tanh(((1 + @eps_q@) * V(qp) + @os_q@) / @v_l@)
Bf_s f_s 0 V = @v_l@ * tanh(((1 + @eps_s@) * (V(ac_i) + V(qp)) * 0.7071067811865476 + @os_s@) / @v_l@)
Bf_d f_d 0 V = @v_l@ * tanh(((1 + @eps_d@) * (V(ac_i) - V(qp)) * 0.7071067811865476 + @os_d@) / @v_l@)
Bsq sqr 0 V = @k_sq@ * (V(f_i) * V(f_i) + V(f_q) * V(f_q) + V(f_s) * V(f_s) + V(f_d) * V(f_d))
Rsq sqr vsq 1k
Csq vsq 0 {1 / (6.283185307179586 * @f_sq@ * 1e3)}

* 4. loop transconductor into c_loop: a larger input (vsq > vref) pulls Vc down, where G falls.
* It starts t_start after enable; before enable a pre-charge holds Vc at v_mid.
Bgm 0 vc I = u(time - @t_en@ - @t_start@) * @i_max@ * tanh(@gm_l@ * (@vref@ - V(vsq)) / @i_max@)
Cloop vc 0 {@c_loop@} IC=@v_mid@
* output range of the transconductor: a stiff conductance past vc_min and vc_max (g_clamp * overshoot = i_max)
Bclamp 0 vc I = -@g_clamp@ * (max(V(vc) - @vc_max@, 0) + min(V(vc) - @vc_min@, 0))
Bpre 0 vc I = @g_pre@ * (@v_mid@ - V(vc)) * u(@t_en@ - time)

* 5. loop-gain probe: a series source between the capacitor and the VGA control, L = -V(vc) / V(vcv) at fm
Vprobe vcv vc DC 0 SIN(0 @vm@ @fm@)

.control
set wr_singlescale
set wr_vecnames
tran @tstep@ @tstop@ 0 @tmax@ uic
linearize v(vc) v(vcv) v(vsq) v(ain)
wrdata wave.dat v(vc) v(vcv) v(vsq) v(ain)
echo RESULT done 1
.endc
.end
