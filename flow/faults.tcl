# Planted faults: each is a deliberate test bug defined in a file of its own, tests/faults/<block>/<name>.tcl (its
# first line says what it damages; flow/cells.tcl, cells::faults, finds them by folder and file and fails on a file
# that breaks the form). Each is planted in a scratch copy of the built views (build/mag, build/gds, build/netlist,
# and the digital blocks' netlists build/digital/<block>/) under build/faults/<fault>/, never in the sources or the
# product's views, and counts as caught when its gate passes on an untouched copy (build/faults/baseline/) and fails
# on the planted one; a gate that breaks (tool error) catches nothing.
#   tclsh flow/faults.tcl [-j N] [FAULT ...]  (make faults ?FAULTS="..."?; no FAULT = every defined fault; -j: in N
#                                             worker processes, each with its own untouched copy)
# prints `VERDICT fault <name> PASS caught by <gate> <detail>` or `VERDICT fault <name> FAIL missed by <gate> ...`
# per fault and gate (also in build/reports/faults.txt), exits 1 when any is missed; a gate that spec/unbuilt.tsv
# lists as not catching the fault yet (built_when caught:<fault>/<gate>) and that passes on the planted copy prints
# `LISTED fault <name> missed by <gate> ...` instead (no verdict: the unmet list holds it).
# Markers: every file a plant writes into its copy (new, or changed from the untouched copy) is marked as a planted
# copy before any gate runs: a netlist's first line `* DELIBERATE TEST BUG (planted fault <block>/<name>): <what>`
# (`// ...` in Verilog), a property DELIBERATE_TEST_BUG in a Magic .mag, the library name of a GDS. A plant that
# writes nothing, or a file of a kind with no marker, fails the fault. Then `VERDICT fault_marker product ...`: no
# product view (build/netlist, build/mag, build/gds, build/pex, build/digital, cells/) may carry a marker.
# A plant body edits the copy in $dir and returns a dict {cell C gates {G ...}} (optional key match: a regexp the
# gate's detail must hold). Gates, on cell C of the copy: drc_magic, drc_klayout, lvs, guard (its layout; guard
# around the units C's signoff.tcl declares) and spec:<row> (the row's bench, view sch, at the row's first corner,
# on the copy's netlist of the bench's language, judged against the row's limits). A new kind of gate is a proc faults::gate_<G>
# {cell dir ?arg?} returning {PASS|FAIL|ERROR detail}; `G:arg` passes arg.
set so_flow [file dirname [info script]]
foreach f {drc_magic drc_klayout lvs bench verdict} {source [file join $so_flow $f.tcl]}

namespace eval faults {
    variable root [signoff::path build faults]
    variable flow [file normalize $::so_flow]
    variable baseline {}
    # the untouched copy this process judges its baselines on (a worker of a parallel run has its own)
    variable baseline_name baseline
}

# A fresh copy of the built views for one fault: $dir/mag, $dir/gds, $dir/netlist and $dir/digital/<block>/.
proc faults::copy {name} {
    variable root
    set dir [file join $root $name]
    file delete -force $dir
    foreach {kind ext} {mag mag gds gds netlist spice} {
        file mkdir [file join $dir $kind]
        foreach f [glob -nocomplain -directory [signoff::path build $kind] *.$ext] {file copy $f [file join $dir $kind]}
    }
    foreach block [cells::digital] {
        file mkdir [file join $dir digital $block]
        foreach f [glob -nocomplain -types f -directory [signoff::path build digital $block] *] {
            file copy $f [file join $dir digital $block]
        }
    }
    # A subcell named with a path would still be read from build/mag: every cell of the copy comes from the copy,
    # but for the kit's own cells (a path that starts with a variable of the kit, $PDKPATH).
    foreach f [glob -directory [file join $dir mag] *.mag] {
        set text [regsub -all -line {^(use \S+ +\S+) +[^$\s]\S*$} [signoff::read_file $f] {\1}]
        set fh [open $f w]; puts -nonewline $fh $text; close $fh
    }
    return $dir
}

# --- markers of planted copies ------------------------------------------------------------------------------

# The folders of a copy a plant may write into (relative to the copy), as faults::copy makes them.
proc faults::copy_dirs {dir} {
    set out {mag gds netlist}
    foreach d [glob -nocomplain -types d -directory [file join $dir digital] *] { lappend out digital/[file tail $d] }
    return $out
}

proc faults::read_bytes {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    return $data
}

