# bias_start_split.tcl: where bias's start-up time goes (issue 18). Runs tb_bias_start (and, with -benches,
# tb_bias_ramp and tb_bias_dc) on variants of bias's schematic netlist, each a copy of cells/bias/bias.spice with
# element lines replaced or added, and prints every reference's settling time per variant and corner.
#
#   tclsh hand/bias_start_split.tcl ?-variants LIST? ?-corners LIST? ?-benches LIST? ?-out DIR? ?-j N?
#     -variants  comma-separated names of the table below (default: all)
#     -corners   comma-separated spec corners (default tt,ss_hot)
#     -benches   comma-separated, of tb_bias_start tb_bias_ramp tb_bias_dc (default tb_bias_start)
#     -out       output folder (default build/bias_start): var/<variant>.spice, runs/ and results/ per variant,
#                summary.txt
#     -j         benches at once (default 2), each one ngspice on one thread
#     -base      the netlist the variants edit (default cells/bias/bias.spice). The variants' edits are written
#                against bias.spice as it stood before issue 18 drew its reference (commit e235f2b8c4): since then
#                its figures are reproduced with -base FILE, FILE that netlist (git show e235f2b8c4:cells/bias/bias.spice)
#     -loops     instead of the benches: the loop gain of the string loop and of the vcm buffer of each variant at
#                each corner (enabled, code 8, the bench loads), each loop broken at its amplifier's feedback gate by
#                a 1 kH inductor with a 1 F capacitor injecting the test signal (ideal elements, study only): unity-gain
#                frequency and phase margin; and a 2 uA current step pulled from vcm, then from sx (1 ns edges):
#                the largest excursion past the final value after the dip, in % of the dip (ringing)
#
# Every run is `tclsh flow/bench.tcl BENCH sch CORNER -netlist OUT/var/VARIANT.spice -rundir ... -result ...`, the
# bench's own deck and loads (c_vr, c_vcm of spec/conditions.tsv). A reference's time is the deck's `st` line (the
# last time it leaves its 1 % band, trapezoidal run) less t_en (tb_bias_start) or t90 (tb_bias_ramp).
# Study variants (no product): ideal_core and ng_free carry ideal controlled sources, cvr_off negative capacitors
# that cancel the bench's c_vr inside the netlist; ideal_core's levels are the op values of the base netlist at the
# corner (an op deck run by this script in OUT/op/CORNER, counts written as flow/ngspice.tcl writes them). `rc`
# (always run with ideal_core) is the VR string below sx alone (XRV0 .. XRV18 of bias.spice, c_vr on each tap)
# driven by an ideal step to V_x: the string's own 1 % time.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow spec.tcl]
source [file join $top flow ngspice.tcl]
source [file join $top flow corners.tcl]

