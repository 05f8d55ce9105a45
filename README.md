# iprssi_tile

A SKY130 analog test tile: a closed-loop RSSI power detector after the wide range power detector of Lee, Song and
Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section III.1 (Fig. 3): a log VGA built from an
R-2R ladder whose taps feed segment input pairs of one amplifier (section III.2), a quadrature squarer (section
III.3) and a loop that settles Vc so that the output power meets a reference; Vc then reads the input power in dB.
Signed off with open tools only.

**This release** (issue 16) finds where the detector's ripple under mismatch came from and takes it out at its
source, and puts the squarer and the loop capacitor at the limits first set for them (`docs/detector.md`, "Ripple
and the intercept under mismatch"; `docs/squarer.md`; `docs/loop.md`). `hand/ripple_split.tcl` runs the Monte Carlo
detector with one block's mismatch on at a time and splits Vc into the tone's lines: the ripple tb_detector_mc read
was mostly the VGA's line at f, the VGA's output offset moving with its gain and passed by the squarer's couplings
as an offset that still decayed when the bench read each level. The couplings now high-pass at 400 kHz (R_b 0.4
MOhm), and the largest ripple of 200 runs is 18.2 / 19.9 / 19.5 mV at the three seeds make's full form now runs
(tb_detector_mc's `seeds`: mc_seed and mc_seeds_other), where 40 runs had read 34.9 and 44.6 mV. The squarer's law no
longer expands (its output pfet XPCS at the least length holds z where the mirrors balance: exponent 1.72 .. 2.09
on both views), its eight coupled nodes are drawn alike (the extracted 2f line 0.008 .. 0.012 % of vsq, was 0.29 ..
0.42 %), z and vsq are small; the loop capacitor's units are 28.27 um (8.61 .. 11.38 pF over the corners and
views); the loop filter's R_S and R_Z bring the crossover back (det_fc over 0.5 MHz again at tt and sf_hl). Two rows
stay misses, with what was tried: det_intercept_sigma (0.73 .. 0.83 dB: the squarer's output mirror and cells, now
divided by a law that no longer expands) and sq_bw extracted at ss_hot (8.57 MHz: the drain junctions the schematic
does not carry). A flow find goes on the unmet list: the reduced extraction drops the substrate capacitance of
every net that is not a port (`spec/unbuilt.tsv`, pex.substrate_cap). `lay::make` stops when the kit's hash gives
two device cells one name.

Issue 15 ran every bench of the detector on its extracted layout at every spec corner, beside
the schematic's (`docs/detector.md`, "The detector after extraction"). The extracted view the benches run is a
reduced extraction: the detector's `signoff.tcl` declares `pex_lumped {vdd vss}`, so `make pex` leaves out the
resistor networks of its two supply nets (most of them Magic's mesh of the substrate between the taps: 15602 of
21666 resistors), which makes a transient about five times as fast, and keeps the full extraction beside it;
`tb_detector_reduce` holds the one against the other at tt (rows det_reduce_*_xcheck). The ripple is read on the
tone's lines, with the drift of Vc taken out, and the drift across the final window is a row of its own
(det_drift_xcheck): the final value is taken where the creep has ended. The binding rows are also held at tt on
the kit's other model set, libs.tech/ngspice (`tb_detector_models`, rows det_models_*_xcheck; the reference set is
libs.tech/combined, and docs/detector.md says why). The detector's faults add det_tap_ratio (a ladder rung at R where
2R belongs): log_conformance does not catch it, which stands on the unmet list as a listed miss of make faults
(`spec/unbuilt.tsv`, built_when `caught:det_tap_ratio/spec:log_conformance`); slope_var and det_slope catch it.

Issue 14 laid the detector out whole: `cells/detector/detector.tcl` places bias, vga, squarer_quad (turned to face
the VGA) and loop, each drawn by its own generator, in one row 216 um high, and joins them: the VGA's four outputs to
the squarer on lines of equal length, layers and shields, I and Q mirrored; Vc back to the conveyor in a bundle of
its own, crossed only by the Q inputs over a grounded plate; the references on their own tracks; supply rails on
metal3 with a strap per block. The detector is DRC-clean on both decks, LVS-clean with sizes, its guard rings found
in the flattened layout, and extracted. Planted faults of the detector's layout (a spacing cut in one segment pair,
a short and an open in its routing, a width just past netgen's tolerance and two swapped ports in its reference
netlist, the squarer's ring cut) each fail their check.

