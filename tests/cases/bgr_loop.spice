* ==============================================================================
* tests/cases/bgr_loop.spice        two-pole loop with a resistive gate load
* ==============================================================================
* The core copies V(VG) to VB - VA and loads VG with r_load. The amplifier has
* two transconductance stages of gm, the first into r_first and c_first, the
* second into r_out and c_out at OUT.

.subckt bgr_core VDD VSS VG VA VB VREF IREF
Va     VA    VSS   0.6
Eb     VB    VA    VG   VSS  1
Rload  VG    VSS   {r_load}
Rref   VREF  VSS   1meg
Iiref  VDD   IREF  20u
.ends

.subckt bgr_amp VDD VSS VA VB OUT VG
G1     VSS   N1    VB   VA   {gm}
R1     N1    VSS   {r_first}
C1     N1    VSS   {c_first}
G2     OUT   VSS   N1   VSS  {gm}
Rout   OUT   VSS   {r_out}
Cout   OUT   VSS   {c_out}
.ends
