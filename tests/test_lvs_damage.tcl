# LVS damage on every signed-off cell: for every cell make lvs checks (every layout cell and digital block, found
# as the flow finds them: cells::layout, cells::digital, so a new block folder is covered as it comes), copies of its
# LVS reference (cells::lvs_reference) are damaged one way each and judged by flow/lvs.tcl's own lvs::compare (netgen
# with the kit's setup, then the reference's pin order) against the extraction make lvs left in build/ext. The
# product's netlists are never touched. One VERDICT line per case and cell (`VERDICT lvs_damage <cell>.<case>`):
#   clean                  the copy undamaged: PASS (the twin of every case below)
#   <type>_<w|l>_past      one device of each device type the cell holds (each kit model: nfet_01v8, pfet_01v8,
#                          res_high_po_0p35, res_high_po_0p69, cap_mim_m3_1; a digital block's kit cells hold
#                          pfet_01v8_hvt, nfet_01v8, special_nfet_01v8), its W and its L (each the device line
#                          carries: a resistor's L, a MiM's W and L), set so that netgen reads the copy's value
#                          1.05 % above the extracted value it pairs the device with (1.044 % of the two values'
#                          mean, which netgen measures its 1 % against): FAIL
#   <type>_<w|l>_inside    the same device read 0.95 % above (0.946 % of the mean): PASS
#   child_<sub>_ports      two pins swapped on the .subckt line of each subcell <sub> the cell's own subcircuit places
#                          (each that holds devices; a digital block's kit cells too): the instance lines stay, so the
#                          parent's nets reach the two pins the other way round: FAIL, with netgen itself seeing it
#                          (more than the pin-order check alone)
#   top_ports              the cell's own first two pins swapped on its .subckt line: FAIL on the pin order alone
#                          (lvs::pin_order: netgen pairs pins by name, a parent's instance line wires by position)
# Which device: the first of its type, in the order of the subcircuits the cell reaches (its own first, then each
# subcell where it is first placed, depth first), that netgen merges with no other: the kit's setup adds parallel
# devices (W) and series resistors (L) and checks its 1 % on the sums, where one device's error is diluted. Where
# every device of a type merges (bias's string of res_high_po_0p69), the first one, set so that the sum netgen
# reads is 1.05 / 0.95 % off. What netgen reads comes from a probe: a copy with the device's value 20 % larger,
# whose JSON pairs the device with the extracted value (a layout's resistor may extract some tenths of a per cent
# longer than its reference: bias XR3 91.36 um against 91, which a damage measured from the reference alone would
# hide inside the tolerance). Where netgen pairs no value (a symmetric pair the probe unbalances, which it reports
# as unmatched nets: sq_cell's XL1), the reference's own value stands for the extracted one, and the copy says so.
# The pins swapped on a subcell's line are the first two whose nets differ where the cell first places it. A
# digital block's reference includes the kit's cell library: its copies carry the library's lines in place of the
# .include, so that a kit cell's device can be damaged. Each copy's first line says what it is: a deliberate test
# bug and what it damages, or the undamaged twin. A case that cannot run (no reference, no extraction, no report of
# netgen, no value to damage) is a FAIL; a FAIL must come from what the case damaged (its reason names more than the
# pin order for a size or subcell case, only the cell's own pin order for top_ports).
#   tclsh tests/test_lvs_damage.tcl          (after make lvs; make test's step lvs_damage, after the step lvs)
# Copies and netgen's reports go to build/test/lvs_damage/<cell>/. Run time on this machine (8 cores, other work
# beside it): 41 s for 333 netgen runs on 20 cells, one after another (trim 18 s: its copies carry the kit's cell
# library; the detector 8 s).
set here [file dirname [info script]]
source [file join $here .. flow lvs.tcl]
source [file join $here lib.tcl]
set signoff::quiet 1
set test_name lvs_damage

set work [signoff::path build test lvs_damage]
file delete -force $work
file mkdir $work

# size factors just past and just inside netgen's 1 % (tolerance {w 0.01} {l 0.01} of the kit's setup)
set past 1.0105
set inside 1.0095

# --- the reference as lines ------------------------------------------------------------------------------------

