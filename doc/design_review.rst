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
     - Not built yet: the latch_feedback_nmos fault must fail spec:latch_hold_high.
   * - R4
     - Rebuilding the flop under the latch fault makes lclayout place a changed 24-device netlist, about 21 minutes inside the fault check.
     - high
     - No netlist is placed inside a build. A fault patch carries the placement for its changed netlist, and a placement that does not match stops the build with an error naming both.
     - ``tests/test_lcl.py``: a missing or mismatched placement stops the rebuild with an error naming both files. The fault check on two cores is not built yet.
   * - R5
     - Cold 11-step bisections and full-length transients count 4,254 s of ngspice for two corners, and CI reaches about 72 minutes.
     - high
     - Warm-started bisections, transients that stop after their last crossing, one session per arc, each flop swept once per corner, and stage times printed on every CI run.
     - ``make check`` prints each stage's elapsed time. Each arc is one ngspice session over its 49 points, and each transient stops after its last crossing. The inverters, tap and fill took 12 sessions, 122 s of ngspice and 64 s of wall time on 2 workers (``python -m cimeta.characterize.run --workers 2``, 2026-12-19). The sequential cells are not built yet.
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
     - Not built yet: a test that compares the synchroniser's figures with cimeta_dff_1's, and signoff's arcs check on the latch.
   * - R9
     - Through an open mux gate the data input charges X, so subtracting the load's CV^2 records about -15 fJ where signoff sees +1 fJ.
     - medium
     - The load's CV^2 is subtracted only where the supplies charge it.
     - The rule is in ``cimeta/characterize/run.py`` and ``tests/test_characterize.py`` checks it with and without the supplies charging the load. signoff's arcs check passes the inverters' energy at both corners. The mux is not built yet.
   * - R10
     - Latch, flop and synchroniser with their fault, benches and characterisation need about an hour per iteration, so one issue per two cells does not fit.
     - medium
     - One issue per cell, fault or bench, with ``signoff run --only`` while working.
     - The order of work, and each issue's recorded run times.
   * - S1
     - An inverter drives A0 of the mux with S = 0 and 20 fF on X. Liberty gives A0 only its capacitance with X open, so static timing leaves out the charge that the driver pushes into X through the conducting gate, while the A0 to X arc, characterised from an ideal ramp, agrees with its own re-simulation. The bench ``passed_load`` (cimeta_inv_2 driving one conducting transmission gate of a 0.42 um nfet_01v8_lvt and a 0.84 um pfet_01v8) shows the case: the driver's delay grows from 30.7 ps to 45.9 ps at tt and from 37.2 ps to 47.6 ps at ss (``signoff sim signoff/cimeta.toml passed_load``, 2026-12-19).
     - high
     - Rule for the mux: the capacitance that Liberty gives A0 and A1 must include the load that X can present (its max_capacitance), or the nets must carry it before timing, and one inverter-to-mux path must be compared with ngspice.
     - Not built yet: the mux, its Liberty and that path. The case stands on ``signoff/pending``.
