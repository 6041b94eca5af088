BGR operating point and IREF against its law
* ==============================================================================
* benches/bgr_op.sp        VREF, IREF against the law, supply current
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* supplies
VDD   VDD   0  {vdd}
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

* law, into an ammeter
xlaw  LAW   VSS  iref_law
VLAW  LAW   0    0

xdut VDD VSS VREF IREF bgr

.control
* every node, current and law of the solution, for wenrix.state
op
set filetype=ascii
let idd_bgr = -i(VDD)
write state.raw

let vref_v  = v(VREF)
let iref_ua = i(VIR) * 1e6
let law_ua  = i(VLAW) * 1e6
let idd_ma  = -i(VDD) * 1e3
if law_ua le 0
  echo error: the IREF law gives $&law_ua uA
  quit 1
end
let iref_err_pct = 100 * (iref_ua / law_ua - 1)

echo vref_v = $&vref_v
echo iref_ua = $&iref_ua
echo law_ua = $&law_ua
echo iref_err_pct = $&iref_err_pct
echo idd_ma = $&idd_ma
.endc

.end
