# tb_vga_mb: the phase margin of half ip by Middlebrook's double injection at a cut of its fb node (a copy of the
# schematic netlist made in the run folder) against the pin-derived margin of tb_vga_loop's method, per Vc extreme.
namespace eval tb_vga_mb {
    variable extras {pm_mb_lo_deg pm_mb_hi_deg pm_pin_lo_deg pm_pin_hi_deg fc_mb_lo_mhz fc_mb_hi_mhz t0_mb_db}
}

# the phase margin from the phase of T at its crossing, folded into (-180, 180] (as tb_vga_loop)
proc tb_vga_mb::margin {ph} {
    set pm [expr {180.0 + $ph}]
    while {$pm > 180} { set pm [expr {$pm - 360}] }
    while {$pm <= -180} { set pm [expr {$pm + 360}] }
    return $pm
}

# The lines of `.subckt NAME ... .ends` in text (continuation lines joined).
proc tb_vga_mb::subckt {text name} {
    set text [regsub -all {\n\+} $text " "]
    set out {}
    set in 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$in && [string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $name} { set in 1 }
        if {$in} {
            lappend out $line
            if {[string tolower [lindex $w 0]] eq ".ends"} { return $out }
        }
    }
    error "tb_vga_mb: no .subckt $name"
}

# The split copy: vga_half_split (the gates of the pairs on fbg, the divider on fbd, both pins after out) and
# vga_split (vga with XHIP on vga_half_split, fbg fbd appended to its pins). Each edit is counted: a netlist of
# another form fails here rather than simulating an uncut loop.
proc tb_vga_mb::split_netlist {text} {
    set half {}
    set pairs 0
    set divs 0
    foreach line [subckt $text vga_half] {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $w 0]] {
            .subckt {
                set i [lsearch -exact $w out]
                set line [join [linsert [lreplace $w 1 1 vga_half_split] [expr {$i + 1}] fbg fbd]]
            }
            xp* {
                # a pair: tap fb vss d1 d2 bn (vga_seg); its fb gate goes to fbg
                if {[lindex $w 2] ne "fb" || [lindex $w end] ne "vga_seg"} { error "tb_vga_mb: pair line '$line'" }
                set line [join [lreplace $w 2 2 fbg]]
                incr pairs
            }
            xf {
                # the divider: vss out fb vcm (vga_fb); its tap goes to fbd
                if {[lindex $w 3] ne "fb" || [lindex $w end] ne "vga_fb"} { error "tb_vga_mb: divider line '$line'" }
                set line [join [lreplace $w 3 3 fbd]]
                incr divs
            }
        }
        lappend half $line
    }
    if {$pairs != [spec::cond vga_taps] || $divs != 1} { error "tb_vga_mb: cut $pairs pairs and $divs dividers" }
    set top {}
    set hips 0
    foreach line [subckt $text vga] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} {
            set line [join [concat [lreplace $w 1 1 vga_split] fbg fbd]]
        } elseif {[lindex $w 0] eq "XHIP" && [lindex $w end] eq "vga_half"} {
            # XHIP's nodes in vga_half's pin order: fbg fbd go after its out node
            set pins [lrange [regexp -all -inline {\S+} [lindex [subckt $text vga_half] 0]] 2 end]
            set i [expr {[lsearch -exact $pins out] + 1}]
            set nodes [linsert [lrange $w 1 end-1] $i fbg fbd]
            set line [join [concat XHIP $nodes vga_half_split]]
            incr hips
        }
        lappend top $line
    }
    if {$hips != 1} { error "tb_vga_mb: no XHIP of vga_half in vga" }
    return "* the split copy of tb_vga_mb (its tokens proc)\n[join $top \n]\n\n[join $half \n]\n"
}

proc tb_vga_mb::tokens {ref tokens} {
    set c $bench::context
    files::write [file join [dict get $c rundir] dut_split.spice] [split_netlist [files::read [dict get $c netlist]]]
    return {}
}

proc tb_vga_mb::post {lines ref} {
    set f {}
    set pts [bench::rows $lines pt 6]
    if {[llength $pts] != 2} { return $f }
    set worst 0.0
    foreach p [lsort -real -index 0 $pts] key {lo hi} {
        lassign $p vc fcp php fcm phm t0
        set pin [margin $php]
        set mb [margin $phm]
        dict set f pm_pin_${key}_deg $pin
        dict set f pm_mb_${key}_deg $mb
        dict set f fc_mb_${key}_mhz [expr {$fcm / 1e6}]
        if {abs($pin - $mb) > abs($worst)} { set worst [expr {$pin - $mb}] }
        dict set f t0_mb_db [expr {20 * log10($t0)}]
    }
    # the pin margin less the true one, the larger of the two Vc states
    dict set f pm_diff_deg $worst
    return $f
}