Issue 13 put every limit back where it was first set: a limit never changes once set (`spec/limits.tsv`,
`tests/test_spec_limits.tcl`); where a figure misses, the miss stands in the committed record `spec/misses.tsv`
with its figure, reason and run, and `make verdicts` (and so CI) fails on any miss that is not listed there. What
the specification asks for and is not built yet (the pads, the tile, its density and abstract checks, a fault a
gate does not catch yet) stands in `spec/unbuilt.tsv`. The unmet list prints both. Signed off so far, each with schematic (or RTL), layout, DRC on both
decks, LVS, extraction and simulation of both views at every spec corner of its rows (the figures that miss a limit
are listed in `spec/misses.tsv`):
- `lvga_n2`, the log-VGA input stage at N = 2 taps;
- `bias` (`docs/bias.md`): the reference current, the conveyor references VR0..VR6 whose spacing sets the log slope,
  the Vref trim DAC (16 geometric codes of 0.4 dB), vmid, the vcm buffer, start-up and enable;
- `vga` (`docs/vga.md`), the log VGA at its final N = 8: two channels of two pseudo-differential halves on one
  conveyor, schematics generated from N (`cells/<cell>/<cell>_sch.tcl`, `flow/schgen.tcl`), leaves tiled by the
  lvga tiler, the log law held at every corner on both views;
- `trim`, the serial trim and mux-select register (Verilog, Yosys to sky130_fd_sc_hd, placed and routed by OpenROAD),
  with gate-level read-back, leakage, and static timing with OpenSTA at the kit's slow, typical and fast Liberty
  (`spec/timing.tsv`);
- `squarer_quad` (`docs/squarer.md`): four Gilbert cells on I, Q, I + Q and I - Q (six leaves `sq_cell`, common
  centroid inside one closed guard ring), each VGA output coupled to two levels through MiM caps, the output
  vsq = R_L (i(op) - i(om)) referred to ground;
