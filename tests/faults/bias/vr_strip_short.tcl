# Deliberate test bug: the VR string's strip directly above sx (XRV19, sx to u12) shorted.
# XRV19 gets both ends on sx and XRV20 takes sx for u12. The reference loop holds sx at V_x, so the string's current
# stays and top, 22.56 strips above vss (docs/bias.md), comes down to 21.56 (-4.4 %): vcm follows top (-40 mV at tt, schematic), and
# vmid (-16 mV) and Vref (-0.2 dB at code 8), taps of the divider from top, fall with it; VR0..VR6, below sx, do not
# move. At tt only bias_vcm (0.87 .. 0.93 V: 0.860 V) sees it; bias_vmid (0.344 V) and bias_trim_mid (-0.199 dB)
# stay just inside their limits. It was a surviving mutation first (spec/unbuilt.tsv, bias.vr_strip_short).
fault vr_strip_short {dir} {
    faults::netlist_edit [file join $dir netlist bias.spice] bias {
        {XRV19 {if {[lrange $words 1 2] ne {u12 sx}} {error "XRV19 is not the strip sx..u12"}; lreplace $words 1 1 sx}}
        {XRV20 {if {[lindex $words 2] ne "u12"} {error "XRV20 does not start at u12"}; lreplace $words 2 2 sx}}
    }
    dict create cell bias gates spec:bias_vcm
}
