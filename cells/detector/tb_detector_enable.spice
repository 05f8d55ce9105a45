* tb_detector_enable: the detector from enable, at three input levels (det_lvl_lo, det_lvl_mid, det_lvl_hi: both ends
* and the middle of the log range): settling to +-1 dB, the ripple on Vc and the supply current in steady state.
* Run by flow/bench.tcl (tokens from spec/conditions.tsv and the corner); tb_detector_enable.tcl derives the figures.
* The inputs are the quadrature tone f_tone, I and Q each pseudo-differential around the detector's own vcm:
* vip/vim = vcm +- A/2 sin, vqp/vqm = vcm +- A/2 cos, A the differential peak of a channel (level 20 log10 A dBV).
* Trim at the reset code 8 (t3 high). The detector is disabled until t_det_en (its disabled state is the initial
* condition), en steps to vdd in 1 ns; each level runs from that state to det_t_end. The waveforms (5 ns, linearized)
* go to en_<k> (no extension: ngspice would read $k.txt as a variable k.txt): time, Vc, vsq, the supply current,
* vref.
.lib corner.lib corner
.include dut.spice
.temp @temp@
* The solver by view (tb_detector_enable::solver): KLU on the extracted view, where the default solver reached 1.2 us
* of a transient in the time KLU took for 8 us (docs/detector.md); the default one on the schematic, where KLU lost
* its step at the enable edge of tb_detector_sweep at fs_lh and is slower (9.8 s against 7.7 s for 12 us)
@solver@
.param amp=0.1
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
.control
set wr_singlescale
set wr_vecnames
set k = 0
foreach lvl @det_lvl_lo@ @det_lvl_mid@ @det_lvl_hi@
  let a = 10 ^ ($lvl / 20)
  alterparam amp = $&a
  reset
  tran 5n @det_t_end@ 0 5n
  let idd = -vsup#branch
  linearize v(vc) v(vsq) idd v(vref)
  wrdata en_$k v(vc) v(vsq) idd v(vref)
  echo RESULT level $k $lvl
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT done 1
.endc
.end
