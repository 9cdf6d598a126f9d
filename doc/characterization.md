# Characterisation

The Liberty files are made by our own ngspice runs on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's models from `libs.tech/combined` at each corner of the specification. `python -m cimeta.characterize.run` does the whole job and writes `build/lib/cimeta_CORNER.lib` and, from the typical corner, `build/verilog/cimeta.v`. `make publish` copies them over the committed views.

| corner | process | VDD | temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 V | 25 C |
| ss_100C_1v60 | ss | 1.6 V | 100 C |

## Measurements

- Delays are taken at 50% of VDD on input and output, and slews between 20% and 80%.
- The input is a straight ramp from rail to rail whose 20% to 80% time equals the table index, so the whole ramp lasts the index divided by 0.6.
- A delay may be negative. Under a slow input a gate whose trip point lies off centre switches before its input reaches 50%, and the output crossing is searched from the start of the edge.
- Each delay, slew and energy entry is the largest over the side states that move the output (the inverters have none).
- Pin capacitance is the charge that the input source delivers over one edge, divided by VDD, at 0.12 ns and the smallest load. Liberty gives the mean of the rising and falling edges.
- Leakage is found by an operating point in each input state, with the current of VPWR and VPB.
- Internal energy is the energy drawn from VPWR and VPB over the window, less the mean leakage of the states before and after the edge, and less the energy that the load took from the supplies. That is C VDD times the load's voltage change over the window, and it is subtracted only where the supplies charge the load (an output rising from a supply). Where a data input charges the load through a transmission gate (the mux output X) nothing is subtracted.
- The energy window runs from the start of the transient to 0.3 ns after the later of the output's 99% point and the end of the input ramp, because supply current still flows after the output's 99% point. Two table points of cimeta_inv_2 at each corner (0.01 ns with the largest load, 1 ns with the smallest) are compared with runs to full settling in `tests/test_settled_energy.py`, and must agree within 2%.

## Tables

Every delay, slew and energy table is 7 by 7. The input transition index is the same for every cell, and the load index scales with the cell's drive (the number at the end of its name), except for the mux (below).

| index | values |
|---|---|
| input transition (ns) | 0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0 |
| load for drive 1 (pF) | 0.00025, 0.001, 0.0025, 0.0055, 0.0115, 0.0235, 0.0475 |

The largest load is the output's max_capacitance and the largest transition every input's max_transition. The mux output X is not restored, and its driver charges X's load through the conducting gate, so X has a small max_capacitance of 0.02 pF and its load index is 0.00025, 0.001, 0.002, 0.004, 0.007, 0.012 and 0.02 pF.

## Sessions

Each session reads the kit's model library for its corner cut down by `cimeta.kit.cut_models` to `build/char/models/PROCESS.spice`. The cut keeps the section's parameters and global models where they lie, and takes from `continuous/models_fet.spice` only the subcircuits of the devices that the extracted netlists place (sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8). ngspice reads it in about 0.3 s, against about 7 s for the whole library. `tests/test_kit.py` simulates the extracted flop through two clock edges on both libraries at both corners and requires every printed figure to be equal.

One session covers up to four arcs of one cell at one corner, and the first session of each cell also runs the operating points for leakage. Every input has its own ramp source between two parameters, which the control block sets for each arc and leakage state. Each transient stops 0.3 ns after the later of the output's 99% point and the end of the input ramp. A transient that reaches 20 ns has missed its crossing and stops the run with an error, as do data that end before the deck's stop conditions and a session whose log holds "Timestep too small", "simulation(s) aborted" or an error line (ngspice exits 0 after it aborts a transient). Every session runs single-threaded in its own folder under `build/char/CORNER/CELL/sessionN/`, and a pool of workers, one a core by default, runs them.

## Verilog

`verilog/cimeta.v` is generated from the typical Liberty. A function of one gate becomes a primitive (not, buf) and any other a combinational UDP whose table holds every mix of 0, 1 and x that settles the output, so the mux keeps X when A0 = A1 and S is unknown. Each specify delay is the cell_rise or cell_fall entry at the table point nearest to 0.06 ns and 5 fF, so every delay lies inside its table's range.

## Cells with no logic

