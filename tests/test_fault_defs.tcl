# test_fault_defs.tcl: the planted faults are deliberate test bugs that live with the tests and mark every copy they
# plant; none is a switch of the product.
#   definitions  every file of tests/faults/<block>/ is found (cells::faults), begins with `# Deliberate test bug:
#                <what it damages>`, sits in the folder of a block of cells/ and declares the one fault it is named
#                after; the fault's plant proc exists
#   garbled      the definitions of tests/cases/fault_defs/<case>/ as the faults' folder: the well-formed one (good)
#                is found, and every other case (the first line missing, empty or second, a fault named other than
#                its file, two faults or none in a file, a folder that names no block, a file that does not load, a
#                file that is no definition) stops the discovery with an error naming what is wrong: none is skipped
#   written      faults::snapshot and faults::written find the files a plant changed or added in a copy, and no
#                other
#   markers      faults::mark marks a planted netlist (SPICE, Verilog), Magic .mag and GDS with its fault's marker
#                (faults::has_mark), refuses a kind it has no marker for; Magic reads the marked .mag and its
#                property holds the marker; the marked GDS keeps every record after its library name
#   product      faults::product_verdict passes on folders without a marker and fails, naming the file, on one that
#                holds a planted copy's marker
#   no_switch    no generator, bench, deck, schematic or bench condition (cells/, spec/conditions.tsv) and no driver
#                of them (flow/bench.tcl, flow/magic_build.tcl, flow/schgen.tcl, flow/netlist.tcl, flow/corners.tcl,
#                flow/ngspice.tcl) names a fault in its code: a fault is never a switch of the product (comments
#                and the sign-off declarations' pointers to tests/faults/ aside)
#   tclsh tests/test_fault_defs.tcl        (Magic for the marked .mag; no kit models)
# One VERDICT line per group (tests/lib.tcl); exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name fault_defs
source [file join $top tests lib.tcl]
source [file join $top flow faults.tcl]

set work [file join $top build test fault_defs]
file delete -force $work
file mkdir $work

