# TIA sizing

## 1 Method

`wenrix size tia --spec specs/tia.toml` turns the specification into the sizes of tia_core and of its rail tia_rail and writes them, with the predicted figures of every corner, temperature and gain code, to views/tia/sizing.json. The spec names the limits file and the rows file that the sign-off reads, so the corners, bench conditions and limits are given once. It adds the margins of each binding row, the rows that the model cannot compute with the reason for each, the rail, the IREF law, the search grid, the fixed parts and a wiring allowance. A user with another photodiode writes another limits file and spec. A spec that is missing, garbled or partial, asks for another kit than its limits file or another rail mode than regulated, or holds a row that the model cannot compute without naming it in [unmodelled], is refused with a one-line error, and no file is written. [unmodelled] names loop_pm and loop_step, because the model holds no dynamics of the rail loop. The ngspice check of section 3 runs benches/loop.sp at every point of both rows and holds them to their limits, and the sign-off judges them again on the extracted block.

The model is evaluated at each corner and temperature that a row asks for (tt, ss and ff at −40, 27 and 125 °C), with IREF on the law and, for the rows idd_iref, bw_iref and thd_iref, at 0.9 and 1.1 times the law. The IREF law is 2 U_T ln 8 / R1, with R1 a res_xhigh_po of the length that gives 20 µA at tt 27 °C, so IREF follows the sheet resistance of each corner and the temperature (doc/bgr.md, section 3). At each point the rail model of section 5 gives VDDA and the rail's state. The inverter's dark trip point is solved from the tables at that VDDA, where I_n equals I_p with input and output tied. Its gm, gds, C_gg, C_gd, C_dg, C_dd and S_id at that bias enter a nodal model of each half, together with these parts:

- the photodiode network at IN, or the replica capacitor at INR
- each kit resistor segment, with its body capacitance split over its heads as the kit does
- the feedback MIM capacitors from the tables' own fit
- each switch at V_GS = VDD − V_trip and V_SB = V_trip, on as a channel conductance with its terminal capacitance, off as capacitance alone
- the 50 fF load and the wiring allowance of section 2

VDDA is an AC ground in the nodal model. The switch's conductance and capacitance at V_DS = 0 are taken along the line through the tables' first two V_DS values. Where its source sits above the tables' top V_SB of 0.8 V, the last V_SB step is extended by up to 0.25 V. The chosen core's trip points lie between 0.700 and 0.774 V with IREF on the law (trip_v in sizing.json), inside the tables.

The figures are computed as the benches measure them. Z_T, bandwidth and peaking come from the ac sweep of benches/ac.sp, 100 points a decade from f_mid / 10 to 100 GHz. The input-referred noise is the output noise of both halves over |Z_T|², integrated from f_noise0 to f_noise, with the channel noise of both inverters, the thermal noise of every resistor segment, the photodiode's series resistance and each on switch. The Personick estimate of Valenzuela 2022, eq. 2.13b, is printed beside it with the design's own b2 and b3. The response flattens above a few tens of GHz, where the feedback capacitance passes the input straight to the output, so b3 diverges and both coefficients are taken up to f_noise. THD at code 0 comes from a large-signal solve of the static transfer from the tables, with the switches and legs in place, at 32 points of one period of the unipolar ipp_thd sine, then an FFT over harmonics 2 to 10. The supply current is the current from VDD of both core inverters at VDDA, the bias inverter, the PMOS reference branch and the error amplifier's tail and sink, plus the bandgap's 0.1 mA budget, which the benches load onto VDD as a fixed source.

## 2 Wiring allowance

The schematic lacks the wiring of the layout. The allowance in specs/tia.toml was read from the extracted tia_core netlists of two cores (8 + 16 and 8 + 8 fingers). It adds, in each half, capacitance at the input and output that grows with the core's fingers, a capacitance from each leg node to ground and to the output, a capacitance across the feedback, and a poly and trunk resistance of 1.2 kΩ a finger between the input and the inverter's gates. The gate resistance is what raises the extracted peaking above the schematic's. The allowance is added inside tia_core only, and tia_rail and the top cell carry none. It must be read again when the layout generator changes.

## 3 Search