# A netlist's logical lines (continuation lines joined); an .include is replaced by the included file's lines.
proc read_lines {path} {
    set out {}
    foreach line [split [regsub -all {\n\+} [signoff::read_file $path] " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".include"} {
            set f [string trim [lindex $w 1] {"'}]
            lappend out "* the lines of [file tail $f] (the kit's), in place of its .include"
            lappend out {*}[read_lines $f]
            continue
        }
        lappend out $line
    }
    return $out
}

# An element line -> {name nets model params}: the model is the last word without `=`, params a dict (keys in
# lower case) -> {index value} of the words after it.
proc element {line} {
    set w [regexp -all -inline {\S+} $line]
    set m [expr {[llength $w] - 1}]
    while {$m > 0 && [string first = [lindex $w $m]] >= 0} { incr m -1 }
    set params {}
    for {set i [expr {$m + 1}]} {$i < [llength $w]} {incr i} {
        lassign [split [lindex $w $i] =] k v
        dict set params [string tolower $k] [list $i $v]
    }
    return [list [lindex $w 0] [lrange $w 1 [expr {$m - 1}]] [lindex $w $m] $params]
}

# The subcircuits of the lines: dict name -> {first last pins elements}, first/last the indices of the .subckt and
# .ends lines, elements the list of {index element} of its X lines.
proc subckts {lines} {
    set out {}
    set cur ""
    set i -1
    foreach line $lines {
        incr i
        set w [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            set cur [lindex $w 1]
            set pins [lmap p [lrange $w 2 end] {if {[string first = $p] >= 0} break else {set p}}]
            set elems {}
            set first $i
        } elseif {$key eq ".ends" && $cur ne ""} {
            dict set out $cur [list $first $i $pins $elems]
            set cur ""
        } elseif {$cur ne "" && [string match -nocase x* [lindex $w 0]]} {
            lappend elems [list $i [element $line]]
        }
    }
    return $out
}

# The subcircuits TOP reaches, TOP first, then each subcell where it is first placed, depth first.
proc reach {subs top {seen {}}} {
    lappend seen $top
    foreach e [lindex [dict get $subs $top] 3] {
        set model [lindex $e 1 2]
        if {[dict exists $subs $model] && $model ni $seen} { set seen [reach $subs $model $seen] }
    }
    return $seen
}

proc is_device {model} { string match sky130_fd_pr__* $model }
proc kind {model} {
    foreach {pattern k} {*fet* fet *res_* res *cap_* cap} { if {[string match $pattern $model]} { return $k } }
    return other
}

# What netgen's setup would see as the same device twice: a fet's gate, body and its drain and source either way;
# a resistor's body and its ends either way; a cap's two plates either way; anything else its nets as a set.
proc signature {model nets} {
    switch -- [kind $model] {
        fet { list [lindex $nets 1] [lindex $nets 3] [lsort [list [lindex $nets 0] [lindex $nets 2]]] }
        res { list [lindex $nets 2] [lsort [lrange $nets 0 1]] }
        default { lsort $nets }
    }
}

# 1 when netgen merges device E of subcircuit SUB with another: a device of the same model on the same nets
# (parallel), or for a resistor an end on a node that is no pin of SUB and joins only this end and another end of a
# resistor of the same model (series).
proc merges {sub e} {
    lassign $e name nets model
    lassign $sub - - pins elems
    set sig [signature $model $nets]
    set uses {}
    foreach o $elems {
        lassign [lindex $o 1] oname onets omodel
        if {$oname ne $name && $omodel eq $model && [signature $omodel $onets] eq $sig} { return 1 }
        set k 0
        foreach n $onets { dict lappend uses $n [list $oname $omodel $k]; incr k }
    }
    if {[kind $model] ne "res"} { return 0 }
    foreach n [lrange $nets 0 1] {
        if {$n in $pins || [llength [dict get $uses $n]] != 2} continue
        set ends 0
        foreach u [dict get $uses $n] { if {[lindex $u 1] eq $model && [lindex $u 2] < 2} { incr ends } }
        if {$ends == 2} { return 1 }
    }
    return 0
}

# The damaged device of each device type: dict model -> {sub index element merged}, in the order the types are
# met: the first device netgen merges with no other, else (every device of the type merged: a resistor string)
# the first one, merged = 1.
proc devices {subs top} {
    set out {}
    set first {}
    foreach s [reach $subs $top] {
        foreach ie [lindex [dict get $subs $s] 3] {
            lassign $ie i e
            set model [lindex $e 2]
            if {![is_device $model] || [dict exists $out $model]} continue
            if {![dict exists $first $model]} { dict set first $model [list $s $i $e 1] }
            if {![merges [dict get $subs $s] $e]} { dict set out $model [list $s $i $e 0] }
        }
    }
    dict for {model dev} $first { if {![dict exists $out $model]} { dict set out $model $dev } }
    # in the order the types are first met
    return [dict map {model dev} $first {dict get $out $model}]
}

# 1 when subcircuit S or one it reaches holds a device (a kit filler or tap cell holds none: its pins swapped
# change nothing).
proc holds_devices {subs s} {
    foreach r [reach $subs $s] {
        foreach ie [lindex [dict get $subs $r] 3] { if {[is_device [lindex $ie 1 2]]} { return 1 } }
    }
    return 0
}

# A number with its unit suffix (2, 0.5, 420000u, 4.73e+06u) -> {number suffix}; value_of: the number SPICE reads.
proc number {value} {
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $value -> num unit]} {
        error "not a number: $value"
    }
    return [list $num $unit]
}
proc value_of {value} {
    lassign [number $value] num unit
    set units {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set u [string tolower $unit]
    if {![dict exists $units $u]} { error "unknown unit in $value" }
    return [expr {$num * [dict get $units $u]}]
}
# VALUE times f, its suffix kept.
proc scale {value f} {
    lassign [number $value] num unit
    return "[format %.10g [expr {$num * $f}]]$unit"
}

# The element line I of LINES with its word WI set to KEY=VALUE.
proc set_param {lines i wi key value} {
    set w [regexp -all -inline {\S+} [lindex $lines $i]]
    return [join [lreplace $w $wi $wi $key=$value]]
}

# A copy: LINES with the replacements (dict index -> line) and MARK as its first line.
proc copy {path lines mark repl} {
    set out [list "* $mark"]
    set i -1
    foreach line $lines {
        incr i
        lappend out [expr {[dict exists $repl $i] ? [dict get $repl $i] : $line}]
    }
    files::write $path "[join $out \n]\n"
}

# A .subckt line with pins I and J swapped.
proc swap_pins {line i j} {
    set w [regexp -all -inline {\S+} $line]
    set a [lindex $w [expr {$i + 2}]]
    set b [lindex $w [expr {$j + 2}]]
    return [join [lreplace [lreplace $w [expr {$i + 2}] [expr {$i + 2}] $b] [expr {$j + 2}] [expr {$j + 2}] $a]]
}

# --- the cases of one cell -------------------------------------------------------------------------------------

# Every case of CELL: a list of dicts name, want, check (what a FAIL's reason must show: size, nets, order; or
# `cannot` with why), and either mark and repl (the copy's first line, dict line index -> line) or, for a size case,
# dev {sub index element merged} key wi value side (past, inside): its copy is made once netgen's reading is probed.
proc cases {cell lines} {
    set subs [subckts $lines]
    if {![dict exists $subs $cell]} { error "no .subckt $cell in the reference" }
    set out [list [dict create name clean want PASS check size repl {} \
        mark "Test copy of the LVS reference (tests/test_lvs_damage.tcl), undamaged: the twin of the damaged ones."]]
    dict for {model dev} [devices $subs $cell] {
        set type [string map {sky130_fd_pr__ ""} $model]
        lassign $dev sub i e
        lassign $e name - - params
        set sizes [lmap k {w l} {if {[dict exists $params $k]} {set k} else continue}]
        if {![llength $sizes]} {
            lappend out [dict create name ${type}_size want FAIL check cannot why "$name ($model) carries no W or L"]
        }
        foreach k $sizes {
            lassign [dict get $params $k] wi value
            foreach {side want} {past FAIL inside PASS} {
                lappend out [dict create name ${type}_${k}_$side want $want check size dev $dev \
                    key [lindex [split [lindex [regexp -all -inline {\S+} [lindex $lines $i]] $wi] =] 0] wi $wi \
                    value $value side $side]
            }
        }
    }
    set first [lindex [dict get $subs $cell] 0]
    set seen {}
    foreach ie [lindex [dict get $subs $cell] 3] {
        lassign $ie - e
        lassign $e name nets model
        if {![dict exists $subs $model] || $model in $seen} continue
        lappend seen $model
        if {![holds_devices $subs $model]} continue
        set pins [lindex [dict get $subs $model] 2]
        set pair {}
        for {set a 0} {$a < [llength $pins] && ![llength $pair]} {incr a} {
            for {set b [expr {$a + 1}]} {$b < [llength $pins]} {incr b} {
                if {[lindex $nets $a] ne [lindex $nets $b]} { set pair [list $a $b]; break }
            }
        }
        set case child_[string map {sky130_fd_sc_hd__ ""} $model]_ports
        if {![llength $pair]} {
            lappend out [dict create name $case want FAIL check cannot why "$name places $model on one net only"]
            continue
        }
        lassign $pair a b
        set at [lindex [dict get $subs $model] 0]
        lappend out [dict create name $case want FAIL check nets repl [dict create $at [swap_pins [lindex $lines $at] $a $b]] \
            mark "Deliberate test bug (tests/test_lvs_damage.tcl): pins [lindex $pins $a] and [lindex $pins $b] of\
                  $model swapped on its .subckt line ($name of $cell places it)."]
    }
    set pins [lindex [dict get $subs $cell] 2]
    lappend out [dict create name top_ports want FAIL check order repl [dict create $first [swap_pins [lindex $lines $first] 0 1]] \
        mark "Deliberate test bug (tests/test_lvs_damage.tcl): pins [lindex $pins 0] and [lindex $pins 1] of $cell\
              swapped on its own .subckt line."]
    return $out
}

# What netgen compares the damaged device's KEY with: the reference copy with the device's KEY PROBE times its value
# is judged, and netgen's JSON names the pair it found (property errors): -> {extracted reference} as netgen reads
# them (a merged device's sums), or {} when netgen paired no value (a symmetric pair whose damage it resolved as a
# net mismatch).
proc probe {cell ext lines dir case factor} {
    dict with case {}
    lassign $dev sub i e merged
    lassign $e name - model
    set copy [file join $dir probe_[string map {sky130_fd_pr__ ""} $model]_$key.spice]
    set new [scale $value $factor]
    copy $copy $lines "Deliberate test bug (tests/test_lvs_damage.tcl): probe of what netgen pairs $name of $sub\
        ($model) with: $key=$new in place of $value." [dict create $i [set_param $lines $i $wi $key $new]]
    set report [file join $dir lvs_[file rootname [file tail $copy]].txt]
    lassign [lvs::compare $cell $ext $copy $report] ok reason
    set json [file rootname $report].json
    if {[string match error:* $reason] || ![file exists $json]} { error "probe: $reason" }
    set inst [string tolower [string range $name 1 end]]
    foreach entry [json::json2dict [signoff::read_file $json]] {
        if {![dict exists $entry properties] || [lindex [dict get $entry name] 1] ne $sub} continue
        foreach pair [dict get $entry properties] {
            lassign $pair one two
            set n2 [string tolower [lindex $two 0]]
            if {$n2 ne "[string tolower $model]:$inst"} continue
            set got {}
            foreach side [list $one $two] {
                foreach kv [lindex $side 1] {
                    if {[string equal -nocase [lindex $kv 0] $key]} { lappend got [lindex $kv 1] }
                }
            }
            if {[llength $got] == 2} { return $got }
        }
    }
    return {}
}

# The size case's copy: the device's value set so that netgen reads the reference FACTOR times the extracted value
# (the pair's sums where netgen merges the device with others). PAIR: probe's answer at PROBE times the value.
proc size_copy {case lines pair factor probe_factor} {
    dict with case {}
    lassign $dev sub i e merged
    lassign $e name - model
    set v [value_of $value]
    set pct [format %.2f [expr {($factor - 1) * 100}]]
    if {[llength $pair]} {
        lassign $pair ext_v ref_probe
        # the reference's reading undamaged: the probe's less what the probe added to this device
        set ref_v [expr {$ref_probe - ($probe_factor - 1) * $v}]
        set g [expr {($v + $ext_v * $factor - $ref_v) / $v}]
        set new [scale $value $g]
        set r [expr {$ext_v * $factor}]
        set sums [expr {abs($ref_v - $v) > 1e-6 * $v ? ", the sums of the devices it merges this one with" : ""}]
        set how "netgen reads [format %.6g $r] against [format %.6g $ext_v] extracted$sums, $pct % off                 ([format %.3f [expr {200.0 * ($r - $ext_v) / ($r + $ext_v)}]] % of their mean)"
    } else {
        set new [scale $value $factor]
        set how "$pct % off its own value (netgen paired it with no extracted value in the probe: it resolved the                 symmetry the probe broke as a net mismatch)"
    }
    set mark "Deliberate test bug (tests/test_lvs_damage.tcl): $name of $sub ($model) $key=$new in place of $value:\
              $how."
    return [list $mark [dict create $i [set_param $lines $i $wi $key $new]]]
}

# Whether a FAIL's reason is the case's own: something netgen saw beyond the pin order (size: the copy differs from
# the clean one in one value only, and a damaged device of a symmetric pair is reported as unmatched nets and pins
# where netgen resolves the symmetry by that value; nets), every item the top cell's pin order (order).
proc reason_fits {check cell reason} {
    set items [split [string map {"; " \x01} $reason] \x01]
    switch -- $check {
        size - nets { foreach it $items { if {![string match "pin order of *" $it]} { return 1 } }; return 0 }
        order { foreach it $items { if {![string match "pin order of $cell: *" $it]} { return 0 } }; return 1 }
    }
    return 0
}

# --- run -------------------------------------------------------------------------------------------------------

set t0 [clock milliseconds]
set cells [concat [cells::layout] [cells::digital]]
if {![llength $cells]} { group discovery [list "no layout cell or digital block found"] }
set runs 0
set probe_factor 1.2
foreach cell $cells {
    set tc [clock milliseconds]
    set dir [file join $work $cell]
    file mkdir $dir
    set ext [signoff::path build ext $cell.spice]
    set ref [signoff::path {*}[file split [cells::lvs_reference $cell]]]
    if {[catch {set lines [read_lines $ref]; cases $cell $lines} list]} {
        group $cell.reference [list "[files::rel $ref]: $list (make lvs first)"]
        continue
    }
    set probes {}
    foreach c $list {
        set name [dict get $c name]
        set want [dict get $c want]
        set check [dict get $c check]
        if {$check eq "cannot"} { group $cell.$name [list "cannot run: [dict get $c why]"]; continue }
        if {[dict exists $c dev]} {
            set pk [list [lindex [dict get $c dev] 2 2] [dict get $c key]]
            if {![dict exists $probes $pk]} {
                if {[catch {probe $cell $ext $lines $dir $c $probe_factor} pair]} {
                    dict set probes $pk [list error $pair]
                } else {
                    dict set probes $pk [list ok $pair]
                }
                incr runs
            }
            lassign [dict get $probes $pk] pstate pair
            if {$pstate ne "ok"} { group $cell.$name [list "cannot run: $pair"]; continue }
            lassign [size_copy $c $lines $pair [expr {[dict get $c side] eq "past" ? $past : $inside}] \
                         $probe_factor] mark repl
        } else {
            set mark [dict get $c mark]
            set repl [dict get $c repl]
        }
        set copy [file join $dir $name.spice]
        copy $copy $lines $mark $repl
        lassign [lvs::compare $cell $ext $copy [file join $dir lvs_$name.txt]] ok reason
        incr runs
        set got [expr {[string match error:* $reason] ? "ERROR" : ($ok ? "PASS" : "FAIL")}]
        set errs {}
        if {$got ne $want} {
            lappend errs "want $want, got $got: $reason"
        } elseif {$want eq "FAIL" && ![reason_fits $check $cell $reason]} {
            lappend errs "FAIL for another reason than the case's ($check): $reason"
        }
        group $cell.$name $errs
        puts "  [string range $mark 0 240] -> $got: [string range $reason 0 240]"
    }
    puts "  ($cell: [expr {([clock milliseconds] - $tc) / 1000.0}] s)"
}
puts "lvs_damage: $runs LVS runs on [llength $cells] cells in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
exit [expr {$misses > 0}]
