BGR supply rejection at f_psrr
* ==============================================================================
* benches/psrr.sp        rejection of a VDD ripple at VREF
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* supplies, 1 V of ripple on VDD
VDD   VDD   0  dc {vdd} ac 1
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

* law, into an ammeter
xlaw  LAW   VSS  iref_law
VLAW  LAW   0    0

xdut VDD VSS VREF IREF bgr

.csparam fpsrr = {f_psrr}

.control
* the operating point that the ac analysis linearises, for wenrix.state
op
set filetype=ascii
let idd_bgr = -i(VDD)
write state.raw

ac lin 1 $&fpsrr $&fpsrr

let ripple  = abs(v(VREF))
let psrr_db = -db(ripple)
if ripple gt 0
  echo psrr_db = $&psrr_db
end
.endc

.end