The core grid holds L = 0.15 µm and 4 to 16 nfet fingers with 8 to 32 pfet fingers, each a multiple of 4, and the bias source takes 8, 12, 16, 20, 24, 28, 32, 40 or 48 fingers ([rail.source] output). For each core the bias inverter and the pass device are sized as section 5 describes. Every pair of a core and a bias source is solved at tt 27 °C with IREF on the law, and the pairs are tried in rising order of that supply current, the bandgap's 0.1 mA included. A pair whose rail has no solution at some corner is skipped. For each pair the feedback is built as follows:

1. R_F3 takes the least length on a 0.05 µm grid that holds zt_high with its 1.5 dB margin at its worst corner.
2. The three legs are solved at tt 27 °C for equal steps of 3 dB (then 3.25 dB), on a 0.01 µm grid, with segments of at most 12 µm. Each switch takes the fewest fingers whose on-resistance stays within 20 % of its leg at every corner with IREF on the law.
3. Each feedback capacitor, from code 3 down, takes the smallest side of the grid (none, 1.5 to 3.0 µm) that holds the peaking row with its 0.3 dB margin at that code.
4. Every binding row is judged at its worst corner, temperature, gain code and IREF scale with its margin: zt_high 1.5 dB, bw and bw_iref 10 %, peaking 0.3 dB, noise 20 %, thd and thd_iref 1 point, gain_step 0.5 dB, idd and idd_iref 0.

The first four candidates that meet every row are kept, at most one from each pair. They are simulated in ngspice in that order until one holds every row with its margin. Each row is run at its worst point on the three schematics rendered from the candidate's sizes (tia_core with the wiring allowance added as capacitors and a gate resistor, tia_rail and the top cell tia). The benches drive the block from VDD with IREF from the law's stand-in, and each run takes its gain code and IREF scale as the parameters gain and iref_k. Each run has one thread, and as many runs go at once as there are cores unless --jobs sets fewer. The check runs ac.sp, noise.sp, steps.sp, tran.sp and op.sp at each modelled row's worst point, and loop.sp at all 27 points of loop_pm and loop_step (nine corners and temperatures at IREF 0.9, 1 and 1.1 times the law), with no margin, since these rows have no model to move a margin from. Where no candidate meets every row, the command ends with a one-line error that names the row and the figure of the closest candidate, and writes nothing.

## 4 Chosen candidate

The run below is `wenrix size tia --jobs 3` on the tree of the commit that brought this sentence. It took 70 s on an 8-core machine, and the sizing.json that it wrote is equal, byte for byte, to views/tia/sizing.json. The runs of the same search on commit 4a7e90b, before op.sp and loop.sp joined the check, and on 99f06d3, before loop.sp joined, chose the same sizes.

In the regulating state the core current is set by IREF, the mirror and N, not by the core's size, so the pairs fall into groups by bias source, and the cores of one group differ by at most 4 µA in the log. With 8 source fingers (0.324 to 0.326 mA), 24 cores miss bw at ss −40 °C, code 3, where the model gives 0.739 to 1.041 GHz against the 1.1 GHz target. The other four (16 + 24, 12 + 32, 16 + 28 and 16 + 32 fingers) were skipped, because their bias inverter draws more than its source at V_Y = 1 V at ff 125 °C. With 12 source fingers (0.410 to 0.414 mA), 23 of the 28 cores miss bw or bw_iref at ss −40 °C, code 3 (0.843 to 1.093 GHz). The other pairs are listed below, in the order of the log.

