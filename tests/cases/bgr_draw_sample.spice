* ==============================================================================
* tests/cases/bgr_draw_sample.spice        bgr at the draw's non-physical sample
* ==============================================================================
* Deliberate test case: a broken stand-in of bgr at the solution that mismatch
* sample 612210098 of the seed-20261221 draw settled at: VREF at -2716.8 V,
* IREF 89.7 % below the law and a supply current of about -0.35 mA.

.subckt bgr_core VDD VSS VG VA VB VREF IREF
Va     VA    VSS   0.72
Vb     VB    VSS   0.72
Vref   VREF  VSS   -2716.8
xlaw   LAW   VSS   iref_law
Vlaw   LAW   VSS   0
Firef  VDD   IREF  Vlaw  0.103
Iback  VSS   VDD   0.353m
.ends

.subckt bgr_amp VDD VSS VA VB OUT VG
Rout   OUT   VSS   1meg
.ends

.subckt bgr VDD VSS VREF IREF
xcore  VDD   VSS   VG    VA    VB    VREF  IREF  bgr_core
xamp   VDD   VSS   VA    VB    VG    VG    bgr_amp
.ends
