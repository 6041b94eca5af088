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

The block is specified at VDD = 1.8 V only. At the cold corners the core current follows VDD through the bias source's triode, so a lower supply costs current and linearity. On the schematic at ss −40 °C, code 0, THD is 3.18 % at 1.8 V and 7.45 % at 1.71 V, above the 5 % limit (`signoff sim signoff/tia.toml tran --schematic --corner ss --at temp=-40 --at vdd=1.71,1.8` on the tree of commit dcd99f4). Mismatch of the bias inverter against the core moves the core current.

## 9 Dark offset

In the dark each inverter is self-biased through its own R_F, which carries no DC current, so OUTN and OUTP sit at the trip points of the main and the replica inverter, and the dark offset is their difference. At code 3 every gain switch is off with no voltage across it, and the rail and the decoder feed both halves alike, so only the four inverter devices set the offset. The kit draws mismatch for these devices in the threshold alone (delvto), with a sigma of A / sqrt(W L mult). For nfet_01v8 the kit also scales this term by the threshold's geometry factor, 1.544 at 5/0.15 µm, and for pfet_01v8 it does not. A shift of either threshold moves the trip point by gm ΔV_T / (gm_n + gds_n + gm_p + gds_p), and the output offset has sqrt(2) times the sigma of one trip point.

benches/dc.sp prints |V(OUTP) − V(OUTN)| in the dark at code 3 as offset_mv, and the signed value as offset_signed_mv. signoff runs it over 30 mismatch samples at tt 27 °C, with the kit's mismatch switch on and seeds 1 to 30. The table below gives the samples' figures, from `signoff sim signoff/tia.toml dc --schematic --samples 30` and, after `python3 -m wenrix.cli layout tia --sizing views/tia/sizing.json --out build/gds/tia.gds`, `signoff sim signoff/tia.toml dc --samples 30` on the extracted netlists, both on the tree of commit 16ccf36. The 300-sample line comes from `signoff sim signoff/tia.toml dc --schematic --samples 300` on the same tree. Mean and sigma are those of the signed offset.

| Netlist | Samples | Worst \|offset\| (mV) | Worst sample | Mean (mV) | Sigma (mV) | OUTN (V) |
|---|---|---|---|---|---|---|
| schematic | 30 | 7.558 | 6 | −0.048 | 2.880 | 0.740 to 0.753 |
| extracted | 30 | 5.150 | 20 | −0.573 | 2.327 | 0.752 to 0.771 |
| schematic | 300 | 7.558 | 6 | −0.216 | 2.434 | 0.733 to 0.756 |

Every sample meets the 10 mV limit, on the schematic and after extraction. `signoff run signoff/tia.toml` on the tree of commit abc69ae gave the same 30 extracted values (worst 5.150 mV at sample 20, sigma 2.327 mV). The extracted netlist holds every finger as a device of its own with a draw of its own, which gives the same sigma as the schematic's single draw for a device of mult fingers, but other values sample by sample. Without mismatch the extracted offset is −0.034 mV (`signoff sim signoff/tia.toml dc --corner tt --samples 0 --at gain=3`), so the layout adds no systematic offset of note.

The Pelgrom estimate of `python3 -m wenrix.mismatch` (wenrix/mismatch.py) reads the mismatch constants and the delvto expressions from the kit's model files, and takes gm and gds from the device tables at the rail's own operating point at tt 27 °C (VDDA 1.565 V, trip point 0.744 V). Its parts are listed below.

| Quantity | Main NMOS, 4 × 5/0.15 µm | Main PMOS, 8 × 5/0.15 µm |
|---|---|---|
| σ(ΔV_T) | 2.993 mV | 2.391 mV |
| gm | 2.288 mS | 1.661 mS |
| gds | 0.116 mS | 0.192 mS |

