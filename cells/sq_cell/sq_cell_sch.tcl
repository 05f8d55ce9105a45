# sq_cell_sch.tcl: writes the schematic of sq_cell, one Gilbert cell of the quadrature squarer: the lower pair XL1/XL2
# takes y (the signal at the lower coupling level), the upper quad XU1..XU4 steers its drain currents by x (the same
# signal at the upper level); with x = y the output current difference i(op) - i(om) is K x^2. Strong-ish inversion
# (Vov about 0.2 V) for a square law up to 0.2 V of input, long devices for matching (docs/squarer.md).
#   tclsh cells/sq_cell/sq_cell_sch.tcl ?DIR?
source [file join [file dirname [info script]] .. .. flow schgen.tcl]
schgen::begin sq_cell {sq_cell: lower pair XL1/XL2 2/4 on y, upper quad XU1..XU4 1/4 on x, tail XT 12.8/2 (4 uA) on nb}
foreach {p d} {xp in xm in yp in ym in nb in op inout om inout vss inout} { schgen::pin $p $d }
schgen::mos L1 nfet_01v8 {a yp t vss} {W 2 L 4}
schgen::mos L2 nfet_01v8 {b ym t vss} {W 2 L 4}
schgen::mos U1 nfet_01v8 {op xp a vss} {W 1 L 4}
schgen::mos U2 nfet_01v8 {om xm a vss} {W 1 L 4}
schgen::mos U3 nfet_01v8 {op xm b vss} {W 1 L 4}
schgen::mos U4 nfet_01v8 {om xp b vss} {W 1 L 4}
schgen::mos T nfet_01v8 {t nb vss vss} {W 12.8 L 2 nf 2}
schgen::write [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]
