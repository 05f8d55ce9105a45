# mux_sch.tcl: writes the schematic of mux, the tile's analog test mux (docs/mux.md): one of the detector's
# observed nodes (msel = {m1 m0}: 0 Vc, 1 Vref, 2 vsq, 3 parked at vss) through a transmission gate to the input bi
# of a unity-gain buffer that drives the analog pad (20 pF). The pad's load stays behind the buffer: the detector's
# nodes see only their switch and, when selected, the buffer's input (the design note: 20 pF on Vc would pull the
# loop's crossover to 0.33 MHz).
# - Switches: nfet XTN<k> and pfet XTP<k> side by side at L 0.15; near 0.9 V both are weak (the nfet's body effect,
#   the pfet's small Vsg) and their widths set mux_ron there (ss_hot at 1.62 V is the worst corner). Park: XPK
#   pulls bi to vss when msel = 3, so the buffer's input never floats.
# - Decoder: static CMOS, inverters for m0 and m1, one NOR2 per select, an inverter per complement.
# - Bias: the pfet diode XMPB with XRB (270 um of high-po 0.35) through the enable switch XMNE: about 2 uA at tt,
#   mirrored into the pfet pair's tail (XMT, 1:1), the output stage (XMP6, 1:6) and through XMPN into the nfet
#   diode XMNN, which sets the nfet pair's tail XMTN.
# - Buffer: complementary input pairs sharing the output node o1, so that the buffer follows its input from vss to
#   1 V at every corner: a pfet pair alone loses its tail near 1 V (XMT in triode: at tt the 1 V slot of
#   tb_mux_dc's transient is 5.7 mV off its operating point after 20 us, docs/mux.md), an nfet pair alone does not
#   work below about 0.7 V.
#   pfet pair XMPA (bi) / XMPB2 (aout, the feedback) on XMT with the nfet mirror XMNA/XMNB; nfet pair XMNP1 (bi) /
#   XMNP2 (aout) on XMTN with the pfet mirror XMPD/XMPM, its diode on the feedback side so that both pairs pull
#   o1 the same way. Both pairs W 16 L 2 for the offset over mismatch (tb_mux_mc, 30 runs at tt: sigma 1.46 mV at
#   vc = mux_off_lo, the pfet pair alone, the worst of three levels; a pfet pair of W 8 L 1 with source
#   degeneration gave 5.9 mV, the degeneration multiplying the mirror's share: docs/mux.md); mirrors long (a
#   small gm: their mismatch counts less at the input), two fingers each for their common centroid, the pfet
#   mirror no longer than L 4: its diode's Vsg must leave the nfet pair in saturation at 1 V with vdd at 1.62 V
#   (ss_hot; at W 4 L 8 the offset there reached 19 mV). The common-source nfet XMN5 with the pfet source XMP6
#   drives aout.
# - Disabled (en = 0): XMNE opens the bias branch, XMPE pulls pb to vdd (every pfet source off), XMNO holds o1, XMNBO
#   the nfet bias nb and XMND aout at vss; the decoder is static CMOS and draws only leakage.
#   tclsh cells/mux/mux_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
namespace eval mux_sch {
    # switch widths (um, L 0.15): nfet, pfet
    variable wn 3
    variable wp 8
}
schgen::begin mux {mux: transmission gates XTN/XTP 0..2 from vc, vref, vsq to bi (msel = m1 m0), park XPK, decoder, unity-gain buffer with complementary pairs XMPA/XMPB2 and XMNP1/XMNP2, XMN5/XMP6 with Miller XCC0..2 and XRZ into aout}
foreach {p d} {en in m0 in m1 in vc in vref in vsq in vdd inout vss inout aout out} { schgen::pin $p $d }
# enable and select inverters
schgen::mos IEP pfet_01v8 {enb en vdd vdd} {W 1 L 0.15}
schgen::mos IEN nfet_01v8 {enb en vss vss} {W 0.5 L 0.15}
schgen::mos I0P pfet_01v8 {m0b m0 vdd vdd} {W 1 L 0.15}
schgen::mos I0N nfet_01v8 {m0b m0 vss vss} {W 0.5 L 0.15}
schgen::mos I1P pfet_01v8 {m1b m1 vdd vdd} {W 1 L 0.15}
schgen::mos I1N nfet_01v8 {m1b m1 vss vss} {W 0.5 L 0.15}
# NOR2 per select: s0 = msel 0 (vc), s1 = msel 1 (vref), s2 = msel 2 (vsq), s3 = msel 3 (park)
foreach {k a b} {0 m0 m1 1 m0b m1 2 m0 m1b 3 m0b m1b} {
    schgen::mos D${k}PA pfet_01v8 [list d${k}x $a vdd vdd] {W 2 L 0.15}
    schgen::mos D${k}PB pfet_01v8 [list s$k $b d${k}x vdd] {W 2 L 0.15}
    schgen::mos D${k}NA nfet_01v8 [list s$k $a vss vss] {W 0.5 L 0.15}
    schgen::mos D${k}NB nfet_01v8 [list s$k $b vss vss] {W 0.5 L 0.15}
}
# complements and the switches
foreach {k in} {0 vc 1 vref 2 vsq} {
    schgen::mos C${k}P pfet_01v8 [list s${k}b s$k vdd vdd] {W 1 L 0.15}
    schgen::mos C${k}N nfet_01v8 [list s${k}b s$k vss vss] {W 0.5 L 0.15}
    schgen::mos TN$k nfet_01v8 [list bi s$k $in vss] [list W $mux_sch::wn L 0.15]
    schgen::mos TP$k pfet_01v8 [list bi s${k}b $in vdd] [list W $mux_sch::wp L 0.15]
}
schgen::mos PK nfet_01v8 {bi s3 vss vss} {W 0.5 L 0.15}
# bias
schgen::mos MPB pfet_01v8 {pb pb vdd vdd} {W 4 L 2}
schgen::res RB res_high_po_0p35 {pb rb vss} 270
schgen::mos MNE nfet_01v8 {rb en vss vss} {W 1 L 0.5}
schgen::mos MPE pfet_01v8 {pb en vdd vdd} {W 1 L 0.15}
# buffer: first stage
schgen::mos MT pfet_01v8 {tl pb vdd vdd} {W 4 L 2}
schgen::mos MPA pfet_01v8 {o1 bi tl vdd} {W 16 L 2 nf 4}
schgen::mos MPB2 pfet_01v8 {nd aout tl vdd} {W 16 L 2 nf 4}
schgen::mos MNA nfet_01v8 {nd nd vss vss} {W 4 L 8 nf 2}
schgen::mos MNB nfet_01v8 {o1 nd vss vss} {W 4 L 8 nf 2}
schgen::mos MPN pfet_01v8 {nb pb vdd vdd} {W 4 L 2}
schgen::mos MNN nfet_01v8 {nb nb vss vss} {W 2 L 2}
schgen::mos MTN nfet_01v8 {tn nb vss vss} {W 2 L 2}
schgen::mos MNP1 nfet_01v8 {o1 bi tn vss} {W 16 L 2 nf 4}
schgen::mos MNP2 nfet_01v8 {pd aout tn vss} {W 16 L 2 nf 4}
schgen::mos MPD pfet_01v8 {pd pd vdd vdd} {W 8 L 4 nf 2}
schgen::mos MPM pfet_01v8 {o1 pd vdd vdd} {W 8 L 4 nf 2}
# output stage and Miller compensation
schgen::mos MN5 nfet_01v8 {aout o1 vss vss} {W 24 L 2 nf 3}
schgen::mos MP6 pfet_01v8 {aout pb vdd vdd} {W 24 L 2 nf 3}
for {set k 0} {$k < 3} {incr k} { schgen::cap CC$k {o1 cz} 26 26 }
schgen::res RZ res_high_po_0p35 {cz aout vss} 15
# disabled: o1 and aout held at vss
schgen::mos MNO nfet_01v8 {o1 enb vss vss} {W 0.5 L 0.15}
schgen::mos MND nfet_01v8 {aout enb vss vss} {W 1 L 0.15}
schgen::mos MNBO nfet_01v8 {nb enb vss vss} {W 0.5 L 0.15}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
