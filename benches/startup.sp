BGR start-up after a supply ramp
* ==============================================================================
* benches/startup.sp        settling of VREF after a t_start VDD ramp
* ==============================================================================

* supplies; op takes the dc value, tran the ramp from 0
VDD   VDD   0  dc {vdd} pwl(0 0 {t_start} {vdd})
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

xdut VDD VSS VREF IREF bgr

.csparam tramp = {t_start}

* Gear integration: the trapezoidal rule left IREF through its ammeter 1 to 2 %
* off the DC value at ss -40 C, with every node voltage equal to seven digits.
.option method=gear

.control
* ramp from zero; the bias is found by the circuit, not by nodeset
tran 10n 40u 0 10n uic
let last = length(time) - 1
let tend = time[last]
if tend lt 40e-6 * (1 - 1e-6)
  echo error: transient stopped at $&tend s
  quit 1
end
let vref_fin = v(VREF)[last]
let iref_fin = i(VIR)[last]
let ipk_ma = -vecmin(i(VDD)) * 1e3
echo ipk_ma = $&ipk_ma

* last time VREF stood outside 1 % of its final value
let away = abs(v(VREF) - vref_fin) - 0.01 * abs(vref_fin)
let outside = 0
let index = 0
while index le last
  if away[index] gt 0
    let outside = index
  end
  let index = index + 1
end
let settle = time[outside] * 1e6

* DC solution at full VDD, against the final state
op
let vref_dc = v(VREF)
let iref_dc = i(VIR)
let dv = abs(tran1.vref_fin / vref_dc - 1)
let di = abs(tran1.iref_fin / iref_dc - 1)
let state_err_pct = 100 * dv
if di gt dv
  let state_err_pct = 100 * di
end
echo state_err_pct = $&state_err_pct

* settling is only read from the right final state
if state_err_pct le 0.5
  let t_settle_us = tran1.settle
  echo t_settle_us = $&t_settle_us
else
  let final = tran1.vref_fin
  echo note: VREF ends at $&final V against $&vref_dc V at DC, so no settling time
end
.endc

.end
