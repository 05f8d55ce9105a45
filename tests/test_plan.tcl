# test_plan.tcl: the measurement plan's expected figures against the datasheet (flow/plan.tcl).
#   committed    flow/plan.tcl check on the committed docs/measurement-plan.md and docs/datasheet.md: every table row
#                and the run line equal the datasheet's (a run of make that changed a figure and no `make plan`
#                fails here)
#   one_row      a copy of the plan with one figure of one row changed (the first row of the first table, its tt
#                cell, last digit moved): that row alone fails, every other passes; `write` puts it right
#   run_line     a copy with the run line naming another commit: the run line alone fails
#   unknown_row  a copy with a row whose id is no spec row: fails in check and in write (write leaves the file)
#   wrong_kind   a copy with one row's kind changed: fails
#   missing / empty / garbled datasheet, missing plan: the check fails on its inputs with a reason
# Run:  tclsh tests/test_plan.tcl        (a step of make test; writes build/test/plan/)
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name plan
source [file join $top tests lib.tcl]
source [file join $top flow spec.tcl]
source [file join $top flow files.tcl]
set work [file join $top build test plan]
file delete -force $work
file mkdir $work
set script [file join $top flow plan.tcl]
set plan_src [file join $top docs measurement-plan.md]
set ds_src [file join $top docs datasheet.md]

proc slurp {p} { set fh [open $p rb]; set d [read $fh]; close $fh; return $d }
proc spit {p d} { file mkdir [file dirname $p]; set fh [open $p wb]; puts -nonewline $fh $d; close $fh; return $p }
# runs flow/plan.tcl MODE on PLAN and DS: {status output verdicts}, verdicts a dict item -> state
proc judge {mode plan ds} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $mode -plan $plan -datasheet $ds 2>@1} out opts]} {
        set status [lindex [dict get $opts -errorcode] 2]
        if {$status eq ""} { set status 1 }
    }
    set v {}
    foreach {- item state} [regexp -all -inline -line {^VERDICT plan (.+) (\S+)$} $out] { dict set v $item $state }
    return [list $status $out $v]
}
# the first table row of the plan (a line '| id | kind | unit | ...' after a '| row | kind | unit' header)
proc first_row {text} {
    set hdr 0
    foreach line [split $text \n] {
        if {[string match "| row | kind | unit |*" $line]} { set hdr 1; continue }
        if {$hdr && [regexp {^\| [a-z]} $line]} { return $line }
    }
    error "no table row in the plan"
}

# committed
lassign [judge check $plan_src $ds_src] st out v
set errs {}
if {$st != 0} { lappend errs "exit $st: [lindex [split [string trim $out] \n] end]" }
if {![dict size $v]} { lappend errs "no VERDICT line" }
dict for {k s} $v { if {$s ne "PASS"} { lappend errs "$k: $s" } }
group committed $errs

set plan [slurp $plan_src]
set row [first_row $plan]
set id [lindex [split $row |] 1]
set id [string trim $id]

# one_row: the tt cell's schematic figure with its last digit moved
set cells [split $row |]
set tt [string trim [lindex $cells 4]]
if {![regexp {^(.*\d)(\d)( / .*)?$} $tt -> head last rest]} { set rest ""; regexp {^(.*)(\d)$} $tt -> head last }
set tt2 "$head[expr {($last + 1) % 10}]$rest"
set row2 [join [lreplace $cells 4 4 " $tt2 "] |]
set p [spit [file join $work one_row measurement-plan.md] [string map [list $row $row2] $plan]]
lassign [judge check $p $ds_src] st out v
set errs {}
if {$st == 0} { lappend errs "exit 0 with row $id changed ($tt -> $tt2)" }
dict for {k s} $v {
    set want [expr {$k eq "row $id" ? "FAIL" : "PASS"}]
    if {$s ne $want} { lappend errs "$k: $s, want $want" }
}
if {![dict exists $v "row $id"]} { lappend errs "no verdict for row $id" }
group one_row $errs
# write puts it right
lassign [judge write $p $ds_src] st out v
set errs {}
if {$st != 0} { lappend errs "write: exit $st: [string trim $out]" }
lassign [judge check $p $ds_src] st out v
if {$st != 0} { lappend errs "check after write: exit $st" }
if {[slurp $p] ne $plan} { lappend errs "write did not give back the committed plan" }
group one_row_write $errs

# run_line
set p [spit [file join $work run_line measurement-plan.md] [regsub -line {^(Run: .*sources at commits? )\S+} $plan {\1 0000000000}]]
lassign [judge check $p $ds_src] st out v
set errs {}
if {$st == 0} { lappend errs "exit 0 with another run line" }
dict for {k s} $v { set want [expr {$k eq "run" ? "FAIL" : "PASS"}]; if {$s ne $want} { lappend errs "$k: $s, want $want" } }
group run_line $errs

# unknown_row and wrong_kind
set kind [string trim [lindex $cells 2]]
set other [expr {$kind eq "binding" ? "derived" : "binding"}]
foreach {case text} [list unknown_row [string map [list $row "$row\n| nokit_row | binding | dB | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |"] $plan] \
                          wrong_kind [string map [list $row [join [lreplace $cells 2 2 " $other "] |]] $plan]] {
    set p [spit [file join $work $case measurement-plan.md] $text]
    set errs {}
    lassign [judge check $p $ds_src] st out v
    if {$st == 0} { lappend errs "check: exit 0" }
    lassign [judge write $p $ds_src] st out v
    if {$st == 0} { lappend errs "write: exit 0" }
    if {[slurp $p] ne $text} { lappend errs "write changed the file although it failed" }
    group $case $errs
}

# the inputs
set ds [slurp $ds_src]
foreach {case plan_path ds_text} [list \
        ds_missing $plan_src "" \
        ds_empty $plan_src "\n" \
        ds_no_table $plan_src [regsub -all -line {^## Per corner$} $ds {## Per cornr}] \
        ds_garbled $plan_src [regsub -line {^(\| log_range \| dB \|.*)$} $ds {\1 extra |}] \
        plan_missing [file join $work nokit measurement-plan.md] $ds] {
    set d [file join $work $case datasheet.md]
    if {$case ne "ds_missing"} { spit $d $ds_text }
    lassign [judge check $plan_path $d] st out v
    set errs {}
    if {$st == 0} { lappend errs "exit 0" }
    if {![dict exists $v inputs] || [dict get $v inputs] ne "FAIL"} { lappend errs "no 'inputs FAIL' verdict: [string trim $out]" }
    group $case $errs
}

puts "test_plan: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
