* tb_mux_tran: the pad buffer's settling into the pad (c_pad): vc steps from mux_step_lo to mux_step_hi and back
* (msel 0, 1 ns edges), each level held mux_t_hold; run with the trapezoidal integrator (the figure) and again with
* gear (its cross-check). Then, at the low level, a small tone (mux_ac_amp at f_tone for mux_ac_periods periods)
* on vc: the buffer's closed-loop gain at the tone by a DFT of the waveforms (the cross-check of the AC figure);
* and an AC analysis of the same path (vc to aout, at mux_step_lo): the gain at f_tone and its harmonics 2 and 4
* (the ripple's lines a lab reads through the pad) and the -3 dB bandwidth.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv, the corner and tb_mux_tran.tcl
* (tokens: t_up, t_dn the steps, t_end the end of the steps and the start of the tone, t_fin). The waveform of aout is written linearized on a 5 ns grid (aout_trap.txt,
* aout_gear.txt, with time); tb_mux_tran.tcl reads the settling from them: the last time aout is outside
* +-mux_settle_tol of its level at the end of the step's hold, after the step.
* Raw: RESULT up_end, dn_end (aout at the ends of the holds, trapezoidal), and the same of the gear run (g_up_end,
* g_dn_end); sine.txt (trapezoidal run: time, aout, vc, 5 ns grid, over the tone); ac_f1 ac_f2 ac_f4 (dB), ac_bw
* (Hz).
.lib corner.lib corner
.option klu
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vm0 m0 0 0
Vm1 m1 0 0
Vsin vc vcx dc 0 ac 1 sin(0 @mux_ac_amp@ @f_tone@ @t_end@)
Vvc vcx 0 dc @mux_step_lo@ pwl(0 @mux_step_lo@ @t_up@ @mux_step_lo@ @t_up1@ @mux_step_hi@ @t_dn@ @mux_step_hi@ @t_dn1@ @mux_step_lo@ @t_fin@ @mux_step_lo@)
Vvr vref 0 @mux_route_vref@
Vsq vsq 0 @mux_route_vsq@
Cpad aout 0 @c_pad@
.control
set wr_singlescale
set wr_vecnames
tran 5n @t_fin@
meas tran up_end find v(aout) at=@t_dn@
echo RESULT up_end $&up_end
meas tran dn_end find v(aout) at=@t_last@
echo RESULT dn_end $&dn_end
linearize v(aout) v(vc)
wrdata aout_trap.txt v(aout)
wrdata sine.txt v(aout) v(vc)
destroy all
option method=gear
tran 5n @t_end@
meas tran up_end find v(aout) at=@t_dn@
echo RESULT g_up_end $&up_end
meas tran dn_end find v(aout) at=@t_last@
echo RESULT g_dn_end $&dn_end
linearize v(aout)
wrdata aout_gear.txt v(aout)
destroy all
option method=trap
ac dec 40 1e4 1e8
meas ac ac_f1 find vdb(aout) at=@f_tone@
echo RESULT ac_f1 $&ac_f1
meas ac ac_f2 find vdb(aout) at=@f_tone2@
echo RESULT ac_f2 $&ac_f2
meas ac ac_f4 find vdb(aout) at=@f_tone4@
echo RESULT ac_f4 $&ac_f4
meas ac ac_bw when vdb(aout)=-3 fall=1
echo RESULT ac_bw $&ac_bw
destroy all
echo RESULT done 1
.endc
.end
