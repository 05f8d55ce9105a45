# Flow traps met while building lvga (in addition to ../shared/notes/flow-facts.md)

Each was seen on this project's cells with Magic 8.3.629, netgen 1.5.321, ngspice-45, xschem 3.4.7, KLayout 0.30.8;
the drivers in `flow/` already guard against them.

## Magic
- `drc check; drc catchup` and then `extract all` in the same process lost every res_high_po device (ladder_unit
  extracted empty; FETs were kept). Extract in a process of its own.
- A subcell that cannot be read is taken as empty: DRC then counts 0 and prints only "Failure to read in entire
  subtree". The DRC driver fails on that message.
- A .mag locked by another Magic opens read-only and `cellname list self` comes back empty: drivers start with
  `locking disable`.
- `box values` takes lambda by default but the kit generators leave `snap internal`; coordinates read back are in
  internal units (5 nm). Set `snap internal` before drawing.
- Generator parameters are key value arguments: `magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 2`
  (a single list argument is ignored and the defaults are drawn).
- Abutting per-device guard rings of different heights give "can't abut or partially overlap between subcells" and
  KLayout licon.2; drop the contacts on the shared side (`glc 0` / `grc 0`) of the shorter device.
- metal3 minimum area (0.24 um2) fails on a bare via2/via3 stack: lengthen the metal3 pad.
- PEX: `flatten -dotoplabels` and `ext2spice subcircuit top on` are needed for a `.subckt` line; ext2spice marks some
  capacitors `**FLOATING`, which ngspice rejects (flow/pex.tcl removes the mark).
- Without `extract path`, .ext files land beside the .mag files.

## Extraction figures
- nfet/pfet with nf fingers extract as nf devices of w = W/nf each; netgen's kit setup adds them in parallel, so a
  schematic line `W=10 nf=2` matches. res_high_po_0p69 with generator `l 10` extracts as `l=10` with no `w`; a
  reference line with `W=` then fails on properties.

## netgen
- In a hierarchical run a size error prints "Netlists match uniquely with property errors." and the last line still
  says "Circuits match uniquely.": judge by the JSON `properties` and by "property errors".
- With a net mismatch the JSON's `badnets` can be empty; the sign is "(no matching pin)" in the pin list.

## KLayout
- A relative `report=` path is resolved against the input GDS's folder: pass an absolute one.

## xschem
- Two first starts at once on an empty HOME race on creating ~/.xschem and one exits 1 (seen under make -j in CI):
  flow/netlist.tcl gives each run a private HOME.
- Relative symbol references (`../seg_pair/seg_pair.sym`) resolve against the working directory: run xschem in the
  schematic's folder.

## ngspice
- Vectors of a `meas` vanish when the next analysis makes a new plot: echo each figure right after it is measured.
- In the open-loop benches the first stage's gain is about 37 dB, so a few mV of mismatch offset moves the output
  operating point by hundreds of mV: the Monte Carlo gain step is measured with fb at vcm + the sample's own offset
  (as the closed loop would hold it); with fb at vcm the step's sigma reads 4-5 dB and says nothing about the taps.

## Found while freezing the milestone (detector on paper)
- netgen measures its 1 % tolerance against the mean of the two values, not against the reference: W = 2.021
  against 2 reports "delta = 1.04 %". A case 1.05 % past the reference reads as 1.044 % (still outside), one
  0.95 % inside as 0.946 %: the gate cases in tests/test_gates_signoff.tcl sit on the right side of both readings.
- KLayout's sky130A_mr deck only checks front-end rules with `-rd feol=1`: a poly gap of 0.205 um (poly.2, 0.21 um)
  gives 0 items with feol=0. The gate cases include a poly and a diffusion spacing for that reason.
- Magic flags LU.2 (latch-up) on bare ndiff without a contacted P tap nearby where KLayout's deck says nothing: a
  DRC gate case on diffusion must carry its own tap, or both of its twins fail in Magic.
- ngspice with the combined kit library loads quickly for a few devices: the note's device figures
  (hand/devices.spice) are simulated afresh at seven conditions by every `make hand` instead of being typed in.
- A layout cell that places leaves rewrites their .mag files when it is built (same content): two tiles sharing
  leaves must not be built at once; today one tile exists and make orders it after its leaves.
- ngspice's stdout and stderr sent to one file (`> ngspice.log 2>&1`) lost bytes once in CI on 2 busy cores: a line
  read `LT pt 0.53 ...` where the deck had echoed `RESULT pt 0.53 ...`, after a stderr "Note: ... gmin stepping"
  line, and the bench rightly failed its count of points. The RESULT and "TEMP =" lines are on stdout, the notes on
  stderr: every driver now writes them to ngspice.log and ngspice.err apart.

