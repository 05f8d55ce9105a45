# datasheet.tcl: writes docs/datasheet.md, the committed short report (make datasheet; part of make).
# Run:  tclsh flow/datasheet.tcl ?-o FILE? ?-results DIR?
# The intro is docs/datasheet_intro.md (what this release is), as written; then the run line (run_line: the command,
# the form, the commit of the sources the results were made on, the corners and the Monte Carlo seed, all read from
# the result files' headers). Every spec row of the circuit's figures (kinds binding, stretch, derived): its limit,
# min / typ (tt) / max over the row's corners for sch and pex side by side, worst margin to the limit, and pass /
# fail (listed in the record of known misses, spec/misses.tsv, or not) / unmet; then the corners and the Monte Carlo
# seed and runs. The method cross-checks (kind xcheck) are gates too, with a report of their own
# (flow/xcheck_report.tcl). No dates and no host paths: a re-run without change gives the same file.
source [file join [file dirname [info script]] unmet.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] plot.tcl]

namespace eval datasheet {
    # the kinds of the circuit's figures; the other kind, xcheck, judges the methods
    variable kinds {binding stretch derived}
}

proc datasheet::num {v} {
    if {![verdict::is_number $v]} { return $v }
    return [format %.4g $v]
}

proc datasheet::cell {text} { return [string map {| \\|} $text] }

# The measured values of one view over the row's corners, sorted, and the one at tt ('-' when not measured).
proc datasheet::values {checks view} {
    set values {}
    set typ -
    foreach c $checks {
        if {[dict get $c view] ne $view || ![verdict::is_number [dict get $c value]]} continue
        lappend values [dict get $c value]
        if {[dict get $c corner] eq "tt"} { set typ [num [dict get $c value]] }
    }
    return [list [lsort -real $values] $typ]
}

# "min / typ / max" of one view over the row's corners (typ = tt); '-' where nothing was measured.
proc datasheet::spread {checks view} {
    lassign [values $checks $view] values typ
    if {![llength $values]} { return "-" }
    return "[num [lindex $values 0]] / $typ / [num [lindex $values end]]"
}

# Worst distance to the limit in force over every measured (view, corner); negative = outside the limit.
proc datasheet::margin {row checks} {
    set worst ""
    foreach c $checks {
        set v [dict get $c value]
        if {![verdict::is_number $v]} continue
        foreach {bound sign} [list [dict get $row lo] 1 [dict get $row hi] -1] {
            if {$bound eq ""} continue
            set m [expr {$sign * ($v - $bound)}]
            if {$worst eq "" || $m < $worst} { set worst $m }
        }
    }
    if {$worst eq ""} { return "-" }
    return "[format %.3g $worst] [dict get $row unit]"
}

proc datasheet::status {row checks} {
    set kind [dict get $row kind]
    if {![verdict::has_bench $row]} { return [expr {$kind eq "stretch" ? "not measured" : "unmet (no bench yet)"}] }
    set out 0
    set listed 0
    set missing 0
    foreach c $checks {
        switch -- [verdict::state $c] {
            PASS    {}
            LISTED  { incr listed }
            default { if {[verdict::is_number [dict get $c value]]} { incr out } else { incr missing } }
        }
    }
    set n [llength $checks]
    set ok [expr {$out + $listed + $missing == 0}]
    # a view the block cannot have yet (pending: cells::view_state) keeps the row unmet however the others fare
    set pending [cells::pending_views $row]
    set later [expr {[llength $pending] ? "; [join $pending ,] not built yet" : ""}]
    if {$kind eq "stretch"} { return "[expr {$ok ? "met" : "not met"}]$later" }
    if {$ok && $later ne ""} { return "unmet: $n of $n pass$later" }
    if {$ok} { return "pass ($n of $n)" }
    set why {}
    if {$out} { lappend why "$out of $n failing, not in spec/misses.tsv" }
    if {$listed} { lappend why "$listed of $n listed misses (spec/misses.tsv)" }
    if {$missing} { lappend why "$missing of $n not measured" }
    return "fail (unmet): [join $why {, }]$later"
}

