# Gate tests of the digital blocks' checks on cases just past and just inside each limit:
#   cells   tests/cases/digital_cells_kit.v (kit cells only) must PASS the cell check of flow/digital.tcl,
#           digital_cells_foreign.v (one generic gate among them) must FAIL it.
#   pnr     the place-and-route check on digital_pnr_figures.txt with an empty router report PASS; with
#           digital_route_drc_one.rpt (one violation) FAIL; digital_pnr_illegal.txt (placement not legal) FAIL.
#   DRC     every digital block's layout (build/mag) flat in Magic PASS; the same with each tap cell swapped for a
#           fill cell of its width (wells unbroken, no tap) must FAIL on the latch-up and well-tap rules (LU.2,
#           LU.3, nwell.4) and on no other: the tap cells are what keeps it clean. Then each tap cell alone swapped
#           so (every other tap kept): at least one such single removal must FAIL on those rules alone (a removal
#           whose neighbouring taps still reach every diffusion within the latch-up distance passes: the twins);
#           a removal failing on any other rule is a FAIL of this test. The taps are tried in the layout's order
#           until one removal has failed and one has passed (trim: 2 of 14, about 2 s).
#   LVS     every digital block's extraction (build/ext) against its routed netlist PASS; against the same netlist
#           with one logic instance's cell swapped for the next drive strength (same pins, other transistors) FAIL.
#   benches trim's gate-level bench tb_trim_load on its synthesized netlist PASS on every row it feeds; on copies
#           with one wrong bit (trim[0]'s flop loading trim[1]'s bit) FAIL trim_readback and both of its
#           cross-checks; with the reset value of trim[3] wrong FAIL trim_reset; its figures from the bench's lines
#           with the last load left out (15 codes) FAIL trim_readback and trim_sdo_xcheck. tb_trim_leak's figures
#           with the whole circuit's current doubled FAIL trim_leak_xcheck.
# Cases made from the build (copies with one thing planted) go to build/test/digital/.
#   tclsh tests/test_gates_digital.tcl          (after make layout lvs)
# prints PASS|FAIL <name> per case and `VERDICT gates_digital all PASS|FAIL`, exits 1 on any FAIL. A check that
# broke (tool error) or failed for another reason than the case's is a FAIL of this test too.
set here [file dirname [info script]]
foreach f {digital drc_magic lvs bench verdict} {source [file join $here .. flow $f.tcl]}
set signoff::quiet 1

set cases [file normalize [file join $here cases]]
set work [signoff::path build test digital]
file delete -force $work
file mkdir $work
set failures 0
set total 0