## Found while adding the digital block (trim)
Seen with Yosys 0.69, OpenROAD 26Q2, Icarus Verilog, and the tools above; the drivers guard against each.
- Yosys without `read_liberty -lib` of the kit first knows no pin directions of the mapped cells: `check -assert`
  then reports every flop output as undriven.
- `splitnets -ports` turns the buses into escaped one-bit ports (`\trim[0] `): a bench can no longer connect
  `.trim(x)`. Plain `splitnets` keeps the ports as buses.
- OpenROAD 26Q2 refuses `detailed_route -bottom_routing_layer` (deprecated): the layers come from
  `set_routing_layers`. `filler_placement` after `global_connect`: the fillers' supply pins join no net (and the
  netlist written with `-include_pwr_gnd` leaves them open) unless `global_connect` runs again.
- Magic `def read` without the tech LEF read first knows none of the DEF's vias (`L1M1_PR_MR`, ...): every via of
  the routing is dropped with an error line, and Magic still exits 0. With `addpath` of the kit's
  `libs.ref/sky130_fd_sc_hd/mag` the components are the kit's full cell layouts; their .mag views point at the kit
  GDS, which `gds write` copies as it stands. The use lines carry `$PDKPATH/...`, no host path.
- The sky130_fd_sc_hd cells are tapless. Magic's `drc listall count total` judges each subcell on its own: every
  logic cell then counts nwell.4, LU.2 and LU.3 errors (75 for the trim register) that `drc listall why` on the top
  cell does not even list ("No errors found"). Flattened, with the tap cells every 14 um, the count is 0; without
  the tap cells (fill cells in their place) it is 441, all LU.2, LU.3 and nwell.4. KLayout's deck gives 0 on the
  hierarchical GDS.
- netgen reads `.include` in a reference netlist: the kit's cell netlist is included, not copied, and netgen
  compares every kit cell down to its transistors; its setup ignores the fill, tap and decap cells.
- A Tcl list of pin names holding `trim[3]` is written as `{trim[3]}` when the list is put into text: ngspice then
  wires a node named with braces (the bench driver joins the list).
- ngspice echo of an indexed vector (`$&v[3]`) or of a vector whose name holds brackets fails: `let` a plain
  vector first.
- A flop's state at rest is not an operating point ngspice can find by itself (a latch has two): a dc sweep of the
  reset input from asserted to released keeps the state, each point starting from the one before.
- The kit's Liberty `sky130_fd_sc_hd__tt_025C_1v80.lib` gives far less leakage than the kit's own transistor
  models at tt: an off nfet of inv_1 (W 0.65 um) 0.11 pA in the Liberty against 1.3 pA in ngspice, the off hvt pfet
  5.8 pA against 3.3 pA; the trim register's logic 0.11 nA (Liberty, in its state) against 0.46 nA (ngspice).

## Timing of the digital blocks (OpenSTA 3.1.0, Yosys 0.69, the kit's sky130_fd_sc_hd)
- `report_dcalc` on an ideal clock looks the table up at input transition 0 (extrapolated below the first index):
  the clock must be propagated for `set_input_transition` on the clock port to reach the flop's CLK pin.
- `find_timing_paths ... $path_end slack` is in seconds (SI), whatever `report_units` says for reports.
- `write_sdc` writes every constraint port by port (`[get_ports {sdi}]`): the check of what OpenSTA used reads that,
  so a port left without a delay shows even where our SDC says `[all_inputs -no_clocks]`.
- Yosys keeps an internal net name and adds `assign q = o;` for a flop driving a port; `opt_clean -purge` names the net
  after the port, which a SPEF needs.
- The kit's spice library of the hd cells carries no layout parasitics, and its Liberty disagrees with ngspice on
  this model set: dfrtp_1 clock-to-Q at light load (3.5 fF) is 36-47 % shorter by ngspice than the Liberty at all three
  Liberty corners; at 175 fF the rise is -7..+31 % and the fall -15..-36 % off. The libs.tech/ngspice models gave the
  same (within a few %). So the cross-check bounds are wide on a difference and the rise/fall order is checked apart.
- The kit's spice library has comments with quotes: read its lines as words, never as Tcl lists.
- Every Liberty has its own table indices (tt, ss, ff differ): a point chosen on the tt grid is interpolated at ss/ff.

## Found while joining the two (the timing on the trim register's real netlists)
- OpenSTA 3.1.0 numbers its messages: `Warning 198: ...`, not `Warning: ...`. A check for `^Warning:` lets every one
  of them through; flow/sta.tcl matches `^(Error|Warning)( \d+)?: ` and allows by name only what `allowed_warnings`
  lists.
