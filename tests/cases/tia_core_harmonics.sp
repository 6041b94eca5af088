* ==============================================================================
* tests/cases/tia_core_harmonics.sp        transimpedance with pure high harmonics
* ==============================================================================
* With the unipolar sine i = A (1 + sin wt), x = i / A - 1 is sin wt, and the
* Chebyshev polynomials give T4(x) = cos 4wt, T7(x) = -sin 7wt and
* T10(x) = -cos 10wt. The output holds r_t A at f_thd, h4, h7 and h10 volts at
* 4, 7 and 10 f_thd, and no other harmonic. Each polynomial is written in
* Horner form on s = x^2.
* ngspice pastes a brace expression into a B-source without parentheses, so
* 1 / A is written as {2 / ipp_thd}; i / {ipp_thd / 2} would read as
* i / ipp_thd / 2.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
Vsense  IN    VSS  0
Bx      X     VSS  V = i(Vsense) * {2 / ipp_thd} - 1
Bs      S     VSS  V = v(X) * v(X)
Bzt     Y     VSS  V = {r_t} * i(Vsense)
+ + {h4} * ((8 * v(S) - 8) * v(S) + 1)
+ + {h7} * v(X) * (((64 * v(S) - 112) * v(S) + 56) * v(S) - 7)
+ + {h10} * (((((512 * v(S) - 1280) * v(S) + 1120) * v(S) - 400) * v(S) + 50) * v(S) - 1)

Ep      OUTP  VSS  Y  VSS   0.5
En      OUTN  VSS  Y  VSS  -0.5
.ends
