.. ==============================================================================
.. doc/design_review.rst        findings on the plan and what covers each
.. ==============================================================================

=============
Design review
=============

1 Scope
=======

The plan of the TIA, its rail and its bandgap was reviewed before any design work, and the findings below
changed it. Each row gives the failing case, its severity, the fix now in the design or the reason for none,
and the test or sign-off run that covers it. A row whose test does not exist yet names the step that will
build it. Severity is high where a binding row, the sign-off or CI breaks, medium where a stretch row or a
required feature breaks, and low for a margin risk.

2 Findings of the first review
==============================

The findings R1 to R13 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single-pole loop model gave 1.18 dB peaking and 3.83 GHz at tt 27 °C, code 3, where the schematic
       gave 0.25 dB and 3.34 GHz, and hid a sign change of Z_T at code 0.
     - high
     - A two-node nodal model with the inverter's admittances and C_gd as a feedback element.
     - Built in wenrix/tia.py, with the switches at their V_SB, the resistor body capacitance and a wiring
       allowance. tests/test_tia_model.py holds Z_T(0) and bandwidth within 5 % of the ngspice schematic
       at tt 27 °C at every gain code, and peaking within 5 % or 0.02 dB, whichever is larger. The sizing
       simulates its choice at each row's worst corner and takes the next candidate on a miss.
   * - R2
     - Table capacitances of a single finger with AD = AS = 0 left out the junctions and disagreed with the
       AC admittances by over 20 %.
     - high
     - Tables from an AC admittance run of a unit finger with the layout generator's AD, AS, PD and PS.
     - tests/test_tables.py compares C_gg, C_gs, C_gd, C_dg and C_dd of the tt 27 °C tables with an AC
       admittance run of a four-finger device at 100 MHz, within 5 %, for nfet_01v8, pfet_01v8 and
       nfet_01v8_lvt. It also compares S_id with a .noise run of each of the three devices, within 1 %, and
       γ within 1 % for the core devices and 3 % for the switch. pfet_01v8_lvt is not cross-checked. The
       largest differences are in doc/lut.md, section 6.
   * - R3
     - The noise prediction used b2 and b3 at the −3 dB bandwidth, 26 to 190 % above the bench's integral.
     - medium
     - Predict the bench's own integral from 10 kHz to 1 GHz with both halves.
     - tests/test_tia_model.py holds the model's integral within 10 % of .noise on the schematic at
       tt 27 °C. The stretch row noise_prediction compares the prediction in views/tia/sizing.json with
       the extracted noise bench (doc/size_tia.md, section 4).
   * - R4
     - A core of 36 µA passed every linear row and gave 11.1 % THD at code 0, ss −40 °C.
     - high
     - Cores sized for about 150 µA or more per inverter at ss −40 °C, and gm R_F ≥ 3 at the low gain.
     - `wenrix size tia` estimates THD at every corner from the static transfer and an FFT, and the
       binding row thd is measured by benches/tran.sp on the extracted netlist. tests/test_tia_model.py
       holds the estimate within 25 % of tran.sp at tt 27 °C and within 10 % at ss −40 °C with the wiring
       allowance, both at code 0, and tests/test_benches.py holds tran.sp within 0.1 point of a numpy FFT
       and of ngspice's fourier on the same waveform, and against waveforms with known harmonics up to
       the tenth.
   * - R5
     - Two binary legs cannot reach four evenly spaced gains.
     - medium
     - Three legs and a 2-to-3 thermometer decoder.
     - Built in tia_core. The extracted ac bench measures Z_T at each gain code.
   * - R6
     - A transmission gate near the trip point barely conducts, and its capacitance cut code 3 bandwidth
       from 1.19 to 0.92 GHz.
     - high
     - NMOS switches of nfet_01v8_lvt driven to VDD, their capacitance in the circuit.
     - Built in tia_core. The extracted bw row at every gain code under `signoff run`. The tables hold
       nfet_01v8_lvt at V_SB of 0, 0.4 and 0.8 V, and tests/test_tables.py checks that its threshold rises
       with V_SB by 50 to 400 mV at 0.8 V. It printed 73.7 mV at tt 27 °C in `python3 -m pytest -s
       tests/test_tables.py` on the commit that brought this sentence.
   * - R7
     - The table grid asked for pfet_01v8_lvt at L = 0.15 µm, which the kit does not model.
     - high
     - A length grid per device from the kit's bins, checked before any run.
     - tests/test_lut.py asks `lut.build` for pfet_01v8_lvt at L = 0.15 µm and at 0.34 µm, just below the
       bin edge, and must get an error of one line that names the device and the length, with no output
       folder written. Every grid length is checked against the kit's bins. CI prints the lut step's time.
   * - R8
     - IREF spans 0.57 to 1.95 of its typical value, and the rail saturates at the cold corners.
     - medium
     - IREF taken from the bgr schematic, and the core sized to meet every row with a saturated rail.
     - Built in the block tia. `wenrix size tia` evaluates the rail at every corner and temperature with
       IREF from the law on the tables' res_xhigh_po, and at 0.9 and 1.1 times it, and writes each point's
       state to views/tia/sizing.json (rail_states). op.sp prints V_Y, VDDA and the headroom on the extracted
       tia at every corner and temperature, and the binding rows hold there (doc/tia.md, sections 4 and 5,
       run of commit dcd99f4). The cold corners sit in the triode band rather than saturated (V1).
   * - R9
     - R_F of res_high_po is 0.83 of nominal at ff −40 °C, 1.65 dB against a 1.5 dB margin.
     - high
     - R_F of res_high_po with the kit's own corner and temperature values.
     - The zt_high row on the extracted netlist at every corner and temperature under `signoff run`.
   * - R10
     - The bandgap sizing reads pnp_05v5 data that no step writes.
     - high
     - A pnp_05v5 sweep in the tables.
     - The tables hold V_BE of pnp_05v5 against emitter current at every corner and temperature, and
       tests/test_tables.py checks its sense and units against the kit. `wenrix size bandgap` reads them
       for the branch current and R2/R1, tests/test_bandgap.py checks both against a hand calculation from
       the tables that `wenrix lut` writes, and the bgr benches run on the sized schematic in CI
       (doc/bgr.md).
   * - R11
     - A single-stage error amplifier leaves the saturated rail sagging, and THD rises from 4.2 to 11 %.
     - high
     - A two-stage error amplifier that swings to VSS, and a pass device sized with its gate at VSS.
     - Built in tia_rail: an NMOS pair with an lvt PMOS mirror, an lvt PMOS second stage with an NMOS
       sink, Miller compensation with a zero resistor, and a pass device of 8 fingers that drops 18.9 mV
       with its gate at VSS at the ss −40 °C dark load. The own rows loop_pm (at least 45°) and
       loop_step hold on the extracted cells at every corner and temperature at IREF 0.9, 1 and 1.1 times
       the law (least margin 55.96° at ff 27 °C, 0.9), and thd holds at ss −40 °C on the extracted tia
       with its regulator (3.20 %, 3.50 % at 0.9 times the law). Stability into the saturated state was
       checked on the schematic only (V1).
   * - R12
     - Halving the input width may not fail bandwidth once distortion sets the current.
     - high
     - The effect of each fault is computed before it is planted, and a fault that is not caught stays
       listed as a miss.
     - `wenrix size tia` computes both sizing faults with the model at every corner and temperature and
       writes them to sizing.json (faults). The model put the halved width at 0.995 GHz at ss −40 °C,
       code 3, and the fault input_width_halved failed spec:bw after extraction at 0.980 GHz there, so
       it is caught, by 2 %. rf_halved failed zt_high at 54.14 dBΩ (ff −40 °C). Both are [[fault]]
       entries of signoff/tia.toml (doc/tia.md, section 12).
   * - R13
     - The CI step budgets had no slack.
     - low
     - Budgets restated to 45 minutes.
     - .ci/run prints the time of each step.

