# signoff.tcl of trim: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands are
# described there). Each fault is planted by flow/faults.tcl in a copy of the built views under $dir and returns
# what must catch it: {cell C gates {G ...} ?match RE?}.

# The flop that drives trim[3] (the DAC's MSB) with its clock pin tied low, in the synthesized netlist the
# gate-level bench simulates: the bit keeps its reset value 1, so every code below 8 reads back wrong.
fault clk_tied {dir} {
    set path [file join $dir digital trim trim.syn.v]
    set text [signoff::read_file $path]
    set out [clock_tie $text {trim[3]}]
    files::write $path "// fault clk_tied: the clock of the flop driving trim\[3\] tied low\n$out"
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
