# cimeta_mux2_1

The six-transistor transmission-gate 2:1 mux of the reference lesson "Transmission Gates and Tri-State" (section "A Mux and a Latch from Transmission Gates"). One inverter makes SN from S, the gate of XN1 and XP1 passes A0 to X while S = 0, and the gate of XN2 and XP2 passes A1 while S = 1. X = (A0&!S) | (A1&S).

| pin | direction | Liberty capacitance at tt (pF) |
|---|---|---|
| A0 | input | 0.004411 |
| A1 | input | 0.004455 |
| S | input | 0.00464 |
| X | output | max_capacitance 0.02 |

## Sizes

| device | role | W (um) |
|---|---|---|
| XN0, XP0 | select inverter | 0.42, 0.64 |
| XN1, XN2 | pass NMOS (nfet_01v8_lvt) | 0.64 |
| XP1, XP2 | pass PMOS (pfet_01v8) | 1.0 |

The pass gates use the inverters' device widths (0.64 um lvt NMOS, 1.0 um PMOS), so a gate conducts about as well as one finger pair of cimeta_inv_2 in both directions. Wider pass devices would lower the gate's resistance but add diffusion on A0, A1 and X, which every driver of the cell pays. The select inverter drives only two gates, so it takes the smallest lvt NMOS the model allows and a 0.64 um PMOS. All lengths are 0.15 um.

## Layout

The cell is drawn by our own generator (`cimeta/layout/mux.py`, gdstk) on five sites, 2.40 um by 3.33 um (7.992 um2). lclayout was tried first with our technology file. Its hierarchical placer offered two placements of five gate columns (six sites), its meta placer one, and every attempt stopped with "Failed to route: reached maximum iterations (1000)" and then "Out of placement candidates", also with met1 as a routing layer and with the Steiner signal router. In those placements the S and SN gates cross on either side of X's contact column.

In our layout each pass-gate column is one poly line, because the PMOS row places A0 and A1 at the opposite ends from the NMOS row. S reaches its column by a poly band under the NMOS row, SN by an li1 branch to a poly contact, A0 crosses in li1, and A1 and X cross in met1. Those met1 wires are labelled and lie under their pins in the LEF.

## Unrestored output

X is not restored, so the driver of A0 or A1 also charges X's load through the conducting gate, on a data edge and on a select edge alike. Liberty gives A0 and A1 only their own capacitance, its S to X arc is characterised from ideal sources on A0 and A1, and X carries a max_capacitance of 0.02 pF. A block flow runs `cimeta_mux_passed_load` (`cimeta/sta/passed_load.tcl`) before timing. In max analysis it adds X's load to every net that drives a data input, and adds to each S to X arc the time that those drivers need to charge X, which each driver's own Liberty gives (26.5 ps rising and 13.2 ps falling for cimeta_inv_2 on A0 and A1 with 5 fF on X at tt). Min analysis keeps Liberty's delays. `doc/passed_load.md` describes the procedure and the path comparison that bounds it.

The supplies never charge X, so no load energy is subtracted from the mux's internal energy.

## Beside the kit

Figures at tt_025C_1v80, 50 ps input transition and 5 fF, interpolated from each library's own Liberty tables (ours from `lib/cimeta_tt_025C_1v80.lib`, characterised on the extracted netlist; the kit's from its own tables).

| cell | area (um2) | A0 to X rise / fall (ps) | S to X rise / fall (ps) |
|---|---|---|---|
| cimeta_mux2_1 | 7.99 | 23.0 / 31.1 | 60.8 / 79.1 |
| sky130_fd_sc_hd__mux2_1 | 11.26 | 131.8 / 294.5 | 139.3 to 206.1 / 322.0 to 327.1 |
| sky130_fd_sc_hs__mux2_1 | 14.39 | 97.5 to 99.8 / 134.6 to 155.5 | 106.7 to 152.8 / 166.0 to 188.7 |

Our A0 to X and S to X figures are taken with ideal sources on A0 and A1, while the kit's muxes are buffered, so the fair comparison is a path. Each library's inv_2 drives A0 of its own mux with S = 0, timed by OpenSTA 3.1 on that library's Liberty at 50 ps on the inverter's input and 5 fF on X, and with `cimeta_mux_passed_load` for ours.

| path | X rise (ps) | X fall (ps) |
|---|---|---|
| cimeta_inv_2 to cimeta_mux2_1 | 77.5 | 59.3 |
| sky130_fd_sc_hd__inv_2 to sky130_fd_sc_hd__mux2_1 | 159.7 | 307.6 |
| sky130_fd_sc_hs__inv_2 to sky130_fd_sc_hs__mux2_1 | 123.1 | 167.5 |

These figures were read on 2026-12-20 from the Liberty files committed at 259cfc1 by a scratch script and an OpenSTA run that are not committed. On 2026-12-24 an OpenSTA run of the passed_load bench's data circuit at 50 ps and 5 fF, also not committed, gave our row 77.4 ps rising and 59.2 ps falling from the Liberty and the procedure of this release.