namespace eval bss {
    # the netlist the variants edit (-base)
    variable base [file join $::top cells bias bias.spice]
    variable refs {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm}
    # name -> edits: {r NAME LINE} replaces the element NAME's line, {a LINE} adds a line before .ends
    variable edits
    set nf {sky130_fd_pr__nfet_01v8}
    set pf {sky130_fd_pr__pfet_01v8}
    set cvr_neg {}
    foreach k {0 1 2 3 4 5 6} { lappend cvr_neg [list a "Cneg$k vr$k vss -@c_vr@"] }
    # the tail mirrors off ng at a quarter of their gate area (L 0.5 um, W set for the same current at tt)
    set tails {}
    lappend tails [list r XMT1 "XMT1 ot ng vss vss $nf L=0.5 W=25 nf=2 m=1"]
    lappend tails [list r XMB1 "XMB1 bt ng vss vss $nf L=0.5 W=25 nf=2 m=1"]
    lappend tails [list r XMB7 "XMB7 vcm ng vss vss $nf L=0.5 W=22 nf=2 m=1"]
    set tails1 {}
    lappend tails1 [list r XMT1 "XMT1 ot ng vss vss $nf L=1 W=26 nf=2 m=1"]
    lappend tails1 [list r XMB1 "XMB1 bt ng vss vss $nf L=1 W=26 nf=2 m=1"]
    set miller {}
    lappend miller [list r XCB "XCB b2 bz sky130_fd_pr__cap_mim_m3_1 W=17 L=17 m=1"]
    lappend miller [list r XRZ "XRZ bz vcm vss sky130_fd_pr__res_high_po_0p35 L=24 mult=1 m=1"]
    set start {}
    lappend start [list r XMS1 "XMS1 pg su vss vss $nf L=1 W=0.42 nf=1 m=1"]
    lappend start [list r XMS2 "XMS2 su enb vdd vdd $pf L=10 W=0.42 nf=1 m=1"]
    lappend start [list r XMS3 "XMS3 su ng vss vss $nf L=2 W=16 nf=1 m=1"]
    # the VR string at 1.5 x its current (strips 2/3 as long), the ib mirrors narrowed to keep ib
    set string {}
    for {set k 0} {$k <= 21} {incr k} { lappend string [list l XRV$k {L=7 } {L=4.667 }] }
    lappend string [list l XRV22 {L=3.41 } {L=2.273 }]
    foreach k {0 1 2 3} { lappend string [list l XMO$k {W=3.6 } {W=2.6 }] }
    set ideal {}
    foreach {dev old new} {XMT1 {ot ng } {ot ngi } XMB1 {bt ng } {bt ngi } XMB7 {vcm ng } {vcm ngi } XMA2 {pp vx } {pp vxi }} {
        lappend ideal [list l $dev $old $new]
    }
    set free {}
    foreach {dev old new} {XMT1 {ot ng } {ot ngi } XMB1 {bt ng } {bt ngi } XMB7 {vcm ng } {vcm ngi }} {
        lappend free [list l $dev $old $new]
    }
    dict set edits base {}
    dict set edits cvr_off $cvr_neg
    dict set edits ng_free [concat $free [list {a "Engi ngi vss ng vss 1"}]]
    dict set edits ideal_core [concat $ideal [list {a "Engi ngi vss en vss @ng_over_vdd@"} {a "Evxi vxi vss en vss @vx_over_vdd@"}]]
    dict set edits ideal_core_cvr_off [concat [dict get $edits ideal_core] $cvr_neg]
    dict set edits tails $tails
    dict set edits tails_l1 $tails1
    dict set edits miller $miller
    dict set edits start $start
    dict set edits string $string
    dict set edits tails_l1_miller_start [concat $tails1 $miller $start]
    dict set edits tails_miller_start [concat $tails $miller $start]
    dict set edits tails_l1_string_miller_start [concat $tails1 $string $miller $start]
    # the start-up device from pg to ng (it charges ng directly, not through R3): no overshoot of V_x
    set start_ng [lreplace $start 0 0 [list r XMS1 "XMS1 pg su ng vss $nf L=0.5 W=1 nf=1 m=1"]]
    dict set edits tails_miller_start_ng [concat $tails $miller $start_ng]
    # MS2 twice as strong again (L 5 um): the start-up's release margin
    set strong [lreplace $start 1 1 [list r XMS2 "XMS2 su enb vdd vdd $pf L=5 W=0.42 nf=1 m=1"]]
    dict set edits tails_miller_start_ms2l5 [concat $tails $miller $strong]
    dict set edits ideal_core_string_miller [concat [dict get $edits ideal_core] $string $miller]
    # Issue 18's drawn reference (candidate H with the proposal; run with the netlist view as -base, the default):
    # one change each against it. h_e_feed: the pfet diode's feed as E had it (16/4 nf 2: 48 um2 more gate on pg);
    # h_ms1_l1: the start-up's pull-down at the proposal's L 1 um; h_mb7_w30: the vcm buffer's sink 30 um wide
    # (+36 % of its current); h_ms3_l05: the start-up's release device small (4/0.5); h_cvm, h_cvx0: 0.1 pF (a MiM
    # of 7 x 7 um, study only) on vm or on vx0, the extraction's sensitivity at those nodes
    dict set edits h_e_feed [list [list r XMPQ "XMPQ q pg vdd vdd $pf L=4 W=16 nf=2 m=1"]]
    dict set edits h_ms1_l1 [list [list r XMS1 "XMS1 pg su vss vss $nf L=1 W=0.42 nf=1 m=1"]]
    dict set edits h_mb7_w30 [list [list r XMB7 "XMB7 vcm ng vss vss $nf L=0.5 W=30 nf=2 m=1"]]
    dict set edits h_ms3_l05 [list [list r XMS3 "XMS3 su ng vss vss $nf L=0.5 W=4 nf=1 m=1"]]
    dict set edits h_cvm {{a "XCPVM vm vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1"}}
    dict set edits h_cvx0 {{a "XCPVX vx0 vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1"}}
    # A faster reference at about the same current budget (issue 18, after the drawn block's variants): h_sum2, the
    # summing network at half its impedance (every strip of R_a R_b R_g half as long; its feeds MPQ, MPX and the pfet
    # diode MPD twice as wide, so the current densities stay); h_core2, the beta multiplier at twice its current
    # (R1 and R3 half as long, MPA MPB MN1 MN2 twice as wide), its mirrors to the tails (XMT1 XMB1 XMB7) half as wide
    # and MPQ MPX twice as wide so that every other branch keeps its current; h_both, the two together
    set sum2 {}
    foreach {pre n l} {XRA 14 65.37 XRB 5 69.66 XRG 6 61.56} {
        for {set k 0} {$k <= $n} {incr k} { lappend sum2 [list l ${pre}_$k "L=$l " "L=[expr {$l / 2.0}] "] }
    }
    set feeds2 [list [list r XMPQ "XMPQ q pg vdd vdd $pf L=2 W=16 nf=2 m=1"] [list r XMPX "XMPX vm pg vdd vdd $pf L=4 W=16 nf=2 m=1"]]
    set mpd2 [list [list r XMPD "XMPD vss vss q q $pf L=4 W=32 nf=4 m=1"]]
    set core2 {}
    lappend core2 [list l XR1 {L=40 } {L=20 }] [list l XR3 {L=91 } {L=45.5 }]
    lappend core2 [list r XMPA "XMPA vx0 pg vdd vdd $pf L=4 W=32 nf=4 m=1"] [list r XMPB "XMPB pg pg vdd vdd $pf L=4 W=32 nf=4 m=1"]
    lappend core2 [list r XMN1 "XMN1 ng ng vss vss $nf L=2 W=16 nf=2 m=1"] [list r XMN2 "XMN2 pg ng ns vss $nf L=2 W=128 nf=16 m=1"]
    lappend core2 [list r XMT1 "XMT1 ot ng vss vss $nf L=0.5 W=12.5 nf=2 m=1"] [list r XMB1 "XMB1 bt ng vss vss $nf L=0.5 W=12.5 nf=2 m=1"]
    lappend core2 [list r XMB7 "XMB7 vcm ng vss vss $nf L=0.5 W=11 nf=2 m=1"]
    dict set edits h_sum2 [concat $sum2 $feeds2 $mpd2]
    dict set edits h_core2 [concat $core2 $feeds2]
    set feeds4 [list [list r XMPQ "XMPQ q pg vdd vdd $pf L=2 W=32 nf=4 m=1"] [list r XMPX "XMPX vm pg vdd vdd $pf L=4 W=32 nf=4 m=1"]]
    dict set edits h_both [concat $core2 $sum2 $feeds4 $mpd2]
    # h_string_vcm: the VR string at 1.5 x its current (the `string` edits) with the vcm buffer's tail and sink at
    # 5/7 of their width, so the supply current stays about where it is
    set vcm57 [list [list r XMB1 "XMB1 bt ng vss vss $nf L=0.5 W=18 nf=2 m=1"] [list r XMB7 "XMB7 vcm ng vss vss $nf L=0.5 W=16 nf=2 m=1"]]
    dict set edits h_string [concat $string]
    dict set edits h_string_vcm [concat $string $vcm57]
}

