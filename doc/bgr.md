# bgr: bandgap reference and IREF source

## 1 Design

The bandgap `bgr` supplies the reference current IREF that biases the TIA's rail and a reference voltage VREF for probing. In the first release it is sized by `wenrix size bandgap` and signed off on its schematic, views/bgr/bgr.spice, which the sizing writes.

The core is a PMOS mirror over three emitter branches of vertical pnp_05v5 transistors. The first branch drives one PNP (VA), the second drives R1 in series with eight PNPs (VB), and the amplifier holds VA and VB equal, so the branch current is U_T ln 8 / R1 within the PNPs' departure from the ideal law. The third branch drives R2 in series with one PNP and gives VREF = V_BE + (R2/R1) U_T ln 8 at its top (VR). A fourth output of the mirror, 4 times a branch, sources IREF. R1 and R2 are res_xhigh_po, R1 made of two resistors of exactly the geometry that the IREF law names.

The error amplifier has two stages. The first is a pfet_01v8_lvt pair (L = 1 µm) with an nfet mirror load, and its tail is a mirror device on VG. The second is an nfet common source with a res_high_po load from VDD, whose output is VG. Miller compensation is a cap_mim_m3_1 in series with a res_high_po zero resistor. The second stage's load is a resistor and not a mirror of VG, because a load biased from VG is a diode seen from VG and closes a fast local loop that kept the phase margin below 56° for any Miller capacitor.

A start-up branch senses the mirror current with one mirror finger into an nfet diode. While the core carries no current, a weak pfet (0.5/20 µm, gate at VSS) holds the node ST high, and an nfet (0.5/2 µm) pulls VG low. Once the mirror conducts, four nfet fingers pull ST to VSS and the pull-down turns off. VR carries 8 nfet gate capacitors (10 × 7.5 µm each) to VSS, and two RC sections of res_high_po_0p35 (444 µm each) and 2 gate capacitors lead to VREF. VREF carries no load but a probe.

The schematic ends each subcircuit with a nodeset at the tables' bias (section 7). The cell holds kit devices only.

## 2 Ports

The ports of `bgr` are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| VREF | output | bandgap voltage, about 1.21 V, through the RC filter; a probe only |
| IREF | output | 2 U_T ln 8 / R1, sourced into the TIA's IREF pin |

The two halves are subcircuits of their own so that the loop bench can break the loop between them. Their ports are `bgr_core VDD VSS VG VA VB VREF IREF` and `bgr_amp VDD VSS VA VB OUT VG`. In `bgr` the amplifier output OUT is the gate net VG.

## 3 Interface to the TIA

The blocks meet at the IREF law of specs/tia.toml, section [iref]: IREF = 2 U_T ln 8 / R1(corner, T), with R1 the res_xhigh_po_1p41 that gives 20 µA at tt 27 °C. Its body length is 3.6065 µm. specs/bgr.toml names that file and takes the law from it, and the sizing writes the law's stand-in views/bgr/iref_law.spice, which the op bench uses to measure the law beside the bandgap and which every TIA bench uses as its IREF source, scaled by iref_k. The stand-in's resistor carries mult = 1e6, which only divides the kit's mismatch, so a mismatch sample compares the bandgap with the nominal law.

In ngspice the kit's res_xhigh_po body is a voltage-dependent (behavioural) resistor, and ngspice drops its model's temperature coefficient, so only the heads follow temperature. The simulated law is therefore nearly PTAT, from 0.68 to 1.57 times its tt 27 °C value, and not the 0.57 to 1.95 of the plan, which assumed the model's −2.4e-3/K.

The law's values at each corner and temperature, from the tables, are listed below in µA.

| Corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 15.55 | 20.00 | 26.65 |
| ss | 13.53 | 17.40 | 23.18 |
| ff | 18.28 | 23.51 | 31.33 |

The bandgap's own rows hold IREF within ±10 % of the law and the supply current, IREF included, within the 0.1 mA that the TIA's op bench charges to VDD. The IREF pin drives an nfet_01v8 diode of 10/1 µm in every bench, standing in for the TIA's bias mirror input.

## 4 Sizes

`wenrix size bandgap --spec specs/bgr.toml` chose the sizes below (views/bgr/sizing.json). Widths and lengths are in µm, and m is the finger count.

