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
- Internal energy is the energy drawn from VPWR and VPB over the transient, less the mean leakage of the states before and after the edge, and less the load's C VDD^2 only where the supplies charge the load (an output rising from a supply). Where the data input charges the load through a transmission gate nothing is subtracted.

## Tables

Every delay, slew and energy table is 7 by 7. The input transition index is the same for every cell, and the load index scales with the cell's drive (the number at the end of its name).

| index | values |
|---|---|
| input transition (ns) | 0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0 |
| load for drive 1 (pF) | 0.00025, 0.001, 0.0025, 0.0055, 0.0115, 0.0235, 0.0475 |

The largest load is the output's max_capacitance and the largest transition every input's max_transition.

## Sessions

One ngspice session covers one arc. It loops over all 49 table points in its control block, and each transient stops once the output is within 1% of its final rail and the input has reached its rail. A transient that reaches 20 ns has missed its crossing and stops the run with an error. Every session runs single-threaded in its own folder under `build/char/CORNER/CELL/`, and a pool with one worker a core runs them.

## Verilog

`verilog/cimeta.v` is generated from the typical Liberty. Each specify delay is the cell_rise or cell_fall entry at the table point nearest to 0.06 ns and 5 fF, so every delay lies inside its table's range.

## Cells with no logic

The tap and fill cells have no logic, so signoff's logic and arcs checks are replaced by the bench `nologic` (`benches/nologic.sp`). It reads the DC current that each of them draws from VPWR at both corners, and the rows `tap_supply_current` and `fill_N_supply_current` hold it at 1 pA or less.