| Core (n / p fingers) | Source fingers | Current at tt 27 °C (mA) | Outcome |
|---|---|---|---|
| 4 / 8 | 12 | 0.410 | thd 4.05 and 4.34 % at ss −40 °C, for 3 and 3.25 dB steps |
| 4 / 12 | 12 | 0.411 | thd_iref 4.16 % at ss −40 °C and IREF × 0.9 (3 dB steps), peaking 0.705 dB at ss 125 °C, code 3 (3.25 dB) |
| 8 / 8 | 12 | 0.411 | thd_iref 4.25 % (3 dB steps) and thd 4.06 % (3.25 dB), at ss −40 °C |
| 8 / 12 | 12 | 0.412 | meets every row in the model with 3 dB steps (candidate 0), misses thd_iref in ngspice (4.097 % at ss −40 °C) |
| 8 / 16 | 12 | 0.412 | bw_iref 1.098 GHz with 3 dB steps, meets every row in the model with 3.25 dB (candidate 1), misses thd_iref in ngspice (4.341 % at ss −40 °C) |
| 4 / 8 | 16 | 0.494 | meets every row in the model and in ngspice with 3 dB steps (candidate 2), chosen |
| 4 / 12 | 16 | 0.496 | peaking 0.702 and 0.706 dB at ss 125 °C, code 2 |
| 8 / 8 | 16 | 0.497 | meets every row in the model (candidate 3), not simulated |

The search stopped at the fourth candidate.

The chosen sizes are listed below. The gain steps are 3 dB. The rail's devices that the spec fixes are listed in doc/tia.md, section 3.

| Part | Size |
|---|---|
| inverter NMOS | 4 fingers of 5 µm, L = 0.15 µm |
| inverter PMOS | 8 fingers of 5 µm, L = 0.15 µm |
| R_F3 | one segment of 6.8 µm, 1.5 µm capacitor |
| leg 1 | two segments of 9.69 µm, a 2-finger switch, no capacitor |
| leg 2 | two segments of 7.36 µm, a 2-finger switch, 1.5 µm capacitor |
| leg 3 | two segments of 6.0 µm, a 2-finger switch, no capacitor |
| bias inverter | 1 NMOS and 2 PMOS fingers of 5 µm, L = 0.15 µm (N = 4) |
| bias source | 16 fingers of 5 µm, L = 1 µm, copying a reference of 8 |
| pass device | 8 fingers of 5 µm, L = 0.15 µm |
| zero resistor | two segments of 9.65 µm |