# The variant's netlist text from bias.spice; tokens (@name@) filled from subst.
proc bss::variant {name subst} {
    variable edits
    set lines [split [string trimright [files::read $::bss::base]] \n]
    set out {}
    set added {}
    set done {}
    foreach e [dict get $edits $name] { if {[lindex $e 0] eq "a"} { lappend added [lindex $e 1] } }
    foreach line $lines {
        set dev [lindex [regexp -all -inline {\S+} $line] 0]
        if {$dev eq ".ends"} { lappend out {*}$added }
        foreach e [dict get $edits $name] {
            lassign $e kind d a b
            if {$d ne $dev} continue
            if {$kind eq "r"} { set line $a }
            if {$kind eq "l"} {
                if {[string first $a $line] < 0} { error "bias_start_split: $name: $dev has no '$a'" }
                set line [string map [list $a $b] $line]
            }
            dict set done $d 1
        }
        lappend out $line
    }
    foreach e [dict get $edits $name] {
        if {[lindex $e 0] ne "a" && ![dict exists $done [lindex $e 1]]} { error "bias_start_split: $name: no element [lindex $e 1]" }
    }
    set text "* bias variant $name (hand/bias_start_split.tcl): study only\n[join $out \n]\n"
    foreach {k v} $subst { set text [string map [list @$k@ $v] $text] }
    if {[regexp {@\w+@} $text t]} { error "bias_start_split: $name: token $t not filled" }
    return $text
}