# Every file of the copy's view folders: relative path -> its bytes.
proc faults::snapshot {dir} {
    set snap [dict create]
    foreach d [copy_dirs $dir] {
        foreach f [glob -nocomplain -types f -directory [file join $dir $d] *] {
            dict set snap $d/[file tail $f] [read_bytes $f]
        }
    }
    return $snap
}

# The files of the copy that are new or differ from the snapshot taken before the plant (relative paths).
proc faults::written {dir snap} {
    set out {}
    foreach d [copy_dirs $dir] {
        foreach f [lsort [glob -nocomplain -types f -directory [file join $dir $d] *]] {
            set rel $d/[file tail $f]
            if {![dict exists $snap $rel] || [dict get $snap $rel] ne [read_bytes $f]} { lappend out $rel }
        }
    }
    return $out
}

# The marker text of a planted fault, and the pattern any marker matches (in any file, as bytes).
proc faults::marker_text {block name what} { return "DELIBERATE TEST BUG (planted fault $block/$name): $what" }
namespace eval faults { variable marker_re {DELIBERATE[ _]TEST[ _]BUG} }

# Marks one planted file as a deliberate test bug of fault block/name, by its kind: a netlist's first line (SPICE
# `*`, Verilog `//`), a property of a Magic .mag, the library name of a GDS. An unknown kind is an error.
proc faults::mark {path block name what} {
    set text [marker_text $block $name $what]
    switch -- [file extension $path] {
        .spice { files::write $path "* $text\n[files::read $path]" }
        .v     { files::write $path "// $text\n[files::read $path]" }
        .mag   { files::write $path [mag_marked [files::read $path] "string DELIBERATE_TEST_BUG planted fault $block/$name: $what"] }
        .gds   { gds_marked $path "DELIBERATE_TEST_BUG planted fault $block/$name" }
        default { error "no marker for a planted [file extension $path] file ([file tail $path])" }
    }
}

# A .mag's text with LINE in its properties section (made before `<< end >>` when the cell has none).
proc faults::mag_marked {text line} {
    set lines [split [string trimright $text \n] \n]
    set end [lsearch -exact $lines "<< end >>"]
    if {$end < 0} { error "a .mag without '<< end >>'" }
    set sections [lsearch -all -regexp [lrange $lines 0 $end-1] {^<< \S+ >>$}]
    set last [expr {[llength $sections] ? [lindex $lines [lindex $sections end]] : ""}]
    set add [expr {$last eq "<< properties >>" ? [list $line] : [list "<< properties >>" $line]}]
    return "[join [linsert $lines $end {*}$add] \n]\n"
}

# A GDS file with its library name (the LIBNAME record, among the first records) replaced by NAME.
proc faults::gds_marked {path name} {
    set data [read_bytes $path]
    set pos 0
    while {$pos + 4 <= [string length $data]} {
        binary scan $data @${pos}Sucuc len type dtype
        if {$len < 4} break
        if {$type == 0x02} {
            set str [encoding convertto ascii $name]
            if {[string length $str] % 2} { append str \0 }
            set rec [binary format Sucuc [expr {[string length $str] + 4}] 0x02 0x06]$str
            set fh [open $path wb]
            puts -nonewline $fh [string range $data 0 $pos-1]$rec[string range $data [expr {$pos + $len}] end]
            close $fh
            return
        }
        if {$type == 0x05} break
        incr pos $len
    }
    error "[file tail $path]: no library name before the first cell"
}

# The marker of fault block/name is in the file (its bytes).
proc faults::has_mark {path block name} {
    variable marker_re
    set data [read_bytes $path]
    return [expr {[string first "planted fault $block/$name" $data] >= 0 && [regexp $marker_re $data]}]
}

# The files under DIRS (recursively) that carry any planted fault's marker: a product view must carry none.
proc faults::marked_files {dirs} {
    variable marker_re
    set out {}
    set todo $dirs
    while {[llength $todo]} {
        set todo [lassign $todo d]
        if {![file isdirectory $d]} continue
        foreach f [glob -nocomplain -directory $d *] {
            if {[file isdirectory $f]} { lappend todo $f; continue }
            if {[regexp $marker_re [read_bytes $f]]} { lappend out $f }
        }
    }
    return [lsort $out]
}

# The product's views, where no marker may be: the built views and the block folders.
proc faults::product_dirs {} {
    return [list {*}[lmap d {netlist mag gds pex digital} {signoff::path build $d}] [file join $::spec::top cells]]
}

