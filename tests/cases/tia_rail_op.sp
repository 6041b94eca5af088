* ==============================================================================
* tests/cases/tia_rail_op.sp        known V_Y, VDDA and supply currents
* ==============================================================================
* V_Y is v_y0 plus r_iref times the current sunk from IREF. VDDA is share V_Y,
* and the current it gives the core is drawn again from VDD, as through a pass
* device. r_dd is the only other load on VDD.

.subckt tia_rail VDD VSS IREF VDDA FB
Viref  IREF  SINK  0
Rsink  SINK  VSS   1k
By     VY    VSS   V = {v_y0} + {r_iref} * i(Viref)
Edda   OUT   VSS   VY   VSS  {share}
Vpass  OUT   VDDA  0
Fdd    VDD   VSS   Vpass  1
Rdd    VDD   VSS   {r_dd}
.ends
