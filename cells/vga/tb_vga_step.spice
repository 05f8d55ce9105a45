* tb_vga_step: transient cross-checks of tb_vga_loop (same view and corner): its -3 dB bandwidth and its
* pin-derived phase margin, each by tones in the time domain.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and runs_deck
* (tb_vga_step.tcl, from the tb_vga_loop result): one block per tone (Vc, frequency, input amplitude): at the lowest and the
* highest gain a tone at tb_vga_loop's crossing fc and one at 1 kHz, its low-frequency reference; at the worst Vc
* for bandwidth a tone at tb_vga_loop's bandwidth and one at 1 kHz. The input amplitude gives about 16 mV at the
* output (a_tone on the full tap, scaled by the gain at the lower one): small signal, far above the tolerances.
* Wiring and tone phases as tb_vga_loop (I+ and I- in antiphase, Q a quarter period later). Each run: 8 periods
* (1 kHz: 2) from the op point at 1/200 period per step, linearized and written to tone_<i>.txt (time, vip, oip);
* tb_vga_step.tcl takes the first harmonic of vip and oip over the last whole period by a DFT.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vip vip 0 dc @vcm@ sin(@vcm@ 1e-3 1e6 0 0 0)
Vim vim 0 dc @vcm@ sin(@vcm@ 1e-3 1e6 0 0 180)
Vqp vqp 0 dc @vcm@ sin(@vcm@ 1e-3 1e6 0 0 90)
Vqm vqm 0 dc @vcm@ sin(@vcm@ 1e-3 1e6 0 0 270)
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
* no first plain Newton attempt: every operating point of vga ends in dynamic gmin stepping anyway (source
* stepping is faster but landed on other solutions at some Vc points, 0.5 dB off)
.option klu reltol=1e-4 noopiter
.control
set wr_singlescale
set wr_vecnames
@runs_deck@
echo RESULT done 1
.endc
.end
