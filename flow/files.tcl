# files.tcl: whole-file writes for every report and result the flow makes. Sourced, never run.
#   files::write PATH TEXT    writes TEXT (as is, LF line ends) to PATH
#   files::read PATH          -> the text of PATH
# make judges a target by its existence and time: a file written in place and cut short (a crash, a kill, a full
# disk) would stand as made. So the text goes to a temporary name beside PATH, renamed over PATH once complete:
# a reader sees the old file or the new one, never a part. The temporary name ends in .tmp, so no result glob
# (*.txt, *.spice) picks it up.
namespace eval files {}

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
