# tia_core datasheet

## 1 Design

tia_core is the signal path of the wenrix receiver: a CMOS inverter with a switched feedback resistor, a full replica that gives the DC reference OUTP, and a gain decoder. The photocurrent flows into IN, so OUTN falls as it rises and the differential transimpedance (V(OUTP) − V(OUTN)) / I_PD is positive. The high-gain resistor R_F3 is always connected, and three legs, each a resistor with a feedback capacitor and an NMOS switch (nfet_01v8_lvt) driven to VDD, lower the gain. The decoder's three enables reach both halves, so the replica always carries the same network as the main half.

The inverter pairs are drawn in common centroid (ABBA units with a shorted dummy at each end), the NMOS pair in a p+ ring on VSS and the PMOS pair in an n+ ring on VDDA. The main feedback network lies on one side of the pairs and the replica's, mirrored, on the other. The cell covers 2548.8 µm², the tia_core.area_um2 figure of `signoff run signoff/tia.toml` on the tree of commit 89d9fd6.

## 2 Ports

The ports are listed below in the order of the schematic.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | inverter rail, also the PMOS n-well |
| VDD | supply | 1.8 V, the decoder and the switch gates |
| VSS | supply | ground and substrate |
| IN | input | photodiode anode, photocurrent flows in |
| OUTP | output | replica output, the DC reference |
| OUTN | output | TIA output |
| G1, G0 | input | gain code, 3 is the high gain |

## 3 Gain codes

The decoder enables the legs as a thermometer code, as listed below. The transimpedance of code 3 is the extracted midband value at tt 27 °C from `signoff run signoff/tia.toml` on the tree of commit 89d9fd6. The sign-off keeps only the least step between codes, so the values of codes 0 to 2 are the sizing's predictions at tt 27 °C (zt_dbohm in views/tia/sizing.json).

| Code | G1 G0 | Legs on | Z_T (dBΩ) |
|---|---|---|---|
| 3 | 1 1 | none | 63.30 |
| 2 | 1 0 | 1 | 60.20 |
| 1 | 0 1 | 1, 2 | 57.20 |
| 0 | 0 0 | 1, 2, 3 | 54.20 |

## 4 Devices

The sizes are written to views/tia/sizing.json by `wenrix size tia --spec specs/tia.toml`, and the schematic and the layout are both built from that file. The main ones are listed below. Every feedback resistor is 1.41 µm wide and made of segments in series, and R_F3 carries no capacitor. No resistance or capacitance values are given, because sizing.json holds only the drawn dimensions.

| Device | Model | Size |
|---|---|---|
| inverter NMOS | nfet_01v8 | 12 fingers of 5 µm, L = 0.15 µm |
| inverter PMOS | pfet_01v8 | 8 fingers of 5 µm, L = 0.15 µm |
| R_F3 | res_high_po_1p41 | 1 segment of 5.85 µm |
| leg 1, 2, 3 resistor | res_high_po_1p41 | 2 segments of 6.88 µm, 1 of 11.3 µm, 1 of 7.96 µm |
| leg 1, 2, 3 switch | nfet_01v8_lvt | 2, 4 and 4 fingers of 2 µm, L = 0.15 µm |
| leg 1, 2, 3 feedback capacitor | cap_mim_m3_1 | 1.5, 1.8 and 1.8 µm square |
| replica input capacitor | cap_mim_m3_1 | 7 µm square |

## 5 Figures after extraction

The figures below come from `signoff run signoff/tia.toml` on the tree of commit 89d9fd6, with Magic's extraction of wiring capacitance and resistance, the photodiode model and 50 fF loads of the locked specification. VDDA is an ideal 1.75 V source in every bench until the bias rail is built, so no figure includes the regulator and the supply current is not yet measured. Bandwidth is in GHz for gain codes 3 to 0, peaking is the largest over the four codes, noise is the input-referred rms current at code 3 from 10 kHz to 1 GHz, and the step is the least rise of Z_T from one code to the next. THD is taken at code 0 for a unipolar 400 µA peak-to-peak sine at 100 MHz.

| Corner | °C | Z_T code 3 (dBΩ) | BW 3 | BW 2 | BW 1 | BW 0 | Peaking (dB) | Noise (µA) | Step (dB) | THD (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 62.87 | 2.20 | 2.55 | 2.84 | 3.18 | 0.52 | 0.168 | 3.11 | 0.48 |
| tt | 27 | 63.30 | 2.51 | 2.96 | 3.35 | 3.79 | 0.59 | 0.179 | 2.96 | 0.19 |
| tt | 125 | 63.84 | 2.60 | 3.11 | 3.57 | 4.08 | 0.54 | 0.197 | 2.85 | 0.43 |
| ss | −40 | 63.56 | 1.55 | 1.73 | 1.88 | 2.05 | 0.71 | 0.183 | 3.29 | 2.13 |
| ss | 27 | 64.37 | 2.11 | 2.40 | 2.65 | 2.93 | 0.68 | 0.180 | 2.97 | 0.21 |
| ss | 125 | 65.02 | 2.39 | 2.76 | 3.08 | 3.46 | 0.67 | 0.193 | 2.82 | 0.50 |
| ff | −40 | 61.63 | 2.84 | 3.48 | 4.07 | 4.69 | 0.45 | 0.168 | 2.99 | 0.28 |
| ff | 27 | 61.82 | 2.76 | 3.47 | 4.12 | 4.81 | 0.34 | 0.185 | 2.92 | 0.42 |
| ff | 125 | 62.16 | 2.47 | 3.18 | 3.85 | 4.56 | 0.20 | 0.208 | 2.86 | 0.54 |

Every row measured so far holds its limit at every corner and temperature: Z_T at code 3 of at least 60 dBΩ (worst 61.63 dBΩ at ff −40 °C), bandwidth of at least 1 GHz (worst 1.55 GHz at ss −40 °C, code 3), peaking of at most 1 dB (worst 0.71 dB at ss −40 °C, code 3), noise of at most 1 µA rms (worst 0.208 µA at ff 125 °C), THD of at most 5 % (worst 2.13 % at ss −40 °C) and a step of at least 2 dB (worst 2.82 dB at ss 125 °C). The sizing's predictions at tt 27 °C fall within 6.38 % of the extracted bandwidth and 7.34 % of the extracted noise, against the 30 % limit of the two prediction rows. The run ends open only because the idd row stands in signoff/pending.

## 6 Supply current

The sizing's table model predicts a dark current of 0.25 mA at ss −40 °C, 1.32 mA at tt 27 °C and 3.46 mA at ff 125 °C for both inverters together, drawn from the fixed 1.75 V rail and equal at every gain code. These figures are idd_ma of views/tia/sizing.json less the 0.18 mA bias budget that specs/tia.toml adds to it. They are predictions and no sign-off figure, because the idd row has no operating-point bench yet and stands in signoff/pending. With the bias budget added, the largest prediction is 3.64 mA at ff 125 °C, against the 6 mA limit of the idd row.