| Part | Device | Size |
|---|---|---|
| Mirror M1 to M3 | pfet_01v8 | 5/1, m = 3 each |
| IREF mirror M4 | pfet_01v8 | 5/1, m = 12 |
| Q1, Q3 and Q2 | pnp_05v5_W3p40L3p40 | 1, 1 and 8 |
| R1 | res_xhigh_po_1p41 | 2 × 3.6065 |
| R2 | res_xhigh_po_1p41 | 4 × 16.5602 (R2/R1 = 9.119 at tt 27 °C) |
| Tail | pfet_01v8 | 5/1, m = 6 |
| Input pair | pfet_01v8_lvt | 2/1, m = 70 each |
| First-stage load | nfet_01v8 | 5/1, m = 4 each |
| Second stage | nfet_01v8 | 5/1, m = 4 |
| Second-stage load | res_high_po_1p41 | 44 × 19.77 |
| Miller capacitor | cap_mim_m3_1 | 32 × 32 |
| Zero resistor | res_high_po_0p35 | 2 × 12 |
| Start-up | pfet, nfet | sense 5/1, diode 5/1, sink 5/1 m = 4, pull-up 0.5/20, pull-down 0.5/2 |
| VREF filter | nfet_01v8 gates, res_high_po_0p35 | 8 × 10/7.5 on VR, 2 × (24 × 18.5 and 2 × 10/7.5) |

The sizing works as follows.

- **Branch current:** R1 is units law resistors in series, so the branch current is the law's R1 current over units and the IREF mirror is 2 × units times a branch. The largest current whose predictions hold the vref, iref and idd rows with their margins is taken: one unit (10.2 µA) predicts 0.135 mA at ff 125 °C, two units (5.08 µA) 0.084 mA against a target of 0.09 mA.
- **R2:** R2/R1 makes VREF equal at −40 and 125 °C at tt, from the V_BE of the PNP tables at the branch current of each end. This is the zero of the first-order tempco over the box.
- **Devices:** the mirror takes the fingers that give gm/ID = 14 S/A at tt 27 °C. The pair and its loads start from gm/ID = 15 S/A and grow, the larger share first, until the input offset by Pelgrom from the kit's mismatch coefficients is 2 mV sigma or less. The parts are 1.30 mV from the pair, 1.27 mV from the loads and 0.79 mV from the mirror's current mismatch. Each device carries mult as well as m, because the kit's mismatch divides by sqrt(w l mult), and m alone would give every finger one draw.
- **Miller capacitor:** the least side of the list whose loop bench holds 65° (the limit and a 5° margin) at every corner and temperature in ngspice, found by bisection.
- **Predictions:** VREF, IREF and the supply current are predicted at every corner and temperature from the tables. They include the mirror's channel-length modulation and the amplifier's systematic offset, which drifts with temperature because the second stage's resistor load does not follow the PTAT branch.

## 5 Figures

The figures below are from `signoff run signoff/bgr.toml` on the tree of commit 17277ca, on the schematic. The run ended SIGNOFF OPEN: every ROW/schematic item passed, and only the five own rows of the missing layout were open.

The binding rows at every corner and temperature are listed below.

| Corner | T (°C) | VREF (V) | IREF − law (%) | Supply (mA) | Phase margin (°) | Final state error (%) |
|---|---|---|---|---|---|---|
| tt | −40 | 1.2085 | 0.54 | 0.0425 | 90.4 | 3e-8 |
| tt | 27 | 1.2122 | 1.63 | 0.0529 | 78.4 | 2e-8 |
| tt | 125 | 1.2134 | 3.05 | 0.0688 | 78.6 | 0.022 |
| ss | −40 | 1.2089 | 0.46 | 0.0370 | 98.5 | 4e-7 |
| ss | 27 | 1.2125 | 1.52 | 0.0460 | 84.2 | 4e-7 |
| ss | 125 | 1.2126 | 2.81 | 0.0598 | 83.2 | 0.020 |
| ff | −40 | 1.2078 | 0.62 | 0.0498 | 84.8 | 2e-9 |
| ff | 27 | 1.2118 | 1.75 | 0.0621 | 73.1 | 0.003 |
| ff | 125 | 1.2145 | 3.36 | 0.0810 | 75.1 | 0.023 |

The limits are a VREF window of 1.15 to 1.30 V, ±10 % on IREF, 0.1 mA of supply current, 60° of phase margin and 0.5 % of final state error. The stretch rows are listed below.

