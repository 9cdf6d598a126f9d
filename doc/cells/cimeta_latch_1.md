# cimeta_latch_1

The transmission-gate D latch of the reference lesson "Transmission Gates and Tri-State" (section "A Mux and a Latch from Transmission Gates"), with an input inverter ahead of T1 and an output inverter after the loop. Q follows D while GATE = 1 and holds while GATE = 0.

| pin | direction | Liberty capacitance at tt (pF) |
|---|---|---|
| D | input | 0.001917 |
| GATE | input, clock | 0.001915 |
| Q | output | |

## Circuit

| devices | role | W NMOS / PMOS (um) |
|---|---|---|
| XN0, XP0 | input inverter, D to dn | 0.42 / 0.64 |
| XN1, XP1 and XN2, XP2 | clock inverters, GATE to gn to gp | 0.42 / 0.64 |
| XN3, XP3 | T1, dn onto the storage node n while GATE = 1 | 0.42 / 0.64 |
| x1 (cimeta_loop) | n to m to k, and T2 joining k back to n while GATE = 0 | 0.42 / 0.64, T2 0.42 / 0.42 |
| XN4, XP4 | output inverter, k to Q | 0.42 / 0.64 |

The input inverter makes D a gate input with a fixed capacitance, and the output inverter keeps the load on Q out of the loop. The loop is one subcircuit, cimeta_loop, defined in this cell's schematic and placed twice by cimeta_dff_1, so a change to the loop reaches every sequential cell. The storage node n and T1's far side dn are labelled in the layout for the level bench. They are not pins.

## Layout

The cell is drawn by our gdstk chain generator (`cimeta/layout/chain.py`) from the description in `cells/cimeta_latch_1/layout.py`, on 13 sites (6.24 um by 3.33 um, 20.78 um2). lclayout was tried first and stopped with "Failed to route: reached maximum iterations (1000)" and "Out of placement candidates" (doc/template.md).

## Storage levels

The bench `levels` holds n at 1 and at 0 with GATE low and T1's far side at the opposite rail, and reads n by an operating point. On the extracted latch the held 1 reads 99.9999% of VDD at tt and 99.9989% at ss, and the held 0 reads 0.0000% and 0.0006% (`doc/levels.md`). With T2 reduced to its NMOS (the fault latch_feedback_nmos) the held 1 falls to 85.3% and 85.0%.

## Beside the kit

Figures at 50 ps input transition and 5 fF, interpolated from each library's own Liberty tables (ours from `lib/`, characterised on the extracted netlist). Setup and hold are at 50 ps on both D and GATE.

| cell | area (um2) | D to Q rise / fall (ps) | GATE to Q rise / fall (ps) | setup D rise / fall (ps) | hold D rise / fall (ps) |
|---|---|---|---|---|---|
| cimeta_latch_1, tt | 20.78 | 219.9 / 241.6 | 265.5 / 260.6 | 3.4 / 76.8 | 1.1 / -72.8 |
| cimeta_latch_1, ss | 20.78 | 339.1 / 375.1 | 406.2 / 407.4 | 28.2 / 131.3 | -17.4 / -122.8 |
| sky130_fd_sc_hd__dlxtp_1, tt | 15.01 | 337.1 / 234.6 | 319.7 / 277.7 | 194.6 / 36.2 | -182.5 / -25.0 |
| sky130_fd_sc_hs__dlxtp_1, tt | 25.57 | 238.7 / 195.3 | 200.1 / 209.8 | 177.4 / 82.9 | -65.8 / 28.6 |

These figures were read on 2026-12-20 from the Liberty files committed at 259cfc1 and the kit's by a scratch script that is not committed. The settled-start characterisation moved our tables within the bounds and for the reasons given in `doc/characterization.md`, and these figures were not read again.
