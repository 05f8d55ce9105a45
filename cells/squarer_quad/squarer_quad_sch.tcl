# squarer_quad_sch.tcl: writes the schematic of squarer_quad, the detector's quadrature squarer (the "peak
# detector" of Lee, Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section III.3:
# I^2 + Q^2 and (I + Q)^2 + (I - Q)^2 from Gilbert multipliers): four Gilbert cells on I, Q, S = I + Q and
# D = I - Q whose output currents add, so that i(op) - i(om) = K (I^2 + Q^2) + K' (S^2 + D^2), a constant for a
# quadrature tone (docs/squarer.md).
# - AC coupling: each VGA half output (oip oim oqp oqm) reaches the cells through two caps, one to the upper level hu
#   (the quads' gates) and one to the lower level hl (the lower pairs' gates), each node held at its level by R_b:
#   the VGA's output offsets never reach the cells (docs/hand-analysis.md section 3).
# - Cells: XCI (I), XCQ (Q), S and D as two leaves each taking the two half-channels (S1: I+ against Q-, S2: Q+
#   against I-; D1: I+ against Q+, D2: Q- against I-), so that every coupled node drives three leaves alike and the
#   S and D cells, whose input is 1/sqrt(2) of I's, weigh as much as I and Q (their 4f compression terms cancel).
# - Levels: the lower level is vcm itself (bias's buffered 0.9 V, where the VGA outputs sit: the lower caps carry no
#   DC and the enable step, when vcm and the outputs fall together from vdd, kicks no lower node); the upper level
#   hu = vcm + 5 uA x R2 (0.38 V; the current is bias's V_x / R, so the shift is a ratio of strips times V_x) follows
#   vcm the same way; XNC sinks the same 5 uA from vcm, so bias's buffer carries no DC from the squarer. While pre
#   is high (the loop's pre-charge at enable) switches tie every coupled node to its level,
#   so the couplings start charged.
# - Output: pfet diodes load op and om; their copies subtract at z (pfet in, nfet mirror out, drains at matched
#   levels) and the difference leaves through the pfet XPCS (gate at vss, its well on its source) into R_L:
#   vsq = R_L (i(op) - i(om)),
#   referred to ground, for the loop's pfet-input transconductor to compare with Vref.
#   tclsh cells/squarer_quad/squarer_quad_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin squarer_quad {squarer_quad: cells XCI XCQ XCS1 XCS2 XCD1 XCD2, AC coupling to hu and hl, output vsq = R_L (i(op) - i(om))}
foreach {p d} {oip in oim in oqp in oqm in vcm in ib in pre in preb in vdd inout vss inout vsq out} { schgen::pin $p $d }
# bias: ib (bias's 2 uA) into XNB (6.4/2): each leaf's tail (12.8/2) takes 4 uA; XNP/XPB make the pfet line pb (2 uA)
schgen::mos NB nfet_01v8 {ib ib vss vss} {W 6.4 L 2}
schgen::mos NP nfet_01v8 {pb ib vss vss} {W 6.4 L 2}
schgen::mos PB pfet_01v8 {pb pb vdd vdd} {W 4 L 2}
schgen::mos PC pfet_01v8 {hu pb vdd vdd} {W 10 L 2 nf 2}
schgen::res R2 res_high_po_0p35 {hu vcm vss} 76
# the same 5 uA taken back out of vcm: bias's vcm buffer sees no DC load (sinking the shift current, it rang at
# ff_cold with the detector around it)
schgen::mos NC nfet_01v8 {vcm ib vss vss} {W 16 L 2 nf 2}
# AC coupling: C_ac and R_b per half output and level. R_b (res_high_po_0p69, 846 um, about 0.4 MOhm: a 400 kHz
# high pass, 0.6 dB below the tone at 1 MHz; the wider strip keeps the folded resistors as tall as the two caps
# standing over each pair of them, which 400 um of 0p35 was not) sets how long a change of the VGA's output offset takes to leave the coupled nodes: the
# offset of a VGA half moves with its gain (Vc steers the tail from one segment pair to the next, each with its own
# offset), the coupling passes the move as an offset that decays with R_b C_ac, and the offset times the tone is a
# line at f on vsq and so on Vc. With 1000 um (1 us) the Monte Carlo detector still carried that line 6 us after a
# 12 dB step (hand/ripple_split.tcl; docs/squarer.md, "Ripple under mismatch").
foreach {src u l} {oip ipu ipl oim imu iml oqp qpu qpl oqm qmu qml} {
    foreach {node lvl} [list $u hu $l vcm] {
        schgen::cap C[string toupper $node] [list $src $node] 22 22
        schgen::res R[string toupper $node] res_high_po_0p69 [list $node $lvl vss] 846
    }
    schgen::mos S[string toupper $u] pfet_01v8 [list $u preb hu vdd] {W 1 L 0.15}
    schgen::mos S[string toupper $l] nfet_01v8 [list $l pre vcm vss] {W 1 L 0.15}
}
# the cells: {x+ x- y+ y-}
foreach {name xp xm yp ym} {XCI ipu imu ipl iml  XCQ qpu qmu qpl qml  XCS1 ipu qmu ipl qml  XCS2 qpu imu qpl iml
                            XCD1 ipu qpu ipl qpl  XCD2 qmu imu qml iml} {
    schgen::inst $name sq_cell [dict create xp $xp xm $xm yp $yp ym $ym nb ib op op om om vss vss]
}
# output: i(op) - i(om) into R_L
schgen::mos POP pfet_01v8 {op op vdd vdd} {W 96 L 2 nf 8}
schgen::mos POM pfet_01v8 {om om vdd vdd} {W 96 L 2 nf 8}
schgen::mos PMP pfet_01v8 {z op vdd vdd} {W 96 L 2 nf 8}
schgen::mos PMM pfet_01v8 {nm om vdd vdd} {W 96 L 2 nf 8}
schgen::mos NMD nfet_01v8 {nm nm vss vss} {W 16 L 4 nf 2}
schgen::mos NMM nfet_01v8 {z nm vss vss} {W 16 L 4 nf 2}
# XPCS in an n-well of its own tied to z (no body effect), at the least length, whose lower threshold holds z near
# op and nm (0.72 and 0.69 V at tt), where the mirrors balance, across the loop's range of vsq: z is XPCS's own
# Vsg (its gate is at vss), and the mirrors' output conductance times z's distance from their balance point is a
# current lost from i(op) - i(om). With XPCS at 8/0.5 z stood at 0.94 V at the set point, 0.24 V above the
# balance: a loss of about 0.1 uA of the 1.3 uA that made the law expand (exponent 2.26 at tt, 2.36 at ff_cold,
# where the cells alone with ideal loads give 2.06); with its well at vdd z had to climb to 1.08 V before any
# current flowed and the law had a dead zone (exponent 2.5 .. 3). docs/squarer.md, "Output".
schgen::mos PCS pfet_01v8 {vsq vss z z} {W 3 L 0.15}
schgen::res RL res_high_po_0p35 {vsq vss vss} 165
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
