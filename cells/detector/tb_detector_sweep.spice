* tb_detector_sweep: the detector's law, Vc against the input level, by a stepped-amplitude quadrature tone: from
* det_lvl_max down to det_lvl_min in det_lvl_step (CI's short form: det_lvl_step_ci), each level held until settled.
* Downwards: a step up in level turns the VGA's higher-gain taps off, and their tails decay over tens of us at a few
* nA (Vc crept 4 mV in 20 us at -8 dBV coming from below, against 0.1 mV coming from above); a step down turns off
* lower-gain taps, whose leftover current hardly moves the gain.
* Run by flow/bench.tcl (tokens from spec/conditions.tsv, the corner and tb_detector_sweep.tcl: the amplitude's
* steps amp_of_t, a function of time, and the run's length t_stop); tb_detector_sweep.tcl derives the figures from
* the waveform. The amplitude is a pwl of time inside each input's source, not a node: with it a node (a voltage
* source the inputs read), the extracted detector's disabled point at t = 0 needed source stepping with KLU and the
* transient then lost its step at 3 ps (tt); as a function of time the circuit at t = 0 is the enable bench's.
* The inputs as in tb_detector_enable: vip/vim = vcm +- A/2 sin, vqp/vqm = vcm +- A/2 cos around the detector's own
* vcm, A the differential peak of a channel. Trim at the reset code 8. Disabled until t_det_en; no tone until
* det_t_quiet later; the first (highest) level
* is held to det_t_first, every further one det_t_level; the steps fall on whole tone periods (zero crossings of
* the I tone). The waveform (5 ns, linearized) goes to sweep.txt: time, Vc, vsq, the supply current.
.lib corner.lib corner
.include dut.spice
.temp @temp@
* The solver by view (tb_detector_enable::solver): KLU on the extracted view, where the default solver reached 1.2 us
* of a transient in the time KLU took for 8 us (docs/detector.md); the default one on the schematic, where KLU lost
* its step at the enable edge of tb_detector_sweep at fs_lh and is slower (9.8 s against 7.7 s for 12 us)
@solver@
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
Bip vip 0 v = v(vcmf) + 0.5 * @amp_of_t@ * sin(2 * pi * @f_tone@ * time)
Bim vim 0 v = v(vcmf) - 0.5 * @amp_of_t@ * sin(2 * pi * @f_tone@ * time)
Bqp vqp 0 v = v(vcmf) + 0.5 * @amp_of_t@ * cos(2 * pi * @f_tone@ * time)
Bqm vqm 0 v = v(vcmf) - 0.5 * @amp_of_t@ * cos(2 * pi * @f_tone@ * time)
Co1 vcm 0 @c_det_out@
Co2 vc 0 @c_det_out@
Co3 vref 0 @c_det_out@
Co4 vsq 0 @c_det_out@
.control
set wr_singlescale
set wr_vecnames
tran 5n @t_stop@ 0 5n
let idd = -vsup#branch
linearize v(vc) v(vsq) idd
wrdata sweep.txt v(vc) v(vsq) idd
echo RESULT levels @n_levels@
echo RESULT done 1
.endc
.end