# One ngspice run of DECK in DIR (counts written in, stdin closed); its stdout.
proc bss::ngspice {dir deck} {
    file mkdir $dir
    ngspice::write_spiceinit $dir
    files::write [file join $dir deck.spice] [ngspice::limit_deck $deck]
    exec sh -c "cd '$dir' && ngspice -b deck.spice > ngspice.log 2> ngspice.err" < /dev/null
    set hit [ngspice::limit_hit $dir]
    if {$hit ne ""} { error "bias_start_split: [ngspice::limit_line [files::rel $dir] $hit]" }
    return [files::read [file join $dir ngspice.log]]
}

# The op values of the base netlist at CORNER (ng, vx, vdd), from the corner.lib a base run wrote.
proc bss::core_op {out corner} {
    set lib [file join $out runs base tb_bias_start $corner corner.lib]
    if {![file exists $lib]} { error "bias_start_split: ideal_core needs the base run at $corner first" }
    set c [spec::corner $corner]
    set vdd [dict get $c vdd]
    set deck [string cat "* op of bias (base) at $corner\n.lib [file normalize $lib] corner\n" \
        ".include $::bss::base\n" \
        "XDUT vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3 bias\n" \
        ".temp [dict get $c temp]\nVsup vdd 0 $vdd\nVss vss 0 0\nVen en 0 $vdd\nVt0 t0 0 0\nVt1 t1 0 0\nVt2 t2 0 0\n" \
        "Vt3 t3 0 $vdd\n" [join [lmap k {0 1 2 3} {string cat "Vib$k ib$k 0 [spec::cond v_ib]"}] \n] "\n" \
        ".control\nop\nlet ng = v(xdut.ng)\nlet vx = v(xdut.vx)\necho RESULT core \$&ng \$&vx\n.endc\n.end\n"]
    set log [bss::ngspice [file join $out op $corner] $deck]
    if {![regexp -line {^RESULT core (\S+) (\S+)} $log -> ng vx]} { error "bias_start_split: no op at $corner" }
    return [dict create ng $ng vx $vx vdd $vdd]
}

# The VR string below sx alone, an ideal step to V_x at sx: the last 1 % time of its taps.
proc bss::rc {out corner vx} {
    set lib [file join $out runs base tb_bias_start $corner corner.lib]
    set deck "* the VR string below sx alone at $corner\n.lib [file normalize $lib] corner\n.temp [dict get [spec::corner $corner] temp]\n"
    foreach line [split [files::read $::bss::base] \n] {
        if {[regexp {^XRV([0-9]+) } $line -> k] && $k <= 18} { append deck $line\n }
    }
    foreach k {0 1 2 3 4 5 6} { append deck "Cr$k vr$k 0 [spec::cond c_vr]\n" }
    append deck "Vss vss 0 0\nVsx sx 0 pwl(0 0 1n $vx)\n.control\ntran 1n 1.5u\n"
    append deck "foreach n vr0 vr1 vr2 vr3 vr4 vr5 vr6\nlet fin = v(\$n)\[length(v(\$n))-1\]\n"
    append deck "let dev = abs(v(\$n)/fin - 1) - 0.01\nmeas tran tl when dev=0 cross=LAST\necho RESULT st \$n \$&tl\nend\n.endc\n.end\n"
    set t {}
    foreach {- n v} [regexp -all -line -inline {^RESULT st (\S+) (\S+)} [bss::ngspice [file join $out rc $corner] $deck]] {
        dict set t $n $v
    }
    return $t
}

