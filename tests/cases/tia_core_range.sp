* ==============================================================================
* tests/cases/tia_core_range.sp        square-law transimpedance with input noise
* ==============================================================================
* Rn lies across the sense source, so it takes no photocurrent and its noise
* current flows through the source. The B-source is noiseless. The linear
* term is r_t at code 0 and three times r_t at code 3.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Vsense  IN    VSS  0
Rn      IN    VSS  {r_n}
Bzt     Y     VSS  V = {r_t} * (1 + (v(G1, VSS) + v(G0, VSS)) / {vdd}) * i(Vsense) + {a_sq} * i(Vsense) * i(Vsense)

Ep      OUTP  VSS  Y  VSS   0.5
En      OUTN  VSS  Y  VSS  -0.5
.ends
