# schgen.tcl: writes an xschem schematic (and its symbol) from a list of devices and instances, for cells whose
# schematic is generated rather than drawn: a cell sized by a parameter (the VGA at N taps) keeps one generator
# cells/<cell>/<cell>_sch.tcl, and the committed .sch is what it writes (tests/test_schgen.tcl holds them equal).
# Every pin of every element is wired by a short stub to a net label, the way the drawn schematics of this project
# are; xschem's LVS netlist of it is the cell's netlist view, as for any schematic.
#   source [file join $top flow schgen.tcl]
#   schgen::begin CELL TITLE            start a cell (TITLE: the text line at the top of the sheet)
#   schgen::pin NAME DIR                a port, DIR in | out | inout, in the symbol's order
#   schgen::mos NAME TYPE NETS PARAMS   TYPE nfet_01v8 | pfet_01v8, NETS {d g s b}, PARAMS dict W L nf
#   schgen::res NAME TYPE NETS L        TYPE res_high_po_0p35 | _0p69 | ..., NETS {p m b}
#   schgen::cap NAME NETS W L           cap_mim_m3_1, NETS {c0 c1}
#   schgen::inst NAME CELL NETS         an instance of cells/CELL (its .sym); NETS: dict pin -> net
#   schgen::write DIR                   writes DIR/CELL.sch and DIR/CELL.sym; returns the two paths
# Layout on the sheet: the elements in rows of `per_row`, in the order given.
# As a command:
#   tclsh flow/schgen.tcl check GENERATOR ?DIR?   runs cells/<cell>/<cell>_sch.tcl into a scratch folder and compares
#                                            its .sch and .sym with the committed ones (or those in DIR): VERDICT schgen
#                                            <cell> PASS|FAIL (FAIL: the schematic is not what its generator writes)
source [file join [file dirname [info script]] files.tcl]

namespace eval schgen {
    variable per_row 10
    variable pitch_x 300
    variable pitch_y 300
}

proc schgen::begin {cell title} {
    variable cur
    set cur [dict create cell $cell title $title pins {} items {}]
}

proc schgen::pin {name dir} {
    variable cur
    if {$dir ni {in out inout}} { error "schgen: pin $name: direction '$dir'" }
    dict lappend cur pins [list $name $dir]
}

proc schgen::mos {name type nets params} {
    variable cur
    if {$type ni {nfet_01v8 pfet_01v8}} { error "schgen: $name: unknown MOS $type" }
    if {[llength $nets] != 4} { error "schgen: $name: MOS needs {d g s b}" }
    set p [dict merge {nf 1} $params]
    foreach k {W L} { if {![dict exists $p $k]} { error "schgen: $name: no $k" } }
    dict lappend cur items [list mos $name $type $nets $p]
}

proc schgen::res {name type nets l} {
    variable cur
    if {![string match res_* $type]} { error "schgen: $name: unknown resistor $type" }
    dict lappend cur items [list res $name $type $nets [dict create L $l]]
}

proc schgen::cap {name nets w l} {
    variable cur
    dict lappend cur items [list cap $name cap_mim_m3_1 $nets [dict create W $w L $l]]
}

proc schgen::inst {name cell nets} {
    variable cur
    dict lappend cur items [list inst $name $cell $nets {}]
}