proc bss::main {args} {
    variable edits
    variable refs
    set opt [dict create -variants [join [dict keys $edits] ,] -corners tt,ss_hot -benches tb_bias_start \
        -out [file join $::top build bias_start] -j 2 -loops 0 -base $bss::base]
    if {"-loops" in $args} {
        set i [lsearch -exact $args -loops]
        set args [lreplace $args $i $i]
        dict set opt -loops 1
    }
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "bias_start_split: unknown option $k" }
        dict set opt $k $v
    }
    set bss::base [file normalize [dict get $opt -base]]
    if {[dict get $opt -loops]} { return [bss::loops $opt] }
    set out [file normalize [dict get $opt -out]]
    set variants [split [dict get $opt -variants] ,]
    foreach v $variants { if {![dict exists $edits $v]} { error "bias_start_split: unknown variant $v" } }
    if {"base" ni $variants} { set variants [linsert $variants 0 base] }
    set corners [split [dict get $opt -corners] ,]
    set benches [split [dict get $opt -benches] ,]
    # base first (the ideal core's levels and the rc deck read its run folder), then the rest, -j at a time
    set core {}
    set summary ""
    foreach phase {first rest} {
        set jobs {}
        foreach v $variants {
            if {($phase eq "first") != ($v eq "base")} continue
            foreach c $corners {
                set subst [list c_vr [spec::cond c_vr]]
                if {[string match ideal_core* $v]} {
                    if {![dict exists $core $c]} { dict set core $c [bss::core_op $out $c] }
                    set o [dict get $core $c]
                    lappend subst ng_over_vdd [expr {[dict get $o ng] / [dict get $o vdd]}] \
                        vx_over_vdd [expr {[dict get $o vx] / [dict get $o vdd]}]
                }
                # ideal_core's levels differ by corner: a netlist per corner
                set net [file join $out var [expr {[string match ideal_core* $v] ? "${v}_$c" : $v}].spice]
                file mkdir [file dirname $net]
                files::write $net [bss::variant $v $subst]
                foreach b $benches {
                    set cmd [list tclsh [file join $::top flow bench.tcl] $b sch $c -netlist $net \
                        -rundir [file join $out runs $v $b $c] -result [file join $out results $v $b $c.txt]]
                    lappend jobs $cmd
                }
            }
        }
        while {[llength $jobs]} {
            set now [lrange $jobs 0 [expr {[dict get $opt -j] - 1}]]
            set jobs [lrange $jobs [dict get $opt -j] end]
            set sh [join [lmap j $now {string cat "{ " [join $j " "] " > /dev/null 2>&1 || echo failed: " [lrange $j 2 4] "; } &"}] " "]
            set r [exec sh -c "$sh wait" < /dev/null]
            if {$r ne ""} { puts stderr $r }
        }
    }
    # the table: variant corner bench, each reference's time (us), the bench's figure; tb_bias_dc: idd, idd_off
    foreach v $variants {
        foreach c $corners {
            foreach b $benches {
                set res [file join $out results $v $b $c.txt]
                set line "$v $c $b"
                if {![file exists $res]} { append summary "$line failed\n"; continue }
                set fig [spec::read_result $res]
                if {$b eq "tb_bias_dc"} {
                    append summary "$line idd_ua [dict get $fig idd_ua] idd_off_na [dict get $fig idd_off_na]\n"
                    continue
                }
                set log [files::read [file join $out runs $v $b $c ngspice.log]]
                set t0 [expr {$b eq "tb_bias_start" ? [spec::cond t_en] : [lindex [regexp -line -inline {^RESULT t90 (\S+)} $log] 1]}]
                foreach n $refs {
                    regexp -line "^RESULT st $n (\\S+)" $log -> t
                    append line [format " %s %.3f" $n [expr {($t - $t0) * 1e6}]]
                }
                set key [expr {$b eq "tb_bias_start" ? "start_us" : "start_ramp_us"}]
                append summary "$line $key [format %.3f [dict get $fig $key]]\n"
            }
        }
    }
    if {[lsearch -glob $variants ideal_core*] >= 0} {
        foreach c $corners {
            set t [bss::rc $out $c [dict get $core $c vx]]
            append summary "rc $c string_alone [join [lmap {n v} $t {format "%s %.3f" $n [expr {$v * 1e6}]}] " "]\n"
        }
    }
    files::write [file join $out summary.txt] $summary
    puts -nonewline $summary
    return [file join $out summary.txt]
}

