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
hu by R_b, one to a lower node held at vcm. The caps keep the VGA's output offsets (40 mV sigma: vga_vos_out_sigma,
tb_vga_mc) out of the cells, which would otherwise turn them into ripple at the tone's frequency. But a VGA half's
offset is no constant: each segment pair has its own, and as Vc moves the tail from one pair to the next the
output offset moves with the gain. The coupling passes that move as an offset at the cells, which decays with
R_b C_ac, and the offset times the tone is a line at f on vsq. With R_b at 1 MOhm (res_high_po_0p35, 1000 um: a
160 kHz high pass, the note's section 3) it decayed with 1.1 to 1.4 us, and under mismatch the detector still
carried it 6 us after a 12 dB step, where tb_detector_mc reads the ripple (docs/detector.md, "Ripple under
mismatch"). R_b is now about 0.4 MOhm (res_high_po_0p69, 846 um, folded in 12 segments so that the field under the
caps keeps its height): a 400 kHz high pass, 0.6 dB below the tone at 1 MHz, the same at I and Q, so the quadrature
holds; the offset decays with 0.4 to 0.6 us.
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

XPCS stands in an n-well of its own tied to z (with its well at vdd, z had to climb well above the mirrors' drains
before any current flowed, and the law had a dead zone). Its gate is at vss, so z is XPCS's own Vsg. The mirrors
copy exactly only where z equals their balance point (op 0.72 V for XPMP, nm 0.69 V for XNMM at tt); away from it
their output conductance times z's distance is a current lost from i(op) - i(om), nearly the same at every
amplitude, and a constant loss makes the law expand. Issue 16 found this by taking the output apart
(`tclsh flow/bench.tcl tb_squarer_quad_law sch <corner> -netlist <variant>` on variants of squarer_quad.spice at
commit 188529b, tt):
- the cells alone, op and om held at 0.72 V by ideal sources and vsq made by an ideal R_L (current-controlled
  sources): exponent 2.06 at tt, where the squarer gave 2.26; the output stage added 0.2;
- the output stage alone (ideal current sinks of 12 uA +- d/2 on op and om, a dc sweep of d): z stood at 0.94 V at
  the set point (d = 1.3 uA), 0.24 V above the balance, and vsq / R_L fell about 0.1 uA short of d at every d;
- XPCS at the least length, whose threshold is about 0.25 V lower, brings z to the balance point: with W 3 um,
  L 0.15 um (nf 1) the exponent is 1.72 (ss_hot) to 2.04 (ff_cold, sf_hl), inside sq_exponent's 1.6 .. 2.2 at every
  corner on both views. W 2 um gave 1.75 .. 2.05 but the kit named its device cell like the pre-charge switch's
  (docs/flow-traps.md); 4 um gave 1.70 .. 2.04. With no signal, z falls and XPCS, now conducting at a lower Vsg,
  carries what the mirrors' mismatch leaves: vsq is 10 to 42 mV with no tone (ss_hot the highest), far below Vref.

The law no longer expands, and that costs the loop 13 % of its gain (the loop gain is the exponent times vsq's
share per dB): det_fc fell from 0.571 to 0.495 MHz at tt with the couplings unchanged, which the loop filter's R_S
and R_Z take back (docs/loop.md). It also makes the detector's intercept spread larger by the same ratio: a
relative error e of vsq moves the intercept by e / exponent in amplitude (below, "The intercept spread").

The extracted squarer's 2f line and output pole, and the layout that sets them, are the next section's: of the
two rows, only sq_bw at ss_hot still misses on the extracted view.

## The intercept spread (det_intercept_sigma): what was tried

The detector's intercept moves with every relative error e of vsq by e / exponent in amplitude, and the squarer's
mismatch makes most of it: its output mirror carries 12 uA of dc per side against about 1.3 uA of signal at the set
point, and the upper quads' offsets make a dc difference of the same order. The squarer alone, under mismatch, with
an ideal quadrature tone at A = vga_a_sq (the transient of tb_squarer_quad_mc's deck, the sigma of vsq's mean over
the samples; `tclsh flow/bench.tcl tb_squarer_quad_mc sch tt -netlist <variant> -runs N`, seed 20261216, commit
764c401 with the variants' netlists):
- split (30 runs): the cells and couplings alone, the output made ideal (op and om held by sources, vsq by an ideal
  R_L), 6.9 % of vsq; the whole squarer 11.8 %: the output stage adds about 9.5 % (in quadrature);
- this design (XPCS 3/0.15), 100 runs: 14.4 % (0.63 dB of intercept at exponent 2); the old XPCS (8/0.5) read
  11.8 % on 30 runs, and its expanding law (2.26) divided the error by more.

| attempt (100 runs unless said) | vsq sigma | what it cost |
|---|---|---|
| every current and width x 1.5, R_L / 1.5 | 11.9 % | sq_idd 75 uA (80), sq_bw +5 % only |
| mirror 48/4 (stronger inversion, same area), hu 0.12 V lower (R2 52 um) for the headroom | 12.1 % | sq_intercept 2.62 dB at ss_hot (2.5), sq_bw 9.8 MHz at ss_hot on the schematic |
| mirror 64/4, hu lower | 12.0 % | sq_bw 8.0 MHz at ss_hot on the schematic |
| mirror 96/3 and upper quad 2/8 | 11.7 % | sq_bw 7.4 MHz at ss_hot on the schematic |
| upper quad 2/8 alone (offsets / 2: cells alone 3.2 %, 30 runs) | 14.0 % | the coupled nodes 4x the gate capacitance, sq_bw 9.4 MHz |
| output mirrors cascoded (gates at vss and hu), 30 runs | 17.0 % | none on the law (exponent 2.04 .. 2.06), but every copy now exact and the error larger |
| one mirror (XPMP into om, the other branch gone), 30 runs | 11.6 % | om collapses without signal: vsq 61 to 87 mV with no tone, exponent 1.5 at tt |
| bleed resistors from vdd to op and om carrying 3/4 of the dc | 9.3 % (30 runs) | the mirrors starve at ff_cold (vdd 1.98 V): sq_intercept 2.7 dB, ripple 1 % |

Each step that lowers the mirrors' share of the error raises the capacitance on op, om and z or takes the headroom
the upper quads need at ss_hot (vdd 1.62 V), and sq_bw (10 MHz) and sq_intercept bind first.

**The spread split by block.** Would a different output (one without a large standing current in matched devices)
meet the row? hand/ripple_split.tcl switches each block's mismatch on alone; its summary gives each group's
intercept spread by tb_detector_mc's own arithmetic, and what the other groups give in quadrature, i.e. the spread
that would be left if that group's mismatch were gone entirely:

Run: `tclsh hand/ripple_split.tcl -j 3` (full form: tb_detector_mc's three levels, 40 samples a group, the schematic at tt), sources at commit 08a7345, corners sch tt, seed 20261216.

| group (its devices: hand/ripple_split.tcl) | intercept sigma (dB) | the other groups in quadrature (dB) |
|---|---:|---:|
| all (every device) | 0.756 | |
| sq_out (the output stage: the mirrors, XPCS, R_L) | 0.496 | 0.509 |
| sq_cells (the six Gilbert cells) | 0.321 | 0.634 |
| loop (the transconductor against Vref) | 0.289 | 0.649 |
| bias (Vref, vcm, the VR taps) | 0.252 | 0.664 |
| vga | 0.096 | 0.704 |
| sq_couple (the couplings and level devices) | 0.014 | 0.710 |

(40 samples a group: `all` reads 0.756 dB where make's 200 runs at the same seed read 0.831.) The output stage
makes the largest share, but with its mismatch gone altogether the other blocks still give 0.51 dB, above
det_intercept_sigma's 0.5: no output stage, resized or of another topology, meets the row by itself. Meeting it
takes a budget across four blocks (the cells, the loop's transconductor and bias each brought down with the
output), beyond this squarer's work. The row stands on the unmet list as out of reach (`spec/misses.tsv`: the
analysis above and the attempts of the table), with its figure from make's full form, 0.831 dB.

## The squarer after issue 16

Each figure schematic / extracted, before -> after (MISS: a miss listed in spec/misses.tsv); the least margin
over the corners of both views:

Run: `make -j5` (full form: every spec corner of both views), sources at commit f878b56, corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, seed none. "Before" (the left figure of each pair): the same form at commit 188529b.

| row (limit) | tt | ss_hot | ff_cold | sf_hl | fs_lh | least margin |
|---|---|---|---|---|---|---|
| sq_intercept (-..2.5) | 0.14->0.1491 / 0.6963->0.7509 | 1.784->1.497 / 2.3->2.083 | 0.5875->0.2929 / 0.02725->0.3229 | 0.4947->0.4816 / 1.137->1.168 | 0.6239->0.6965 / 1.089->1.201 | 0.417 (pex ss_hot) |
| sq_exponent (1.6..2.2) | 2.264->1.964 / 2.26->2.006 | 2.056->1.719 / 2.055->1.752 | 2.358->2.042 / 2.356->2.086 | 2.346->2.043 / 2.35->2.087 | 2.166->1.889 / 2.159->1.923 | 0.113 (pex sf_hl) |
| sq_ripple (-..0.5) | 0.216->0.2135 / 0.5049->0.2162 | 0.1179->0.1287 / 0.3885->0.1237 | 0.09405->0.1285 / 0.4922->0.1377 | 0.1203->0.144 / 0.5333->0.1566 | 0.2102->0.214 / 0.4363->0.2065 | 0.284 (pex tt) |
| sq_bw (10..-) | 12.99->13.43 / 10.33->10.99 | 10.82->11.56 / 7.473->8.57(MISS) | 15.24->15.27 / 13.14->13.14 | 12.86->13.21 / 9.474->10.37 | 13.27->14.12 / 10.77->11.66 | -1.43 (pex ss_hot) |
| sq_idd (-..80) | 51.03->51.08 / 50.84->50.96 | 51.6->51.65 / 51.21->51.32 | 50.23->50.28 / 50.35->50.49 | 51.19->51.23 / 51.45->51.57 | 50.5->50.56 / 49.89->50.02 | 28.4 (sch ss_hot) |

## The layout and its parasitics

Run: `make -j3 build/results/{sch,pex}/tb_squarer_quad_{law,bw}/<corner>.txt` (full form: every spec corner of both views, the squarer's two benches; 276 s), sources at commit 5650736875, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

Run: the same `make -j3 ...` on the layout this one replaces ("before": full form, extracted view), sources at commit 60f90d35e5, corners tt ss_hot ff_cold sf_hl fs_lh, seed none.

Both runs hold the schematic with XPCS at 3/0.15 (the schematic view's figures are the same in both).

The floor plan is the generator's header (`cells/squarer_quad/squarer_quad.tcl`). Two aims drive it.

**The eight coupled nodes drawn alike.** A coupled node's wiring capacitance divides its signal with the 1 pF
coupling cap; where the I nodes carry more than the Q nodes (or the other way round) I and Q reach the cells
unequal and vsq keeps a line at 2f. The four columns of the field (one per VGA output: its u and l caps, their two
R_b) are one drawing moved by the column pitch; each node is one metal2 line from its cap's bottom plate through its
R_b head and its switch's drain (the switches stand in a row of their own, each under its line) down to band N,
where every node has a metal3 track of one length (47 um) beside the other node of its column (the same signal)
between vss shields; a band of metal4 trunks over the array (the same pairs between shields) takes each node down
to the array's channels, where every node of a level has a track the array's width (M the upper level, T and Bm
the lower), the two nodes of one VGA channel side by side between vss shields, and every leaf input's riser crosses
its whole channel. At both ends of the field stand ghosts of the missing neighbour columns' cap edges (3 um deep,
on vdd), east a pad on vdd where a fifth column's vcm head would stand; R2 stands west, and the trunks from channel A to
channel B stand 8 um (Magic's coupling halo) west of the lines.

Each node's capacitance, measured two ways: in the extracted view the benches run (`build/pex/squarer_quad.spice`:
all capacitors on the net's RC sub-nodes, summed), and in Magic's extraction before the RC reduction (the `.ext` of
the flattened cell in `build/signoff/pex/squarer_quad/`: the node's substrate capacitance plus its couplings to
every other net). The two differ by the substrate part, which the reduction loses for every net that is not a
port (docs/flow-traps.md): it includes the capacitance to the vss shields and rings, which Magic counts as
substrate. Both without the 1 pF coupling cap itself; 43.3 .. 43.4 fF of each is the cap's own fringe to its top
plate, which the extraction adds beside the device.

| node | extracted view, before | after | Magic, substrate + coupling, before | after |
|------|-----:|-----:|-----:|-----:|
| ipu | 77.65 | 76.29 | 106.93 | 119.71 |
| imu | 75.10 | 75.23 | 97.83 | 113.94 |
| qpu | 74.95 | 75.87 | 101.72 | 117.33 |
| qmu | 82.74 | 75.13 | 109.08 | 114.86 |
| ipl | 65.82 | 77.34 | 85.60 | 121.20 |
| iml | 73.06 | 77.37 | 91.27 | 121.05 |
| qpl | 73.18 | 77.34 | 89.66 | 120.70 |
| qml | 78.56 | 77.28 | 99.55 | 120.60 |

(fF.) What the 2f line sees is I against Q at each level, (ipu + imu) - (qpu + qmu) and the same for the lower
level: before -4.9 and -12.9 fF in the extracted view (-6.0 and -12.3 fF in Magic's), after +0.5 and +0.1 fF (+1.5
and +1.0 fF). The lower level's four nodes are equal within 0.1 fF. The upper level's spread (1.2 fF extracted, 5.8
fF in Magic's) is the leaf's own: sq_cell's xp carries more than its xm (xp's gate bar runs the cell's width one
level above the pads, xm joins its two inner pads: 0.37 fF more coupling and 1.5 fF more substrate per leaf), and
ipu takes three xp inputs, imu three xm, qpu two xp and qmu one; I and Q each take three of each, so it cancels in
I against Q. The shields and the longer, equal routes add 13 .. 27 fF of substrate capacitance to every node,
which the extracted view does not carry.

The law bench with an ideal quadrature tone, extracted view (the schematic's line at 2f is below 0.0005 %, its
ripple 0.12 .. 0.21 %, the same before and after):

| corner | ripple % before | after | line at 2f % before | after | line at 4f % after |
|--------|-----:|-----:|-----:|-----:|-----:|
| tt | 0.455 | 0.214 | 0.364 | 0.0116 | 0.203 |
| ss_hot | 0.337 | 0.123 | 0.290 | 0.0091 | 0.112 |
| ff_cold | 0.446 | 0.132 | 0.412 | 0.0143 | 0.121 |
| sf_hl | 0.478 | 0.158 | 0.421 | 0.0139 | 0.143 |
| fs_lh | 0.406 | 0.201 | 0.314 | 0.0099 | 0.193 |

What is left of the ripple is the 4f line of the cells' compression (the section "Four cells, six leaves"), as on
the schematic.

**The output nodes z and vsq small.** The output pole is set mostly by z (the copies' drains, XPCS's source and
well) and vsq (XPCS's drain, R_L, the pin): on the schematic at ss_hot, 20 fF more on vsq takes sq_bw from 11.04 to
9.39 MHz and on z to 9.91 MHz, on nm only to 10.97. The mirror's fingers are AABBBBAA (op op z z z z op op below, nm
nm om om om om nm nm above), so z's four drains stand together in the lower diffusion and drop onto a short metal2
bar right under it; XNM (XNMM's drain in its middle), XPCS and XRL stand under the bar, XRL beside XPCS and the vsq
pin beside XRL; nm goes up onto a bar over the mirror and comes down once at its west end. In the extracted view z
carries 16.2 fF (24.6 before) and vsq 4.1 fF (8.9 before); of z's, 14.9 fF are the devices' own (each z drain strip
of XPMP couples 0.85 fF to each of its two op gates and 1.4 fF to the vdd strips and well beside it, XNMM's drain
1.6 fF to its nm gates, XPCS's drain 0.9 fF to its source).

| corner | sq_bw sch | pex before | pex after |
|--------|-----:|-----:|-----:|
| tt | 13.00 | 10.32 | 10.96 |
| ss_hot | 11.04 | 7.84 | 8.45 |
| ff_cold | 15.02 | 12.57 | 13.27 |
| sf_hl | 13.02 | 9.76 | 10.49 |
| fs_lh | 13.36 | 10.81 | 11.39 |

(MHz.) At ss_hot the extracted pole stays below the limit (a listed miss, `spec/misses.tsv`), and the layout cannot
lift it there: with every capacitor on z and vsq taken out of the extracted netlist (the devices' own couplings
too) it reads 9.56 MHz, with also the drain junctions on z zeroed (AD, PD of XPMP, XNMM, XPCS) 10.18 MHz, with
only those junctions zeroed 9.05 MHz. The schematic's devices carry no AD/AS, so its junctions are not there; the
drain junctions of XPMP's eight 12/2 fingers (AD 1.74 um2, PD 12.3 um each) and the mirror's strip-to-gate coupling
are, in the extracted view. What remains between 10.2 and the schematic's 11.0 MHz is on the other nodes (op, om,
nm: their wiring and junctions).

sq_bw at ss_hot on the extracted view stands on the unmet list as out of reach (`spec/misses.tsv`), on that analysis
and three attempts, each above:
1. the layout with z and vsq made small (this section): 7.84 -> 8.45 MHz; the devices' own junctions and
   strip-to-gate couplings on z stay;
2. every current and width x 1.25 and x 1.5 (R_L divided alike, "The intercept spread"): the schematic's pole +4
   and +5 % only (each device's capacitance grows with its width), and sq_idd 75 uA at x 1.5 against its 80;
3. the couplings at 0.4 MOhm (issue 16): 8.57 MHz, the figure listed.

With every capacitance of z and vsq gone, the junctions too, the extracted pole reads 10.18 MHz: within 2 % of the
limit with nothing left on those nodes, so no drawing of this output stage meets the row at ss_hot; an output with
less capacitance per microampere of signal (another topology) is the work, as for the intercept spread.

## The pre-charge at enable (issue 25)

**What it is for.** Disabled, bias holds vcm (and with it the VGA outputs) near vdd and the squarer's 5 uA is off,
so hu sits on vcm and every coupling cap holds no charge. At enable vcm and the VGA outputs fall together to 0.9 V,
and hu rises to vcm + 0.36 V as the current comes up. A lower node keeps its level by itself (its cap carries no
dc), but an upper node would start 0.36 V below hu and reach it only with its time constant (R_b C_ac with hu's R2,
0.55 to 1.04 us, below): the upper quads would come up far below their operating point, with no headroom over the
lower pairs, and the loop would start on a squarer that reads too little. While the loop's pre is high (from the enable until its timer trips, tb_loop_tran's t_pre_us, 1.74 to
2.22 us after the edge over the corners and views), the eight switches tie each node to its level, pfets on preb
to hu, nfets on pre to vcm. The random fault draw of issue 25 left two mutations of these switches that no bench
saw (XSQML at twice its L, XSIPL at twice its W: `spec/unbuilt.tsv`): no bench drove the squarer through an enable.

**The bench.** `tb_squarer_quad_precharge` drives the squarer as the detector's enable does: vcm and the four VGA
outputs at vdd, ib 0 and pre low until the edge; then pre high, vcm and the outputs down to 0.9 V in 0.45 us
(sq_pre_t_vcm: the detector's schematic at tt does so, a study transient of tb_detector_enable's circuit at commit
cffcfbc), ib on 0.5 us after the edge (loop_t_ib, as in tb_loop_tran), and the release at tb_loop_tran's t_pre_us of
the same view and corner (read from its result). The outputs carry no tone: a tone there would leave on each node
its own value at the instant of the release, which depends on the phase, not on the switches. Each node is read
20 ns after pre falls (sq_pre_t_read: the switches are off and their charge has moved) against its target, the
node's value at the enabled operating point. The deck finds the eight nodes in the DUT's netlist by what they join
(a coupling cap's plate off a VGA output pin, a switch on pre or preb), since the extracted view's internal nets
carry no names. The squarer's output at that instant is no figure of the bench: without a tone it shows the
switches' edge through the cells (docs/flow-traps.md) and hardly the levels, and with a tone what the nodes'
distances do to it is the line at f and the shift of its mean taken up below.

**The row and its limit.** A node d from its level's other nodes is an input offset of the three leaves it drives.
With x = A cos + d on I's upper input (A = vga_a_sq, the differential peak of a channel), the I leaf adds d A cos,
and the S and D leaves that take the same node (x = (A/2)(cos + sin) + d and (A/2)(cos - sin) + d, their y with
amplitude A/sqrt(2)) add d (A/2)(cos + sin) and d (A/2)(cos - sin): 2 d A cos in all, against a mean of
I^2 + Q^2 + S1 + S2 + D1 + D2 = A^2 / 2 + A^2 / 2 + 4 (A^2 / 4) = 2 A^2. The line at f is r = d / A of vsq's mean (the
same for a lower node, by symmetry), and it decays with R_b C_ac. docs/hand-analysis.md section 8 puts a relative
line r at f on Vc as r (10 / ln 10) slope |L0 / (1 + L)| peak, with |L0 / (1 + L)| = 1.00 at f: 4.34 r dB of the
input. sq_pre_spread (the largest difference between two nodes of one level in their distance from their targets)
is held to 4 mV: r = 4 mV / 0.125 V = 3.2 %, which moves Vc by 0.14 dB (1.9 mV at 13.3 mV/dB) at the loop's start,
a seventh of the +-1 dB settling band, and gone in a few R_b C_ac (the limit was first counted with a mean of 3 A^2,
for 0.1 dB; recounted as above, the recorded limit stands for 0.14 dB). The nodes of a level are pre-charged alike,
so the row reads 0 on the schematic; a switch that fails to pre-charge its node shows at once: XSQMU at L = 20 um
(nearly open) leaves qmu 30.4 mV from the other upper nodes (the study below).

**The cross-check.** After the release every node decays to its target with the time constant of its level:
sq_pre_decay_xcheck holds the farthest node's distance sq_pre_t_decay (0.5 us) later against its first reading
times exp(-0.5 us / tau), tau from the node's impedance in an AC analysis at sq_pre_f_ac (200 kHz) with 1 A into each
of the eight nodes at once (the nodes of a level decay together, through R_b and hu's own R2: the upper level's tau,
C (R_b + 4 R2), is longer than the lower's, C R_b). A reading at the wrong time, a target off by a fraction of the
distance or a sign turned round moves the ratio far from 1 (0.9 .. 1.1).

**The common distance.** The nodes of a level are tied to it and leave it alike: at the release the upper level is
still below its final value, because hu itself settles with R2 against the four upper caps it charges through the
switches (0.36 V / 5 uA, about 72 kOhm, times 4.4 pF: about 0.3 us) and the timer ends 1.2 to 1.7 us after the
current starts. dist_mv (an extra of the result) is that distance; hu_lag_mv is hu's own at the same instant: let
go of the caps, hu moves part of the way within the 20 ns and then follows the nodes. A common distance puts no line
on vsq; it moves the cells' operating point, and so vsq's mean, until it has decayed (the upper tau, 0.55 to
1.04 us). How much, from tb_squarer_quad_law on the schematic with hu lowered by shortening R2 (the run line below
the table): at tt vsq at vga_a_sq moves by -0.1 % for 20 mV and -1.1 % for 50 mV; at ss_hot and sf_hl it rises, by
the figures of the study table. That is not gated here: see "Not done" below.

Run: `make -j2 <result files>` (full form: tb_squarer_quad_precharge at every spec corner of both views, with tb_loop_tran and tb_loop_ac, which it reads), sources at commit 6d156dd, corners sch tt ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, seed none.

| figure | view | tt | ss_hot | ff_cold | sf_hl | fs_lh | least margin |
|---|---|---|---|---|---|---|---|
| sq_pre_spread (mV, -..4) | sch | 0 | 0 | 0 | 0 | 0 | 4 (tt) |
| sq_pre_spread (mV, -..4) | pex | 0.001838 | 0.00143 | 0.001442 | 0.002 | 0.001841 | 4 (sf_hl) |
| sq_pre_decay_xcheck (0.9..1.1) | sch | 1.011 | 1.007 | 1.014 | 1.004 | 1.014 | 0.086 (fs_lh) |
| sq_pre_decay_xcheck (0.9..1.1) | pex | 1.01 | 1.007 | 1.012 | 1.003 | 1.012 | 0.0877 (fs_lh) |
| dist_mv (mV, extra) | sch | 10.38 | 17.43 | 6.592 | 23.85 | 3.441 | - |
| dist_mv (mV, extra) | pex | 12.24 | 19.22 | 8.356 | 26.43 | 4.328 | - |
| hu_lag_mv (mV, extra) | sch | -4.499 | -7.459 | -2.979 | -10.46 | -1.411 | - |
| hu_lag_mv (mV, extra) | pex | -5.309 | -8.443 | -3.715 | -11.76 | -1.717 | - |
| tau_u_us (us, extra) | sch | 0.7281 | 0.9742 | 0.5452 | 0.7557 | 0.6931 | - |
| tau_u_us (us, extra) | pex | 0.7835 | 1.039 | 0.5919 | 0.8188 | 0.7404 | - |
| tau_l_us (us, extra) | sch | 0.4186 | 0.5604 | 0.3108 | 0.4211 | 0.401 | - |
| tau_l_us (us, extra) | pex | 0.4505 | 0.5985 | 0.3376 | 0.4573 | 0.4284 | - |
| t_pre_us (us, from tb_loop_tran) | sch | 1.945 | 2.125 | 1.754 | 1.737 | 2.17 | - |
| t_pre_us (us, from tb_loop_tran) | pex | 1.995 | 2.185 | 1.795 | 1.79 | 2.222 | - |
| sim_s (s) | sch | 1.2 | 1.4 | 1.3 | 1.6 | 1.3 | - |
| sim_s (s) | pex | 11.2 | 10.2 | 11.2 | 10.1 | 11.2 | - |

(sim_s: ngspice's own time for the run, the machine shared with another `make -j7`, each run at nice 19.)

The rows read the pre-charge at every corner of both views: the nodes of a level leave it within 2 uV of each other
in the extracted view, and the decay matches the AC time constant within 1.4 %. The common distance is largest at
sf_hl (shortest timer, 1.74 us), 24 mV on the schematic and 26 mV extracted.

**The common distance against vsq**: tb_squarer_quad_law's vsq at A = vga_a_sq (vsq_a0_v) with XR2 shortened, so
that hu stands lower by about the given fraction of its 0.36 V (tt) to 0.42 V (ss_hot) above vcm (R2's current
unchanged: the figure in mV is that fraction of hu - vcm at the enabled op of tb_squarer_quad_precharge):

Run: `tclsh flow/bench.tcl tb_squarer_quad_law sch <corner> -netlist build/study/hu/sq_<L>.spice` (full form of this study: XR2 at L = 76 um as drawn, and at 73.9, 71.7 and 65.3 um; the schematic), sources at commit 6d156dd, corners sch tt ss_hot sf_hl, seed none.

| XR2 L (um) | hu lower by | tt vsq_a0_v (V) | ss_hot | sf_hl |
|---|---|---|---|---|
| 76 (drawn) | 0 | 0.19337 | 0.15035 | 0.17860 |
| 73.9 | 2.8 % (10 / 11.5 / 11.3 mV) | - | 0.15303 (+1.8 %) | 0.18281 (+2.4 %) |
| 71.7 | 5.7 % (20 / 23.5 / 23.2 mV) | 0.19319 (-0.1 %) | 0.15557 (+3.5 %) | 0.18672 (+4.5 %) |
| 65.3 | 14.1 % (50 / 58.5 mV) | 0.19125 (-1.1 %) | 0.16083 (+7.0 %) | - |

At ss_hot and sf_hl the squarer gains as hu falls (its upper quads' headroom against the output mirror's), about
0.15 to 0.21 % per mV for the first 20 mV; at tt it loses, slowly. With the common distances of the rows' run, the
squarer reads about 2.6 % more at ss_hot (17 mV, schematic) and 4.7 to 5.1 % more at sf_hl (24 mV on the
schematic, 26 mV extracted) when the loop takes over: 0.11 and 0.20 to 0.22 dB at the loop's start, gone with the upper tau (0.76 to 0.82 us at sf_hl). By the
stated amount of sq_pre_spread (0.14 dB) sf_hl is outside, on both views; by the settling band (+-1 dB) it is a
fifth of it, decaying long before the loop has settled. No row holds it yet: a row at 0.14 dB would miss at its
first limit at sf_hl, and a miss is recorded in spec/misses.tsv, which this change leaves to its owners. The levers
are the timer (a pre-charge some 0.5 us longer at sf_hl) or hu's own settling (R2 and the 5 uA against the four
upper caps).

**The two survivors judged by the new row** (tb_squarer_quad_precharge on copies of the schematic netlist made by
flow/faults.tcl's own edits, `faults::netlist_edit` with `faults::scale_param`, at tt):

Run: `tclsh flow/bench.tcl tb_squarer_quad_precharge sch tt -netlist build/study/surv/<survivor>.spice -ref build/results/sch/tb_loop_tran/tt.txt` (full form of this study: the two survivors of spec/unbuilt.tsv and XSQMU at L = 20 um, the schematic at tt), sources at commit 6d156dd, corners sch tt, seed none.

| netlist | the node moved (mV from its target) | its level's others | sq_pre_spread (mV, -..4) | line at f it makes (d / A) |
|---|---|---|---|---|
| as drawn | - | ipl iml qpl qml -0.4638 | 0 | 0 |
| XSQML at twice its L (squarer_quad.xsqml_long) | qml -0.5689 | -0.4651 | 0.1038 | 0.083 % (0.004 dB of Vc) |
| XSIPL at twice its W (squarer_quad.xsipl_wide) | ipl -0.9438 | -0.4698 | 0.474 | 0.38 % (0.016 dB of Vc) |
| XSQMU at L = 20 um (nearly open) | qmu -45.72 | -15.28 | 30.44 | 24 % (caught) |

Both survivors are harmless by the row: each switch's own charge at the release (its channel and overlap, larger
in the longer or wider device) takes its node 0.1 and 0.47 mV further than its level's others, 3 and 12 % of
sq_pre_spread's 4 mV, a line at f of 0.004 and 0.016 dB on Vc that R_b C_ac (0.42 us) takes away. A switch that
no longer pre-charges its node (XSQMU nearly open) is caught, 30 mV against 4.