One trip point then has a sigma of 1.859 mV, and the dark offset 2.630 mV. That is 0.91 of the 30 schematic samples' sigma, 1.13 of the extracted samples' and 1.08 of the 300 schematic samples'. The linear weights read 3 % (NMOS) and 6 % (PMOS) above ngspice's own trip-point shift (tests/test_offset.py), about half of the estimate's 8 % lead over the 300 samples, whose sigma carries about 4 % of sampling error. tests/test_offset.py runs the 30 schematic samples again with the same seeds and holds their sigma to 0.7 to 1.4 times the estimate.

## 10 Input range

The input dynamic range is 20 log10(I_max / I_min). I_max is the largest unipolar photocurrent swing at code 0 whose THD at f_thd stays at 5 % or less, with the sine from zero of tran.sp. I_min is 14.1 times the rms input noise current at code 3, integrated from f_noise0 to f_noise as in noise.sp, which is the swing for a bit error ratio of 10⁻¹².

benches/range.sp measures both in one ngspice run, so the models are loaded once. The run takes .noise at code 3, then sets code 0 and the swing of the sine with `alter` and runs one transient of three periods for each swing, with THD from a DFT of the last period as in tran.sp. The search starts at ipp_thd and ends when the 5 % crossing is bracketed within 0.5 %, which keeps THD at I_max within about 0.2 points of the limit. I_max is the lower end of the bracket, and its THD is printed as thd_max_pct. A search that has not closed its bracket within 8 transients prints an error and no figure.

THD does not grow steadily with the swing. Below the output's clipping knee it stays near its value at ipp_thd and even falls, and above the knee it rises as the fourth to eighth power of the swing. The search therefore jumps to four times ipp_thd first and extrapolates from above the knee. The sweep below, at code 0 with IREF on the law, comes from `signoff sim signoff/tia.toml tran --schematic --corner tt --at temp=27 --at ipp_thd=2e-4,4e-4,6e-4,8e-4,1e-3,1.2e-3,1.6e-3` on the tree of commit 63efb0f.

| Swing (µA) | 200 | 400 | 600 | 800 | 1000 | 1200 | 1600 |
|---|---|---|---|---|---|---|---|
| THD (%) | 0.911 | 1.341 | 1.434 | 1.242 | 1.350 | 6.341 | 20.35 |

The figures at tt 27 °C on the schematic are listed below, from `signoff sim signoff/tia.toml range --schematic --corner tt` on the tree of commit 63efb0f.

| Figure | Name | Value |
|---|---|---|
| rms input noise, code 3 | in_rms_ua | 0.1960 µA |
| I_min | i_min_ua | 2.764 µA |
| I_max, code 0 | i_max_ua | 1158.3 µA |
| THD at I_max | thd_max_pct | 4.984 % |
| input dynamic range | idr_db | 52.45 dB |
| transients of the search | transients | 6 |

The extracted tia gave the figures below at every corner and temperature, in `signoff run signoff/tia.toml` on the tree of commit abc69ae. Each point took 5 to 7 transients.

| Corner | °C | in_rms (µA) | I_min (µA) | I_max (µA) | THD at I_max (%) | idr (dB) |
|---|---|---|---|---|---|---|
| tt | −40 | 0.1968 | 2.775 | 1202.6 | 4.929 | 52.74 |
| tt | 27 | 0.2164 | 3.052 | 1101.1 | 4.977 | 51.15 |
| tt | 125 | 0.2410 | 3.398 | 968.0 | 4.949 | 49.09 |
| ss | −40 | 0.2085 | 2.939 | 1090.3 | 4.960 | 51.39 |
| ss | 27 | 0.2133 | 3.008 | 994.3 | 4.970 | 50.39 |
| ss | 125 | 0.2360 | 3.328 | 870.1 | 4.963 | 48.35 |
| ff | −40 | 0.2030 | 2.862 | 1345.5 | 4.906 | 53.44 |
| ff | 27 | 0.2262 | 3.189 | 1261.3 | 4.909 | 51.94 |
| ff | 125 | 0.2555 | 3.602 | 1107.8 | 4.954 | 49.76 |