proc expect {name want got detail} {
    incr ::total
    set ok [expr {$want eq $got}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name (want $want, got $got: $detail)"
    if {!$ok} {incr ::failures}
}

proc outcome {ok broken {why 1}} {
    expr {$broken ? "ERROR" : ($ok ? "PASS" : ($why ? "FAIL" : "FAIL-other-reason"))}
}

proc first_line {file} { lindex [split [signoff::read_file $file] \n] 0 }

# --- cells and pnr checks ---------------------------------------------------------------------------------------
foreach {c want} {digital_cells_kit PASS digital_cells_foreign FAIL} {
    set report [file join $work $c.txt]
    set ok [digital::check_cells [file join $cases $c.v] gate_cells $report]
    set line [first_line $report]
    expect cells_$c $want [outcome $ok [string match *error:* $line] [string match "*not of the kit*" $line]] $line
}
foreach {name figures drc want pattern} {
    clean   digital_pnr_figures.txt digital_route_drc_clean.rpt PASS *
    one_drc digital_pnr_figures.txt digital_route_drc_one.rpt   FAIL *route_violations=1*
    illegal digital_pnr_illegal.txt digital_route_drc_clean.rpt FAIL *placement=illegal*
} {
    set report [file join $work pnr_$name.txt]
    set ok [digital::check_pnr gate [file join $cases $figures] [file join $cases $drc] $report]
    set line [first_line $report]
    expect pnr_$name $want [outcome $ok [string match *error:* $line] [string match $pattern $line]] $line
}

# --- layout: flat DRC with and without the tap cells -----------------------------------------------------------
# a fill cell as wide as the tap cell: the same site, so it stands where the tap stood
set fill_for_tap sky130_fd_sc_hd__fill_1
foreach block [cells::digital] {
    set mag [signoff::path build mag $block.mag]
    if {![file exists $mag]} { expect drc_$block PASS ERROR "no build/mag/$block.mag (make layout)"; continue }
    set report [file join $work drc_magic_$block.txt]
    lassign [drc_magic::run $block [file dirname $mag] $report 1] ok count
    expect drc_flat_$block PASS [outcome $ok [expr {$count < 0}]] "count=$count"
    set dir [file join $work notap]
    file mkdir $dir
    set text [signoff::read_file $mag]
    set cut [regsub -all -line "^use $digital::tap_cell " $text "use $fill_for_tap "]
    set taps [regexp -all -line "^use $digital::tap_cell " $text]
    files::write [file join $dir $block.mag] $cut
    set report [file join $work drc_magic_${block}_notap.txt]
    lassign [drc_magic::run $block $dir $report 1] ok count
    set rules [lrange [split [string trim [signoff::read_file $report]] \n] 1 end]
    set why [expr {$taps > 0 && [llength $rules] && [llength [lsearch -all -regexp $rules {\((LU\.[23]|nwell\.4)\)$}]] == [llength $rules]}]
    expect drc_flat_${block}_notap FAIL [outcome $ok [expr {$count < 0}] $why] "$taps taps removed, count=$count [join $rules {; }]"
    # One tap cell at a time swapped for a fill cell, every other tap kept: a removal that leaves a diffusion farther
    # than the latch-up distance from every tap of its kind must fail on LU.2, LU.3 or nwell.4 alone; one whose
    # neighbouring taps still reach every diffusion passes with count 0. At least one single removal must fail (the
    # check counts distances, not whether taps exist at all). The taps are tried in the layout's order until one
    # removal has failed and one has passed (about 1 s of Magic each), or all have been tried.
    set names [lmap {- n} [regexp -all -inline -line "^use $digital::tap_cell\\s+(\\S+)" $text] {set n}]
    set failed {}
    set clean {}
    foreach name $names {
        if {[llength $failed] && [llength $clean]} break
        set dir [file join $work onetap $name]
        file mkdir $dir
        set one [regsub -line "^use [set digital::tap_cell](\\s+$name)(\\s|\$)" $text "use $fill_for_tap\\1\\2"]
        if {[regexp -all -line "^use $digital::tap_cell " $one] != [llength $names] - 1} {
            expect drc_flat_${block}_onetap_$name FAIL ERROR "the swap did not take exactly one tap"
            continue
        }
        files::write [file join $dir $block.mag] $one
        set report [file join $dir drc_magic.txt]
        lassign [drc_magic::run $block $dir $report 1] ok count
        if {$count < 0} { expect drc_flat_${block}_onetap_$name PASS ERROR [first_line $report]; continue }
        set rules [lrange [split [string trim [signoff::read_file $report]] \n] 1 end]
        set lu [expr {[llength $rules] && [llength [lsearch -all -regexp $rules {\((LU\.[23]|nwell\.4)\)$}]] == [llength $rules]}]
        if {$ok} {
            lappend clean $name
        } elseif {$lu} {
            lappend failed "$name ($count: [join [lmap r $rules {string cat [lindex $r 0] [regexp -inline {\(\S+\)$} $r]}] { }])"
        } else {
            expect drc_flat_${block}_onetap_$name FAIL FAIL-other-reason "count=$count [join $rules {; }]"
        }
    }
    puts "  $block, one tap of [llength $names] removed, [expr {[llength $failed] + [llength $clean]}] tried: [llength $failed] fail ([join $failed {, }]); [llength $clean] pass ([join $clean {, }])"
    expect drc_flat_${block}_onetap FAIL [expr {[llength $failed] ? "FAIL" : "PASS"}] \
        "[llength $failed] of [expr {[llength $failed] + [llength $clean]}] single removals tried fail on the latch-up and well-tap rules alone"
}

# --- LVS: the routed netlist with one cell swapped ----------------------------------------------------------------
foreach block [cells::digital] {
    set ext [signoff::path build ext $block.spice]
    set ref [signoff::path {*}[file split [cells::lvs_reference $block]]]
    if {![file exists $ext] || ![file exists $ref]} {
        expect lvs_$block PASS ERROR "no build/ext/$block.spice or reference (make lvs)"
        continue
    }
    lassign [lvs::compare $block $ext $ref [file join $work lvs_$block.txt]] ok reason
    expect lvs_$block PASS [outcome $ok [string match error:* $reason]] $reason
    # the first logic instance whose cell has a next drive strength with the same pins
    set pins [digital::cell_pins]
    set text [signoff::read_file $ref]
    set swapped ""
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s.*\s(sky130_fd_sc_hd__\w+?)_(\d+)$} $line -> inst base size]} continue
        if {[regexp {__(fill|tap|decap)} $base]} continue
        foreach next {1 2 4} {
            if {$next <= $size || ![dict exists $pins ${base}_$next]} continue
            if {[dict get $pins ${base}_$next] ne [dict get $pins ${base}_$size]} continue
            set swapped [list $inst ${base}_$size ${base}_$next]
            break
        }
        if {$swapped ne ""} break
    }
    if {$swapped eq ""} { expect lvs_${block}_swap FAIL ERROR "no instance to swap"; continue }
    lassign $swapped inst from to
    set bad [file join $work ${block}_swap.spice]
    files::write $bad [regsub -line "^(X$inst\\s.*\\s)$from\$" $text "\\1$to"]
    lassign [lvs::compare $block $ext $bad [file join $work lvs_${block}_swap.txt]] ok reason
    expect lvs_${block}_swap FAIL [outcome $ok [string match error:* $reason]] "$inst $from -> $to: $reason"
}

