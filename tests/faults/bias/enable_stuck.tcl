# Deliberate test bug: the bias's enable stuck on (every gate on en tied to vdd inside the block).
# The gates on en are the enable inverter's (XI1p, XI1n) and the pull-ups XME1, XME3, XME5; tied to vdd, the block
# never reaches its disabled state: bias_idd_off must fail.
fault enable_stuck {dir} {
    set edits {}
    foreach inst {XI1p XI1n XME1 XME3 XME5} {
        lappend edits [list $inst {lreplace $words 2 2 vdd}]
    }
    faults::netlist_edit [file join $dir netlist bias.spice] bias $edits
    dict create cell bias gates {spec:bias_idd_off}
}
