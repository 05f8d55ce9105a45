# squarer_quad: the quadrature squarer

The "peak detector" of Lee, Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section
III.3: a Gilbert-type multiplier on quadrature signals makes a dc level proportional to the input power with no
filter, I^2 + Q^2 = A^2, and a second pair of products, (I+Q)^2 + (I-Q)^2 = 2 A^2, for more averaging. Schematic:
`cells/squarer_quad/squarer_quad_sch.tcl` and the leaf `cells/sq_cell/sq_cell_sch.tcl` (their comments say what
every device does). Limits: the `sq_*` rows of `spec/spec.tsv`; figures per corner: `docs/datasheet.md`.

The measured figures below (schematic and extracted, every spec corner, benches tb_squarer_quad_law and
tb_squarer_quad_bw) are those of this run:

Run: `make -j8` (full form), sources at commit 744b3aa, corners tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed 20261216.

## The cell (sq_cell)

One Gilbert cell: the lower pair XL1/XL2 (nfet 2/4) takes y, the upper quad XU1..XU4 (nfet 1/4) steers its drain
currents by x, the tail XT (12.8/2) carries 4 uA. With x = y the output difference is i(op) - i(om) = K x y. In
strong-ish inversion (Vov about 0.2 V) the law is square up to about 0.2 V of input, then compresses (the linear
range of each pair, 2 Id/gm, is worked out in docs/hand-analysis.md section 6), and K = sqrt(beta_l beta_u) does
not depend on the tail current. K follows the mobility over the corners, so the set point moves: the squarer's
intercept (sq_intercept) reads 0.14 dB at tt to 1.78 dB at ss_hot on the schematic, 0.03 to 2.30 dB extracted, and
the trim covers it.

## Two levels, one signal

x and y are the same signal, but the upper quad's gates must sit about 0.38 V above the lower pair's. Each VGA half
output therefore reaches the cells through two coupling caps (MiM 22 x 22 um, 1 pF): one to an upper node held at
hu by R_b (res_high_po_0p35, 1000 um, about 1 MOhm: a 160 kHz high pass, the note's section 3), one to a lower node
held at vcm. The caps keep the VGA's output offsets (40 mV sigma: vga_vos_out_sigma, tb_vga_mc) out of the cells,
which would otherwise turn them into ripple at the tone's frequency.
- The lower level is vcm itself (bias's buffered 0.9 V), where the VGA outputs sit: the lower caps carry no dc, and
  at enable, when vcm and the VGA outputs fall together from vdd, no lower node is kicked.
- The upper level hu = vcm + 5 uA x R2 (76 um, 0.38 V) follows vcm the same way; the 5 uA is bias's V_x / R, so the
  shift is V_x times a ratio of strips. XNC takes the same 5 uA back out of vcm: with that current left for bias's
  vcm buffer to sink, the buffer rang at ff_cold with the detector around it.
- While the loop's pre charges Vc at enable, switches (pfet on preb to hu, nfet on pre to vcm) tie every coupled
  node to its level.

## Four cells, six leaves

I (x = I+ - I-, y likewise), Q, S = I + Q and D = I - Q. S and D are each two leaves taking the two half-channels
(S1: I+ against Q-, S2: Q+ against I-; D1: I+ against Q+, D2: Q- against I-):
- every coupled node then drives three leaves alike (with one leaf per cell, I+'s node would drive three and I-'s
  one, and the unequal loads leave a line at 2f on vsq);
- S and D see 1/sqrt(2) of I's amplitude; as two leaves (twice the beta) they weigh as much as I and Q, and the
  compression terms at 4f, at 180 deg from I's and Q's, cancel: with an ideal quadrature tone at the set point the 4f
  line is 0.09 .. 0.22 % of the mean over the corners (schematic and extracted), where docs/hand-analysis.md
  section 6 puts I^2 + Q^2 alone at about 2.7 %.
The six leaves stand in a 2 x 3 common-centroid array inside one closed P+ ring (guard sq_cell).

## Output

The cells' currents add on op and om, each loaded by a pfet diode (96/2). Their copies subtract at z: the pfet copy
of i(op) in, the nfet copy of i(om) out (L = 2 and 4; a copy into a node near ground would put the nfet in triode and
leave vsq well above zero with no signal; with no signal vsq is 0.04 .. 12 mV over the corners). The difference
leaves through XPCS (pfet, gate at vss) into R_L (165 um) to ground: vsq = R_L (i(op) - i(om)), referred to ground,
0.2 V at 0.127 V differential peak per channel at tt (0.135 V extracted): what the loop's pfet-input transconductor
compares with Vref.

XPCS stands in an n-well of its own tied to z. With its well at vdd (body effect), z would have to climb well above
the mirrors' drains before any current flowed: their output conductance over that difference eats part of the
difference current, and the law gets a dead zone at small amplitudes. With the well on z the exponent at the set
point is 2.06 (ss_hot) to 2.36 (ff_cold) on both views. What is left above 2 is the cells' own: in moderate
inversion their law expands a little. It only scales the loop gain, which the detector's probe measures, but
sq_exponent's limit is 2.2: at tt (2.26), ff_cold (2.36) and sf_hl (2.35) the squarer misses it on both views, and
the row stays a miss (`spec/misses.tsv`, `make unmet`) until the squarer meets it.

The other rows the extracted squarer misses: sq_ripple (<= 0.5 %) at tt (0.505 %) and sf_hl (0.53 %), where the
wiring of the coupled nodes leaves a 2f line of 0.34 .. 0.48 % that the schematic does not have (below 0.001 %);
sq_bw (>= 10 MHz) at ss_hot (7.5 MHz) and sf_hl (9.5 MHz), where the schematic gives 10.8 .. 15.2 MHz.
