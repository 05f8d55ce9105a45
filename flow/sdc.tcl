# sdc.tcl: the SDC of a digital block, written from spec/timing.tsv, and the check of an SDC against that table.
#   tclsh flow/sdc.tcl OUT            writes the SDC to OUT (what every digital block is timed with)
#   source it:  sdc::text             -> the SDC text
#               sdc::read FILE        -> dict of the constraints an SDC sets (the forms write_sdc of OpenSTA gives
#                                        and those sdc::text writes): period uncertainty_setup uncertainty_hold
#                                        input_delay_min/max output_delay_min/max (per port: the set of values)
#                                        input_transition output_load (sets of values) derate_early derate_late
#                                        propagated clock_port, and unknown: the lines of any other command
#               sdc::errors FILE      -> how the SDC in FILE differs from the table (empty when it matches; a line
#                                        not understood, a constraint missing, e.g. in an SDC cut short, differs)
#               sdc::coverage_errors FILE INPUTS OUTPUTS   -> the ports an SDC written back port by port (write_sdc)
#                                        leaves without a delay, transition or load
# The clock is propagated, so the extracted view's clock net counts; with no wires (sch) that adds nothing.
source [file join [file dirname [info script]] timing.tcl]
source [file join [file dirname [info script]] files.tcl]

namespace eval sdc {}

proc sdc::num {x} { return [format %.6g $x] }

proc sdc::text {} {
    set clk [timing::value clock_port]
    set lines [list \
        "# SDC of a digital block, written by flow/sdc.tcl from spec/timing.tsv (do not edit: make writes it)" \
        "create_clock -name $clk -period [num [timing::ns clock_period]] \[get_ports $clk\]" \
        "set_propagated_clock \[get_clocks $clk\]" \
        "set_clock_uncertainty -setup [num [timing::ns uncertainty_setup]] \[get_clocks $clk\]" \
        "set_clock_uncertainty -hold [num [timing::ns uncertainty_hold]] \[get_clocks $clk\]"]
    foreach side {min max} {
        lappend lines "set_input_delay -$side [num [timing::ns input_delay_$side]] -clock $clk \[all_inputs -no_clocks\]"
    }
    foreach side {min max} {
        lappend lines "set_output_delay -$side [num [timing::ns output_delay_$side]] -clock $clk \[all_outputs\]"
    }
    lappend lines \
        "set_input_transition [num [timing::ns input_transition]] \[all_inputs\]" \
        "set_load -pin_load [num [timing::value output_load]] \[all_outputs\]" \
        "set_timing_derate -early [num [timing::value derate_early]]" \
        "set_timing_derate -late [num [timing::value derate_late]]"
    return "[join $lines \n]\n"
}

# The value after a flag in a list of words, or "" when the flag is absent.
proc sdc::flag {words flag} {
    set i [lsearch -exact $words $flag]
    return [expr {$i < 0 ? "" : [lindex $words [expr {$i + 1}]]}]
}

# The first word of a command that is a number (options and their values skipped by the caller's choice).
proc sdc::first_number {words} {
    foreach w [lrange $words 1 end] {
        if {[string is double -strict $w]} { return $w }
    }
    return ""
}

