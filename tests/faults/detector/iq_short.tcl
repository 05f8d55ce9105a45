# Deliberate test bug: the squarer's Q inputs on the I channel's outputs in the detector's netlist.
# The squarer's line XS takes oip oim where oqp oqm belong: it squares I twice. I^2 + I^2 is no constant for a
# quadrature tone: vsq carries a 2f line as large as its mean, and Vc ripples far beyond the ripple row.
fault iq_short {dir} {
    faults::netlist_edit [file join $dir netlist detector.spice] detector {
        {XS {if {[lrange $words 3 4] ne {oqp oqm}} {error "XS does not have oqp oqm as its 3rd and 4th nets"}
             lreplace $words 3 4 oip oim}}
    }
    dict create cell detector gates {spec:ripple}
}