3 Cases of the second review
============================

A second reading of the plan and the specification raised three cases, none simulated by the reviewer.
They are listed below with what the design now does about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule
     - Status
   * - S1
     - An unstable VDDA regulator at ff 125 °C passes every bench, because op, ac, noise and dc linearise
       about the DC point, tran.sp is too short for the oscillation to grow, and OUTP − OUTN cancels the
       rail's movement.
     - The rail loop gets a gating bench on the extracted tia at every corner and temperature: loop phase
       margin of at least 45° and the VDDA response to a load step over several loop time constants.
     - Built. benches/loop.sp breaks the loop at FB on the extracted tia_core and tia_rail, joined in the
       bench as in the top cell, prints the margin at the first unity crossing (no crossing is an error)
       and the VDDA response to a load step of 10 % of the dark load over 30 loop time constants. The own
       rows loop_pm and loop_step gate at every corner, temperature and IREF scale. tests/test_rail.py
       holds the crossover within 20 % of a hand estimate at tt 27 °C and ff 125 °C (12.08 against 11.22
       MHz and 16.51 against 15.02 MHz on the schematic). The top cell's wiring between the two cells is
       not in the loop bench.
   * - S2
     - A bias chain that starts into a wrong state (VREF held at 0.6 V) counts as settled, since the
       start-up figure is measured against the bench's own final value.
     - startup.sp fails unless the final VREF equals the DC solution's, and a gating supply-ramp bench with
       bgr driving tia checks the final IREF and VDDA at every corner and temperature.
     - Half built. benches/startup.sp prints state_err_pct, the larger of the final VREF's and IREF's
       departure from the DC solution, and prints no settling time above 0.5 %; the own row start holds it
       to 0.5 % at every corner and temperature. tests/test_bgr_benches.py runs the bench on a stand-in
       that settles at 0.6 V against a DC solution of 1.2 V and finds no settling time. The ramp with bgr
       driving tia is benches/ramp.sp under signoff/bgr.toml: the own row ramp holds the final VDDA and
       core current to 0.5 % of the DC solution, on the schematic at every corner and temperature (at
       most 1.5e-7 % in the run of commit 58e80b9), pending by name as bgr:spec:ramp for the missing bgr
       layout.
   * - S3
     - Only code 3 has a limit, so legs that leave codes 1 and 2 within 0.3 dB of code 3 pass every row.
     - The project's own row gain_step in signoff/tia.toml: midband Z_T rises by at least 2 dB from each
       code to the next, on the extracted netlist at every corner and temperature (benches/steps.sp).
       `wenrix size tia` takes the same least step, with a 0.5 dB margin, as a constraint.
     - Fixed. The sizing solves the legs for steps of 3 dB at tt 27 °C and predicts a least step of
       2.84 dB at ss 125 °C. After extraction the least step is 2.82 to 3.29 dB over the corners
       (doc/tia_core.md, section 5). tests/test_size.py sizes legs for 1.98 and 2.3 dB steps and checks
       that the row fails and holds.

