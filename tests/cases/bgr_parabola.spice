* ==============================================================================
* tests/cases/bgr_parabola.spice        VREF a parabola in temperature, fixed IREF
* ==============================================================================
* VREF is vref0 + curve (T - t_vertex)^2. IREF and a resistor to VSS are the
* only loads on VDD.

.subckt bgr VDD VSS VREF IREF
Bref   VREF  VSS   V = {vref0} + {curve} * (temper - {t_vertex}) ^ 2
Iiref  VDD   IREF  {iref}
Rdd    VDD   VSS   {r_dd}
.ends
