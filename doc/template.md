# Row template

Every Cimeta cell sits on one 3.33 um row. The numbers below are fixed in `cimeta/template.py`, which every generator, the finishing step and the LEF writer import. They change only together with a redraw of every cell.

## Row and tracks

| item | value |
|---|---|
| row height | 3.33 um, nine met1 tracks |
| site | `cimeta_site`, 0.48 um by 3.33 um, SYMMETRY Y, CLASS CORE |
| met1 tracks | pitch 0.37 um, offset 0.185 um, in x and in y |
| li1 tracks | x pitch 0.48 um offset 0.24 um, y pitch 0.37 um offset 0.185 um |
| cell width | a whole number of sites |

The tracks are those of ORFS's sky130hs platform, so its technology LEF serves the routed block at run time and we add only our own SITE.

## Rails and pins

| item | value |
|---|---|
| VGND | met1, 0.48 um wide, centred on the bottom edge |
| VPWR | met1, 0.48 um wide, centred on the top edge |
| rail li1 | 0.34 um wide under each met1 rail, joined by one mcon a site at x = 0.24 um + k 0.48 um |
| signal pins | li1 (67/20), labelled on 67/5 and drawn on 67/16, over an li1 track |
| supply pins | met1 (68/20), labelled on 68/5 and drawn on 68/16 |
| body pins | VPB labelled on the N-well (64/5), VNB on the substrate (64/59), with no LEF shape |

## Wells and implants

Each band runs the full cell width. The N-well also overhangs the left and right edges by 0.19 um, so that a lone one-site cell meets nwell.1 (0.84 um), and overhangs the top edge by 0.19 um, so that rows flipped about VPWR merge their wells.

| layer | bottom | top | rule that sets it |
|---|---|---|---|
| nwell (64/20) | 1.70 | 3.52 | nwell.1; difftap.8 and difftap.9 set the device limits below |
| nsdm (93/44) | -0.19 | 1.70 | nsdm.2 across a shared rail |
| psdm (94/20) | 1.70 | 3.52 | psdm.2 across a shared rail |
| lvtn (125/44) | 0.19 | 1.70 | lvtn.1a and lvtn.2 against a tap's gap in a flipped row |

The lvtn band starts 0.19 um above the bottom edge. Tap cells carry no lvtn, and a band that reached the edge would meet a flipped row's band at the corner of a tap.

Every NMOS is `sky130_fd_pr__nfet_01v8_lvt` and every PMOS `sky130_fd_pr__pfet_01v8`, with L = 0.15 um. The lvt model has no bin under W = 0.42 um, which sets the smallest NMOS.

## Device area and edges

| item | value | rule |
|---|---|---|
| NMOS diffusion | 0.37 um up to 1.36 um | lvtn.4b (0.18 um of lvtn below a gate, whose band starts at 0.19 um); difftap.9 (0.34 um to the N-well) |
| PMOS diffusion | 1.88 um up to 3.04 um | difftap.8 (0.18 um N-well enclosure) |
| diffusion and tap to a side | 0.135 um or more | difftap.3 |
| poly to a side | 0.105 um or more | poly.2 |
| li1 and licon to a side | 0.085 um or more | li.3, licon.2 |
| npc to a side | 0.135 um or more | npc.2 |

An inner wire never touches a side, because a mirrored neighbour would short to it.

## Taps

