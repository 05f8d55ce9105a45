# Planted faults: each fault is planted in a scratch copy of the built layout (build/mag, build/gds) under
# build/faults/<fault>/, never in the sources, and counts as caught when its gate passes on an untouched copy
# (build/faults/baseline/) and fails on the planted one; a gate that breaks (tool error) catches nothing.
#   tclsh flow/faults.tcl [FAULT ...]         (make faults; no FAULT = every fault of faults::list)
# prints `VERDICT fault <name> CAUGHT|MISSED by <gate> <detail>` per fault and gate (also in
# build/reports/faults.txt), exits 1 when any is MISSED.
# To add a fault: name it in faults::list and write faults::plant_<name> {dir}, which edits the copy in $dir and
# returns a dict {cell C gates {G ...}} (optional key match: a regexp the gate's detail must hold). A new kind of
# gate is a proc faults::gate_<G> {cell dir} returning {PASS|FAIL|ERROR detail}.
set so_flow [file dirname [info script]]
foreach f {drc_magic drc_klayout lvs} {source [file join $so_flow $f.tcl]}

namespace eval faults {
    variable list {drc_spacing lvs_short lvs_open lvs_size guard_open}
    variable root [signoff::path build faults]
    variable flow [file normalize $::so_flow]
    variable baseline {}
}

# A fresh copy of the built layout for one fault: $dir/mag and $dir/gds.
proc faults::copy {name} {
    variable root
    set dir [file join $root $name]
    file delete -force $dir
    foreach kind {mag gds} {
        file mkdir [file join $dir $kind]
        foreach f [glob -nocomplain -directory [signoff::path build $kind] *.$kind] {file copy $f [file join $dir $kind]}
    }
    # A subcell named with a path would still be read from build/mag: every cell of the copy comes from the copy.
    foreach f [glob -directory [file join $dir mag] *.mag] {
        set text [regsub -all -line {^(use \S+ +\S+) +\S+$} [signoff::read_file $f] {\1}]
        set fh [open $f w]; puts -nonewline $fh $text; close $fh
    }
    return $dir
}

