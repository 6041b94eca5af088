# tia_core datasheet

## 1 Design

tia_core is the signal path of the wenrix receiver: a CMOS inverter with a switched feedback resistor, a full replica that gives the DC reference OUTP, and a gain decoder. The photocurrent flows into IN, so OUTN falls as it rises and the differential transimpedance (V(OUTP) − V(OUTN)) / I_PD is positive. The high-gain resistor R_F3 is always connected, and three legs, each a resistor with a feedback capacitor and an NMOS switch (nfet_01v8_lvt) driven to VDD, lower the gain. The decoder's three enables reach both halves, so the replica always carries the same network as the main half.

The inverter pairs are drawn in common centroid (ABBA units with a shorted dummy at each end), the NMOS pair in a p+ ring on VSS and the PMOS pair in an n+ ring on VDDA. The main feedback network lies on one side of the pairs and the replica's, mirrored, on the other. The cell measures 71.46 µm by 39.84 µm (2846.6 µm²), the bounding box of build/gds/tia_core.gds drawn by `make layout` on the commit that brought this sentence.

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

The decoder enables the legs as a thermometer code, as listed below. The transimpedance is the extracted midband value at tt 27 °C.

| Code | G1 G0 | Legs on | Z_T (dBΩ) |
|---|---|---|---|
| 3 | 1 1 | none | 64.67 |
| 2 | 1 0 | 1 | 61.58 |
| 1 | 0 1 | 1, 2 | 58.42 |
| 0 | 0 0 | 1, 2, 3 | 55.17 |

## 4 Devices

The sizes are hand-picked and kept in views/tia/sizing.json, from which the schematic and the layout are both built. The main ones are listed below. The resistance and capacitance values are read from the tt 27 °C tables of `make lut` (Tables.resistance and Tables.mim in wenrix/tables.py) on the commit that brought this sentence.

| Device | Model | Size |
|---|---|---|
| inverter NMOS | nfet_01v8 | 8 fingers of 5 µm, L = 0.15 µm |
| inverter PMOS | pfet_01v8 | 16 fingers of 5 µm, L = 0.15 µm |
| R_F3 | res_high_po_1p41 | l = 7 µm, 1.89 kΩ at tt 27 °C |
| leg 1, 2, 3 resistor | res_high_po_1p41 | 2 × 8.12 µm, 11.6 µm, 8.1 µm |
| leg 1, 2, 3 switch | nfet_01v8_lvt | 4, 4 and 8 fingers of 2 µm, L = 0.15 µm |
| feedback capacitors | cap_mim_m3_1 | 2.1, 1.67, 2.0 and 2.42 µm square (R_F3, legs 1 to 3) |
| replica input capacitor | cap_mim_m3_1 | 7 µm square, 102 fF at tt 27 °C |

## 5 Figures after extraction

The figures below come from `signoff run signoff/tia.toml` on commit 21bdbcc, with Magic's extraction of wiring capacitance and resistance, the photodiode model and 50 fF loads of the locked specification. VDDA is an ideal 1.75 V source in every bench until the bias rail is built, so no figure includes the regulator and the supply current is not yet measured. Bandwidth is in GHz for gain codes 3 to 0, peaking is the largest over the four codes, noise is the input-referred rms current at code 3 from 10 kHz to 1 GHz, and the step is the least rise of Z_T from one code to the next.

| Corner | °C | Z_T code 3 (dBΩ) | BW 3 | BW 2 | BW 1 | BW 0 | Peaking (dB) | Noise (µA) | Step (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 64.32 | 1.72 | 2.10 | 2.46 | 2.79 | 0.29 | 0.158 | 3.20 |
| tt | 27 | 64.67 | 1.82 | 2.30 | 2.77 | 3.19 | 0.18 | 0.169 | 3.10 |
| tt | 125 | 65.18 | 1.74 | 2.28 | 2.81 | 3.30 | 0.07 | 0.186 | 3.01 |
| ss | −40 | 65.21 | 1.29 | 1.49 | 1.68 | 1.85 | 0.32 | 0.170 | 3.33 |
| ss | 27 | 65.83 | 1.61 | 1.93 | 2.23 | 2.51 | 0.24 | 0.170 | 3.11 |
| ss | 125 | 66.40 | 1.65 | 2.04 | 2.44 | 2.79 | 0.09 | 0.183 | 2.98 |
| ff | −40 | 62.89 | 1.95 | 2.62 | 3.30 | 3.93 | 0.10 | 0.160 | 3.14 |
| ff | 27 | 63.08 | 1.82 | 2.52 | 3.25 | 3.94 | 0.03 | 0.175 | 3.09 |
| ff | 125 | 63.41 | 1.60 | 2.25 | 2.95 | 3.65 | 0.00 | 0.196 | 3.03 |

Every row measured so far holds its limit at every corner and temperature: Z_T at code 3 of at least 60 dBΩ (worst 62.89 at ff −40 °C), bandwidth of at least 1 GHz (worst 1.29 GHz at ss −40 °C, code 3), peaking of at most 1 dB (worst 0.32 dB) and noise of at most 1 µA rms (worst 0.196 µA). THD and supply current are not measured yet, and stand in signoff/pending.

## 6 Supply current

With the ideal 1.75 V rail, VDDA delivers 0.32 mA at ss −40 °C, 1.77 mA at tt 27 °C and 4.74 mA at ff 125 °C to both inverters at code 3. These figures come from `signoff sim --schematic` of a one-line operating-point deck that is not part of the project, so they are a design estimate and no sign-off figure. The warm and fast corners rely on the regulated rail of the plan to bring the current down to its budget.