- The routed netlist `<b>.route.v` holds the tap and fill cells (decaps too, which have a Liberty view). The hd
  Liberty files do not describe `tapvpwrvgnd_1`, `fill_1`, `fill_2`: `read_verilog` links each as a black box with
  Warning 198, one line per cell type. They carry no signal, so timing is not changed; the allow-list names exactly
  that warning for exactly those cells.
- `write_sdc` writes a bus bit as `[get_ports {trim[3]}]`: a reader that turns brackets and braces into blanks reads
  the port `trim` and a number `3`. The tiny case had one-bit ports only, so only the real block showed it.
- dfstp_1 (the set flop of trim[3]) is not dfrtp_1: at 175 fF its clock-to-Q by ngspice is -17..+23 % (rise) and
  -14..-34 % (fall) off its Liberty, and its ff_cold fall read against the tt Liberty is -42 %, where dfrtp_1's
  bound (-42 %) no longer tells the two apart: its own rows carry their own fall bound.

## Found while drawing bias (119 devices, flat)
- flow/magic_build.tcl writes every cell in one `writeall force {*}[cellname list allcells]`; with some fifty kit
  gencells (names like `sky130_fd_pr__res_high_po_0p35_6X45MQ`) Magic refuses it: "Error: command length exceeds
  2048 characters!" and the build fails. cells/bias/bias.tcl renames its generated cells to short names
  (`bias_<type>_<crc of the parameters>`, stable from build to build); a driver that writes the cells one by one
  would lift the limit for everyone.
- `save /abs/dir/name` renames the cell to the whole path; `save name` (Magic stands in the mag folder) renames it
  to `name` and writes name.mag there. `cellname rename` alone leaves the cell tied to its old file: the .mag of
  the new name is never written and DRC then reads "Failure to read in entire subtree".
- `drc listall count total` counts each subcell checked on its own: the gate pad of an L = 0.15 fet (0.06 um2) is
  below met1.6 (0.083 um2) inside its gencell even when the parent's via metal covers it, so the count reads 3 per
  such cell while `drc listall why` on the top lists nothing. bias lengthens those pads inside the device cell.
- nfet/pfet gencell with nf > 1 and a short L (below the kit's min_allc): gate contacts alternate top and bottom
  whatever topc/botc say. bias draws such pairs as two nf = 1 cells.
- res_high_po `nx N snake 1` draws one folded device (one device for LVS and for flow/pex.tcl's device count); it
  extracts shorter than N times the segment: l = N*l_seg - 4.29 + 0.13*N um (0p35, N = 2..4). Its heads are bare
  poly contacts, no mcon or metal1: draw them. Long resistors split into strips in series pass LVS (netgen adds
  series l) but fail flow/pex.tcl, which counts devices per type.
- cap_mim_m3_1: the metal3 (bottom plate with its metal4 strap) reaches 1.46 um beyond FIXED_BBOX on the right;
  the next cap's capm must be 1.34 um from it (capm.11): leave 3 um between the bboxes.
- Two via2 of one net landing on one track from both sides of a channel 0.38 um apart: via2.2 in both tools; paint
  one via area over close landings.
- The extracted bias (3141 R, 968 C: build/reports/pex_bias.txt) took far longer per operating point with
  ngspice's default solver (dynamic gmin stepping every time) than with `.option klu`. The bias decks set it; what a
  corner costs with it is the sim_s line of each result (tb_bias_dc extracted: 87 .. 119 s a corner in the run of
  commit 744b3aa, `make -j8`, full form).
- A one-point dc sweep leaves scalars: `v(x)[0]` is "indexing a scalar" and `$&v(x)[0]` prints the value with "[0]"
  glued to it. Read it as `let a = v(x)` and echo `$&a`.
- A source current in a transient carries the integrator's step-to-step noise (+-1 % on idd at 5 ns steps) where the
  node voltages are steady: cross-checks of a current against its op value use the mean over an interval.

## Found while drawing the VGA (vga_half, vga_conv, vga at N = 8)
- A fet gencell with nf = 1 and L >= 1 ends its gate pad 0.05 um short of the drain strip's metal1 (pfet 8/2:
  pad to x = 0.98 um, strip metal1 from 1.03 um from the centre). A diode drawn by running the drain strip onto
  the pad then gives met1.2 in both decks and LVS sees the drain open from the gate: the gate bar must be drawn on
  under the drain strip (lay::gate_bar with its x2).
- capm.11 (Magic "MiM cap spacing to unrelated metal3 < 1.34um", KLayout capm.2b_a) also hits a via2/via3 stack of
  another net next to a MiM: the stack's metal3 pad must stay 1.34 um from the capm, not from the cap's bbox, on
  every side (vga_load: the d2 stack above the cap, the cz stack below it).
- The pfet gencell's n-well reaches 0.265 um past its FIXED_BBOX on every side: two wells on different nets (a
  conveyor pair's well on its tail, a tail fet's on vdd) need 1.27 + 2 x 0.265 = 1.8 um between the bboxes; the
  generators keep 2 um.
