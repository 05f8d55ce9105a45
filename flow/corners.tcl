# corners.tcl: writes the model library of one spec corner (a row of spec/corners.tsv) into a run folder.
# The kit's ss/ff/sf/fs sections keep R and C nominal and its ll/hh/hl/lh sections keep the FETs typical, so a
# FET corner crossed with an R/C corner exists in no kit section: we assemble it from the kit's own pieces in
# $PDK_ROOT/sky130A/libs.tech/combined/, in the order sky130.lib.spice uses.
#   source [file join $top flow corners.tcl]
#   corners::write_lib FILE CORNER ?MM?   -> writes FILE with `.lib corner ... .endl corner`, returns the section name
# CORNER is a dict with keys fet rc (as spec::corner returns). MM = 1 turns device mismatch on (as the kit's *_mm).
# The reference model set is the kit's libs.tech/combined (continuous models: no bins in W and L, and R/C corners
# apart from the FET corners). A corner with the key `models ngspice` (a bench's conditions: the cross-check of the
# model sets) takes the kit's other set, libs.tech/ngspice (binned FET models), through its own section of the kit's
# sky130.lib.spice: tt only (that set ties its R/C corners to its FET sections), no mismatch.
# The absolute kit path is written only into FILE (under build/), never into a committed file.
namespace eval corners {
    variable section corner
    # rc letter -> kit name of the parameter file and of the rescap file
    variable param_name {t nom l low h high}
    variable rescap_name {t typical l low h high}
}

proc corners::kit_dir {} {
    if {![info exists ::env(PDK_ROOT)]} { error "corners: PDK_ROOT is not set (nokit)" }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set dir [file join $::env(PDK_ROOT) $pdk libs.tech combined]
    if {![file isdirectory $dir]} { error "corners: no kit at $dir (nokit)" }
    return $dir
}

proc corners::write_lib {path corner {mm 0}} {
    variable section
    variable param_name
    variable rescap_name
    set fet [dict get $corner fet]
    set rc [dict get $corner rc]
    if {[dict exists $corner models] && [dict get $corner models] ne "combined"} {
        return [write_kit_lib $path $corner $mm]
    }
    if {$fet ni {tt ss ff sf fs}} { error "corners: unknown FET corner '$fet'" }
    if {![regexp {^[tlh]{2}$} $rc]} { error "corners: rc '$rc' is not two letters of t, l, h" }
    set r [string index $rc 0]
    set c [string index $rc 1]
    set kit [kit_dir]
    set rescap "res_[dict get $rescap_name $r]__cap_[dict get $rescap_name $c]"
    set files [list \
        continuous/parameters_fet_$fet.spice \
        continuous/parameters_res_[dict get $param_name $r].spice \
        continuous/parameters_cap_[dict get $param_name $c].spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$fet.spice \
        corners/$fet/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]
    # the kit ships rescap files only for tt and the four R/C pairs; a missing one must not pass silently
    foreach f $files {
        if {![file exists [file join $kit $f]]} { error "corners: kit has no $f for fet=$fet rc=$rc" }
    }
    set fh [open $path w]
    puts $fh "* corner library: fet=$fet rc=$rc mismatch=$mm (written by flow/corners.tcl)"
    puts $fh ".lib $section"
    puts $fh ".param MC_MM_SWITCH=[expr {$mm ? 1 : 0}]"
    puts $fh ".param MC_PR_SWITCH=0"
    puts $fh ".param corner_factor=1"
    puts $fh ".param process_mc_factor=1"
    puts $fh ".param mismatch_factor=1"
    foreach f $files { puts $fh ".include [file join $kit $f]" }
    puts $fh ".endl $section"
    close $fh
    return $section
}

# The kit's other model set, libs.tech/ngspice, section tt of its sky130.lib.spice (binned FET models, typical R
# and C), called from inside the section `corner` the decks read.
proc corners::write_kit_lib {path corner mm} {
    variable section
    set models [dict get $corner models]
    if {$models ne "ngspice"} { error "corners: unknown model set '$models' (combined, ngspice)" }
    if {[dict get $corner fet] ne "tt" || [dict get $corner rc] ne "tt"} {
        error "corners: the ngspice model set is written for tt only, not fet=[dict get $corner fet] rc=[dict get $corner rc]"
    }
    if {$mm} { error "corners: no mismatch with the ngspice model set" }
    set lib [file join [file dirname [kit_dir]] ngspice sky130.lib.spice]
    if {![file exists $lib]} { error "corners: no kit model set at $lib (nokit)" }
    set fh [open $path w]
    puts $fh "* corner library: the kit's libs.tech/ngspice model set, section tt (written by flow/corners.tcl)"
    puts $fh ".lib $section"
    puts $fh ".lib $lib tt"
    puts $fh ".endl $section"
    close $fh
    return $section
}
