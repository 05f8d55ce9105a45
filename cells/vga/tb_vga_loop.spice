* tb_vga_loop: closed-loop small-signal response of each half of vga over Vc: -3 dB bandwidth, and the loop gain of
* the half's R2/R1 loop with its phase margin.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner, and vc_list
* (tb_vga_loop.tcl: the lowest and highest gain, the middle of every transition VRj, every tap centre between).
* References ideal at VRj = vga_vr0 + j vga_vr_step; each output loaded with c_vga_out. The inputs carry the tone as
* in use, I+ and I- in antiphase, Q+ and Q- a quarter period later: the halves share their tail gates (bn0..bn7),
* and four inputs in phase would add their pulls on those nodes (the crossover moves by ~10 %); in use they cancel.
* G of a half is v(out) / v(in) of its own pins.
* Loop gain from the pins alone (no internal node: the fb node is inside the half and nameless in an extracted
* netlist): by the asymptotic-gain relation G = G_inf T / (1 + T) of a single loop, with G_inf the gain of the ideal
* closed loop (k / beta, tap ratio over feedback ratio, both resistive), T = x / (1 - x), x = G(f) / G_inf. G_inf is
* taken as |G| at 1 kHz, which is G_inf T0 / (1 + T0): x is then too large by 1 / T0 (T0 ~ 85 at tt), which moves
* the margin by well under a degree. At the full tap (vin drives the pair's gate, k = 1) the only assumption is a
* flat beta; at lower taps the ladder's own delay is read as loop phase (pessimistic by a few degrees:
* tb_vga_mb compares with a true loop break). Raw per Vc and half:
*   RESULT pt vc half (ip im qp qm) g0_db f3 peak_db fc ph_fc    (ph_fc: phase of T at its unity crossing fc, degrees)
.lib corner.lib corner
.include dut.spice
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
* no first plain Newton attempt: every operating point of vga ends in dynamic gmin stepping anyway
.option klu noopiter
.control
set k = 0
foreach vcv @vc_list@
  alter vc dc=$vcv
  ac dec 40 1e3 1e9
  foreach h ip im qp qm
    let g = v(o$h) / v(v$h)
    let g0 = abs(g[0])
    let g0db = db(g0)
    let gdb = db(g)
    let g3 = g0db - 3
    meas ac f3 when gdb=$&g3 fall=1
    meas ac gmax max gdb
    let pk = gmax - g0db
    let x = g / g0
    let t = x / (1 - x)
    let tm = abs(t)
    let tph = 180 / pi * ph(t)
    meas ac fc when tm=1 fall=1
    meas ac phc find tph when tm=1 fall=1
    echo RESULT pt $vcv $h $&g0db $&f3 $&pk $&fc $&phc
  end
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT points $k
echo RESULT done 1
.endc
.end
