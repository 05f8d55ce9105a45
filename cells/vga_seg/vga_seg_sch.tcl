# vga_seg_sch.tcl: writes the schematic of vga_seg, one segment input pair of a VGA half at N taps: the pair
# (fb -> d1, tap -> d2), its tail, and the bn diode whose tail mirror is 32x (the conveyor's 5 uA on a tap is
# shared by the four halves' diodes, 1.25 uA each; the tail carries 40 uA: docs/hand-analysis.md section 4).
#   tclsh cells/vga_seg/vga_seg_sch.tcl ?DIR?     (DIR: where to write; default beside this script)
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin vga_seg {vga_seg: nfet pair (fb -> d1, tap -> d2) on tail MT (W/L 128/1), mirrored x32 from diode MD (4/1) on bn}
foreach {p d} {tap in fb in d1 inout d2 inout bn inout vss inout} { schgen::pin $p $d }
schgen::mos M1 nfet_01v8 {d1 fb s vss} {W 10 L 0.5 nf 2}
schgen::mos M2 nfet_01v8 {d2 tap s vss} {W 10 L 0.5 nf 2}
schgen::mos MT nfet_01v8 {s bn vss vss} {W 128 L 1 nf 16}
schgen::mos MD nfet_01v8 {bn bn vss vss} {W 4 L 1 nf 1}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
