* ==============================================================================
* tests/cases/tia_core_square.sp        transimpedance with a square-law term
* ==============================================================================

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Vsense  IN    VSS  0
Bzt     Y     VSS  V = {r_t} * i(Vsense) + {a_sq} * i(Vsense) * i(Vsense)

Ep      OUTP  VSS  Y  VSS   0.5
En      OUTN  VSS  Y  VSS  -0.5
.ends
