* ==============================================================================
* tests/cases/tia_rail_ramp.spice        VDDA follows VDD, with an error and a bump
* ==============================================================================
* Deliberate test case for the ramp bench. VDDA is share VDD, vdda_err lower
* after t = 0 than in the DC solution, plus a gaussian bump of height bump at
* t_bump. The current it gives the core is drawn again from VDD.

.subckt tia_rail VDD VSS IREF VDDA FB
Riref  IREF  VSS   10k
Bdda   OUT   VSS   V = {share} * v(VDD) * (time > 0 ? 1 - {vdda_err} : 1) + {bump} * exp(-((time - {t_bump}) / {width}) ^ 2)
Vpass  OUT   VDDA  0
Fdd    VDD   VSS   Vpass  1
.ends
