TIA harmonic distortion
* ==============================================================================
* benches/tran.sp        THD of tia for a unipolar sine photocurrent
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* IREF scale on the law
* The locked rows set no iref_k and run at this default. A row's own value
* wins, because signoff repeats its parameters after the deck's lines.
.param iref_k = 1

* supplies
VDD   VDD   0  {vdd}
VSS   VSS   0  0

* bandgap budget, a fixed load on VDD
* IREF is part of the budget, so the stand-in sources it from ground.
IBGR  VDD   0  0.1m

* IREF stand-in, the law's current times iref_k into IREF
xlaw  LAW   VSS   iref_law
VLAW  LAW   0     0
FIR   0     IREF  VLAW  {iref_k}

* gain code
VG1   G1    0  {vdd * floor(gain / 2)}
VG0   G0    0  {vdd * (gain - 2 * floor(gain / 2))}

* photodiode, photocurrent from 0 to ipp_thd into IN
VPD   PDK   0    {vpd}
IPD   PDK   PDA  SIN({ipp_thd / 2} {ipp_thd / 2} {f_thd})
CPDJ  PDK   PDA  {cpd_j}
RPDS  PDA   IN   {rpd_s}
CPAD  IN    0    {cpd_pad}

* loads
CLP   OUTP  0  {cload}
CLN   OUTN  0  {cload}

xdut VDD VSS IN G1 G0 IREF OUTP OUTN tia

.csparam code   = {gain}
.csparam fthd   = {f_thd}
.csparam swing  = {ipp_thd}

.control
if (code ne 0) & (code ne 1) & (code ne 2) & (code ne 3)
  echo error: gain code $&code is not 0 to 3
  quit 1
end

* three periods, the last one read
let period  = 1 / fthd
let points  = 400
let step    = period / points
let tstop   = 3 * period
save OUTP OUTN
tran $&step $&tstop 0 $&step

let tend = time[length(time) - 1]
if tend lt tstop * (1 - 1e-6)
  echo error: transient stopped at $&tend s
  quit 1
end

linearize v(OUTP) v(OUTN)
let vout  = v(OUTP) - v(OUTN)
let last  = length(vout) - 1
let first = last - points
let vlast = vout[first, last - 1]
let tlast = time[first, last - 1]

* harmonics 1 to 10 by DFT over the last period
let a1    = 0
let power = 0
let k     = 1
while k le 10
  let phase     = 2 * pi * k * fthd * tlast
  let re        = 2 * mean(vlast * cos(phase))
  let im        = 2 * mean(vlast * sin(phase))
  let amplitude = sqrt(re * re + im * im)
  if k eq 1
    let a1 = amplitude
  else
    let power = power + amplitude * amplitude
  end
  let k = k + 1
end

* A fundamental below 1 ohm times the current amplitude is numerical noise, and
* so is its THD. A NaN fails the test too, so neither prints a figure.
if a1 gt swing / 2
  let thd_pct = 100 * sqrt(power) / a1
  echo thd_pct = $&thd_pct
else
  echo error: no fundamental at f_thd (amplitude $&a1 V)
end
.endc

.end