proc sdc::read {path} {
    set d [dict create]
    set text [regsub -all {\\\n} [files::read $path] " "]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # the ports of `[get_ports {p ...}]` or `[get_ports p]` as written (a bus bit keeps its index: `{q[3]}`),
        # then the rest with brackets and braces as plain words
        set ports {}
        if {[regexp {\[get_ports\s+\{([^\}]*)\}\s*\]} $line - names] || [regexp {\[get_ports\s+([^\s\]]+)\s*\]} $line - names]} {
            set ports [regexp -all -inline {\S+} $names]
        }
        set words [regexp -all -inline {[^\s\[\]\{\}]+} [regsub {\[get_ports\s+(\{[^\}]*\}|[^\s\]]+)\s*\]} $line "get_ports"]]
        set cmd [lindex $words 0]
        switch -- $cmd {
            create_clock {
                dict lappend d period [flag $words -period]
                foreach p $ports { dict lappend d clock_port $p }
            }
            set_clock_uncertainty {
                set v [first_number $words]
                set sides [lmap s {setup hold} {if {"-$s" in $words} {set s} else continue}]
                if {![llength $sides]} { set sides {setup hold} }
                foreach s $sides { dict lappend d uncertainty_$s $v }
            }
            set_propagated_clock { dict set d propagated 1 }
            set_input_delay - set_output_delay {
                set kind [expr {$cmd eq "set_input_delay" ? "input" : "output"}]
                set v [first_number $words]
                set sides [lmap s {min max} {if {"-$s" in $words} {set s} else continue}]
                if {![llength $sides]} { set sides {min max} }
                foreach s $sides {
                    dict lappend d ${kind}_delay_$s $v
                    foreach p $ports { dict lappend d ports.${kind}_delay_$s $p }
                }
            }
            set_input_transition {
                dict lappend d input_transition [first_number $words]
                foreach p $ports { dict lappend d ports.input_transition $p }
            }
            set_load {
                dict lappend d output_load [first_number $words]
                foreach p $ports { dict lappend d ports.output_load $p }
            }
            set_timing_derate {
                set v [first_number $words]
                set sides [lmap s {early late} {if {"-$s" in $words} {set s} else continue}]
                if {![llength $sides]} { set sides {early late} }
                foreach s $sides { dict lappend d derate_$s $v }
            }
            current_design {}
            default { dict lappend d unknown $line }
        }
    }
    return $d
}

# Every value an SDC gives a key must equal the table's (a tolerance of 1e-6 relative: write_sdc prints 6 decimals).
proc sdc::errors {path} {
    set got [read $path]
    set want [dict create period [timing::ns clock_period] \
        uncertainty_setup [timing::ns uncertainty_setup] uncertainty_hold [timing::ns uncertainty_hold] \
        input_delay_min [timing::ns input_delay_min] input_delay_max [timing::ns input_delay_max] \
        output_delay_min [timing::ns output_delay_min] output_delay_max [timing::ns output_delay_max] \
        input_transition [timing::ns input_transition] output_load [timing::value output_load] \
        derate_early [timing::value derate_early] derate_late [timing::value derate_late]]
    set errs {}
    dict for {k w} $want {
        if {![dict exists $got $k]} { lappend errs "$k: not set (table: $w)"; continue }
        foreach v [lsort -unique [dict get $got $k]] {
            if {![string is double -strict $v] || abs($v - $w) > 1e-6 * max(1.0, abs($w))} {
                lappend errs "$k: $v (table: $w)"
            }
        }
    }
    # a line of no command the flow writes (or OpenSTA's write_sdc writes back) is not understood: garbled
    foreach l [expr {[dict exists $got unknown] ? [dict get $got unknown] : {}}] {
        lappend errs "a line not understood: '[string range $l 0 60]'"
    }
    if {![dict exists $got propagated]} { lappend errs "the clock is not propagated" }
    set clk [timing::value clock_port]
    if {[dict exists $got clock_port] && [lsort -unique [dict get $got clock_port]] ne [list $clk]} {
        lappend errs "clock on [lsort -unique [dict get $got clock_port]] (table: $clk)"
    }
    return $errs
}

proc sdc::coverage_errors {path inputs outputs} {
    set got [read $path]
    set clk [timing::value clock_port]
    set errs {}
    foreach {key ports} [list input_delay_min [lsearch -all -inline -not -exact $inputs $clk] \
            input_delay_max [lsearch -all -inline -not -exact $inputs $clk] input_transition $inputs \
            output_delay_min $outputs output_delay_max $outputs output_load $outputs] {
        set have [expr {[dict exists $got ports.$key] ? [dict get $got ports.$key] : {}}]
        foreach p $ports { if {$p ni $have} { lappend errs "$key: none on port $p" } }
    }
    return $errs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh flow/sdc.tcl OUT"; exit 2 }
    if {[catch {files::write [lindex $argv 0] [sdc::text]} err]} { puts stderr $err; exit 1 }
}
