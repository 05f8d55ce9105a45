# Shared by the sign-off drivers (drc_magic, drc_klayout, lvs, pex, faults): repository paths, Magic in batch,
# verdict lines. Sourced, never run.
#
# Magic in batch exits 0 after a Tcl error and reads a missing subcell as empty (a DRC count of 0 then means
# nothing), so magic_run wraps the body in catch, ends with a marker line, and treats a missing marker, an error
# or an incomplete subtree as a failure of the run.

source [file join [file dirname [info script]] files.tcl]

namespace eval signoff {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    # Set by callers that judge the judges (faults, gate tests): a FAIL they expect must not read as a FAIL
    # verdict of the design in the make test output, so the line then goes to the report only. Kept when this file
    # is sourced again (a bench script of a digital block sources the flow files it reads).
    variable quiet
    if {![info exists quiet]} { set quiet 0 }
}

proc signoff::path {args} {
    variable top
    file join $top {*}$args
}

# The kit is not in any registry: without it every check says so and fails.
proc signoff::pdk_file {args} {
    if {![info exists ::env(PDK_ROOT)]} {error "nokit: PDK_ROOT is not set"}
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set f [file join $::env(PDK_ROOT) $pdk {*}$args]
    if {![file exists $f]} {error "nokit: $f not found"}
    return $f
}

# Options "-name value ..." followed by one positional argument (the cell), over a dict of defaults.
proc signoff::parse_args {argv defaults usage} {
    set opts $defaults
    while {[llength $argv] > 1} {
        set argv [lassign $argv key value]
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {error "unknown option -$key; usage: $usage"}
        dict set opts $key $value
    }
    if {[llength $argv] != 1} {error "usage: $usage"}
    dict set opts cell [lindex $argv 0]
    return $opts
}

# Run a Tcl body in a fresh batch Magic whose working directory is $workdir; returns the log text.
proc signoff::magic_run {workdir name body} {
    file mkdir $workdir
    set script [file join $workdir $name.tcl]
    set log [file join $workdir $name.log]
    set fh [open $script w]
    # Magic locks the .mag files it loads and opens a file locked by another Magic read-only (then `cellname list
    # self` reads empty); the checks never save into build/mag, so they take no locks.
    puts $fh "locking disable"
    puts $fh "if {\[catch {\n$body\n} err\]} {puts \"SIGNOFF_ERROR: \$err\"} else {puts SIGNOFF_DONE}"
    puts $fh "quit -noprompt"
    close $fh
    set rc [signoff::pdk_file libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $workdir
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} msg
    cd $here
    if {[catch {signoff::magic_log $log} text]} {error "$text: $msg"}
    return $text
}

# The log of a batch Magic run of magic_run, judged: errors when the file is missing, the body failed, a subcell
# could not be read, or the run did not reach its end (SIGNOFF_DONE, the body's last line: a log cut short lacks
# it); else returns the text. Magic's own lines around the body's are free text and not judged here.
proc signoff::magic_log {log} {
    if {![file exists $log]} {error "magic wrote no log $log"}
    set fh [open $log]; set text [read $fh]; close $fh
    if {[regexp -line {^SIGNOFF_ERROR: (.*)$} $text -> err]} {error "magic: $err (see $log)"}
    if {[regexp -line {^(Failure to read in entire subtree.*|Failed on cell.*)$} $text line]} {
        error "magic: $line (see $log)"
    }
    if {![regexp -line {^SIGNOFF_DONE$} $text]} {error "magic did not finish (see $log)"}
    return $text
}

# Run the body of one check in the caller's scope. The body sets the caller's `ok` and `detail` and may append to
# `lines` (detail lines of the report); a Tcl error in it is a FAIL whose detail is the error. Then the verdict.
proc signoff::checked {check cell report body} {
    upvar 1 ok ok detail detail lines lines
    if {![info exists lines]} {set lines {}}
    if {[catch {uplevel 1 $body} err]} {
        set ok 0
        set detail "error: $err"
        lappend lines $detail
        puts stderr "$check $cell: $err"
    }
    signoff::verdict $check $cell $ok $detail $report $lines
}

# Print the one verdict line and write it (with any detail lines) as the report, whole or not at all.
proc signoff::verdict {check cell ok detail report {lines {}}} {
    variable quiet
    set line "VERDICT $check $cell [expr {$ok ? "PASS" : "FAIL"}] $detail"
    if {!$quiet} {puts $line}
    if {$report ne ""} {files::write $report "[join [concat [list $line] $lines] \n]\n"}
    return $ok
}

# True when the script that calls this was started directly (tclsh flow/X.tcl), false when sourced.
proc signoff::is_main {script} {
    expr {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize $script]}
}

proc signoff::read_file {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}
