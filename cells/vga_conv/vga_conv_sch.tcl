# vga_conv_sch.tcl: writes the schematic of vga_conv, the conveyor of a VGA at N taps (N = vga_taps of
# spec/conditions.tsv): N - 1 stages vconv_stage against vr0..vr(N-2). Stage j gives its tail to the tap line
# bn(N-1-j) while vc < vr_j and passes it on otherwise, through vconv_mirror into the tail of stage j + 1; the last
# stage passes it to bn0 (the full tap). The input cell takes ib (the first tail) and nb2 (the second stages).
#   tclsh cells/vga_conv/vga_conv_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
source [file join [file dirname [info script]] .. .. flow spec.tcl]
set n [spec::cond vga_taps]
set m [expr {$n - 1}]
schgen::begin vga_conv "vga_conv: N = $n taps, $m stages XS0..XS[expr {$m - 1}] (vr0..vr[expr {$m - 1}]) linked by XM0..XM[expr {$m - 2}], input XI"
foreach {p d} {vc in ib in nb2 in vdd inout vss inout} { schgen::pin $p $d }
for {set j 0} {$j < $m} {incr j} { schgen::pin vr$j in }
for {set k 0} {$k < $n} {incr k} { schgen::pin bn$k inout }
schgen::inst XI vconv_in [dict create ib ib nb2 nb2 pb0 pb0 vdd vdd vss vss]
for {set j 0} {$j < $m} {incr j} {
    set oa [expr {$j == $m - 1 ? "bn0" : "ps$j"}]
    schgen::inst XS$j vconv_stage [dict create vc vc vr vr$j pb pb$j oa $oa ob bn[expr {$n - 1 - $j}] vdd vdd]
    if {$j < $m - 1} {
        schgen::inst XM$j vconv_mirror [dict create ps ps$j pbn pb[expr {$j + 1}] vdd vdd vss vss]
    }
}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
