# tia datasheet

## 1 Design

tia is the receiver front end as one block: the TIA core with its replica and gain decoder (tia_core, doc/tia_core.md) and the regulated rail VDDA that sets the inverters' current (tia_rail). It takes a 1.8 V supply VDD and a reference current IREF from the bandgap, and VDDA is an inner net. The differential transimpedance (V(OUTP) − V(OUTN)) / I_PD is positive, and the gain code G1 G0 selects one of four values, 3 being the highest.

The rail copies the core. A bias inverter made of the core's own fingers, one quarter of each device, has its input tied to its output and is fed from VDD by a PMOS source that mirrors IREF. Its supply node settles at V_Y, the rail at which an inverter of the core's current density draws the mirrored current. A two-stage error amplifier and a PMOS pass device hold VDDA at V_Y, so each core inverter draws four times the bias inverter's current. The amplifier senses VDDA through its own wire at the core (FB in tia_rail). Its reference input is V_Y through an RC low-pass of a long PMOS and a MOS capacitor, so that a glitch of IREF at power-up does not reach VDDA. A long PMOS keeper holds the pass gate at VDD until the mirror's sink carries current, so VDDA stays off while IREF is absent. VDDA is decoupled by four MIM capacitors and a MOS capacitor, about 10 pF in all.

The rail has three states. It regulates where the bias source keeps at least 200 mV of VDD − V_Y with IREF 10 % above the law, and the core current then follows IREF. At the cold corners the bias source runs in triode, and V_Y and the core current follow VDD instead (the triode band). Where the pass device with its gate at VSS cannot carry the core's load at V_Y, the rail is saturated at VDD less the pass device's drop. `wenrix size tia` predicts the state of every corner and temperature (doc/size_tia.md, section 5).

## 2 Ports

The ports are listed below in the order of the schematic.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| IN | input | photodiode anode, photocurrent flows in |
| G1, G0 | input | gain code, 1.8 V CMOS levels, 3 is the high gain |
| IREF | input | bias current, sunk into an NMOS diode (10/1 µm), U_T ln 8 / R1 from the bandgap |
| OUTP | output | replica output, the DC reference |
| OUTN | output | TIA output, falls as the photocurrent rises |

## 3 Devices

The sizes are written to views/tia/sizing.json by `wenrix size tia --spec specs/tia.toml`, and the schematics (views/tia/tia.spice, tia_core.spice and tia_rail.spice) and the layout are built from that file. The core and its feedback network are listed in doc/tia_core.md, section 4. The rail's devices are listed below. Every finger of the mirrors, the source and the pass device is 5 µm wide.

| Device | Model | Size |
|---|---|---|
| IREF diode, tail, sink, reference copies | nfet_01v8 | 2, 1, 2 and 2 fingers, L = 1 µm |
| PMOS reference and bias source | pfet_01v8 | 8 and 16 fingers, L = 1 µm |
| bias inverter | nfet_01v8, pfet_01v8 | 1 and 2 fingers of 5 µm, L = 0.15 µm (core 4 and 8) |
| reference filter | pfet_01v8, nfet_01v8 | 0.42/10 µm resistor, capacitor of 16 fingers of 5/5 µm |
| amplifier pair | nfet_01v8 | 2 fingers each, L = 0.5 µm |
| amplifier load and second stage | pfet_01v8_lvt | 1 and 4 fingers, L = 1 µm |
| Miller capacitor and zero resistor | cap_mim_m3_1, res_high_po_1p41 | 25 µm square, 2 segments of 9.65 µm (about 5 kΩ) |
| keeper | pfet_01v8 | 0.42/8 µm, gate at VSS |
| pass device | pfet_01v8 | 8 fingers, L = 0.15 µm |
| decoupling | cap_mim_m3_1, nfet_01v8 | four 30 µm squares, 16 fingers of 5/4 µm |

The block covers 21146 µm², of which tia_rail takes 11337 µm² and tia_core 2337.6 µm² (the area figures of the run of section 5).

## 4 Rail states

The table below gives the rail at every corner and temperature in the dark at code 3, from op.sp on the extracted tia in `signoff run signoff/tia.toml` on the tree of commit dcd99f4. The state is the model's, and the headroom at IREF 1.1 times the law decides it. The supply current includes the bandgap's 0.1 mA budget.

