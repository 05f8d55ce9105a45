* tb_lvga_n2_mc: device mismatch of lvga_n2 (Monte Carlo, tt corner, MC_MM_SWITCH=1 in corner.lib).
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv (runs = mc_runs unless
* overridden); tb_lvga_n2_mc.tcl derives sigma and mean from the per-sample lines. Wiring as tb_lvga_n2_ac;
* fb = vcm + Vfb.
* Offset: d1 is internal (and named differently in the pex view), so the reference is the circuit without
* mismatch. A first pass with MC_MM_SWITCH forced to 0 records, per Vc extreme X, v(out) at fb = vcm (vnom_X) and
* the slope a_X = dv(out)/dfb there (out rises with fb: fb drives the diode side of the first stage).
* Per sample and extreme, vos_X = the Vfb at which v(out) = vnom_X: the input-referred offset at the fb gate,
* found by 12 Newton steps Vfb += (vnom_X - v(out)) / a_X, each an open-loop op (robust; a bench servo loop
* around the DUT instead found false solutions in 2 of 200 samples and took minutes on them). res_X is
* v(out) - vnom_X of the last step: tb_lvga_n2_mc.tcl drops a sample that did not converge, and then fails.
* Second determination of vos_X (vdc_X), by another analysis: a dc sweep of Vfb over +-1.25 mV about vos_X in
* 0.5 mV steps, so the Newton value sits mid-interval, and the linear interpolation of where v(out) crosses
* vnom_X. A Newton value more than 1.25 mV off leaves no crossing in the window: the sample does not measure.
* Gain step per sample: gain at 10 kHz with fb held at vcm + vos_X, i.e. with out at its nominal level as the
* closed R2/R1 loop would hold it. With fb held at vcm instead (gain_open_X), ~37 dB of gain turns mV of offset
* into 100s of mV at out and the step mostly reports that op-point shift: printed too, for comparison.
* Second determination of the gain per sample and extreme (gdc_X), by another analysis: with fb at the same
* vcm + vos_X, a dc sweep of vin over vcm -+ 0.1 mV (two points); gain = -dv(out)/dv(vin) over them (the tap
* path inverts, as in tb_lvga_n2_sweep). tb_lvga_n2_mc.tcl forms the step from them as from the ac gains.
* Seeding (flow-facts): setseed once, then mc_source before each sample draws new mismatch (.option seed would be
* re-applied at every re-source and repeat one sample). Vectors vanish at each re-source: numbers that must
* survive live in `set` variables. Plots are destroyed per sample, else every later command slows down.
* Line per sample: RESULT sample k vos_hi vos_lo gain_hi gain_lo gain_open_hi gain_open_lo res_hi res_lo
*   vdc_hi vdc_lo gdc_hi gdc_lo
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vin vin 0 dc @vcm@ ac 1
Vfb fb vcm dc 0
Vc vc 0 @vc_lo@
Vr0 vr0 0 @vr0@
Ibias vbp 0 @ibias@
Cload out 0 @cload@
.control
alterparam mc_mm_switch=0
reset
alter vc @vc_lo@
alter vfb dc=1e-4
op
let y = v(out)
set yp_lo = "$&y"
alter vfb dc=0
op
let y = v(out)
set vnom_lo = "$&y"
let a = (($yp_lo) - ($vnom_lo)) / 1e-4
set anom_lo = "$&a"
alter vc @vc_hi@
alter vfb dc=1e-4
op
let y = v(out)
set yp_hi = "$&y"
alter vfb dc=0
op
let y = v(out)
set vnom_hi = "$&y"
let a = (($yp_hi) - ($vnom_hi)) / 1e-4
set anom_hi = "$&a"
echo RESULT vnom_lo $vnom_lo
echo RESULT vnom_hi $vnom_hi
echo RESULT anom_lo $anom_lo
echo RESULT anom_hi $anom_hi
alterparam mc_mm_switch=1

let vx = @vcm@ + 1e-4
set vin_p = "$&vx"
let vx = @vcm@ - 1e-4
set vin_m = "$&vx"
setseed @seed@
set k = 0
repeat @runs@
  mc_source

  alter vc @vc_lo@
  ac lin 1 10e3 10e3
  let g = vdb(out)
  set go_lo = "$&g"
  set x = 0
  repeat 12
    alter vfb dc=$x
    op
    let xn = ($x) + (($vnom_lo) - v(out)) / ($anom_lo)
    let r = v(out) - ($vnom_lo)
    set x = "$&xn"
    set res_lo = "$&r"
  end
  set vos_lo = "$x"
  alter vfb dc=$x
  ac lin 1 10e3 10e3
  let g = vdb(out)
  set g_lo = "$&g"
  dc vin $vin_m $vin_p 2e-4
  let g = db((v(out)[0] - v(out)[length(v(out)) - 1]) / (v(vin)[length(v(vin)) - 1] - v(vin)[0]))
  set gdc_lo = "$&g"
  let xa = ($x) - 1.25e-3
  let xb = ($x) + 1.25e-3
  dc vfb $&xa $&xb 0.5e-3
  meas dc xdc when v(out)=$vnom_lo
  set vdc_lo = "$&xdc"

  alter vc @vc_hi@
  alter vfb dc=0
  ac lin 1 10e3 10e3
  let g = vdb(out)
  set go_hi = "$&g"
  set x = 0
  repeat 12
    alter vfb dc=$x
    op
    let xn = ($x) + (($vnom_hi) - v(out)) / ($anom_hi)
    let r = v(out) - ($vnom_hi)
    set x = "$&xn"
    set res_hi = "$&r"
  end
  set vos_hi = "$x"
  alter vfb dc=$x
  ac lin 1 10e3 10e3
  let g = vdb(out)
  set g_hi = "$&g"
  dc vin $vin_m $vin_p 2e-4
  let g = db((v(out)[0] - v(out)[length(v(out)) - 1]) / (v(vin)[length(v(vin)) - 1] - v(vin)[0]))
  set gdc_hi = "$&g"
  let xa = ($x) - 1.25e-3
  let xb = ($x) + 1.25e-3
  dc vfb $&xa $&xb 0.5e-3
  meas dc xdc when v(out)=$vnom_hi
  set vdc_hi = "$&xdc"

  echo RESULT sample $k $vos_hi $vos_lo $g_hi $g_lo $go_hi $go_lo $res_hi $res_lo $vdc_hi $vdc_lo $gdc_hi $gdc_lo
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT runs $k
echo RESULT done 1
.endc
.end