4 Findings on the bias interface
================================

After the TIA core first went through sign-off on an ideal VDDA, the interface between the TIA, its rail and
the bandgap was reviewed again (Design review of the plan, section 3). The findings R14, R15 and B1 to B4 are
listed below in the form of section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A TIA bench that instantiates the bandgap schematic fails every row for want of a bgr layout, even
       where the schematic meets them, so the TIA cannot be signed off before the bandgap is drawn.
     - high
     - The blocks meet at a written interface. The TIA benches take IREF from a stand-in that follows
       M U_T ln 8 / R1(corner, T) on a kit res_xhigh_po, and charge a 0.1 mA bandgap budget to VDD. The
       bandgap's own rows hold it within ±10 % of that law and within the budget.
     - Half built. signoff/bgr.toml holds the rows iref (±10 % of the law, measured beside the law's
       stand-in views/bgr/iref_law.spice) and idd (0.1 mA with IREF) on the bgr schematic at every corner
       and temperature; the worst are 3.36 % and 0.081 mA at ff 125 °C (doc/bgr.md, section 5). Every TIA
       bench supplies VDD only, takes IREF from the stand-in times iref_k and draws the 0.1 mA budget
       from VDD, and op.sp closes the idd row. tests/test_bgr_benches.py holds the stand-in's IREF within
       3 % of the bgr schematic's at tt 27 °C (20.010 against 20.336 µA).
   * - R15
     - The bandgap's locked limits hold stretch rows only, so a bandgap sign-off built on them alone ends
       in an error for want of a measured binding row.
     - high
     - signoff/bgr.toml adds the project's own binding rows: the VREF window, the IREF law, the supply
       budget, the final state after start-up and the supply ramp with tia. Each is listed in pending by
       name as bgr:spec:ROW, and its schematic item gates.
     - signoff/bgr.toml includes the locked limits and adds the binding rows vref, iref, idd, start and pm,
       each listed in pending as bgr:spec:ROW while its ROW/schematic item gates. `make check` runs
       `signoff run signoff/bgr.toml` after the TIA's, and it ends SIGNOFF OPEN with every schematic item
       passing. The ramp with tia is not built yet (S2).
   * - B1
     - The bandgap is left undrawn in the first release, so its rows stay pending, and a release admits
       pending rows only where they are shown out of reach. No release could ever be cut.
     - high
     - No release is cut before the bandgap is drawn and the next release's items are built. The TIA is
       signed off alone with `--release` as soon as its own rows allow.
     - The pending list, which CI prints after the sign-off steps. It holds tia:spec:idd*, the bgr:spec
       rows of the undrawn bandgap and its unmet stretch rows today, and no release is cut while it holds a
       row.
   * - B2
     - With 0.5 mA per inverter at tt 27 °C and IREF from the law, schematic runs of the built core left a
       headroom VDD − V_Y of 161 mV at tt 27 °C and 164 mV at ss 125 °C, down to 40 mV at ss 27 °C, and
       15 to 24 mV less with IREF 10 % high. The bias source is then in triode, and neither rail state of
       the model holds.
     - medium
     - A third rail state in the model. The rail regulates only where VDD − V_Y is at least 200 mV at
       IREF + 10 % (about 0.36 mA per inverter at tt 27 °C for this core). op.sp prints the headroom, and
       own rows run at 0.9 and 1.1 times the law.
     - Built. rail.py models the three states, op.sp prints the headroom, and the own rows idd_iref,
       bw_iref and thd_iref run at 0.9 and 1.1 times the law. With IREF 10 % high the extracted headroom
       is 206 mV at tt 27 °C and 212 mV at ff −40 °C, so both regulate, and 50 to 131 mV at ss −40 °C,
       tt −40 °C and ss 27 °C, which sit in the triode band (doc/tia.md, section 4). tests/test_rail.py
       holds the model's state, V_Y and VDDA against op.sp at tt 27 °C and ss −40 °C.
   * - B3
     - The overshoot cap of VDD − 0.1 V, 1.70 V, lies below the saturated rail of 1.72 to 1.75 V at
       ss −40 °C, ss 27 °C and tt −40 °C, and the ramp bench printed final values only. Unless the pass
       gate is held off while IREF is absent, VDDA rises with VDD at power-up and the inverters draw
       5.8 mA at ff 125 °C, a current that no DC figure in the dark can show.
     - medium
     - Overshoot is measured from the final VDDA and held to 50 mV. The ramp bench prints the peak VDDA
       over its final value and the peak supply current, and the pass gate is held off until the bias is
       valid.
     - Built. A long PMOS keeper holds the pass gate at VDD until the mirror's sink carries current, and
       the amplifier's reference is V_Y through an RC low-pass, so an IREF glitch at start-up does not
       reach VDDA. The own row ramp_over of signoff/bgr.toml holds VDDA's peak over its final value to
       50 mV, on the schematic at every corner and temperature: at most 3e-7 mV, with a peak supply
       current of 0.47 to 1.17 mA (run of commit 58e80b9, doc/bgr.md, section 5). Pending by name as
       bgr:spec:ramp_over for the missing bgr layout.
   * - B4
     - On the schematic at ss −40 °C, code 0, with 400 µA p-p at 100 MHz, THD rises from 1.26 % at a
       VDDA of 1.750 V to 3.80 % at 1.700 V, as the inverter current falls by about 10 % for every 10 mV.
     - low
     - The pass device is sized for about 20 mV of drop at the ss −40 °C dark load, the whole rail drop
       is budgeted within the 50 mV, and THD at ss −40 °C is signed off with the drawn regulator.
     - The pass device takes the fewest fingers within 20 mV with its gate at VSS at the ss −40 °C dark
       load (8 fingers, 18.9 mV). THD at ss −40 °C is judged on the extracted tia with its regulator:
       3.20 %, and 3.50 % at 0.9 times the law (run of commit dcd99f4). The rail does not saturate there:
       the bias source's triode sets VDD − VDDA at 54.9 mV, 4.9 mV over the plan's 50 mV budget (V1).

