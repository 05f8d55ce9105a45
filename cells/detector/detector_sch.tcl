# detector_sch.tcl: writes the schematic of detector, the closed-loop RSSI power detector (the wide range power
# detector of Lee, Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section III.1, Fig. 3)
# at transistor level: bias (references, currents, trim DAC, enable), the log VGA at N taps (I and Q), the quadrature
# squarer and the loop (transconductor, 10 pF, clamp, pre-charge). No ideal element: the benches bring the stimulus.
# Vc falls 14.3 mV per dB of input (docs/hand-analysis.md section 5); vref and vsq are brought out for the mux.
#   bias ib0 -> vga ib (conveyor), ib1 -> vga nb2 (second stages), ib2 -> squarer, ib3 -> loop.
#   tclsh cells/detector/detector_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
source [file join [file dirname [info script]] .. .. flow spec.tcl]
set n [spec::cond vga_taps]
schgen::begin detector "detector: XB bias, XV vga (N = $n), XS squarer_quad, XL loop"
foreach {p d} {en in t0 in t1 in t2 in t3 in vip in vim in vqp in vqm in vdd inout vss inout vcm out vc out vref out vsq out} {
    schgen::pin $p $d
}
set vr {}
for {set j 0} {$j < $n - 1} {incr j} { dict set vr vr$j vr$j }
schgen::inst XB bias [dict merge [dict create vdd vdd vss vss en en t0 t0 t1 t1 t2 t2 t3 t3 vmid vmid vref vref vcm vcm \
                                      ib0 ib0 ib1 ib1 ib2 ib2 ib3 ib3] $vr]
schgen::inst XV vga [dict merge [dict create vip vip vim vim vqp vqp vqm vqm vc vc vcm vcm ib ib0 nb2 ib1 vdd vdd vss vss \
                                     oip oip oim oim oqp oqp oqm oqm] $vr]
schgen::inst XS squarer_quad [dict create oip oip oim oim oqp oqp oqm oqm vcm vcm ib ib2 pre pre preb preb vdd vdd vss vss vsq vsq]
schgen::inst XL loop [dict create en en ib ib3 vsq vsq vref vref vmid vmid vcm vcm vdd vdd vss vss vc vc pre pre preb preb]
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