The table below sets the model beside ngspice on the schematics with the allowance (the sizing's own check), and beside the extracted figures of doc/tia.md, section 5, from `signoff run signoff/tia.toml` on the tree of commit dcd99f4, which holds the same sizes. Each row is read at the model's worst point, and the target is the limit moved inward by the margin.

| Row | Worst point | Target | Model | ngspice check | Extracted |
|---|---|---|---|---|---|
| zt_high (dBΩ) | ff −40 °C, code 3 | 61.5 | 61.54 | 61.54 | 61.60 |
| bw (GHz) | ss −40 °C, code 3 | 1.1 | 1.3363 | 1.3568 | 1.280 |
| peaking (dB) | ss 125 °C, code 2 | 0.7 | 0.651 | 0.660 | 0.758 |
| noise (µA rms) | ff 125 °C, code 3 | 0.8 | 0.231 | 0.249 | 0.255 |
| thd (%) | ss −40 °C, code 0 | 4.0 | 3.03 | 3.22 | 3.20 |
| gain_step (dB) | ss 125 °C | 2.5 | 2.734 | 2.735 | 2.70 |
| idd (mA) | ff 125 °C, code 0 | 6.0 | 0.7375 | 0.7381 | 0.705 |
| idd_iref (mA) | ff 125 °C, code 0, IREF × 1.1 | 6.0 | 0.7994 | 0.800 | 0.761 |
| bw_iref (GHz) | ss −40 °C, code 3, IREF × 0.9 | 1.1 | 1.2962 | 1.3295 | 1.257 |
| thd_iref (%) | ss −40 °C, code 0, IREF × 0.9 | 4.0 | 3.43 | 3.51 | 3.50 |

The extracted peaking at ss 125 °C, code 2, is 0.758 dB against the model's 0.651 dB. It meets the 1 dB limit but lies inside the 0.3 dB margin.

The predictions at tt 27 °C are given below.

| Code | Z_T (dBΩ) | BW (GHz) | Peaking (dB) | Noise (µA rms) |
|---|---|---|---|---|
| 0 | 54.444 | 2.5014 | 0.374 | 0.3545 |
| 1 | 57.379 | 2.2337 | 0.393 | 0.2837 |
| 2 | 60.380 | 2.0371 | 0.447 | 0.2306 |
| 3 | 63.380 | 1.7328 | 0.259 | 0.1930 |

Against the same extraction, the stretch rows bw_prediction and noise_prediction gave errors of 4.97 to 11.43 % for the bandwidth over the four codes and 10.82 % for the noise at code 3, against their 30 % limits. The extracted Z_T at code 3 is 63.43 dBΩ against 63.38 dBΩ predicted, THD at code 0 is 1.07 % against 1.12 % predicted, and the supply current is 0.475 mA against 0.494 mA predicted. The Personick estimate at tt 27 °C and code 3 is 0.151 µA rms (b2 0.597 and b3 0.201, both taken to f_noise).

The sizing also computes the two faults that the sign-off plants in its output, with the model at every corner and temperature, and writes them to sizing.json (faults) and to its report. rf_halved takes R_F3 at half its resistance, with the length solved with the heads included (halved_length: 2.8 µm for 6.8 µm, where half the length would leave about 0.55 of the resistance). input_width_halved takes the core at half its width, modelled as half the fingers of 5 µm with the rail kept as sized. Each entry holds the row that must catch the fault, its value at every point and whether the bare limit catches it. `wenrix size tia --jobs 3` on the tree of commit 68da89b gave the figures below.

| Fault | Row | Worst point | Model | Limit |
|---|---|---|---|---|
| rf_halved | zt_high (dBΩ) | ff −40 °C, code 3 | 54.00 | 60 |
| input_width_halved | bw (GHz) | ss −40 °C, code 3 | 0.9951 | 1.0 |

The halved width is caught in the model by 0.5 % only, so the fault's margin rests on the extraction. doc/tia.md, section 12, gives the extracted figures.

## 5 Rail model and states

wenrix/rail.py gives VDDA and the rail's state at each corner, temperature and IREF scale from the same tables as the core. IREF enters an NMOS diode, and its copy feeds the PMOS reference diode. The copy's drain sits at VDD − V_SG, so the two are solved together. The bias source takes the reference's V_SG, and V_Y is solved between 1 V and VDD where the source's current equals the dark current of the bias inverter, whose input is tied to its output and whose PMOS source sits at V_Y. Below the tables' first V_DS of 0.05 V the source's current follows a v + b v² through the first two grid values, as a triode channel does. A pair whose bias inverter draws more than its source at V_Y = 1 V has no solution.

The three states are listed below. A point counts as regulating only where the headroom VDD − V_Y holds with IREF at 1.1 times the law, so the states at 0.9 and 1 times the law are judged with the headroom at 1.1. In the regulating and triode states VDDA is taken equal to V_Y.

| State | Condition | VDDA | Core current |
|---|---|---|---|
| regulating | VDD − V_Y of at least 200 mV at IREF × 1.1 | V_Y | N times the bias inverter's, set by IREF |
| triode band | VDD − V_Y below 200 mV at IREF × 1.1 | V_Y | N times the bias inverter's, which the source's triode and VDD limit |
| saturated | the pass device with its gate at VSS and VDD − V_Y across it carries less than the core's dark load at V_Y | where the pass device with its gate at VSS carries the core's dark load, at most 0.5 V below VDD | the core's own draw at that VDDA |

The bias inverter is 1/N of the core inverter (N = 4), made of the core's own 5 µm fingers, so the tables read it as drawn and a core whose finger counts do not divide by N is passed over. The bias source's finger count is searched with the core (section 3). The pass device takes the fewest fingers, up to 64, whose drop with its gate at VSS stays within 20 mV at the dark load of ss −40 °C. The zero resistor in series with the Miller capacitor takes the fewest equal segments of res_high_po_1p41, each at most 12 µm long, that give 5 kΩ at tt 27 °C. The mirror, the reference filter, the error amplifier, the Miller capacitor, the keeper and the decoupling are taken from specs/tia.toml as given.

For the chosen design `python3 -m pytest -s tests/test_rail.py` on the tree of commit dda9a8a printed the figures below. At ff 125 °C, regulating, the bias source carries 62.10 µA for an IREF of 31.33 µA, close to the mirror's ratio of 2, and each core inverter draws 248.4 µA. At ss −40 °C, in the triode band, the source carries 18.18 µA for an IREF of 13.53 µA, where the ratio would give about 27 µA. With the gate at VSS, 8 pass fingers drop 18.85 mV at the ss −40 °C dark load and 7 fingers drop 21.14 mV (pass_drop_mv in sizing.json).

The rail of the chosen design at every corner and temperature, from the run of section 4 (rail_states in sizing.json), is listed below. IREF at each point is given in doc/bgr.md, section 3.

| Corner | °C | V_Y at IREF × 0.9 (V) | V_Y at IREF × 1 (V) | V_Y at IREF × 1.1 (V) | VDD − V_Y at IREF × 1.1 (mV) | State | idd at IREF × 0.9 / 1 / 1.1 (mA) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 1.6663 | 1.6738 | 1.6808 | 119.2 | triode | 0.355 / 0.375 / 0.394 |
| tt | 27 | 1.5508 | 1.5647 | 1.5774 | 222.6 | regulating | 0.457 / 0.494 / 0.530 |
| tt | 125 | 1.3818 | 1.4014 | 1.4196 | 380.4 | regulating | 0.587 / 0.639 / 0.692 |
| ss | −40 | 1.7336 | 1.7402 | 1.7460 | 54.0 | triode | 0.284 / 0.297 / 0.310 |
| ss | 27 | 1.6338 | 1.6471 | 1.6557 | 144.3 | triode | 0.403 / 0.434 / 0.456 |
| ss | 125 | 1.4641 | 1.4827 | 1.5000 | 300.0 | regulating | 0.521 / 0.566 / 0.610 |
| ff | −40 | 1.5514 | 1.5630 | 1.5736 | 226.4 | regulating | 0.422 / 0.457 / 0.491 |
| ff | 27 | 1.4379 | 1.4526 | 1.4668 | 333.2 | regulating | 0.524 / 0.570 / 0.615 |
| ff | 125 | 1.2872 | 1.3077 | 1.3270 | 473.0 | regulating | 0.675 / 0.738 / 0.799 |

No point is saturated, so VDDA equals V_Y at every point. The extracted headroom at IREF × 1.1 puts every point in the same state (doc/tia.md, section 4).

## 6 Cross-checks

tests/test_tia_model.py runs the committed sizes through the model with no allowance, at the rail's VDDA, and through ngspice on the bare schematics of the block driven from VDD, at tt 27 °C. The run of `python3 -m pytest -s tests/test_tia_model.py` on the tree of commit dda9a8a printed the figures below (model first).

| Code | Z_T (dBΩ) | BW (GHz) | Peaking (dB) |
|---|---|---|---|
| 0 | 54.444 / 54.451 | 2.8636 / 2.8580 | 0.111 / 0.120 |
| 1 | 57.379 / 57.384 | 2.6318 / 2.6300 | 0.184 / 0.192 |
| 2 | 60.380 / 60.385 | 2.5015 / 2.5025 | 0.339 / 0.345 |
| 3 | 63.380 / 63.384 | 2.2032 / 2.2071 | 0.306 / 0.305 |

The test holds Z_T and bandwidth within 5 %, and peaking within 5 % or 0.02 dB, whichever is larger, because a 5 % share of a peaking of a fraction of a dB is below the model's resolution. The noise integral at code 3 was 0.1862 µA against 0.1960 µA from .noise (limit 10 %), and THD at code 0 was 1.121 % against 1.341 % from tran.sp (limit 25 %).

The same test runs the schematic again with the wiring allowance of specs/tia.toml put in as the sizing's ngspice check puts it (`size.check_netlist`), so every allowance term is held against ngspice. The run on the tree of commit 2f86978 printed the figures below (model first). The limits are 0.05 dB on Z_T, 1 % on bandwidth and 0.03 dB on peaking.

| Code | Z_T (dBΩ) | BW (GHz) | Peaking (dB) |
|---|---|---|---|
| 0 | 54.444 / 54.451 | 2.5014 / 2.4973 | 0.374 / 0.384 |
| 1 | 57.379 / 57.384 | 2.2337 / 2.2329 | 0.393 / 0.401 |
| 2 | 60.380 / 60.385 | 2.0371 / 2.0385 | 0.447 / 0.452 |
| 3 | 63.380 / 63.384 | 1.7328 / 1.7358 | 0.259 / 0.259 |

With the allowance, THD at ss −40 °C, code 0, was 3.035 % against 3.218 % from tran.sp (limit 10 %). At the hot corners the model's THD reads low, by 29 % at ss 125 °C and 50 % at ff 125 °C, and no test holds those points. The binding THD row is worst at ss −40 °C, where the model is close.

tests/cases/size_tt27.toml is a small sizing case that runs the whole search, its ngspice check included, at tt 27 °C alone, on a grid of 4 or 8 nfet and 8 or 12 pfet fingers with 8 or 16 source fingers. It takes about 2 s. On the tree of commit 4608224 the four cores with 8 source fingers missed THD, and the search picked 4 + 8 fingers with 16 source fingers at 0.494 mA. tests/test_size.py holds that pick and its figures against a hand calculation and against the check's own ngspice runs, as listed below.

| Figure | Model | Check | Tolerance | By hand |
|---|---|---|---|---|
| Z_T at code 3 (dBΩ) | 61.568 | 61.574 | 0.05 dB | 61.5685 from the trip point's gm and gds and R_F3 of 5.5 µm; 5.45 µm gives 61.49, below the 61.5 target |
| BW (GHz) | 2.004 | 2.008 | 3 % | |
| Peaking (dB) | 0.5145 | 0.5212 | 0.03 dB | |
| Noise (µA rms) | 0.2143 | 0.2344 | 15 % | |
| THD (%) | 1.447 | 1.673 | 25 % | |
| idd (mA) | 0.4936 | 0.495 | 1 % | 0.4936, two inverters, the bias inverter, 5/2 of IREF in the mirrors and the 0.1 mA budget |
| Least gain step (dB) | 2.9992 | 2.9979 | 0.02 dB | |

tests/test_rail.py sets the rail model against benches/op.sp on the committed tia schematic at tt 27 °C and ss −40 °C. It holds V_Y and VDDA within 6 mV and the supply current within 5 %, and the state must be the one that op.sp's headroom at IREF × 1.1 gives. The run named in section 5 printed the figures below (model first).

| Point | V_Y (V) | VDDA (V) | idd (mA) | State |
|---|---|---|---|---|
| tt 27 °C | 1.5647 / 1.5648 | 1.5647 / 1.5646 | 0.4936 / 0.4947 | regulating / regulating |
| ss −40 °C | 1.7402 / 1.7438 | 1.7402 / 1.7431 | 0.2973 / 0.3025 | triode / triode |

The same run set a hand estimate of the rail loop's crossover beside benches/loop.sp on the schematic (limit 20 %), at 12.08 against 11.22 MHz at tt 27 °C and 16.51 against 15.02 MHz at ff 125 °C. The estimate is a test only and takes no part in the sizing.

## 7 Limits of the method

The rail loop has no model, so its margin and step are held only by the ngspice check and the sign-off, and the amplifier, the Miller capacitor and the decoupling are fixed values of specs/tia.toml that no rule sizes. VDDA is an AC ground in the nodal model, so the rail's noise and output impedance enter only the ngspice check and the sign-off. VDDA is taken equal to V_Y outside saturation, without the error amplifier's offset. The extracted VDDA sits 1.8 to 3.3 mV below V_Y, and the model's V_Y lies 6.7 to 23.7 mV below the extracted one (doc/tia.md, section 4). The state at tt 27 °C rests on 22.6 mV of headroom above the 200 mV line in the model and 6.3 mV after extraction, so a small shift of V_Y moves that point into the triode band. The sink is counted at its mirrored current in every state, which would overstate the supply current of a saturated point by up to its own copy of IREF.

The wiring allowance is fitted to two layouts of larger cores and is not drawn from the layout of the candidate itself, and the extracted peaking of the chosen core lies 0.058 dB beyond the 0.7 dB target, inside the margin. The choice turned on the ngspice check, where the first two candidates missed thd_iref that the model held, so a small change of the model or the allowance can move the choice to a neighbouring pair. The switch's table reads past V_SB = 0.8 V are an extrapolation. The rail is modelled at the corners' VDD of 1.8 V only, although the core current follows VDD in the triode band (doc/tia.md, section 8).
