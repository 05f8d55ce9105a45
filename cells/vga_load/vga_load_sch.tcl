# vga_load_sch.tcl: writes the schematic of vga_load, the rest of a VGA half's core amplifier: the first stage's
# pfet mirror load (diode on d1, output d2), the second stage (pfet common source, sized so that d2 sits where d1
# does at 30 uA, on an nfet sink mirrored x15 from the nb2 line) and its Miller compensation with a nulling
# resistor (docs/hand-analysis.md section 3: Cc 0.42 pF).
#   tclsh cells/vga_load/vga_load_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin vga_load {vga_load: pfet mirror load ML1/ML2, second stage M2P (24/1) on sink M2N (60/1, x15 of nb2), Miller CC 14.5 x 14.5 um with RZ}
foreach {p d} {d1 inout d2 inout out out nb2 in vdd inout vss inout} { schgen::pin $p $d }
schgen::mos ML1 pfet_01v8 {d1 d1 vdd vdd} {W 16 L 1 nf 4}
schgen::mos ML2 pfet_01v8 {d2 d1 vdd vdd} {W 16 L 1 nf 4}
schgen::mos M2P pfet_01v8 {out d2 vdd vdd} {W 24 L 1 nf 4}
schgen::mos M2N nfet_01v8 {out nb2 vss vss} {W 60 L 1 nf 4}
schgen::cap CC {d2 cz} 14.5 14.5
schgen::res RZ res_high_po_0p69 {cz out vss} 6
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
