* ==============================================================================
* tests/cases/bgr_ripple.spice        VREF takes a share of VDD through an RC
* ==============================================================================
* VREF is share VDD through a pole at f_pole.

.subckt bgr VDD VSS VREF IREF
Eref   SRC   VSS   VDD  VSS  {share}
Rpole  SRC   VREF  1k
Cpole  VREF  VSS   {1 / (6.283185307179586 * 1k * f_pole)}
Iiref  VDD   IREF  20u
.ends
