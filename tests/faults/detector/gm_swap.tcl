# Deliberate test bug: the loop transconductor's inputs swapped in the detector's netlist.
# XPA's gate takes gb (the Vref side: vref through XSB1 while enabled) and XPB2's takes ga (the vsq side, through
# XSA1): the loop runs the wrong way, Vc goes to a rail and the detector never settles.
fault gm_swap {dir} {
    faults::netlist_edit [file join $dir netlist detector.spice] loop {{XPA {lreplace $words 2 2 gb}} {XPB2 {lreplace $words 2 2 ga}}}
    dict create cell detector gates {spec:settle_en}
}
