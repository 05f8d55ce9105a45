* tb_detector_reduce: the extracted detector as its benches run it (the pex view: no resistor network on vdd and
* vss, cells/detector/signoff.tcl's pex_lumped) against its full extraction (every net's resistance: beside.spice,
* written by the driver), both in one circuit, each with its own supply source, tone and loads, from enable at the
* level det_lvl_hi (where Vc creeps longest and the ripple is largest) to det_t_end, as tb_detector_enable runs one
* level. tb_detector_reduce.tcl compares their final Vc, settling, ripple, Vref and supply current.
* The waveforms (5 ns, linearized) go to red.txt: time, then Vc, vsq, the supply current and vref of the reduced
* netlist, then the same of the full one.
.lib corner.lib corner
.include dut.spice
.include @beside_netlist@
.temp @temp@
* KLU: the extracted detector's point took 60 s with it; the default solver had not finished after 10 min
.option klu
.param amp = {10 ^ (@det_lvl_hi@ / 20)}
Vsup vdd 0 @vdd@
Vsupf vddf 0 @vdd@
Vss vss 0 0
Ven en 0 pwl(0 0 @t_det_en@ 0 {@t_det_en@ + 1n} @vdd@)
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
* each detector's tone rides on its own vcm seen through 1 ns, as in tb_detector_enable
Rvf vcm vcmr 10k
Cvf vcmr 0 0.1p
Bip vip 0 v = v(vcmr) + 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bim vim 0 v = v(vcmr) - 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bqp vqp 0 v = v(vcmr) + 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Bqm vqm 0 v = v(vcmr) - 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Co1 vcm 0 @c_det_out@
Co2 vc 0 @c_det_out@
Co3 vref 0 @c_det_out@
Co4 vsq 0 @c_det_out@
Rvff vcmf vcmfr 10k
Cvff vcmfr 0 0.1p
Bipf vipf 0 v = v(vcmfr) + 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bimf vimf 0 v = v(vcmfr) - 0.5 * amp * sin(2 * pi * @f_tone@ * time)
Bqpf vqpf 0 v = v(vcmfr) + 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Bqmf vqmf 0 v = v(vcmfr) - 0.5 * amp * cos(2 * pi * @f_tone@ * time)
Co1f vcmf 0 @c_det_out@
Co2f vcf 0 @c_det_out@
Co3f vreff 0 @c_det_out@
Co4f vsqf 0 @c_det_out@
* the full extraction, pins in the order of the detector's .subckt line (tb_detector_op wires its second circuit alike)
XFULL en t0 t1 t2 t3 vipf vimf vqpf vqmf vddf vss vcmf vcf vreff vsqf @beside_cell@
.control
set wr_singlescale
set wr_vecnames
tran 5n @det_t_end@ 0 5n
let idd = -vsup#branch
let iddf = -vsupf#branch
linearize v(vc) v(vsq) idd v(vref) v(vcf) v(vsqf) iddf v(vreff)
wrdata red.txt v(vc) v(vsq) idd v(vref) v(vcf) v(vsqf) iddf v(vreff)
echo RESULT done 1
.endc
.end
