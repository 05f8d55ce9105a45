# tb_trim_leak: figures of the deck tb_trim_leak.spice (flow/bench.tcl runs it; tokens writes its isolated cells,
# post derives the figures). Leakage is read at tt only: the kit's Liberty, the second reading, is the tt Liberty of
# spec/timing.tsv (flow/liberty.tcl reads it).
#   idd_off_na        ngspice: supply current of the register at rest after reset, nA
#   leak_cells_ratio  idd_off_na over the same cells each simulated alone in the state the kit Liberty's logic
#                     gives them after reset (idd_cells_na): the whole and the sum of its parts
#   lib_na            the kit Liberty's leakage of the same instances in that state (the `when` that holds), over
#                     vdd; lib_avg_na: the Liberty's per-cell averages summed; ngspice_over_lib: idd_off_na / lib_na
namespace eval tb_trim_leak {
    variable extras {idd_cells_na idd_reset_na lib_na lib_avg_na}
    # the deck's static inputs, and the reset input it sweeps from asserted (first phase) to released
    variable phases {{clk 0 ld 0 sdi 0 rst_n 0} {clk 0 ld 0 sdi 0 rst_n 1}}
    variable reset_net rst_n
    variable lib_figures {}
}

source [file join $::spec::top flow digital.tcl]

# The isolated cells (token isolated) and the Liberty figures, from the Verilog netlist of the bench's view.
proc tb_trim_leak::tokens {ref tokens} {
    variable phases
    variable reset_net
    variable lib_figures
    set ctx $::bench::context
    if {[dict get $ctx corner] ne "tt"} { error "tb_trim_leak: the Liberty reading exists at tt only" }
    set block [dict get $ctx block]
    set verilog [file join $::spec::top [cells::view_netlist [dict get $ctx view] $block verilog]]
    set netlist [digital::read_netlist $verilog]
    set libfile [timing::liberty_file [timing::value liberty tt]]
    set cells [liberty::cells $libfile [lmap i [dict get $netlist insts] {lindex $i 1}]]
    set nets [liberty::settle $netlist $cells $phases]
    lassign [liberty::state_leakage $netlist $cells $nets] state avg unmatched
    if {[llength $unmatched]} { error "tb_trim_leak: no Liberty state for [join $unmatched {, }]" }
    set to_amps [expr {[liberty::power_unit $libfile] / [dict get $tokens vdd]}]
    set lib_figures [dict create lib_na [expr {$state * $to_amps * 1e9}] lib_avg_na [expr {$avg * $to_amps * 1e9}]]

    set supply {VPWR vddc VPB vddc VGND 0 VNB 0}
    set pins [digital::cell_pins]
    set lines {}
    foreach inst [dict get $netlist insts] {
        lassign $inst name cell conns
        set nodes {}
        set c [expr {[dict exists $cells $cell] ? [dict get $cells $cell] : {}}]
        set ff [expr {[dict size $c] ? [dict get $c ff] : {}}]
        foreach p [dict get $pins $cell] {
            if {[dict exists $supply $p]} { lappend nodes [dict get $supply $p]; continue }
            if {![dict size $c] || ![dict exists $c pins $p]} { error "tb_trim_leak: $name ($cell): pin $p unknown" }
            set dir [dict get $c pins $p dir]
            if {$dir eq "output"} { lappend nodes c_${name}_$p; continue }
            # a flop's active-low clear or preset follows the swept reset, so the flop alone takes its state
            set resets [concat [expr {[dict exists $ff clear] ? [dict get $ff clear] : ""}] \
                            [expr {[dict exists $ff preset] ? [dict get $ff preset] : ""}]]
            if {"!$p" in $resets} { lappend nodes $reset_net; continue }
            set net [dict get $conns $p]
            if {![dict exists $nets $net]} { error "tb_trim_leak: $name.$p on $net has no level at rest" }
            lappend nodes [expr {[dict get $nets $net] ? "hic" : "0"}]
        }
        lappend lines "Xc$name [join $nodes] $cell"
    }
    return [dict create isolated [join $lines \n]]
}

proc tb_trim_leak::post {lines ref} {
    variable lib_figures
    set r [bench::raw_dict $lines]
    set f $lib_figures
    catch { dict set f idd_off_na [expr {[dict get $r idd] * 1e9}] }
    catch { dict set f idd_cells_na [expr {[dict get $r idd_cells] * 1e9}] }
    catch { dict set f idd_reset_na [expr {[dict get $r idd_reset] * 1e9}] }
    catch { dict set f leak_cells_ratio [expr {[dict get $r idd] / [dict get $r idd_cells]}] }
    catch { dict set f ngspice_over_lib [expr {[dict get $f idd_off_na] / [dict get $f lib_na]}] }
    return $f
}
