* ==============================================================================
* tests/cases/bgr_false_state.spice        bgr held at a false operating point
* ==============================================================================
* Deliberate test case: a broken stand-in of bgr at the false point that the
* cell reached at ff 27 C without its nodesets and with the default gmin. VB
* sits at 2.98 V, the supply current is about -5.53 mA, IREF is 0.08 times the
* law, and VREF is inside its window. The bench's iref_law sets the law.

.subckt bgr_core VDD VSS VG VA VB VREF IREF
Va     VA    VSS   0.72
Vb     VB    VSS   2.98
Vref   VREF  VSS   1.21
xlaw   LAW   VSS   iref_law
Vlaw   LAW   VSS   0
Firef  VDD   IREF  Vlaw  0.08
Iback  VSS   VDD   5.53m
.ends

.subckt bgr_amp VDD VSS VA VB OUT VG
Rout   OUT   VSS   1meg
.ends

.subckt bgr VDD VSS VREF IREF
xcore  VDD   VSS   VG    VA    VB    VREF  IREF  bgr_core
xamp   VDD   VSS   VA    VB    VG    VG    bgr_amp
.ends