The tap and fill cells have no logic, so signoff's logic and arcs checks are replaced by two benches. `nologic` (`benches/nologic.sp`) reads the DC current that each cell draws from VPWR at both corners, and the tap's capacitance between VPWR and VGND from an AC analysis at 1 MHz. `tap_wells` runs `python3 -m cimeta.wells cimeta_tap_1`, which counts the nets of the tap's extracted netlist that are neither ports nor ground.

| row | limit | drawn cell | rules out |
|---|---|---|---|
| tap_supply_current, fill_N_supply_current | at most 1 pA | 0 pA | a device drawn by mistake that draws more than 1 pA from VPWR |
| tap_floating_wells | at most 0 | 0 | a tap whose N-well or substrate reaches no rail |
| tap_rail_capacitance | at least 188 aF | 372.78 aF | a tap whose N-well or substrate reaches no rail, or whose N-well is tied to VGND |

The current rows cannot see the tap's ties. Magic merges a tied tap's N-well into VPWR and its substrate into VGND, so the extracted tap is one capacitor between the rails, and the ports VPB and VNB are left unconnected. Its current is 0 by construction, and a tap drawn with no ties reads 0 pA as well.

A missing tie shows in the extraction instead. Without its ties, the tap's wells get nets of their own (vpb_ for the N-well, vnb_ for the substrate), each with a 1e15 ohm resistor to ground, as in every fill cell. A tied tap also holds the whole junction between the N-well and the substrate across its rails. That junction is 188 aF for one site in Magic's extraction of cimeta_fill_1 (vpb_ to vnb_), which is the limit of tap_rail_capacitance.

These broken taps were drawn by editing `tap()` in `cimeta/layout/fill.py` and extracted with `signoff extract`, and both benches were run on them. Every one of them reads 0 pA.

| broken tap | floating nets | VPWR to VGND |
|---|---|---|
| no ties (fault tap_without_ties) | 2 | 80.104 aF |
| N-well tie only | 1 | 114.24 aF |
| substrate tie only | 1 | 146.16 aF |
| N-well tie drawn to VGND (fault tap_nwell_on_vgnd) | 0 | 161.17 aF |

The two faults are patches under `tests/faults/`, and the faults check shows that tap_without_ties fails both rows and tap_nwell_on_vgnd fails tap_rail_capacitance. Both broken taps pass the cell's own lvs check, which does not judge a tap's ties. Neither row sees the resistance of a tie, because the extraction holds capacitance only. signoff's routed check is the one that compares each transistor's body in a placed block with the wells that the taps tie.

A fill cell has no ties, so its N-well and substrate float in its own extraction and are tied by the taps of its row. For a fill cell the current rows rule out only a device drawn by mistake that draws more than 1 pA from VPWR. No figure of a fill cell alone can show that its wells are tied, and the routed check is the one that sees it.

## Sequential cells

A sequential cell is described to the characteriser by its Liberty storage group. cimeta_latch_1 has `latch (IQ, IQ_N)` with enable GATE and data_in D, and Q has the function IQ. From that group the characteriser finds every state (inputs and stored value) that a run of input vectors reaches from an operating point that settles the stored value. For the latch these are the six states of the kit's dlxtp_1 leakage list: GATE = 1 with Q = D, and GATE = 0 with each of D and Q.

### Runs of vectors and settled states

Each measured edge starts from the state that a run of input vectors reaches. The run's edges are 0.05 ns transitions 0.6 ns apart, starting at 0.1 ns. The spacing must leave every clock pulse and setup of the run well past its limit. At 0.3 ns the flop's CLK low pulse before a measured CLK rise was shorter than the 0.32 ns that it needs at ss, and CLK to Q fall at 10 ps and 23.5 fF came out 591.9 ps, where runs spaced 0.6, 1 and 2 ns all gave 511.9 ps. The characteriser therefore refuses a cell whose longest pulse width or setup at 0.05 ns, times 1.5, exceeds the spacing.

A session simulates the run to each of its states once, at the cell's largest table load and a 10 ps largest step, and lets it rest 3 ns after its last edge. The final voltage of every inner net of the extracted cell and of every output becomes a nodeset. Every leakage state, table point, reference run and bisection trial of that state then starts from an operating point on those nodesets, with every input at its level, so a transient holds only the edges that it measures, and these start at 0.1 ns. Leakage is the supply current of that operating point.