| Row | Limit | Measured | Worst at |
|---|---|---|---|
| tempco, box from −40 to 125 °C | ≤ 50 ppm/°C | 24.7 (tt), 19.5 (ss), 33.1 (ff) | ff |
| psrr at 1 MHz | ≥ 40 dB | 29.5 to 33.9 dB, all 9 points below | ff −40 °C |
| startup, 1 µs ramp | ≤ 10 µs | 7.8 to 11.8 µs, 4 of 9 over | ss −40 °C |
| vref_mismatch, 30 samples at tt 27 °C | 1.15 to 1.30 V | 1.159 to 1.258 V, mean 1.214, sigma 25.5 mV | sample 8 |
| iref_mismatch, 30 samples at tt 27 °C | ±10 % | −7.1 to +11.1 %, mean 1.8, sigma 5.0 %, 1 over | sample 22 |

The start-up bench prints a settling time only when the final VREF and IREF of the ramp equal the DC solution's within 0.5 %. The peak supply current during the ramp was 0.46 mA at ss −40 °C, from the start-up kick.

The bandgap also biases the TIA block through the same 1 µs ramp in benches/ramp.sp, with the bgr schematic driving tia_rail and tia_core, dark at code 3. The own rows ramp (final VDDA and core current against the DC solution, at most 0.5 %) and ramp_over (VDDA's peak over its final value, at most 50 mV) are held on the schematic, and stand in signoff/pending by name for the missing bgr layout. The figures below are from `signoff run signoff/bgr.toml` on the tree of commit 58e80b9.

| Corner | T (°C) | Final state error (%) | VDDA over final (mV) | Peak supply current (mA) |
|---|---|---|---|---|
| tt | −40 | 8e-8 | 5e-8 | 1.054 |
| tt | 27 | 7e-8 | 1e-7 | 0.472 |
| tt | 125 | 4e-9 | 5e-8 | 1.088 |
| ss | −40 | 3e-8 | 1e-7 | 1.098 |
| ss | 27 | 4e-8 | 2e-7 | 1.008 |
| ss | 125 | 1e-7 | 3e-7 | 1.167 |
| ff | −40 | 1e-7 | 2e-7 | 1.024 |
| ff | 27 | 9e-10 | 8e-9 | 0.566 |
| ff | 125 | 2e-8 | 5e-8 | 1.035 |

VDDA rises without overshoot at every point, because the amplifier's reference is V_Y through an RC low-pass (doc/tia.md, section 1) and the pass gate is held at VDD until IREF flows. The peak supply current stays below the block's 6 mA limit.

The predictions of the sizing are compared with the same run at tt below.

| T (°C) | VREF predicted (V) | VREF simulated (V) | IREF − law predicted (%) | simulated (%) |
|---|---|---|---|---|
| −40 | 1.2076 | 1.2085 | 0.30 | 0.54 |
| 27 | 1.2124 | 1.2122 | 1.65 | 1.63 |
| 125 | 1.2154 | 1.2134 | 3.35 | 3.05 |

The predicted tempco at tt, the box of a parabola through the three points, is 39.0 ppm/°C against 24.7 ppm/°C simulated. A 2 mV error at one end moves the box figure by 10 ppm/°C, so the prediction is good to a factor of two only.

## 6 Attempts and misses

- **PSRR:** the loop's own rejection at 1 MHz is poor, because the Miller capacitor ties VG to the first stage's output, which is referred to VSS, while the mirror needs VG to follow VDD. The VR capacitors and the two RC sections add about 23 dB. Three designs were simulated.
  1. A pair of 38 µm with a 0.5 pF Miller capacitor gave 33.6 to 35.4 dB at tt 27 °C, ss −40 °C and ff −40 °C.
  2. The same pair with twice the tail current and a 0.8 pF Miller capacitor gave 36.1 to 39.9 dB at six points.
  3. The present pair of 140 µm, sized for its offset, needs 2 pF of Miller capacitance and gives 29.5 to 33.9 dB.
  A larger filter trades start-up time for rejection at a fixed branch current, since both scale with the capacitance over the current. The mirrors are not cascoded. At 1 MHz the VREF branch's current follows the core current that the loop holds, and source degeneration of every mirror device (50 kΩ, a 4-fold cut in gm) left the rejection unchanged in an early design, because the loop then held the current with the same error. A cascode would not remove that error either. The second design gave an IREF sigma of 8.4 % over 30 mismatch samples, so the offset budget was kept and the row stays unmet.
- **Start-up:** the kick pulls VG to 0.4 V and IREF to about 200 µA, the slow loop overshoots VG to cut-off, and the kick fires a second time. The core holds at about 5 µs and the filter settles VREF about 6 µs later. A weaker pull-down (1/0.5 to 0.5/2 µm) removed a relaxation oscillation at ss −40 °C, and a smaller VR capacitance gained 0.3 µs for 3 dB of PSRR.
- **Mismatch:** one of 30 samples has IREF 11.1 % over its law. The amplifier's offset budget of 2 mV sigma is 3.7 % of IREF, and R1 and the IREF mirror add their own mismatch.
- **Tempco prediction:** only to a factor of two (section 5).

## 7 Simulator notes

- **res_xhigh_po in ngspice:** the kit's model is a behavioural resistor whose voltage coefficient turns the resistance negative past some tens of volts. Newton's steps from zero can land there: the first op of the core put VB at −2668 V and drew 5.8 mA at ff 125 °C, a node held only by a res_xhigh_po and a capacitor ran away in a transient, and gmin stepping overflowed in the expression at some temperatures and mismatch samples. The design keeps res_xhigh_po for R1 and R2 only, and every other resistor is res_high_po, which the kit models as a plain resistor.
- **Nodesets:** the schematic carries a nodeset of every node of the core chains and the amplifier at the tables' bias at tt 27 °C, which sizing.json lists under bias. The start-up bench's transient starts from 0 V and is not helped by them.
- **gmin:** signoff/bgr.toml sets gmin = 1e-13, with which every operating point of every bench and of the 30 fixed mismatch samples reached the physical solution. A random draw of 100 samples left one false point and one overflow (section 8). With the default, the op at ss −40 °C settled at VREF = −2583 V and the temperature bench overflowed at some points, and with 1e-15 one temperature point at tt settled on a wrong solution. This setting was found by trial, and a change to the cell can need another.
- **Integration:** the start-up bench uses Gear integration, because the trapezoidal rule left IREF through its ammeter 1 to 2 % off the DC value at ss −40 °C while every node voltage agreed to seven digits.
- **Temperature bench:** temp.sp solves one operating point every 5 °C, each from the nodeset, because a dc sweep of temperature stepped into the overflow at ss.
- **Ramp bench and the extracted tia:** the ramp bench solves bgr together with the extracted tia, and Magic names the pieces of the extracted nets differently from one extraction of the same GDS to the next, so the order of the equations changes from run to run. The CI run of commit 35e0934 voided ramp at tt 125 °C: direct Newton failed, dynamic gmin stepping overflowed in the body of R1 ("out of range for ^"), and true gmin stepping then reached the physical point, but the error line voids the run. Its op was solved again at all nine points on 50 netlists with the device lines of each subcircuit shuffled by fixed seeds, and on the CI's and one local extraction. The table below gives the runs with an error or a false point.

| Deck variant | Op runs | With an error | False point |
|---|---|---|---|
| ramp.sp as committed (ammeters on the bgr side, law stand-in) | 450 | 3 | 0 |
| ramp.sp of commit 0c72cb2 (no ammeters, no stand-in) | 450 | 2 | 0 |
| tia behind its own ammeter, bgr straight on VDD | 450 | 2 | 0 |
| KLU in place of SPARSE | 378 | 2 | 1 (VREF 0.696 V) |
| gmin = 1e-14 | 252 | 0 | 2 (VREF 2.829 and −1307 V) |
| gmin = 1e-12 | 198 | 13 | 1 (VREF 0.696 V) |
| spice3 gmin stepping (gminsteps = 10) | 198 | 9 | 0 |
| source stepping only (gminsteps = 0) | 198 | 1 | 13 (VREF 0.322 V) |
| rshunt = 1e12 | 198 | 0 | 1 (VREF 1.788 V) |
| nodesets of 1.6 V on RAIL and VDDA | 198 | 13 | 0 |

No variant was better than the committed deck within these counts, so the deck stays as it is. With about 3 voided runs in 450, a sign-off run of its nine points is voided about once in 17 runs. Nodesets that follow the corner and temperature belong to the bandgap's second design.

## 8 Physical state

A solution of the bandgap can sit inside the VREF and IREF windows while a node of the core is far beyond the rails and the supply current is reversed (Design review of the plan, section 4, F1). Every bench that instantiates bgr therefore writes the DC operating point that its figures come from to state.raw, as an ascii raw file, and `python3 -m wenrix.state` reads it as the bench's post script. It takes every vector of type voltage in the plot, so no list of nodes has to follow the sizing. The conditions that it judges in each solution are listed below, with the limits that the post script takes as arguments in signoff/bgr.toml.

| Condition | Holds when |
|---|---|
| Nodes | every node voltage within −0.1 V and VDD + 0.1 V |
| Supply | the bandgap's own supply current within 0 and 0.2 mA, twice the idd row |
| IREF | IREF through VIR within 0.5 and 2 times the law through VLAW |
| VREF | VREF within 1.15 and 1.30 V, the vref row's window |

The figure state_broken is the number of broken conditions summed over the bench's solutions. The post script also prints the worst value of each quantity, the one with the least margin to its window (state_node_v, state_idd_ma, state_iref_ratio, state_vref_v), and a note that names each broken condition. A missing or garbled raw file, a plot that is not an operating point, a missing vector or another count of solutions than the bench solves is an error, and the run then gives no figure.

The solutions that each bench writes are listed below.

| Bench | Solutions | Supply current |
|---|---|---|
| op | the operating point | −i(VDD) |
| temp | 35, one every 5 °C from −40 to 125 °C and 27 °C again | −i(VDD) |
| psrr | an op before the ac analysis | −i(VDD) |
| startup | the DC solution at full VDD that the ramp is compared with | −i(VDD) |
| loop | an op before the two ac analyses | −i(VDD) |
| ramp | the DC solution at full VDD | i(VBGR), an ammeter in the bandgap's own supply |

The binding rows state_op, state_psrr, state_startup, state_loop and state_ramp hold state_broken at 0 at every corner at −40, 27 and 125 °C, state_temp at every corner, and state_mismatch on the 30 fixed mismatch samples of the op bench. Each is held on the schematic and stands in signoff/pending by name for the missing layout.

`signoff run signoff/bgr.toml` on the tree of commit 2e68641 ended SIGNOFF OPEN with every state row met on the schematic. state_broken was 0 at every point of every bench and on all 30 samples. Over the nine points the supply current ran from 0.0370 to 0.0810 mA, IREF from 1.0046 to 1.0336 times the law and VREF from 1.2078 to 1.2146 V, and the worst node of every solution sat on a rail. On the 30 samples VREF ran from 1.159 to 1.258 V (sigma 25.5 mV) and IREF from −7.1 to +11.1 % of the law (sigma 5.0 %, sample 22 over).

The random draw `signoff sim signoff/bgr.toml op --samples 100 --seed 20261221` on the same tree, at tt 27 °C, gave the samples below, which the state row refuses.

| Sample | VREF (V) | IREF / law | Supply (mA) | state_broken | Reading |
|---|---|---|---|---|---|
| 612210057 | 1.787 | 40.2 | 6.40 | none printed | ngspice overflowed in the body of R2 during the first Newton step; the run is void, and the op it printed after gmin stepping has nodes at 2.8e15 V |
| 612210098 | −2716.78 | 0.103 | −0.351 | 4 | false point, nodes at −5.6e15 V |
| 612210032 | 1.139 | 0.896 | 0.047 | 1 | physical, VREF below its window |
| 612210073 | 1.145 | 0.881 | 0.046 | 1 | physical, VREF below its window |

Over the 98 samples other than 612210057 and 612210098, IREF had a sigma of 6.0 % with 10 outside ±10 % (−11.9 to +19.4 %), and VREF a sigma of 33 mV with 2 below 1.15 V and none above 1.30 V. The IREF spread stands in signoff/pending as wenrix:stretch:bgr_iref_mismatch.

The temperature bench's starts are on a knife edge. With the law stand-in placed before the cell and no further nodeset, tt 20 °C settled at VREF = 0.714 V, a supply current of −4.70 mA and IREF at 0.089 times the law, which state_temp refused and which read as a tempco of 2497 ppm/°C. With the stand-in after the cell, ss −35 °C overflowed in the body of R1 and the run was void. temp.sp therefore holds IREF at the diode's bias with a nodeset of 0.7 V, with which all 105 points reached the physical solution in either order. Nodesets that follow the corner and temperature belong to the bandgap's second design.