# --- trim's benches ----------------------------------------------------------------------------------------------
# The rows a bench feeds, judged on one result file: dict row -> PASS|FAIL.
proc judge_rows {bench result} {
    set res [spec::read_result $result]
    set out {}
    foreach r [spec::rows] {
        if {[dict get $r bench] ne $bench} continue
        dict set out [dict get $r id] [verdict::judge [verdict::field $res [dict get $r measure] missing] $r]
    }
    return $out
}

# A copy of the synthesized netlist with one edit: returns its path.
proc netlist_case {name edit} {
    set src [signoff::path {*}[file split [cells::view_netlist sch trim verilog]]]
    set text [signoff::read_file $src]
    set out [apply [list text $edit] $text]
    if {$out eq $text} { error "case $name: the edit changed nothing" }
    set path [file join $::work $name.v]
    files::write $path $out
    return $path
}

# The instance statement (up to its `;`) whose pin `pin` is on `net`, and its index in the statements.
proc find_instance {stmts pin net} {
    set i 0
    foreach s $stmts {
        if {[regexp "\\.$pin\\s*\\(\\s*\\\\?[string map {[ \\[ ] \\]} $net]\\s*\\)" $s]} { return [list $i $s] }
        incr i
    }
    error "no instance with .$pin($net)"
}

# trim[0]'s flop takes the data of trim[1]'s flop: one output bit wrong.
set wrong_bit {
    set stmts [split $text \;]
    lassign [find_instance $stmts Q {trim[1]}] - s1
    regexp {\.D\s*\(\s*([^)\s]+)\s*\)} $s1 -> d1
    lassign [find_instance $stmts Q {trim[0]}] i0 s0
    lset stmts $i0 [regsub {\.D\s*\(\s*[^)]+\)} $s0 ".D($d1)"]
    join $stmts \;
}
# trim[3]'s set flop replaced by the reset flop of the same pins but the reset one: resets to 0, not 1
set wrong_reset {
    set stmts [split $text \;]
    lassign [find_instance $stmts Q {trim[3]}] i s
    set s [string map {sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfrtp_1 .SET_B( .RESET_B(} $s]
    lset stmts $i $s
    join $stmts \;
}

if {"trim" in [cells::digital]} {
    set runs {}
    if {[catch {
        lappend runs clean [signoff::path {*}[file split [cells::view_netlist sch trim verilog]]]
        lappend runs wrong_bit [netlist_case wrong_bit $wrong_bit]
        lappend runs wrong_reset [netlist_case wrong_reset $wrong_reset]
    } err]} {
        expect bench_cases PASS ERROR $err
        set runs {}
    }
    set want_rows {
        clean       {trim_readback PASS trim_reset PASS trim_sdo_xcheck PASS trim_rtl_xcheck PASS}
        wrong_bit   {trim_readback FAIL trim_reset PASS trim_sdo_xcheck FAIL trim_rtl_xcheck FAIL}
        wrong_reset {trim_reset FAIL trim_rtl_xcheck FAIL}
    }
    foreach {name netlist} $runs {
        set result [file join $work results $name.txt]
        if {[catch {bench::run tb_trim_load sch tt -netlist $netlist -rundir [file join $work runs $name] \
                        -result $result} msg]} {
            expect bench_$name PASS ERROR $msg
            continue
        }
        set got [judge_rows tb_trim_load $result]
        set res [spec::read_result $result]
        dict for {row want} [dict get $want_rows $name] {
            set m [dict get [spec::row $row] measure]
            expect bench_${name}_$row $want [dict get $got $row] "$m=[verdict::field $res $m missing]"
        }
    }
    # 15 codes instead of 16: the bench's lines of the clean run without its last load
    set log [file join $work runs clean sim.log]
    if {[file exists $log]} {
        set lines [bench::raw_lines [signoff::read_file $log]]
        set n [expr {[lsearch -all -inline -index 0 $lines load] eq "" ? 0 : [llength [lsearch -all -index 0 $lines load]]}]
        set last [lindex [lsearch -all -index 0 $lines load] end]
        set short [lreplace $lines $last $last]
        set short [lsearch -all -inline -not -regexp $short "^sdo [expr {$n - 1}] "]
        set f [tb_trim_load::post $short {}]
        foreach {row want} {trim_readback FAIL trim_sdo_xcheck FAIL} {
            set r [spec::row $row]
            set v [verdict::field $f [dict get $r measure] missing]
            expect lines_15_codes_$row $want [verdict::judge $v $r] "[dict get $r measure]=$v"
        }
    }
    # the leakage bench: the whole circuit's current doubled against the same cells one by one
    cells::bench tb_trim_leak
    set lines {{idd 9.2e-10} {idd_cells 4.6e-10} {idd_reset 9.2e-10} {done 1}}
    set tb_trim_leak::lib_figures {lib_na 0.2 lib_avg_na 0.2}
    set f [tb_trim_leak::post $lines {}]
    set r [spec::row trim_leak_xcheck]
    set v [verdict::field $f [dict get $r measure] missing]
    expect lines_leak_doubled FAIL [verdict::judge $v $r] "[dict get $r measure]=$v"
}

puts "VERDICT gates_digital all [expr {$failures ? "FAIL" : "PASS"}] [expr {$total - $failures}]/$total cases"
exit [expr {$failures > 0}]
