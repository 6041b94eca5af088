BGR temperature coefficient, box method
* ==============================================================================
* benches/temp.sp        box-method tempco of VREF, -40 to 125 C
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

* Newton starts from a biased mirror
* The cell's nodeset does not hold IREF, which Newton starts at 0 V. With the
* law beside the cell and no nodeset here, tt 20 C settled at a false point
* (VREF 0.714 V, supply -4.70 mA, IREF 0.089 times the law) that state_temp
* refused, and with the law after the cell ss -35 C overflowed in a
* res_xhigh_po body.
.nodeset v(IREF)=0.7

.control
* One operating point at each temperature, each from the cell's nodeset: a
* dc sweep of temp starts every point from the one before, and at ss it
* stepped into the kit resistor's overflow. Every solution is appended to
* state.raw for wenrix.state, the first one to an empty file.
set filetype=ascii
unset appendwrite
let vref_min_v = 1e9
let vref_max_v = -1e9
let vref_27_v = 0
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 27
  option temp = $t
  op
  let idd_bgr = -i(VDD)
  write state.raw
  set appendwrite
  let value = v(VREF)
  if value lt const.vref_min_v
    let const.vref_min_v = value
  end
  if value gt const.vref_max_v
    let const.vref_max_v = value
  end
  if $t eq 27
    let const.vref_27_v = value
  end
  destroy
end
setplot const
echo vref_min_v = $&vref_min_v
echo vref_max_v = $&vref_max_v

if vref_27_v gt 0
  let tc_ppm = (vref_max_v - vref_min_v) / vref_27_v / 165 * 1e6
  echo tc_ppm = $&tc_ppm
end
.endc

.end
