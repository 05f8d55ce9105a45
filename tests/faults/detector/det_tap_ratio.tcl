# Deliberate test bug: a ladder rung of the detector's VGA at R where 2R belongs (fourth section of every half).
# The shunt rung of the fourth section (XU3) of every VGA half, drawn as two unit strips in series (2R), reduced to
# one (R): XRp1 ends on vcm, XRp2 hangs from it alone. Node t4 then sees R || 2R = 2R/3 instead of R, so t4 = 0.4 t3
# instead of 0.5 t3 (1.9 dB) and every later tap with it: a step in the log law where the conveyor hands the tail
# from t3 to t4. All four halves share vga_half, so I and Q stay alike and only the law moves. The best line of the
# +-1.5 dB range takes the step up as slope: at tt on the schematic (make faults, 2 dB steps, commit 6772a3e) the
# conformance goes from 0.57 to 0.47 dB (log_conformance 1.5 dB does not see it: a listed miss in spec/unbuilt.tsv),
# the slope from 13.82 to 12.42 mV/dB (det_slope, 12.9 .. 15.7) and its variation from 3.2 to 13.1 % (slope_var,
# 10 %): the slope rows catch it.
# With log_conformance over the fixed window of input level (30 dB centred on det_lvl_nom, issue 25) the run of
# `tclsh flow/faults.tcl` at commit 9cb62e3 (2 dB steps, tt, schematic) read 0.56 -> 0.51 dB, the slope 13.83 ->
# 12.42 mV/dB and its variation 3.2 -> 13.0 %: still a listed miss of log_conformance, caught by the slope rows.
fault det_tap_ratio {dir} {
    faults::netlist_variant [file join $dir netlist detector.spice] vga_half XU3 ladder_unit ladder_unit_det_tap_ratio \
        {{XRp1 {lreplace $words 2 2 vcm}}}
    dict create cell detector gates {spec:log_conformance spec:slope_var spec:det_slope}
}
