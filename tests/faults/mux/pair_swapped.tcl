# Deliberate test bug: the buffer's pfet input pair swapped (XMPA's gate on aout, XMPB2's on bi).
# Below about 0.7 V the pfet pair alone sets o1: with its inputs swapped the feedback through it is positive, so
# aout runs to a rail where the pfet pair works alone (the nfet pair, still right, takes over only near the top of
# the range): the offset reads 996 mV (tt, schematic). mux_offset sees it.
fault pair_swapped {dir} {
    faults::netlist_edit [file join $dir netlist mux.spice] mux {
        {XMPA {if {[lrange $words 1 3] ne {o1 bi tl}} {error "XMPA is not the pair's bi side"}; lreplace $words 2 2 aout}}
        {XMPB2 {if {[lrange $words 1 3] ne {nd aout tl}} {error "XMPB2 is not the pair's feedback side"}; lreplace $words 2 2 bi}}
    }
    dict create cell mux gates spec:mux_offset
}