# The verdict line of the product check.
proc faults::product_verdict {{dirs {}}} {
    if {![llength $dirs]} { set dirs [product_dirs] }
    set leaks [marked_files $dirs]
    set names [join [lmap d $dirs {files::rel $d}] ", "]
    if {[llength $leaks]} {
        return "VERDICT fault_marker product FAIL a planted fault's marker in a product view: [join [lmap f $leaks {files::rel $f}] {, }]"
    }
    return "VERDICT fault_marker product PASS no planted fault's marker in $names"
}

# Paint rectangles of one layer drawn in the cell itself (not its subcells), in internal units (5 nm).
proc faults::mag_rects {file layer} {
    set rects {}
    set section ""
    foreach line [split [signoff::read_file $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {[string match "use *" $line]} {set section ""}
        if {$section eq $layer && [lindex $line 0] eq "rect"} {lappend rects [lrange $line 1 4]}
    }
    return $rects
}

# The rectangle that reaches farthest along x (axis 0) or y (axis 1).
proc faults::longest {rects axis} {
    lindex [lsort -integer -decreasing -index 0 [lmap r $rects {
        list [expr {[lindex $r [expr {$axis + 2}]] - [lindex $r $axis]}] $r
    }]] 0 1
}

# Bounding box {x0 y0 x1 y1} of rectangles.
proc faults::extent {rects} {
    set xs [lsort -integer [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
}

# The longest rectangle of `layer` drawn in `cell` itself (a .mag of the copy) whose middle lies within 0.1 um of y
# (internal units): the piece of a horizontal track at that height.
proc faults::track_at {dir cell layer y} {
    set best {}
    foreach r [mag_rects [file join $dir mag $cell.mag] $layer] {
        lassign $r x0 y0 x1 y1
        if {abs(($y0 + $y1) / 2 - $y) > 20} continue
        if {![llength $best] || $x1 - $x0 > [lindex $best 2] - [lindex $best 0]} { set best $r }
    }
    if {![llength $best]} { error "$cell: no $layer track at y = [expr {$y * 0.005}] um" }
    return $best
}

# Another fault's plant applied to the copy in dir (a fault of a block that places the other's cell): its plan.
proc faults::plant {name dir} {
    if {[info commands ::fault::${name}::plant] eq ""} { error "no fault $name (tests/faults/*/$name.tcl)" }
    ::fault::${name}::plant $dir
}

# Port labels of a cell: name -> {layer x0 y0 x1 y1}.
proc faults::mag_labels {file} {
    set labels {}
    foreach {- layer x0 y0 x1 y1 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} [signoff::read_file $file]] {
        dict set labels $name [list $layer $x0 $y0 $x1 $y1]
    }
    return $labels
}

# Pins a and b of `cell` (on one layer) joined by a box of that layer over both: a short LVS must see. Returns
# what must catch it.
proc faults::pin_short {dir cell a b} {
    set labels [mag_labels [file join $dir mag $cell.mag]]
    lassign [dict get $labels $a] layer ax0 ay0 ax1 ay1
    lassign [dict get $labels $b] layer2 bx0 by0 bx1 by1
    if {$layer ne $layer2} {error "$a and $b are on different layers ($layer, $layer2)"}
    set box [box [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
    magic_edit $dir $cell "$box\npaint $layer"
    dict create cell $cell gates lvs
}

# The wire of pin `pin` of `cell` cut 0.5 um inside the pin, across the wire on the pin's own layer: the pin is
# left floating, an open LVS must see. The pin sits on an edge of the layer's extent in the cell; the cut goes on
# the inner side. Returns what must catch it.
proc faults::pin_open {dir cell pin} {
    set mag [file join $dir mag $cell.mag]
    lassign [dict get [mag_labels $mag] $pin] layer x0 y0 x1 y1
    lassign [extent [mag_rects $mag $layer]] ex0 ey0 ex1 ey1
    if {$x1 == $ex1 || $x0 == $ex0} {
        set x [expr {$x1 == $ex1 ? $x0 - 100 : $x1 + 100}]
        set box [box [expr {$x - 30}] [expr {$y0 - 40}] [expr {$x + 30}] [expr {$y1 + 40}]]
    } elseif {$y1 == $ey1 || $y0 == $ey0} {
        set y [expr {$y1 == $ey1 ? $y0 - 100 : $y1 + 100}]
        set box [box [expr {$x0 - 40}] [expr {$y - 30}] [expr {$x1 + 40}] [expr {$y + 30}]]
    } else {
        error "pin $pin is not on an edge of its $layer"
    }
    magic_edit $dir $cell "$box\nerase $layer"
    dict create cell $cell gates lvs
}

# Magic edit of one cell of the copy (body runs with the cell loaded and $dir/mag as working folder), then a new
# GDS of that cell so both DRC decks and the guard check see the same edit; and of each cell of `parents` (cells
# that place it, whose own checks must see the edit too).
proc faults::magic_edit {dir cell body {parents {}}} {
    set mag [file join $dir mag]
    signoff::magic_run $dir edit_$cell [string map [list @MAG@ $mag @CELL@ $cell @BODY@ $body \
            @GDS@ [file join $dir gds $cell.gds] @MORE@ [gds_lines $dir $parents]] {
        cd @MAG@
        load @CELL@
        select top cell
        @BODY@
        save @CELL@
        gds write @GDS@
        @MORE@
    }]
}

# Magic lines that write a new GDS of each cell of `cells` from the copy's .mag files.
proc faults::gds_lines {dir cells} {
    join [lmap c $cells {string cat "load $c\ngds write " [file join $dir gds $c.gds]}] \n
}

# A new GDS of each cell of `cells` from the copy's .mag files (after edits of the files themselves).
proc faults::gds_rewrite {dir cells} {
    signoff::magic_run $dir gds_[join $cells _] "cd [file join $dir mag]\n[gds_lines $dir $cells]"
}

# Instance `inst` of `parent` (a .mag of the copy) moved onto `variant`, a copy of its cell's .mag under a new name:
# a fault planted in the variant then sits in that one instance only. Returns the variant's file.
proc faults::mag_variant {dir parent inst variant} {
    set pfile [file join $dir mag $parent.mag]
    set text [signoff::read_file $pfile]
    if {![regexp -line "^use (\\S+) +$inst\$" $text -> cell]} { error "fault: no instance $inst in $parent.mag" }
    file copy -force [file join $dir mag $cell.mag] [file join $dir mag $variant.mag]
    set text [regsub -line "^use $cell +$inst\$" $text "use $variant $inst"]
    set fh [open $pfile w]; puts -nonewline $fh $text; close $fh
    return [file join $dir mag $variant.mag]
}

# The Magic body that paints a metal1 bar 0.10 um (met1.2 asks 0.14 um) above the topmost metal1 bar of `cell`
# (its own metal1, in the copy): the longest tile at the top, or a via pad's 15 nm above it.
proc faults::bar_above_top {dir cell} {
    set rects [mag_rects [file join $dir mag $cell.mag] metal1]
    if {![llength $rects]} {error "$cell has no metal1 of its own"}
    set ytop [lindex [extent $rects] 3]
    set near [lmap r $rects {if {[lindex $r 3] >= $ytop - 10} {set r} else continue}]
    lassign [longest $near 0] x0 y0 x1 y1
    set y1 $ytop
    if {$x1 - $x0 < 400} {error "$cell: the top metal1 is no bar ([expr {($x1 - $x0) * 0.005}] um)"}
    return "[box $x0 [expr {$y1 + 20}] $x1 [expr {$y1 + 80}]]\npaint metal1"
}

# Box command text for a rectangle given in the internal units of the .mag files (5 nm; `box values` would read
# its arguments as lambda, twice that).
# Netlist faults. A netlist's lines (continuations joined) inside `.subckt CELL` .. `.ends`, each edit {INSTANCE
# SCRIPT} applied to the line of that instance: SCRIPT is a body of `apply {words ...}` returning the new words.
proc faults::edit_lines {lines cell edits} {
    set in 0
    set done {}
    set out {}
    foreach line $lines {
        set w0 [string tolower [lindex $line 0]]
        if {$w0 eq ".subckt" && [lindex $line 1] eq $cell} { set in 1 }
        if {$w0 eq ".ends"} { set in 0 }
        if {$in} {
            foreach e $edits {
                lassign $e inst script
                if {[string equal -nocase [lindex $line 0] $inst]} {
                    set line [join [apply [list words $script] $line] " "]
                    lappend done $inst
                }
            }
        }
        lappend out $line
    }
    foreach e $edits {
        if {[lindex $e 0] ni $done} { error "fault: no instance [lindex $e 0] in $cell" }
    }
    return $out
}

proc faults::netlist_lines {path} { split [regsub -all {\n\+} [signoff::read_file $path] " "] \n }

proc faults::write_lines {path head lines} {
    set fh [open $path w]
    puts $fh $head
    puts -nonewline $fh [join $lines \n]
    close $fh
}

# Edit instances of CELL in the netlist file PATH in place (see edit_lines).
proc faults::netlist_edit {path cell edits} {
    write_lines $path "* fault: instances of $cell edited" [edit_lines [netlist_lines $path] $cell $edits]
}

# Instance INST of PARENT moved onto VARIANT, a copy of CELL with EDITS applied (the other instances of CELL keep
# the good one): a fault in one instance of a shared subcell.
proc faults::netlist_variant {path parent inst cell variant edits} {
    set lines [netlist_lines $path]
    set copy {}
    set in 0
    foreach line $lines {
        set w0 [string tolower [lindex $line 0]]
        if {$w0 eq ".subckt" && [lindex $line 1] eq $cell} { set in 1; set line [lreplace $line 1 1 $variant] }
        if {$in} { lappend copy $line }
        if {$w0 eq ".ends"} { set in 0 }
    }
    if {![llength $copy]} { error "fault: no .subckt $cell" }
    set copy [edit_lines $copy $variant $edits]
    set lines [edit_lines $lines $parent [list [list $inst "lreplace \$words end end $variant"]]]
    write_lines $path "* fault: $inst of $parent on $variant" [concat $copy $lines]
}

# The words of a device line with parameter KEY (L=, W=) scaled by FACTOR.
proc faults::scale_param {words key factor} {
    set k [lsearch -nocase -glob $words $key=*]
    if {$k < 0} { error "fault: no $key= in '$words'" }
    set v [lindex [split [lindex $words $k] =] 1]
    lreplace $words $k $k "$key=[expr {$v * $factor}]"
}

proc faults::box {x0 y0 x1 y1} {
    return "box [join [lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [expr {$v * 0.005}]}]]"
}

# --- gates ----------------------------------------------------------------------------------------------------

proc faults::state {ok broken} {
    expr {$broken ? "ERROR" : ($ok ? "PASS" : "FAIL")}
}

proc faults::gate_drc_magic {cell dir} {
    lassign [drc_magic::run $cell [file join $dir mag] [file join $dir reports drc_magic_$cell.txt]] ok count
    list [faults::state $ok [expr {$count < 0}]] count=$count
}

proc faults::gate_drc_klayout {cell dir} {
    lassign [drc_klayout::run $cell [file join $dir gds $cell.gds] [file join $dir reports drc_klayout_$cell.txt]] \
        ok count
    list [faults::state $ok [expr {$count < 0}]] count=$count
}

# The layout of the copy against the copy's reference netlist (a fault may damage either).
proc faults::gate_lvs {cell dir} {
    set ref [file join $dir {*}[lrange [file split [cells::lvs_reference $cell]] 1 end]]
    lassign [lvs::run $cell [file join $dir mag] $ref [file join $dir ext] [file join $dir reports lvs_$cell.txt]] ok reason
    list [faults::state $ok [string match error:* $reason]] $reason
}

# Every guard unit the cell's signoff.tcl declares; the first that does not pass decides.
proc faults::gate_guard {cell dir} {
    variable flow
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set units [cells::guard_units $cell]
    if {![llength $units]} { return [list ERROR "cells/$cell/signoff.tcl declares no guard unit"] }
    foreach unit $units {
        set rc [catch {exec $python [file join $flow guard.py] [file join $dir gds $cell.gds] $cell $unit \
                           [file join $dir reports guard_${cell}_$unit.txt]} out]
        if {![regexp {VERDICT guard \S+ (PASS|FAIL) ([^\n]*)} $out -> state detail] || [string match error:* $detail]
            || ($state eq "PASS") == $rc} {
            return [list ERROR [string range $out 0 200]]
        }
        if {$state ne "PASS"} break
    }
    list $state $detail
}

# The spec row's bench on the copy's netlist of the cell (view sch, the row's first corner), its measure judged
# against the row's limits. Only a measured value decides: a bench that does not measure is an ERROR.
proc faults::gate_spec {cell dir id} {
    set row [spec::row $id]
    set bench [dict get $row bench]
    if {[catch {cells::bench_block $bench} block] || $block ne $cell} {
        return [list ERROR "spec row $id is not judged on a bench of $cell"]
    }
    set corner [lindex [spec::row_corners $row] 0]
    # the copy holds the view's netlist at its place under build/
    set netlist [file join $dir [file join {*}[lrange [file split [cells::bench_netlist sch $bench]] 1 end]]]
    # a bench that reads another bench's result reads the build's own one when that bench is of another block (not
    # the planted one); one of the same block runs first on the copy's netlist, and its result is read
    set ref {}
    set reads [dict get [cells::bench $bench] reads]
    set refs {}
    foreach r $reads {
        if {[cells::bench_block $r] eq $cell} {
            if {[catch {faults::bench_once $r $corner $netlist $dir {}} refres]} {
                return [list ERROR "bench $r (read by $bench) did not measure: $refres"]
            }
            lappend refs $refres
        } else {
            lappend refs [verdict::result_path sch $r $corner]
        }
    }
    # one bench read: -ref is its file; several: the list (flow/bench.tcl)
    if {[llength $reads] == 1} { set ref [list -ref [lindex $refs 0]] } elseif {[llength $reads]} { set ref [list -ref $refs] }
    if {[catch {faults::bench_once $bench $corner $netlist $dir $ref} result]} {
        return [list ERROR "bench did not measure: $result"]
    }
    faults::judge_result $row $result
}

# A bench at a corner on the copy's netlist, into the copy's results/sch/<bench>/<corner>.txt, once: a copy is made
# afresh for each fault (and each worker's baseline), so a result already in it was made by another gate of the same
# copy in this run (settle_en and ripple share theirs; a sweep and the enable bench it reads). Returns the result.
proc faults::bench_once {bench corner netlist dir ref} {
    set result [file join $dir results sch $bench $corner.txt]
    if {![file exists $result]} {
        bench::run $bench sch $corner -netlist $netlist {*}$ref -rundir [file join $dir runs sch $bench $corner] \
            -result $result
    }
    return $result
}

# A spec row's measure in a result file judged against the row's limits: {state detail}; a figure that is no number
# is an ERROR (only a measured value decides).
proc faults::judge_result {row result} {
    set measure [dict get $row measure]
    set value [verdict::field [spec::read_result $result] $measure missing]
    set detail "$measure=$value limits=\[[dict get $row lo],[dict get $row hi]\]"
    if {![verdict::is_number $value]} { return [list ERROR $detail] }
    list [verdict::judge $value $row] $detail
}

# --- runner ---------------------------------------------------------------------------------------------------

# The gate's verdict on the untouched copy, run once per (gate, cell); where make holds the same check of the build's
# own views up to date (faults::built_baseline), that one is read instead.
proc faults::baseline {cell gate} {
    variable baseline
    variable root
    variable baseline_name
    if {![dict exists $baseline $gate,$cell]} {
        set built [faults::built_baseline $gate $cell]
        if {[llength $built]} {
            dict set baseline $gate,$cell $built
        } else {
            set dir [file join $root $baseline_name]
            if {![file isdirectory $dir]} {faults::copy $baseline_name}
            dict set baseline $gate,$cell [faults::gate $gate $cell $dir]
        }
    }
    dict get $baseline $gate,$cell
}

# The gate's verdict on the build's own views, read from what make made of them: the DRC, LVS and guard reports of
# the cell, or the bench result a spec gate judges. The untouched copy is a copy of those views and runs the same
# check, so make's product gives the same verdict without running it again, provided make holds it up to date
# (`make -q` on each file: its sources, deck, flow and spec tables no newer). {} when it does not: the copy is run.
proc faults::built_baseline {gate cell} {
    set arg [lassign [split $gate :] kind]
    set top $::spec::top
    switch -- $kind {
        drc_magic - drc_klayout - lvs { set files [list [file join $top build reports ${kind}_$cell.txt]] }
        guard {
            set units [cells::guard_units $cell]
            if {![llength $units]} { return {} }
            set files [lmap u $units {file join $top build reports guard_${cell}_$u.txt}]
        }
        spec {
            if {[catch {spec::row $arg} row]} { return {} }
            set files [list [verdict::result_path sch [dict get $row bench] [lindex [spec::row_corners $row] 0]]]
        }
        default { return {} }
    }
    foreach f $files {
        if {![file exists $f]} { return {} }
        # make in the build runs on its own, not as a part of the make that runs faults (no jobserver, no variables)
        if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -q -C $top [file normalize $f] 2>/dev/null}]} {
            return {}
        }
    }
    if {$kind eq "spec"} {
        lassign [faults::judge_result $row [lindex $files 0]] state detail
        if {$state eq "ERROR"} { return {} }
        return [list $state "$detail (make's own result [files::rel [lindex $files 0]])"]
    }
    set state PASS
    set details {}
    foreach f $files {
        if {![regexp -line {^VERDICT \S+ \S+ (PASS|FAIL) ?(.*)$} [files::read $f] -> st detail]} { return {} }
        lappend details "[file tail $f]: $detail"
        if {$st ne "PASS"} { set state FAIL }
    }
    return [list $state "[join $details {; }] (make's own report)"]
}

# A gate by name: G or G:arg.
proc faults::gate {gate cell dir} {
    set arg [lassign [split $gate :] kind]
    faults::gate_$kind $cell $dir {*}$arg
}

# The gates the record of what is not built yet (spec/unbuilt.tsv) lists as not catching a fault yet (entries whose
# built_when is caught:<fault>/<gate>): {fault {gate ...} ...}. Such a miss prints a LISTED line (no verdict: it
# stands on the unmet list instead); every other miss fails.
proc faults::listed {} {
    set out [dict create]
    foreach e [record::unbuilt] {
        if {![regexp {^caught:(\S+)$} [dict get $e built_when] -> arg]} continue
        lassign [cells::split_caught $arg] fault gate
        dict lappend out $fault $gate
    }
    return $out
}

# Returns the verdict lines of one fault of a block.
proc faults::run {block name} {
    if {[catch {
        set dir [faults::copy $name]
        set snap [faults::snapshot $dir]
        set plan [faults::plant $name $dir]
    } err]} {
        return [list "VERDICT fault $name FAIL missed by - planting broke: $err"]
    }
    # every file the plant wrote is marked as a planted copy before a gate sees it
    if {[catch {
        set written [faults::written $dir $snap]
        if {![llength $written]} { error "the plant wrote nothing into its copy" }
        set what [cells::fault_what $name]
        foreach f $written {
            faults::mark [file join $dir $f] $block $name $what
            if {![faults::has_mark [file join $dir $f] $block $name]} { error "$f carries no marker after marking" }
        }
    } err]} {
        return [list "VERDICT fault $name FAIL missed by - marking the planted copy broke: $err"]
    }
    set cell [dict get $plan cell]
    set match [expr {[dict exists $plan match] ? [dict get $plan match] : ""}]
    set listed [expr {[dict exists [faults::listed] $name] ? [dict get [faults::listed] $name] : {}}]
    set lines {}
    foreach gate [dict get $plan gates] {
        lassign [faults::baseline $cell $gate] bstate bdetail
        lassign [faults::gate $gate $cell $dir] state detail
        if {$bstate ne "PASS"} {
            lappend lines "VERDICT fault $name FAIL missed by $gate: the untouched $cell does not pass\
                ([string tolower $bstate]: $bdetail)"
        } elseif {$state eq "FAIL" && [regexp -- $match $detail]} {
            lappend lines "VERDICT fault $name PASS caught by $gate $detail"
        } elseif {$state eq "PASS" && $gate in $listed} {
            lappend lines "LISTED fault $name missed by $gate ($detail): a listed miss, on the unmet list (spec/unbuilt.tsv)"
        } else {
            lappend lines "VERDICT fault $name FAIL missed by $gate ([string tolower $state]: $detail)"
        }
    }
    return $lines
}

# The estimated cost of judging one fault, in seconds, to deal the faults out: each bench its spec gates run on
# the copy (the gate's bench and the benches of the same block it reads, each once) at the sim_s of make's own
# result at that corner (default_s where there is none), plus default_s for a fault with no spec gate (DRC, LVS,
# guard). The gates are read from the fault file's text (its `cell C gates {...}` or `cell C gates G`); a weight only: the verdicts never use it.
proc faults::cost {block name {default_s 20.0}} {
    set file [file join $::cells::faults_root $block $name.tcl]
    set gates {}
    if {[file exists $file]} { regexp {cell\s+\S+\s+gates\s+(\{[^\}]*\}|\S+)} [files::read $file] -> gates }
    set gates [string trim $gates "{}"]
    set benches {}
    foreach g $gates {
        if {![regexp {^spec:(\S+)$} $g -> id] || [catch {spec::row $id} row]} continue
        set todo [list [list [dict get $row bench] [lindex [spec::row_corners $row] 0]]]
        while {[llength $todo]} {
            set todo [lassign $todo bc]
            if {$bc in $benches} continue
            lappend benches $bc
            lassign $bc b c
            if {[catch {dict get [cells::bench $b] reads} reads]} continue
            foreach r $reads {
                if {![catch {cells::bench_block $r} rb] && $rb eq $block} { lappend todo [list $r $c] }
            }
        }
    }
    set s [expr {[llength $benches] ? 0.0 : $default_s}]
    foreach bc $benches {
        lassign $bc b c
        set f [verdict::result_path sch $b $c]
        set t $default_s
        if {[file exists $f] && [regexp -line {^sim_s ([0-9.]+)$} [files::read $f] -> v]} { set t $v }
        set s [expr {$s + $t}]
    }
    return $s
}

