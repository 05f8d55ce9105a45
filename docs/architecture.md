# lvga: architecture, cells and interfaces

This note fixes what every view of the `lvga` block shares: the cells, their pins and devices, where files live and
how results travel. The reasons behind the numbers are in `docs/hand-analysis.md`; the limits are in `spec/spec.tsv`.

## How the paper's log VGA maps onto our cells

Lee, Song and Nam, "A Fast RSSI using Novel Logarithmic Gain Amplifiers" (2009), section III.2 (Fig. 4), build the
log VGA from an R-2R ladder whose taps feed segment input pairs of one two-stage amplifier with fixed feedback
(1+R2/R1); a current conveyor (section III.2, Fig. 6) gives the tail current to the pair whose tap is selected by
Vc.

- **One amplifier, many input pairs.** Every segment pair is the same nfet differential pair: the *tap* gate is the
  amplifier's non-inverting input, the *fb* gate the inverting one. All pairs share the first-stage pfet mirror load
  (`fs_load`): drains on `d1` (diode side, fb transistor) and `out` (output side, tap transistor). The pair that holds
  the tail current sets which tap the loop copies to the output; two pairs sharing current interpolate.
- **Pseudo-differential.** One `lvga` is one single-ended half. The differential VGA of a channel (I or Q) is two
  identical halves, one on each input line (inp, inn), that share Vc and the VR ladder; the two half outputs form the
  differential signal for the squarer. No common-mode feedback between the halves is needed because each half is
  closed on itself by its own R2/R1 feedback (a later issue); here the fb gates are held at the input common mode.
- **Conveyor by current mirroring.** A conveyor stage is a pfet pair comparing Vc with VRk; its two drain currents
  flow into nfet diodes inside the segment pairs (`bn` pins), which mirror them x2 into the pairs' tails. The
  mirror decouples the headroom of the signal pairs from the comparator (at 1.8 V, with pfet |Vth| about 1 V, a
  three-high nfet stack under the pfet load does not fit: see the hand analysis). Vc high selects the full tap t0
  (highest gain), Vc low the attenuated taps, as in Lee, Song and Nam, section III.2.

## The R-2R ladder and its return

Taps t0..t(N-1), t0 = vin (no attenuation), tk = vin / 2^k. Every resistor is the same unit strip
(res_high_po_0p69, L = 10 um, about 5.2 kOhm): R is one strip, 2R two strips in series, so the ratio rests on
matching identical strips, not on end effects. `ladder_unit` k (k = 0..N-2) is one section: series R from tk to
t(k+1) and the shunt 2R from t(k+1) to `vcm`. The last unit (k = N-1) terminates the ladder: its 2R leg is the 2R
terminator at t(N-1) and its series strip is a dummy with both ends on t(N-1). So the tiler places N units for N
taps and t(N-1) sees R to vcm, as the R-2R rule needs.

