* ==============================================================================
* tests/cases/bgr_iref_half.spice        IREF settles at half its DC value
* ==============================================================================
* Deliberate test case: a broken stand-in of bgr. Its DC solution gives 20 uA
* of IREF, whereas after any ramp IREF settles at 10 uA, while VREF follows
* VDD to the DC solution's 1.2 V.

.subckt bgr VDD VSS VREF IREF
Bref   VREF  VSS   V = 1.2 * v(VDD) / {vdd}
Biref  VDD   IREF  I = (time > 0 ? 10u : 20u) * v(VDD) / {vdd}
.ends
