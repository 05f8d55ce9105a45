* tb_vga_mb: the pin-derived loop gain of tb_vga_loop against a true loop break, on the schematic view only.
* Run by flow/bench.tcl; tb_vga_mb.tcl's tokens proc writes dut_split.spice into the run folder: a copy of the
* view's vga as vga_split whose half XHIP is vga_half_split, the half with its fb node cut in two, fbg (the gates
* of its eight pairs) and fbd (the divider's tap, R1 to vcm and R2 to out), both brought out as pins. An extracted
* netlist has no nameable fb node, so this check lives on the schematic alone.
* XDUT (dut.spice) is wired as in tb_vga_loop and gives the pin-derived T of half ip (same formula); XB, the split
* copy on nodes of its own (suffix _b), gives Middlebrook's double injection at the cut: a series source Vinj from
* fbd to fbg and a shunt source Iinj into fbg.
*   voltage injection: Tv = -v(fbd) / v(fbg); current injection: Ti = i(Vinj) / (Iinj - i(Vinj)), the current
*   into the divider side over the current into the gates; T = (Tv Ti - 1) / (Tv + Ti + 2).
* Raw per Vc state: RESULT pt vc fc_pin ph_pin fc_mb ph_mb t0_mb   (phases of T at its unity crossing, degrees)
.lib corner.lib corner
.include dut.spice
.include dut_split.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vip vip 0 dc @vcm@ ac 1 0
Vim vim 0 dc @vcm@ ac 1 180
Vqp vqp 0 dc @vcm@ ac 1 90
Vqm vqm 0 dc @vcm@ ac 1 270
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
* the split copy: its own inputs at vcm (ac 0), bias sources and loads; references and Vc shared (ideal sources)
XB vip_b vim_b vqp_b vqm_b vc vcm ib_b nb2_b vdd vss vr0 vr1 vr2 vr3 vr4 vr5 vr6 oip_b oim_b oqp_b oqm_b fbg fbd vga_split
Vipb vip_b 0 @vcm@
Vimb vim_b 0 @vcm@
Vqpb vqp_b 0 @vcm@
Vqmb vqm_b 0 @vcm@
Iibb vdd ib_b @vga_ib@
Inbb vdd nb2_b @vga_ib@
Cb1 oip_b 0 @c_vga_out@
Cb2 oim_b 0 @c_vga_out@
Cb3 oqp_b 0 @c_vga_out@
Cb4 oqm_b 0 @c_vga_out@
Vinj fbg fbd dc 0 ac 0
Iinj 0 fbg dc 0 ac 0
* no first plain Newton attempt: every operating point of vga ends in dynamic gmin stepping anyway
.option klu noopiter
.control
foreach vcv @vga_vc_min@ @vga_vc_max@
  alter vc dc=$vcv
  alter vinj ac=1
  alter iinj ac=0
  ac dec 40 1e3 1e9
  let tv = -v(fbd) / v(fbg)
  set pv = $curplot
  alter vinj ac=0
  alter iinj ac=1
  ac dec 40 1e3 1e9
  let ir = i(vinj)
  let ti = ir / (1 - ir)
  let tmb = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
  let tm = abs(tmb)
  let tph = 180 / pi * ph(tmb)
  meas ac fc_mb when tm=1 fall=1
  meas ac ph_mb find tph when tm=1 fall=1
  meas ac t0_mb find tm at=1e3
  let g = v(oip) / v(vip)
  let x = g / abs(g[0])
  let t = x / (1 - x)
  let tm = abs(t)
  let tph = 180 / pi * ph(t)
  meas ac fc_pin when tm=1 fall=1
  meas ac ph_pin find tph when tm=1 fall=1
  echo RESULT pt $vcv $&fc_pin $&ph_pin $&fc_mb $&ph_mb $&t0_mb
  destroy all
end
echo RESULT done 1
.endc
.end
