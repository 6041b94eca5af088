* ==============================================================================
* tests/cases/tia_core_sink.spice        tia_core drawing a current set apart from VDDA
* ==============================================================================
* Deliberate test case for the ramp bench. The core draws i_core VDD / vdd,
* icore_err less after t = 0 than in the DC solution.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Bcore  VDDA  VSS   I = {i_core} * v(VDD) / {vdd} * (time > 0 ? 1 - {icore_err} : 1)
.ends
