# TIA core sizing

## 1 Method

`wenrix size tia --spec specs/tia.toml` turns the specification into the sizes of tia_core and writes them, with the predicted figures of every corner, temperature and gain code, to views/tia/sizing.json. The spec names the limits file and the rows file that the sign-off reads, so the corners, bench conditions and limits are given once. It adds the margins of each binding row, the search grid, the rail, the IREF law, the fixed parts and a wiring allowance. A user with another photodiode writes another limits file and spec. A spec that is missing, garbled or partial, names a row the model cannot compute, or asks for another kit than its limits file is refused with a one-line error, and no file is written.

The model is evaluated at each corner and temperature that a row asks for (tt, ss and ff at −40, 27 and 125 °C). The inverter's dark trip point is solved from the tables at the rail's VDDA, where I_n equals I_p with input and output tied. Its gm, gds, C_gg, C_gd, C_dg, C_dd and S_id at that bias enter a nodal model of each half, together with these parts:

- the photodiode network at IN, or the replica capacitor at INR
- each kit resistor segment, with its body capacitance split over its heads as the kit does
- the feedback MIM capacitors from the tables' own fit
- each switch at V_GS = VDD − V_trip and V_SB = V_trip, on as a channel conductance with its terminal capacitance, off as capacitance alone
- the 50 fF load and the wiring allowance of section 2

The switch's conductance and capacitance at V_DS = 0 are taken along the line through the tables' first two V_DS values. Its source sits above the tables' top V_SB of 0.8 V for some cores (0.86 V at tt 27 °C for the core of 4 + 16 fingers), and there the last V_SB step is extended by up to 0.25 V. The chosen core's trip points lie between 0.73 and 0.79 V.

The figures are computed as the benches measure them. Z_T, bandwidth and peaking come from the ac sweep of benches/ac.sp, 100 points a decade from f_mid / 10 to 100 GHz. The input-referred noise is the output noise of both halves over |Z_T|², integrated from f_noise0 to f_noise, with the channel noise of both inverters, the thermal noise of every resistor segment, the photodiode's series resistance and each on switch. The Personick estimate of Valenzuela 2022, eq. 2.13b, is printed beside it with the design's own b2 and b3. The response flattens above a few tens of GHz, where the feedback capacitance passes the input straight to the output, so b3 diverges and both coefficients are taken up to f_noise. THD at code 0 comes from a large-signal solve of the static transfer from the tables, with the switches and legs in place, at 32 points of one period of the unipolar ipp_thd sine, then an FFT over harmonics 2 to 10. The supply current is the dark current of both inverters from the tables, plus the regulator and bandgap budget of the spec, which the idd row carries.

The rail runs in fixed mode, the same 1.75 V ideal source that the benches use until the regulator is drawn. The model takes VDDA and the rail state as a function of corner and temperature, so the regulating, triode-band and saturated states plug in there later. The IREF law (20 µA at tt 27 °C, a mirror ratio of 2 and R1 of res_xhigh_po) is evaluated at every point and written beside the predictions, but nothing depends on it in fixed mode, and the IREF points at 0.9 and 1.1 times the law are not evaluated.

## 2 Wiring allowance

The schematic lacks the wiring of the layout. The allowance in specs/tia.toml was read from the extracted tia_core netlists of two cores (8 + 16 and 8 + 8 fingers). It adds, in each half, capacitance at the input and output that grows with the core's fingers, a capacitance from each leg node to ground and to the output, a capacitance across the feedback, and a poly and trunk resistance of 1.2 kΩ a finger between the input and the inverter's gates. The gate resistance is what raises the extracted peaking above the schematic's. The allowance must be read again when the layout generator changes.

## 3 Search

The core grid holds L = 0.15 µm and 4 to 16 nfet fingers with 8 to 32 pfet fingers, each a multiple of 4. The cores are tried in rising order of their current at tt 27 °C, and for each the feedback is built as follows:

1. R_F3 takes the least length on a 0.05 µm grid that holds zt_high with its 1.5 dB margin at its worst corner.
2. The three legs are solved at tt 27 °C for equal steps of 3 dB (then 3.25 dB), on a 0.01 µm grid, with segments of at most 12 µm. Each switch takes the fewest fingers whose on-resistance stays within 20 % of its leg at every corner.
3. Each feedback capacitor, from code 3 down, takes the smallest side of the grid (none, 1.5 to 3.0 µm) that holds the peaking row with its 0.3 dB margin at that code.
4. Every binding row is judged at its worst corner with its margin: zt_high 1.5 dB, bw 10 %, peaking 0.3 dB, noise 20 %, thd 1 point, gain_step 0.5 dB and idd 0.

The first four candidates that meet every row are kept. The first is simulated in ngspice on its schematic with the wiring allowance added as capacitors and a gate resistor, at the worst point of each row, with one thread a run and as many runs at once as there are cores. Where a row misses its margin, the next candidate is tried. Where no candidate meets every row, the command ends with a one-line error that names the row and the figure of the closest candidate, and writes nothing.

## 4 Chosen candidate

The run below is `wenrix size tia` on commit 89d9fd6, which took 48 s on an 8-core machine. Its search log lists the cores below, in order.