- A metal4 drop from a head at the top of a strip runs over every via stack lower on the same x: vga_fb's vcm
  drop over the fb pin's stack on the same strip shorted fb to vcm (LVS: one net less, vcm "no matching pin").
  Pins dropped from one row must not share an x; vga_fb puts fb on the second strip.
- faults::mag_rects returns Magic's tiles, not the drawn rectangles: the topmost metal1 tile of vga_seg was a
  via1 pad's 15 nm sliver above the fb bar, not the bar. A fault that aims at "the top bar" picks the longest tile
  near the top.
- flow/guard.py asks for one ring polygon whose outline covers every instance of the unit in the top cell: on vga
  (four halves, four rings) `guard ladder_unit` fails although every ladder is ringed. The ring is checked on
  vga_half, which vga places four times unchanged.
- make pex runs only the cells of CELLS_PEX (a spec row of one of their benches lists view pex): vga gets no pex
  target until such a row exists, and `tclsh flow/pex.tcl vga` is then the only way to its extracted view.

## Found while drawing loop (41 devices, flat, a MiM array)
- res_high_po_0p35 folded (`nx N snake 1`): a segment length off the 0.01 um grid extracts longer than the
  bias formula says. N = 2: l 27.51 -> 50.99 um, 27.52 -> 51.01, but 27.515 -> 51.175; N = 4: 25.94 -> 99.99,
  25.945 -> 100.36 (standalone, the same in the cell). On the 0.01 um grid the formula holds exactly (N = 2..6 at
  20 um: 20.13 N - 4.29): round the segment to 0.01 um, not 0.005.
- cap_mim_m3_1 with `nx` / `ny` draws one array cell of nx x ny units (DRC clean in both decks: 1.2 um between
  the columns' metal3, 1.4 um from a column's metal3 to the next capm) and extracts nx x ny devices; it joins the
  top plates and the bottom plates along each column only, every column with a metal4 stub of either plate above
  and below the array (join the columns yourself). Its FIXED_BBOX is the last unit's alone: take the extent from
  its metal3.

## Found while drawing the squarer (sq_cell, squarer_quad)
- res_high_po `nx N snake 1` with a segment length on an odd 5 nm (71.605 um) extracts about 0.09 um per segment
  longer than N * l - 4.29 + 0.13 N: nx 14 gave l = 1001.22 against 1000.00, nx 2 at 40.015 gave 76.175 against
  76.00. On a 0.01 um grid the formula holds (71.60 -> 999.93, 71.65 -> 1000.63, 40.10 -> 76.17, 54.69 -> 214.99).
  LVS's 1 % hides it; squarer_quad rounds its segments to 0.01 um (bias rounds to 5 nm and may carry it).
- lay::netlist_devices reads every kit device line of the netlist view, and a view whose schematic places a leaf
  holds the leaf's `.subckt` too (squarer_quad.spice expands sq_cell): the leaf's XL1 .. XT came back as devices of
  the block ("XL1 of the netlist is not placed"). squarer_quad drops the lines of the other subcircuits.

## Found while benching the squarer and the loop (squarer_quad, loop)
- KLU on the extracted loop closed around a B-source (tb_loop_probe): the injections' transients took many times the
  steps and iterations a step of the default solver; without the feedback (tb_loop_tran) KLU was as fast as ever.
  The probe deck uses the default solver.
- An op of the extracted loop at the default reltol (1e-3) stopped with the timer node (charged by a 0.25 uA pfet in
  triode, nothing else on it at dc) 30 mV below vdd, 0.1 uA of that pfet's current going nowhere: the supply current
  read 0.7 % above the transient's settled value. With reltol 1e-5 the op lands on the transient's state (0.001 %).
- nutmeg: `>` and `<` in a control line are redirections (`let y = (x > 0)` writes a file named `0)`): compare with
  `gt` and `lt`; there is no sgn().
- ngspice echoes a round value as an integer (`778112`): Tcl's expr then divides as integers (a reciprocal read 0).
  Take double() of every number read back before dividing.