The operating point is checked against the run. Where a labelled storage node or an output lies more than 1% of VDD from its level at the end of the run, the characteriser stops with an error that names the cell, the corner and the sequence. A flipped or half-written node moves far more than that, and clock feedthrough far less. The run rests 3 ns because at ss a slave node of the synchroniser still sat 5.3 mV below its rail 0.6 ns after the last edge. `tests/test_characterize.py` settles the synchroniser's state (1, 0) with CLK low at ss as it is, where no checked node moves by 0.1% of VDD, and again with its second slave's loop and Q given the opposite levels as nodesets, which the check refuses.

| cell | storage nodes checked, besides Q |
|---|---|
| cimeta_latch_1 | n |
| cimeta_dff_1 | master_n, slave_n |
| cimeta_sync2_1 | x1_master_n, x1_slave_n, mid, x2_master_n, x2_slave_n |

Every input is a pwl voltage source built of its own start, ramp and level parameters, so ngspice has a breakpoint at every corner of every edge. Every run stops by a condition on time, half a step past a whole number of steps after the last corner of its stimulus. Energy, charge and delay are taken from the start of the measured edge.

Switching edges, reference runs and bisection trials take a 3 ps largest step. Quiet edges and the combinational cells keep 1 ps, because the latch's D energy at 0.01 ns read 1.1164 fJ at 3 ps against 1.1646 fJ at 1 ps. The latch's, flop's and synchroniser's whole tables at both corners, run again at 1 ps on 2026-12-20, lie within 0.5% or 0.5 ps of the 3 ps ones, and every constraint within its bracket. The largest shares of the bound were 71% for a slew, 42% for an energy and 24% for a delay, and two constraints moved by exactly one bracket (4 ps).

| figure | how |
|---|---|
| D to Q | D rises and falls with GATE = 1, over the 7 by 7 table, combinational and positive_unate |
| GATE to Q | GATE rises from GATE = 0 with D = 1, Q = 0 and with D = 0, Q = 1, over the 7 by 7 table, rising_edge and non_unate |
| input energy | every edge of D and GATE that moves no output (D with GATE = 0, GATE with D = Q, GATE falling), over the input transition index at the smallest load, the largest over the stored values |
| pin capacitance | as for the other cells, at 0.12 ns and the smallest load, the largest over every edge of the pin, moving the output or not |
| leakage | the operating point of each state on its nodesets, with Q showing the stored value |

### Setup, hold and pulse width

The constraint tables are 3 by 3 over the transition of GATE (index_1) and of D (index_2), both 0.01, 0.25 and 1 ns, at the smallest load. The minimum pulse width of GATE is a table over its own transition. Each table point is found by a bisection over the time between the two racing edges, taken between their 50% points.

| race | edges | passes where |
|---|---|---|
| setup_falling, D rise and fall | D, then GATE falling the gap later | Q takes the new value and crosses 50% no later than 110% of the reference delay after D |
| hold_falling, D rise and fall | GATE falling, then D the gap later | Q keeps its value, never passing 50% and ending within 10% of its rail |
| min_pulse_width of GATE | GATE rising, then falling the gap later, with D at the other level from Q | Q takes the value of D no later than 110% of the reference delay after GATE rises |

This is the latch's rule in the design review of the architecture, where the limit is the point at which the stored value is lost or D to Q grows by 10%. A trial in which Q ends short of its new rail, or never crosses 50%, counts as lost. The reference delay is the same race with its edges 2 ns apart in the order that stores the new value, timed from D for setup and hold and from GATE for the pulse. For setup it is the transparent D to Q. Each pulse width is the larger of the widths that store a 0 and a 1. Both edges of a pulse have the leading edge's slope, so the trailing edge crosses 50% the pulse width after the leading one. A pulse narrower than its ramp R (rail to rail) turns back before it reaches the rail, at 50% plus width / 2R of the swing, and a pulse timed from its trailing edge takes its deadline from that edge's crossing. `tests/test_constraints.py` runs such pulses in ngspice, also under half their ramp, and finds both crossings, the turning level and the deadline where they belong. `tests/test_pulse_width.py` finds the latch's GATE high pulse at tt and 1 ns by a bisection of its own on the extracted latch and requires the Liberty within 5% or 2 ps (on 2026-12-21, 129.3 ps against 131.2 ps). signoff's arcs check tries each pulse width at the 0.01 ns point only.

The bisection runs inside the session, in ngspice's control language. Its first trial is at a guess, and it steps away from it by a first step that doubles until it has a passing and a failing gap, then halves the bracket. The number of trials is fixed, so each table costs the same:

| point | guess | first step | trials |
|---|---|---|---|
| first of the table | 0 (pulse 0.1 ns) | 32 ps | 9 |
| rest of the first row or column | its neighbour's result (a pulse adds 5% of the change of ramp, and 15% where it is timed from its trailing edge) | 15% of the change of ramp from that neighbour, at least 6 ps | 7 (a pulse 9) |
| every other point | its neighbour's result plus the change that the row before shows between the same two columns | 6 ps | 6 |

The result is the smallest passing gap. Every trial prints its gap, Q's last level, the last time Q was on its old side of 50%, Q's extreme and the deadline, and the characteriser takes each verdict again from those figures, checks that the gaps follow the search, and fails a point whose trials disagree with it, have no bracket, or leave a bracket wider than 4 ps (for setup and hold, or 2% of the point's longer ramp where that is more). A session that ngspice aborts fails the run, as for every other cell.

### Sessions

A sequential cell's runs are spread over many sessions, so that they run side by side. The first session holds the leakage states, the next ones hold the quiet edges, seven sequences a session, and every switching sequence of 49 points has a session of its own. Each setup and hold table has its own session, and the pulse tables observed on one node share one. Every session settles each of its states once, as described above.

`python -m cimeta.characterize.run --workers 2` on 2026-12-20, on an 8-core machine with little else running, characterised the whole library at both corners in 84 sessions, 1665 s of ngspice and 858 s of wall time. The CI run of 259cfc1, which ran each table point and trial from the start of its run, took 11,288 s of ngspice for the same library.

| cell | sessions a corner | tt before (s) | tt now (s) | ss before (s) | ss now (s) |
|---|---|---|---|---|---|
| cimeta_inv_2 | 1 | | 6.0 | | 7.0 |
| cimeta_inv_4 | 1 | | 12.4 | | 10.7 |
| cimeta_mux2_1 | 3 | | 52.2 | | 54.0 |
| cimeta_latch_1 | 12 | | 96.6 | | 100.6 |
| the four above | 17 | 504 | 167.2 | 529 | 172.3 |
| cimeta_dff_1 | 10 | 1085 | 163.0 | 1084 | 160.6 |
| cimeta_sync2_1 | 15 | 3874 | 546.7 | 4212 | 455.1 |
| every cell | 42 | 5463 | 877.0 | 5825 | 787.9 |

The CI run of 259cfc1 printed its figures for the synchroniser and the flop only, so the other cells stand together in the before columns.

### Settled starts against the earlier runs

`python -m cimeta.compare lib build/lib` compared every value of the Liberty committed at 259cfc1 with this characterisation's. Every delay, slew, capacitance and constraint lies within its bound, and the largest changes are below.

| kind | largest share of its bound | where |
|---|---|---|
| delay | 25.5% | cimeta_sync2_1 CLK to Q fall at ss, 0.01 ns and 0.25 fF, 332.696 to 332.272 ps |
| slew | 70.2% | cimeta_dff_1 Q rise at tt, 0.01 ns and 0.25 fF, 20.175 to 20.526 ps |
| capacitance | 10.7% | cimeta_sync2_1 D at ss, 1.863 to 1.864 fF |
| constraint | 100% | cimeta_sync2_1 setup of D fall at ss, 0.01 ns, 176 to 180 ps (bracket 4 ps) |

These values moved past their bounds, each for a reason that a run shows:

| values | change | reason |
|---|---|---|
| cimeta_latch_1 D rise energy at 0.01 and 0.03 ns, both corners | -0.7% to -2.1% | Behavioural sources set no breakpoint. On the settled start the behavioural source gave 1.1894 fJ at tt and 0.01 ns (the committed figure), 1.1714 fJ at a 0.1 ps step, and the pwl source 1.1651 fJ. |
| cimeta_dff_1 CLK to Q fall energy at 47.5 fF, ss | -0.52% to -0.59% | The earlier run had not settled 0.6 ns after its last edge. The earlier code gave 29.129 fJ at 0.01 ns with its edges 0.6 ns apart and 28.997 fJ with 3.6 ns, and the settled start gives 28.980 fJ at a 1 ps step and 28.961 fJ at 3 ps (leakage not subtracted in these four runs). |
| cimeta_dff_1 leakage when !D&CLK&!Q, both corners; cimeta_sync2_1 leakage of three whens, ss | -1.7% to +0.6% | The earlier hold of 1.5 ns had not settled. Held 10 ns, the earlier code gave the operating points' figures to five decimals for all sixteen states of the synchroniser at ss, and 5.73346 nW for the flop's state. |
| cimeta_dff_1 low pulse width of CLK at ss and 0.25 ns | 337.5 to 350.6 ps | The deadline of a low pulse is now timed from its trailing edge's real crossing. With the earlier deadline the same runs store a 1 in 330.0 ps, and the larger of the two stored values stays 337.5 ps. |

### Pulse shape against the settled-start tables

`python -m cimeta.compare` of the Liberty committed before the pulse described above against `python -m cimeta.characterize.run` with it, on 2026-12-21 (8 workers, 2009 s of ngspice), leaves every value unchanged but these, each past its bound of 4 ps. The earlier pulse, below half its ramp, rose for its width to width / R of the swing and stayed there, so it never crossed 50% and each of these bisections ended just above R / 2 or stopped short of the limit between R / 2 and R.

| cell and pulse | tt 0.25 ns | tt 1 ns | ss 0.25 ns | ss 1 ns |
|---|---|---|---|---|
| cimeta_latch_1, GATE high | 241.8 to 128.8 ps | 860.9 to 131.2 ps | 281.0 to 227.6 ps | 976.3 to 404.3 ps |
| cimeta_dff_1, CLK high | 255.3 to 155.9 ps | 892.0 to 186.1 ps | 298.1 to 260.6 ps | 1005.2 to 469.6 ps |
| cimeta_dff_1, CLK low | 296.5 to 265.9 ps | 960.6 to 529.5 ps | 350.6 to 342.0 ps | 931.3 to 589.7 ps |
| cimeta_sync2_1, CLK high | 256.9 to 159.4 ps | 887.7 to 191.1 ps | 298.5 to 260.6 ps | 1011.0 to 474.0 ps |
| cimeta_sync2_1, CLK low | 297.3 to 266.6 ps | 961.3 to 531.8 ps | 350.9 to 342.3 ps | 940.6 to 593.0 ps |

Every pulse bracket must now close to 4 ps at every transition, because a pulse width grows far less than its ramp, and a pulse off the first point takes nine trials. The Verilog model did not change.

### Verilog

The model follows the kit's form for a latch: a sequential UDP with a notifier input, `buf` from the stored value to Q, and a specify block with `(D => Q)`, `(posedge GATE => (Q +: D))`, `$setuphold(negedge GATE, posedge D, ...)` and `negedge D` with delayed copies of GATE and D, and `$width(posedge GATE, ...)`. The UDP is written from the latch group, with a row for every edge of every input over every level of 0, 1 and x of the others and of the stored value that settles the next value. Its timing checks are the constraint entries nearest to 0.06 ns on both pins. Icarus Verilog 13 runs no timing checks and makes the delayed copies plain copies, so in iverilog a setup violation leaves the value that the order of the edges gives, not x.

### The flop

cimeta_dff_1 has `ff (IQ, IQ_N)` with clocked_on CLK and next_state D, and Q has the function IQ, in the form of the kit's dfxtp_1. The stored value takes D where CLK rises and nothing else moves it. No operating point settles it, since the slave loop holds while CLK is 0 and the master loop while CLK is 1, so every run starts with a CLK rise. The runs reach all eight states of the kit's leakage list, each of D, CLK and Q.

At 47.5 fF and ss, Q took 2.56 ns after that first CLK rise to come within 1% of its rail, where a spacing of 0.3 ns had left it at 0.72 V when the measured edge began. Every later edge of a flop's run therefore starts 2.7 ns later than the spacing gives. The latch's runs are unchanged.

| figure | how |
|---|---|
| CLK to Q | CLK rises with D = 1, Q = 0 and with D = 0, Q = 1, over the 7 by 7 table, rising_edge and non_unate |
| input energy | every edge that moves no output (D at either level of CLK, CLK falling, CLK rising with D = Q), over the input transition index at the smallest load |
| pin capacitance, leakage | as for the latch |

The constraint tables are 3 by 3 over the transition of CLK (index_1) and of D (index_2), at the smallest load. Every race of the flop must store the new value, and its reference delay is CLK to Q, timed from the CLK rise with the racing edges 2 ns apart.

| race | edges | passes where |
|---|---|---|
| setup_rising, D rise and fall | D, then CLK rising the gap later | Q takes the new value of D and crosses 50% no later than 110% of CLK to Q after CLK |
| hold_rising, D rise and fall | CLK rising with D at the other level from Q, then D back the gap later | Q takes the value D had at the edge, no later than 110% of CLK to Q after CLK |
| min_pulse_width of CLK, high | CLK rising, then falling the gap later, with D at the other level from Q | Q takes the value of D no later than 110% of CLK to Q after CLK rises |
| min_pulse_width of CLK, low | CLK falling, then rising the gap later, with D at the other level from Q | Q takes the value of D no later than 110% of CLK to Q after the CLK rise |

This is the rule that the issue for the flop gives, the point where CLK to Q grows by 10%. A hold whose D moves too early stores the later D and so is lost. Both pulse widths are written in one min_pulse_width entry of CLK, the high pulse as its rise_constraint and the low pulse as its fall_constraint, each the larger of the widths that store a 0 and a 1. The bisections are those of the latch, with the same guesses, steps and trial counts.

On the extracted netlist at tt, interpolated to 0.05 ns input transition and 5 fF, beside the kit's dfxtp_1 cells at the same point (their own Liberty tables; the hs flop gives single pulse widths):

| figure (ps) | cimeta_dff_1 | hd dfxtp_1 | hs dfxtp_1 |
|---|---|---|---|
| CLK to Q rise | 288.9 | 316.2 | 191.7 |
| CLK to Q fall | 252.7 | 302.4 | 207.2 |
| setup, D rise / fall | 43.9 / 125.9 | 54.4 / 111.6 | 76.9 / 113.1 |
| hold, D rise / fall | -25.1 / -28.5 | -31.7 / -54.5 | 8.9 / -66.2 |
| min pulse width, CLK high / low | 100.1 / 221.0 | 222.9 / 259.3 | 145.6 / 145.6 |

D is 1.893 fF and CLK 1.925 fF, and the mean of the eight leakage states is 0.938 nW. Our pulse widths are interpolated linearly between the 0.01 and 0.25 ns points of the Liberty committed with the repair of the pulse shape.

At ss the flop's hold of D rising lay about 100 ps above its warm-started guess at CLK and D 0.25 ns, and nine trials left a 12 ps bracket, wider than the 8.3 ps allowed there. A hold that must store the new value therefore takes 11 trials off the table's first row and column.

The Verilog model is a sequential UDP written from the ff group, with a row for every edge of every input over every level of 0, 1 and x of the others and of the stored value that settles the next value. D takes its value only where CLK goes from 0 to 1. Where CLK goes from 0 to x or from x to 1, a D that differs from the stored value makes it x. The specify block has `(posedge CLK => (Q +: D))`, `$setuphold(posedge CLK, posedge D, ...)` and `negedge D` with delayed copies of CLK and D, and `$width` of both edges of CLK.


### The synchroniser

cimeta_sync2_1 is described by a statetable over CLK and D with the internal nodes IQ1 and IQ2. Its stored value is the pair, known only where both stages are known, so every run starts with two CLK rises. The rest of each run waits 2.7 ns after the second, as a flop's does after its first. The runs reach all sixteen states of D, CLK, IQ1 and IQ2. Liberty's leakage states name D, CLK and Q only, so the two states that differ in IQ1 share one `when`, which takes the mean of their currents.

| figure | how |
|---|---|
| CLK to Q | CLK rises where IQ1 differs from IQ2, over the 7 by 7 table, rising_edge and non_unate |
| setup and hold of D | as for the flop, observed on net mid (`v(xdut.mid)`), with CLK to mid as the reference delay |
| min_pulse_width of CLK | as for the flop, observed on mid and on Q, the longer of the two |

The characteriser refuses a netlist in which the observed net is missing. The setup and hold on mid agree with the flop's, whose first stage has the same layout, within 25% or the bisection's bracket at every point of both corners (`tests/test_sync_constraints.py`). At tt, 0.05 ns and 5 fF, setup of D rise and fall is 42.9 and 121.6 ps on the synchroniser's mid against 43.9 and 125.9 ps on the flop's Q.

The synchroniser costs about three times the flop's ngspice time (546.7 s at tt and 455.1 s at ss in the run of 2026-12-20 on two workers), because it carries a second flop and has twice the flop's states.
