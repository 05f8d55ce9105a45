# iprssi_tile

A SKY130 analog test tile: a closed-loop RSSI power detector after reference 000 (a log VGA built from an R-2R
ladder whose taps feed segment input pairs of one amplifier, a squarer and a loop that settles Vc so that the output
power meets a reference; Vc then reads the input power in dB). Signed off with open tools only.

**This release** signs off the log-VGA input stage `lvga` at N = 2 taps (`lvga_n2`): schematic, layout, DRC, LVS,
extraction, and simulation of the schematic and of the extracted layout at every spec corner. The tile's own figures
(log range, conformance, settling, ripple, supply current) have no bench yet: they stay on the unmet list.

## Two commands

```
make          # build the layout, sign it off (DRC, LVS, guard, PEX), simulate sch and pex, Monte Carlo,
              # write docs/datasheet.md, then judge every spec row (make verdicts)
make test     # every gate in order (tests/run.tcl), the unmet list, and the closing line "N passed, N failed"
```

Both need the sky130A kit at `$PDK_ROOT` (`$PDK_ROOT/sky130A/libs.tech`); without it `make test` prints
`nokit: no sky130A kit at $PDK_ROOT` and counts a failure. Magic, netgen, ngspice, xschem, KLayout and Yosys come with
the machine (Magic and the kit are in no package registry); `.ci/run` installs only what is missing.

Other targets: `make verdicts` (`VIEWS=sch` judges the schematic view only), `make unmet`, `make datasheet`,
`make release TAG=...` (refused while the unmet list holds a row), `make test STEPS="drc lvs"` (some steps only),
`make kit`, `make clean`. Signoff and bench targets: `make netlist netlist-check layout drc lvs guard pex sim postsim
mc faults fault-tap-ratio`.

## Where to look

- **Datasheet**: `docs/datasheet.md` (committed, rewritten by `make`): every spec row with its limit, the brief's
  figure (and any revision with its reason), min / typ / max over the corners for schematic and extracted layout side
  by side, worst margin and pass / fail / unmet; the corners and the Monte Carlo seed and runs.
- **Unmet list**: `make unmet` (also printed by `make test` and CI): the one list of figures not yet met, with the
  limit in force, the brief's figure and why.
- **Spec**: `spec/spec.tsv` is the one spec table (nothing else restates a limit), `spec/corners.tsv` the corners,
  `spec/conditions.tsv` the bench conditions. A limit is revised once at most, for a written reason, by a factor of 2
  at most (6 dB for dB rows), with the brief's figure kept beside it; `tests/test_spec_consistency.tcl` checks it.
- **Design**: `docs/architecture.md` (cells, pins, devices, result files), `docs/hand-analysis.md` (why the numbers,
  and the hand figures against the benches), `docs/flow-traps.md` (tool traps met on the way).
- **Monte Carlo**: 30 runs with the fixed seed of `spec/conditions.tsv` in `make` and `make test`; `make mc RUNS=200`
  for more (the seed is written beside the result).

## Tree

```
Makefile            includes mk/*.mk
mk/                 make fragments: schematic, layout, signoff, bench, test (gates and reports), infra
spec/               spec.tsv, corners.tsv, conditions.tsv
cells/<cell>/       one folder per cell: <cell>.sch .sym .spice (and the Magic generator .tcl); cells/lvga/ holds
                    the tiler lvga.tcl and lvga_n2
benches/            tb_lvga_<analysis>.spice
flow/               Tcl library of the flow: spec reading, corners, netlist, Magic build, DRC, LVS, PEX, benches,
                    verdict.tcl, unmet.tcl, datasheet.tcl, release.tcl
tests/              run.tcl (the harness), test_*.tcl, cases/ (inputs written here), fixtures/ (taken from elsewhere)
docs/               architecture, hand analysis, datasheet
.ci/run             CI: install what is missing, make test
build/              everything made (never committed): mag, gds, netlist, ext, pex, runs, results, reports, test
```

Result files of the benches: `build/results/<view>/<bench>/<corner>.txt` (format in `docs/architecture.md`); the
output of each test step: `build/test/<step>.out`.
