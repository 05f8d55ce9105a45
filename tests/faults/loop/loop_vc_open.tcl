# Deliberate test bug: the loop's vc track cut between its trunk and the MiM array (the loop capacitor off vc).
# The vc track of the bottom channel cut between the metal4 trunk that brings vc from the stack and the first metal4
# stub of the MiM array (the first two via3 on the track, left to right): the loop capacitor's top plates no longer
# reach vc. LVS must see the open.
fault loop_vc_open {dir} {
    set mag [file join $dir mag loop.mag]
    lassign [dict get [faults::mag_labels $mag] vc] layer x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2}]
    # the via3 on the vc track, left to right: the trunk's, then the array's stubs
    set xs [lsort -integer [lmap r [faults::mag_rects $mag via3] {
        if {[lindex $r 1] < $yc && [lindex $r 3] > $yc} {expr {([lindex $r 0] + [lindex $r 2]) / 2}} else continue
    }]]
    if {[llength $xs] < 2} {error "loop: no trunk and stub on the vc track"}
    set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
    faults::magic_edit $dir loop "[faults::box [expr {$x - 30}] [expr {$y0 - 40}] [expr {$x + 30}] [expr {$y1 + 40}]]
erase $layer"
    dict create cell loop gates lvs
}
