* tb_vga_thd: distortion at the squarer level, a 1 MHz tone with a_sq / 2 peak at every output: of each channel's
* differential output (oip - oim, oqp - oqm: what the Gilbert quad takes, a_sq peak), the reported figure, and of
* each half alone (its even harmonics cancel in the channel), printed.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and vc_list
* (tb_vga_thd.tcl: the ends of the log range at tt, VR0 - step / 2 and VR6 + step / 2, the middle of a transition,
* VR3, and the tap centre above it). Wiring as tb_vga_loop; the tone as in use: I+ and I- in antiphase, Q+ and Q-
* a quarter period later, the same amplitude on all four inputs.
* Per Vc: a one-point ac at f_tone gives |G| of half ip; the input amplitude is (vga_a_sq / 2) / |G|. Transient of 4
* periods from the op point (the closed loop settles in a fraction of one), at most 1/500 period per step; the
* last period is analysed twice:
*   ngspice's fourier (its own interpolation grid of 200 points, 9 harmonics), its THD line read from ngspice.log
*   after the marker line `RESULT four vc X` that precedes it (X: a half, or chi / chq for a channel; fourier
*   prints, it leaves no vector to echo)
*   the run linearized to the step (1/500 period) and written to thd_<vc>.txt, whose last period tb_vga_thd.tcl
*   transforms by a DFT of its own.
* Raw: RESULT amp vc a_in g_ac
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vip vip 0 dc @vcm@ ac 1 sin(@vcm@ 1e-3 @f_tone@ 0 0 0)
Vim vim 0 dc @vcm@ sin(@vcm@ 1e-3 @f_tone@ 0 0 180)
Vqp vqp 0 dc @vcm@ sin(@vcm@ 1e-3 @f_tone@ 0 0 90)
Vqm vqm 0 dc @vcm@ sin(@vcm@ 1e-3 @f_tone@ 0 0 270)
Vc vc 0 @vga_vc_min@
Vr0 vr0 0 {@vga_vr0@ + 0 * @vga_vr_step@}
Vr1 vr1 0 {@vga_vr0@ + 1 * @vga_vr_step@}
Vr2 vr2 0 {@vga_vr0@ + 2 * @vga_vr_step@}
Vr3 vr3 0 {@vga_vr0@ + 3 * @vga_vr_step@}
Vr4 vr4 0 {@vga_vr0@ + 4 * @vga_vr_step@}
Vr5 vr5 0 {@vga_vr0@ + 5 * @vga_vr_step@}
Vr6 vr6 0 {@vga_vr0@ + 6 * @vga_vr_step@}
Iib vdd ib @vga_ib@
Inb vdd nb2 @vga_ib@
Co1 oip 0 @c_vga_out@
Co2 oim 0 @c_vga_out@
Co3 oqp 0 @c_vga_out@
Co4 oqm 0 @c_vga_out@
* no first plain Newton attempt: every operating point of vga ends in dynamic gmin stepping anyway
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
let per = 1 / @f_tone@
let tstop = 4 * per
let tmax = per / 500
let tfrom = 3 * per
foreach vcv @vc_list@
  alter vc dc=$vcv
  ac lin 1 @f_tone@ @f_tone@
  let g = abs(v(oip) / v(vip))
  let a = @vga_a_sq@ / 2 / g
  echo RESULT amp $vcv $&a $&g
  alter @vip[sin] [ @vcm@ $&a @f_tone@ 0 0 0 ]
  alter @vim[sin] [ @vcm@ $&a @f_tone@ 0 0 180 ]
  alter @vqp[sin] [ @vcm@ $&a @f_tone@ 0 0 90 ]
  alter @vqm[sin] [ @vcm@ $&a @f_tone@ 0 0 270 ]
  tran $&tmax $&tstop 0 $&tmax
  foreach h ip im qp qm
    echo RESULT four $vcv $h
    fourier @f_tone@ v(o$h)
  end
  let chi = v(oip) - v(oim)
  let chq = v(oqp) - v(oqm)
  echo RESULT four $vcv chi
  fourier @f_tone@ chi
  echo RESULT four $vcv chq
  fourier @f_tone@ chq
  linearize v(oip) v(oim) v(oqp) v(oqm)
  wrdata thd_{$vcv}.txt v(oip) v(oim) v(oqp) v(oqm)
  destroy all
end
echo RESULT done 1
.endc
.end