# The pins of a symbol: {name x y} from its `B 5` boxes (the box centre is the pin's end).
proc schgen::sym_pins {path} {
    set out {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} \
                                      [files::read $path]] {
        lappend out [list $name [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
    }
    return $out
}

# A stub from a pin end outwards (away from the element's centre) to a label of the net.
proc schgen::stub {x y dx dy net} {
    variable lab
    incr lab
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    set flip [expr {$dx < 0 ? 0 : 1}]
    return [list "N $x $y $x2 $y2 {lab=$net}" \
                "C {devices/lab_pin.sym} $x2 $y2 0 $flip {name=l_$lab sig_type=std_logic lab=$net}"]
}

proc schgen::write {dir} {
    variable cur
    variable lab 0
    variable per_row
    variable pitch_x
    variable pitch_y
    set cell [dict get $cur cell]
    set kit_pins {
        nfet_01v8 {{D 20 -30} {G -20 0} {S 20 30} {B 20 0}}
        pfet_01v8 {{D 20 30} {G -20 0} {S 20 -30} {B 20 0}}
        res {{P 0 -30} {M 0 30} {B -20 0}}
        cap {{c0 0 -30} {c1 0 30}}
    }
    set out [list "v {xschem version=3.4.7 file_version=1.2\n}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend out "T {[dict get $cur title]} -600 -700 0 0 0.3 0.3 {}"
    set k 0
    foreach p [dict get $cur pins] {
        lassign $p name pdir
        lappend out "C {devices/[dict get {in ipin out opin inout iopin} $pdir].sym} -560 [expr {-600 + 30 * $k}] 0 0 {name=p[incr k] lab=$name}"
    }
    set i 0
    foreach item [dict get $cur items] {
        lassign $item kind name type nets params
        set x [expr {($i % $per_row) * $pitch_x}]
        set y [expr {($i / $per_row) * $pitch_y}]
        incr i
        switch $kind {
            mos {
                set body "name=$name\nL=[dict get $params L]\nW=[dict get $params W]\nnf=[dict get $params nf]\nmult=1\nmodel=$type\nspiceprefix=X\n"
                lappend out "C {sky130_fd_pr/$type.sym} $x $y 0 0 {$body}"
                set pins [dict get $kit_pins $type]
                set order {D G S B}
            }
            res {
                set body "name=$name\nL=[dict get $params L]\nmodel=$type\nspiceprefix=X\nmult=1"
                lappend out "C {sky130_fd_pr/$type.sym} $x $y 0 0 {$body}"
                set pins [dict get $kit_pins res]
                set order {P M B}
            }
            cap {
                set body "name=$name\nW=[dict get $params W]\nL=[dict get $params L]\nMF=1\nmodel=$type\nspiceprefix=X"
                lappend out "C {sky130_fd_pr/$type.sym} $x $y 0 0 {$body}"
                set pins [dict get $kit_pins cap]
                set order {c0 c1}
            }
            inst {
                lappend out "C {../$type/$type.sym} $x $y 0 0 {name=$name}"
                set pins [sym_pins [file join $files::top cells $type $type.sym]]
                set order [lmap p $pins {lindex $p 0}]
                foreach pn $order {
                    if {![dict exists $nets $pn]} { error "schgen: $name ($type) leaves pin $pn unwired" }
                }
                foreach pn [dict keys $nets] {
                    if {$pn ni $order} { error "schgen: $name ($type) has no pin $pn" }
                }
                set nets [lmap pn $order {dict get $nets $pn}]
            }
        }
        if {[llength $nets] != [llength $order]} { error "schgen: $name: [llength $nets] nets for pins $order" }
        foreach pn $order net $nets {
            lassign [lsearch -inline -index 0 $pins $pn] - px py
            set dx [expr {$px < 0 ? -40 : ($px > 0 ? 40 : 0)}]
            set dy [expr {$dx != 0 ? 0 : ($py < 0 ? -30 : 30)}]
            lappend out {*}[stub [expr {$x + $px}] [expr {$y + $py}] $dx $dy $net]
        }
    }
    set sch [file join $dir $cell.sch]
    files::write $sch "[join $out \n]\n"
    set sym [file join $dir $cell.sym]
    files::write $sym [symbol [dict get $cur pins]]
    return [list $sch $sym]
}

# Symbol: inputs and supplies on the left, outputs and the rest on the right, 20 units apart.
proc schgen::symbol {pins} {
    set left {}
    set right {}
    foreach p $pins {
        lassign $p name dir
        if {$dir eq "in" || $name in {vdd vss}} { lappend left $p } else { lappend right $p }
    }
    set n [expr {max([llength $left], [llength $right])}]
    set h [expr {20 * $n}]
    set out [list "v {xschem version=3.4.7 file_version=1.2\n}" "G {}" \
                 "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}" \
                 "L 4 -80 -20 80 -20 {}" "L 4 -80 $h 80 $h {}" "L 4 -80 -20 -80 $h {}" "L 4 80 -20 80 $h {}"]
    set i 0
    foreach p $left {
        lassign $p name dir
        set y [expr {20 * $i}]
        lappend out "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$name dir=$dir}" \
            "L 4 -100 $y -80 $y {}" "T {$name} -75 [expr {$y - 4}] 0 0 0.2 0.2 {}"
        incr i
    }
    set i 0
    foreach p $right {
        lassign $p name dir
        set y [expr {20 * $i}]
        lappend out "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$name dir=$dir}" \
            "L 4 80 $y 100 $y {}" "T {$name} 75 [expr {$y - 4}] 0 1 0.2 0.2 {}"
        incr i
    }
    lappend out "T {@symname} -60 -40 0 0 0.3 0.3 {}" "T {@name} 85 -40 0 0 0.2 0.2 {}"
    return "[join $out \n]\n"
}

proc schgen::check {generator {dir ""}} {
    set cell [regsub {_sch$} [file rootname [file tail $generator]] ""]
    if {$dir eq ""} { set dir [file join $files::top cells $cell] }
    set scratch [file join $files::top build schgen $cell]
    file delete -force $scratch
    file mkdir $scratch
    if {[catch {exec tclsh $generator $scratch < /dev/null} err]} {
        puts "VERDICT schgen $cell ERROR generator failed: $err"
        return 1
    }
    set bad {}
    foreach ext {sch sym} {
        set a [file join $dir $cell.$ext]
        set b [file join $scratch $cell.$ext]
        if {![file exists $a] || [files::read $a] ne [files::read $b]} { lappend bad $cell.$ext }
    }
    if {[llength $bad]} {
        puts "VERDICT schgen $cell FAIL stale: [join $bad {, }] differ from the generator's output (rerun [files::rel $generator])"
        return 1
    }
    puts "VERDICT schgen $cell PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3} || [lindex $argv 0] ne "check"} {
        puts stderr "usage: tclsh flow/schgen.tcl check GENERATOR ?DIR?"
        exit 2
    }
    exit [schgen::check [file normalize [lindex $argv 1]] [lindex $argv 2]]
}
