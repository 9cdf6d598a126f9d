# cimeta_dff_1

A master-slave D flip-flop from two of the latch's loops. The master is open while CLK = 0 and the slave while CLK = 1, so Q takes D at the rising edge of CLK. The two latches share one pair of clock inverters, and an input inverter on D and an output inverter on Q keep the pins off the loops.

| pin | direction | Liberty capacitance at tt (pF) |
|---|---|---|
| D | input | 0.001889 |
| CLK | input, clock | 0.001925 |
| Q | output | |

## Circuit

| devices | role | W NMOS / PMOS (um) |
|---|---|---|
| XN0, XP0 | input inverter, D to dn | 0.42 / 0.64 |
| XN1, XP1 and XN2, XP2 | clock inverters, CLK to ckn to ckp | 0.42 / 0.64 |
| XN3, XP3 | master gate, dn onto master_n while CLK = 0 | 0.42 / 0.64 |
| x1 (cimeta_loop) | master loop, master_n to master_k, closed while CLK = 1 | 0.42 / 0.64, T2 0.42 / 0.42 |
| XN4, XP4 | slave gate, master_k onto slave_n while CLK = 1 | 0.42 / 0.64 |
| x2 (cimeta_loop) | slave loop, slave_n to slave_k, closed while CLK = 0 | 0.42 / 0.64, T2 0.42 / 0.42 |
| XN5, XP5 | output inverter, slave_k to Q | 0.42 / 0.64 |

The storage nodes master_n and slave_n and the far sides dn and master_k are labelled in the layout for the level bench. They are not pins. The loop subcircuit is defined in the latch's schematic, so signoff is given both files for this cell.

## Layout

The cell is drawn by our gdstk chain generator (`cimeta/layout/chain.py`) from the description in `cells/cimeta_dff_1/layout.py`, on 16 sites (7.68 um by 3.33 um, 25.57 um2). lclayout was not tried, because its placer would score the 24-device orderings for about 21 minutes and it could not route the smaller latch (doc/template.md). CLK, D and Q lie within 2.2 um of the left side, so the synchroniser can join two flops with two short met1 wires.

## Storage levels

The bench `levels` holds master_n with CLK = 1 and slave_n with CLK = 0, each at 1 and at 0 with the far side at the opposite rail, and reads them by an operating point (`doc/levels.md`). At ss the held 1 reads 99.99889% of VDD on both nodes and the held 0 reads 0.000595% (master) and 0.000594% (slave) in the signoff run of 2026-12-20. With T2 reduced to its NMOS (the fault latch_feedback_nmos) the held 1 falls to 85.3% at tt on both nodes.

## Beside the kit

Figures at 50 ps input transition and 5 fF, interpolated from each library's own Liberty tables (ours from `lib/`, characterised on the extracted netlist). Setup and hold are at 50 ps on both D and CLK, and the pulse widths at 50 ps on CLK.

| cell | area (um2) | CLK to Q rise / fall (ps) | setup D rise / fall (ps) | hold D rise / fall (ps) | CLK high / low pulse (ps) |
|---|---|---|---|---|---|
| cimeta_dff_1, tt | 25.57 | 288.9 / 252.7 | 43.9 / 125.9 | -25.1 / -28.5 | 100.1 / 221.0 |
| cimeta_dff_1, ss | 25.57 | 439.0 / 391.2 | 77.5 / 183.9 | -41.4 / -29.5 | 164.3 / 323.7 |
| sky130_fd_sc_hd__dfxtp_1, tt | 20.02 | 316.2 / 302.4 | 54.4 / 111.6 | -31.7 / -54.5 | 222.9 / 259.3 |
| sky130_fd_sc_hs__dfxtp_1, tt | 27.17 | 191.7 / 207.2 | 76.9 / 113.1 | 8.9 / -66.2 | 145.6 / 145.6 |

The flop meets the area of the hs flop and misses its CLK to Q by 97 ps rising and 46 ps falling. The clock reaches Q through two clock inverters, the slave gate, the slave loop's two inverters and the output inverter, all of the smallest size. These figures were read on 2026-12-20 from the Liberty files committed at 259cfc1 and the kit's by a scratch script that is not committed. The settled-start characterisation moved our tables within the bounds and for the reasons given in `doc/characterization.md`, and these figures were not read again, except our pulse widths. Those were interpolated linearly on 2026-12-21 between the 0.01 and 0.25 ns points of the Liberty files committed with the repair of the pulse shape. The hs flop's Liberty gives its pulse widths as single figures (min_pulse_width_high and _low) for every transition.
