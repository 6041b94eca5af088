* ==============================================================================
* tests/cases/tia_core_resonance.sp        second-order transimpedance of quality q
* ==============================================================================
* 1 kohm followed by a series RLC low-pass with its pole pair at f_q.
* numparam has no pi, so 2 pi is written out.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
.param c_q     = 1e-12
.param omega_q = {6.283185307179586 * f_q}
.param l_q     = {1 / (c_q * omega_q * omega_q)}
.param r_q     = {sqrt(l_q / c_q) / q}

Vsense  IN    VSS  0
Fz      VSS   Z    Vsense  1
Rz      Z     VSS  1k

Eq      A     VSS  Z  VSS  1
Rq      A     B    {r_q}
Lq      B     C    {l_q}
Cq      C     VSS  {c_q}

Ep      OUTP  VSS  C  VSS   0.5
En      OUTN  VSS  C  VSS  -0.5
.ends
