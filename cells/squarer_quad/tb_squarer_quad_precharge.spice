* tb_squarer_quad_precharge: the squarer from disabled through the pre-charge of its eight coupled nodes to enabled,
* driven as the detector's enable drives it: each coupled node's distance from its target (its enabled bias point)
* when the pre-charge switches have opened, and each node's decay time constant by AC for the cross-check.
* Run by flow/bench.tcl, which fills the at-sign tokens from spec/conditions.tsv and the corner;
* tb_squarer_quad_precharge.tcl derives the times (the release from tb_loop_tran's t_pre_us, the loop's timer at the
* same view and corner) and the node lines (it finds the coupled nodes in the DUT's netlist by what they join: a
* coupling cap's plate off a VGA output pin and a pre-charge switch, so that the extracted view, whose internal nets
* carry no names, is read like the schematic).
* Stimulus, as the detector at its enable (docs/squarer.md, "The pre-charge at enable"): disabled until t_det_en,
* vcm and the four VGA outputs at vdd (bias's vcm buffer held off; the VGA outputs sit on vcm), ib 0, pre low, preb
* high. At t_det_en pre rises and preb falls (1 ns: the loop's timer gate passes en at once), vcm and the VGA outputs
* fall together to vcm in sq_pre_t_vcm, ib steps on to iref_nom loop_t_ib after the edge (10 ns ramp: bias's current
* comes up; the same delay as tb_loop_tran, whose timer then gives the release), and at the release preb rises
* (2 ns) and pre falls (2 ns, 1 ns later: the NAND, then its inverter). No tone: the VGA outputs carry their dc only,
* so a node's level is its distance (a tone there would be captured at its phase of the release).
* The ideal sources are stimulus only; vsq carries c_vsq.
* Control: an op with every source at its enabled dc value (the targets: RESULT op <node> <mV above vcm>, and hu);
* AC with 1 A injected into each coupled node at once (the nodes of a level move together after the release, so the
* common mode is the one the transient excites), at sq_pre_f_ac (RESULT z <node> <re> <im>); then the transient from
* the disabled state: pre's falling 50 % crossing (RESULT t_pre_f), every node and hu at t_read, the release (pre's
* 50 % point as the deck drives it) + sq_pre_t_read (RESULT at0 <node> <mV>), and at t_read + sq_pre_t_decay (at1).
.lib corner.lib corner
.include dut.spice
.temp @temp@
.option klu
Vsup vdd 0 @vdd@
Vbsup vbsup 0 @vdd@
Vss vss 0 0
Vcm vcm 0 dc @vcm@ pwl(0 @vdd@ @t_en@ @vdd@ @t_vcm1@ @vcm@)
Vip oip 0 dc @vcm@ pwl(0 @vdd@ @t_en@ @vdd@ @t_vcm1@ @vcm@)
Vim oim 0 dc @vcm@ pwl(0 @vdd@ @t_en@ @vdd@ @t_vcm1@ @vcm@)
Vqp oqp 0 dc @vcm@ pwl(0 @vdd@ @t_en@ @vdd@ @t_vcm1@ @vcm@)
Vqm oqm 0 dc @vcm@ pwl(0 @vdd@ @t_en@ @vdd@ @t_vcm1@ @vcm@)
Iib vbsup ib dc @iref_nom@ pwl(0 0 @t_ib0@ 0 @t_ib1@ @iref_nom@)
Vpre pre 0 dc 0 pwl(0 0 @t_en@ 0 @t_on@ @vdd@ @t_pf0@ @vdd@ @t_pf1@ 0)
Vpreb preb 0 dc @vdd@ pwl(0 @vdd@ @t_en@ @vdd@ @t_on@ 0 @t_pb0@ 0 @t_pb1@ @vdd@)
Cvsq vsq 0 @c_vsq@
@inject_lines@
.control
let half = @vdd@ / 2
op
@op_lines@
destroy all
ac lin 1 @sq_pre_f_ac@ @sq_pre_f_ac@
@ac_lines@
destroy all
tran @t_step@ @t_stop@ 0 @t_step@
meas tran t_pre_f when v(pre)=$&half fall=1
echo RESULT t_pre_f $&t_pre_f
@tran_lines@
echo RESULT done 1
.endc
.end
