# vga_fb_sch.tcl: writes the schematic of vga_fb, the fixed feedback of a VGA half: fb = vcm + (out - vcm) / 16,
# R1 one strip and R2 fifteen identical strips (res_high_po_0p69 L=10, the ladder's strip), so 1 + R2/R1 is a
# count of strips.
#   tclsh cells/vga_fb/vga_fb_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin vga_fb {vga_fb: R1 (one strip) fb-vcm, R2 (fifteen strips in series) out-fb; 1 + R2/R1 = 16}
foreach {p d} {out inout fb inout vcm inout vss inout} { schgen::pin $p $d }
schgen::res R1 res_high_po_0p69 {fb vcm vss} 10
set prev fb
for {set i 0} {$i < 15} {incr i} {
    set next [expr {$i == 14 ? "out" : "f$i"}]
    schgen::res R2_$i res_high_po_0p69 [list $next $prev vss] 10
    set prev $next
}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
