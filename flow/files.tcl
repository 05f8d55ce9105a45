# files.tcl: whole-file writes for every report and result the flow makes. Sourced, never run.
#   files::write PATH TEXT    writes TEXT (as is, LF line ends) to PATH
#   files::read PATH          -> the text of PATH
#   files::rel PATH           -> PATH relative to the repository when inside it (so no host path reaches a report),
#                                else PATH normalized; a namespace may `namespace import ::files::rel`
#   files::commit             -> the commit of the sources (git rev-parse --short=10 HEAD), with -dirty appended when
#                                a tracked file outside docs/ differs from it (docs/ holds what make writes: the
#                                datasheet, the note, the plots); "none" outside a git checkout. Result headers
#                                carry it, and the reports name the run by it.
#   files::main SCRIPT USAGE N CMD   when SCRIPT was started directly (tclsh SCRIPT ARGS...): runs CMD ARGS... (at
#                                least N arguments, else USAGE and exit 2), prints `<result, relative>: written`;
#                                an error goes to stderr and exits 1. Sourced, it does nothing.
# make judges a target by its existence and time: a file written in place and cut short (a crash, a kill, a full
# disk) would stand as made. So the text goes to a temporary name beside PATH, renamed over PATH once complete:
# a reader sees the old file or the new one, never a part. The temporary name ends in .tmp, so no result glob
# (*.txt, *.spice) picks it up.
namespace eval files {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    namespace export rel
}

proc files::write {path text} {
    file mkdir [file dirname $path]
    set tmp $path.[pid].tmp
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $path
}

proc files::read {path} {
    set fh [open $path r]
    set text [::read $fh]
    close $fh
    return $text
}

proc files::commit {} {
    variable top
    variable commit
    if {[info exists commit]} { return $commit }
    if {[catch {exec git -C $top rev-parse --short=10 HEAD 2>/dev/null} hash]} { return [set commit none] }
    if {[catch {exec git -C $top status --porcelain --untracked-files=no -- . :!docs 2>/dev/null} changed]} { set changed ? }
    return [set commit [commit_text $hash $changed]]
}

# The commit a result names: the short hash, with -dirty when tracked files outside docs/ changed. Plain strings:
# an expr would take a hash of digits and one e (26e5595112) for a number and give back Inf.
proc files::commit_text {hash changed} {
    if {$changed eq ""} { return $hash }
    return "$hash-dirty"
}

proc files::rel {path} {
    variable top
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} { return [string range $path [string length $top/] end] }
    return $path
}

proc files::main {script usage n cmd} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} return
    if {[llength $::argv] < $n} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch { {*}$cmd {*}$::argv } msg]} {
        puts stderr $msg
        exit 1
    }
    puts "[rel $msg]: written"
}
