# Deliberate test bug: the clock of the trim register's flop that drives trim[3] tied low (synthesized netlist).
# The flop drives the Vref DAC's MSB; in the synthesized netlist the gate-level bench simulates, its CLK pin is tied
# to 1'b0: the bit keeps its reset value 1, so every code below 8 reads back wrong. trim_readback must fail.
fault clk_tied {dir} {
    set path [file join $dir digital trim trim.syn.v]
    files::write $path [clock_tie [signoff::read_file $path] {trim[3]}]
    dict create cell trim gates spec:trim_readback
}

# The netlist text with the CLK pin of the instance whose Q drives `net` tied to 1'b0.
proc clock_tie {text net} {
    set hits 0
    set out {}
    # instances are `cell name ( .pin(net), ... );`: split at the semicolons, edit the one with .Q(net)
    foreach stmt [split $text \;] {
        set q [string map {\\ "" " " ""} [lindex [regexp -inline {\.Q\s*\([^)]*\)} $stmt] 0]]
        if {$q eq ".Q($net)" && [regexp {\.CLK\s*\(} $stmt]} {
            set stmt [regsub {\.CLK\s*\([^)]*\)} $stmt {.CLK(1'b0)}]
            incr hits
        }
        lappend out $stmt
    }
    if {$hits != 1} { error "clk_tied: $hits flops drive $net, want one" }
    return [join $out \;]
}