# --- definitions -------------------------------------------------------------------------------------------------
set errs {}
if {[catch {cells::faults} found]} {
    lappend errs "discovery: $found"
    set found {}
}
if {![llength $found]} { lappend errs "no fault found under tests/faults/" }
set files [glob -nocomplain -directory [file join $top tests faults] */*]
if {[llength $files] != [llength $found]} { lappend errs "[llength $files] files under tests/faults/, [llength $found] faults found" }
foreach f $found {
    lassign $f block name
    set path [file join $top tests faults $block $name.tcl]
    set fh [open $path r]; set first [gets $fh]; close $fh
    if {![regexp {^# Deliberate test bug: \S} $first]} { lappend errs "$block/$name: first line '$first'" }
    if {![file isdirectory [file join $top cells $block]]} { lappend errs "$block/$name: no cells/$block/" }
    if {[info commands ::fault::${name}::plant] eq ""} { lappend errs "$block/$name: no plant proc" }
}
group definitions $errs

# --- garbled -----------------------------------------------------------------------------------------------------
set saved $cells::faults_root
set errs {}
# case -> the words the discovery's error must hold ("" : it must find the case's one fault)
foreach {case want} {
    good          ""
    no_first_line "does not begin with the line"
    empty_what    "does not begin with the line"
    line_second   "does not begin with the line"
    wrong_name    "must declare the one fault fd_file"
    two_faults    "must declare the one fault fd_two"
    no_fault      "must declare the one fault fd_none"
    no_block      "names no block"
    broken        "does not load"
    other_file    "no fault definition"
} {
    set cells::faults_root [file join $top tests cases fault_defs $case]
    set bad [catch {cells::faults} got]
    if {$want eq ""} {
        if {$bad} { lappend errs "$case: discovery failed: $got" } elseif {$got ne {{lvga_n2 fd_good}}} {
            lappend errs "$case: found {$got}, want {{lvga_n2 fd_good}}"
        } elseif {[string match "nothing (a case*" [cells::fault_what fd_good]] == 0} {
            lappend errs "$case: what it damages reads '[cells::fault_what fd_good]'"
        }
    } elseif {!$bad} {
        lappend errs "$case: the discovery found {$got} where it must stop"
    } elseif {[string first $want $got] < 0} {
        lappend errs "$case: error '$got' does not say '$want'"
    }
}
set cells::faults_root $saved
cells::faults
group garbled $errs

# --- written -----------------------------------------------------------------------------------------------------
set errs {}
set copy [file join $work copy]
foreach d {mag gds netlist digital/blk} { file mkdir [file join $copy $d] }
files::write [file join $copy netlist a.spice] "* a\n"
files::write [file join $copy netlist b.spice] "* b\n"
files::write [file join $copy digital blk blk.syn.v] "// blk\n"
set snap [faults::snapshot $copy]
files::write [file join $copy netlist b.spice] "* b changed\n"
files::write [file join $copy mag new.mag] "magic\n<< end >>\n"
set got [faults::written $copy $snap]
if {$got ne {mag/new.mag netlist/b.spice}} { lappend errs "written {$got}, want {mag/new.mag netlist/b.spice}" }
group written $errs

# --- markers -----------------------------------------------------------------------------------------------------
# A GDS of one empty cell: HEADER, BGNLIB, LIBNAME, UNITS, BGNSTR, STRNAME, ENDSTR, ENDLIB.
proc gds_record {type dtype data} { return [binary format Sucuc [expr {[string length $data] + 4}] $type $dtype]$data }
proc gds_records {data} {
    set out {}
    set pos 0
    while {$pos + 4 <= [string length $data]} {
        binary scan $data @${pos}Sucuc len type dtype
        if {$len < 4} break
        lappend out [list $type [string trimright [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]] \0]]
        incr pos $len
    }
    return $out
}
set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
set gds [join [list [gds_record 0x00 0x02 [binary format S 600]] [gds_record 0x01 0x02 $stamp] \
    [gds_record 0x02 0x06 "lib\0"] [gds_record 0x03 0x05 [binary format Q2 {0 0}]] [gds_record 0x05 0x02 $stamp] \
    [gds_record 0x06 0x06 "cellx\0"] [gds_record 0x07 0x00 ""] [gds_record 0x04 0x00 ""]] ""]

set errs {}
set mdir [file join $work marks]
file mkdir $mdir
files::write [file join $mdir n.spice] ".subckt n a b\nR1 a b 1k\n.ends\n"
files::write [file join $mdir n.v] "module n(input a, output b);\nassign b = a;\nendmodule\n"
file copy -force [file join $top tests cases gate_guard_unit.mag] [file join $mdir gate_guard_unit.mag]
set fh [open [file join $mdir n.gds] wb]; puts -nonewline $fh $gds; close $fh
foreach f {n.spice n.v gate_guard_unit.mag n.gds} {
    set path [file join $mdir $f]
    if {[faults::has_mark $path blk fd_case]} { lappend errs "$f: marked before marking" }
    if {[catch {faults::mark $path blk fd_case "a made-up damage"} err]} { lappend errs "$f: $err"; continue }
    if {![faults::has_mark $path blk fd_case]} { lappend errs "$f: no marker after marking" }
    if {[faults::has_mark $path blk other_fault]} { lappend errs "$f: the marker names another fault" }
}
set first [lindex [split [files::read [file join $mdir n.spice]] \n] 0]
if {$first ne "* DELIBERATE TEST BUG (planted fault blk/fd_case): a made-up damage"} { lappend errs "n.spice begins '$first'" }
if {[lindex [split [files::read [file join $mdir n.spice]] \n] 1] ne ".subckt n a b"} { lappend errs "n.spice lost its first line" }
set first [lindex [split [files::read [file join $mdir n.v]] \n] 0]
if {$first ne "// DELIBERATE TEST BUG (planted fault blk/fd_case): a made-up damage"} { lappend errs "n.v begins '$first'" }
# the GDS: the same records in the same order, the library name the marker
set fh [open [file join $mdir n.gds] rb]; set marked [read $fh]; close $fh
set before [gds_records $gds]
set after [gds_records $marked]
if {[lmap r $before {lindex $r 0}] ne [lmap r $after {lindex $r 0}]} { lappend errs "n.gds: records [lmap r $after {lindex $r 0}]" }
if {[lindex $after 2 1] ne "DELIBERATE_TEST_BUG planted fault blk/fd_case"} { lappend errs "n.gds: library name '[lindex $after 2 1]'" }
if {[lindex $after 5 1] ne "cellx"} { lappend errs "n.gds: the cell is named '[lindex $after 5 1]' after marking" }
# a kind without a marker is refused
files::write [file join $mdir n.def] "DESIGN n ;\n"
if {![catch {faults::mark [file join $mdir n.def] blk fd_case x}]} { lappend errs "n.def: marked, want refused" }
# Magic reads the marked .mag and holds the marker as a property of the cell
set log [signoff::magic_run $mdir read_marked [string map [list @DIR@ $mdir] {
    cd @DIR@
    load gate_guard_unit
    puts "MARKER [property DELIBERATE_TEST_BUG]"
}]]
if {![regexp -line {^MARKER planted fault blk/fd_case: a made-up damage$} $log]} {
    lappend errs "Magic does not read the .mag's marker: [string range $log end-300 end]"
}
group markers $errs

# --- product -----------------------------------------------------------------------------------------------------
set errs {}
set prod [file join $work product]
file mkdir [file join $prod netlist] [file join $prod gds]
files::write [file join $prod netlist clean.spice] "* a product netlist\n"
set fh [open [file join $prod gds clean.gds] wb]; puts -nonewline $fh $gds; close $fh
set line [faults::product_verdict [list [file join $prod netlist] [file join $prod gds]]]
if {![string match "VERDICT fault_marker product PASS *" $line]} { lappend errs "clean folders: $line" }
foreach f {n.spice n.gds gate_guard_unit.mag} sub {netlist gds gds} {
    set leak [file join $prod $sub $f]
    file copy -force [file join $mdir $f] $leak
    set line [faults::product_verdict [list [file join $prod netlist] [file join $prod gds]]]
    if {![string match "VERDICT fault_marker product FAIL *$f*" $line]} { lappend errs "leaked $f: $line" }
    file delete $leak
}
group product $errs

# --- no_switch ---------------------------------------------------------------------------------------------------
# The code of a file (comment lines out: `#` in Tcl, `*` in SPICE, `//` in Verilog, text lines of a schematic kept).
proc code_lines {path} {
    set out {}
    set n 0
    foreach line [split [files::read $path] \n] {
        incr n
        if {[regexp {^\s*(#|\*|//)} $line]} continue
        lappend out "$n: $line"
    }
    return $out
}
set errs {}
set paths [list [file join $top spec conditions.tsv]]
foreach f {bench.tcl magic_build.tcl schgen.tcl netlist.tcl corners.tcl ngspice.tcl} { lappend paths [file join $top flow $f] }
foreach d [glob -types d -directory [file join $top cells] *] {
    foreach f [glob -nocomplain -types f -directory $d *] {
        # the sign-off declarations are no generator or bench (their comments point to tests/faults/)
        if {[file tail $f] ne "signoff.tcl"} { lappend paths $f }
    }
}
foreach p $paths {
    foreach l [code_lines $p] {
        if {[regexp -nocase {\m(faults?|planted|plant|mutations?|deliberate)\M} $l]} { lappend errs "[files::rel $p]:$l" }
    }
}
if {[llength $paths] < 10} { lappend errs "only [llength $paths] files looked at" }
group no_switch $errs

puts "test_fault_defs: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
