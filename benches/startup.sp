BGR start-up on a supply ramp
* ==============================================================================
* benches/startup.sp        state and settling of VREF and IREF after a ramp
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* supply ramp
* op takes the dc value and tran the waveform, so the DC solution is the one at
* full VDD and the transient starts from 0 V. Without dc, op would take the
* waveform's 0 V. The control section checks this on every run.
VDD   VDD   0  dc {vdd} pwl(0 0 {t_start} {vdd})
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

* law, into an ammeter
xlaw  LAW   VSS  iref_law
VLAW  LAW   0    0

xdut VDD VSS VREF IREF bgr

.csparam supply = {vdd}

* Gear integration: the trapezoidal rule left IREF through its ammeter 1 to 2 %
* off the DC value at ss -40 C, with every node voltage equal to seven digits.
.option method=gear

.control
* DC solution, written for wenrix.state and kept in the constants plot
* across the transient
let vref_dc = 0
let iref_dc = 0
op
set filetype=ascii
let idd_bgr = -i(VDD)
write state.raw
let vdd_dc = v(VDD)
if abs(vdd_dc - supply) gt 1e-6
  echo error: the DC solution is at $&vdd_dc V, not at full VDD
  quit 1
end
let vref_dc[0] = v(VREF)
let iref_dc[0] = i(VIR)

tran 10n 40u 0 10n
let last = length(time) - 1
let tend = time[last]
if tend lt 40u * (1 - 1e-6)
  echo error: the transient stopped at $&tend s
  quit 1
end

let vref_fin = v(VREF)[last]
let iref_fin = i(VIR)[last]

* peak supply current, over the whole run as the kick can outlast the ramp
let ipk_ma = -vecmin(i(VDD)) * 1e3
echo ipk_ma = $&ipk_ma

* final state against the DC solution
let state_ok = 0
if (abs(vref_dc) gt 1e-3) & (abs(iref_dc) gt 1e-9)
  let vref_err      = abs(vref_fin / vref_dc - 1)
  let iref_err      = abs(iref_fin / iref_dc - 1)
  let state_err_pct = 100 * vref_err
  if iref_err gt vref_err
    let state_err_pct = 100 * iref_err
  end
  echo state_err_pct = $&state_err_pct
  let state_ok = state_err_pct le 0.5
else
  echo note: the DC solution carries no current, so the final state is not compared
end

* settling, from t = 0 until VREF stays within 1 % of its final value
if state_ok
  let band    = 0.01 * abs(vref_fin)
  let excess  = abs(v(VREF) - vref_fin) - band
  let index   = vector(length(time))
  let k       = vecmax(index * (excess gt 0))
  let t_cross = time[k] + (time[k + 1] - time[k]) * excess[k] / (excess[k] - excess[k + 1])
  let t_settle_us = t_cross * 1e6
  echo t_settle_us = $&t_settle_us
else
  echo note: the ramp does not end at the DC solution, so no settling time is given
end
.endc

.end
