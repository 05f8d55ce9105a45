# Gate tests of the sign-off judges on small cases just past and just inside each limit (tests/cases/gate_*):
#   DRC   gate_drc_met1_gap0p13.mag (met1 gap 0.13 um, rule met1.2 0.14 um) must FAIL on Magic and on KLayout;
#         gate_drc_met1_gap0p14.mag (gap 0.14 um) must PASS on both.
#   LVS   gate_lvs_cell.mag (nfet W=2 L=0.5 + res_high_po_0p69 L=10, device cells gate_lvs_nfet/gate_lvs_res)
#         against gate_lvs_ref_*.spice: clean and W +0.95 % PASS; W +1.05 % (kit tolerance 1 %) and a moved
#         resistor terminal FAIL.
#   guard gate_guard_closed.mag (tap ring around two gate_guard_unit) must PASS; gate_guard_gap.mag (the same ring
#         with a 5 nm cut) must FAIL.
# GDS for KLayout and the guard are written by Magic from the .mag cases (the .gitignore hides *.gds). The judges'
# own verdict lines go to their reports only (build/test/signoff/): an expected FAIL is not a design FAIL.
#   tclsh tests/test_gates_signoff.tcl
# prints PASS|FAIL <name> per case and `VERDICT gates_signoff all PASS|FAIL`, exits 1 on any FAIL.
set here [file dirname [info script]]
foreach f {drc_magic drc_klayout lvs} {source [file join $here .. flow $f.tcl]}
set signoff::quiet 1

set cases [file normalize [file join $here cases]]
set work [signoff::path build test signoff]
set failures 0
set total 0

# A check that broke (tool error, no report) is neither the PASS nor the FAIL a case expects.
proc outcome {ok broken} {
    expr {$broken ? "ERROR" : ($ok ? "PASS" : "FAIL")}
}

proc expect {name want got detail} {
    incr ::total
    set ok [expr {$want eq $got}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name (want $want, got $got: $detail)"
    if {!$ok} {incr ::failures}
}

set layouts {gate_drc_met1_gap0p13 gate_drc_met1_gap0p14 gate_guard_closed gate_guard_gap}
file mkdir $work
set body ""
foreach c $layouts {append body "load [file join $cases $c.mag]\ngds write [file join $work $c.gds]\n"}
signoff::magic_run $work gds $body

foreach {c want} {gate_drc_met1_gap0p13 FAIL gate_drc_met1_gap0p14 PASS} {
    lassign [drc_magic::run $c $cases [file join $work drc_magic_$c.txt]] ok count
    expect drc_magic_$c $want [outcome $ok [expr {$count < 0}]] count=$count
    lassign [drc_klayout::run $c [file join $work $c.gds] [file join $work drc_klayout_$c.txt]] ok count
    expect drc_klayout_$c $want [outcome $ok [expr {$count < 0}]] count=$count
}

foreach {ref want} {clean PASS w_inside PASS w_past FAIL net FAIL} {
    lassign [lvs::run gate_lvs_cell $cases [file join $cases gate_lvs_ref_$ref.spice] [file join $work ext] \
                 [file join $work lvs_$ref.txt]] ok reason
    expect lvs_$ref $want [outcome $ok [string match error:* $reason]] $reason
}

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
foreach {c want} {gate_guard_closed PASS gate_guard_gap FAIL} {
    set rc [catch {exec $python [file join $here .. flow guard.py] [file join $work $c.gds] $c gate_guard_unit \
                       [file join $work guard_$c.txt]} out]
    set line [regexp -inline {VERDICT guard \S+ (PASS|FAIL) ([^\n]*)} $out]
    set broken [expr {$line eq "" || [string match error:* [lindex $line 2]] || ([lindex $line 1] eq "PASS") == $rc}]
    expect guard_$c $want [outcome [expr {!$rc}] $broken] [lindex $line 2]
}

puts "VERDICT gates_signoff all [expr {$failures ? "FAIL" : "PASS"}] [expr {$total - $failures}]/$total cases"
exit [expr {$failures > 0}]