The shunt legs return to **vcm**, the input common mode (0.9 V), not to ground: every tap then sits at vcm at DC,
which is where the nfet pairs have headroom (source about 0.3 V above the tail's Vds,sat, drain about 0.55 V).

## Cells, pins (in this order) and devices

Sizes are totals: W is the sum over fingers (Magic's generator takes w per finger = W/nf). Body of every nfet and
of every res_high_po is `vss`; body of every pfet is `vdd`. Names of devices are fixed (faults and LVS use them).

### ladder_unit: `a b vcm vss`
| dev | type | pins (r0 r1 body) | W | L |
|---|---|---|---|---|
| XRs  | sky130_fd_pr__res_high_po_0p69 | a b vss | 0.69 | 10 |
| XRp1 | sky130_fd_pr__res_high_po_0p69 | b m vss | 0.69 | 10 |
| XRp2 | sky130_fd_pr__res_high_po_0p69 | m vcm vss | 0.69 | 10 |

### seg_pair: `tap fb d1 d2 bn vss`
| dev | type | pins (d g s b) | W | L | nf |
|---|---|---|---|---|---|
| XM1 | nfet_01v8 | d1 fb s vss | 10 | 0.5 | 2 |
| XM2 | nfet_01v8 | d2 tap s vss | 10 | 0.5 | 2 |
| XMT | nfet_01v8 | s bn vss vss | 8 | 1 | 2 |
| XMD | nfet_01v8 | bn bn vss vss | 4 | 1 | 1 |

### conv_stage: `vc vr oa ob vbp vdd`
| dev | type | pins (d g s b) | W | L | nf |
|---|---|---|---|---|---|
| XMT | pfet_01v8 | tail vbp vdd vdd | 24 | 2 | 4 |
| XMA | pfet_01v8 | oa vr tail vdd | 32 | 0.5 | 4 |
| XMB | pfet_01v8 | ob vc tail vdd | 32 | 0.5 | 4 |

`oa` (VR side) carries the current when Vc > VRk: it feeds the pair on the *less* attenuated tap.

### fs_load: `d1 d2 vbp vdd`
| dev | type | pins (d g s b) | W | L | nf |
|---|---|---|---|---|---|
| XML1 | pfet_01v8 | d1 d1 vdd vdd | 16 | 1 | 4 |
| XML2 | pfet_01v8 | d2 d1 vdd vdd | 16 | 1 | 4 |
| XMB  | pfet_01v8 | vbp vbp vdd vdd | 12 | 2 | 2 |

XMB is the bias diode: the bench (later the tile's bias block) sinks Ibias = 10 uA from `vbp`.

### lvga_n2 (tiled by `cells/lvga_tiler/lvga_tiler.tcl` with N = 2): `vdd vss vin vcm fb vc vr0 vbp out`
```
XU0 vin t1 vcm vss ladder_unit        ; section: t1 = vin/2
XU1 t1 t1 vcm vss ladder_unit         ; terminator: 2R at t1, series strip a dummy on t1
XP0 vin fb d1 out bn0 vss seg_pair    ; full tap t0 = vin
XP1 t1  fb d1 out bn1 vss seg_pair    ; tap t1
XC0 vc vr0 bn0 bn1 vbp vdd conv_stage ; Vc > VR0 -> current to XP0
XL  d1 out vbp vdd fs_load
```
For general N: pins `vdd vss vin vcm fb vc vr0 .. vr(N-2) vbp out`; units XU0..XU(N-1), pairs XP0..XP(N-1),
stages XC0..XC(N-2). The N = 2 form, signed off here, has one stage.

**N > 2 is provisional.** The tiler already builds larger N clean in DRC and LVS (against its own wiring), with
bn_k = XC(k).oa + XC(k-1).ob. That wiring is not yet a selecting conveyor: every stage adds its whole current to
one tap, so at a given Vc several taps conduct. The design note (`docs/hand-analysis.md`, sections 2 and 4) fixes
the full VGA at **N = 8 taps** (7 sections) with a cascaded conveyor: stage k's tail fed by a mirror of the current
stage k-1 passes upward, each pfet pair in its own n-well, the conveyor shared by the four halves through the bn
diodes. The full VGA issue builds that form.

## The closed loop: squarer_quad, loop, detector

Issue 8 adds the blocks that close the detector's loop; each has a note of its own:
- `squarer_quad` (docs/squarer.md): pins `oip oim oqp oqm vcm ib pre preb vdd vss vsq`; six `sq_cell` leaves
  (`xp xm yp ym nb op om vss`), eight coupling caps and resistors, the output mirror and R_L.
- `loop` (docs/loop.md): pins `en ib vsq vref vmid vcm vdd vss vc pre preb`; the transconductor, the clamp, the
  10 pF filter with its zero, the pre-charge and its timer.
- `detector` (docs/detector.md): pins `en t0 t1 t2 t3 vip vim vqp vqm vdd vss vcm vc vref vsq`; bias + vga +
  squarer_quad + loop (bias's ib0..ib3 to the vga's ib and nb2, the squarer and the loop). Laid out whole by
  `cells/detector/detector.tcl` (issue 14): the four blocks from their own generators in one row, the squarer turned
  (`getcell ... 90h`; `lay::at` knows all eight orientations), joined by its own routing, signed off like every
  layout cell (DRC, LVS, guard, PEX). Its operating point on the extracted view (`tb_detector_op`, row
  det_pex_op) runs with the schematic beside it in the same run (a bench's `variable beside sch`: the driver writes
  the block's schematic netlist into the run folder under the subcircuit name `detector_sch`, and the deck simulates
  it as a second circuit, `circbyline`). Issue 15 runs every bench of the detector on its extracted view at every
  spec corner (docs/detector.md, "The detector after extraction"):
  - The detector's pex view is a reduced extraction: its `signoff.tcl` declares `pex_lumped {vdd vss}` (flow/cells.tcl),
    so flow/pex.tcl writes two netlists of one extraction (one Magic run: extresist and ext2spice once each), with
    every net's resistance into `build/pex/detector.full.spice` and without
    the resistor networks of vdd and vss (Magic's `extresist ignore`, their capacitance kept) into
    `build/pex/detector.spice`. `tb_detector_reduce` holds the one against the other in one run (`variable beside
    full`: `cells::beside_netlist` names the full extraction; rows det_reduce_*_xcheck).
  - The extracted detector's decks run KLU, the schematic's the default solver: a deck's `@solver@` token
    (`tb_detector_enable::solver`, by the run's view).
  - `tb_detector_models` runs the detector's binding rows at tt on the kit's other model set, libs.tech/ngspice: its
    conditions proc adds `models ngspice`, which the driver passes to flow/corners.tcl (the result's header carries
    it); the reference set stays libs.tech/combined (rows det_models_*_xcheck).

## Digital blocks: the trim register

A block folder with its RTL `cells/<block>/<block>.v` (module `<block>`) and no schematic is a **digital block**
(`flow/cells.tcl`, `cells::digital`). `flow/digital.tcl` makes its views from the RTL, each step from the one
before (`mk/digital.mk`); nothing of the kit is copied, every kit file is read under `$PDK_ROOT/sky130A`:

| step | tool | made from | writes |
|---|---|---|---|
| synthesis | Yosys: `synth -flatten`, `dfflibmap` and `abc` on the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, constants from the tie cell, port-to-port nets buffered | `cells/<b>/<b>.v` | `build/digital/<b>/<b>.syn.v`, `<b>.syn.spice`; `build/reports/synth_<b>.txt` (VERDICT synth: every instance a kit cell) |
| place and route | OpenROAD (`flow/openroad_pnr.tcl`): square core at 40 % utilisation, tap cells every 14 um, met1 rails and met4 straps (the supply pins `vdd`, `vss`), pins on met2/met3 at the edge, fillers (decaps first), routing on met1..met3, OpenRCX per RC corner | `<b>.syn.v` | `<b>.def`, `<b>.route.v` (no supply pins), `<b>.route.pg.v` (with them), `<b>.route.spice`, `<b>.min.spef`, `<b>.nom.spef`, `<b>.max.spef`; `build/reports/pnr_<b>.txt` (VERDICT pnr: placement legal, no routing violation; die, core and cell figures) |
| layout | Magic: the tech LEF's vias, the DEF, the kit's own cell layouts (`libs.ref/sky130_fd_sc_hd/mag`, whose GDS is copied as it stands) | `<b>.def` | `build/mag/<b>.mag`, `build/gds/<b>.gds` |

Then the block is signed off like every layout cell: DRC on both decks (Magic checks it **flat**: the library is
tapless, its well taps are the tap cells beside the logic cells, and Magic judges a subcell on its own, where
every logic cell fails nwell.4, LU.2 and LU.3), LVS of the Magic extraction against `<b>.route.spice` (the routed
netlist as instances of the kit's cell netlists, `$PDK_ROOT/.../spice/sky130_fd_sc_hd.spice`; netgen compares each
kit cell down to its transistors). OpenROAD writes the ports in an order of its own; `<b>.route.spice` lists them in
the order of `<b>.syn.spice` (the RTL's), and LVS checks that order (`cells::lvs_interface`), as it checks a layout
cell's reference against its symbol: netgen pairs pins by name, a parent's instance line wires by position.

Its **views** for the benches are netlists: `sch` the synthesized netlist, `pex` the routed one (with its taps and
decaps), each in Verilog (`.syn.v`, `.route.v`) for the Verilog benches and in SPICE (`.syn.spice`,
`.route.spice`) for ngspice. A Verilog bench `tb_<b>_<analysis>.v` (with its `.tcl`) is run by `flow/bench.tcl`
with iverilog: the kit's functional cell models (`libs.ref/sky130_fd_sc_hd/verilog`, `FUNCTIONAL`, flops one time
unit after their clock), the view's netlist, and the block's RTL renamed `<b>_rtl` as a reference model; its
`$display` lines `RESULT ...` are read as a deck's. It is functional: every corner gives the same figures and the
result's corner only names it; the timing of the corners is the business of the timing rows.

**Static timing** (`sta_<b>`, `flow/sta.tcl`, `mk/timing.mk`: `make sta poststa`) times the synthesized netlist
`build/digital/<b>/<b>.syn.v` (sch, no wires) and the routed one `build/digital/<b>/<b>.route.v` with the SPEF of the
corner's RC corner `build/digital/<b>/<b>.<rc>.spef` (pex; rc = min nom max, OpenROAD `extract_parasitics` with
`$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`), with OpenSTA at the kit Liberty that
`spec/timing.tsv` pairs with each spec corner and the SDC `flow/sdc.tcl` writes from that table. The routed netlist
holds the tap and fill cells, which have no Liberty view: OpenSTA links each as a black box and says so (Warning
198), and that warning, for those cells only, is the one `flow/sta.tcl` allows (`allowed_warnings`); any other
warning fails the run. Every flop the block uses must be the DUT of a **clock-to-Q bench** of the block (a bench
whose `kit_cell` is that flop: ngspice on the kit's transistor netlist against the Liberty, at the Liberty's
temperature and supply), so the Liberty tables STA times the block with are held to the transistors for every
flop it uses; STA also reports the clock-to-Q of each of those flops at the same point, against `flow/liberty.tcl`.

### trim: `clk rst_n sdi ld sdo trim[3:0] msel[1:0]`, supplies `vdd vss`

A 6-bit shift chain takes `sdi` on every rising `clk`, MSB first (`{trim, msel}`), `sdo` is its last stage; with
`ld` high at a rising `clk` the output register takes the chain (the chain shifts on that edge too). Only the
output register drives the Vref DAC (`trim`) and the analog mux (`msel`), so they hold still while a code is
shifted in. `rst_n` (asynchronous, low) clears the chain and sets the outputs to trim 8 (the mid code), msel 0.
Synthesized: 11 `dfrtp_1`, one `dfstp_1` (trim[3], reset to 1), 6 `mux2_1`.

Benches: `tb_trim_load.v` (reset, then 16 loads covering the 16 trim codes and each msel value 4 times, read back
on the outputs; the codes read back again on `sdo`; the RTL run beside it) for trim_readback, trim_reset,
trim_sdo_xcheck, trim_rtl_xcheck; `tb_trim_leak.spice` (ngspice, the register at rest after reset, and the same
cells each alone in the state the kit Liberty's logic gives them; the kit Liberty's own leakage figure beside it)
for trim_idd_off, trim_leak_xcheck, trim_leak_lib_xcheck; `tb_trim_cq` (`dfrtp_1`) and `tb_trim_cq_set` (`dfstp_1`),
the clock-to-Q of its two flops, for trim_cq_* and trim_cq_set_*; `sta_trim` (static timing) for trim_setup_slack,
trim_hold_slack and trim_cq_sta_xcheck. Fault `clk_tied` (`tests/faults/trim/clk_tied.tcl`): the clock of
the flop driving trim[3] tied low in the synthesized netlist; trim_readback catches it.

## Files and ownership

| what | where |
|---|---|
| spec table, corners, bench conditions | `spec/spec.tsv`, `spec/corners.tsv`, `spec/conditions.tsv` |
| records beside the spec table | `spec/limits.tsv` (the first limit of every row, `tests/test_spec_limits.tcl`), `spec/misses.tsv` (the known misses), `spec/unbuilt.tsv` (what is not built yet): `flow/record.tcl` reads the last two for the verdicts, the unmet list and the release gate (`tests/test_records.tcl`) |
| one folder per block | `cells/<block>/`, every file under the block's name: `<block>.{sch,sym,spice}` (schematic, symbol, committed netlist view), `<block>.tcl` (Magic generator, namespace `<block>`, proc `draw`) |
| the leaves | `cells/ladder_unit`, `cells/seg_pair`, `cells/conv_stage`, `cells/fs_load` |
| lvga_n2 | `cells/lvga_n2/`: views, a generator that calls the tiler with n 2, benches, `signoff.tcl`; its planted faults in `tests/faults/lvga_n2/` |
| the tiler | `cells/lvga_tiler/lvga_tiler.tcl`: a library (a generator without a schematic), for every lvga_n<N> |
| benches | `cells/<block>/tb_<block>_<analysis>.spice` (ngspice deck, @token@ scheme) and `.tcl` beside it (figures from the deck's RESULT lines: `post`, `extras`, `reads`, `mc`, `tokens`, `conditions`); the DUT is the block, or the kit standard cell the script names (`kit_cell`) |
| sign-off declarations | `cells/<block>/signoff.tcl`: `guard UNIT`, `pex_lumped NETS` |
| planted faults | `tests/faults/<block>/<fault>.tcl`, one deliberate test bug a file (first line `# Deliberate test bug: <what it damages>`, then `fault <fault> {dir} BODY`), found by folder and file (`cells::faults`); `flow/faults.tcl` plants each in a copy under `build/faults/<fault>/`, marks every file it wrote there, and fails on a marker in a product view |
| discovery | `flow/cells.tcl`: cells, libraries, subcells, benches, pex cells, declarations; `mk/discover.mk` turns them into make variables |
| Tcl library of the flow | `flow/*.tcl` (spec reading, corners, bench driver, faults runner, verdicts, datasheet, cross-check report); names no cell or bench |
| sign-off drivers | `flow/` (magic DRC, KLayout DRC, LVS, PEX, guard check) |
| make fragments | `mk/<area>.mk`, included by the top `Makefile` (`mk/discover.mk` first) |
| reports | `docs/datasheet.md` (intro `docs/datasheet_intro.md`), `docs/xcheck.md` (rows of kind xcheck) |
| digital blocks | `cells/<block>/<block>.v` (RTL), Verilog benches `tb_<block>_<analysis>.v` with `.tcl`; views by `flow/digital.tcl` (+ `flow/openroad_pnr.tcl`) under `build/digital/<block>/`, `make synth pnr` (`mk/digital.mk`); static timing `sta_<block>` by `flow/sta.tcl` (+ `flow/sdc.tcl`, `flow/timing.tcl`, `spec/timing.tsv`), `make sta poststa` (`mk/timing.mk`); the kit Liberty read by `flow/liberty.tcl` (timing tables, cell logic and leakage) |
| built things | `build/` (never committed): `build/make` (discovered lists), `build/mag`, `build/gds`, `build/netlist`, `build/digital`, `build/ext`, `build/pex`, `build/runs/<view>/<bench>/<corner>/`, `build/results/<view>/<bench>/<corner>.txt`, `build/reports`, `build/faults` |
| tests | `tests/run.tcl` (the harness), `tests/lib.tcl`, `tests/test_*.tcl`, the gates' inputs (written by us) in `tests/cases/`, the planted faults in `tests/faults/`; the judges on damaged copies of the product's own views: `tests/test_lvs_damage.tcl` (every cell's LVS reference); every reducer of a judged or reported figure (worst, least, greatest, spread, margin) and its planted min/max swaps in `tests/test_minmax.tcl` (the reducers listed in its header) |
| ngspice runs | `flow/ngspice.tcl`: the start-up file, the counts every deck gets (iteration options, `stop after` a count of time points), the judgement of a run that hit them; used by `flow/bench.tcl` and `hand/` |

## Result files

One small text file per bench run: `build/results/<view>/<bench>/<corner>.txt`, one `key value` pair per line.
Every file starts with a header of what was run, which `flow/verdict.tcl` checks against what the row asks (any
mismatch fails the row):
```
bench tb_lvga_n2_ac
view sch
corner tt
fet tt               (fet, rc, temp, vdd: those of the corner in spec/corners.tsv, or those the bench's conditions
                      proc gives, with any further key, e.g. liberty, for a run at a Liberty's conditions)
rc tt
temp 27
vdd 1.80
seed 0               (mc_seed of spec/conditions.tsv for a Monte Carlo bench, else 0)
runs 30              (Monte Carlo benches only: the runs at mc_seed)
seeds 20261216,7031,9157   (a bench with `seeds`, in make's full form only: every seed it ran, mc_seed first)
seed_runs 200,200,200      (the runs at each of those seeds, in the same order)
netlist build/netlist/lvga_n2.spice    (sch: build/netlist/<block>.spice, pex: build/pex/<block>.spice; a digital
                                        block: build/digital/<block>/<block>.syn|route.spice|v; a kit cell: the
                                        kit's library as $PDK_ROOT/...; cells::bench_netlist)
beside build/pex/detector.full.spice   (a bench with `beside` only: the netlist it simulates beside the DUT)
commit 7db63fcd2e    (the commit of the sources it ran on, files::commit; -dirty when a tracked file outside
                      docs/ differed from it: the datasheet's run line names the run by it)
status ok
```
then the measured figures under the `measure` names of `spec/spec.tsv` (plain SI-scaled numbers in the row's unit,
e.g. `step_db 6.01`, `idd_ua 63.2`), then any extra figures the datasheet shows, then `sim_s` (the run time). A
figure that could not be measured is written as `nan` and fails its row. Two kinds of figure are lists, for plots:
`curve_<y>_vs_<x>` (x:y pairs, comma-separated, e.g. `curve_gain_db_vs_vc` of tb_lvga_n2_sweep) and `samples_<name>`
(one value per Monte Carlo sample, comma-separated, 6 significant digits: `samples_vos_hi_mv`, `samples_vos_lo_mv`,
`samples_step_db` of tb_lvga_n2_mc).

The driver writes a result under a temporary name and renames it only when ngspice finished and every figure was
measured, and a run that reached one of ngspice's counts (flow/ngspice.tcl: its iteration counts, and `stop after`
200000 output points of one analysis) is no result: the driver fails it with the line `ngspice hit its
iteration/time-point limit: <bench> <corner> (...)`. A failed run leaves no result but `<corner>.failed` beside it (the same text with `status failed`), which
no rule reads: the next `make` runs the bench again.

## Gate tests: one item failing alone

A gate over many items (corners, views, layers, sides, tap cells) is shown failing where a single item fails just
past its limit while every other item passes, and passing on the twin just inside (issue 17). The cases, by gate:

| gate | cases | test (group) |
|---|---|---|
| spec verdicts (`flow/verdict.tcl`) | a tree of every (row, view, corner) inside its limits but one: a figure just past a lower limit on one corner of one view and just past an upper limit on another (each with its twin just inside); each header field the verdict asks of any bench (bench, view, corner, fet, rc, temp, vdd, seed, seeds, models, beside, liberty, rc_corner, spef, netlist, status) wrong, and absent, in one file; temp and vdd just past and just inside their 1e-9 tolerance on both sides | `tests/test_spec_gates.tcl` (one_item_value, one_item_header) |
| DRC per layer, Magic and KLayout | `tests/cases/gate_drc_multi_clean.mag` (met1, met2, poly and diff pairs each at its spacing limit: PASS) and `gate_drc_multi_{met1,met2,poly,diff}.mag` (that one pair a grid step closer: FAIL with that rule alone named) | `tests/test_gates_signoff.tcl` |
| guard ring per side | `gate_guard_cut_{n,s,e,w}.mag` and `gate_guard_gap.mag` (one side cut by a grid step, the others closed: FAIL); twins `gate_guard_thin_{n,s,e,w,gap}.mag` (the same cut leaving one grid step of tap: PASS) | `tests/test_gates_signoff.tcl` |
| digital DRC taps (Magic, flat) | one tap cell of a digital block at a time swapped for a fill cell, in the layout's order until one removal has failed and one has passed: a removal FAILs on LU.2 / LU.3 / nwell.4 alone (at least one must); one whose neighbouring taps still reach every diffusion passes (trim: TAP_TAPCELL_ROW_0_0 fails, _0_1 passes) | `tests/test_gates_digital.tcl` (drc_flat_<block>_onetap) |
| STA per corner | per view and kind (setup, hold), one SDC for every corner puts the corner of least slack 1 ps past its limit (FAIL at that corner alone) and, its twin, 1 ps inside (PASS everywhere) | `tests/test_sdc.tcl` (one_corner) |