5 Review of the regulated rail
==============================

The rail tia_rail and the top cell tia are a new topology, so one reviewer who had not seen them tried to
break the schematic with worked cases and small ngspice runs, before the sizing picked the present core.
The findings V1 to V7 are listed below in the form of section 2. Numbers marked hand-sized are from the
first rail of commit 356cac0 (12 + 8 core fingers, a bias inverter of single 3 and 2 µm fingers); the
others are from the present design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - No point saturates. At ss −40 °C the bias source runs in triode and sets the whole drop: VDD − V_Y
       was 44.5 mV on the hand-sized rail, with a sigma of 6.0 mV over 30 mismatch samples, so about
       62 mV at 3 sigma, against the plan's 50 mV for the saturated rail. A model that took these corners
       as saturated would predict VDDA 25 mV high.
     - medium
     - The model and the documents take the cold corners as the triode band, as they are, and the pass
       device is still sized for 20 mV with its gate at VSS. Doubling or tripling the reference and
       source fingers at the same ratio cut VDD − V_Y at ss −40 °C only from 56 to 51 and 48 mV on the
       schematic, so the source stays at 8 : 16 fingers. THD, which the budget protects, keeps its
       margin.
     - tests/test_rail.py holds the model's state and VDDA against op.sp at ss −40 °C (triode, within
       6 mV). The extracted VDD − VDDA at ss −40 °C is 54.9 mV, and THD there is 3.20 % against 5 %
       (doc/tia.md, sections 4 and 5).
   * - V2
     - Five of nine points lie in the triode band with IREF 10 % high on the hand-sized rail, tt 27 °C
       among them, against the plan's hope that 0.36 mA per inverter would regulate there.
     - low
     - The sizing reports each point's state, and the datasheet gives them as they are.
     - views/tia/sizing.json (rail_states) and doc/tia.md, section 4. In the present design tt 27 °C
       and ff −40 °C regulate (206 and 212 mV extracted at IREF 1.1 times the law), and tt −40 °C,
       ss −40 °C and ss 27 °C sit in the triode band.
   * - V3
     - The hand-sized bias inverter was one narrow finger of each device, 3 and 2 µm, in other model bins
       than the core's 5 µm fingers: the core-to-bias current ratio ran from 16.6 to 23.5 against 20, and
       its mismatch gave a core current sigma of 7.2 % at tt 27 °C.
     - medium
     - The bias inverter is made of the core's own 5 µm fingers, a quarter of each device (N = 4), and
       the bias source's finger count sets the current instead of N.
     - tests/test_rail.py: the model's V_Y within 6 mV and supply current within 5 % of op.sp on the
       schematic at tt 27 °C and ss −40 °C (0.1 and 3.6 mV found). The mismatch of the present bias
       inverter was not sampled again.
   * - V4
     - The tia cells gave multi-finger devices m but no mult, so a mismatch sample drew one finger's
       spread for the whole device: the dark offset's sigma read 5.5 mV against 1.46 mV with mult.
     - medium
     - netlist.py renders mult = m on every multi-finger device of tia_core and tia_rail. LVS passes with
       it.
     - views/tia/tia_core.spice and tia_rail.spice; `signoff run signoff/tia.toml` passes lvs. The offset
       row (benches/dc.sp, 30 samples on the extracted tia) reads it: a sigma of 2.33 mV against the
       Pelgrom estimate of 2.63 mV (doc/tia.md, section 9).
   * - V5
     - The transimpedance at ff −40 °C fell to 61.31 dBΩ on the rail, inside the 1.5 dB sizing margin, for a
       core sized at a fixed 1.75 V.
     - high
     - The sizing evaluates every point at the rail's VDDA and picks the core again.
     - The zt_high row after extraction: 61.60 dBΩ at ff −40 °C (doc/tia.md, section 5).
   * - V6
     - The reference filter set the start-up time: VDDA came within 5 mV only after 20 to 34 µs, and a
       40 µs ramp bench would have failed the 0.5 % final state at ss 125 °C.
     - low
     - The filter resistor was halved to 10 µm, and the ramp bench runs 100 µs.
     - The own row ramp: at most 1.5e-7 % on the schematic at every point (doc/bgr.md, section 5).
   * - V7
     - The cold corners follow VDD through the bias source's triode, so a supply 5 % low costs linearity:
       THD at ss −40 °C, code 0, is 7.45 % at VDD = 1.71 V on the schematic of the present design.
     - low
     - None in the design. The specification holds VDD at 1.8 V, and the datasheet states it as a
       condition of use.
     - doc/tia.md, section 8, with the run that gave the figure.

