# Passed load of the mux

cimeta_mux2_1 (X = S ? A1 : A0) is two transmission gates and an inverter for the select. Its output is not restored. While a gate conducts, the cell that drives A0 or A1 also charges everything on X, so the load on X belongs to the driving net as much as to the mux.

Liberty cannot carry that load on A0 and A1. Their capacitance is charge over swing with X open (about 2.8 fF), and signoff compares it within a factor of 1.35, which leaves room for less than 1 fF of X load. Liberty therefore gives A0 and A1 their own capacitance only, and X has a max_capacitance of 0.02 pF. The load is given to the driving net before timing instead.

## The procedure

`cimeta/sta/passed_load.tcl` defines `cimeta_mux_passed_load` for OpenSTA and OpenROAD. A block flow sources the file and calls the procedure once, after its other `set_load` commands and after `read_spef`, and before any timing report.

For every instance of cimeta_mux2_1 it takes the total capacitance of the net on X (pin capacitance of its loads, its wire capacitance and any `set_load` on it or on an output port) and adds it to the wire capacitance of each net on A0 and A1 with `set_load -max` and `set_load -min`. Notes:

- A mux that drives a data input of another mux is handled after that mux, so the load passed back to its X net is passed on again.
- A net on both A0 and A1 of one mux takes the load once, since only one gate conducts.
- Muxes that form a loop through their data inputs stop the procedure with an error.
- `set_load` on a net replaces its wire capacitance. In OpenSTA 3.1 it also replaces an annotated parasitic network by a lumped total, so the procedure keeps the net's present wire capacitance and adds to it. On a routed block the driving nets then lose their wire resistance, and the routed flow has to be compared again when it exists.
- A second call adds the load a second time.

OpenSTA then lumps X's load on the driver, while in silicon the conducting gate partly shields it. The path through the mux therefore comes out slower than ngspice, never faster, so no symmetric bound can hold and the bound is one-sided.

## The comparison

The bench `passed_load` (`python -m cimeta.sta.path`, a signoff command bench on cimeta_mux2_1) times one path at each corner, cimeta_inv_2 driving A0 of the mux with S low and A1 held low.

- OpenSTA reads `build/lib/cimeta_CORNER.lib` and a small Verilog netlist (input port in, the inverter, net a0, the mux, output port x), sets S to 0 by case analysis, puts the X load on port x, calls the procedure and reports the arrival at x for a rising and a falling input, with the input transition set on in.
- ngspice runs `build/extracted/cimeta_inv_2.spice` and the mux netlist that signoff hands the bench (`$SIGNOFF_NETLIST`, or `build/extracted/cimeta_mux2_1.spice` outside signoff) in one single-threaded session. The input is a straight ramp whose time between the library's slew thresholds (20% and 80%) is the stated transition, and the delay runs from the input's 50% point to X's 50% point.
- The points are X loads of 0 and of X's max_capacitance read from the Liberty, inputs of 30 ps and 500 ps, and both edges.

The bench checks that OpenSTA adds exactly X's load to a0 and a1 and that each path runs through the inverter and A0 of the mux. A line of the OpenSTA output that it cannot read, a missing file, a simulation error or an X that has not settled 2 ns after the ramp stops it with an error.

Each point's excess is 100 (OpenSTA - ngspice) / ngspice. The bench prints every point with its excess and the two figures below, which the signoff rows judge.

| row | figure | limit |
|---|---|---|
| passed_load_sta_margin | sta_margin_min_pct, least excess over the points | at least 0% |
| passed_load_sta_excess | sta_excess_max_pct, greatest excess over the points | at most 50% |

OpenSTA must never be faster than ngspice. The upper bound of 50% lies just above the pessimism that an earlier reading of the plan found on this path with X's load given to the driving net, 10% to 46% over X loads of 0 to 20 fF, both input speeds and both corners. The bench replaces the deck `benches/passed_load.sp`, which measured only the inverter's delay with and without 20 fF behind one conducting gate. The new bench times the whole path with and without that load.

## Results

These figures come from the extracted inverter and mux, with the Liberty of the same build. They were made on 2026-12-20 by `python -m cimeta.sta.path --corner CORNER`, and signoff's rows passed_load_sta_margin and passed_load_sta_excess take the same bench from `signoff run`.

| corner | X load | input | edge | OpenSTA (ps) | ngspice (ps) | excess |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 fF | 30 ps | rise | 30.74 | 27.74 | +10.83% |
| tt_025C_1v80 | 0 fF | 30 ps | fall | 39.26 | 35.23 | +11.43% |
| tt_025C_1v80 | 0 fF | 500 ps | rise | 33.30 | 28.21 | +18.07% |
| tt_025C_1v80 | 0 fF | 500 ps | fall | 132.91 | 125.09 | +6.25% |
| tt_025C_1v80 | 20 fF | 30 ps | rise | 114.94 | 89.75 | +28.07% |
| tt_025C_1v80 | 20 fF | 30 ps | fall | 160.83 | 129.52 | +24.17% |
| tt_025C_1v80 | 20 fF | 500 ps | rise | 198.59 | 140.26 | +41.59% |
| tt_025C_1v80 | 20 fF | 500 ps | fall | 326.96 | 275.28 | +18.77% |
| ss_100C_1v60 | 0 fF | 30 ps | rise | 45.44 | 41.87 | +8.54% |
| ss_100C_1v60 | 0 fF | 30 ps | fall | 54.37 | 47.99 | +13.29% |
| ss_100C_1v60 | 0 fF | 500 ps | rise | 113.36 | 103.25 | +9.79% |
| ss_100C_1v60 | 0 fF | 500 ps | fall | 155.64 | 141.81 | +9.75% |
| ss_100C_1v60 | 20 fF | 30 ps | rise | 172.13 | 138.69 | +24.12% |
| ss_100C_1v60 | 20 fF | 30 ps | fall | 225.64 | 186.67 | +20.87% |
| ss_100C_1v60 | 20 fF | 500 ps | rise | 323.08 | 244.30 | +32.25% |
| ss_100C_1v60 | 20 fF | 500 ps | fall | 421.16 | 340.18 | +23.81% |

| corner | sta_margin_min_pct | sta_excess_max_pct |
|---|---|---|
| tt_025C_1v80 | 6.25 | 41.59 |
| ss_100C_1v60 | 8.54 | 32.25 |

The bound holds at every point. On the stand-in build (the mux characterised on its schematic), OpenSTA without the procedure was faster than ngspice at 20 fF at every point, by 13% to 45%. That comparison was not run again on the extracted build.
