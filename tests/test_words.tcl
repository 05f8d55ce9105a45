# test_words.tcl: the project speaks in its own terms, cites papers by title and section, and names the run behind
# every figure table of docs/.
#   terms      no tracked file uses the word that calls a limit somebody's (a limit is the specification's,
#              spec/spec.tsv); the word is built here from two halves so that this file does not hold it
#   citations  no tracked file cites a paper by a number (the word reference, ref. or paper followed by a number) or
#              by its file name (the files of ../shared/refs/): a paper is cited by its title and section (the cases
#              below build their citations from pieces, so that this file holds none)
#   run_lines  every figure table of docs/*.md (a markdown table with a number in its body, but for tables of device
#              sizes: a W or L column) has a run line above it in the same file: `Run: ` with a backquoted command,
#              the form (full form, or CI's short form), the commit of the sources (hex, not dirty or unknown), the
#              corners and the seed (or "seed none"); docs/datasheet.md and docs/xcheck.md write theirs themselves
#              (flow/datasheet.tcl) and must hold one
#   cases      each rule flags a made-up text that breaks it and passes one that keeps it
# Run:  tclsh tests/test_words.tcl        (a step of make test)
# One VERDICT line per group; exit 1 on a miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name words
source [file join $top tests lib.tcl]

namespace eval words {
    variable term "bri[string cat e f]"
}

proc words::read {path} {
    set fh [open $path r]
    set text [::read $fh]
    close $fh
    return $text
}

# The lines of TEXT that use the term as a word (any case): "N: line".
proc words::term_lines {text} {
    variable term
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp -nocase "(^|\[^A-Za-z\])${term}(\[^A-Za-z\]|\$)" $line] ||
            [regexp -nocase "_${term}_|_${term}\\M|\\m${term}_" $line]} { lappend out "$n: [string range $line 0 119]" }
    }
    return $out
}

# Citations by number or by file name.
proc words::citation_lines {text names} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        # the word reference, ref. or paper and a number (not "reference 2 x 2 uA": a reference current)
        set hit [regexp -nocase {\mreferences? +(no\.? *)?[0-9]+\M(?! *x\M)|\mref\.? *[0-9]+\M|\mrefs?/[0-9]|\mpaper +[0-9]+\M|\mdocument +[0-9]{2,}\M} $line]
        foreach name $names { if {[string first $name $line] >= 0} { set hit 1 } }
        if {$hit} { lappend out "$n: [string range $line 0 119]" }
    }
    return $out
}

# A run line's missing parts (empty: it names the run).
proc words::run_line_errors {line} {
    set errs {}
    if {![regexp {^Run: } $line]} { return [list "not a run line"] }
    if {![regexp {`[^`]+`} $line]} { lappend errs "no backquoted command" }
    if {![regexp {full form|CI's short form} $line]} { lappend errs "no form (full form, or CI's short form)" }
    if {![regexp {\mcommits? [0-9a-f]{7,40}\M} $line] || [regexp {\-dirty|commits? unknown} $line]} {
        lappend errs "no commit of committed sources (hex, not dirty or unknown)"
    }
    if {![regexp {\mcorners\M} $line]} { lappend errs "no corners" }
    if {![regexp {\mseeds? [0-9]+|seed none} $line]} { lappend errs "no seed (or seed none)" }
    return $errs
}

# A table cell that holds figures: numbers with their units and separators only ("0.42", "5.98 / 6.00 / 6.02 dB",
# "0.35 .. 2", "39 uA"), not a text that happens to hold a number ("16 codes of 0.4 dB, the trim").
proc words::figure_cell {cell} {
    set units {V mV uV A mA uA nA pA Hz kHz MHz GHz s ms us ns ps dB dBV deg % pF fF F Ohm kOhm MOhm um um2 mm2 C K}
    set number 0
    foreach tok [split [string map {* "" ` "" / " " ( " " ) " " , " "} [string trim $cell]]] {
        if {$tok eq ""} continue
        if {[regexp {^[<>=~+-]*[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(.*)$} $tok -> - unit] && ($unit eq "" || $unit in $units)} {
            set number 1
            continue
        }
        if {$tok in $units || $tok in {.. - +- x < > <= >= ~}} continue
        return 0
    }
    return $number
}

# The figure tables of a markdown text without a valid run line above them: "line N: header".
proc words::table_errors {text} {
    set errs {}
    set run ""
    set lines [split $text \n]
    set i 0
    while {$i < [llength $lines]} {
        set line [lindex $lines $i]
        if {[regexp {^Run: } $line]} { set run $line }
        if {[string match |* $line] && [regexp {^\|[-| :]+\|\s*$} [lindex $lines [expr {$i + 1}]]]} {
            set header [lmap c [split [string trim $line |] |] {string trim $c}]
            set start $i
            set figures 0
            incr i 2
            while {$i < [llength $lines] && [string match |* [lindex $lines $i]]} {
                foreach c [split [string trim [lindex $lines $i] |] |] {
                    if {[figure_cell $c]} { set figures 1 }
                }
                incr i
            }
            if {$figures && "W" ni $header && "L" ni $header} {
                if {$run eq ""} {
                    lappend errs "line [expr {$start + 1}]: a figure table with no run line above it: [string range $line 0 80]"
                } else {
                    foreach e [run_line_errors $run] { lappend errs "line [expr {$start + 1}]: its run line: $e" }
                }
            }
            continue
        }
        incr i
    }
    return $errs
}

