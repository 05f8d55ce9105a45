# tb_lvga_n2_tran: figures of the deck tb_lvga_n2_tran.spice from its RESULT lines (flow/bench.tcl runs the deck and
# calls post), checked against the tb_lvga_n2_ac result of the same view and corner.
namespace eval tb_lvga_n2_tran {
    variable extras {step_tran_db step_ac_db amp_hi_mv amp_lo_mv idd_tran_hi_ua idd_tran_lo_ua idd_op_ua f_bw_mhz
                     amp_bw_mv amp_ref_mv}
    # its tones and currents are compared with these figures of tb_lvga_n2_ac
    variable reads tb_lvga_n2_ac
    variable reads_figures {bw_mhz bw_lo_mhz bw_hi_mhz idd_ua idd_lo_ua idd_hi_ua}
}

# Deck tokens from the tb_lvga_n2_ac result: f_bw, its reported bandwidth in Hz, and vc_bw, the Vc of the state with
# the smaller bandwidth.
proc tb_lvga_n2_tran::tokens {ref tokens} {
    set worse [expr {[dict get $ref bw_lo_mhz] <= [dict get $ref bw_hi_mhz] ? "vc_lo" : "vc_hi"}]
    dict create f_bw [expr {[dict get $ref bw_mhz] * 1e6}] vc_bw [dict get $tokens $worse]
}

proc tb_lvga_n2_tran::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    catch { dict set f amp_hi_mv [expr {[dict get $r amp_hi] * 1e3}] }
    catch { dict set f amp_lo_mv [expr {[dict get $r amp_lo] * 1e3}] }
    catch {
        set tran [expr {20 * log10([dict get $r amp_hi] / [dict get $r amp_lo])}]
        dict set f step_tran_db $tran
    }
    catch {
        set ac [expr {[dict get $r gac_hi] - [dict get $r gac_lo]}]
        dict set f step_ac_db $ac
    }
    catch { dict set f step_diff_db [expr {$tran - $ac}] }
    catch { dict set f idd_op_ua [expr {[dict get $r idd_op] * 1e6}] }
    catch { dict set f idd_tran_lo_ua [expr {[dict get $r idd_tran_lo] * 1e6}] }
    catch { dict set f idd_tran_hi_ua [expr {[dict get $r idd_tran_hi] * 1e6}] }
    # Each Vc state against tb_lvga_n2_ac's op point of the same state (swapped states differ by 0.6-1.5 %), and
    # the reported current (the larger state's) against the larger average (min for max): the signed difference of
    # the largest size, in % of the op value.
    catch {
        set lo [dict get $f idd_tran_lo_ua]
        set hi [dict get $f idd_tran_hi_ua]
        set worst 0.0
        foreach tr [list $lo $hi [expr {max($lo, $hi)}]] \
                op [list [dict get $ref idd_lo_ua] [dict get $ref idd_hi_ua] [dict get $ref idd_ua]] {
            set d [expr {100.0 * ($tr - $op) / $op}]
            if {abs($d) > abs($worst)} { set worst $d }
        }
        dict set f idd_diff_pct $worst
    }
    catch { dict set f f_bw_mhz [dict get $ref bw_mhz] }
    catch { dict set f amp_bw_mv [expr {[dict get $r amp_bw] * 1e3}] }
    catch { dict set f amp_ref_mv [expr {[dict get $r amp_ref] * 1e3}] }
    # the tone at tb_lvga_n2_ac's -3 dB frequency over the tone at its 10 kHz reference, less the -3 dB it should be
    catch { dict set f bw_dev_db [expr {20 * log10([dict get $r amp_bw] / [dict get $r amp_ref]) + 3}] }
    return $f
}