- The driver fills @name@ tokens in comments too: a deck comment naming the token of a block pasted the whole block
  into the comment (and the next line was read as an element).
- A sine source's op takes its value at t = 0: a tone started at its peak charges an AC coupling to the peak, an offset
  of the whole amplitude that decays with the coupling's R C (1.1 us at tt, 1.4 us at ss_hot for the squarer); its
  line at f stays above 1e-4 of the signal for 13 time constants. The squarer benches wait sq_t_settle (15 us).

## Found while fixing the loop's pre-charge, slew and probe (loop)
- A kick of a few ns read at a level crossing is a reading of the time step: Vc at pre's 50 % crossing (the
  pre-charge switches opening, about 10 mV for some ns) read 12.8 mV off vmid at 5 ns steps, 21 mV at 1 ns and 11 mV
  at reltol 1e-5, where Vc 100 ns before agreed within 0.01 mV in all three. tb_loop_tran reads the pre-charge as
  preb starts to rise, before a switch moves.
- A bench that drives a block's input below ground turns on the off nfet switches tied to it: vsq = -0.6 V turned
  on the loop's pre-charge switch XSA2 (gate at 0, source at -0.6 V), 8 uA from vc that held Vc near vmid. The
  slew's step up raises vref instead.
- A quasi-static prediction of a swing times the ramp, not the switching: with the step's I R_Z jump (0.17 V) near
  the swing's 20 % level, the extracted loop crossed that level 45-70 ns after the step against 0-14 ns predicted,
  while on the ramp past it the transient ran the prediction's course a constant 21-25 ns later; the 20-80 %
  cross-check read 0.949 at pex sf_hl until it compared the two past the jump.

## Found while closing the loop (the detector at transistor level)
- ngspice with `.option klu` lost its step ("Timestep too small", 0.18 us after the enable edge) on the schematic
  detector's sweep at fs_lh, with 5 ns and 4 ns steps, a slower enable edge, gear, other trtol/chgtol; the default
  solver passes. The detector decks use the default solver on the schematic; on the extracted view KLU (issue 15:
  the default solver does not get through its transient), where it held at every corner once the sweep's amplitude
  was a function of time (see below, "Found while running the detector's benches on its extracted view").
- A stimulus source written as `v(vcm) + ...` on the detector's own vcm closes an algebraic loop through the VGA's
  ladders (they return to vcm): the decks see vcm through 10 kOhm and 0.1 pF (1 ns).
- ngspice reads `$k.txt` as the variable `k.txt`: `wrdata en_$k` without an extension.
- `meas ... from=X to=$&v` is refused ("bad syntax ... right hand side of to="): give meas numbers (tokens).
- A bench's deck line with an expression in braces followed by a parenthesis (`pwl(0 {10 ^ (-32 / 20)})`) is no Tcl
  list: flow/bench.tcl reads deck and log lines as words.

## Found while restoring the first limits (the record of known misses)
- Magic's RC extraction of vga is not the same from one `make` to the next: two full runs (`make -j8` at commits
  744b3aaed5 and e48a20d889, clean clones, same tools) wrote build/pex/vga.spice with its devices in another order
  and other node names (the same 15548 resistors, 5610 capacitors and total resistance), and tb_vga_law's figures
  moved: vga_range at pex ss_hot 32.5485 then 32.5324 dB, at sf_hl 32.553 then 32.5362 dB (the smaller extracted cells, bias, squarer_quad and loop, gave
  bit-identical figures). A listed miss of spec/misses.tsv may therefore read a little further past its limit than
  recorded: record::worse allows a tenth of the recorded distance past the limit before it fails.
- A planted fault whose gate is a row that misses on the untouched block (a known miss) is reported missed by
  flow/faults.tcl (the baseline does not pass): bias's startup_cut moved from bias_start (0.51 us at tt against 0.5)
  to bias_start_ramp.

## Found while laying out the detector whole (bias + vga + squarer_quad + loop)
- One Magic run draws the detector with some 270 cells: `writeall force` with every name overflows Magic's 2048
  characters a command. flow/magic_build.tcl now writes the cells in groups of at most 1500 characters.
- `getcell CELL 90 child 0 0` turns clockwise ((x, y) -> (y, -x)), `270` the other way, and `90h` takes (x, y) to
  (-y, -x): the squarer's top edge (its inputs) faces west with its x order kept top to bottom. `lay::at` takes all
  eight orientations.
- A sign-off declaration takes one list: `guard {sq_cell ladder_unit}`; `guard sq_cell ladder_unit` stops make at
  discovery ("wrong # args").
