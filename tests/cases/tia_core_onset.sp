* ==============================================================================
* tests/cases/tia_core_onset.sp        square-law term from the second period on
* ==============================================================================
* The square-law term of tia_core_square.sp is gated by a ramp from one to
* 1.25 periods of f_thd, so the first period is linear and the last one holds
* the square law alone.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Vsense  IN    VSS  0
Vgate   GATE  VSS  PWL(0 0 {1 / f_thd} 0 {1.25 / f_thd} 1)
Bzt     Y     VSS  V = {r_t} * i(Vsense) + {a_sq} * v(GATE) * i(Vsense) * i(Vsense)

Ep      OUTP  VSS  Y  VSS   0.5
En      OUTN  VSS  Y  VSS  -0.5
.ends
