# tb_trim_cq: clock-to-Q of the trim register's flop by ngspice on the kit's transistor netlist, against the kit
# Liberty at the same point (flow/liberty.tcl), at each spec corner's Liberty (spec/timing.tsv).
# The DUT is the kit cell cq_cell, not the block: the register is made of these cells, and the Liberty that STA
# times the register with describes exactly this netlist. The run uses the Liberty's temperature and supply (its
# conditions proc), so the header of the result names them and the Liberty.
uplevel #0 [list source [file join [file dirname [info script]] .. .. flow liberty.tcl]]

namespace eval tb_trim_cq {
    variable kit_cell [timing::value cq_cell]
    variable extras {cq_rise_ns cq_fall_ns lib_cq_rise_ns lib_cq_fall_ns}
}

proc tb_trim_cq::conditions {view corner} { return [timing::liberty_conditions $corner] }

# The Liberty's own measuring rules: slew thresholds (and derate) give the ramp, input and output thresholds the
# levels the delays are taken at.
proc tb_trim_cq::tokens {ref tokens} {
    set lib [timing::liberty_file [dict get $tokens liberty]]
    set vdd [dict get $tokens vdd]
    set span [expr {([liberty::attr $lib slew_upper_threshold_pct_rise] - [liberty::attr $lib slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp [expr {[timing::ns cq_slew] * [liberty::attr $lib slew_derate_from_library] / $span}]
    return [dict create cq_ramp [format %.6g $ramp] cq_load [timing::value cq_load] \
        v_in_rise [format %.6g [expr {$vdd * [liberty::attr $lib input_threshold_pct_rise] / 100.0}]] \
        v_out_rise [format %.6g [expr {$vdd * [liberty::attr $lib output_threshold_pct_rise] / 100.0}]] \
        v_out_fall [format %.6g [expr {$vdd * [liberty::attr $lib output_threshold_pct_fall] / 100.0}]]]
}

# The Liberty's clock-to-Q (rising clock edge arc) at the table point: dict rise fall in ns.
proc tb_trim_cq::liberty_cq {libname} {
    set lib [timing::liberty_file $libname]
    set arc [lindex [liberty::clock_arc $lib [timing::value cq_cell]] 2]
    set out [dict create]
    foreach e {rise fall} {
        dict set out $e [liberty::lookup [dict get $arc cell_$e] [timing::ns cq_slew] [timing::value cq_load]]
    }
    return $out
}

# The Liberty it compares with is the one the deck names (the one its run was made for).
proc tb_trim_cq::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    if {[catch {liberty_cq [dict get $r liberty]} lib]} { return $f }
    dict set f lib_cq_rise_ns [dict get $lib rise]
    dict set f lib_cq_fall_ns [dict get $lib fall]
    catch { dict set f cq_rise_ns [expr {[dict get $r cq_rise] * 1e9}] }
    catch { dict set f cq_fall_ns [expr {[dict get $r cq_fall] * 1e9}] }
    catch { dict set f cq_rise_diff_pct [expr {100.0 * ([dict get $f cq_rise_ns] - [dict get $lib rise]) / [dict get $lib rise]}] }
    catch { dict set f cq_fall_diff_pct [expr {100.0 * ([dict get $f cq_fall_ns] - [dict get $lib fall]) / [dict get $lib fall]}] }
    # which edge is the slower must agree: a rise read for a fall flips it even where the bounds above are wide
    catch {
        set sim [expr {[dict get $f cq_rise_ns] > [dict get $f cq_fall_ns]}]
        set tab [expr {[dict get $lib rise] > [dict get $lib fall]}]
        dict set f cq_order_mismatch [expr {$sim != $tab}]
    }
    return $f
}
