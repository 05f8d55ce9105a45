# Deliberate test bug: the PTAT feed XMPX's drain moved from the summing node vm onto the core's node vx0.
# The feed's current then flows through R3 into MN1 and through R_a instead of into vm: vx0 rises, vm loses the PTAT
# term. The single-device model of V_x (tb_bias_vx) is solved on the drawn topology, so the circuit and the model
# part: at tt on the schematic the model reads V_x 22 % above the circuit's and vx0 15 % below, against the +-0.3 %
# of bias_vx_model_xcheck.
fault vx_feed_miswired {dir} {
    faults::netlist_edit [file join $dir netlist bias.spice] bias {
        {XMPX {if {[lindex $words 1] ne "vm"} {error "XMPX does not drive vm"}; lreplace $words 1 1 vx0}}
    }
    dict create cell bias gates spec:bias_vx_model_xcheck
}
