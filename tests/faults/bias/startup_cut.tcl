# Deliberate test bug: the bias's start-up path cut (the start-up nfet XMS1's drain moved off the core's pfet gates).
# XMS1 pulls the core's pfet gates (pg) low while the core carries no current; on a net of its own it pulls nothing,
# and from zero the core stays at zero current: the start-up with the supply ramping from 0 V (bias_start_ramp) must
# fail. bias_start, the start-up from enable, misses its limit on the untouched bias at tt (a known miss of
# spec/misses.tsv), so it cannot tell this fault from the circuit.
fault startup_cut {dir} {
    faults::netlist_edit [file join $dir netlist bias.spice] bias {{XMS1 {lreplace $words 1 1 startup_cut_open}}}
    dict create cell bias gates spec:bias_start_ramp
}
