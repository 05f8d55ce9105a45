# vconv_stage_sch.tcl: writes the schematic of vconv_stage, one stage of the VGA's conveyor: a pfet pair (W/L
# 256/0.5, its n-well tied to the tail so the pair has no body effect: docs/hand-analysis.md section 4) comparing
# vr with vc on a 5 uA tail mirrored from pb. oa (vr side) carries the current on when vc > vr, ob (vc side) gives
# it to the stage's tap when vc < vr.
#   tclsh cells/vconv_stage/vconv_stage_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin vconv_stage {vconv_stage: tail MT (8/2) from pb, pair MA (vr -> oa) MB (vc -> ob), W/L 128/0.5 x16 fingers, body on the tail}
foreach {p d} {vc in vr in pb in oa out ob out vdd inout} { schgen::pin $p $d }
schgen::mos MT pfet_01v8 {tail pb vdd vdd} {W 8 L 2 nf 1}
schgen::mos MA pfet_01v8 {oa vr tail tail} {W 128 L 0.5 nf 16}
schgen::mos MB pfet_01v8 {ob vc tail tail} {W 128 L 0.5 nf 16}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