- The enabled detector's operating point on its extracted view (1482 devices, 21666 R, 7578 C): the default solver
  was still in dynamic gmin stepping after 10 minutes; with `.option klu` it converged in about 60 s (the schematic:
  11 s). Both netlists in one circuit (the extracted and the schematic detector side by side, each with its own
  supply) did not converge in 10 minutes even with KLU, while each alone does: tb_detector_op simulates the schematic
  as a second circuit of the same run (`circbyline` after the first `op`).
- The extracted detector's transient: from the disabled state to 8 us (enable at 1 us, one tone level) KLU took
  221 s where the default solver had reached 1.2 us after 400 s. The schematic took 29 s (default) and 19 s (KLU)
  for the same deck (all with `make -j8` running beside).
- A block's ground shared with another block's return current moves its references: with the bias's vss strap on
  the column that also joined the north vss rail to the south one, the extracted detector's vref and vcm read 2.7 and
  3.1 mV above the schematic's (the bias extracted alone: 1.1 and 1.6 mV); with the bias on straps of its own, apart
  from the join columns, 1.9 and 2.2 mV.
## Found while running the detector's benches on its extracted view
- Magic 8.3.629's `extresist ignore` takes one net a call: `extresist ignore vdd vss` printed "Adding vss" twice
  and ignored vdd alone (vss kept its 13725 resistors). flow/pex.tcl writes one `extresist ignore NET` per net.
- Most of the extracted detector's resistors are on its ground: 13725 of 21666 on vss, most of them Magic's
  resistance mesh of the p-substrate and the wells between the taps (values up to 533 kOhm), 1877 on vdd. Even the
  gate case gate_lvs_cell (one nfet, one resistor) gets 36 of its 40 resistors there. Without the resistor networks
  of vdd and vss (6064 R left) a transient of the extracted detector ran about five times as fast (4 us from the
  disabled state at det_lvl_hi: 22.6 s against 108 s, one thread).
- The stepped sweep's amplitude as a node (a pwl voltage source the inputs' B sources read as `v(amp)`): the
  extracted detector's disabled point at t = 0 needed source stepping (gmin stepping failed) and KLU then lost its
  step at 3 ps (tt); the enable bench, whose amplitude is a parameter, converged in dynamic gmin stepping. As a
  function of time inside each B source (`pwl(time, ...)`) the sweep's circuit at t = 0 is the enable bench's, and
  its point converged without stepping.
- The kit's libs.tech/ngspice model set (binned FET models) on the schematic detector: reading the models and the
  first operating point took 28 s (0.5 us of transient included) where libs.tech/combined takes under 2 s, and each
  us of transient about 3.5 times as long; its first point needed source stepping (gmin stepping failed).
