# signoff.tcl of bias: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands are
# described there). Each fault is planted by flow/faults.tcl in a copy of the built views under $dir and returns
# what must catch it: {cell C gates {G ...}}. The three below edit the copy's schematic netlist of bias, each
# device line by its instance name, and fail loudly when the line they expect is not there.

# The netlist faults edit device lines of bias in the copy's netlist (faults::netlist_edit: each {instance script},
# the script mapping the line's words to new ones).
proc edit_devices {dir edits} { faults::netlist_edit [file join $dir netlist bias.spice] bias $edits }

# Deliberate test bug: the start-up path cut. MS1 (the nfet that pulls the core's pfet gates low while the core has
# no current) has its drain on a net of its own. From zero the core then stays at zero current: the start-up with
# the supply ramping from 0 V (bias_start_ramp) must fail. (bias_start, the start-up from enable, misses its limit on
# the untouched bias at tt, a known miss of spec/misses.tsv, so it cannot tell this fault from the circuit.)
fault startup_cut {dir} {
    edit_devices $dir {{XMS1 {lreplace $words 1 1 startup_cut_open}}}
    dict create cell bias gates spec:bias_start_ramp
}

# Deliberate test bug: enable stuck on. Every gate on en (the enable inverter, the pull-ups ME1, ME3, ME5) tied to
# vdd inside the block, so the disabled state never comes: bias_idd_off must fail.
fault enable_stuck {dir} {
    set edits {}
    foreach inst {XI1p XI1n XME1 XME3 XME5} {
        lappend edits [list $inst {lreplace $words 2 2 vdd}]
    }
    edit_devices $dir $edits
    dict create cell bias gates {spec:bias_idd_off}
}

# Deliberate test bug: one trim bit's weight doubled. The LSB's "1" switches of the tree (XS0_<i>b) take tap 2i+2
# instead of 2i+1, so t0 moves Vref by two steps where it should move it by one (the last pair keeps its tap: there
# is no tap 16).
# Odd codes then equal the even code above them: bias_trim_mono and bias_trim_step must fail.
fault trim_weight {dir} {
    set edits {}
    for {set i 0} {$i < 7} {incr i} {
        lappend edits [list XS0_${i}b [list lreplace \$words 3 3 d[expr {2 * $i + 2}]]]
    }
    edit_devices $dir $edits
    dict create cell bias gates {spec:bias_trim_mono spec:bias_trim_step}
}

# Deliberate test bug: the VR string's strip directly above sx shorted, which lowers vcm, vmid and Vref.
# XRV19 (sx to u12) gets both ends on sx and XRV20 takes sx for u12. The reference loop holds sx at V_x, so the
# string's current stays and top, 22.5 strips above vss, comes down to 21.5 (-4.4 %): vcm follows top (-40 mV at
# tt, schematic), and vmid (-16 mV) and Vref (-0.2 dB at code 8), taps of the divider from top, fall with it;
# VR0..VR6, below sx, do not move. At tt only bias_vcm (0.87 .. 0.93 V: 0.860 V) sees it; bias_vmid (0.344 V) and
# bias_trim_mid (-0.199 dB) stay just inside their limits.
fault vr_strip_short {dir} {
    edit_devices $dir {
        {XRV19 {if {[lrange $words 1 2] ne {u12 sx}} {error "XRV19 is not the strip sx..u12"}; lreplace $words 1 1 sx}}
        {XRV20 {if {[lindex $words 2] ne "u12"} {error "XRV20 does not start at u12"}; lreplace $words 2 2 sx}}
    }
    dict create cell bias gates spec:bias_vcm
}

# The VR string's strips (res_high_po_0p69, the cell the generator makes for XRV0..21) set the spacing by their
# ratio: they stand in one closed P+ substrate ring, which flow/guard.py checks around every one of them. The name
# is the kit generator's cell for that strip's parameters: a new strip length renames it (and fails here until
# this line follows).
guard bias_r0p69_bb398b
