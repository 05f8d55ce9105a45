# vga_half: one half of a VGA channel at the N taps of its netlist view (N ladder units, N segment pairs), drawn by
# the lvga tiler (cells/lvga_tiler/lvga_tiler.tcl: floor plan there). Needs the lay:: helpers of
# flow/magic_build.tcl; build with `CELL=vga_half magic ... flow/magic_build.tcl`.

source [file join [file dirname [file normalize [info script]]] .. lvga_tiler lvga_tiler.tcl]

namespace eval vga_half {
    variable here [file dirname [file normalize [info script]]]
}

# N: the ladder units of the netlist view
proc vga_half::taps {} {
    variable here
    set f [open [file join $here vga_half.spice]]
    set text [read $f]
    close $f
    set n 0
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> c]} { set in [expr {$c eq "vga_half"}] }
        if {$in && [regexp {^XU\d+\s.*\sladder_unit\s*$} $line]} { incr n }
    }
    if {$n < 2} { error "vga_half: $n ladder units in vga_half.spice" }
    return $n
}

# params: one parameter dict per leaf (ladder_unit vga_seg vga_load vga_fb) and the tiler's spacings
proc vga_half::draw {{params {}}} {
    lvga_tiler::half [taps] [dict merge {ladder_unit {} vga_seg {} vga_load {} vga_fb {}} $params]
}
