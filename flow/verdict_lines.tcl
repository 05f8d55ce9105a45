# verdict_lines.tcl: the one rule for the state of a VERDICT line, used by make's sign-off summaries and by the test
# harness (tests/run.tcl). A VERDICT line carries its state as the first all-uppercase word after `VERDICT` (PASS,
# FAIL, ERROR, ...): only PASS passes, and a line with no state word fails. STRETCH lines and any other lines are
# not judged.
#   tclsh flow/verdict_lines.tcl FILE...   prints the VERDICT lines of the files; exits 1 when one is not PASS or
#                                          a file is missing, empty or holds no VERDICT line
#   source it:  verdict_lines::state LINE  -> the state word, "" when there is none
#               verdict_lines::judge TEXT  -> {count bad}: the number of VERDICT lines and those not PASS
namespace eval verdict_lines {}

proc verdict_lines::state {line} {
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[regexp {^[A-Z]+$} $word]} { return $word }
    }
    return ""
}

proc verdict_lines::judge {text} {
    set count 0
    set bad {}
    foreach line [split $text \n] {
        if {![regexp {^\s*VERDICT\s} $line]} continue
        incr count
        if {[state $line] ne "PASS"} { lappend bad $line }
    }
    return [list $count $bad]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rc 0
    foreach f $argv {
        if {![file exists $f] || [file size $f] == 0} {
            puts "VERDICT missing $f FAIL"
            set rc 1
            continue
        }
        set fh [open $f r]
        set text [read $fh]
        close $fh
        foreach line [split $text \n] { if {[regexp {^VERDICT\s} $line]} { puts $line } }
        lassign [verdict_lines::judge $text] count bad
        if {[llength $bad]} { set rc 1 }
        # a report without its verdict (cut short, or not a report) says nothing: never a pass
        if {$count == 0} {
            puts "VERDICT missing $f FAIL no VERDICT line in it"
            set rc 1
        }
    }
    exit $rc
}
