# Pass levels

The bench `benches/pass_levels.sp` repeats the pass-level experiment of the reference lesson "Transmission Gates and Tri-State" (sections "Each Transistor Passes One Level Well" and "Try It"). It places three switches of kit devices side by side, each always on and each loaded with 10 fF:

- a 1 um by 0.15 um sky130_fd_pr__nfet_01v8 with its gate at VDD and its body at 0,
- a 1 um by 0.15 um sky130_fd_pr__pfet_01v8 with its gate at 0 and its body at VDD,
- a transmission gate of both.

A fourth switch is the same NMOS drawn as sky130_fd_pr__nfet_01v8_lvt, the pull-down device of our cells. The input rises at 1 ns and falls at 21 ns. The lesson gives no edge time, so both edges take 100 ps. Each output is read 18 ns after each edge, at 19 ns and 39 ns. The switches have no drain or source areas, so the load is the 10 fF and the devices' own capacitance.

The PMOS gates take their 0 from one cimeta_inv_2 whose input is at VDD. The lesson's transmission gate gets its second control from one inverter in the same way, and signoff runs a deck only when it holds a library cell. In a direct ngspice run of the deck at tt with v(gate_low) measured too (2026-12-24), the inverter's output moved by at most 19 mV at the edges and was within 1 uV of 0 V at 19 ns and 39 ns, so the levels read there are those of a gate tied to 0.

## Results

| figure | switch and level | reference (tt) | ours, tt_025C_1v80 | ours, ss_100C_1v60 |
|---|---|---|---|---|
| n_high_v | NMOS passing 1 | 1.163 V | 1.1613 V | 0.99232 V |
| p_high_v | PMOS passing 1 | 1.8 V | 1.8 V | 1.6 V |
| p_low_v | PMOS passing 0 | 0.636 V | 0.63998 V | 0.53767 V |
| t_high_v | transmission gate passing 1 | 1.8 V | 1.8 V | 1.6 V |
| t_low_v | transmission gate passing 0 | 0 V | 5.29 nV | 16.0 nV |
| n_high_lvt_v | lvt NMOS passing 1 | none | 1.2713 V | 1.0865 V |

The reference measured 1 um devices, 10 fF and 18 ns after the edge, at the typical corner and 1.8 V. Our typical NMOS level is 1.7 mV below the reference's 1.162951 V in its Try It section, the PMOS level 4.1 mV above its 0.6358927 V, and the transmission gate passes both rails.

The typical column was printed by `signoff sim signoff/cimeta.toml pass_levels --corner tt_025C_1v80` on 2026-12-24, on the extracted cimeta_inv_2. `signoff run signoff/cimeta.toml` on the same day gave the same four values for the rows. The ss column, for information, was printed by `signoff sim signoff/cimeta.toml pass_levels --corner ss_100C_1v60` on 2026-12-24.

The rows pass_nmos_high (1.105 V to 1.221 V), pass_pmos_low (0.604 V to 0.668 V), pass_tgate_high (at least 1.782 V) and pass_tgate_low (at most 0.018 V) are stretch rows at tt_025C_1v80 only, because the reference measured at the typical corner only. They gate nothing. All four are met at tt. At ss the supply is 1.6 V and the NMOS and PMOS levels fall with it, so `signoff sim` prints three of the rows as missed there (pass_nmos_high, pass_pmos_low, pass_tgate_high). `signoff run` judges the rows at tt only and does not run the bench at ss.

## The lvt NMOS

The lvt NMOS passes a 1 at 1.2713 V at tt, 110 mV above the nfet_01v8. It still loses 0.53 V of the 1.8 V, so its weak 1 is only slightly less weak. At ss it reaches 1.0865 V of 1.6 V. This is why the library's lvt NMOS devices only pull down or sit in transmission gates beside a PMOS, which carries the high level.

## Hand calculation

The static weak 1 behind the NMOS is the level at which the switch turns itself off, Vout = VDD - Vth(Vsb = Vout). `python -m cimeta.passlevels` reads the typical card of sky130_fd_pr__nfet_01v8 from the kit (`libs.tech/combined/continuous/models_fet.spice`), picks the bin that ngspice picks for 1 um by 0.15 um (nshort_model.32, L 0.15 um to 0.18 um, W 1 um to 3 um) and solves that equation by bisection.

