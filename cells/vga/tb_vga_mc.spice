* tb_vga_mc: device mismatch of vga (Monte Carlo, tt, MC_MM_SWITCH=1 in corner.lib): I/Q match and output offsets.
* Run by flow/bench.tcl (mismatch on, seed mc_seed, `runs` samples), which fills the at-sign tokens, and vc_list
* (tb_vga_mc.tcl: the lowest gain, the middle of the transition at VR3, the highest gain). Wiring as tb_vga_loop.
* Seeding (flow-facts): setseed once, mc_source before each sample; numbers that must survive live in `set`
* variables; plots are destroyed per sample.
* Per sample:
*   offsets: op with every input at vcm and Vc at vc_max; vos_h = v(o_h) - vcm of each half, the output offset
*     itself (not an input offset times 16);
*   second determination of half ip's for the first n_sub samples (dc sweep, another analysis; each of its points
*     costs a gmin-stepped op like the op's own, so a subset): vip swept over vcm -+ 10 mV in 2.5 mV steps at
*     the same Vc; tb_vga_mc.tcl interpolates where oip crosses vcm (vx) and the sweep's slope G: the offset
*     seen from the input, -(vx - vcm) G, against vos_ip;
*   I/Q: per Vc of vc_list a one-point ac at f_tone with the same differential input on both channels (vip ac 1,
*     vim ac 1 at 180 deg, vqp and vqm likewise); dg = dB of (oip - oim) / (oqp - oqm), dp its phase in degrees;
*   for the first n_sub samples a transient tone at f_tone (differential a_tone on both channels, Vc at VR3, 4
*     periods at 1/400 period per step) written to tone_<k>.txt: tb_vga_mc.tcl takes dg and dp at VR3 again by a
*     DFT of the last period.
* Lines: RESULT sample k vos_ip vos_im vos_qp vos_qm        RESULT iq k vc dg dp
*        RESULT sweep k v1 .. v9 (oip over the sweep)
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vip vip 0 dc @vcm@ ac 1 0 sin(@vcm@ @a_tone@ @f_tone@ 0 0 0)
Vim vim 0 dc @vcm@ ac 1 180 sin(@vcm@ @a_tone@ @f_tone@ 0 0 180)
Vqp vqp 0 dc @vcm@ ac 1 0 sin(@vcm@ @a_tone@ @f_tone@ 0 0 0)
Vqm vqm 0 dc @vcm@ ac 1 180 sin(@vcm@ @a_tone@ @f_tone@ 0 0 180)
Vc vc 0 @vga_vc_max@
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
let tmax = per / 400
let va = @vcm@ - 10e-3
let vb = @vcm@ + 10e-3
setseed @seed@
set k = 0
repeat @runs@
  mc_source
  alter vc dc=@vga_vc_max@
  op
  let a = v(oip) - @vcm@
  let b = v(oim) - @vcm@
  let c = v(oqp) - @vcm@
  let d = v(oqm) - @vcm@
  echo RESULT sample $k $&a $&b $&c $&d
  foreach vcv @vc_list@
    alter vc dc=$vcv
    ac lin 1 @f_tone@ @f_tone@
    let gi = v(oip) - v(oim)
    let gq = v(oqp) - v(oqm)
    let dg = db(gi) - db(gq)
    let dp = 180 / pi * ph(gi / gq)
    echo RESULT iq $k $vcv $&dg $&dp
  end
  if $k < @n_sub@
    alter vc dc=@vga_vc_max@
    dc vip $&va $&vb 2.5e-3
    let y = v(oip)
    echo RESULT sweep $k $&y
    alter vc dc={@vga_vr0@ + 3 * @vga_vr_step@}
    tran $&tmax $&tstop 0 $&tmax
    linearize v(oip) v(oim) v(oqp) v(oqm)
    wrdata tone_{$k}.txt v(oip) v(oim) v(oqp) v(oqm)
  end
  let kn = $k + 1
  set k = "$&kn"
  destroy all
end
echo RESULT runs $k
echo RESULT done 1
.endc
.end
