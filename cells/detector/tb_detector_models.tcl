# tb_detector_models: figures of the deck tb_detector_models.spice: the detector's binding rows at tt on the kit's
# other model set (libs.tech/ngspice; the sweep on CI's 6 dB grid in both forms), read with the procs of the benches
# that judge them on the reference set
# (tb_detector_sweep, tb_detector_enable; the disabled current as tb_detector_off reads it), and held against the
# reference set's run of tb_detector_enable (same view and corner):
#   models_miss             binding rows of the detector (rows of kind binding whose bench is tb_detector_sweep,
#                           tb_detector_enable or tb_detector_off) whose figure on the other set misses the row's
#                           limit (spec/spec.tsv; verdict::judge), or that it cannot measure
#   models_idd_diff_pct     supply current enabled (the largest of the three levels) on the other set over the
#                           reference set's, less 1
#   models_settle_diff_us   settling to +-1 dB (the slowest level) on the other set less the reference set's
# Extras: each binding figure on the other set (models_<measure>), the missed rows by name (models_missed, in the
# run folder's models.txt).
source [file join [file dirname [info script]] tb_detector_sweep.tcl]

namespace eval tb_detector_models {
    variable reads tb_detector_enable
    variable reads_figures {settle_us idd_ma ripple_mv vc_lo_v vc_mid_v vc_hi_v idd_mid_ma}
    variable extras {models_range_db models_conformance_db models_slope_var_pct models_settle_us models_ripple_mv
                     models_idd_ma models_idd_off_ua}
    # the benches whose binding rows this one measures on the other set
    variable judged {tb_detector_sweep tb_detector_enable tb_detector_off}
}

# The other model set, at the spec corner's temperature and supply (tt only: flow/corners.tcl).
proc tb_detector_models::conditions {view corner} { return [dict create models ngspice] }

# The sweep's tokens on the grid of CI's short form (det_lvl_step_ci) in both forms: on this model set the schematic
# runs about 3.5 times as long per us as on the reference set, and the cross-check needs no finer grid than CI judges
# the rows on.
proc tb_detector_models::tokens {ref tokens} { return [tb_detector_sweep::tokens $ref $tokens 1] }

proc tb_detector_models::post {lines ref} {
    variable judged
    set f {}
    set raw [bench::raw_dict $lines]
    if {![dict exists $raw idd_off]} { return $f }
    set en [tb_detector_enable::post $lines {}]
    if {![dict exists $en idd_ma]} { return $f }
    set sw [tb_detector_sweep::post $lines $en 1]
    set off [dict create idd_off_ua [expr {[dict get $raw idd_off] * 1e6}]]
    set all [dict merge $sw $en $off]
    set miss 0
    set missed {}
    foreach r [spec::rows] {
        if {[dict get $r kind] ne "binding" || [dict get $r bench] ni $judged} continue
        set v [verdict::field $all [dict get $r measure] nan]
        dict set f models_[dict get $r measure] $v
        if {[verdict::judge $v $r] ne "PASS"} { incr miss; lappend missed [dict get $r id] }
    }
    files::write [file join [dict get $bench::context rundir] models.txt] "missed: $missed\n"
    dict set f models_miss $miss
    dict set f models_idd_diff_pct [expr {([dict get $en idd_ma] / [dict get $ref idd_ma] - 1) * 100}]
    dict set f models_settle_diff_us [expr {[dict get $en settle_us] - [dict get $ref settle_us]}]
    return $f
}
