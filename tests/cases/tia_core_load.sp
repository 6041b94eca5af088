* ==============================================================================
* tests/cases/tia_core_load.sp        tia_core as a resistor on VDDA
* ==============================================================================
* The other pins only get a path to VSS.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Rcore  VDDA  VSS   {r_core}
Rin    IN    VSS   1meg
Routp  OUTP  VSS   1meg
Routn  OUTN  VSS   1meg
.ends
