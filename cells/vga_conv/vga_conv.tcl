# vga_conv: the VGA's conveyor at the N taps of its netlist view (input, N - 1 stages, N - 2 mirrors), drawn by the
# lvga tiler from the instances of vga_conv.spice (cells/lvga_tiler/lvga_tiler.tcl: floor plan there). Needs the
# lay:: helpers of flow/magic_build.tcl; build with `CELL=vga_conv magic ... flow/magic_build.tcl`.

source [file join [file dirname [file normalize [info script]]] .. lvga_tiler lvga_tiler.tcl]

namespace eval vga_conv {
    variable here [file dirname [file normalize [info script]]]
}

# params: one parameter dict per leaf (vconv_in vconv_stage vconv_mirror) and the tiler's spacings
proc vga_conv::draw {{params {}}} {
    variable here
    lvga_tiler::conv [file join $here vga_conv.spice] \
        [dict merge {vconv_in {} vconv_stage {} vconv_mirror {}} $params]
}