- `loop` (`docs/loop.md`): the transconductor that compares vsq with Vref and charges the 10 pF loop capacitor (with
  a zero: the VGA's gain-control port lags), the clamp, the pre-charge to mid-scale at enable, the timer;
- `mux` (`docs/mux.md`): the analog test mux, Vc, Vref or vsq by the register's msel bits through transmission gates
  to a unity-gain pad buffer (complementary input pairs, Miller-compensated into the pad's 20 pF), off while the
  detector is disabled; drawn by the row library `cells/rowgen` that bias's layout also uses.
The detector (`docs/detector.md`) measures the binding rows at every spec corner on its schematic and on its
extracted layout, and under mismatch on its schematic; tb_detector_mux runs it with the mux of the same view on Vc,
Vref and vsq (a bench's `with`, flow/bench.tcl). The pads and the tile stand in `spec/unbuilt.tsv`. The lab's
measurement plan for the first silicon is `docs/measurement-plan.md`: its expected figures are the datasheet's,
copied by `make plan` and held against it by tests/test_plan.tcl.

## Two commands

```
make          # build the layout, sign it off (DRC, LVS, guard, PEX), simulate sch and pex, Monte Carlo,
              # rerun the design note (make hand), plot, write docs/datasheet.md and docs/xcheck.md,
              # copy the datasheet's figures into docs/measurement-plan.md (make plan),
              # then judge every spec row (make verdicts)
make test     # every gate in order (tests/run.tcl), the unmet list, and the closing line "N passed, N failed"
```

`make` is the full form: every row at every corner of both views. With `CI` set (as `.ci/run` sets it) the extracted
view runs at the corners of `ci_pex_corners` (spec/conditions.tsv: tt) only and the detector's sweep in 6 dB steps
(`det_lvl_step_ci`, where `make` takes 2 dB): CI's short form, which `make release` refuses. The datasheet's run line
names the form, the commit, the corners of each view and the sweep's levels. Since issue 16 the full form also runs tb_detector_mc at three seeds x 200 runs (28.3 min in three ngspice processes at
once; the whole full form re-run with the layouts built: 49.0 min, `make -j5` with that bench by `make -j1` beside
it, at commit f878b56). `make` on a clean clone took 47.6 min on
six cores (commit 3a9eb67a40, docs/detector.md); `.ci/run` on two cores (`taskset -c 0,1`) took 50 min at commit
b77032b (docs/detector.md, "Run times and CI's short form", says what each step took and what was cut since), and
19.8 min on six cores (`taskset -c 2-7`) at commit 0fe08fe (the step sim 847 s, the faults 169 s).

**Limits by count.** Every ngspice run of the flow (the benches, `make hand`, `hand/ripple_split.tcl`) is bounded by
counts, not by seconds (`flow/ngspice.tcl`): ngspice's iteration counts written into every deck (`.options itl1=100
itl2=50 itl4=10 gminsteps=1 srcsteps=1`, its defaults: no figure moves, and a deck that sets one itself is refused)
and `stop after 200000` before every analysis (output points of one analysis, about 7 times the largest the flow
makes). A run that reaches a count fails with the line `ngspice hit its iteration/time-point limit: <bench> <corner>
(...)` and leaves no result (`tests/test_sim_counts.tcl`, cases in `tests/cases/sim_count/`). No step of `make test`
and no tool run has a clock of its own; the whole-run budget of `.ci/run` (an hour) is the one clock, and every tool
runs with stdin closed, so none waits on a prompt. Not bounded by a count of ours: ngspice's own fallbacks for an
operating point it cannot find (its dynamic gmin and source stepping, each step bounded by itl2, end at a step-factor
floor; then a transient op of 10 us without output points, which `stop after` does not reach), a Magic, netgen,
KLayout or OpenROAD run that loops, and Verilog benches (iverilog: their own `$finish`): .ci/run's clock covers these.

Both need the sky130A kit at `$PDK_ROOT` (`$PDK_ROOT/sky130A/libs.tech`); without it `make test` prints
`nokit: no sky130A kit at $PDK_ROOT` and counts a failure. Magic, OpenROAD, netgen, ngspice, xschem, KLayout, Yosys
and Icarus Verilog come with the machine (Magic, OpenROAD and the kit are in no package registry); `.ci/run`
installs only what is missing.

Other targets: `make verdicts` (`VIEWS=sch` judges the schematic view only), `make unmet`, `make datasheet`, `make plan`,
`make release TAG=...` (refused while the unmet list holds anything but a row judged out of reach), `make test STEPS="drc lvs"` (some steps only),
`make kit`, `make clean`, `make hand` (rewrites docs/hand-analysis.md), `make hand-check` (the note against a fresh
run, and every hand figure against its spec limit), `make model` (the behavioural loop model alone), `make plots`.
Signoff and bench targets: `make netlist netlist-check netlist-update synth pnr layout drc lvs guard
pex sim postsim mc faults` (`make faults FAULTS=tap_ratio`: some faults only, `FAULT_JOBS=N`: in N worker
processes, by default one a core, each fault dealt to the worker with the least estimated cost; `synth pnr`: the
digital blocks).
Static timing of the digital blocks: `make sta` (synthesized netlist) and `make poststa` (routed netlist with the
SPEF of each corner's RC corner).

## Where to look

- **Datasheet**: `docs/datasheet.md` (committed, rewritten by `make`): its run line (the command and form, the
  commit of the sources the results were made on, read from their headers, the corners and the Monte Carlo seed),
  then every spec row of the circuit's figures (binding, stretch, derived) with its limit, min / typ / max over the
  corners for schematic and extracted layout side by side, worst margin and pass / fail (a listed miss or not) /
  unmet; the corners and the Monte Carlo seed and runs. Its intro is `docs/datasheet_intro.md`.
- **Cross-checks**: `docs/xcheck.md` (committed, rewritten by `make`): the spec rows of kind `xcheck`, each a figure
  measured a second way with a bound on the difference; they judge the benches and are gates like any row.
- **Unmet list**: `make unmet` (also printed by `make test` and CI): the one list of what is not met or not built,
  empty only when all is built and met. `UNMET` lines: each row without a bench, failing (a miss listed in
  `spec/misses.tsv` says so with its recorded figure; one not listed says "not in the record"), or with a view not
  built yet, and each listed miss of a run outside make (a Monte Carlo seed other than the fixed one); `UNBUILT`
  lines: each entry of `spec/unbuilt.tsv` not built yet. Then the listed misses that now pass (to take out of the
  record), the surviving mutations judged harmless, and the stretch rows. `make release` refuses while the list
  holds anything but a row whose every miss is listed as out of reach (three recorded attempts).
- **Records**: `spec/misses.tsv`, the known misses (row, view, corner, seed, figure, state, reason, the run that
  measured it, and for a row judged out of reach its three attempts): `make verdicts` prints a listed miss as a
  `LISTED` line and fails on any other miss, on a listed one grown worse than its figure, and on a record naming an
  unknown row, view or corner (`tests/test_records.tcl`). `spec/unbuilt.tsv`, what the specification asks for and is
  not built, each with the test that it exists (built_when) and its reason; an extracted view stands "not built
  yet" only by an entry there, for the block (`<block>.pex`) or for one bench (`<bench>.pex`), while that entry is
  not built (without one, the view of a block with no layout generator fails). A planted fault that a gate the
  specification names does not catch stands there too, built when `caught:<fault>/<gate>` (make faults' report
  shows that gate catching it): make faults prints that gate's miss as a `LISTED` line, no verdict, and fails on any
  miss not listed.
- **Spec**: `spec/spec.tsv` is the one spec table (nothing else restates a limit), `spec/corners.tsv` the corners,
  `spec/conditions.tsv` the bench conditions, `spec/timing.tsv` the timing conditions of the digital blocks (clock,
  input and output delays, transition, load, derates, uncertainty, and each corner's kit Liberty and RC corner).
  Each row holds one limit (columns min / max), and a limit never changes once set: `spec/limits.tsv` records the
  limit first set for every row, `tests/test_spec_limits.tcl` holds every limit of `spec/spec.tsv` to it, and no row
  leaves the table or enters it unrecorded. A figure that misses its limit stays a miss, in the committed record of
  known misses `spec/misses.tsv` and on the unmet list, until the circuit meets it, or until analysis and three
  recorded attempts show it out of reach.
- **Design**: `docs/hand-analysis.md` is the design note of the whole detector (N, levels, conveyor, slope and its
  spread, squarer, loop, ripple, budgets, trim, mux, CI time), written by `hand/hand.tcl` from the template
  `hand/hand-analysis.md.in` (edit the template, then `make hand`); `hand/loop_model.tcl` is the behavioural loop
  model it runs. `docs/architecture.md` (cells, pins, devices, result files), `docs/flow-traps.md` (tool traps).
  The block notes (`docs/bias.md`, `docs/vga.md`, `docs/squarer.md`, `docs/loop.md`, `docs/detector.md`) quote
  measured figures from one named run: a line `Run: ...` above their figures gives the command, the commit of the
  sources, the form, the corners and the Monte Carlo seed (the design note's own `Run:` line is written by
  `make hand`).
- **Plots**: `docs/plots/` (committed, made by `make plots` with gnuplot): every `curve_*` key of the results (gain
  against Vc per corner) and every `samples_*` key (Monte Carlo histograms), linked from the datasheet.
- **Worst, least and greatest**: `tests/test_minmax.tcl` (step minmax of `make test`, no tool, about 20 s) feeds
  every reducer that takes a worst, least, greatest, spread or margin of a judged or reported figure (the
  datasheet's spread and margin, the cross-check report, the unmet list's stretch text, a listed miss grown worse,
  STA's worst slack and clock-to-Q difference, the log-law range, lindev, the histogram's span, the design note's
  and the loop model's extremes, ripple_split's report, and the worst-of of every bench post) unequal made-up inputs
  in both orders; for each, a planted copy of its source with min and max swapped, applied to a copy under
  `build/test/minmax/planted/`, must fail the same case. Its header lists every reducer with its file and proc, and
  what is left out and why.
- **Monte Carlo**: 30 runs with the fixed seed of `spec/conditions.tsv` (mc_seed, mc_runs) in `make` and `make test`;
  `make mc RUNS=200` for more (seed and runs are in the result's header). The detector's Monte Carlo bench
  (tb_detector_mc, `variable seeds`) runs in make's full form at the fixed seed and at the two further seeds of
  mc_seeds_other, mc_runs_full (200) runs each, in an ngspice per seed at once; its rows' figures are the worst over
  the three seeds, each seed's own figures are extras of the result (`<figure>_s<seed>`), and the header names the
  seeds and their runs. CI's short form runs it at the fixed seed alone, mc_runs runs.
- **Gates of the gates**: `tests/run.tcl` lists every step of `make test`; each `tests/test_*.tcl` says in its header
  what it proves. The gate tests feed each judge cases just past and just inside its limits (test_gates_signoff,
  test_gates_digital, test_spec_gates, test_hand_gates, test_sdc, ...), and `tests/test_garbled.tcl` feeds every
  judge of a file (DRC on both decks, LVS, guard, PEX, the spec verdicts, the unmet list, the release gate, the
  stale-note check, plots, STA and SDC, netlist-check, schgen, synthesis, place and route, make's summaries) its
  input missing, empty, cut short and garbled, each of which must fail, beside the untouched twin, which must pass.
  A result file is read whole: every line `key value` of a key its bench writes, one value a key, ending with `sim_s`.

## Tree

```
Makefile            includes mk/discover.mk, then the other mk/*.mk
mk/                 make fragments: discover (the cells and benches found), schematic, layout, signoff, bench,
                    test (gates and reports), infra; none names a cell or a bench
spec/               spec.tsv, corners.tsv, conditions.tsv, timing.tsv, feeds.tsv, limits.tsv (the record of every
                    limit), misses.tsv (the known misses), unbuilt.tsv (what is not built yet)
hand/               the design note's script (hand.tcl), its template, the device deck, the behavioural loop model
cells/<block>/      one folder per block, every file under the block's name:
                      <block>.sch .sym .spice   schematic, symbol, committed netlist view
                      <block>.tcl               Magic generator (namespace <block>, proc draw)
                      tb_<block>_<analysis>.spice / .tcl   bench deck / its figures (extras, reads, mc, post)
                      signoff.tcl               what cannot be derived: guard unit, reduced extraction
                    cells/ladder_unit seg_pair conv_stage fs_load: the leaves; cells/lvga_n2: the N = 2 half with
                    its benches and sign-off declarations; cells/lvga_tiler: the tiler, a library (a generator
                    without a schematic) that lvga_n2.tcl calls with n 2; cells/bias: the bias block, flat, its
                    generator reading devices and sizes from bias.spice and drawing them in rows with cells/rowgen,
                    a library (rows of abutted devices, channels, trunks, edge pins); cells/mux: the analog test
                    mux, flat, drawn with cells/rowgen likewise; cells/trim: a digital block (<block>.v,
                    Verilog benches tb_*.v, clock-to-Q benches of its flops against the kit's transistor netlists);
                    cells/vga: the VGA, with vga_half, vga_conv and the leaves vga_seg vga_load vga_fb vconv_stage
                    vconv_mirror vconv_in; cells/squarer_quad with its leaf sq_cell; cells/loop; cells/detector:
                    bias + vga + squarer_quad + loop laid out whole, with the binding rows' benches;
                    a cell whose schematic a generator writes keeps it as <cell>_sch.tcl
flow/               Tcl library of the flow: discovery (cells.tcl), spec reading, corners, netlist, Magic build,
                    DRC, LVS, PEX, guard, bench driver, faults, verdict.tcl, unmet.tcl, datasheet.tcl,
                    xcheck_report.tcl, release.tcl; timing: sdc.tcl (SDC from spec/timing.tsv), sta.tcl (OpenSTA),
                    liberty.tcl (a Tcl reader of the kit Liberty), timing.tcl; names no cell or bench
tests/              run.tcl (the harness), lib.tcl, test_*.tcl, cases/ (the gates' inputs, written here),
                    faults/<block>/<fault>.tcl (the planted faults: deliberate test bugs, one file each)
docs/               architecture, hand analysis (written by make hand), datasheet (+ its intro), cross-check report,
                    plots/ (PNG, by make plots), flow traps; a note per block: bias, vga, squarer, loop, detector
.ci/run             CI: install what is missing, make test
build/              everything made (never committed): make (discovered lists), mag, gds, netlist, digital, ext,
                    pex, runs, results, reports, faults, hand, test
```

## How to add a block

Add `cells/<block>/` and its spec rows (and record the rows in `spec/limits.tsv`); nothing else. make finds (flow/cells.tcl states the rules):

- a **schematic cell** from `<block>.sch` (with `<block>.sym` and the committed netlist `<block>.spice`, which
  `make netlist-update` writes); its subcells from the `C {../<sub>/<sub>.sym} ...` lines, so its netlist and layout
  are made after theirs;
- a **layout cell** from a generator `<block>.tcl` beside the schematic (the LVS reference): DRC, LVS (netgen with
  sizes, and the reference's pin order against the symbol's, since a parent places the cell by position); make
  test's step lvs_damage (`tests/test_lvs_damage.tcl`) then damages copies of its reference (a device of each type
  just past and just inside netgen's tolerance, two pins swapped on a subcell's line and on its own) and wants each
  caught, its twin passed; a generator without a schematic is a **library** that other generators source (a cell
  uses the libraries its generators name);
- a **digital block** from its RTL `<block>.v` (module `<block>`, no schematic): Yosys synthesis to the kit's
  sky130_fd_sc_hd cells, OpenROAD place and route, the layout by Magic from the DEF over the kit's cell layouts,
  then DRC and LVS (against the routed netlist, which keeps the synthesized netlist's pin order) like any layout
  cell; its views are the synthesized (sch) and
  routed (pex) netlists, and its benches may be Verilog (`tb_<block>_<analysis>.v`, iverilog on the kit's
  functional cell models, `docs/architecture.md`);
- **benches** from every `<bench>.spice` with `<bench>.tcl` beside it, named `tb_<block>_<analysis>`; the DUT is the
  block, wired by the pin names of its `.subckt` line. A bench runs at the corners and views of the spec rows that
  name it (column bench); a row listing view `pex` gives the block an RC-extracted view, once the block has a layout:
  until then, or while an entry `<bench>.pex` of `spec/unbuilt.tsv` is not built, that view is "not built yet"
  (`cells::view_state`), nothing runs for it, `make verdicts` judges the other view and the row stays on the unmet
  list;
- **benches of a kit cell**: a bench script that sets `variable kit_cell` simulates that kit standard cell (its
  `.subckt` from the kit's spice library) instead of the block, and needs no schematic in its folder; with a
  `proc conditions {view corner}` it runs at other conditions than the spec corner's (a Liberty's temperature and
  supply) and its result header says so (`cells/trim/tb_trim_cq`, `tb_trim_cq_set`: clock-to-Q of the register's
  two flops);
- **static timing** `sta_<block>`: a spec row naming it times the block's netlist (`build/digital/<block>/<block>.syn.v`
  for sch, `.route.v` with `<block>.<rc>.spef` for pex, made by the digital flow) with OpenSTA at each corner's Liberty
  (`flow/sta.tcl`, `mk/timing.mk`), for a digital block only; every flop the block uses must be the `kit_cell` of a
  clock-to-Q bench of the block;
- **sign-off declarations** from `signoff.tcl`: `guard UNIT` (a closed substrate ring around every instance of UNIT)
  and `pex_lumped NETS` (the nets whose resistor network the extracted view leaves out);
- **planted faults** from `tests/faults/<block>/<fault>.tcl`, one file each, outside the block's folder: a
  deliberate test bug that `make faults` applies to a copy of the built views, never to the product. The file's
  first line is `# Deliberate test bug: <what it damages>` (a file without it stops the discovery), then its
  comment and `fault <fault> {dir} BODY` (the plant, and the gates that must catch it: drc_magic, drc_klayout, lvs,
  guard, or spec:<row>; `flow/faults.tcl` lists them). Every file a plant writes into its copy is marked
  (`* DELIBERATE TEST BUG (planted fault <block>/<fault>): ...` in a netlist, a property of a .mag, the library name
  of a GDS), and make faults fails when a product view carries such a marker. No generator or bench has a switch for
  a fault (tests/test_fault_defs.tcl).

A bench script `tb_<block>_<analysis>.tcl` defines in namespace `tb_<block>_<analysis>`: `proc post {lines ref}`
(the figures from the deck's `RESULT` lines), `variable extras` (figures besides the rows' measures), and where they
apply `variable reads` / `reads_figures` (the bench whose result of the same view and corner it reads, and the
figures it needs), `proc tokens {ref tokens}` (deck tokens from that result, or from anything else),
`variable mc 1` (Monte Carlo), `variable seeds <key>` (a Monte Carlo bench that make's full form also runs at the
further seeds of that key of spec/conditions.tsv), `variable kit_cell` and `proc conditions {view corner}` (above), `variable beside
<view>` (the deck also simulates the block's netlist of that view in the same run, as a second circuit: the driver
writes it as `beside.spice` with the subcircuit renamed `<block>_<view>`; `cells/detector/tb_detector_op`).

Result files of the benches: `build/results/<view>/<bench>/<corner>.txt` (format in `docs/architecture.md`; a run
that failed leaves no result, only `<corner>.failed` beside it); the output of each test step:
`build/test/<step>.out`.
