* vx_study.spice: single devices of bias's reference V_x at one condition (issue 18: the reference over the skewed corners)
* Filled by hand/vx_study.tcl (@token@ from the condition); tables written by wrdata, figures as RESULT name value.
* Ideal sources only around single devices: this deck measures the kit's devices, it is not a circuit of the tile.
.lib corner.lib corner
.temp @temp@
Vdd vdd 0 @vdd@
.include @devices@
.control
echo RESULT done 1
.endc
.end
