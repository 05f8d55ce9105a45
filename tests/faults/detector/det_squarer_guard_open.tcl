# Deliberate test bug: the squarer's guard ring cut inside the detector (squarer_guard_open planted in the copy).
# squarer_quad's own fault cuts the west side of its leaves' ring in the copy's squarer_quad.mag, and the detector's
# GDS is written anew from it. The guard check of the flattened detector must find the sq_cell ring open.
fault det_squarer_guard_open {dir} {
    faults::plant squarer_guard_open $dir
    faults::gds_rewrite $dir detector
    dict create cell detector gates guard match {sq_cell|open|no closed}
}