set tracked [split [string trim [exec git -C $top ls-files]] \n]
set text_files [lmap f $tracked {if {[regexp {\.(png|gds|gz)$} $f]} continue else {set f}}]
set ref_names {}
set refs [file normalize [file join $top .. shared refs]]
foreach f [glob -nocomplain -directory $refs *.txt] {
    if {[file tail $f] ne "INDEX.md"} { lappend ref_names [file tail $f] [file rootname [file tail $f]] }
}

set errs {}
foreach f $text_files {
    if {[catch {words::read [file join $top $f]} text]} continue
    foreach l [words::term_lines $text] { lappend errs "$f:$l" }
}
group terms $errs

set errs {}
foreach f $text_files {
    if {[catch {words::read [file join $top $f]} text]} continue
    foreach l [words::citation_lines $text $ref_names] { lappend errs "$f:$l" }
}
group citations $errs

set errs {}
foreach f [lsort [glob -directory [file join $top docs] *.md]] {
    foreach e [words::table_errors [words::read $f]] { lappend errs "[file tail $f] $e" }
}
foreach f {datasheet.md xcheck.md} {
    set path [file join $top docs $f]
    if {![file exists $path] || ![regexp -line {^Run: .*$} [words::read $path] line]} {
        lappend errs "docs/$f: no run line (flow/datasheet.tcl writes one)"
    } else {
        foreach e [words::run_line_errors $line] { lappend errs "docs/$f: $e" }
    }
}
group run_lines $errs

# The rules must bite.
set t $words::term
set good_run "Run: `make` (full form: every spec corner of both views), sources at commit 744b3aaed5, corners sch tt; pex tt, Monte Carlo seed 20261216 (30 runs)."
set table "| row | tt |\n|---|---|\n| ripple | 0.42 |"
set errs {}
foreach {name got want} [list \
    term_word        [llength [words::term_lines "the $t's limit"]] 1 \
    term_caps        [llength [words::term_lines "The [string toupper $t] says"]] 1 \
    term_ident       [llength [words::term_lines "set x_${t}_mv 1"]] 1 \
    term_none        [llength [words::term_lines "the specification's limit; briefly; a briefing"]] 0 \
    cite_number      [llength [words::citation_lines "after refer[string cat ence] 000 (Fig. 3)" {}]] 1 \
    cite_ref         [llength [words::citation_lines "as in re[string cat f]. 3" {}]] 1 \
    cite_file        [llength [words::citation_lines "see lee-song-nam-2009-x.txt" {lee-song-nam-2009-x.txt}]] 1 \
    cite_title       [llength [words::citation_lines "Lee, Song and Nam, A Fast RSSI ..., section III.2" {}]] 0 \
    table_no_run     [llength [words::table_errors "# x\n\n$table\n"]] 1 \
    table_run        [llength [words::table_errors "$good_run\n\n$table\n"]] 0 \
    table_sizes      [llength [words::table_errors "| dev | W | L |\n|---|---|---|\n| M1 | 2 | 0.5 |\n"]] 0 \
    table_names      [llength [words::table_errors "| fault | caught by |\n|---|---|\n| cut | drc |\n"]] 0 \
    table_text       [llength [words::table_errors "| bench | what |\n|---|---|\n| tb_x | 16 codes of 0.4 dB |\n"]] 0 \
    table_spread     [llength [words::table_errors "| row | sch |\n|---|---|\n| x | 5.98 / 6.00 / 6.02 |\n"]] 1 \
    cite_current     [llength [words::citation_lines "reference 2 x 2 uA, VR string 5 uA" {}]] 0 \
    run_no_commit    [llength [words::run_line_errors [string map {"commit 744b3aaed5" "commit unknown"} $good_run]]] 1 \
    run_dirty        [llength [words::run_line_errors [string map {744b3aaed5 744b3aaed5-dirty} $good_run]]] 1 \
    run_no_seed      [llength [words::run_line_errors [string map {"seed 20261216" ""} $good_run]]] 1 \
    run_no_form      [llength [words::run_line_errors [string map {"full form" ""} $good_run]]] 1 \
    run_no_command   [llength [words::run_line_errors [string map {` ""} $good_run]]] 1 \
    run_no_corners   [llength [words::run_line_errors [string map {corners places} $good_run]]] 1 \
    run_good         [llength [words::run_line_errors $good_run]] 0 \
] {
    if {($got > 0) != $want} { lappend errs "case $name: flagged=[expr {$got > 0}], want $want" }
}
group cases $errs

puts "test_words: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