# The line that names the run behind a report's figures: the command and form (make's full form, or CI's short
# form), the commit(s) of the sources the result files were made on (their headers' commit), the corners judged
# per view, and the Monte Carlo seed and runs. Read from the result files of the given rows' checks.
proc datasheet::run_line {rows dir} {
    set commits [dict create]
    set corners [dict create sch {} pex {}]
    set seeds {}
    set levels [dict create]
    foreach row $rows {
        if {![verdict::has_bench $row]} continue
        foreach c [checks $row $dir] {
            set path [verdict::result_path [dict get $c view] [dict get $row bench] [dict get $c corner] $dir]
            if {![file exists $path] || [catch {spec::read_result $path} res]} continue
            dict incr commits [verdict::field $res commit unknown]
            dict lappend corners [dict get $c view] [dict get $c corner]
            # a stepped bench's levels (levels_n of level_step_db), which the short form thins
            if {[dict exists $res levels_n] && [dict exists $res level_step_db]} {
                dict set levels "[dict get $row bench] [dict get $c view]: [verdict::field $res levels_n ?] levels of\
                    [num [verdict::field $res level_step_db ?]] dB" 1
            }
            if {![catch {cells::bench [dict get $row bench]} info] && [dict get $info mc]} {
                # a bench that ran further seeds (flow/bench.tcl, `seeds`) names them all, with the runs at each
                if {[dict exists $res seeds] && [llength [split [dict get $res seeds] ,]] > 1} {
                    set rs [lsort -unique [split [verdict::field $res seed_runs ?] ,]]
                    set each [expr {[llength $rs] == 1 ? "[lindex $rs 0] runs each" : "runs [verdict::field $res seed_runs ?]"}]
                    lappend seeds "seeds [join [split [dict get $res seeds] ,] {, }] ($each)"
                } else {
                    set runs [expr {[dict exists $res runs] ? " ([dict get $res runs] runs)" : ""}]
                    lappend seeds "seed [verdict::field $res seed ?]$runs"
                }
            }
        }
    }
    set ids [lmap c [spec::corners] {dict get $c id}]
    set where {}
    foreach view {sch pex} {
        set cs [lmap id $ids {if {$id in [dict get $corners $view]} {set id} else continue}]
        lappend where "$view [expr {[llength $cs] ? [join $cs { }] : "none"}]"
    }
    if {![dict size $commits]} {
        set src "no result file"
    } elseif {[dict size $commits] == 1} {
        set src "sources at commit [lindex [dict keys $commits] 0]"
    } else {
        set src "sources at commits [join [lmap {k n} $commits {string cat $k " (" $n " results)"}] {, }]"
    }
    set seeds [lsort -unique $seeds]
    set mc [expr {[llength $seeds] ? "Monte Carlo [join $seeds {, }]" : "seed none (no Monte Carlo result)"}]
    set form [expr {[spec::short_form] ? "`CI=true make` (CI's short form: the extracted view at\
        [spec::cond ci_pex_corners] only)" : "`make` (full form: every spec corner of both views)"}]
    set lv [expr {[dict size $levels] ? ", levels [join [lsort [dict keys $levels]] {; }]" : ""}]
    return "Run: $form, $src, corners [join $where {; }]$lv, $mc."
}

# The row's checks over its views and corners (none when it has no bench).
proc datasheet::checks {row dir} {
    return [expr {[verdict::has_bench $row] ? [verdict::row_checks $row {} $dir] : {}}]
}

# Every row with a bench at every spec corner: "sch / pex" in each cell ('-' where the view was not judged or the
# corner is not the row's), the schematic beside the extracted layout.
proc datasheet::per_corner {rows dir} {
    set corners [lmap c [spec::corners] {dict get $c id}]
    set out [list "" "## Per corner" "" "Each row with a bench at each spec corner, schematic / extracted, in the row's unit." ""]
    lappend out "| id | unit | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"
    foreach row $rows {
        if {![verdict::has_bench $row]} continue
        set at [dict create]
        foreach c [checks $row $dir] { dict set at [dict get $c corner],[dict get $c view] [num [dict get $c value]] }
        set cells {}
        foreach corner $corners {
            set pair {}
            foreach view {sch pex} {
                lappend pair [expr {[dict exists $at $corner,$view] ? [dict get $at $corner,$view] : "-"}]
            }
            lappend cells [join $pair { / }]
        }
        lappend out "| [dict get $row id] | [cell [dict get $row unit]] | [join $cells { | }] |"
    }
    return $out
}