# The loops of each variant (-loops): an ac run with both loops broken one at a time, and the current steps.
proc bss::loops {opt} {
    variable edits
    set out [file normalize [dict get $opt -out]]
    set summary ""
    foreach v [split [dict get $opt -variants] ,] {
        if {![dict exists $edits $v] || [string match ideal_core* $v]} { error "bias_start_split: -loops takes a product-like variant: $v" }
        foreach c [split [dict get $opt -corners] ,] {
            set cr [spec::corner $c]
            set vdd [dict get $cr vdd]
            set lib [file join $out loops $v $c corner.lib]
            file mkdir [file dirname $lib]
            corners::write_lib $lib $cr 0
            set head "* loops of bias variant $v at $c\n.lib [file normalize $lib] corner\n.option klu\n.temp [dict get $cr temp]\n"
            append head "XDUT vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3 bias\n"
            append head "Vsup vdd 0 $vdd\nVss vss 0 0\nVen en 0 $vdd\nVt0 t0 0 0\nVt1 t1 0 0\nVt2 t2 0 0\nVt3 t3 0 $vdd\n"
            foreach k {0 1 2 3} { append head "Vib$k ib$k 0 [spec::cond v_ib]\n" }
            foreach k {0 1 2 3 4 5 6} { append head "Cr$k vr$k 0 [spec::cond c_vr]\n" }
            append head "Cm vmid 0 [spec::cond c_vmid]\nCref vref 0 [spec::cond c_vref]\nCcm vcm 0 [spec::cond c_vcm]\n"
            set line "$v $c"
            foreach {loop dev old new fb} {string XMA1 {oa sx } {oa sxb } sx vcm XMB2 {b1 vcm } {b1 vcmb } vcm} {
                dict set edits _loop [concat [dict get $edits $v] [list [list l $dev $old $new] \
                    [list a "Lbrk $fb ${fb}b 1e3"] [list a "Cinj ${fb}b inj 1"] [list a "Vinj inj vss dc 0 ac 1"]]]
                set net [file join $out loops $v $c $loop.spice]
                files::write $net [bss::variant _loop {}]
                set deck "$head.include [file normalize $net]\n.control\nac dec 50 1k 1g\n"
                set fbn [expr {$fb eq "vcm" ? "vcm" : "xdut.$fb"}]
                append deck "let t = -v($fbn)/v(xdut.${fb}b)\nlet m = db(t)\nlet p = 180/pi*cph(t)\n"
                append deck "meas ac fu when m=0 cross=1\nlet pm0 = p\[0\]\nmeas ac pu find p when m=0 cross=1\n"
                append deck "let a0 = m\[0\]\necho RESULT $loop \$&fu \$&pu \$&pm0 \$&a0\n.endc\n.end\n"
                set log [bss::ngspice [file join $out loops $v $c $loop] $deck]
                if {![regexp -line "^RESULT $loop (\\S+) (\\S+) (\\S+) (\\S+)" $log -> fu pu p0 a0]} { error "bias_start_split: no loop gain $loop $v $c" }
                # phase margin: the phase at unity gain against the low-frequency phase less 180 degrees
                append line [format " %s_a0_db %.1f %s_fu_mhz %.2f %s_pm_deg %.1f" $loop $a0 $loop [expr {$fu / 1e6}] $loop [expr {180 - ($p0 - $pu)}]]
            }
            dict unset edits _loop
            set net [file join $out loops $v $c step.spice]
            files::write $net [bss::variant $v [list c_vr [spec::cond c_vr]]]
            set deck "$head.include [file normalize $net]\nIcm vcm 0 pulse(0 2u 0.5u 1n 1n 10u 20u)\nIsx xdut.sx 0 pulse(0 2u 2.5u 1n 1n 10u 20u)\n"
            append deck ".control\ntran 1n 4.5u\n"
            foreach {n node t0} {vcm vcm 0.5 sx xdut.sx 2.5 vr0 vr0 2.5} {
                set t1 [expr {$t0 + 1.9}]
                append deck "let y = v($node)\nmeas tran a find y at=[expr {$t0 - 0.01}]u\nmeas tran lo min y from=${t0}u to=${t1}u\n"
                append deck "meas tran hi max y from=[expr {$t0 + 0.1}]u to=${t1}u\nmeas tran b find y at=${t1}u\n"
                append deck "echo RESULT step $n \$&a \$&lo \$&hi \$&b\n"
            }
            append deck ".endc\n.end\n"
            set log [bss::ngspice [file join $out loops $v $c step] $deck]
            foreach {- n a lo hi b} [regexp -all -line -inline {^RESULT step (\S+) (\S+) (\S+) (\S+) (\S+)} $log] {
                append line [format " %s_dip_mv %.2f %s_ring_pct %.1f" $n [expr {($lo - $a) * 1e3}] $n [expr {100 * ($hi - $b) / ($a - $lo)}]]
            }
            append summary "$line\n"
        }
    }
    files::write [file join $out loops.txt] $summary
    puts -nonewline $summary
    return [file join $out loops.txt]
}

files::main [info script] "tclsh hand/bias_start_split.tcl ?-variants LIST? ?-corners LIST? ?-benches LIST? ?-out DIR? ?-j N?" 0 bss::main
