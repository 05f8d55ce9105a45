* tb_trim_leak: supply current of the trim register at rest, on the transistors of the kit's cell netlists.
* Run by flow/bench.tcl, which fills the at-sign tokens; tb_trim_leak.tcl derives the figures from the RESULT lines
* and writes the token isolated (below).
* Every input is static (clk, ld, sdi low); rst_n is swept from low (reset) to vdd in a dc sweep, each point
* starting from the last one's solution, so the flops keep the state the reset gave them: the point at rst_n = vdd
* is the register at rest after reset. Its supply current from vdd is the leakage (idd). The outputs carry no load.
* The same instances stand a second time, each on its own with its inputs tied to the levels that state gives
* them (worked out from the kit Liberty's logic by tb_trim_leak.tcl), their supply from Vcells: its current
* (idd_cells) is the leakage summed cell by cell.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vclk clk 0 0
Vld ld 0 0
Vsdi sdi 0 0
Vrst rst_n 0 0
Ctrim3 trim[3] 0 1f
Ctrim2 trim[2] 0 1f
Ctrim1 trim[1] 0 1f
Ctrim0 trim[0] 0 1f
Cmsel1 msel[1] 0 1f
Cmsel0 msel[0] 0 1f
Csdo sdo 0 1f
Vcells vddc 0 @vdd@
Vhic hic 0 @vdd@
@isolated@
.control
dc Vrst 0 @vdd@ 0.1
let idd_all = -i(Vsup)
let icells_all = -i(Vcells)
let last = length(idd_all) - 1
let idd = idd_all[last]
let idd_cells = icells_all[last]
let idd_reset = idd_all[0]
echo RESULT idd $&idd
echo RESULT idd_cells $&idd_cells
echo RESULT idd_reset $&idd_reset
echo RESULT done 1
.endc
.end