| Corner | °C | V_Y (V) | VDDA (V) | VDD − V_Y (mV) | at IREF × 1.1 (mV) | State | idd (mA) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 1.6900 | 1.6882 | 110.0 | 101.3 | triode | 0.374 |
| tt | 27 | 1.5792 | 1.5770 | 220.8 | 206.3 | regulating | 0.475 |
| tt | 125 | 1.4215 | 1.4186 | 378.6 | 358.6 | regulating | 0.614 |
| ss | −40 | 1.7469 | 1.7451 | 53.1 | 49.6 | triode | 0.290 |
| ss | 27 | 1.6581 | 1.6562 | 141.9 | 130.5 | triode | 0.417 |
| ss | 125 | 1.5001 | 1.4976 | 299.9 | 281.1 | regulating | 0.546 |
| ff | −40 | 1.5759 | 1.5739 | 224.1 | 212.3 | regulating | 0.438 |
| ff | 27 | 1.4700 | 1.4675 | 330.0 | 314.4 | regulating | 0.545 |
| ff | 125 | 1.3314 | 1.3281 | 468.6 | 447.2 | regulating | 0.705 |

No point is saturated. VDDA sits 1.8 to 3.3 mV below V_Y, and the pass device with its gate at VSS would drop 18.9 mV at the ss −40 °C dark load (pass_drop_mv in sizing.json). The whole rail's drop at ss −40 °C is the 53 mV of VDD − V_Y, set by the bias source in triode. The model's V_Y lies 6.7 to 23.7 mV below the extracted one, and within 6 mV of op.sp on the schematic at tt 27 °C and ss −40 °C (tests/test_rail.py), so the difference comes from the extracted wiring.

## 5 Figures after extraction

The figures below come from `signoff run signoff/tia.toml` on the tree of commit dcd99f4, on the netlists that Magic extracts with wiring resistance and capacitance, with the photodiode model and 50 fF loads of the locked specification, IREF from the law's stand-in and VDD only. Bandwidth is the least over the four gain codes, which is code 3 at every point, peaking is the largest over the four codes, noise is the input-referred rms current at code 3 from 10 kHz to 1 GHz, and the step is the least rise of Z_T from one code to the next. THD is taken at code 0 for a unipolar 400 µA peak-to-peak sine at 100 MHz. The phase margin and crossover are those of the rail loop at IREF on the law.