The reviewer also checked and found sound: the loop's margin over all nine points at IREF 0.9, 1 and 1.1
times the law (63.8 to 88.0° on the schematics committed while the review ran) and into the saturated state with an extra load
at ss −40 °C (89.7 and 105°); load steps of 100 µA and 1 mA; the amplifier's input range at ss −40 °C and
ff 125 °C; the keeper's current of 1.2 to 1.6 µA and the pass gate's low level; power-up with IREF late,
early, doubled for 4 µs and with ramps from 1 ns to 1 ms, with VDDA never above its final value; THD with
the rail over 300 periods against the bench's three; and the supply current at every corner and scale. No
layout or extraction was reviewed, the rail's noise was not simulated, and mismatch was sampled only at
tt 27 °C and ss −40 °C on the hand-sized rail.

6 Repairs after the third review
================================

A review of commit f97a4c7 planted small bugs, one at a time, in copies of the sizing and bench code, and a
random mismatch draw of the bandgap left false points that read as figures. The third review of the plan
(Design review of the plan, section 4) found the same hazard in F1. The findings T1, D1 and F1 are listed
below in the form of section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Eight planted bugs passed all 328 tests while changing a figure that the tool prints or a size that
       it picks, and twelve further ones were named. Among them, the least gain step taken as the greatest,
       the margin dropped from the sizer's judgement, one inverter counted in the supply current, the
       bandgap amplifier's offset of the wrong sign (tempco 39.0 read as 82.7 ppm/°C) and tran.sp's DFT
       over the first period. No test ran `size.size`, `size.predictions`, `bandgap.predict` or the
       compensation bisection.
     - high
     - Tests with unequal values in both orders, values between each row's limit and its target, the
       sizer's check with a simulator that prints nothing, the model against the schematic with the
       wiring allowance, THD of known waveforms, and the bandgap's predictions run from the code. A small
       sizing case (tests/cases/size_tt27.toml) runs the whole search with its ngspice check in about 2 s,
       and its pick and figures are held against hand calculations and the check's own runs. The
       bisection over Miller sides is a function of its own (`bandgap.least_side`).
     - Each of the 20 bugs is a patch in tests/mutants/ that names the test that catches it.
       tests/mutants/run.py (`make mutants`) on the tree of commit 32a1f4b applied each to a copy of the
       checkout and ran its test there: 20 of 20 caught, each test passing without its bug. tests/test_mutants.py checks in
       CI that every patch still applies and names a test that exists. The tests and figures are in
       doc/size_tia.md, section 6.
   * - D1
     - `signoff sim signoff/bgr.toml op --samples 100 --seed 20261221` on the bgr schematic read sample
       612210098 (VREF = −2716.78 V, IREF −89.7 % of the law) as figures, and sample 612210057 overflowed
       in R2. Of the other 98, IREF had a sigma of 6.0 % with 10 outside ±10 %, and VREF 33 mV with 2
       below 1.15 V.
     - high
     - A false operating point never reads as a figure: every bench of bgr prints state_broken, which the
       binding rows hold at 0, state_mismatch on the 30 fixed samples among them. The IREF spread stays
       open as wenrix:stretch:bgr_iref_mismatch for the bandgap's second design.
     - The draw run again on commit 2e68641: 612210098 prints state_broken = 4, 612210057 is void with no
       figure, and 612210032 and 612210073 print 1 (VREF 1.139 and 1.145 V, physical points below the
       window). tests/test_bgr_benches.py runs a stub at the false sample through all six benches, and
       tests/test_state.py holds the post script just past each limit (doc/bgr.md, section 8). Two
       physical samples below 1.15 V show that VREF does not sit far inside its window under mismatch,
       so state_mismatch would fail on such a sample in a larger draw.
   * - F1
     - Without its nodesets and with the default gmin, the landed bgr settled at ff 27 °C with VB = 2.98 V,
       a supply current of −5.53 mA and IREF at 0.08 times the law, inside the plan's IREF window.
     - high
     - Every bench that instantiates bgr writes its operating points, and wenrix.state counts the broken
       conditions: a node beyond −0.1 V or VDD + 0.1 V, a supply current outside 0 to 0.2 mA, IREF outside
       0.5 to 2 times the law, VREF outside 1.15 to 1.30 V. The binding rows state_op, state_temp,
       state_psrr, state_startup, state_loop, state_ramp and state_mismatch hold the count at 0. gmin =
       1e-13 is set in signoff/bgr.toml, in the sizing's loop check and in the tests' bench helper.
       Nodesets that follow corner and temperature are left to the bandgap's second design.
     - tests/test_bgr_benches.py runs a stub at F1's point through all six benches (3 broken conditions
       for each solution) and the landed cell through all six at tt 27 °C (none).
       `signoff run signoff/bgr.toml` on commit 2e68641 met every state row on the schematic at every
       point and sample. The row also refused a real false point of temp.sp at tt 20 °C (VREF 0.714 V,
       −4.70 mA), which a nodeset of IREF at the diode's bias in the bench removed (doc/bgr.md, section 8).
   * - D2
     - The CI run of commit 35e0934 voided the ramp bench at tt 125 °C: dynamic gmin stepping overflowed
       in the body of R1 before true gmin stepping reached the physical point. The extracted tia's nets
       are named differently by each extraction, so the order of the equations, and with it the path of
       Newton's method, changes from run to run. On 450 orders the op failed 3 times, and the deck of
       commit 0c72cb2, before the physical-state figure, 2 times.
     - high
     - None yet. Nine deck variants (other gmin values, gmin and source stepping, KLU, rshunt, nodesets
       on the rail, the ammeters moved) did no better, and several reached false points. Nodesets that
       follow the corner and temperature are left to the bandgap's second design, and until then about
       one sign-off run in 17 is voided at one ramp point.
     - doc/bgr.md, section 7, with each variant and its counts. The bandgap's second design is to hold
       the ramp op on reordered netlists.