No logic cell holds a tap. `cimeta_tap_1` ties the N-well to VPWR and the substrate to VGND, and the placer sets taps along each row (signoff's tap distance is 15 um). Every cell meets the bottom edge with nsdm and the top edge with psdm, so the tap keeps its psdm (0.19 um to 1.32 um) and its nsdm (2.08 um to 3.14 um) inside strips of the other implant along its rails. Each keeps 0.38 um from the neighbours' bands.

## How each cell is drawn

Every layout comes from a committed source, and `cimeta/layout/finish.py` (klayout.db) then adds the wells, implants, lvtn, npc, rails, rail labels and pin shapes from this template. It refuses a layout whose npc would come within 0.135 um of a side, so every poly licon keeps 0.235 um from the sides (npc.2 with licon.15). It also refuses diffusion (65/20) that leaves the device area: below the N-well edge it must lie from 0.37 um to 1.36 um, above it from 1.88 um to 3.04 um.

| cell | route | source |
|---|---|---|
| cimeta_inv_2 | lclayout | cells/cimeta_inv_2/placement.json |
| cimeta_inv_4 | lclayout | cells/cimeta_inv_4/placement.json |
| cimeta_tap_1 | gdstk | cells/cimeta_tap_1/layout.py |
| cimeta_fill_1, _2, _4 | gdstk | cells/cimeta_fill_N/layout.py |
| cimeta_mux2_1 | gdstk, because lclayout could not route it | cells/cimeta_mux2_1/layout.py, drawn by cimeta/layout/mux.py |
| cimeta_latch_1 | gdstk, because lclayout could not route it | cells/cimeta_latch_1/layout.py, drawn by cimeta/layout/chain.py |
| cimeta_dff_1 | gdstk, without a try of lclayout, because its placer needs about 21 minutes to score the 24-device orderings (section "Layout" of "Cimeta architecture") and could not route the smaller latch | cells/cimeta_dff_1/layout.py, drawn by cimeta/layout/chain.py |
| cimeta_sync2_1 | klayout.db, from two instances of the flop's layout and two met1 wires | cells/cimeta_sync2_1/layout.py, composed by cimeta/layout/compose.py |

The tap and fill cells hold no transistors and are always drawn with gdstk. The mux and the latch are drawn with gdstk after lclayout failed on them, as the lclayout notes below record. The flop is drawn with gdstk by the latch's generator. The synchroniser is composed in klayout.db from the flop's raw layout, and `python -m cimeta.build` prints its route as klayout.

### cimeta_mux2_1

The mux fills five sites (2.40 um by 3.33 um, 7.99 um2). Its generator `cimeta/layout/mux.py` takes its dimensions from the kit rules named in `cimeta/layout/rules.py` and its nets and widths from the schematic, so the drawing follows a schematic in which A0 and A1 change places. It refuses a schematic that is not one inverter and two transmission gates with a shared output, or whose gates would not share the poly columns described here.

The NMOS row holds the inverter, then A0, the SN gate, X, the S gate and A1. The PMOS row holds the inverter, then A1, the SN gate, X, the S gate and A0. Each pass gate column is therefore one poly line from the NMOS to the PMOS, and S and SN never cross between the two transmission gates. The other crossings are drawn as follows:

- S reaches its pass gate column by a poly band under the NMOS row, from 0.105 um to 0.255 um. The band passes 0.21 um under the end of the SN gate, which sets the NMOS bottom at 0.595 um.
- SN reaches its column by an li1 branch from the inverter's drains to a poly licon at y 1.55 um.
- A0 crosses in li1 along the met1 track at y 1.295 um.
- A1 and X cross in met1. A1 runs above the VGND rail from its NMOS stub and up to its PMOS stub on x 1.25 um, and X joins its two stubs on the li1 track x 1.68 um. Both met1 wires are labelled, so `finish.py` draws them on the pin purpose and the LEF puts them under their pins.

The NMOS stubs of X and A1 hold one licon each, because the li1 of a second would meet A0's crossing.

### cimeta_latch_1

The latch fills 13 sites (6.24 um by 3.33 um, 20.78 um2), against 15.01 um2 for sky130_fd_sc_hd__dlxtp_1 and 25.57 um2 for sky130_fd_sc_hs__dlxtp_1. Its 16 devices sit in four diffusion strips on the one row:

| strip | NMOS row | PMOS row |
|---|---|---|
| clock inverters | gn, GATE, VGND, gn, gp | gn, GATE, VPWR, gn, gp |
| T1 and T2 | dn, gp, n, gn, k | k, gp, n, gn, dn |
| input and output inverters | dn, D, VGND, k, Q | dn, D, VPWR, k, Q |
| loop inverters | k, x1_m, VGND, n, x1_m | k, x1_m, VPWR, n, x1_m |

Each entry is a contact column or a gate, left to right. T1 and T2 share n as the two transmission gates of a mux, so each of their gate columns is one poly line (gp, then gn), and dn and k change places between the rows. The crossings are drawn as follows:

- gn reaches the gn column of T1 and T2 from the second clock inverter's gate by a poly band under the NMOS row, from 0.105 um to 0.255 um, which sets the NMOS bottom at 0.595 um as in the mux.
- gp reaches its column by an li1 branch on the met1 track at y 1.665 um to a poly licon on the gate.
- dn crosses in li1 on the track at y 1.295 um, from T1's NMOS to its PMOS and on to the input inverter.
- k runs in met1 just above the VGND rail, from the loop's second inverter to T2's NMOS, up to T2's PMOS at x 1.76 um, and up to the output inverter's licon.
- n joins its NMOS and PMOS in met1 at x 2.215 um and runs in met1 on the track at y 2.775 um to the loop's first gate.

The PMOS of T2 is 0.42 um wide and that of T1 0.64 um, so the PMOS row steps at their shared n contact. The gates there are 0.48 um apart, so that the wider diffusion keeps poly.4 from the end of T2's gate and still reaches poly.7 past T1's. Where two inverters share a rail contact and both take their poly licons beside their gates over it, the gates are 0.55 um apart, so that each poly pad keeps poly.2 from the other gate. Those two licons sit on the tracks at y 1.295 um and 2.035 um, because pads on neighbouring tracks would meet.

The generator `cimeta/layout/chain.py` draws any row of inverters and transmission gates from a description: the strips as pairs of schematic devices, the poly licons on met1 tracks, the poly band, the li1 and met1 wires through points named after contacts, gates and licons, the mcons, the pins and the probes. The latch's description is `cells/cimeta_latch_1/layout.py`. Nets and widths come from the schematic, so the generator refuses a schematic in which neighbouring devices of a strip do not share one net, a gate column carries different nets on its NMOS and PMOS, or a device is missing or placed twice. It also refuses a poly licon that would break licon.14, licon.9 or poly.2, and a pin that is not on an li1 track and a met1 track. The flop's description `cells/cimeta_dff_1/layout.py` uses the same generator, with the additions described under cimeta_dff_1 below.

The storage node n and T1's far side dn carry li1 labels (67/5) with those net names, on n's NMOS contact and on dn's crossing. A label whose net is no port of the schematic is a probe. `finish.py` draws no pin shape for it, and the LEF writer puts its shape under OBS.

Every schematic is read by `cimeta/schematic.py`, which the layout, the LEF writer and the characteriser share. It flattens subcircuit instances and names their inner nets as signoff does, so net n of instance x1 becomes x1_n, and net n of x1 inside x2 becomes x2_x1_n. It stops with the file and line for an instance of a subcircuit that is neither in the file nor a kit device, for a device without a readable w or l, and for an instance whose net count differs from its subcircuit's ports. A pin's ANTENNAGATEAREA is the gate area on its net, and a pin that reaches no gate has none.

A signal pin's access point is a place on an li1 track in x and a met1 track in y where the 0.17 um square li1 pad of the sky130hs via L1M1_PR lies wholly inside the pin's li1. The LEF writer counts them for every signal pin and refuses a cell with a signal pin that has none, and `python -m cimeta.build` prints the counts.

| cell | pin | li1 (um) | access points |
|---|---|---|---|
| cimeta_inv_2 | A | x 1.035 to 1.205, y 1.130 to 1.460, with x to 1.285 from y 1.210 to 1.380 | 1, at (1.200, 1.295) |
| cimeta_inv_2 | Y | x 0.615 to 0.785, y 0.700 to 2.270, with x to 0.805 from y 1.210 to 1.380 | 1, at (0.720, 1.295) |
| cimeta_inv_4 | A | x 1.095 to 1.265, y 1.130 to 1.460, with x to 1.285 from y 1.210 to 1.380 | 1, at (1.200, 1.295) |
| cimeta_inv_4 | Y | two columns x 0.615 to 0.785 and 1.575 to 1.745, y 0.700 to 2.270, joined from y 2.020 to 2.190, with x to 1.765 from y 1.210 to 1.380 | 1, at (1.680, 1.295) |
| cimeta_mux2_1 | A0 | x 1.165 to 1.335 from y 0.575 to 1.380, along y 1.210 to 1.380 to x 2.025 to 2.245, which runs up to y 2.945 | 6, at (1.680, 1.295) under X's met1 and at x 2.160 on y 1.295, 1.665, 2.035, 2.405 and 2.775 |
| cimeta_mux2_1 | A1 | x 2.025 to 2.245, y 0.410 to 1.010, and x 1.115 to 1.335, y 1.935 to 2.945, joined in met1 | 5, at (2.160, 0.555), (2.160, 0.925) and at x 1.200 on y 2.035, 2.405 and 2.775 |
| cimeta_mux2_1 | S | x 0.155 to 0.405, y 1.130 to 2.125 | 3, at x 0.240 on y 1.295, 1.665 and 2.035 |
| cimeta_mux2_1 | X | x 1.595 to 1.765, y 0.575 to 1.010 and y 1.935 to 2.945, joined in met1 | 4, at x 1.680 on y 0.925, 2.035, 2.405 and 2.775 |
| cimeta_latch_1 | D | x 3.445 to 3.615, y 1.870 to 2.200, with x to 3.685 from y 1.950 to 2.120 | 1, at (3.600, 2.035) |
| cimeta_latch_1 | GATE | x 0.515 to 0.685, y 1.130 to 1.460, with x to 0.805 from y 1.210 to 1.380 | 1, at (0.720, 1.295) |
| cimeta_latch_1 | Q | x 4.085 to 4.255, y 0.575 to 2.990, with x from 3.995 from y 1.950 to 2.490 | 2, at x 4.080 on y 2.035 and 2.405 |
| cimeta_dff_1 | CLK | x 0.515 to 0.685, y 1.130 to 1.460, with x to 0.805 from y 1.210 to 1.380 | 1, at (0.720, 1.295) |
| cimeta_dff_1 | D | x 2.315 to 2.485, y 1.870 to 2.200, with x from 2.075 from y 1.950 to 2.120 | 1, at (2.160, 2.035) |
| cimeta_dff_1 | Q | x 1.675 to 1.845, y 0.575 to 2.990, with x from 1.595 from y 1.210 to 2.120 | 3, at x 1.680 on y 1.295, 1.665 and 2.035 |
| cimeta_sync2_1 | CLK | x 6.995 to 7.165, y 1.130 to 1.460, with x from 6.875 from y 1.210 to 1.380, and x 8.195 to 8.365 on the same y, with x to 8.485, joined in met1 from x 6.815 to 8.545, y 1.180 to 1.410 | 2, at (6.960, 1.295) and (8.400, 1.295) |
| cimeta_sync2_1 | D | x 5.195 to 5.365, y 1.870 to 2.200, with x to 5.605 from y 1.950 to 2.120 | 1, at (5.520, 2.035) |
| cimeta_sync2_1 | Q | x 9.355 to 9.525, y 0.575 to 2.990, with x from 9.275 from y 1.210 to 2.120 | 3, at x 9.360 on y 1.295, 1.665 and 2.035 |

The LEF writer counts A0's point at (1.680, 1.295), but a router's via there would meet X's met1. Every pin of the mux has other points that keep met1.2 from the met1 of other nets, and `tests/test_mux_layout.py` checks that. Every pin of the latch has such a point too, which `tests/test_latch_layout.py` checks. Q's point at (4.080, 2.405) keeps met1.2 from n's met1 only with the via's met1 turned lengthwise along x. Every pin of the flop has such a point, which `tests/test_dff_layout.py` checks. Its Q point at (1.680, 1.295) keeps met1.2 from slave_k's met1 only with the via's met1 turned lengthwise along y.

### cimeta_dff_1

The flop fills 16 sites (7.68 um by 3.33 um, 25.57 um2) on the single row, against 27.17 um2 for sky130_fd_sc_hs__dfxtp_1 and 20.02 um2 for sky130_fd_sc_hd__dfxtp_1. Its 24 devices sit in three diffusion strips:

| strip | NMOS row | PMOS row |
|---|---|---|
| clock inverters | ckn, CLK, VGND, ckn, ckp | ckn, CLK, VPWR, ckn, ckp |
| inverters and transmission gates | Q, slave_k, VGND, D, dn, ckn, master_n, ckp, master_k, ckp, slave_n, ckn, slave_k, x2_m, VGND, slave_n, x2_m | Q, slave_k, VPWR, D, dn, ckp, master_n, ckn, master_k, ckn, slave_n, ckp, slave_k, x2_m, VPWR, slave_n, x2_m |
| master loop | master_k, x1_m, VGND, master_n, x1_m | master_k, x1_m, VPWR, master_n, x1_m |

Each entry is a contact column or a gate, left to right. The middle strip holds the output inverter, the input inverter, the two transmission gates and the slave loop's inverters in eight gate columns. The four NMOS of the master's and slave's transmission gates form one chain from dn through master_n, master_k and slave_n to slave_k, and so do the four PMOS, so every contact of the chain carries one net on both rows. The input inverter and the slave loop's second inverter end on dn and slave_k and join the chain's ends. The chain's gates are ckn, ckp, ckp, ckn on the NMOS and ckp, ckn, ckn, ckp on the PMOS, so its four gate columns are cut between the rows. The crossings are drawn as follows:

- ckn reaches the two outer NMOS gates of the chain by the poly band under the NMOS row from the second clock inverter's gate, as in the latch.
- ckp joins the two inner NMOS gates by a poly block from y 1.130 um to 1.460 um around a poly licon over master_k's contact (x 3.675 um), and runs in poly from y 1.355 um to 1.505 um, 0.21 um above the ends of the outer NMOS gates, to the two outer PMOS gates.
- ckn joins the two inner PMOS gates by a poly block from y 1.870 um to 2.200 um around a second poly licon over master_k's contact.
- ckp and ckn leave those licons in met1 on the tracks at y 1.295 um and 2.035 um, and step over dn's contact to the tracks at 0.925 um and 2.405 um, which take them over the input and output inverters to the clock inverters.
- master_k's contact holds the two licons in its middle, so its NMOS and PMOS reach the master loop's output in met1, just above the VGND rail and on the track at y 2.775 um. The other contacts of the chain join their NMOS and PMOS in li1.
- master_n runs in met1 on the track at y 2.405 um to the master loop, slave_n on 2.035 um to the slave loop's first gate, and slave_k on 1.665 um back over the chain to the output inverter, stepping down to 1.295 um over that inverter's rail contact.

The PMOS of each T2 is 0.42 um wide and that of each T1 0.64 um, so the PMOS row steps at master_n, master_k, slave_n and slave_k, and the gates there are 0.48 um apart.

For the flop the generator gained gate columns cut between the rows (`split`), poly wires of a given width through points (`Poly`), with the heights "gate" and "over_n", and poly licons placed at an x anchor away from their gate (`Licon.at`). It joins every poly piece that touches another and refuses a piece that joins two gate nets or reaches no gate, a poly licon that no poly joins to its gate, and two pieces that are not joined and lie closer than poly.2 (0.21 um). The other cells are drawn exactly as before, which `tests/test_dff_layout.py` checks against their shapes as built before the flop.

The flop's schematic repeats the latch's subcircuit cimeta_loop word for word. signoff takes a placed subcircuit only from the cell's own files or from the schematic of the cell of that name, and cimeta_loop is no cell. A test compares the two definitions.

The storage nodes and the far sides of the two T1s carry li1 labels (67/5) for the level bench, as probes without pin shapes:

| probe | place |
|---|---|
| master_n | NMOS contact between the master's T1 and T2, x 3.195 um |
| slave_n | NMOS contact between the slave's T1 and T2, x 4.155 um |
| dn | NMOS contact between the input inverter and the master's T1, x 2.740 um |
| master_k | NMOS contact between the master's T2 and the slave's T1, x 3.675 um |

CLK, Q and D all lie within 2.2 um of the left side. The synchroniser can place its first flop mirrored about the y axis against an unmirrored second flop, a junction that signoff's abutment check covers with every other flip. A met1 wire on the track at y 2.035 um then runs from the first flop's Q point at x 1.680 um across the shared side to the second flop's D point at x 2.160 um as net mid, and a wire on the track at 1.295 um joins the two CLK points at x 0.720 um. Both tracks are free of the flop's own met1 from its left side to those points, which `tests/test_dff_layout.py` checks.

signoff's pex check gives the flop 13.88 fF of wiring capacitance, against 9.80 fF for the latch.

### cimeta_sync2_1

The synchroniser fills 32 sites (15.36 um by 3.33 um, 51.15 um2), against 54.34 um2 for two sky130_fd_sc_hs__dfxtp_1 and 40.04 um2 for two sky130_fd_sc_hd__dfxtp_1. It holds the flop's layout twice, x1 mirrored about the y axis from x 0 to 7.68 um and x2 unmirrored from 7.68 um to 15.36 um, as its schematic places x1 (D, CLK, mid) and x2 (mid, CLK, Q).

| net | met1 wire | from | to |
|---|---|---|---|
| mid | track at y 2.035 um, x 5.855 to 9.985 um | x1's Q at x 6.000 um | x2's D at x 9.840 um |
| CLK | track at y 1.295 um, x 6.815 to 8.545 um | x1's CLK at x 6.960 um | x2's CLK at x 8.400 um |

Each wire ends on an mcon at each pin's access point. Both keep 0.14 um (met1.2) from the flops' own met1, mid from slave_k below it and ckn above it, and both stay inside the cell.

The composer `cimeta/layout/compose.py` reads the instances and their nets from the schematic and the flop's raw layout from its own source, places the instances side by side and draws the wires. It renames every label of an instance to its net in the synchroniser as signoff flattens it. A pin of an instance takes the net it is joined to, so x1's D becomes the pin D, both flops' CLK become the pin CLK, x2's Q becomes the pin Q, and x1's Q and x2's D become li1 labels mid. A probe of the flop takes the instance as a prefix, as x1_master_n. Each wire carries a met1 label of its net, so `finish.py` draws CLK's wire on the pin purpose and the LEF puts it under CLK, while mid, a probe, gets no pin shape and lies under OBS. The composer refuses a placement that differs from the schematic's instances, a wire that ends on a pin of another net, a wire whose via pad at a pin leaves that pin's li1, a wire within met1.2 of the instances' met1 or within 0.07 um of a side, and a port that no label reaches.

Q's access point at (9.360, 2.035) lies under mid's met1, so a router's via there would short Q to mid. The LEF writer counts it, and the wire under OBS keeps a router off it. Its points at y 1.295 um and 1.665 um keep met1.2 from the met1 of other nets, which `tests/test_sync_layout.py` checks for every pin.

signoff's pex check gives the synchroniser 28.24 fF of wiring capacitance, against 2 x 13.88 fF for two flops.

## lclayout

LibreCell's lclayout 0.0.18 places and routes the inverters with our technology file `cimeta/tech/sky130.py`, whose first routing layer is li1 (contacts licon) and second met1 (via mcon). Because lclayout keeps one transistor offset from both rails, the technology file takes the larger of NDIFF_BOTTOM (0.37 um) and the distance of PDIFF_TOP below the row top (0.29 um), so the inverters' PMOS end at 2.96 um, and it stops when PDIFF_TOP is not inside the row. A build never places a netlist afresh. It loads the committed `placement.json` and stops with an error naming the placement and the schematic when they do not fit. The placement names a device by its element name without the leading letter, after the instance prefixes (N0, x1_N0). `cimeta/layout/lcl.py` runs lclayout through its own classes with these changes:

- The well-tap steps are skipped, because the template keeps taps in `cimeta_tap_1`.
- The channel type is taken from the model name. lclayout takes every model whose name does not start with "n" for a PMOS.
- Our own transistor outline keeps the diffusion 0.135 um from the sides (difftap.3). lclayout's own outline is 0.73 um wide and would leave 0.115 um.
- li1 over each diffusion contact is extended by 0.08 um above and below (li.5), and notches are filled one polygon at a time, because lclayout's notch filler fails on KLayout 0.30.
- Poly contacts keep 0.235 um from the sides. The routing graph's poly contacts nearer than that are removed, a grid column is added at that distance, and the router is told that each poly licon's li1 pad reaches 0.08 um beyond it above and below.
- Pins sit on the tracks. The routing graph gets li1 alone on every li1 track (x = 0.24 um + k 0.48 um), 0.02 um from the contact columns at gate +- 0.22 um, and each pin is offered only at li1 nodes on an li1 track and a met1 track. lclayout would otherwise label any li1 node, which left the pins on the contact or poly licon columns with a via pad up to 0.08 um outside them.
- The placement file is read from a copy, because lclayout writes it back after loading it.
- lclayout draws one transistor for each element, so a device with m or mult above 1 is refused.
- Routing is made reproducible. lclayout's router splits its graph through a set that holds `None`, whose hash is a memory address in Python 3.11, and takes terminals in KLayout's shape order, so two runs could route differently. Our wrapper renumbers the split graph in sorted order and sorts terminals, transistors and pins, so every rebuild gives the same shapes.

lclayout could not route cimeta_mux2_1. Its hierarchical placer offered two placements and its meta placer one, each of five gate columns (six sites, one more than the mux's goal), with the inverter beside the two transmission gates that share X. In the hierarchical placements one pass gate column holds S over SN and the other SN over S, so S and SN cross between them. In the meta placement each column holds one gate net, and A0 and A1 cross instead. On every placement the router stopped with `Failed to route: reached maximum iterations (1000)`, and the runs ended with `Out of placement candidates.` The Steiner signal router failed the same way on the hierarchical placements. With met1 added to the routing layers in a copy of the technology file, the Dijkstra router failed on both hierarchical placements, and the Steiner router failed on the first and was stopped after 15 minutes on the second. The mux is therefore drawn with gdstk.

lclayout could not route cimeta_latch_1 either. We ran `python -m cimeta.layout.lcl cimeta_latch_1 --out build/try/latch.gds --new-placement hierarchical` under `timeout 900`. The first run stopped at once with `KeyError: 'X1_N0'`, because KLayout's SPICE reader names the flattened element Mx1_N0 as X1_N0 and the wrapper looked the model up under the schematic's name. The wrapper now looks models up in any case. On the second run the hierarchical placer offered one placement, the router stopped with `Failed to route: reached maximum iterations (1000)`, and the run ended with `Out of placement candidates.` after 5 min 31 s. The latch is therefore drawn with gdstk.

lclayout was not tried on cimeta_dff_1. Its hierarchical placer would score the 24-device orderings for about 21 minutes before a first candidate, and it could not route the smaller latch.
