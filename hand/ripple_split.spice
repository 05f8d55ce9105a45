* ripple_split: the detector with device mismatch on for one group of its devices, the others at their nominal
* model (hand/ripple_split.tcl writes dut.spice, whose netlist calls the kit model copies named <model>_nomm for the
* devices of the groups that are off, and corner.lib, the mismatch corner library with those copies included).
* The stimulus is tb_detector_mc's: the quadrature tone on the detector's own vcm, enable at t_det_en, each level held
* in turn (the first to det_t_first, each further one det_mc_t_lvl), trim at the reset code. One process runs the
* samples k0 .. k0 + runs - 1 of the seed: the samples before k0 are drawn (mc_source) and not simulated, so that
* every sample gets the numbers it gets in a run from sample 0.
* Per sample: RESULT mc k (mean of Vc over the last det_t_win of each level) (peak-to-peak of Vc less the line
* through its values at that window's ends, each level): tb_detector_mc's own figures, for the check against it;
* the waveforms Vc and vsq (linearized on the 5 ns step) go to wave_k for the tone's lines.
.lib corner.lib corner
.include dut.spice
.temp @temp@
* the default solver, as tb_detector_mc on the schematic
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 pwl(0 0 @t_det_en@ 0 {@t_det_en@ + 1n} @vdd@)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
Vamp amp 0 pwl(@amp_pwl@)
* the tone seen on vcm through 1 ns, as in the detector benches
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
set wr_singlescale
set wr_vecnames
setseed @seed@
@skip_block@
set k = @k0@
repeat @runs@
  mc_source
  tran 5n @t_stop@ 0 5n
@meas_block@
  echo RESULT mc $k @mc_echo@
  linearize v(vc) v(vsq)
  wrdata wave_$k v(vc) v(vsq)
  echo RESULT sample $k
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT done 1
.endc
.end
