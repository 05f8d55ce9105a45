# mux: the tile's analog test mux (cells/mux/mux.sch, written by mux_sch.tcl): transmission gates XTN/XTP 0..2
# from vc, vref, vsq to the buffer input bi, the park switch XPK, the static-CMOS decoder (inverters, one NOR2 per
# select, complement inverters), the bias branch XMPB XRB XMNE with its enable pull-up XMPE, and the unity-gain
# buffer (pfet pair XMPA/XMPB2 on the tail XMT with the nfet mirror XMNA/XMNB, nfet pair XMNP1/XMNP2 on the tail
# XMTN with the pfet mirror XMPD/XMPM and its bias XMPN/XMNN, output XMN5/XMP6, Miller XCC0..2 with XRZ, disable
# pull-downs XMNO XMND XMNBO). Drawn flat by the row library cells/rowgen: every device is a kit gencell placed
# here, so LVS compares one level; devices, nets and sizes are read from the netlist view mux.spice.
#
# Floor plan (bottom up; rows are full-width bands of abutted devices, channels C0..C8 between them; the rows are
# centred on the widest, the MiM row):
#   C0  en m0 m1 (pins left), m0b m1b enb s0..s3 s0b..s2b pb: the decoder's pfet terminals
#   RP  digital pfets: NOR2 stacks XD0PA XD0PB .. XD3PA XD3PB, complements XC0P..XC2P, inverters XIEP XI0P XI1P,
#       enable pull-up XMPE; gates down, vdd rail above, one nwell; the stacks' inner nodes d0x..d3x leave up
#   C1  vdd (pin left), d0x..d3x, the decoder's nfet terminals
#   RN  digital nfets in the same order: XD0NA XD0NB .. XD3NA XD3NB, XC0N..XC2N, XIEN XI0N XI1N; gates down,
#       vss rail above
#   C2  vss (pin left), vc vref vsq (pins right), bi (a plain label)
#   RS  switch nfets XTN0 XTN1 XTN2 and the park XPK; gates up, vss rail below, strips down
#   C3  s0..s3 from below, s0b..s2b from above
#   RT  switch pfets XTP0 XTP1 XTP2; gates down, vdd rail above, strips up, one nwell
#   C4  vc vref vsq bi, vdd vss
#   RA  analog nfets XMNE XMNO | XMNN XMTN | XMNA XMNB XMNB XMNA (the mirror common-centroid, one finger a
#       part) | XMNP1 XMNP2 XMNP2 XMNP1 (common centroid, two fingers a part) | XMN5 XMND XMNBO; gates up, vss
#       rail below
#   C5  aout (pin right), o1 nd rb en enb nb tn pd bi, vdd
#   RQ  analog pfets XMPB XMT XMPN | XMPA XMPB2 XMPB2 XMPA (common centroid, two fingers a part) | XMPD XMPM
#       XMPM XMPD (one finger a part) | XMP6; gates up, vdd rail below, one nwell
#   C6  pb tl nb pd bi o1 nd aout, rb and aout from the resistors' bottom heads, vss
#   +-- P+ substrate ring (vss) --+
#   RR  res_high_po_0p35: XRB folded into 18 segments, XRZ one strip
#   +-----------------------------+
#   C7  pb cz (the top heads), o1 and cz down from the caps on metal4
#   RC  MiM caps XCC0 XCC1 XCC2 (26 x 26 um, top plate o1, bottom cz), lifted 1.5 um clear of C7's metal3
#       (capm.11); nothing else is drawn under them and no trunk crosses them
# Routing (rowgen): every terminal leaves its device on a metal2 riser into the channel above or below its row,
# where each net has a metal3 track; a net in several channels joins its tracks with one metal4 trunk. Pins are
# their net's track in its lowest channel carried on metal3 to the left edge (supplies and the digital inputs) or
# the right edge (the observed nodes and the output), with port indices in the symbol's order. The buffer input bi
# is an internal net: a plain label on its track in C2 (its lowest channel) keeps its name in the extracted views
# (a bench injects a test current at xdut.bi to measure the switches' on-resistance).
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=mux magic ... flow/magic_build.tcl`.

source [file join [file dirname [file normalize [info script]]] .. rowgen rowgen.tcl]

namespace eval mux {
    # seg: longest resistor segment (um): XRB (270 um) folds into 18 segments of 15.11 um, about XRZ's 15 um, and
    # on the 0.01 um grid, where the kit's snake extracts as the fold formula says (docs/flow-traps.md); pitch, ring_gap, chan_min, tap_step: as rowgen's (internal units); port_order: the
    # symbol's pins, so that the extracted .subckt lists them as the schematic does
    variable defaults {
        seg      15.2
        pitch    130
        ring_gap 120
        chan_min 300
        tap_step 3000
        port_order {en m0 m1 vc vref vsq vdd vss aout}
    }
    # pins: left edge (supplies, digital inputs) and right edge (observed nodes, output)
    variable pins_left  {vdd vss en m0 m1}
    variable pins_right {vc vref vsq aout}
}

# ---- row contents -------------------------------------------------------------------------------------------
# The rows only say where each instance of cells/mux/mux.spice goes (rowgen's items {fet ...} {res ...}
# {cap ...}); every instance must be drawn exactly once.

proc mux::rows {} {
    # decoder: the NOR2 stacks of s0..s3 (W 2 pfets in series, W 0.5 nfets in parallel), then the complements and
    # the inverters. The stacks' inner node d<k>x leaves up into C1, so that the upper pfet's gate via finds room
    # beside its one riser (s<k>) between the two strips. The W 2 pfets stand together ahead of the W 1 ones: a
    # W 1 pfet left of a W 2 one loses its right guard contacts (grc 0), and the kit gives that cell the name of
    # the W 2 cell with them (pfet_01v8_FAM2H2 gates down, RAM2QQ gates up; lay::make stops on the collision)
    set rp {}
    set rn {}
    foreach k {0 1 2 3} {
        lappend rp [list fet XD${k}PA up d${k}x] [list fet XD${k}PB up d${k}x]
        lappend rn [list fet XD${k}NA] [list fet XD${k}NB]
    }
    foreach inst {XC0 XC1 XC2 XIE XI0 XI1} {
        lappend rp [list fet ${inst}P]
        lappend rn [list fet ${inst}N]
    }
    lappend rp {fet XMPE}
    # switches: the gates face each other across C3 (s<k> from below, s<k>b from above: a net below never lands
    # beside one above that must land below it); the strips leave away from them, the nfets' into C2, the pfets'
    # into C4, where no riser comes from the other side (a short finger's two strips are 0.44 um apart, too close
    # for two facing transmission gates to share a channel), and trunks join them
    set rs {{fet XTN0 sdir down} {fet XTN1 sdir down} {fet XTN2 sdir down} {fet XPK sdir down}}
    set rt {{fet XTP0 sdir up} {fet XTP1 sdir up} {fet XTP2 sdir up}}
    # input pairs common-centroid (ABBA), two of the four fingers a part; the mirrors ABBA, one of two fingers a part
    set ra {{fet XMNE} {fet XMNO} {fet XMNN} {fet XMTN}
        {fet XMNA part a fingers 1} {fet XMNB part a fingers 1} {fet XMNB part b fingers 1 flip 1}
        {fet XMNA part b fingers 1 flip 1}
        {fet XMNP1 part a fingers 2} {fet XMNP2 part a fingers 2} {fet XMNP2 part b fingers 2}
        {fet XMNP1 part b fingers 2} {fet XMN5} {fet XMND} {fet XMNBO}}
    set rq {{fet XMPB} {fet XMT} {fet XMPN}
        {fet XMPA part a fingers 2} {fet XMPB2 part a fingers 2} {fet XMPB2 part b fingers 2}
        {fet XMPA part b fingers 2}
        {fet XMPD part a fingers 1} {fet XMPM part a fingers 1} {fet XMPM part b fingers 1 flip 1}
        {fet XMPD part b fingers 1 flip 1} {fet XMP6}}
    set rr {{res XRB} {res XRZ}}
    set rc {{cap XCC0} {cap XCC1} {cap XCC2}}
    # the MiM row lifted 1.5 um clear of the metal3 below (capm.11)
    return [list \
        [dict create name RP orient down rail vdd well row items $rp] \
        [dict create name RN orient down rail vss items $rn] \
        [dict create name RS orient up rail vss items $rs] \
        [dict create name RT orient down rail vdd well row items $rt] \
        [dict create name RA orient up rail vss items $ra] \
        [dict create name RQ orient up rail vdd well row items $rq] \
        [dict create name RR orient up rail vss ring 3 items $rr] \
        [dict create name RC orient up rail "" lift 300 items $rc]]
}

# ---- the cell ---------------------------------------------------------------------------------------------------

proc mux::draw {{params {}}} {
    variable defaults
    variable pins_left
    variable pins_right
    set info [rowgen::draw mux $defaults $params [rows] $pins_left $pins_right]
    # the buffer input keeps its name in the extracted views (it is no pin)
    rowgen::label_net $info bi
}
