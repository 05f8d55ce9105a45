* tb_detector_models: the detector's binding rows at tt on the kit's other ngspice model set (libs.tech/ngspice,
* binned FET models; the reference set is libs.tech/combined: flow/corners.tcl), in one run: the input sweep of
* tb_detector_sweep (its timing, on the 6 dB grid of CI's short form), the enable step of tb_detector_enable at its three levels, and the
* disabled point of tb_detector_off. tb_detector_models.tcl reads them with those benches' own procs.
* corner.lib holds the other set: the bench's conditions (tb_detector_models.tcl) name it (models ngspice).
* Waveforms as those benches write them: sweep.txt, en_0 .. en_2; the disabled current as RESULT idd_off.
.lib corner.lib corner
.include dut.spice
.temp @temp@
.param sel = 1
.param lev = 0.1
.param enon = 1
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 pwl(0 0 @t_det_en@ 0 {@t_det_en@ + 1n} {@vdd@ * enon})
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
* sel = 1: the sweep's stepped amplitude; sel = 0: the fixed level lev of an enable run. The tone rides on the
* detector's own vcm seen through 1 ns (as in those benches); disabled (enon = 0), the inputs sit at vcm (0.9 V) as
* in tb_detector_off (the disabled detector's own vcm floats)
Rvf vcm vcmf 10k
Cvf vcmf 0 0.1p
Bip vip 0 v = enon * v(vcmf) + (1 - enon) * @vcm@ + 0.5 * (sel * @amp_of_t@ + (1 - sel) * lev) * sin(2 * pi * @f_tone@ * time)
Bim vim 0 v = enon * v(vcmf) + (1 - enon) * @vcm@ - 0.5 * (sel * @amp_of_t@ + (1 - sel) * lev) * sin(2 * pi * @f_tone@ * time)
Bqp vqp 0 v = enon * v(vcmf) + (1 - enon) * @vcm@ + 0.5 * (sel * @amp_of_t@ + (1 - sel) * lev) * cos(2 * pi * @f_tone@ * time)
Bqm vqm 0 v = enon * v(vcmf) + (1 - enon) * @vcm@ - 0.5 * (sel * @amp_of_t@ + (1 - sel) * lev) * cos(2 * pi * @f_tone@ * time)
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
destroy all
alterparam sel = 0
set k = 0
foreach lvl @det_lvl_lo@ @det_lvl_mid@ @det_lvl_hi@
  let a = 10 ^ ($lvl / 20)
  alterparam lev = $&a
  reset
  tran 5n @det_t_end@ 0 5n
  let idd = -vsup#branch
  linearize v(vc) v(vsq) idd v(vref)
  wrdata en_$k v(vc) v(vsq) idd v(vref)
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
* disabled: en held low, no tone, the inputs at vcm
alterparam enon = 0
alterparam lev = 0
reset
op
let i = -i(vsup)
echo RESULT idd_off $&i
echo RESULT done 1
.endc
.end
