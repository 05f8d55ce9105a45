# lvga_n2: the log-VGA input half at N = 2 taps (docs/architecture.md), drawn by the lvga tiler, which the 7-tap
# block will call with its own n. Needs the lay:: helpers of flow/magic_build.tcl; build with
# `CELL=lvga_n2 magic ... flow/magic_build.tcl`.

source [file join [file dirname [file normalize [info script]]] .. lvga_tiler lvga_tiler.tcl]

namespace eval lvga_n2 {}

# params: as lvga_tiler::draw's (one parameter dict per leaf); n is this block's
proc lvga_n2::draw {{params {}}} {
    lvga_tiler::draw [dict merge $params {n 2}]
}
