# fault_tap_ratio.tcl: proves that spec row lvga_step catches a wrong ladder ratio.
#   tclsh flow/fault_tap_ratio.tcl ?NETLIST?     (default build/netlist/lvga_n2.spice)
# A scratch copy of the DUT gets its own ladder_unit for XU0 whose series strip XRs is 30 % long (L x 1.3); XU1
# (the terminator) keeps the good cell, so only the t0/t1 ratio moves (t1 = vin/2.3 instead of vin/2, about
# +1.2 dB of step). tb_lvga_ac runs on it at tt under build/faults/tap_ratio/, and the step is judged against the
# limits of lvga_step. Prints `VERDICT fault tap_ratio CAUGHT|MISSED by spec:lvga_step ...`; exits 1 when MISSED
# (a bench that fails to measure counts as MISSED: only a measured step out of limits is a catch).
source [file join [file dirname [info script]] bench.tcl]

namespace eval fault_tap_ratio {
    variable scale 1.3
    variable cell ladder_unit
    variable bad_cell ladder_unit_tap_ratio
}

# Returns the netlist text with XU0 on a copy of ladder_unit whose XRs has L scaled.
proc fault_tap_ratio::inject {text} {
    variable scale
    variable cell
    variable bad_cell
    set lines [split [regsub -all {\n\+} $text " "] \n]
    set out {}
    set copy {}
    set in_cell 0
    set in_top 0
    set hits 0
    foreach line $lines {
        set w0 [string tolower [lindex $line 0]]
        if {$w0 eq ".subckt" && [lindex $line 1] eq $cell} { set in_cell 1 }
        if {$w0 eq ".subckt" && [lindex $line 1] eq $bench::cell} { set in_top 1 }
        if {$in_cell} {
            set c $line
            if {$w0 eq ".subckt"} { set c [lreplace $line 1 1 $bad_cell] }
            if {$w0 eq "xrs"} {
                if {![regexp -nocase {(^|\s)l\s*=\s*([0-9.eE+-]+)} $line - - l]} { error "XRs of $cell has no L: $line" }
                set c [regsub -nocase {(^|\s)l\s*=\s*[0-9.eE+-]+} $line "\\1L=[expr {$l * $scale}]"]
                incr hits
            }
            lappend copy $c
        }
        if {$in_top && $w0 eq "xu0"} {
            set k [lsearch -exact $line $cell]
            if {$k < 0} { error "XU0 is not an instance of $cell: $line" }
            set line [lreplace $line $k $k $bad_cell]
            incr hits
        }
        if {$w0 eq ".ends"} { set in_cell 0; set in_top 0 }
        lappend out $line
    }
    if {$hits != 2} { error "fault not injected: expected XRs in $cell and XU0 in $bench::cell" }
    return [join [concat $copy $out] \n]
}

proc fault_tap_ratio::main {netlist} {
    set dir [file join $bench::top build faults tap_ratio]
    file mkdir $dir
    set fh [open $netlist r]
    set text [read $fh]
    close $fh
    set bad [file join $dir lvga_n2_tap_ratio.spice]
    set fh [open $bad w]
    puts $fh "* fault tap_ratio: copy of [bench::rel $netlist], XU0 on $fault_tap_ratio::bad_cell (XRs L x $fault_tap_ratio::scale)"
    puts $fh [inject $text]
    close $fh

    set row [spec::row lvga_step]
    set lo [dict get $row lo]
    set hi [dict get $row hi]
    set result [file join $dir tb_lvga_ac_tt.txt]
    if {[catch {
        bench::run tb_lvga_ac sch tt -netlist $bad -rundir [file join $dir run] -result $result
    } msg]} {
        puts "VERDICT fault tap_ratio MISSED by spec:lvga_step (bench did not measure: $msg)"
        return 1
    }
    set step [dict get [spec::read_result $result] [dict get $row measure]]
    set inside [expr {($lo eq "" || $step >= $lo) && ($hi eq "" || $step <= $hi)}]
    set verdict [expr {$inside ? "MISSED" : "CAUGHT"}]
    puts "VERDICT fault tap_ratio $verdict by spec:lvga_step step_db=$step limits=\[$lo,$hi\]"
    return $inside
}

set netlist [expr {[llength $argv] ? [lindex $argv 0] : [file join $bench::top build netlist lvga_n2.spice]}]
if {[catch { fault_tap_ratio::main $netlist } rc]} {
    puts "VERDICT fault tap_ratio MISSED by spec:lvga_step (error: $rc)"
    exit 1
}
exit $rc
