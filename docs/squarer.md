# squarer_quad: the quadrature squarer

Reference 000's "peak detector": a Gilbert-type multiplier on quadrature signals makes a dc level proportional to
the input power with no filter, I^2 + Q^2 = A^2, and a second pair of products, (I+Q)^2 + (I-Q)^2 = 2 A^2, for
more averaging. Schematic: `cells/squarer_quad/squarer_quad_sch.tcl` and the leaf `cells/sq_cell/sq_cell_sch.tcl`
(their comments say what every device does). Limits: the `sq_*` rows of `spec/spec.tsv`.

## The cell (sq_cell)

One Gilbert cell: the lower pair XL1/XL2 (nfet 2/4) takes y, the upper quad XU1..XU4 (nfet 1/4) steers its drain
currents by x, the tail XT (12.8/2) carries 4 uA. With x = y the output difference is i(op) - i(om) = K x y. In
strong-ish inversion (Vov about 0.2 V) the law is square to 0.2 V of input (measured on one cell: 0.55 uA at 0.1 V,
2.32 uA at 0.2 V, then compressing) and K = sqrt(beta_l beta_u) does not depend on the tail current: about 55 uA/V^2 at tt,
31 at ss_hot, 87 at ff_cold (the mobility: the intercept moves, the trim covers it).

## Two levels, one signal

x and y are the same signal, but the upper quad's gates must sit about 0.38 V above the lower pair's. Each VGA half
output therefore reaches the cells through two coupling caps (MiM 22 x 22 um, 1 pF): one to an upper node held at
hu by R_b (res_high_po_0p35, 1000 um, about 1 MOhm: a 160 kHz high pass, the note's section 3), one to a lower node
held at vcm. The caps keep the VGA's output offsets (40 mV sigma) out of the cells, which would otherwise turn them
into ripple at the tone's frequency.
- The lower level is vcm itself (bias's buffered 0.9 V), where the VGA outputs sit: the lower caps carry no dc, and
  at enable, when vcm and the VGA outputs fall together from vdd, no lower node is kicked.
- The upper level hu = vcm + 5 uA x R2 (76 um, 0.38 V) follows vcm the same way; the 5 uA is bias's V_x / R, so the
  shift is V_x times a ratio of strips. XNC takes the same 5 uA back out of vcm: sinking it, bias's vcm buffer rang
  at ff_cold with the detector around it (0.5 .. 1.28 V at 1.1 MHz).
- While the loop's pre charges Vc at enable, switches (pfet on preb to hu, nfet on pre to vcm) tie every coupled
  node to its level.

## Four cells, six leaves

I (x = I+ - I-, y likewise), Q, S = I + Q and D = I - Q. S and D are each two leaves taking the two half-channels
(S1: I+ against Q-, S2: Q+ against I-; D1: I+ against Q+, D2: Q- against I-):
- every coupled node then drives three leaves alike (with one leaf per cell, I+'s node drove three and I-'s one:
  a 2f line of 2.4 mV on vsq);
- S and D see 1/sqrt(2) of I's amplitude; as two leaves (twice the beta) they weigh as much as I and Q, and the
  compression terms at 4f, at 180 deg from I's and Q's, cancel: with an ideal quadrature tone at the set point the 4f
  line is 0.19 % of the mean (I^2 + Q^2 alone: 1.6 %; one leaf each for S and D: 0.59 %).
The six leaves stand in a 2 x 3 common-centroid array inside one closed P+ ring (guard sq_cell).

## Output

The cells' currents add on op and om, each loaded by a pfet diode (96/2). Their copies subtract at z: the pfet copy
of i(op) in, the nfet copy of i(om) out (L = 2 and 4; a copy into a node near ground put the nfet in triode and read
0.13 V of vsq with no signal). The difference leaves through XPCS (pfet, gate at vss) into R_L (165 um) to ground:
vsq = R_L (i(op) - i(om)), referred to ground, 0.2 V at 0.127 V differential peak per channel at tt: what the loop's
pfet-input transconductor compares with Vref.

XPCS stands in an n-well of its own tied to z. With its well at vdd (body effect), z had to climb to 1.08 V before
any current flowed while the mirrors balance with their drains near 0.7 V: their output conductance over those
0.4 V ate 0.3 uA of the difference, and the law had a dead zone (vsq about 13.6 (A^2 - (71 mV)^2), exponent 2.5 to
3). With the well on z, z sits at 0.66 V: the exponent at the set point is 2.06 (ss_hot) to 2.36 (ff_cold). The
rest is the cells' own: in moderate inversion their law expands a little (sq_exponent revised to 2.6, the reason in
spec/spec.tsv); it only scales the loop gain, which the detector's probe measures.
