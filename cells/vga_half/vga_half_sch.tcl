# vga_half_sch.tcl: writes the schematic of vga_half, one half of a VGA channel at N taps (N = vga_taps of
# spec/conditions.tsv): the R-2R ladder (N - 1 ladder_unit sections, t_k = vin / 2^k about vcm, and one more unit as
# the 2R termination of the last tap), N segment pairs vga_seg on the taps with their tails on bn0..bn(N-1), the
# core's load and second stage vga_load, and the feedback vga_fb closing out onto every pair's fb gate.
#   tclsh cells/vga_half/vga_half_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
source [file join [file dirname [info script]] .. .. flow spec.tcl]
set n [spec::cond vga_taps]
schgen::begin vga_half "vga_half: N = $n taps: ladder XU0..XU[expr {$n - 1}] (the last one terminates t[expr {$n - 1}]), pairs XP0..XP[expr {$n - 1}] on bn0..bn[expr {$n - 1}], load and second stage XL, feedback XF (1 + R2/R1 = 16)"
foreach {p d} {vin in vcm in nb2 in out out vdd inout vss inout} { schgen::pin $p $d }
for {set k 0} {$k < $n} {incr k} { schgen::pin bn$k inout }
for {set k 0} {$k < $n} {incr k} { lappend taps [expr {$k == 0 ? "vin" : "t$k"}] }
for {set k 0} {$k < $n - 1} {incr k} {
    schgen::inst XU$k ladder_unit [dict create a [lindex $taps $k] b [lindex $taps [expr {$k + 1}]] vcm vcm vss vss]
}
set last [lindex $taps end]
schgen::inst XU[expr {$n - 1}] ladder_unit [dict create a $last b $last vcm vcm vss vss]
# a dummy strip at each end of the ladder, so every unit's strips see the same neighbours (drawn: the layout's
# ladder row starts and ends with one); both ends on vcm, where the ladder returns
schgen::res DL res_high_po_0p69 {vcm vcm vss} 10
schgen::res DR res_high_po_0p69 {vcm vcm vss} 10
for {set k 0} {$k < $n} {incr k} {
    schgen::inst XP$k vga_seg [dict create tap [lindex $taps $k] fb fb d1 d1 d2 d2 bn bn$k vss vss]
}
schgen::inst XL vga_load [dict create d1 d1 d2 d2 out out nb2 nb2 vdd vdd vss vss]
schgen::inst XF vga_fb [dict create out out fb fb vcm vcm vss vss]
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
