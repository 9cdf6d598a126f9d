# Passed load of the mux

cimeta_mux2_1 (X = S ? A1 : A0) is two transmission gates and an inverter for the select. Its output is not restored. While a gate conducts, the cell that drives A0 or A1 also charges everything on X, so the load on X and the time to charge it belong to the driving cell as much as to the mux. This holds on a data path (A0 moves while S is still) and on a select path (S moves, and X is charged to the selected data level through the newly conducting gate).

Liberty cannot carry either effect. A0 and A1 have their own capacitance only (4.41 and 4.46 fF at tt), and signoff compares it within a factor of 1.35, which leaves room for about 1.5 fF of X load, less than one inverter input. The S to X arc is characterised, and simulated again by signoff, with ideal sources on A0 and A1, so the resistance of their drivers is on no arc. X has a max_capacitance of 0.02 pF. Both effects are added in static timing instead.

## The procedure

`cimeta/sta/passed_load.tcl` defines `cimeta_mux_passed_load` for OpenSTA and OpenROAD. It changes max analysis only, for every instance of cimeta_mux2_1.

- The total capacitance of the net on X (pin capacitance of its loads, its wire capacitance and any `set_load` on it or on an output port) is added to the wire capacitance of each net on A0 and A1 with `set_load -max`. A mux that drives a data input of another mux is handled after that mux, so the load passed back to its X net is passed on again. A net on both A0 and A1 of one mux takes the load once, since only one gate conducts.
- Each S to X arc gets a fixed max delay (`set_assigned_delay`), the larger of OpenSTA's own delays for that X edge at each scene plus a select increment. The increment is the rise in the max arrival at the data input when the load on X and the data input's own capacitance are added to its net, and to the nets on the data inputs of any mux that drives it. The data input's capacitance stands for X's diffusion, which the driver also charges. A rising X takes the increment of a rising data input, and a falling X that of a falling one. The largest increment over the data inputs and over the scenes is used.

Min analysis keeps Liberty's delays. A data path then comes out faster than silicon, because the driver charges only its own net. A path through S can come out slower than silicon in min analysis, because each S to X entry holds the slower of the two data states for its edge of X. `set_load -max` also drops an annotated parasitic network for min analysis, so the procedure gives each driving net its own wire capacitance back with `set_load -min`, without the wire's resistance.

A block flow sources the file and calls the procedure once, after the last change to the netlist, its loads, input transitions and parasitics, and before any timing report. Notes:

- The S to X delays are fixed at the slews and loads of that moment. A later change to the netlist or its constraints needs a fresh session.
- A second call adds the loads a second time.
- `set_load` on a net replaces its wire capacitance. In OpenSTA 3.1 it also replaces an annotated parasitic network by a lumped total, so the procedure keeps the net's present wire capacitance and adds to it. On a routed block the driving nets then lose their wire resistance, and the routed flow has to be compared again when it exists.
- A data input with no max arrival (held constant by case analysis, for example) stops the procedure with an error, because its driver's time cannot be measured.
- Muxes that form a loop through their data inputs stop the procedure with an error.
- OpenSTA 3.1 crashed in `get_property` on an arrival before its first search where case analysis was set, so the procedure runs one search first.
- X's transition after a select edge is still the one of Liberty, from ideal sources, and is sharper than in silicon. A gate on X is therefore timed with a sharper input.

The select increment rests on no weakest driver. Each driver is measured by its own Liberty, so a weaker driver gets a larger increment. The comparison below has shown the bound with cimeta_inv_2 and cimeta_inv_4 on A0 and A1 only.

## The comparison

The bench `passed_load` (`python -m cimeta.sta.path`, a signoff command bench on cimeta_mux2_1) times five circuits at each corner with OpenSTA and with ngspice.

| circuit | cells | X load | input | analysis |
|---|---|---|---|---|
| data | cimeta_inv_2 into A0, S and A1 held low | 0 and max_capacitance | 30 and 500 ps | max |
| select_inv_2 | cimeta_inv_2 into S, cimeta_inv_2 on A0 and on A1 from held inputs | 5 fF and max_capacitance | 50 and 500 ps | max |
| select_inv_4 | the same with cimeta_inv_4 on A0 and A1 | 5 fF and max_capacitance | 50 and 500 ps | max |
| min_single | cimeta_inv_2 into A0, S and A1 held low | max_capacitance | 50 and 500 ps | min |
| min_chain | cimeta_inv_2 into A0 of a mux whose X drives A0 of a second mux, S and both A1 held low | max_capacitance on the second X | 50 and 500 ps | min |

Each input edge is timed. The select circuits hold A0 and A1 at opposite levels in both ways, so that each edge of S gives both edges of X.

