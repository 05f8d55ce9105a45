# tb_detector_reduce: figures of the deck tb_detector_reduce.spice: the detector's pex view (the extraction reduced
# by signoff.tcl's pex_lumped: no resistor network on vdd and vss) against its full extraction, in one run at
# det_lvl_hi from enable. Each netlist's figures as tb_detector_enable reads a level (tb_detector_enable::level);
# the reduced one's less the full one's:
#   reduce_vc_diff_db      final Vc, in dB of input at the nominal slope (vga_slope_nom)
#   reduce_settle_diff_us  settling to +-1 dB
#   reduce_idd_diff_pct    supply current over the full one's, less 1
#   reduce_ripple_diff_mv  ripple (the tone's part of Vc)
#   reduce_vref_diff_mv    Vref (the loop's reference, from the bias: the supply nets' drops move it first)
source [file join [file dirname [info script]] tb_detector_enable.tcl]

namespace eval tb_detector_reduce {
    variable beside full
    variable extras {vc_red_v vc_full_v settle_red_us settle_full_us ripple_red_mv ripple_full_mv idd_red_ma
                     idd_full_ma vref_red_v vref_full_v reduce_vref_diff_mv}
}

proc tb_detector_reduce::post {lines ref} {
    set f {}
    set file [file join [dict get $bench::context rundir] red.txt]
    if {![file exists $file]} { return $f }
    lassign [tb_detector_enable::read_wave $file] ts vc vsq id vref vcf vsqf idf vreff
    if {[llength $ts] < 100} { return $f }
    set r [tb_detector_enable::level $ts $vc $vsq $id $vref]
    set u [tb_detector_enable::level $ts $vcf $vsqf $idf $vreff]
    foreach {key name} {vc_v vc settle_us settle ripple_mv ripple idd_ma idd vref_v vref} {
        regexp {_([a-z]+)$} $key -> unit
        dict set f ${name}_red_$unit [dict get $r $key]
        dict set f ${name}_full_$unit [dict get $u $key]
    }
    set band [expr {[spec::cond vga_slope_nom] * 1e-3}]
    dict set f reduce_vc_diff_db [expr {([dict get $r vc_v] - [dict get $u vc_v]) / $band}]
    dict set f reduce_settle_diff_us [expr {[dict get $r settle_us] - [dict get $u settle_us]}]
    dict set f reduce_idd_diff_pct [expr {([dict get $r idd_ma] / [dict get $u idd_ma] - 1) * 100}]
    dict set f reduce_ripple_diff_mv [expr {[dict get $r ripple_mv] - [dict get $u ripple_mv]}]
    dict set f reduce_vref_diff_mv [expr {([dict get $r vref_v] - [dict get $u vref_v]) * 1e3}]
    return $f
}