- The tone's part of Vc: a straight line fitted to a window by least squares is no way to take out a drift, since
  over whole periods a sine correlates with time (the integral of t sin(2 pi t / T) over a period is -T^2 / (2 pi)):
  the fit tilts with the ripple's phase. The line through the means of the first and the last period is free of it
  (a periodic part adds the same to every period's mean).


## Found while splitting the detector's ripple by mismatch group (hand/ripple_split.tcl)
- ngspice looks for a relative `.include` in the folders of the files included before it as well as in the including
  file's own: the kit's corners/tt.spice includes "all.spice", and a netlist named all.spice, included from a folder
  of the run before the corner library was expanded, was read in place of the kit's file. Every subckt of the netlist
  was then defined twice ("Warning: redefinition of .subckt ..., ignored", on stderr only: the first kept), so each
  group's netlist ran as the full-mismatch one and the figures looked plausible. Generated files take names the kit
  does not use (detector_rs_<group>.spice), and hand/ripple_split.tcl fails a run whose stderr holds a redefinition.
- A kit model copied with MC_MM_SWITCH replaced by 0 still draws its AGAUSS numbers (the factor 0 does not skip the
  call): the devices left on keep the numbers they get with every device on, sample by sample.
- Batch ngspice whose control section runs no analysis (only `print` of instance parameters) ends with "no
  simulations run" and exit status 1: end such a control section with `quit 0`.
- Instance parameters carrying the mismatch (a fet's `delvto`, the high-po resistor's `x0.rbody` and `x0.rhead`
  resistance, the MiM's `c1` capacitance) print after `mc_source` without any analysis.

## Found while reworking the squarer's output and couplings (issue 16)
- The kit names a generated device cell by a 30-bit hash of its parameters (magic::get_gencell_hash), which keeps
  only the last few characters' worth of each value: pfet_01v8 `w 1 ... grc 0` and `w 2 ... grc 1` both came out
  as `sky130_fd_pr__pfet_01v8_RAM2QQ`. Every cell's .mag lands in the one build/mag, so the second generation
  overwrote the first's file, and the instance of the first (the pre-charge switch XSQMU, 1 um) silently became a
  2 um device: DRC counted overlapping guard rings and LVS found two nets merged. lay::make now reads the .mag it is
  about to overwrite and stops when its `parameters` differ; a harmless change of one parameter (XPCS at 3 um, not
  2 um) gives another name.
- A `sh -c "cd DIR && (a) & (b) & wait"` runs only `(a)` in DIR: `&&` binds tighter than `&`, so `(b)` starts in
  the caller's folder. flow/bench.tcl gives each seed's subshell its own absolute `cd` and groups them in `{ ...; }`.

## Found while drawing the squarer's coupled nodes alike (squarer_quad)
- Magic counts a net's coupling to metal on the substrate's net (vss here: shields, rings) as substrate
  capacitance in the `.ext`, not as a coupling; only couplings between two other nets appear as `cap` lines.
- The reduced netlists of `make pex` (ext2sim, extresist, `ext2spice extresist on`, Magic 8.3.629) lose the
  substrate capacitance of every net that is not a port: ext2sim writes it as `C a_223_7474#0 29.3` (the node's
  name run into the substrate's `0`), extresist then gives the net's RC nodes only the sum of its couplings, which
  ext2spice writes as capacitors to vss; a port keeps its substrate part as a capacitor of its own. In
  build/pex/squarer_quad.spice each coupled node carries its couplings (75 .. 77 fF) and none of its 38 .. 44 fF to
  the substrate and the vss shields (Magic's `.ext` totals 114 .. 121 fF), z 16.2 of 19.9 fF. Shields on vss
  therefore add nothing to the extracted view; metal that stands in for a signal neighbour (the squarer's ghost
  columns) is put on vdd, which the extracted view counts like the signal it replaces.
- netgen's kit setup takes a resistor's two ends either way round (`permute ... 1 2`): a folded resistor's node may
  sit on whichever head suits the wiring.
- An extracted bench's pole can stay below the schematic's whatever the wiring: the schematic's devices carry no
  AD/AS (no drain junctions), the extracted ones do, and the kit's device cells add their own couplings (a 12 um
  drain strip of a pfet at L = 2 couples 0.85 fF to each of its gates and 0.4 fF to each neighbouring strip).

## Found while damaging every cell's LVS reference (tests/test_lvs_damage.tcl)
- netgen pairs the pins of two compared cells by name: lvga_n2's reference with vdd and vss swapped on its own
  `.subckt` line passed ("Cell pin lists are equivalent"), while every parent's instance line wires the cell by
  position. flow/lvs.tcl now holds every `.subckt` line of the reference that is one of our cells to its symbol's
  pin order (a digital block's to its synthesized netlist's) and fails on any other order. The same two pins
  swapped on a subcell's line under its parent are seen by netgen itself (nets and pins of the parent unmatched).
- OpenROAD writes a block's ports in an order of its own: trim's routed netlist read `clk ld rst_n sdi sdo msel
  trim` where the RTL and the synthesized netlist have `clk rst_n sdi ld sdo trim msel`. flow/digital.tcl writes
  `<b>.route.spice` in the synthesized order.
- Extracted resistors are not exactly their reference: bias XR3 91.36 um against 91 (+0.40 %), XR1 40.175 against
  40, XRZ2 30.175 against 30 (+0.58 %); squarer_quad XRIPU 847.65 against 846 (+0.20 %). All pass the 1 %, but a
  damage measured from the reference reads less than it says: XR3 made 1.05 % longer in a copy read 0.65 % and
  passed. The damage cases take the extracted value netgen pairs the device with (a probe copy 20 % off, its JSON).
- netgen's kit setup merges series resistors (l add) and parallel devices (w add) and checks its 1 % on the sums:
  one strip of a merged group may be off by its share of the tolerance times the group (bias's XRV0 .. XRV2, three
  strips of 7 um between vss and the tap vr0, read as one of 21 um). The damage cases take a device that merges with
  no other where the type has one, else set the sum just past / inside.
- A size damage on one device of a symmetric pair (sq_cell's XL1 with its twin) is not reported as a property error:
  netgen resolves the symmetry by the property value and ends with nets and pins unmatched ("no matching pin").
- The kit's standard-cell netlists give sizes with a unit (`w=870000u l=4.73e+06u`): netgen reads them as 0.87 and
  4.73, the values of the extracted kit cell.

## Found while bounding the runs by counts and marking the planted faults (issue 17)
- ngspice-45's `stop after N` (a breakpoint on the count of an analysis's output points, its "No. of Data Rows")
  needs a loaded circuit: in `.spiceinit` it prints "No circuit loaded. Stopping is not possible." and bounds
  nothing. It belongs to the circuit: it holds for every later analysis of that circuit and is gone after `reset`
  and `mc_source` (a tran of 2125 points stopped at 500 before either, ran whole after). flow/ngspice.tcl writes one
  before every analysis of a control section.
- An analysis that reaches it prints "condition met: stop after N" and "tran simulation interrupted" on stderr, keeps
  the points it has, and the control section goes on: ngspice exits 0, and a deck that echoes its figures and its
  done line looks finished. The driver reads the outputs for those lines.
- NIiter raises any iteration count below 100 to 100: itl2 (50) and itl4 (10) act as 100.
- ngspice-45 tries a transient operating point (optran: 10 us at 100 ns steps) after gmin and source stepping fail,
  by default. It writes no output points, so `stop after` does not reach it: a cube-root current law on a node with
  1 pF was still in it after 14 minutes (stopped by hand), where on a node without capacitance it stopped at once
  ("Transient op failed, timestep too small"). No bench of the product reaches it (no "Transient op started" in the
  5280 analyses of a full build), but the planted fault loop_cap_open does: its caps' floating plate makes the matrix
  singular, gmin and source stepping fail, and the transient op finds the point, so "source stepping failed" alone
  is no failed run. `optran` in `.spiceinit` would change it, but its first three fields also set noopiter,
  gminsteps and srcsteps for every circuit, which decks set themselves: left as it is.
- A failed operating point prints "DC solution failed" (stdout) after "source stepping failed" and the transient op's
  failure (stderr); a dc sweep
  whose point fails prints "Timestep too small" and "dc simulation(s) aborted" (stderr); a batch run whose only
  analysis failed may end "no simulations run!" with exit 1, or exit 0 when another analysis ran.
- Magic keeps an unknown property of a .mag (`string KEY value` in `<< properties >>`) and `property KEY` reads it
  back: the marker of a planted copy. A GDS has no comment; its library name (LIBNAME, among the first records)
  carries the marker, which no check of the flow reads (make faults gave the same 40 lines with the markers as
  without).

## Found while drawing the mux (cells/rowgen)
- The kit's name hash collides for gates-down cells too: pfet_01v8 `w 2 l 0.15 topc 0 botc 1` and `w 1 l 0.15
  topc 0 botc 1 grc 0` both give `sky130_fd_pr__pfet_01v8_FAM2H2`, and in one Magic run the second
  `gencell_makecell` redraws that one cell with its own parameters, without a word. lay::make stops on it (it reads
  the first's .mag); in a row, a W 1 pfet left of a W 2 one (it drops its right contacts) is enough to meet it: the
  mux stands its W 2 pfets ahead of the W 1 ones.
- Two transmission gates facing each other across one channel (one L 0.15 finger each, both strips off the rail)
  cannot be routed by lay::assign_tracks even aligned strip by strip: a finger's strips are 0.44 um apart, under the
  0.45 um within which a riser from below must land below another net's riser from above, so bi must lie under vc
  and vc under bi ("cyclic riser constraints"). The mux lets the gates face and takes the strips away from them.
- A single short finger with both strips leaving on its gate side has no place for its gate via 0.42 um clear of
  either riser between the strips ("no room for the gate via"): one strip must leave the other way (rowgen's item
  options `up` / `down`; the NOR2's series pfet sends the inner node away).

## Found while benching the squarer's pre-charge (issue 25)
- The reduced extraction names only the ports: the squarer's coupled nodes and hu are `a_<x>_<y>.t<n>` nets in
  build/pex/squarer_quad.spice (a coupled node `a_n447_7994`), so a deck that reads an internal node by its
  schematic name reads nothing on the extracted view. tb_squarer_quad_precharge finds the nodes by what they join
  (the MiM cap off a VGA output pin, the switch gated by pre or preb) in whichever netlist it runs; ngspice takes a
  deck's node `xdut.<net>` as the DUT's internal net, for a source's terminal as for `v()`.
- `echo $&x` prints six significant digits: a node near 1.25 V read to 10 uV. A distance of a few mV from a level
  is read as `(v(node) - vcm) * 1e3` (mV above vcm: 1 uV).
- A reading 20 ns after a switch opens on a node of 1 pF is the charge the switch left there (it decays with the
  node's R C, 0.4 us); vsq, behind the cells' 13 MHz pole, shows the switches' edge itself at that instant (a dip of
  0.09 mV for about 40 ns at tt, no signal), which says nothing of the levels.