- OpenSTA reads `build/lib/cimeta_CORNER.lib` and a small Verilog netlist of the circuit, sets the held select low by case analysis, the X load on port x and the input transition on port in, calls the procedure and reports the max or min arrival at x for each edge. One OpenSTA run is made for each input transition, because the procedure fixes the S to X delays at the transition of its call.
- ngspice runs the extracted cells (`build/extracted/`, with the mux netlist that signoff hands the bench in `$SIGNOFF_NETLIST`) in one single-threaded session a circuit. The input is a straight ramp whose time between the library's slew thresholds (20% and 80%) is the stated transition, and the delay runs from the input's 50% point to X's 50% point.

The bench checks that OpenSTA adds exactly the expected load to each driving net (X's load, and for the first mux of the chain also the second mux's A0), that every mux gets a select increment that is not negative, and that each path runs through the expected pins. A line of the OpenSTA output that it cannot read, a missing file, a simulation error or an X that has not settled 2 ns after the ramp stops it with an error.

Each point's excess is 100 (OpenSTA - ngspice) / ngspice, and its margin is the excess in max analysis and minus the excess in min analysis. The bench prints every point and the figures below, which the signoff rows judge.

| row | figure | points | limit |
|---|---|---|---|
| passed_load_sta_margin | sta_margin_min_pct, least margin | data | at least 0% |
| passed_load_sta_excess | sta_excess_max_pct, greatest excess | data | at most 50% |
| passed_load_select_margin | select_margin_min_pct, least margin | select_inv_2, select_inv_4 | at least 0% |
| passed_load_min_margin | min_margin_min_pct, least margin | min_single, min_chain | at least 0% |

OpenSTA must never be faster than ngspice in max analysis, nor slower in min analysis. The upper bound of 50% on the data circuit lies just above the pessimism that an earlier reading of the plan found on that path with X's load given to the driving net, 10% to 46% over X loads of 0 to 20 fF, both input speeds and both corners. The select circuits have no upper bound and are not timed in min analysis.

## Results

These figures were made on 2026-12-24 by `python -m cimeta.sta.path --corner CORNER` on the extracted cells and the Liberty of the same build. signoff's four passed_load rows take the same bench from `signoff run`, whose own model header moves the ss figures slightly: `signoff run signoff/cimeta.toml` on the same build read 8.48, 32.24, 9.13 and 14.73 at ss, and the tt figures below.

| corner | circuit | X load | excess over its points |
|---|---|---|---|
| tt_025C_1v80 | data | 0 fF | +6.3% to +18.2% |
| tt_025C_1v80 | data | 20 fF | +18.8% to +41.7% |
| tt_025C_1v80 | select_inv_2 | 5 fF | +16.4% to +61.2% |
| tt_025C_1v80 | select_inv_2 | 20 fF | +21.6% to +43.8% |
| tt_025C_1v80 | select_inv_4 | 5 fF | +12.7% to +57.9% |
| tt_025C_1v80 | select_inv_4 | 20 fF | +14.2% to +38.4% |
| tt_025C_1v80 | min_single | 20 fF | -36.5% to -11.8% |
| tt_025C_1v80 | min_chain | 20 fF | -46.8% to -30.2% |
| ss_100C_1v60 | data | 0 fF | +8.6% to +13.3% |
| ss_100C_1v60 | data | 20 fF | +20.9% to +32.3% |
| ss_100C_1v60 | select_inv_2 | 5 fF | +15.5% to +59.6% |
| ss_100C_1v60 | select_inv_2 | 20 fF | +15.3% to +37.8% |
| ss_100C_1v60 | select_inv_4 | 5 fF | +9.3% to +57.3% |
| ss_100C_1v60 | select_inv_4 | 20 fF | +10.3% to +33.7% |
| ss_100C_1v60 | min_single | 20 fF | -29.3% to -14.7% |
| ss_100C_1v60 | min_chain | 20 fF | -49.4% to -32.7% |

| corner | sta_margin_min_pct | sta_excess_max_pct | select_margin_min_pct | min_margin_min_pct |
|---|---|---|---|---|
| tt_025C_1v80 | 6.27 | 41.66 | 12.74 | 11.81 |
| ss_100C_1v60 | 8.58 | 32.29 | 9.28 | 14.68 |

The select increments that the procedure returned in the same runs, rise and fall:

| corner | drivers on A0 and A1 | X load 5 fF | X load 20 fF |
|---|---|---|---|
| tt_025C_1v80 | cimeta_inv_2 | 26.5 / 13.2 ps | 67.4 / 33.9 ps |
| tt_025C_1v80 | cimeta_inv_4 | 13.7 / 6.5 ps | 34.0 / 17.0 ps |
| ss_100C_1v60 | cimeta_inv_2 | 34.2 / 20.4 ps | 86.6 / 51.9 ps |
| ss_100C_1v60 | cimeta_inv_4 | 17.4 / 10.3 ps | 43.5 / 26.0 ps |

Every bound holds at every point. The widest excess on a select path, about 60% for a falling X at 5 fF, is mostly Liberty's own, because its S to X table holds the slower of the two side states for each edge of X.
