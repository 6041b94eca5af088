# tia_core datasheet

## 1 Design

tia_core is the signal path of the wenrix receiver: a CMOS inverter with a switched feedback resistor, a full replica that gives the DC reference OUTP, and a gain decoder. The photocurrent flows into IN, so OUTN falls as it rises and the differential transimpedance (V(OUTP) − V(OUTN)) / I_PD is positive. The high-gain resistor R_F3 is always connected, and three legs, each a resistor with a feedback capacitor and an NMOS switch (nfet_01v8_lvt) driven to VDD, lower the gain. The decoder's three enables reach both halves, so the replica always carries the same network as the main half.

The inverter pairs are drawn in common centroid (ABBA units with a shorted dummy at each end), the NMOS pair in a p+ ring on VSS and the PMOS pair in an n+ ring on VDDA. The main feedback network lies on one side of the pairs and the replica's, mirrored, on the other. Its area is given in section 5.

## 2 Ports

The ports are listed below in the order of the schematic.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | inverter rail from tia_rail, also the PMOS n-well |
| VDD | supply | 1.8 V, the decoder and the switch gates |
| VSS | supply | ground and substrate |
| IN | input | photodiode anode, photocurrent flows in |
| OUTP | output | replica output, the DC reference |
| OUTN | output | TIA output |
| G1, G0 | input | gain code, 3 is the high gain |

## 3 Gain codes

The decoder enables the legs as a thermometer code, as listed below. The transimpedance of code 3 is the extracted midband value at tt 27 °C from `signoff run signoff/tia.toml` on the tree of commit dcd99f4. The sign-off keeps only the least step between codes, so the values of codes 0 to 2 are the sizing's predictions at tt 27 °C (zt_dbohm in views/tia/sizing.json).

| Code | G1 G0 | Legs on | Z_T (dBΩ) |
|---|---|---|---|
| 3 | 1 1 | none | 63.43 |
| 2 | 1 0 | 1 | 60.38 |
| 1 | 0 1 | 1, 2 | 57.38 |
| 0 | 0 0 | 1, 2, 3 | 54.44 |

## 4 Devices

The sizes are written to views/tia/sizing.json by `wenrix size tia --spec specs/tia.toml`, and the schematic and the layout are both built from that file. The main ones are listed below. Every feedback resistor is 1.41 µm wide and made of segments in series. No resistance or capacitance values are given, because sizing.json holds only the drawn dimensions.

| Device | Model | Size |
|---|---|---|
| inverter NMOS | nfet_01v8 | 4 fingers of 5 µm, L = 0.15 µm |
| inverter PMOS | pfet_01v8 | 8 fingers of 5 µm, L = 0.15 µm |
| R_F3 and its capacitor | res_high_po_1p41, cap_mim_m3_1 | 1 segment of 6.8 µm, 1.5 µm square |
| leg 1, 2, 3 resistor | res_high_po_1p41 | 2 segments each, of 9.69, 7.36 and 6.0 µm |
| leg 1, 2, 3 switch | nfet_01v8_lvt | 2 fingers of 2 µm each, L = 0.15 µm |
| leg 2 feedback capacitor | cap_mim_m3_1 | 1.5 µm square (legs 1 and 3 carry none) |
| replica input capacitor | cap_mim_m3_1 | 7 µm square |

## 5 Figures after extraction

tia_core is signed off inside the block tia, whose regulated rail sets VDDA from VDD and IREF. Its figures after extraction at every corner and temperature, the supply current and the rail's states are in doc/tia.md, sections 4 to 6. The core covers 2337.6 µm², the tia_core.area_um2 figure of the same run.
