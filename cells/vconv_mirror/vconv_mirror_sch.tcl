# vconv_mirror_sch.tcl: writes the schematic of vconv_mirror, the link between two conveyor stages: the current a
# stage passes on (ps) into an nfet diode, its mirror pulling it from a pfet diode (pbn), which is the next stage's
# tail bias. 1:1 throughout.
#   tclsh cells/vconv_mirror/vconv_mirror_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin vconv_mirror {vconv_mirror: nfet diode ND on ps, mirror NM into the pfet diode PD on pbn (the next tail's gate)}
foreach {p d} {ps in pbn out vdd inout vss inout} { schgen::pin $p $d }
schgen::mos ND nfet_01v8 {ps ps vss vss} {W 4 L 2 nf 1}
schgen::mos NM nfet_01v8 {pbn ps vss vss} {W 4 L 2 nf 1}
schgen::mos PD pfet_01v8 {pbn pbn vdd vdd} {W 8 L 2 nf 1}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
