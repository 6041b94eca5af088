TIA rail operating point
* ==============================================================================
* tests/cases/rail_state_op.sp      dark rail of tia from VDD and the IREF law
* ==============================================================================

* supplies
VDD   VDD   0  {vdd}
VSS   VSS   0  0

* gain code 3
VG1   G1    0  {vdd}
VG0   G0    0  {vdd}

* IREF stand-in at iref_k times the law
xlaw  LAW   VSS   iref_law
VLAW  LAW   0     0
FIR   0     IREF  VLAW  {iref_k}

xdut VDD VSS IN G1 G0 IREF OUTP OUTN tia

.control
option gmin=1e-13
op
let v_y    = v(xdut.xrail.VY)
let vdda   = v(xdut.VDDA)
let idd_ma = -i(VDD) * 1e3
echo v_y = $&v_y
echo vdda = $&vdda
echo idd_ma = $&idd_ma
.endc

.end
