# Device tables

## 1 Design

`wenrix lut` sweeps the devices that the sizing needs in batch ngspice and stores their small-signal figures as numpy tables, one compressed file per kit, corner and temperature (build/lut/sky130_tt_27.npz, sky130_ss_m40.npz and so on). One ngspice process serves each corner and temperature, with one thread, in its own run folder, and a pool runs at most as many processes as there are cores. The corners are those of the sign-off: tt, ss with resistors and capacitors high, and ff with them low. The kit pairs its passive corners with typical transistors only, so the tables write out the kit's corner section with the passive parameter files exchanged.

Each file also holds its grid, its corner and temperature and the ngspice version. The files are not committed. CI builds them from source before the tests.

## 2 MOS grid

Every MOS device is swept over V_GS from 0 to 1.8 V in 25 mV steps, V_DS from 0.05 to 1.75 V in 0.1 V steps and V_SB of 0, 0.4 and 0.8 V, at the lengths below. The V_SB rows serve the gain switches, whose source sits near the trip point. In them the V_GS of nfet_01v8_lvt at 1 µA/µm rises by 73.7 mV from V_SB 0 to 0.8 V at L 0.15 µm (tt 27 °C, printed by the threshold test of `python3 -m pytest -s tests/test_tables.py` on the commit that brought this sentence). For PMOS devices the voltages are magnitudes and the currents are positive. Each length is checked against the kit's model bins before any run.

| Device | Lengths (µm) | Finger width (µm) | Use |
|---|---|---|---|
| nfet_01v8 | 0.15, 0.25, 0.5, 1.0 | 5 | inverter core |
| pfet_01v8 | 0.15, 0.25, 0.5, 1.0 | 5 | inverter core |
| nfet_01v8_lvt | 0.15 | 2 | gain switches |
| pfet_01v8_lvt | 0.35, 0.5, 1.0 | 2 | bandgap amplifier |

The swept finger carries the drain and source junctions of an inner finger of the layout's rows, each half of a contacted strip 0.28 µm wide: AD = AS = 0.14 W and PD = PS = W + 0.28 µm, as Magic extracts them.

## 3 Stored figures

The figures at each grid point are listed below.

| Figure | Unit | Source |
|---|---|---|
| I_D | A | drain terminal current of a DC sweep |
| gm, gds, gmb | S | real part of the terminal admittance at 1 kHz |
| C_gg, C_gd, C_dg, C_dd | F | imaginary part of the terminal admittance at 100 MHz, divided by ω |
| C_gs | F | from C_gg, C_gd and the body-driven C_gb by charge conservation |
| S_id | A²/Hz | drain thermal noise at 100 MHz by .noise, without its 1/f part |

The conductances come from the terminals, because the model's own operating-point values leave out the kit's series diffusion resistance and read about 3 % high. They are taken at 1 kHz, because at 100 MHz the real parts carry RC terms of about 1e-10 S that would swamp an off device's conductance. Each bias point's capacitances come from three copies of the device in one circuit, one driven at the gate, one at the drain and one at the body.

S_id is stored on a coarser grid of its own, V_GS in 0.1 V steps and V_DS of 0.3, 0.9 and 1.5 V, because each point costs a .noise run. The reader derives gm/ID, fT = gm / (2π C_gg), γ = S_id / (4kT gm) and gm/gds.

The tables also hold V_BE of pnp_05v5 (the 3.4 µm square cell) against emitter current from 10 nA to 100 µA, the resistance of res_high_po and res_xhigh_po of 1.41 µm width at lengths from 1 to 32 µm, and the capacitance of square cap_mim_m3_1 plates from 2 to 20 µm.

## 4 Reader

wenrix/tables.py reads one file and looks figures up by device, length, V_GS, V_DS and V_SB, interpolating linearly in the voltages and in log L, and scaling by width. A lookup by gm/ID returns the V_GS and the other figures at that density. A point outside the grid, a missing file, a garbled file or a missing key is an error, never an extrapolation or a zero.

## 5 Limits

The limits of the tables are listed below. Each figure was printed by `python3 -m pytest -s tests/test_tables.py` or read from the tables of `make lut`, both on the commit that brought this sentence, at tt 27 °C unless the row says otherwise.

| Limit | Effect |
|---|---|
| The lengths are few. | Between grid lengths I_D is up to 22.1 % off (L 0.35 µm, V_GS 0.5 V) and gds up to 29.3 % (L 0.2 µm, V_GS 0.5 V), for nfet_01v8 at L 0.2, 0.35 and 0.7 µm, V_GS 0.5 to 1.2 V and V_DS 0.95 V against a direct run. The test fails above 25 % and 35 %, and the sizing stays on grid lengths. |
| S_id holds no flicker noise. | At L 0.15 µm, V_GS 0.9 V and V_DS 0.9 V the flicker noise density of nfet_01v8 is still 2.6 times its thermal density at 100 MHz, so a noise integral from 10 kHz needs its own allowance. For pfet_01v8 at the same bias it is 0.01 times. |
| C_gd of pfet_01v8 at L 0.15 µm | reaches −0.154 fF for one 5 µm finger in the ff tables at every temperature (least value over the grid). The tables take it from the AC admittance, so this is the kit model's own value; no second run checks the ff tables. |

## 6 Cross-checks

tests/test_tables.py compares the tt 27 °C tables with second simulations that it runs itself, each a separate ngspice run with its own circuit. The core devices are checked at L 0.15 µm, V_GS 0.9 V and V_DS 0.95 V (0.9 V on the noise grid), and the switch device on, in triode, at V_GS 1.0 V, V_DS 0.05 V (0.3 V on the noise grid) and V_SB 0.8 V. The checks, their limits and the largest difference printed by `python3 -m pytest -s tests/test_tables.py` on the commit that brought this sentence are listed below.

| Figure | Devices | Compared with | Limit | Measured |
|---|---|---|---|---|
| I_D, gm, gds | nfet_01v8, pfet_01v8 (V_BS 0.4 V), nfet_01v8_lvt (V_SB 0.8 V) | a direct DC run with finite differences | 1 % | within the limit |
| I_D, gm between grid values of V_GS, V_DS and V_SB | nfet_01v8 | a direct DC run | 2 % | within the limit |
| V_GS for a gm/ID of 12 | nfet_01v8 | the gm/ID that a direct run gives at that V_GS | 1 % | within the limit |
| C_gg, C_gs, C_gd, C_dg, C_dd | nfet_01v8, pfet_01v8, nfet_01v8_lvt | an AC admittance run of a four-finger device at 100 MHz | 5 % | below 0.005 % for each |
| S_id | nfet_01v8, pfet_01v8, nfet_01v8_lvt | the thermal part of a single-device .noise run at 100 MHz | 1 % | below 0.005 % for each |
| γ | nfet_01v8, pfet_01v8 | 4kT gm γ from the same .noise run, gm from its admittance | 1 % | 0.02 % and 0.05 % |
| γ | nfet_01v8_lvt | the same; the table's gm is interpolated between V_DS 0.25 and 0.35 V in triode | 3 % | 1.94 % |
| pnp_05v5 V_BE at 1 µA | | a direct run | 2 mV | within the limit |
| res_high_po, res_xhigh_po, cap_mim_m3_1 | | the kit's models in a direct run | 1 % | within the limit |

pfet_01v8_lvt has no cross-check yet. Its tables feed only the bandgap amplifier, which is not sized.

`make lut` took 94 s of wall time on 8 cores for the nine files on the commit that brought this sentence, and each file holds 3.1 to 3.3 MB. CI prints the step's time on its own machine.
