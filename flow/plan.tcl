# plan.tcl: keeps the expected figures of docs/measurement-plan.md equal to docs/datasheet.md's. The plan copies its
# run line and, in each table headed "| row | kind | unit | <corners> |", every row's per-corner cells from the
# datasheet's "Per corner" table (schematic / extracted); a figure retyped by hand goes stale with the next run.
# Run:  tclsh flow/plan.tcl write|check ?-plan FILE? ?-datasheet FILE?
#   write   rewrites the plan's run line and those cells from the datasheet (make plan; part of make)
#   check   one VERDICT line per table row and for the run line; exit 1 on any miss (tests/test_plan.tcl)
# A plan row whose id is no spec row, whose kind or unit differs from spec/spec.tsv, or which the datasheet's table
# lacks, fails in both modes: the plan would quote a figure no run made.
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] files.tcl]

namespace eval plan {
    variable plan_file [file join $::files::top docs measurement-plan.md]
    variable datasheet_file [file join $::files::top docs datasheet.md]
}

proc plan::cells {line} {
    set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
    return $cells
}

# The datasheet's run line and its "Per corner" table: {run corners table}, table a dict id -> {unit cells}.
proc plan::datasheet {path} {
    if {![file exists $path]} { error "no [files::rel $path]" }
    set run ""
    set corners {}
    set table {}
    set in 0
    foreach line [split [files::read $path] \n] {
        if {[string match "Run: *" $line]} {
            if {$run ne ""} { error "[files::rel $path]: two run lines" }
            set run $line
        }
        if {[regexp {^## } $line]} { set in [expr {$line eq "## Per corner"}]; continue }
        if {!$in || [string index $line 0] ne "|"} continue
        set c [cells $line]
        if {[lindex $c 0] eq "id"} {
            if {[lrange $c 0 1] ne {id unit}} { error "[files::rel $path]: Per corner header '$line'" }
            set corners [lrange $c 2 end]
            continue
        }
        if {[string match -* [lindex $c 0]]} continue
        if {![llength $corners]} { error "[files::rel $path]: a Per corner row before its header" }
        if {[llength $c] != [llength $corners] + 2} { error "[files::rel $path]: Per corner row '$line' has [llength $c] cells" }
        dict set table [lindex $c 0] [list [lindex $c 1] [lrange $c 2 end]]
    }
    if {$run eq ""} { error "[files::rel $path]: no run line" }
    if {![dict size $table]} { error "[files::rel $path]: no Per corner table" }
    return [list $run $corners $table]
}

# The plan with its run line and table rows as the datasheet has them: {text items}, items a list of
# {name ok reason stale} (one per row and one for the run line; stale: a figure write puts right).
proc plan::sync {plan_path ds_path} {
    lassign [datasheet $ds_path] run corners table
    if {![file exists $plan_path]} { error "no [files::rel $plan_path]" }
    set out {}
    set items {}
    set runs 0
    set tables 0
    set hdr {}
    foreach line [split [files::read $plan_path] \n] {
        if {[string match "Run: *" $line]} {
            incr runs
            lappend items [list run [expr {$line eq $run}] "the plan's run line differs from the datasheet's" 1]
            lappend out $run
            continue
        }
        if {[string index $line 0] ne "|"} { set hdr {}; lappend out $line; continue }
        set c [cells $line]
        if {[lrange $c 0 2] eq {row kind unit}} {
            if {[lrange $c 3 end] ne $corners} { error "[files::rel $plan_path]: table header '$line': corners, want $corners" }
            set hdr $c
            incr tables
            lappend out $line
            continue
        }
        if {![llength $hdr] || [string match -* [lindex $c 0]]} { lappend out $line; continue }
        lassign $c id kind unit
        set name "row $id"
        if {[catch {spec::row $id} row]} {
            lappend items [list $name 0 "no spec row $id" 0]
        } elseif {[dict get $row kind] ne $kind || [dict get $row unit] ne $unit} {
            lappend items [list $name 0 "kind/unit $kind/$unit, spec/spec.tsv has [dict get $row kind]/[dict get $row unit]" 0]
        } elseif {![dict exists $table $id]} {
            lappend items [list $name 0 "the datasheet's Per corner table has no $id" 0]
        } else {
            lassign [dict get $table $id] dunit dcells
            set ok [expr {$dunit eq $unit && [lrange $c 3 end] eq $dcells}]
            lappend items [list $name $ok "plan [join [lrange $c 3 end] { | }], datasheet [join $dcells { | }]" [expr {$dunit eq $unit}]]
            set line "| [join [concat [list $id $kind $unit] $dcells] { | }] |"
        }
        lappend out $line
    }
    if {$runs != 1} { error "[files::rel $plan_path]: $runs run lines, want 1" }
    if {!$tables} { error "[files::rel $plan_path]: no table of expected figures (| row | kind | unit | ... |)" }
    return [list [join $out \n] $items]
}

proc plan::main {argv} {
    variable plan_file
    variable datasheet_file
    set mode [lindex $argv 0]
    foreach {opt val} [lrange $argv 1 end] {
        switch -- $opt {
            -plan { set plan_file $val }
            -datasheet { set datasheet_file $val }
            default { set mode "" }
        }
    }
    if {$mode ni {write check}} { puts stderr "usage: plan.tcl write|check ?-plan FILE? ?-datasheet FILE?"; exit 2 }
    if {[catch {sync $plan_file $datasheet_file} res]} {
        puts "VERDICT plan inputs FAIL"
        puts "  $res"
        exit 1
    }
    lassign $res text items
    set bad 0
    foreach it $items {
        lassign $it name ok reason stale
        # a row the datasheet cannot supply stays a miss in write mode too
        if {$mode eq "write" && !$ok && !$stale} { incr bad; puts "VERDICT plan $name FAIL\n  $reason"; continue }
        if {$mode eq "check"} {
            puts "VERDICT plan $name [expr {$ok ? "PASS" : "FAIL"}]"
            if {!$ok} { incr bad; puts "  $reason" }
        }
    }
    if {$mode eq "write"} {
        if {$bad} { exit 1 }
        files::write $plan_file $text
        puts "plan: [files::rel $plan_file] written ([llength $items] items from [files::rel $datasheet_file])"
    }
    exit [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plan::main $argv
}
