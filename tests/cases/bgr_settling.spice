* ==============================================================================
* tests/cases/bgr_settling.spice        VREF follows VDD through an RC
* ==============================================================================
* VREF is vref0 VDD / vdd through a time constant tau. IREF is iref VDD / vdd,
* so the final state equals the DC one.

.subckt bgr VDD VSS VREF IREF
Bsrc   SRC   VSS   V = {vref0} * v(VDD) / {vdd}
Rtau   SRC   VREF  1k
Ctau   VREF  VSS   {tau / 1k}
Biref  VDD   IREF  I = {iref} * v(VDD) / {vdd}
Rdd    VDD   VSS   {r_dd}
.ends
