# release.tcl: tags a release (make release TAG=v1) only when the unmet list is empty.
# Run:  tclsh flow/release.tcl TAG ?-results DIR?
# Refuses (exit 1, says why) without a tag, while anything of the specification is not built yet (spec/unbuilt.tsv),
# or while the unmet list (flow/unmet.tcl) holds a row other than one whose every miss is a listed one judged out of
# reach (spec/misses.tsv: state out-of-reach, three recorded attempts).
source [file join [file dirname [info script]] unmet.tcl]

namespace eval release {}

proc release::main {argv} {
    set tag ""
    set dir ""
    while {[llength $argv]} {
        set argv [lassign $argv arg]
        if {$arg eq "-results"} {
            set argv [lassign $argv dir]
        } else {
            set tag $arg
        }
    }
    # a release stands on the full form: every row at every corner of both views (CI runs a short form)
    if {[spec::short_form]} {
        puts "release: refused: CI is set, so the extracted view was judged at [spec::cond ci_pex_corners] only"
        exit 1
    }
    if {[catch {unmet::check_records} err]} { puts "release: refused: $err"; exit 1 }
    set list [lmap u [unmet::rows $dir] {if {[dict get $u out_of_reach]} continue else {set u}}]
    set items [record::open_items [record::unbuilt]]
    if {[llength $list] || [llength $items]} {
        puts "release: refused: [llength $list] figure(s) unmet, [llength $items] item(s) not built:"
        foreach u $list { puts "  [dict get $u id]: [dict get $u why]" }
        foreach e $items { puts "  [dict get $e item] ([dict get $e kind]): not built yet: [dict get $e reason]" }
        puts "release: see make unmet"
        exit 1
    }
    if {$tag eq ""} { puts "release: refused: no tag (make release TAG=...)"; exit 1 }
    if {[catch {exec git -C $::spec::top tag $tag 2>@1} msg]} {
        puts "release: refused: git tag $tag failed: $msg"
        exit 1
    }
    puts "release: tagged $tag"
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    release::main $argv
}
