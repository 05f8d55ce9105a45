# tb_lvga_n2_ac: figures of the deck tb_lvga_n2_ac.spice from its RESULT lines (flow/bench.tcl runs the deck and
# calls post).
namespace eval tb_lvga_n2_ac {
    # written besides the measure names of its spec rows (the datasheet shows them)
    variable extras {gain_hi_db gain_lo_db bw_hi_mhz bw_lo_mhz idd_hi_ua idd_lo_ua vout_dc vout_dc_lo}
}

# A missing raw value makes `expr` fail and the figure stays unset (-> nan).
proc tb_lvga_n2_ac::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    catch { dict set f gain_hi_db [dict get $r gain_hi] }
    catch { dict set f gain_lo_db [dict get $r gain_lo] }
    catch { dict set f step_db [expr {[dict get $r gain_hi] - [dict get $r gain_lo]}] }
    catch { dict set f bw_hi_mhz [expr {[dict get $r bw_hi] / 1e6}] }
    catch { dict set f bw_lo_mhz [expr {[dict get $r bw_lo] / 1e6}] }
    catch { dict set f bw_mhz [expr {min([dict get $r bw_hi], [dict get $r bw_lo]) / 1e6}] }
    catch { dict set f idd_hi_ua [expr {[dict get $r idd_hi] * 1e6}] }
    catch { dict set f idd_lo_ua [expr {[dict get $r idd_lo] * 1e6}] }
    # the larger of the two states: the current budget is what the limit guards
    catch { dict set f idd_ua [expr {max([dict get $r idd_hi], [dict get $r idd_lo]) * 1e6}] }
    catch { dict set f vout_dc [dict get $r vout_hi] }
    catch { dict set f vout_dc_lo [dict get $r vout_lo] }
    return $f
}
