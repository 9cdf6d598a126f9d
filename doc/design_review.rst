Design review
=============

Rows R1 to R10 come from the review of the plan before design work, by reviewers who had no part in it. Row S1 comes from a second reading of the plan and the specification, and was tried in a short simulation here. Each row is one fault with its failing case, the fix taken into the plan, and the test or run that covers it. A row whose part is not built yet says so, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The metastability sweeps with Q at 0 and at 1 balance at different offsets, because the old Q couples into the master. Fitting the summed window leaves that shift as a constant: a true tau of 30 ps reads 60 ps at a 0.1 ps window.
     - high
     - Each sweep is fitted against its own balance point, found in its own run. T0 is the sum of both sides' windows at the clock edge, and both balance points are printed.
     - Not built yet: the fit case with a known tau and a 1 ps shift, and the metastability bench.
   * - R2
     - Near balance Q waits at the master's level carried through the slave, near half of VDD at ss, so a 50% timing point is crossed early and one side has no straight part.
     - high
     - Each side is timed at 90% of VDD rising and 10% falling, and the bench checks that Q at balance lies between 20% and 80% of VDD.
     - Not built yet: delays at 1 ps and 10 fs from balance must differ by tau ln 100 within 10%, at both corners and on both sides.
   * - R3
     - The level check drove D opposite to the held value, which with the input inverter puts the held level on T1's far side. Nothing drains n, and the lone-NMOS fault reads 99.7% at ss.
     - high
     - T1's far side is driven to the rail opposite the held value, that node is printed and must lie within 5% of its rail, and n is read by a DC operating point.
     - The bench ``levels`` (``benches/levels.sp``) and our rows ``latch_far_side_low`` and ``latch_far_side_high``. signoff's faults check: ``latch_feedback_nmos`` fails spec:latch_hold_high at 85.3% of VDD at tt and 85.0% at ss. ``tests/test_levels.py`` compares the operating point with a 1 ms transient and shows that a transient read 10 ns after D moves would pass the fault (109.6% at tt).
   * - R4
     - Rebuilding the flop under the latch fault makes lclayout place a changed 24-device netlist, about 21 minutes inside the fault check.
     - high
     - No netlist is placed inside a build. A fault patch carries the placement for its changed netlist, and a placement that does not match stops the build with an error naming both.
     - ``tests/test_lcl.py``: a missing or mismatched placement stops the rebuild with an error naming both files. lclayout could not route the mux or the latch, so both are drawn by our own generators from descriptions, and the latch fault's patch carries the changed description (an NMOS alone on T2's column) with the changed schematic. Its build redraws and extracts the latch alone. In the full ``signoff run`` of 2026-12-20 the faults check applied all seven patches, latch_feedback_nmos among them, and caught each, in 63 s.
   * - R5
     - Cold 11-step bisections and full-length transients count 4,254 s of ngspice for two corners, and CI reaches about 72 minutes.
     - high
     - Warm-started bisections, transients that stop after their last crossing, one session per arc, each flop swept once per corner, and stage times printed on every CI run.
     - ``make check`` prints each stage's elapsed time. Each logic cell and corner is characterised in a few ngspice sessions of up to four arcs each, the leakage states first, because one session took about 7 to 11 s to load the whole combined library before the models were cut down (row R22), and every session runs on one thread (``.option num_threads=1``). Each transient stops 0.3 ns after its last crossing, and every constraint bisection makes a fixed number of trials warm-started from its neighbour. The tap and fill cells are not characterised. On 2026-12-20, with the runs' edges 0.6 ns apart and before the synchroniser, ``python -m cimeta.characterize.run --workers 2`` took 24 sessions, 2911 s of ngspice and 1598 s of wall time for both corners. With the synchroniser, ``make characterize`` on 8 workers (two of them taken by another run) took 84 sessions, 12469 s of ngspice and 1844 s of wall time, of which the synchroniser took 8849 s, the flop 2495 s and the latch 810 s. On 2 workers that is about 104 minutes by the ngspice total (not run), far past the plan's 20-minute share, so the share is not met. Since the settled starts of rows R20 and R22, ``python -m cimeta.characterize.run --workers 2`` characterises the whole library at both corners in 1665 s of ngspice and 858 s of wall time (2026-12-20), within the share.
   * - R6
     - Both inverters drive outputs with equal loads, repair_design gives them one size, and the routed check finds no instance of the other.
     - high
     - The instances that carry each cell are set dont_touch before floorplan.
     - Not built yet: signoff's routed check on the block gray_crossing.
   * - R7
     - The LEF written from the GDS would order pins by label, not by the .subckt line, and a probe label would become a pin.
     - medium
     - The LEF writer takes ports and their order from the .subckt line and puts every other label under OBS.
     - ``tests/test_lef.py`` (ports out of alphabetical order, a probe label). signoff's lvs and lef checks pass on every drawn cell, whose ports are not in alphabetical order.
   * - R8
     - The synchroniser's Q shows the first stage's previous value, so no CLK to Q push-out is seen and its setup bisection has no bracket. The latch has no CLK to Q edge at GATE fall.
     - medium
     - The synchroniser's setup and hold are measured on net mid, and the latch's against GATE falling by lost value or D to Q push-out.
     - The latch: setup and hold of D against GATE falling by fixed-count bisections inside ngspice (``cimeta/characterize/constraints.py``), a trial where Q never crosses counted as lost, with ``tests/test_constraints.py``, and signoff's arcs check on the latch at both corners, which finds the latch working at each published setup and hold and disturbed 30% short of it. The synchroniser's setup and hold are found on mid by the flop's 10% rule, with CLK to mid as the reference delay, and its pulse widths are the longer of those seen on mid and on Q. signoff's arcs check notes that it does not simulate them, because it judges the synchroniser on vectors of our own, so ``tests/test_sync_constraints.py`` compares them at every point of both corners with the flop's, which signoff does simulate, within 25% or the bisection's bracket (tt, 0.05 ns: setup 42.9 and 121.6 ps on mid against 43.9 and 125.9 ps on the flop's Q, from ``make characterize`` on 2026-12-20). The pending row release:tool:sync2_constraints keeps this open.
   * - R9
     - Through an open mux gate the data input charges X, so subtracting the load's CV^2 records about -15 fJ where signoff sees +1 fJ.
     - medium
     - The load's CV^2 is subtracted only where the supplies charge it.
     - The rule is in ``cimeta/characterize/run.py``. ``tests/test_characterize.py`` checks it on made-up waveforms with and without the supplies charging the load. signoff's arcs check compares each pin's rise plus fall energy at one table point within a factor of 1.35, so it does not judge the rule at every point. For the mux, ``tests/test_balance.py`` requires the rise and fall energies of A0 and A1 to X to cancel within 0.1 fJ at every table point of the built Liberty, which a subtracted C VDD^2 (0.8 fJ at the smallest load) would break (row R13).
   * - R10
     - Latch, flop and synchroniser with their fault, benches and characterisation need about an hour per iteration, so one issue per two cells does not fit.
     - medium
     - One issue per cell, fault or bench, with ``signoff run --only`` while working.
     - The order of work, and each issue's recorded run times.
   * - S1
     - An inverter drives A0 of the mux with S = 0 and 20 fF on X. Liberty gives A0 only its capacitance with X open, so static timing leaves out the charge that the driver pushes into X through the conducting gate. A first bench, cimeta_inv_2 driving one conducting transmission gate, showed the driver's delay grow from 30.7 ps to 45.9 ps at tt and from 37.2 ps to 47.6 ps at ss (``signoff sim``, 2026-12-19).
     - high
     - Liberty gives A0 and A1 their own capacitance (row R12), X has a max_capacitance of 0.02 pF, and the procedure ``cimeta_mux_passed_load`` in ``cimeta/sta/passed_load.tcl`` adds X's load to every net that drives a data input before timing.
     - The bench ``passed_load`` (``cimeta/sta/path.py``) times cimeta_inv_2 driving A0 of the extracted mux in OpenSTA with the procedure and in ngspice, at X loads of 0 and 0.02 pF, inputs of 30 and 500 ps, both edges and both corners, under the rows of row R11. It replaced the first bench.

Review of the mux
-----------------

Rows R11 to R13 come from the review of the plan's changes after the inverters, and were taken into the mux. Rows C16 and C18 come from timing paths through the mux with cells on all its inputs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R11
     - With X's load given to the driving net, OpenSTA lumps it on the driver while the conducting gate partly shields it, so the inverter-to-X path comes out 10% to 46% slower than ngspice, and no symmetric bound can hold.
     - high
     - The bound is one-sided: OpenSTA is never faster than ngspice and at most 50% slower.
     - The rows ``passed_load_sta_margin`` (at least 0%) and ``passed_load_sta_excess`` (at most 50%) of ``signoff run``. On the extracted mux they read 6.2% and 41.6% at tt and 8.4% and 32.2% at ss. ``tests/test_sta_path.py`` holds a case just past each side of the bound.
   * - R12
     - Padding A0's Liberty capacitance with X's load cannot pass signoff's comparison of pin capacitance, because charge over swing at A0 is about 3.1 fF with S = 0 and 0.7 fF with S = 1.
     - high
     - Liberty gives A0 and A1 their own capacitance, and the nets carry X's load (row S1).
     - signoff's arcs check on the mux's pin capacitance at both corners (A0 4.411 fF in Liberty against 1.42 to 4.406 fF of charge over swing at tt).
   * - R13
     - A0 rises and falls through the open gate, so the supplies give back on the fall what they gave on the rise, and their sum is near zero. signoff's factor of 1.35 on that sum is decided by noise.
     - medium
     - Nothing is subtracted on the data arcs, and our own check stands beside signoff's. signoff's arcs check passed the mux at both corners, but at ss it took A0's sum of 0.0558 fJ in Liberty against 0.0019 fJ in ngspice, so it does not judge this sum by its factor. No pending row is kept, because nothing fails.
     - ``tests/test_balance.py``: the rise and fall energies of A0 and A1 to X cancel within 0.1 fJ at every table point of both built Liberty files (at most 0.055 fJ at tt and 0.065 fJ at ss, against rise energies of 4.3 to 7.0 fJ).
   * - C16
     - Select paths came out up to 24% fast in max analysis, data paths up to 59% slow in min analysis.
     - high
     - S to X arcs take the data drivers' time, and min analysis keeps Liberty's delays.
     - Rows ``passed_load_select_margin`` and ``passed_load_min_margin``.
   * - C18
     - The procedure's texts called paths through S faster than silicon in min analysis; each S to X entry holds the slower data state.
     - medium
     - Statement narrowed; select paths in min analysis stay unbounded.
     - No bench times them.

Repairs after the first cells
-----------------------------

These rows come from reading the landed code of the inverters, tap and fill cells and running small cases against it. Row R14 is the review's case of the energy window. Row C19 comes from a report on commit 4a3af7d from a check of lvtn.4b, which signoff does not make.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - cimeta_inv_2 at tt, 0.01 ns and 95 fF: the rise energy read 10.11 fJ where a run to full settling gives 13.24 fJ, because each transient stopped at the output's 99% point and the full C VDD^2 was subtracted.
     - high
     - The load's energy is C VDD times its voltage change over the window, and only where the supplies charge it.
     - ``tests/test_characterize.py`` (made-up output resting at 99.5% of VDD). ``tests/test_settled_energy.py`` runs both edges at 0.01 ns with the largest load and 1 ns with the smallest, at both corners, to full settling, and requires the table within 2%.
   * - R14
     - A window cut at the output's 99% point ends while supply current still flows and, at a slow input, before the input ramp ends.
     - medium
     - The window ends 0.3 ns after the later of the output's 99% point and the end of the input ramp. The deck's stop condition is that time, and the characteriser refuses data that end before it.
     - ``tests/test_characterize.py`` (a window one step short of the limit and just past it, input and output each the later edge) and ``tests/test_settled_energy.py``. Before the repair the 1 ns case at ss read 16.57 fJ against 16.60 fJ settled, because the old deck already waited for the input to reach its rail, so the 17% of the review was not seen here.
   * - C2
     - A transient that ngspice aborts ("Timestep too small", "simulation(s) aborted") exits 0 and writes data that end early, and was accepted.
     - high
     - Those messages are errors naming the deck, and every block's last sample must meet its deck's stop conditions.
     - ``tests/test_characterize.py`` runs the case deck ``tests/cases/ngspice/aborted.sp``.
   * - C3
     - The tap's bench read 0 pA with or without well ties, so it could not fail for the tap.
     - high
     - Two rows for the tap: no net but its ports (``tap_floating_wells``) and at least 188 aF between its rails (``tap_rail_capacitance``). The DC current rows still rule out a device drawn by mistake.
     - signoff's faults check: ``tap_without_ties`` fails both rows, ``tap_nwell_on_vgnd`` fails the capacitance row. ``tests/test_wells.py``.
   * - C4
     - Three schematic readers disagreed. An inverter placed as x1 inside a cell lost the ANTENNAGATEAREA of A without an error.
     - medium
     - One reader, ``cimeta/schematic.py``, flattens subcircuits with signoff's net names and serves the LEF writer, lclayout's netlist, the characteriser and the tests.
     - ``tests/test_lef.py`` with the cases in ``tests/cases/schematic/``.
   * - C5
     - Our own Liberty reader refused the kit's sky130_fd_sc_hs Liberty, and "A^B^C" at A = 1, B = 0, C = 1 evaluated to 1.
     - medium
     - Liberty is read with liberty-parser and functions are evaluated with its boolean grammar. Our writer is kept.
     - ``tests/test_liberty.py`` reads the kit cells it compares against from both kit files cut down by ``cimeta/liberty_cut.py``, and reads the hd file whole to show that its cut cells read as they do there. The hs file is no longer read whole, because that took 55 to 84 s of pytest's 3 minutes in CI. ``tests/test_functions.py``.
   * - C6
     - Three tests could not fail for the reason their names gave: the corner test never read the kit, the hand capacitance was compared with a constant, and the tap's implants were never tested.
     - medium
     - Corners are checked against the section names of the kit's combined model library, the hand figure is compared with Liberty with its inputs shown, and the tap's implant strips are tested.
     - ``tests/test_characterize.py``, ``tests/test_input_capacitance.py``, ``tests/test_template.py``.
   * - C7
     - Rows R5 and R9 of this table claimed more than their runs covered.
     - low
     - Both rows now say what each run covers.
     - This table.
   * - C8
     - A route probe on a platform from sky130hs reached every cimeta_inv_2 pin A at one point, with the via's li1 pad 80 nm outside the pin.
     - high
     - Pins are drawn on li1 tracks so that an mcon on a met1 track has its pad inside the pin. The LEF writer counts each pin's access points and refuses a pin with none.
     - ``tests/test_lef.py``. ``python -m cimeta.build`` prints the counts (one point for each pin of both inverters).
   * - C9
     - The template's device-area limits were used by nothing. Moving the PMOS diffusion top past the cell edge passed every check.
     - medium
     - The finishing step refuses diffusion outside the template's device area, and the technology file takes the PMOS top from the template.
     - ``tests/test_finish.py`` (a case just inside and just past each of the four limits), ``tests/test_lcl.py``.
   * - C19
     - The NMOS gates of both inverters started at 0.29 um, 0.10 um above the lvtn band's lower edge, where lvtn.4b asks 0.18 um: 2 faults in cimeta_inv_2, 4 in cimeta_inv_4. The kit's KLayout deck has no lvtn.4b rule, and Magic's rules hold no lvtn enclosure, because Magic reads lvtn only as the kind of device under it, so signoff's drc and abutment checks passed them.
     - high
     - The NMOS device area starts at 0.37 um, the band's edge plus 0.18 um. lclayout's one transistor offset is the larger of the two rows', so the inverters' PMOS end at 2.96 um.
     - ``tests/test_template.py`` (every logic cell's NMOS gates 0.18 um inside lvtn; gates at 0.18 um and 0.175 um), ``tests/test_finish.py`` (diffusion 5 nm under 0.37 um), ``tests/test_lcl.py``.

Characterisation within its share
---------------------------------

Rows R20, R22, R24 and R25 come from the review of the plan after the central cells, and were taken into the characteriser and the tests. Rows C10 to C15 come from reading the characterising code with small cases, and row C17 from a bisection of the latch's pulse of its own. The figures are those of ``python -m cimeta.characterize.run --workers 2`` on 2026-12-20 on an 8-core machine with little else running, against the CI run of 259cfc1.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R20
     - Characterisation of the library at both corners took 11,288 s of ngspice, about 94 minutes on two workers against a share of 20, because every table point and bisection trial simulated again the run of edges that leads to its state, and leakage states were read by transients.
     - high
     - A session simulates the run to each state once, lets it rest 3 ns, and starts every leakage state, table point, reference and trial from an operating point on nodesets taken from the run's end. A transient holds only the edges that it measures.
     - ``python -m cimeta.characterize.run --workers 2``: 84 sessions, 1665 s of ngspice and 858 s of wall time for both corners, against 11,288 s of ngspice in the CI run of 259cfc1. ``python -m cimeta.compare`` against the Liberty of 259cfc1 (``doc/characterization.md``). ``tests/test_characterize.py`` runs a latch session in ngspice and matches the committed GATE to Q within 0.5%.
   * - R22
     - Settled starts alone leave the synchroniser at 0.38 of its cost at ss, still past the share.
     - high
     - Each session reads the kit's model library cut down to the two devices that the cells place (0.3 s against about 7 s), the runs to a state take a 10 ps largest step, and switching edges, references and trials a 3 ps largest step where the comparison with 1 ps held. Quiet edges keep 1 ps. The constraint bisections keep their trial counts, because the share was met without fewer trials.
     - ``tests/test_kit.py`` simulates the extracted flop on the cut and on the whole library at both corners with every printed figure equal. The sequential cells' tables run again at 1 ps lie within their bounds of the 3 ps ones at both corners (``doc/characterization.md``). The CI run of 2026-12-20 on two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone): characterisation 898 s on two workers, the whole run 1266 s.
   * - R24
     - At ss and 47.5 fF a correct synchroniser state moved by 5.3 mV between the end of its run and the operating point, so a check of 1 mV would refuse it.
     - medium
     - The run rests 3 ns after its last edge at the largest load, and a stored node or output may move by 1% of VDD.
     - ``tests/test_characterize.py``: a node just inside and just past 1% (both orders of two moves), missing and garbled state lines, and the synchroniser's state (1, 0) at ss settled as it is (passes) and with its second slave and Q given the opposite levels (refused). Every state of the library is checked in each run.
   * - R25
     - The shares added up to the whole hour, and pytest took 237 s in CI against its share, 55 to 84 s of it reading the kit's hs Liberty whole.
     - medium
     - The tests read the kit cells that they compare against from a cut of each kit file (``cimeta/liberty_cut.py``), made once a run, and share one build of the layouts. The hs file is no longer read whole in pytest.
     - ``tests/test_liberty_cut.py`` and ``tests/test_liberty.py``, where a cut hd cell equals the same cell read from the whole file. pytest took 110 s in the CI run of 2026-12-20 on 8 cores and 122 s in the one on two cores (``taskset -c 0,1``), 845 tests and one listed xfail.
   * - C10
     - A low pulse shorter than its ramp was timed from start + R + p/2, while its trailing edge crosses 50% at start + R/2 + p, so its deadline was (R - p)/2 late. The flop's low pulse at ss and 0.25 ns stored a 1 in 330.0 ps with the late deadline and needs 350.6 ps with the right one.
     - medium
     - The deadline of a pulse timed from its trailing edge is the leading edge's 50% crossing plus the pulse width.
     - ``tests/test_constraints.py`` runs trailing pulses in ngspice (1 ns ramp with 0.6 ns, 1.667 ns with 0.95 ns, 0.1 ns with 0.5 ns, 1 ns with 1.5 ns) and finds the deadline within 1 ps of CLK's crossing; it fails on the old line.
   * - C11
     - The window check of a sequential run searched the output's 99% crossing from the start of the run, so data cut short after the measured edge passed where the output had crossed that level earlier.
     - medium
     - The crossing is searched from the measured edge.
     - ``tests/test_characterize.py``: an output that crossed 99% before the edge and whose data end 0.25 ns after its crossing is refused; it passes on the old code.
   * - C12
     - ``make publish`` depended on the phony characterize target, so it built, extracted and characterised everything again before it copied the views.
     - low
     - Publish copies what was built, fails where a built view is missing, and warns where a built view is older than its sources.
     - ``tests/test_publish.py``.
   * - C13
     - ``cimeta/layout/lcl.py`` compared placement device names case by case (X1_N0 against x1_N0).
     - low
     - Names are compared as KLayout's reader writes them, and two schematic devices whose names differ only in case are refused.
     - ``tests/test_lcl.py`` with a placed subcircuit in ``tests/cases/layout/``; it fails on the old code.
   * - C14
     - Three small changes to the measuring code went unseen by pytest: the pulse's peak on the wrong rail, a corner's Liberty assembled from the other corner's sessions, and the settled stop reversed.
     - medium
     - Short tests for each.
     - ``tests/test_constraints.py`` runs high and low pulses in ngspice and requires each to reach its rail. ``tests/test_characterize.py`` assembles two corners from sessions of both, and runs an inverter session and a latch session in ngspice through the window check. Each test fails on its change; the reversed stop was tried in the combinational, switching and quiet decks.
   * - C15
     - The latch's D energy at 0.01 ns read 1.1894 fJ with behavioural sources that set no breakpoint, 1.1714 fJ at a 0.1 ps step, and 1.1651 fJ with pwl sources at 1 ps.
     - low
     - Inputs are pwl voltage sources again, so ngspice has a breakpoint at every corner, and the runs stop half a step off the grid as before.
     - ``doc/characterization.md`` lists the change against 259cfc1 with its reason.
   * - C17
     - A pulse under half its ramp never crossed 50%, so 20 pulse widths at 0.25 and 1 ns came out up to 0.73 ns long.
     - medium
     - The pulse turns back at 50% plus width / 2R of its swing.
     - ``tests/test_constraints.py``, ``tests/test_pulse_width.py``.
