# Gate tests of the sign-off judges on small cases just past and just inside each limit (tests/cases/gate_*):
#   DRC   BEOL: gate_drc_met1_gap0p13.mag (met1 gap 0.13 um, rule met1.2 0.14 um) must FAIL on Magic and on
#         KLayout, gate_drc_met1_gap0p14.mag (gap 0.14 um) must PASS on both.
#         FEOL (caught only with the KLayout deck's feol switch on): gate_drc_poly_gap0p205.mag (poly gap 0.205 um,
#         rule poly.2 0.21 um) and gate_drc_diff_gap0p265.mag (ndiff gap 0.265 um, rule diff/tap.3 0.27 um, with a
#         contacted tap for LU.2) must FAIL on both; their twins gate_drc_poly_gap0p21 and gate_drc_diff_gap0p27
#         must PASS on both. A FAIL counts only when the report names the case's rule and no other.
#         One layer failing among passing ones: gate_drc_multi_clean.mag holds a met1 pair (gap 0.14 um), a met2
#         pair (0.14 um, rule met2.2 0.14 um), a poly pair (0.21 um) and an ndiff pair with its tap (0.27 um), each
#         at its limit: PASS on both decks; gate_drc_multi_met1, _met2, _poly and _diff are the same cell with that
#         one pair a grid step (5 nm) closer, every other pair kept at its limit: each must FAIL on both decks with
#         its own rule named and no other (about 17 s for the five cells on both decks).
#   LVS   gate_lvs_cell.mag (nfet W=2 L=0.5 + res_high_po_0p69 L=10, device cells gate_lvs_nfet/gate_lvs_res)
#         against gate_lvs_ref_*.spice: clean, and each size 0.95 % off (nfet W under and over, nfet L under and
#         over, resistor L under and over) PASS; the same sizes 1.05 % off (kit tolerance 1 %) FAIL on properties,
#         and a moved resistor terminal FAILs on nets.
#   guard gate_guard_closed.mag (tap ring around two gate_guard_unit) must PASS; the same ring cut by one grid step
#         (5 nm) must FAIL: gate_guard_gap (west side, mid-span), gate_guard_cut_n, _s, _e (mid-span) and
#         gate_guard_cut_w (west side at the south-west corner), each with the other three sides closed. Their twins
#         just inside, gate_guard_thin_gap, _n, _s, _e, _w: the same cut across all of the bar but one grid step of
#         its outer edge (a 5 nm x 5 nm bridge left), so the loop is still closed: each must PASS (the check judges
#         closure; the bridge's width is DRC's to judge).
#   PEX   gate_lvs_cell.mag against gate_lvs_ref_clean.spice must PASS; against gate_pex_ref_pins.spice (one pin
#         more) and gate_pex_ref_fingers.spice (nf=2, the layout has one finger) must FAIL; gate_pex_bare.mag (two
#         metal1 pads, no device, so no parasitic R) against gate_pex_ref_bare.spice must FAIL on parasitics.
#         With lumped nets (a block's pex_lumped): gate_lvs_cell with vss lumped must PASS with vss's resistors gone
#         from the reduced netlist only; a lumped net the cell does not have must FAIL.
#   Baselines of make faults read from make's own reports: an up-to-date LVS report gives its PASS; no report or an
#         unknown gate kind give none.
# GDS for KLayout and the guard are written by Magic from the .mag cases (the .gitignore hides *.gds). The judges'
# own verdict lines go to their reports only (build/test/signoff/): an expected FAIL is not a design FAIL.
#   tclsh tests/test_gates_signoff.tcl
# prints PASS|FAIL <name> per case and `VERDICT gates_signoff all PASS|FAIL`, exits 1 on any FAIL. A check that
# broke (tool error) or failed for another reason than the case's is a FAIL of this test too.
set here [file dirname [info script]]
foreach f {drc_magic drc_klayout lvs pex} {source [file join $here .. flow $f.tcl]}
set signoff::quiet 1

set cases [file normalize [file join $here cases]]
set work [signoff::path build test signoff]
set failures 0
set total 0

