* ==============================================================================
* tests/cases/tia_rail_loop.sp        two-pole regulator with a series output
* ==============================================================================
* The amplifier has a gain a0 from FB to REF, poles at f_p1 and f_p2 (tau_p2 =
* 0 leaves the second out) and drives VDDA through r_s. With a load r_core the
* loop gain is a0 r_core / (r_s + r_core) over the two poles.

.subckt tia_rail VDD VSS IREF VDDA FB
Riref  IREF  VSS   10k
Vref   REF   VSS   {v_ref}

* first pole
E1     A1    VSS   REF  FB   {a0}
R1     A1    P1    1k
C1     P1    VSS   {1 / (6.283185307179586 * 1k * f_p1)}

* second pole
E2     A2    VSS   P1   VSS  1
R2     A2    P2    1k
C2     P2    VSS   {tau_p2 / 1k}

Eout   OUT   VSS   P2   VSS  1
Rs     OUT   VDDA  {r_s}
.ends
