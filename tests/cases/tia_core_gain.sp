* ==============================================================================
* tests/cases/tia_core_gain.sp        transimpedance per gain code, one pole at f_z
* ==============================================================================
* The B-source is linearised at the operating point, so G1 and G0 only pick
* the resistance and add no AC term of their own.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Vsense  IN    VSS  0
Bzt     Y     VSS  V = i(Vsense) * (v(G1) > {vdd / 2} ? (v(G0) > {vdd / 2} ? {r_code3} : {r_code2}) : (v(G0) > {vdd / 2} ? {r_code1} : {r_code0}))

* pole
Rz      Y     Z    1k
Cz      Z     VSS  {1 / (6.283185307179586 * 1k * f_z)}

Ep      OUTP  VSS  Z  VSS   0.5
En      OUTN  VSS  Z  VSS  -0.5
.ends