The threshold is BSIM4's long-channel threshold with its lateral doping terms.

    Vth(Vsb) = vth0 + k1 (sqrt(1 + lpe0 / Leff) - 1) sqrt(phi)
             + k1 (sqrt(phi + Vsb) - sqrt(phi)) sqrt(1 + lpeb / Leff) + k2 Vsb

The second term is the lateral doping term, and the last two are the body effect. The card's short-channel (dvt0 is 0 in this bin), narrow-width (k3, dvt0w), DIBL (eta0) and temperature (kt1, from tnom = 30 C to 25 C) terms are left out. vth0, k1 and k2 are binned as P + PL / Leff + PW / Weff + PP / (Leff Weff) in meters (binunit = 2), with Leff = L - 2 lint and Weff = W - 2 wint. The offsets sw_polycd and sw_activecd in lint and wint, and the threshold shift sw_vth0 of the subcircuit, are 0 in the kit's tt parameters. phi is BSIM4's surface potential, vt(tnom) ln(ndep / ni(tnom)) + phin + 0.4.

| input | card | used |
|---|---|---|
| vth0, lvth0, wvth0, pvth0 | 0.759048887425729, -4.230100381211201e-8, -1.6256345045912e-7, 2.646483369508436e-14 | 0.4731 V |
| k1 | 0.90707349 | 0.9071 |
| k2, lk2, wk2, pk2 | -0.126764169876655, -5.102189814265024e-10, -1.92983060643618e-8, 2.718788920091567e-15 | -0.1284 |
| lint, wint | 1.1932e-8 m, 2.1859e-8 m | Leff 0.12614 um, Weff 0.95628 um |
| ndep, phin, tnom | 1.7e17 cm^-3, 0, 30 C | phi 0.8188 V |
| lpe0, lpeb | 1.0325e-7 m, -7.082e-8 m | lateral term 0.2861 V, body factor 0.6622 |
| toxe, toxm | 4.148e-9 m, 4.148e-9 m | k1ox = k1, k2ox = k2 |

This gives Vth = 0.7592 V at Vsb = 0 and a static weak 1 of 0.9113 V, where the body effect has raised Vth by 0.1295 V to 0.8887 V. The command was run on 2026-12-20. Note that lpeb takes a third off the k1 part of the body effect in this short device.

## Comparison

| level | value |
|---|---|
| hand calculation, static | 0.9113 V |
| our simulation, tt, 18 ns after the edge | 1.1613 V |
| reference, 18 ns after the edge | 1.163 V |

The simulated level lies 250 mV above the static one. That is expected, because at the static point the NMOS is at Vgs = Vth and still conducts in subthreshold, so the load keeps charging. Each e-fold of time raises the output by n vt / (1 + dVth/dVsb), because the gate drive falls with the output and the threshold rises with it. For this device n is 1.3 to 1.4 (from nfactor, cdscd, ndep and toxe) and the body slope at the static point is 0.10, which gives 70 mV to 75 mV a decade at 25 C. 18 ns are 2 to 4 decades past a first e-fold of 180 ps to 1.8 ps, which is a current of 1.8 uA to 180 uA into 10 fF at Vgs = Vth. The simulated level must therefore lie 0.14 V to 0.30 V above the static one.

`tests/test_pass_levels.py` runs the bench deck in ngspice at tt (one thread, with the kit's models and the inverter's schematic) and checks that window. It also checks that the window catches a wrong body effect.

| body effect in the hand calculation | static level | simulated minus static |
|---|---|---|
| as in the card | 0.9113 V | 250 mV, inside |
| doubled | 0.8040 V | 357 mV, above the window |
| sign swapped | 1.1963 V | -35 mV, below the window |
| left out | 1.0408 V | 120 mV, below the window |

These figures are printed by `.venv/bin/python -m pytest -q -s tests/test_pass_levels.py`, run on 2026-12-20. The reference's 1.163 V also lies inside the window.
