# Deliberate test bug: the vc switch's select inverted (XTN0's gate on s0b, XTP0's on s0).
# The switch from vc conducts whenever vc is not selected and is open when it is: at msel 0 bi is left to the
# buffer's input alone (no source drives it), at msel 1 and 2 vc is shorted through the two closed switches to the
# selected input, and at msel 3 vc fights the park switch: all four routes come out wrong (tt, schematic:
# route_errors 4). mux_route sees it.
fault select_inverted {dir} {
    faults::netlist_edit [file join $dir netlist mux.spice] mux {
        {XTN0 {if {[lrange $words 1 3] ne {bi s0 vc}} {error "XTN0 is not the vc switch's nfet"}; lreplace $words 2 2 s0b}}
        {XTP0 {if {[lrange $words 1 3] ne {bi s0b vc}} {error "XTP0 is not the vc switch's pfet"}; lreplace $words 2 2 s0}}
    }
    dict create cell mux gates spec:mux_route
}