| Corner | °C | Z_T (dBΩ) | BW (GHz) | Peaking (dB) | Noise (µA) | Step (dB) | THD (%) | idd (mA) | PM (°) | f_c (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 63.07 | 1.615 | 0.462 | 0.197 | 3.05 | 1.69 | 0.374 | 78.1 | 4.66 |
| tt | 27 | 63.43 | 1.651 | 0.515 | 0.216 | 2.90 | 1.07 | 0.475 | 64.8 | 9.15 |
| tt | 125 | 63.98 | 1.629 | 0.547 | 0.241 | 2.77 | 0.69 | 0.614 | 61.8 | 10.99 |
| ss | −40 | 63.92 | 1.280 | 0.457 | 0.209 | 3.17 | 3.20 | 0.290 | 87.5 | 1.41 |
| ss | 27 | 64.66 | 1.469 | 0.681 | 0.213 | 2.84 | 1.01 | 0.417 | 78.4 | 4.41 |
| ss | 125 | 65.26 | 1.477 | 0.758 | 0.236 | 2.70 | 0.46 | 0.546 | 66.9 | 8.50 |
| ff | −40 | 61.60 | 1.891 | 0.308 | 0.203 | 3.03 | 1.08 | 0.438 | 60.5 | 11.22 |
| ff | 27 | 61.81 | 1.859 | 0.279 | 0.226 | 2.95 | 0.85 | 0.545 | 58.0 | 12.63 |
| ff | 125 | 62.21 | 1.760 | 0.220 | 0.255 | 2.87 | 0.50 | 0.705 | 58.7 | 13.27 |

Every binding row holds at every corner and temperature. The worst figures are Z_T of 61.60 dBΩ (ff −40 °C), a bandwidth of 1.280 GHz (ss −40 °C, code 3), peaking of 0.758 dB (ss 125 °C, code 2), noise of 0.255 µA (ff 125 °C), THD of 3.20 % (ss −40 °C), a step of 2.70 dB (ss 125 °C) and a supply current of 0.705 mA (ff 125 °C, code 3). With IREF at 0.9 and 1.1 times the law the bandwidth is at least 1.257 GHz (ss −40 °C, 0.9), THD at most 3.50 % (ss −40 °C, 0.9) and the supply current at most 0.761 mA (ff 125 °C, 1.1). The rail loop's phase margin is 55.96° at least (ff 27 °C, 0.9) against 45°, and 5 loop time constants after a load step of 10 % of the dark load at most 3.16 % of the step's peak deviation is left (ss −40 °C, 1.1) against 10 %.

The peaking at ss 125 °C, 0.758 dB, meets the 1 dB limit but lies inside the sizing's 0.3 dB margin, where the model predicted 0.651 dB. The wiring allowance of specs/tia.toml was fitted on larger cores (doc/size_tia.md, section 2).

## 6 Supply current and figure of merit

The supply current is 0.290 mA (ss −40 °C) to 0.705 mA (ff 125 °C) with IREF on the law and at most 0.761 mA with IREF 10 % high, against the 6 mA limit, and equal at every gain code within 1 µA. The figure of merit Z_T · BW / P at code 3, with P = VDD · idd, is least at ff 125 °C: 1289 Ω × 1.760 GHz / 1.269 mW = 1.79 THz·Ω/mW. It is 2.86 THz·Ω/mW at tt 27 °C.

## 7 Power-up

The bandgap's schematic drives the extracted tia through a supply ramp of 1 µs in benches/ramp.sp, under `signoff run signoff/bgr.toml`. The pass gate stays at VDD until IREF flows, and VDDA then follows the filtered V_Y. The ramp's figures are in doc/bgr.md, section 5.

## 8 Conditions and limits of use

The block is specified at VDD = 1.8 V only. At the cold corners the core current follows VDD through the bias source's triode, so a lower supply costs current and linearity. On the schematic at ss −40 °C, code 0, THD is 3.18 % at 1.8 V and 7.45 % at 1.71 V, above the 5 % limit (`signoff sim signoff/tia.toml tran --schematic --corner ss --at temp=-40 --at vdd=1.71,1.8` on the tree of commit dcd99f4). Mismatch of the bias inverter against the core moves the core current. The offset row, which brings mismatch samples, is not built yet and stands in signoff/pending.

## 9 Input range

The input dynamic range is 20 log10(I_max / I_min). I_max is the largest unipolar photocurrent swing at code 0 whose THD at f_thd stays at 5 % or less, with the sine from zero of tran.sp. I_min is 14.1 times the rms input noise current at code 3, integrated from f_noise0 to f_noise as in noise.sp, which is the swing for a bit error ratio of 10⁻¹².

benches/range.sp measures both in one ngspice run, so the models are loaded once. The run takes .noise at code 3, then sets code 0 and the swing of the sine with `alter` and runs one transient of three periods for each swing, with THD from a DFT of the last period as in tran.sp. The search starts at ipp_thd and ends when the 5 % crossing is bracketed within 0.5 %, which keeps THD at I_max within about 0.2 points of the limit. I_max is the lower end of the bracket, and its THD is printed as thd_max_pct. A search that has not closed its bracket within 8 transients prints an error and no figure.

THD does not grow steadily with the swing. Below the output's clipping knee it stays near its value at ipp_thd and even falls, and above the knee it rises as the fourth to eighth power of the swing. The search therefore jumps to four times ipp_thd first and extrapolates from above the knee. The sweep below, at code 0 with IREF on the law, comes from `signoff sim signoff/tia.toml tran --schematic --corner tt --at temp=27 --at ipp_thd=2e-4,4e-4,6e-4,8e-4,1e-3,1.2e-3,1.6e-3` on the tree of commit 63efb0f.

| Swing (µA) | 200 | 400 | 600 | 800 | 1000 | 1200 | 1600 |
|---|---|---|---|---|---|---|---|
| THD (%) | 0.911 | 1.341 | 1.434 | 1.242 | 1.350 | 6.341 | 20.35 |

The figures at tt 27 °C on the schematic are listed below, from `signoff sim signoff/tia.toml range --schematic --corner tt` on the tree of commit 63efb0f. The figures of the extracted tia follow from the full sign-off run.

| Figure | Name | Value |
|---|---|---|
| rms input noise, code 3 | in_rms_ua | 0.1960 µA |
| I_min | i_min_ua | 2.764 µA |
| I_max, code 0 | i_max_ua | 1158.3 µA |
| THD at I_max | thd_max_pct | 4.984 % |
| input dynamic range | idr_db | 52.45 dB |
| transients of the search | transients | 6 |

The range meets the 30 dB of the row input_range with 22 dB to spare. tests/test_range.py holds I_min at 14.1 times the noise of noise.sp within 1 %, and THD at I_max within 0.001 points of tran.sp at the same swing.
