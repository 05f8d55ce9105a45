# Deliberate test bug: the weight of the Vref trim's LSB doubled (its "1" switches moved one tap up the tree).
# The LSB's "1" switches XS0_<i>b take tap 2i+2 instead of 2i+1, so t0 moves Vref by two steps where it should move
# it by one (the last pair, XS0_7b, keeps its tap d15: there is no tap 16). Odd codes then equal the even code above
# them: bias_trim_mono and bias_trim_step must fail.
fault trim_weight {dir} {
    set edits {}
    for {set i 0} {$i < 7} {incr i} {
        lappend edits [list XS0_${i}b [list lreplace \$words 3 3 d[expr {2 * $i + 2}]]]
    }
    faults::netlist_edit [file join $dir netlist bias.spice] bias $edits
    dict create cell bias gates {spec:bias_trim_mono spec:bias_trim_step}
}
