# Deliberate test bug: seg_pair's tap transistor XM2 drawn 10 % narrow (regenerated at 0.9 W).
# The device cell is made anew by the kit's generator with W x 0.9 and placed so that its gate contacts stay where
# they were (the generator centres the device, so a new W moves them): the wiring still fits, only the size is off.
# LVS of lvga_n2 must report it as a property error.
fault lvs_size {dir} {
    set mag [file join $dir mag]
    set text [signoff::read_file [file join $mag seg_pair.mag]]
    if {![regexp -line {^use (\S+)\s+XM2$\ntimestamp \S+\ntransform (.*)$} $text -> old transform]} {
        error "no instance XM2 in seg_pair"
    }
    set devtext [signoff::read_file [file join $mag $old.mag]]
    regexp -line {^string library (\S+)$} $devtext -> library
    regexp -line {^string gencell (\S+)$} $devtext -> gencell
    regexp -line {^string parameters (.*)$} $devtext -> params
    dict set params w [expr {[dict get $params w] * 0.9}]
    set log [signoff::magic_run $dir gencell [string map [list @MAG@ $mag @GEN@ ${library}::$gencell \
            @PARAMS@ [list $params]] {
        cd @MAG@
        set new [magic::gencell_makecell @GEN@ {*}@PARAMS@]
        writeall force $new
        puts "NEWCELL $new"
    }]]
    regexp -line {^NEWCELL (\S+)$} $log -> new
    set top_old [lindex [faults::extent [faults::mag_rects [file join $mag $old.mag] polycont]] 3]
    set top_new [lindex [faults::extent [faults::mag_rects [file join $mag $new.mag] polycont]] 3]
    set dy [expr {$top_old - $top_new}]
    lassign $transform a b c d e f
    set moved [list $a $b [expr {$c + $b * $dy}] $d $e [expr {$f + $e * $dy}]]
    set text [regsub -line "^use $old\\s+XM2\$\n(timestamp \\S+)\ntransform .*\$" $text \
                  "use $new  XM2\n\\1\ntransform $moved"]
    set fh [open [file join $mag seg_pair.mag] w]; puts -nonewline $fh $text; close $fh
    dict create cell lvga_n2 gates lvs match propert
}
