# Deliberate test bug: the pfet diode XMPD's well moved from its source q to vdd.
# With its body 0.7 V above its source the diode's threshold rises by the body effect, and q with it; the model of
# tb_bias_vx takes the diode as drawn (source and well at q), so it reads q 10 % below the circuit's at tt on the
# schematic, against the +-0.3 % of bias_q_model_xcheck.
fault pd_well_vdd {dir} {
    faults::netlist_edit [file join $dir netlist bias.spice] bias {
        {XMPD {if {[lindex $words 4] ne "q"} {error "XMPD's body is not q"}; lreplace $words 4 4 vdd}}
    }
    dict create cell bias gates spec:bias_q_model_xcheck
}