# The blocks' figures that feed the binding rows (spec/feeds.tsv), over the fed row's corners, each view: what the
# signed-off blocks already give the tile's binding figures.
proc datasheet::feeds {dir} {
    set path [spec::path feeds.tsv]
    if {![file exists $path]} { return {} }
    set out [list "" "## What the blocks give the binding rows" "" "From spec/feeds.tsv: a block's figure beside the\
        binding row it feeds, min / typ (tt) / max over that row's corners (sch, pex)." ""]
    lappend out "| binding | limit | row | figure | what | sch min / typ / max | pex min / typ / max |" \
        "|---|---|---|---|---|---|---|"
    foreach f [spec::read_tsv $path] {
        set b [spec::row [dict get $f binding]]
        set row [spec::row [dict get $f row]]
        set cells [list [dict get $b id] [verdict::limit_text [dict get $b lo] [dict get $b hi] [dict get $b unit]] \
                       [dict get $row id] [dict get $f figure] [dict get $f what]]
        foreach view {sch pex} {
            if {$view ni [spec::row_views $row]} { lappend cells n/a; continue }
            set checks {}
            foreach corner [spec::row_corners $row] {
                set res [verdict::result_path $view [dict get $row bench] $corner $dir]
                set v -
                if {[file exists $res]} { set v [verdict::field [spec::read_result $res] [dict get $f figure] -] }
                lappend checks [dict create view $view corner $corner value $v]
            }
            lappend cells [spread $checks $view]
        }
        lappend out "| [join [lmap c $cells {cell $c}] { | }] |"
    }
    return $out
}

# The size of a layout cell as its build printed it (build/logs/magic_<cell>.log, "magic_build: <cell> W x H um",
# written only when the build succeeded): {W H} in um, or {} when there is none.
proc datasheet::layout_size {cell} {
    set log [file join $::spec::top build logs magic_$cell.log]
    if {![file exists $log] || ![regexp -line "^magic_build: $cell (\\S+) x (\\S+) um\$" [files::read $log] -> w h]} {
        return {}
    }
    return [list $w $h]
}

# The layouts of the blocks the spec rows measure, each with its area, a block that places others beside the sum of
# theirs; then each area row of the spec (unit mm2), with its limit: the tile's (area_x) is judged on the tile, which
# is not built while spec/unbuilt.tsv says so.
proc datasheet::areas {} {
    set blocks {}
    foreach r [spec::rows] {
        if {[catch {cells::bench_block [dict get $r bench]} b] || ![cells::is_layout $b] || $b in $blocks} continue
        lappend blocks $b
    }
    set out [list "" "## Area" "" "The layouts of the blocks the spec rows measure, as \`make layout\` drew them\
        (build/logs/magic_<cell>.log); a block that places others beside the sum of their areas." ""]
    lappend out "| layout | width (um) | height (um) | area (mm2) | places | sum of their areas (mm2) |" "|---|---|---|---|---|---|"
    foreach b [lsort $blocks] {
        set size [layout_size $b]
        if {![llength $size]} { lappend out "| $b | no layout built | | | | |"; continue }
        lassign $size w h
        set placed [lmap c [cells::subcells $b] {if {$c in $blocks} {set c} else continue}]
        set sum 0.0
        foreach c $placed {
            set sz [layout_size $c]
            if {![llength $sz]} { set sum ""; break }
            set sum [expr {$sum + [lindex $sz 0] * [lindex $sz 1] * 1e-6}]
        }
        set sumtext [expr {![llength $placed] ? "" : ($sum eq "" ? "not all built" : [format %.4f $sum])}]
        lappend out "| $b | $w | $h | [format %.4f [expr {$w * $h * 1e-6}]] | [join $placed {, }] | $sumtext |"
    }
    foreach r [spec::rows] {
        if {[dict get $r unit] ne "mm2"} continue
        lappend out "" "[dict get $r id] ([dict get $r kind], [dict get $r block]): [dict get $r figure],\
            limit [verdict::limit_text [dict get $r lo] [dict get $r hi] mm2];\
            [expr {[verdict::has_bench $r] ? "judged in the table above" : "not measured: no [dict get $r block] layout yet (spec/unbuilt.tsv)"}]."
    }
    return $out
}

# The plots of make plots (docs/plots/index.tsv), linked relative to docs/.
proc datasheet::plots {} {
    set dir [file join $::spec::top docs plots]
    set list [plot::index $dir]
    set out [list "" "## Plots" ""]
    if {![llength $list]} { return [concat $out [list "No plots yet (make plots)."]] }
    foreach item $list {
        lassign $item png caption
        lappend out "- [cell $caption]: !\[[file rootname $png]\](plots/$png)"
    }
    return $out
}

