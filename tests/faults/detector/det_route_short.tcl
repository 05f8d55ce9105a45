# Deliberate test bug: the detector's vref and vmid shorted in its DC bundle (a metal3 box across their tracks).
# vref's track (its pin at the east edge) and the track one pitch (0.8 um) below it, vmid's, joined by a metal3 box
# 0.5 um wide in the middle of the span they share. LVS must see the loop's two references as one net.
fault det_route_short {dir} {
    lassign [dict get [faults::mag_labels [file join $dir mag detector.mag]] vref] layer x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    lassign [faults::track_at $dir detector metal3 $y] ax0 ay0 ax1 ay1
    lassign [faults::track_at $dir detector metal3 [expr {$y - 160}]] bx0 by0 bx1 by1
    set x [expr {(max($ax0, $bx0) + min($ax1, $bx1)) / 2}]
    faults::magic_edit $dir detector "[faults::box [expr {$x - 50}] $by0 [expr {$x + 50}] $ay1]\npaint metal3"
    dict create cell detector gates lvs
}