# A check that broke (tool error, no report) is neither the PASS nor the FAIL a case expects; a FAIL for another
# reason than the case's (why = 0) is not the FAIL it expects either.
proc outcome {ok broken {why 1}} {
    expr {$broken ? "ERROR" : ($ok ? "PASS" : ($why ? "FAIL" : "FAIL-other-reason"))}
}

proc expect {name want got detail} {
    incr ::total
    set ok [expr {$want eq $got}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name (want $want, got $got: $detail)"
    if {!$ok} {incr ::failures}
}

# The rule lines of a DRC report ("N why" under the VERDICT line); true when there is one and each names `rule`
# (Magic ends its why with "(rule)", KLayout's line is "N rule").
proc drc_rules {report} {
    lrange [split [string trim [signoff::read_file $report]] \n] 1 end
}
proc only_rule {lines rule} {
    if {![llength $lines]} {return 0}
    foreach l $lines {
        if {![string match "*($rule)" $l] && [lindex $l 1] ne $rule} {return 0}
    }
    return 1
}

# DRC cases: layout, want, the rule a FAIL must name in the Magic report, and in the KLayout report.
set drc_cases {
    gate_drc_met1_gap0p13   FAIL met1.2     m1.2
    gate_drc_met1_gap0p14   PASS met1.2     m1.2
    gate_drc_poly_gap0p205  FAIL poly.2     poly.2
    gate_drc_poly_gap0p21   PASS poly.2     poly.2
    gate_drc_diff_gap0p265  FAIL diff/tap.3 difftap.3
    gate_drc_diff_gap0p27   PASS diff/tap.3 difftap.3
    gate_drc_multi_clean    PASS -          -
    gate_drc_multi_met1     FAIL met1.2     m1.2
    gate_drc_multi_met2     FAIL met2.2     m2.2
    gate_drc_multi_poly     FAIL poly.2     poly.2
    gate_drc_multi_diff     FAIL diff/tap.3 difftap.3
}
set guard_cases {
    gate_guard_closed PASS gate_guard_gap FAIL
    gate_guard_cut_n FAIL gate_guard_cut_s FAIL gate_guard_cut_e FAIL gate_guard_cut_w FAIL
    gate_guard_thin_gap PASS
    gate_guard_thin_n PASS gate_guard_thin_s PASS gate_guard_thin_e PASS gate_guard_thin_w PASS
}

set layouts [concat [lmap {c - - -} $drc_cases {set c}] [lmap {c -} $guard_cases {set c}]]
file mkdir $work
set body ""
foreach c $layouts {
    file delete [file join $work $c.gds]
    append body "load [file join $cases $c.mag]\ngds write [file join $work $c.gds]\n"
}
signoff::magic_run $work gds $body

foreach {c want mrule krule} $drc_cases {
    set report [file join $work drc_magic_$c.txt]
    lassign [drc_magic::run $c $cases $report] ok count
    set broken [expr {$count < 0}]
    set lines [expr {$broken ? {} : [drc_rules $report]}]
    expect drc_magic_$c $want [outcome $ok $broken [only_rule $lines $mrule]] "count=$count [join $lines {; }]"
    set report [file join $work drc_klayout_$c.txt]
    lassign [drc_klayout::run $c [file join $work $c.gds] $report] ok count
    set broken [expr {$count < 0}]
    set lines [expr {$broken ? {} : [drc_rules $report]}]
    expect drc_klayout_$c $want [outcome $ok $broken [only_rule $lines $krule]] "count=$count [join $lines {; }]"
}

# LVS cases: reference, want, the pattern a FAIL's reason must match.
set size_fail {properties in gate_lvs_cell (*); property errors}
set lvs_cases [list \
    clean          PASS {} \
    w_inside       PASS {} \
    w_past         FAIL $size_fail \
    w_minus_inside PASS {} \
    w_minus_past   FAIL $size_fail \
    l_inside       PASS {} \
    l_past         FAIL $size_fail \
    l_minus_inside PASS {} \
    l_minus_past   FAIL $size_fail \
    r_inside       PASS {} \
    r_past         FAIL $size_fail \
    r_minus_inside PASS {} \
    r_minus_past   FAIL $size_fail \
    net            FAIL {no unique match; pins in gate_lvs_cell:*} \
]
foreach {ref want pattern} $lvs_cases {
    lassign [lvs::run gate_lvs_cell $cases [file join $cases gate_lvs_ref_$ref.spice] [file join $work ext] \
                 [file join $work lvs_$ref.txt]] ok reason
    expect lvs_$ref $want [outcome $ok [string match error:* $reason] [string match $pattern $reason]] $reason
}

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
foreach {c want} $guard_cases {
    set rc [catch {exec $python [file join $here .. flow guard.py] [file join $work $c.gds] $c gate_guard_unit \
                       [file join $work guard_$c.txt]} out]
    set line [regexp -inline {VERDICT guard \S+ (PASS|FAIL) ([^\n]*)} $out]
    set broken [expr {$line eq "" || [string match error:* [lindex $line 2]] || ([lindex $line 1] eq "PASS") == $rc}]
    set why [string match "no closed tap\\*psdm ring *" [lindex $line 2]]
    expect guard_$c $want [outcome [expr {!$rc}] $broken $why] [lindex $line 2]
}

# PEX cases: name, layout, reference, lumped nets (pex_lumped), want, the pattern a FAIL's detail must match. With
# lumped nets the reduced netlist must hold none of their resistors and the full one some: vss (the substrate mesh
# between the taps, 36 of the cell's 40 resistors) PASSes with 4 left; a lumped net the layout does not have
# (nosuch: its input garbled) FAILs, since the full extraction shows no resistance on it.
set pex_cases {
    clean   gate_lvs_cell gate_lvs_ref_clean    {}     PASS {}
    pins    gate_lvs_cell gate_pex_ref_pins     {}     FAIL {pins {*} vs {*}}
    fingers gate_lvs_cell gate_pex_ref_fingers  {}     FAIL {devices {*} vs fingers {*}}
    bare    gate_pex_bare gate_pex_ref_bare     {}     FAIL {parasitics R=0 C=*}
    lumped  gate_lvs_cell gate_lvs_ref_clean    vss    PASS {}
    lumped_nosuch gate_lvs_cell gate_lvs_ref_clean nosuch FAIL {full: no resistor on net nosuch}
}
foreach {name c ref lumped want pattern} $pex_cases {
    lassign [pex::run $c $cases [file join $cases $ref.spice] [file join $work pex_$name.spice] \
                 [file join $work pex_$name.txt] $lumped [file join $work pex_${name}_full.spice]] ok detail
    if {$name eq "lumped" && $ok && ![string match "reduced (no R on vss): devices=2 R=4 *; full: devices=2 R=40 *" $detail]} {
        set ok 0
        set detail "not the reduction expected (vss: 40 -> 4 resistors): $detail"
    }
    expect pex_$name $want [outcome $ok [string match error:* $detail] [string match $pattern $detail]] $detail
}

# The faults' baselines read from make's own products (faults::built_baseline): an up-to-date LVS report of a built
# cell gives its verdict; a cell without a report and a gate of no known kind give none (the untouched copy is then
# run).
source [file join $here .. flow faults.tcl]
set cell [lindex [cells::layout] end]
set got [faults::built_baseline lvs $cell]
expect baseline_built PASS [expr {[lindex $got 0] eq "PASS" && [string match "*make's own report*" [lindex $got 1]] ? "PASS" : "FAIL"}] "lvs $cell: $got"
foreach {name gate c} [list no_report lvs no_such_cell no_kind fake:x $cell] {
    set got [faults::built_baseline $gate $c]
    expect baseline_$name FAIL [expr {[llength $got] ? "PASS" : "FAIL"}] "$gate $c: {$got}"
}

puts "VERDICT gates_signoff all [expr {$failures ? "FAIL" : "PASS"}] [expr {$total - $failures}]/$total cases"
exit [expr {$failures > 0}]