# The faults of `todo` ({block name} each) in groups of one worker process each (tclsh faults.tcl -worker K NAME
# ...), each with its own untouched copy (baseline_K); returns their verdict lines in the order of `todo`. The
# faults are dealt out one by one, the costliest first (faults::cost), each to the worker with the least cost so
# far: one block's spec faults (the detector's take minutes each) would otherwise hold one worker while the other
# idles. A baseline the build holds up to date is read from make's product (faults::built_baseline); one it does
# not is made once per worker. A worker that dies or prints no verdict for one of its faults gives that fault a
# FAIL line.
proc faults::deal {todo jobs} {
    set costs [lmap f $todo {list [faults::cost {*}$f] $f}]
    set groups [lrepeat $jobs {}]
    set load [lrepeat $jobs 0.0]
    foreach cf [lsort -real -decreasing -index 0 $costs] {
        set least 0
        for {set k 1} {$k < $jobs} {incr k} {
            if {[lindex $load $k] < [lindex $load $least]} { set least $k }
        }
        lset load $least [expr {[lindex $load $least] + [lindex $cf 0]}]
        lset groups $least [concat [lindex $groups $least] [list [lindex $cf 1 1]]]
    }
    return $groups
}

proc faults::parallel {todo jobs} {
    set groups [faults::deal $todo $jobs]
    set names [lmap f $todo {lindex $f 1}]
    set chans {}
    set k 0
    foreach g $groups {
        if {![llength $g]} continue
        lappend chans [open |[list [info nameofexecutable] [info script] -worker $k {*}$g 2>@1] r] $g
        incr k
    }
    set out [dict create]
    foreach {ch g} $chans {
        set text [read $ch]
        set broken [catch {close $ch} err]
        foreach n $g {
            set lines [regexp -all -inline -line "^(?:VERDICT|LISTED) fault $n .*\$" $text]
            if {![llength $lines]} {
                set lines [list "VERDICT fault $n FAIL missed by - its worker gave no verdict\
                    ([expr {$broken ? [string range $err 0 200] : "exit 0"}])"]
            }
            dict set out $n $lines
        }
    }
    return [concat {*}[lmap n $names {dict get $out $n}]]
}

