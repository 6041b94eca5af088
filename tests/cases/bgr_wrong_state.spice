* ==============================================================================
* tests/cases/bgr_wrong_state.spice        ramp settles away from the DC solution
* ==============================================================================
* Deliberate test case: a broken stand-in of bgr. Its DC solution gives 1.2 V,
* whereas after any ramp VREF settles at 0.6 V, as a bandgap stuck in a wrong
* state would.

.subckt bgr VDD VSS VREF IREF
Bref   VREF  VSS   V = (time > 0 ? 0.6 : 1.2) * v(VDD) / {vdd}
Biref  VDD   IREF  I = 20u * v(VDD) / {vdd}
.ends
