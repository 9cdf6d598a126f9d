# cimeta_sync2_1

Two cimeta_dff_1 in series on one clock, in one cell. At each rising edge of CLK the first stage takes D and the second takes the first stage's value, so Q shows D two edges later. The first stage's output, net mid, is labelled in the layout for probing and is no pin. The cell is meant for the first two flops of a clock-domain crossing, where mid is the node that may go metastable and Q gets one clock period to let it resolve.

| pin | direction | Liberty capacitance at tt (pF) |
|---|---|---|
| D | input | 0.001893 |
| CLK | input, clock | 0.004150 |
| Q | output | |

## Circuit and layout

| instance | D | CLK | Q |
|---|---|---|---|
| x1 | D | CLK | mid |
| x2 | mid | CLK | Q |

The layout holds the flop's layout twice on 32 sites (15.36 um by 3.33 um, 51.15 um2), x1 mirrored about the y axis and x2 unmirrored, composed in klayout.db by `cimeta/layout/compose.py`. Two met1 wires inside the cell join x1's Q to x2's D (mid) and the two CLK pins (doc/template.md). Two sky130_fd_sc_hd__dfxtp_1 take 40.04 um2 and two sky130_fd_sc_hs__dfxtp_1 54.34 um2.

## Liberty and Verilog

The stored values are two internal nodes, IQ1 for the first stage and IQ2 for the second, in a statetable whose rows list each level of D and of IQ1 at a rising CLK, and N (no change) for every other input. Q has the function and state_function IQ2. OpenSTA reads it as a register with a CLK to Q arc, and Yosys reads it. The Verilog model holds one UDP a stage and a specify block with the CLK to Q path, $setuphold of D and $width of both edges of CLK.

Q shows the first stage's previous value at each edge, so a late D never pushes out CLK to Q. Setup and hold of D are therefore found on mid, by the flop's rule (the point where CLK to mid grows by 10%), and the pulse widths of CLK are the longer of those seen on mid and on Q (design review row R8). signoff's arcs check does not simulate these constraints for this cell, which it judges on a vector sequence of our own, so `tests/test_sync_constraints.py` compares them at every table point with the flop's, which signoff does simulate.

## Beside the kit

Figures at 50 ps input transition and 5 fF, interpolated from our Liberty tables (setup and hold at 50 ps on D and CLK, pulse widths at 50 ps on CLK). The kit has no synchroniser cell, so the flop's figures stand beside ours.

| cell | area (um2) | CLK to Q rise / fall (ps) | setup D rise / fall (ps) | hold D rise / fall (ps) | CLK high / low pulse (ps) |
|---|---|---|---|---|---|
| cimeta_sync2_1, tt | 51.15 | 290.0 / 253.8 | 42.9 / 121.6 | -25.8 / -28.5 | 100.9 / 224.4 |
| cimeta_sync2_1, ss | 51.15 | 440.7 / 393.0 | 76.2 / 177.0 | -42.8 / -29.2 | 164.3 / 327.0 |
| cimeta_dff_1, tt | 25.57 | 288.9 / 252.7 | 43.9 / 125.9 | -25.1 / -28.5 | 100.1 / 221.0 |
| sky130_fd_sc_hd__dfxtp_1, tt | 20.02 | 316.2 / 302.4 | 54.4 / 111.6 | -31.7 / -54.5 | 222.9 / 259.3 |
| sky130_fd_sc_hs__dfxtp_1, tt | 27.17 | 191.7 / 207.2 | 76.9 / 113.1 | 8.9 / -66.2 | 145.6 / 145.6 |

These figures were read on 2026-12-20 from the Liberty files committed at 259cfc1 and the kit's by a scratch script that is not committed. The settled-start characterisation moved our tables within the bounds and for the reasons given in `doc/characterization.md`, and these figures were not read again, except our pulse widths. Those were interpolated linearly on 2026-12-21 between the 0.01 and 0.25 ns points of the Liberty files committed with the repair of the pulse shape. The resolution time constant of mid, which sets the synchroniser's MTBF, is not measured yet.
