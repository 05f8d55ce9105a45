# signoff.tcl of lvga_n2: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there). Each fault is planted by flow/faults.tcl in a copy of the built views under $dir (mag, gds,
# netlist) and returns what must catch it: {cell C gates {G ...} ?match RE?}.

# The R-2R ratio rests on matching identical strips: the ladder units stand in one closed P+ substrate ring
# (docs/architecture.md), which flow/guard.py checks around every ladder_unit of the layout.
guard ladder_unit

# A metal1 bar 0.10 um (met1.2 asks 0.14 um) above the widest metal1 shape of seg_pair.
fault drc_spacing {dir} {
    set rects [faults::mag_rects [file join $dir mag seg_pair.mag] metal1]
    if {![llength $rects]} {error "seg_pair has no metal1 of its own"}
    lassign [faults::longest $rects 0] x0 y0 x1 y1
    faults::magic_edit $dir seg_pair "[faults::box $x0 [expr {$y1 + 20}] $x1 [expr {$y1 + 80}]]\npaint metal1"
    dict create cell seg_pair gates {drc_magic drc_klayout}
}

# The pins vc and vr0 of lvga_n2 (neighbours on the east edge) joined by their own layer: Vc tied to VR0.
fault lvs_short {dir} { faults::pin_short $dir lvga_n2 vc vr0 }

# The pin wire of fb in lvga_n2 cut 0.5 um inside its pin, across the wire on the pin's own layer: the pin is left
# floating.
fault lvs_open {dir} { faults::pin_open $dir lvga_n2 fb }

# The tap transistor XM2 of seg_pair regenerated with W 10 % short, placed so that its gate contacts stay where
# they were (the generator centres the device, so a new W moves them): the wiring still fits, only the size is off.
fault lvs_size {dir} {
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

# The ladder's substrate ring in lvga_n2 cut across its west side (tap and tap contacts, 0.4 um).
fault guard_open {dir} {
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

# A wrong ladder ratio, in the netlist: XU0 on its own copy of ladder_unit whose series strip XRs is 30 % long
# (L x 1.3); XU1 (the terminator) keeps the good cell, so only the t0/t1 ratio moves (t1 = vin/2.3 instead of
# vin/2, about +1.2 dB of step). Spec row lvga_step must catch it.
variable tap_ratio_scale 1.3
fault tap_ratio {dir} {
    variable tap_ratio_scale
    faults::netlist_variant [file join $dir netlist lvga_n2.spice] lvga_n2 XU0 ladder_unit ladder_unit_tap_ratio \
        [list [list XRs "faults::scale_param \$words L $tap_ratio_scale"]]
    dict create cell lvga_n2 gates spec:lvga_step
}
