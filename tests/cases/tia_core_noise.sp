* ==============================================================================
* tests/cases/tia_core_noise.sp        input resistor noise plus common-mode noise
* ==============================================================================
* B-sources are noiseless, so r_n at the input and Rc are the only noise
* sources. Rc moves both outputs together, so only a single-ended reading of
* the output sees it.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Rn      IN    VSS  {r_n}
Rc      C     VSS  1k
Bp      OUTP  VSS  V =  0.5 * v(IN) + v(C)
Bn      OUTN  VSS  V = -0.5 * v(IN) + v(C)
.ends