The least range is 48.35 dB at ss 125 °C, 18.3 dB over the 30 dB of the row input_range. At tt 27 °C the hand calculation 20 log10(1101.1 / (14.1 × 0.2164)) gives 51.15 dB, and the noise equals the noise row's figure at that point. On the schematic the range meets the row with 22 dB to spare. tests/test_range.py holds I_min at 14.1 times the noise of noise.sp within 1 %, and THD at I_max within 0.001 points of tran.sp at the same swing.

## 11 Layout checks

Three checks of the project judge the drawn tia (build/gds/tia.gds, cell tia) where the kit's DRC and LVS do not. Two of them judge the matched rows of tia_core, and the third the licon slots in the heads of every poly resistor. A check fails when its GDS or cell cannot be read or when it finds nothing to judge. `make layout-check` runs all three, and `make check` runs them as a step of their own after the layout.

The guard-ring and common-centroid checks take the input pairs to be the diffusions crossed by a gate on IN, the NMOS pair under nsdm and the PMOS pair under psdm, and name nets by the labels that lie on them. Each fails when either pair is not found.

The guard-ring check (`python3 -m wenrix.checks.rings`) requires a closed p+ tap ring on VSS around the NMOS pair and a closed n+ tap ring in the n-well on VDDA around the PMOS pair. A ring is closed when its merged tap has a hole that holds the whole diffusion of the pair, so a gap of 5 nm (one grid step) fails it. The least width of the ring is printed and not judged.

The common-centroid check (`python3 -m wenrix.checks.centroid`) sorts the gates of each row by net: main on IN, dummy on the row's rail, and replica on the one net that remains (INR, which carries no label in tia). The area centroids of the main and replica gates must lie less than 5 nm apart in x and in y, and the outermost gate at each end of the row must be a dummy.

The figures below were printed by `make layout-check` on the layout drawn from views/tia/sizing.json on the tree of commit 5272b7e. VDDA carries the label FB too, because the top cell ties the rail's sense wire to it at the core.

| Pair | Ring | Ring net | Ring box (µm) | Least ring width (µm) | Main, replica, dummy gates | Main and replica centroid (µm) | Δx, Δy (nm) |
|---|---|---|---|---|---|---|---|
| NMOS | p+, closed | VSS | (−2.910, 4.185) to (2.910, 11.085) | 0.290 | 4, 4, 2 | (0.0000, 7.6350) | 0.00, 0.00 |
| PMOS | n+, closed | VDDA | (−4.630, 13.390) to (4.630, 20.380) | 0.290 | 8, 8, 2 | (0.0000, 16.8850) | 0.00, 0.00 |

The largest centroid difference over both pairs and axes is 0.00 nm, and every row ends in a dummy at both sides. The fault guard_ring_deleted drops the tap, contacts and implant of the NMOS ring, and `signoff run signoff/tia.toml --only faults` on the tree of commit eb119d5 reported it caught, with the check exiting 1 and printing "no closed p+ ring on VSS around the NMOS pair".

The resistor-head check (`python3 -m wenrix.checks.heads`) takes every poly shape under rpm or urpm that crosses a polyres marker (66/13) as one resistor body, and the poly outside the marker as its two heads. Each head must hold a number of whole licon slots, each a 0.19 by 2.0 µm rectangle (licon.1b, licon.1c) inside the head with its long side along the body. That number is as many slots as fit side by side across the head with 0.35 µm between them (licon.2b) and 0.08 µm of poly beside the outer ones (licon.8a), and at least one. It is 1 for heads 0.35 and 0.69 µm wide and 2 for 1.41 µm, the same counts that the slot rule of Magic's technology file for the kit gives with its 0.52 µm spacing, so a head that keeps one slot of two fails. A slot 5 nm short or narrow, or one that reaches 5 nm into the body, is not counted. A head 2.16 µm wide or more takes its slots across the body, and the check fails on it as a head that it cannot judge.

The check printed the figures below with `make layout-check` on the layout drawn from views/tia/sizing.json on the tree of commit 7948c3d. Every resistor is res_high_po_1p41, and the legs and the rail's zero resistor have two bodies in each instance.

