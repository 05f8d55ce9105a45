# vga_sch.tcl: writes the schematic of vga, the detector's log VGA at N taps (N = vga_taps of spec/conditions.tsv):
# two channels I and Q, each two pseudo-differential halves vga_half (ip, im, qp, qm), all four on the one
# conveyor vga_conv, so the tail weights of a transition are the same in every half (docs/hand-analysis.md
# section 4). References vr0..vr(N-2), vcm, ib and nb2 come from bias.
#   tclsh cells/vga/vga_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
source [file join [file dirname [info script]] .. .. flow spec.tcl]
set n [spec::cond vga_taps]
schgen::begin vga "vga: N = $n taps; halves XHIP XHIM XHQP XHQM on the conveyor XC"
foreach {p d} {vip in vim in vqp in vqm in vc in vcm in ib in nb2 in vdd inout vss inout} { schgen::pin $p $d }
for {set j 0} {$j < $n - 1} {incr j} { schgen::pin vr$j in }
foreach p {oip oim oqp oqm} { schgen::pin $p out }
set bn {}
for {set k 0} {$k < $n} {incr k} { dict set bn bn$k bn$k }
set c [dict merge [dict create vc vc ib ib nb2 nb2 vdd vdd vss vss] $bn]
for {set j 0} {$j < $n - 1} {incr j} { dict set c vr$j vr$j }
schgen::inst XC vga_conv $c
foreach h {ip im qp qm} {
    schgen::inst XH[string toupper $h] vga_half [dict merge [dict create vin v$h vcm vcm nb2 nb2 out o$h vdd vdd vss vss] $bn]
}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