# Paint rectangles of one layer drawn in the cell itself (not its subcells), in internal units (5 nm).
proc faults::mag_rects {file layer} {
    set rects {}
    set section ""
    foreach line [split [signoff::read_file $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {[string match "use *" $line]} {set section ""}
        if {$section eq $layer && [lindex $line 0] eq "rect"} {lappend rects [lrange $line 1 4]}
    }
    return $rects
}

# The rectangle that reaches farthest along x (axis 0) or y (axis 1).
proc faults::longest {rects axis} {
    lindex [lsort -integer -decreasing -index 0 [lmap r $rects {
        list [expr {[lindex $r [expr {$axis + 2}]] - [lindex $r $axis]}] $r
    }]] 0 1
}

# Bounding box {x0 y0 x1 y1} of rectangles.
proc faults::extent {rects} {
    set xs [lsort -integer [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
}

# Port labels of a cell: name -> {layer x0 y0 x1 y1}.
proc faults::mag_labels {file} {
    set labels {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} [signoff::read_file $file]] {
        dict set labels $name [list $layer $x0 $y0 $x1 $y1]
    }
    return $labels
}

# Magic edit of one cell of the copy (body runs with the cell loaded and $dir/mag as working folder), then a new
# GDS of that cell so both DRC decks and the guard check see the same edit.
proc faults::magic_edit {dir cell body} {
    set mag [file join $dir mag]
    signoff::magic_run $dir edit_$cell [string map [list @MAG@ $mag @CELL@ $cell @BODY@ $body \
            @GDS@ [file join $dir gds $cell.gds]] {
        cd @MAG@
        load @CELL@
        select top cell
        @BODY@
        save @CELL@
        gds write @GDS@
    }]
}

# Box command text for a rectangle given in the internal units of the .mag files (5 nm; `box values` would read
# its arguments as lambda, twice that).
proc faults::box {x0 y0 x1 y1} {
    return "box [join [lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [expr {$v * 0.005}]}]]"
}

# --- faults ---------------------------------------------------------------------------------------------------

# A metal1 bar 0.10 um (met1.2 asks 0.14 um) above the widest metal1 shape of seg_pair.
proc faults::plant_drc_spacing {dir} {
    set rects [faults::mag_rects [file join $dir mag seg_pair.mag] metal1]
    if {![llength $rects]} {error "seg_pair has no metal1 of its own"}
    lassign [faults::longest $rects 0] x0 y0 x1 y1
    faults::magic_edit $dir seg_pair "[faults::box $x0 [expr {$y1 + 20}] $x1 [expr {$y1 + 80}]]\npaint metal1"
    dict create cell seg_pair gates {drc_magic drc_klayout}
}

# The pins vc and vr0 of lvga_n2 (neighbours on the east edge) joined by their own layer: Vc tied to VR0.
proc faults::plant_lvs_short {dir} {
    set labels [faults::mag_labels [file join $dir mag lvga_n2.mag]]
    lassign [dict get $labels vc] layer ax0 ay0 ax1 ay1
    lassign [dict get $labels vr0] layer2 bx0 by0 bx1 by1
    if {$layer ne $layer2} {error "vc and vr0 are on different layers ($layer, $layer2)"}
    set box [faults::box [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] \
                 [expr {max($ay1, $by1)}]]
    faults::magic_edit $dir lvga_n2 "$box\npaint $layer"
    dict create cell lvga_n2 gates lvs
}

# The pin wire of fb in lvga_n2 cut 0.5 um inside its pin, across the wire on the pin's own layer: the pin is left
# floating. The pin sits on an edge of the layer's extent; the cut goes on the inner side.
proc faults::plant_lvs_open {dir} {
    set mag [file join $dir mag lvga_n2.mag]
    lassign [dict get [faults::mag_labels $mag] fb] layer x0 y0 x1 y1
    lassign [faults::extent [faults::mag_rects $mag $layer]] ex0 ey0 ex1 ey1
    if {$x1 == $ex1 || $x0 == $ex0} {
        set x [expr {$x1 == $ex1 ? $x0 - 100 : $x1 + 100}]
        set box [faults::box [expr {$x - 30}] [expr {$y0 - 40}] [expr {$x + 30}] [expr {$y1 + 40}]]
    } elseif {$y1 == $ey1 || $y0 == $ey0} {
        set y [expr {$y1 == $ey1 ? $y0 - 100 : $y1 + 100}]
        set box [faults::box [expr {$x0 - 40}] [expr {$y - 30}] [expr {$x1 + 40}] [expr {$y + 30}]]
    } else {
        error "pin fb is not on an edge of its $layer"
    }
    faults::magic_edit $dir lvga_n2 "$box\nerase $layer"
    dict create cell lvga_n2 gates lvs
}

# The ladder's substrate ring in lvga_n2 cut across its west side (tap and tap contacts, 0.4 um).
proc faults::plant_guard_open {dir} {
    set mag [file join $dir mag lvga_n2.mag]
    set rects [concat [faults::mag_rects $mag psubdiff] [faults::mag_rects $mag psubdiffcont]]
    if {![llength $rects]} {error "lvga_n2 has no tap of its own"}
    set west [lindex [faults::extent $rects] 0]
    lassign [faults::longest [lsearch -all -inline -index 0 $rects $west] 1] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    faults::magic_edit $dir lvga_n2 "[faults::box [expr {$x0 - 40}] [expr {$y - 40}] [expr {$x1 + 40}] [expr {$y + 40}]]
        erase psubdiff
        erase psubdiffcont"
    dict create cell lvga_n2 gates guard
}

# The tap transistor XM2 of seg_pair regenerated with W 10 % short, placed so that its gate contacts stay where
# they were (the generator centres the device, so a new W moves them): the wiring still fits, only the size is off.
proc faults::plant_lvs_size {dir} {
    set mag [file join $dir mag]
    set text [signoff::read_file [file join $mag seg_pair.mag]]
    if {![regexp -line {^use (\S+)\s+XM2$\ntimestamp \S+\ntransform (.*)$} $text -> old transform]} {
        error "no instance XM2 in seg_pair"
    }
    set devtext [signoff::read_file [file join $mag $old.mag]]
    regexp -line {^string library (\S+)$} $devtext -> library
    regexp -line {^string gencell (\S+)$} $devtext -> gencell
    regexp -line {^string parameters (.*)$} $devtext -> params
    dict set params w [expr {[dict get $params w] * 0.9}]
    set log [signoff::magic_run $dir gencell [string map [list @MAG@ $mag @GEN@ ${library}::$gencell \
            @PARAMS@ [list $params]] {
        cd @MAG@
        set new [magic::gencell_makecell @GEN@ {*}@PARAMS@]
        writeall force $new
        puts "NEWCELL $new"
    }]]
    regexp -line {^NEWCELL (\S+)$} $log -> new
    set top_old [lindex [faults::extent [faults::mag_rects [file join $mag $old.mag] polycont]] 3]
    set top_new [lindex [faults::extent [faults::mag_rects [file join $mag $new.mag] polycont]] 3]
    set dy [expr {$top_old - $top_new}]
    lassign $transform a b c d e f
    set moved [list $a $b [expr {$c + $b * $dy}] $d $e [expr {$f + $e * $dy}]]
    set text [regsub -line "^use $old\\s+XM2\$\n(timestamp \\S+)\ntransform .*\$" $text \
                  "use $new  XM2\n\\1\ntransform $moved"]
    set fh [open [file join $mag seg_pair.mag] w]; puts -nonewline $fh $text; close $fh
    dict create cell lvga_n2 gates lvs match propert
}

# --- gates ----------------------------------------------------------------------------------------------------

proc faults::state {ok broken} {
    expr {$broken ? "ERROR" : ($ok ? "PASS" : "FAIL")}
}

proc faults::gate_drc_magic {cell dir} {
    lassign [drc_magic::run $cell [file join $dir mag] [file join $dir reports drc_magic_$cell.txt]] ok count
    list [faults::state $ok [expr {$count < 0}]] count=$count
}

proc faults::gate_drc_klayout {cell dir} {
    lassign [drc_klayout::run $cell [file join $dir gds $cell.gds] [file join $dir reports drc_klayout_$cell.txt]] \
        ok count
    list [faults::state $ok [expr {$count < 0}]] count=$count
}

proc faults::gate_lvs {cell dir} {
    lassign [lvs::run $cell [file join $dir mag] [signoff::path build netlist $cell.spice] [file join $dir ext] \
                 [file join $dir reports lvs_$cell.txt]] ok reason
    list [faults::state $ok [string match error:* $reason]] $reason
}

proc faults::gate_guard {cell dir} {
    variable flow
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set rc [catch {exec $python [file join $flow guard.py] [file join $dir gds $cell.gds] $cell ladder_unit \
                       [file join $dir reports guard_$cell.txt]} out]
    if {![regexp {VERDICT guard \S+ (PASS|FAIL) ([^\n]*)} $out -> state detail] || [string match error:* $detail]
        || ($state eq "PASS") == $rc} {
        return [list ERROR [string range $out 0 200]]
    }
    list $state $detail
}

# --- runner ---------------------------------------------------------------------------------------------------

proc faults::baseline {cell gate} {
    variable baseline
    variable root
    if {![dict exists $baseline $gate,$cell]} {
        set dir [file join $root baseline]
        if {![file isdirectory $dir]} {faults::copy baseline}
        dict set baseline $gate,$cell [faults::gate_$gate $cell $dir]
    }
    dict get $baseline $gate,$cell
}

# Returns the verdict lines of one fault.
proc faults::run {name} {
    if {[catch {
        set dir [faults::copy $name]
        set plan [faults::plant_$name $dir]
    } err]} {
        return [list "VERDICT fault $name MISSED by - planting broke: $err"]
    }
    set cell [dict get $plan cell]
    set match [expr {[dict exists $plan match] ? [dict get $plan match] : ""}]
    set lines {}
    foreach gate [dict get $plan gates] {
        lassign [faults::baseline $cell $gate] bstate bdetail
        lassign [faults::gate_$gate $cell $dir] state detail
        if {$bstate ne "PASS"} {
            lappend lines "VERDICT fault $name MISSED by $gate: the untouched $cell does not pass ([string tolower $bstate]: $bdetail)"
        } elseif {$state eq "FAIL" && [regexp -- $match $detail]} {
            lappend lines "VERDICT fault $name CAUGHT by $gate $detail"
        } else {
            lappend lines "VERDICT fault $name MISSED by $gate ([string tolower $state]: $detail)"
        }
    }
    return $lines
}

if {[signoff::is_main [info script]]} {
    set signoff::quiet 1
    set names [expr {[llength $argv] ? $argv : $faults::list}]
    file delete -force [file join $faults::root baseline]
    set all {}
    foreach name $names {
        foreach line [faults::run $name] {
            puts $line
            flush stdout
            lappend all $line
        }
    }
    file mkdir [signoff::path build reports]
    set fh [open [signoff::path build reports faults.txt] w]
    puts $fh [join $all \n]
    close $fh
    exit [expr {[lsearch -glob $all "VERDICT fault * MISSED *"] >= 0}]
}
