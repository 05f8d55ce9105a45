# Deliberate test bug: the detector's Vc opened on its way back to the conveyor (its metal3 track cut).
# The longest piece of vc's track in the DC bundle (its pin at the east edge) cut across in its middle: the loop
# still drives the pin, the conveyor no longer sees Vc. LVS must see the open.
fault det_route_open {dir} {
    lassign [dict get [faults::mag_labels [file join $dir mag detector.mag]] vc] layer x0 y0 x1 y1
    lassign [faults::track_at $dir detector metal3 [expr {($y0 + $y1) / 2}]] ax0 ay0 ax1 ay1
    set x [expr {($ax0 + $ax1) / 2}]
    faults::magic_edit $dir detector "[faults::box [expr {$x - 30}] [expr {$ay0 - 40}] [expr {$x + 30}] [expr {$ay1 + 40}]]
erase metal3"
    dict create cell detector gates lvs
}