if {[signoff::is_main [info script]]} {
    set signoff::quiet 1
    # a fault file that breaks the form stops the run: no fault is skipped
    if {[catch {cells::faults} declared]} {
        set line "VERDICT fault - FAIL the planted faults could not be found: $declared"
        puts $line
        files::write [signoff::path build reports faults.txt] "$line\n"
        exit 1
    }
    set names [lmap f $declared {lindex $f 1}]
    # -j N: N worker processes (make test runs this step alone); -worker K: one of them
    set jobs 1
    set worker ""
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            -j      { set jobs [lindex $argv 1] }
            -worker { set worker [lindex $argv 1] }
            default { puts stderr "faults: unknown option [lindex $argv 0]"; exit 2 }
        }
        set argv [lrange $argv 2 end]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "faults: -j takes a count"; exit 2 }
    foreach name $argv {
        if {$name ni $names} { puts stderr "faults: no fault '$name' (declared: [join $names { }])"; exit 2 }
    }
    set todo [lmap f $declared {if {[llength $argv] && [lindex $f 1] ni $argv} continue else {set f}}]
    if {$worker ne ""} {
        set faults::baseline_name baseline_$worker
        file delete -force [file join $faults::root $faults::baseline_name]
        foreach f $todo {
            foreach line [faults::run {*}$f] { puts $line; flush stdout }
        }
        exit 0
    }
    foreach d [glob -nocomplain -directory $faults::root baseline*] { file delete -force $d }
    set all {}
    if {$jobs > 1 && [llength $todo] > 1} {
        set all [faults::parallel $todo $jobs]
        foreach line $all { puts $line }
    } else {
        foreach f $todo {
            foreach line [faults::run {*}$f] {
                puts $line
                flush stdout
                lappend all $line
            }
        }
    }
    if {![llength $all]} { lappend all "VERDICT fault - FAIL no fault defined under tests/faults/<block>/" }
    # no marker of a planted copy may reach the product's views
    lappend all [faults::product_verdict]
    puts [lindex $all end]
    files::write [signoff::path build reports faults.txt] "[join $all \n]\n"
    exit [expr {[lsearch -regexp $all {^VERDICT \S+ \S+ FAIL }] >= 0}]
}
