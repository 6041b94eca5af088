BGR supply rejection at f_psrr
* ==============================================================================
* benches/psrr.sp        rejection of a VDD ripple, seen on VREF
* ==============================================================================

* supplies, ripple of 1 V on VDD
VDD   VDD   0  dc {vdd} ac 1
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

xdut VDD VSS VREF IREF bgr

.csparam fpsrr = {f_psrr}

.control
let low  = fpsrr / 10
let high = fpsrr * 10
ac dec 20 $&low $&high

let rejection = -db(v(VREF))
meas ac psrr_db find rejection at=$&fpsrr
.endc

.end