proc datasheet::text {dir} {
    variable kinds
    set rows [lmap r [spec::rows] {if {[dict get $r kind] in $kinds} {set r} else continue}]
    set out {}
    lappend out "# iprssi_tile datasheet" ""
    lappend out [string trim [files::read [file join $::spec::top docs datasheet_intro.md]]] ""
    lappend out "Written by \`make datasheet\` (flow/datasheet.tcl) from spec/spec.tsv and the result files under\
        build/results/; do not edit by hand. The method cross-checks (spec rows of kind xcheck) are gates too; their\
        report is docs/xcheck.md." ""
    lappend out [run_line $rows $dir] ""
    lappend out "Unmet rows: [llength [unmet::rows $dir]]; not built yet: [llength [record::open_items [record::unbuilt]]]\
        (the list with reasons: \`make unmet\`)." ""
    lappend out "## Figures" ""
    lappend out "Values over the row's corners as min / typ (tt) / max, in the row's unit. sch: xschem netlist;\
        pex: RC-extracted layout; n/a: the row is not judged on that view. Limit: the row's one limit (spec/spec.tsv;\
        a limit never changes once set). Margin: worst distance to the limit over every measured view and corner\
        (negative: outside). A miss listed in spec/misses.tsv is a known one (its reason there); any other fails\
        make verdicts. Stretch rows are goals, not gates. 'not built yet': nothing runs the row's bench on that\
        view yet, by its entry in spec/unbuilt.tsv (the block has no layout, or its benches on the extracted view\
        are not built); the row stays unmet until they run." ""
    lappend out "| id | kind | figure | unit | limit | sch min / typ / max | pex min / typ / max | margin | status |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set unit [dict get $row unit]
        set checks [checks $row $dir]
        set cols [list [dict get $row id] [dict get $row kind] [dict get $row figure] $unit \
            [verdict::limit_text [dict get $row lo] [dict get $row hi] {}]]
        foreach view {sch pex} {
            if {$view ni [spec::row_views $row]} {
                lappend cols n/a
            } elseif {[cells::view_state $row $view] eq "pending"} {
                lappend cols "not built yet"
            } elseif {[cells::view_state $row $view] eq "missing"} {
                lappend cols "missing (no layout generator, no entry in spec/unbuilt.tsv)"
            } else {
                lappend cols [spread $checks $view]
            }
        }
        lappend cols [margin $row $checks] [status $row $checks]
        set cells {}
        foreach c $cols { lappend cells [cell [string trim $c]] }
        lappend out "| [join $cells { | }] |"
    }
    lappend out {*}[feeds $dir]
    lappend out {*}[areas]
    lappend out {*}[per_corner $rows $dir]
    lappend out {*}[plots]
    lappend out "" "## Corners" "" "From spec/corners.tsv (rc: res_high_po letter, then cap_mim letter)." ""
    lappend out "| id | fet | rc | temp (C) | vdd (V) | note |" "|---|---|---|---|---|---|"
    foreach c [spec::corners] {
        lappend out "| [join [lmap k {id fet rc temp vdd note} {cell [dict get $c $k]}] { | }] |"
    }
    lappend out "" "## Monte Carlo" ""
    lappend out "Set in spec/conditions.tsv: seed [spec::cond mc_seed], [spec::cond mc_runs] runs in make test." ""
    set seen {}
    foreach row [spec::rows] {
        set bench [dict get $row bench]
        if {[catch {cells::bench $bench} info] || ![dict get $info mc] || $bench in $seen} continue
        lappend seen $bench
        foreach view [spec::row_views $row] {
            foreach corner [spec::row_corners $row] {
                set path [verdict::result_path $view $bench $corner $dir]
                if {![file exists $path]} {
                    lappend out "- $bench, $view, $corner: no result file"
                    continue
                }
                set res [spec::read_result $path]
                set seed [verdict::field $res seed -]
                set runs [verdict::field $res runs -]
                lappend out "- $bench, $view, $corner: seed $seed, runs $runs"
            }
        }
    }
    return [join $out \n]\n
}

# The command line of a report script: ?-o FILE? ?-results DIR?; writes text_proc's text of DIR to FILE (default
# docs/<default>). Shared by datasheet.tcl and xcheck_report.tcl.
proc datasheet::report_main {name default text_proc argv} {
    set file [file join $::spec::top docs $default]
    set dir ""
    foreach {opt val} $argv {
        switch -- $opt {
            -o       { set file $val }
            -results { set dir $val }
            default  { puts stderr "usage: $name.tcl ?-o FILE? ?-results DIR?"; exit 2 }
        }
    }
    files::write $file [$text_proc $dir]
    puts "$name: wrote [verdict::show_path $file]"
}

proc datasheet::main {argv} { report_main datasheet datasheet.md datasheet::text $argv }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::main $argv
}
