# vconv_in_sch.tcl: writes the schematic of vconv_in, the VGA's bias inputs: the reference current ib of bias
# (2 uA, sourced) into an nfet diode, mirrored x2.5 into the pfet diode pb0 (the first conveyor tail, 5 uA); and
# the nb2 diode that takes a second 2 uA of bias for the halves' second-stage sinks.
#   tclsh cells/vconv_in/vconv_in_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin vconv_in {vconv_in: ib diode NI (4/2), mirror NI0 (10/2) into pfet diode PD0 on pb0; nb2 diode NB (4/1)}
foreach {p d} {ib in nb2 in pb0 out vdd inout vss inout} { schgen::pin $p $d }
schgen::mos NI nfet_01v8 {ib ib vss vss} {W 4 L 2 nf 1}
schgen::mos NI0 nfet_01v8 {pb0 ib vss vss} {W 10 L 2 nf 1}
schgen::mos PD0 pfet_01v8 {pb0 pb0 vdd vdd} {W 8 L 2 nf 1}
schgen::mos NB nfet_01v8 {nb2 nb2 vss vss} {W 4 L 1 nf 1}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