| Resistor | Bodies in tia | Body centres, x (µm) | Body centres, y (µm) | w (µm) | l (µm) | Slots in each head |
|---|---|---|---|---|---|---|
| R_F3 | 2 | ±10.965 | 16.500 | 1.410 | 6.800 | 2 of 2 |
| leg 1 | 4 | ±15.375, ±17.265 | 15.055 | 1.410 | 9.690 | 2 of 2 |
| leg 2 | 4 | ±21.675, ±23.565 | 16.220 | 1.410 | 7.360 | 2 of 2 |
| leg 3 | 4 | ±27.975, ±29.865 | 16.900 | 1.410 | 6.000 | 2 of 2 |
| rail zero resistor | 2 | −97.905, −96.015 | 105.800 | 1.410 | 9.650 | 2 of 2 |

All 32 heads of the 16 bodies hold 2 of their 2 slots.

The sign-off does not see a head without licon. The fault rf_licon_open leaves out both licon slots of R_F3's r0 head, the top head in tia, which joins the input bus of its half, and keeps the head's li, mcon and met1. Both feedback halves place the one resistor cell, so both r0 heads lose their slots. In a scratch copy of the tree of commit 68ba52e with the patch applied and the layout drawn again, `signoff run signoff/tia.toml --only lvs` passed with 64 devices and 8 ports of tia matched, and `--only drc` passed with no violation in tia, tia_core or tia_rail. Magic's GDS input for the kit reads all poly under rpm or urpm outside the polyres marker as a poly-resistor contact that joins the head to li whether licon is drawn or not, and neither DRC deck flagged the bare heads. On silicon such a head is open. The resistor-head check stands in for the sign-off in this case, and `signoff run signoff/tia.toml --only faults` on the tree of commit add3982 reported rf_licon_open caught, with the check exiting 1 and printing "top head of the resistor at (10.965, 16.500) holds 0 of 2 licon slots".

## 12 Faults

The sign-off plants six faults, each a patch in tests/faults/ applied to a copy of the project, and requires each to fail the check that it names. The two sizing faults were computed with the sizing model at every corner and temperature before they were planted (doc/size_tia.md, section 4, and faults in sizing.json). The table below gives what `signoff run signoff/tia.toml` on the tree of commit abc69ae reported for each, in 126 s for all six.

| Fault | Patch | Must fail | Model, worst point | After extraction | Result |
|---|---|---|---|---|---|
| rf_halved | R_F3 at 2.8 µm for 6.8 µm, half its resistance with the heads | zt_high | 54.00 dBΩ, ff −40 °C | 54.14 dBΩ at ff −40 °C, all 9 points under 60 | caught |
| input_width_halved | both core devices at 2.5 µm fingers, main and replica | bw | 0.9951 GHz, ss −40 °C, code 3 | 0.9802 GHz at ss −40 °C, code 3, 1 of 36 points under 1.0 | caught |
| rf_contact_open | the licon and mcon of R_F3's r0 head left out | lvs | | IN lacks one res_high_po end, INR split from R_F3 | caught |
| poly_spacing_cut | the decoder NAND's G0 finger 75 nm nearer its G1 finger | drc | | poly.2, 2 markers in KLayout and 6 in Magic | caught |
| guard_ring_deleted | the tap, contacts and implant of the NMOS pair's ring left out | guard-ring check | | "no closed p+ ring on VSS around the NMOS pair" | caught |
| rf_licon_open | the licon slots of R_F3's r0 head left out, li and mcon kept | resistor-head check | | "holds 0 of 2 licon slots" | caught |

Both feedback halves place one R_F3 cell, so the two head faults open the head in each half. input_width_halved is caught by 2 % only, at ss −40 °C, the bw row's worst point. A core that gains bandwidth margin, or a change of the rail that lifts the current at that point, can let the fault through, and the sizing's faults entry shows it before any run. The core is never narrowed to keep the fault caught.

The licon-only head (rf_licon_open) passes the sign-off's own lvs and drc, for the reason given in section 11, so the project's resistor-head check is the check that this fault names.