| Core (n / p fingers) | Current at tt 27 °C (mA) | Outcome |
|---|---|---|
| 4 / 8 | 0.885 | peaking 0.706 dB at ss 125 °C, code 1, for 3 and 3.25 dB steps |
| 4 / 12 | 1.111 | peaking 0.733 and 0.716 dB at ss 125 °C, code 1 |
| 8 / 8 | 1.151 | peaking 0.722 dB at ss 27 °C, code 2 |
| 4 / 16 | 1.292 | meets every row in the model, misses peaking in ngspice (0.705 dB at ss 125 °C) |
| 12 / 8 | 1.318 | meets every row in the model and in ngspice, chosen |

The chosen sizes are listed below.

| Part | Size |
|---|---|
| inverter NMOS | 12 fingers of 5 µm, L = 0.15 µm |
| inverter PMOS | 8 fingers of 5 µm, L = 0.15 µm |
| R_F3 | one segment of 5.85 µm, no feedback capacitor |
| leg 1 | two segments of 6.88 µm, a 2-finger switch, 1.5 µm capacitor |
| leg 2 | one segment of 11.3 µm, a 4-finger switch, 1.8 µm capacitor |
| leg 3 | one segment of 7.96 µm, a 4-finger switch, 1.8 µm capacitor |

The table below sets the model beside ngspice on the schematic with the allowance (the sizing's own check), and beside `signoff run signoff/tia.toml` on the extracted netlist of the same tree. Each row is read at the model's worst point.

| Row | Worst point | Model | ngspice check | Extracted |
|---|---|---|---|---|
| zt_high (dBΩ) | ff −40 °C, code 3 | 61.51 | 61.51 | 61.63 |
| bw (GHz) | ss −40 °C, code 3 | 1.595 | 1.597 | 1.551 |
| peaking (dB) | ss 27 °C, code 1 | 0.676 | 0.686 | 0.659 |
| noise (µA rms) | ff 125 °C, code 3 | 0.195 | 0.206 | 0.208 |
| thd (%) | ss −40 °C, code 0 | 2.01 | 2.11 | 2.13 |
| gain_step (dB) | ss 125 °C | 2.84 | 2.85 | 2.82 |

The extracted worst peaking is 0.707 dB, at ss −40 °C and code 3, where the model gives 0.628 dB.

The predictions at tt 27 °C against the same extraction are given below. The error columns are the stretch rows bw_prediction and noise_prediction as the ac and noise benches print them.

| Code | BW predicted (GHz) | BW extracted (GHz) | Error (%) | Peaking predicted (dB) | Peaking extracted (dB) |
|---|---|---|---|---|---|
| 0 | 4.031 | 3.789 | 6.38 | 0.602 | 0.590 |
| 1 | 3.547 | 3.349 | 5.91 | 0.474 | 0.465 |
| 2 | 3.106 | 2.957 | 5.05 | 0.301 | 0.316 |
| 3 | 2.568 | 2.514 | 2.16 | 0.059 | 0.129 |

At code 3 the noise is predicted at 0.166 µA rms against 0.179 µA extracted (7.34 %), and Z_T at 63.20 against 63.30 dBΩ. The Personick estimate at tt 27 °C and code 3 is 0.151 µA rms (b2 0.392 and b3 0.060, both taken to f_noise). THD at code 0 is predicted at 0.21 % against 0.19 % extracted. The dark current of both inverters is predicted at 1.32 mA at tt 27 °C, 0.25 mA at ss −40 °C and 3.46 mA at ff 125 °C, with the 1.75 V rail.

## 5 Cross-checks

tests/test_tia_model.py runs the committed sizes through the model with no allowance and through ngspice on the bare schematic at tt 27 °C. The run of `python3 -m pytest -s tests/test_tia_model.py` on commit 89d9fd6 printed the figures below (model first).

| Code | Z_T (dBΩ) | BW (GHz) | Peaking (dB) |
|---|---|---|---|
| 0 | 54.202 / 54.201 | 4.487 / 4.482 | 0.144 / 0.157 |
| 1 | 57.203 / 57.202 | 4.074 / 4.073 | 0.142 / 0.150 |
| 2 | 60.203 / 60.203 | 3.722 / 3.725 | 0.136 / 0.139 |
| 3 | 63.202 / 63.204 | 3.236 / 3.239 | 0.080 / 0.078 |

The test holds Z_T and bandwidth within 5 %, and peaking within 5 % or 0.02 dB, whichever is larger, because a 5 % share of a peaking of a tenth of a dB is below the model's resolution. The noise integral at code 3 was 0.1628 µA against 0.1684 µA from .noise (limit 10 %), and THD at code 0 was 0.211 % against 0.209 % from tran.sp (limit 1 point).

## 6 Limits of the method

The least-current cores meet the peaking margin in the model by a few hundredths of a dB, so the choice turns on the ngspice check, and a small change of the model or the allowance can move the choice to a neighbouring core. The wiring allowance is fitted to two layouts and is not drawn from the layout of the candidate itself. The switch's table reads past V_SB = 0.8 V are an extrapolation. The rail has only its fixed mode, and the idd row has no bench, so the supply current stays a prediction.
