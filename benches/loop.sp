TIA rail loop gain and VDDA load step
* ==============================================================================
* benches/loop.sp        rail loop margin and VDDA load step of tia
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

* gain code 3
VG1   G1    0  {vdd}
VG0   G0    0  {vdd}

* photodiode, dark
VPD   PDK   0    {vpd}
IPD   PDK   PDA  0
CPDJ  PDK   PDA  {cpd_j}
RPDS  PDA   IN   {rpd_s}
CPAD  IN    0    {cpd_pad}

* loads
CLP   OUTP  0  {cload}
CLN   OUTN  0  {cload}

* halves, the rail's output through an ammeter to the core's VDDA
xrail VDD   VSS   IREF  RAIL  FB  tia_rail
VRAIL RAIL  VDDA  0
xcore VDDA  VDD   VSS   IN    OUTP  OUTN  G1  G0  tia_core

* loop break
* FB drives only the error amplifier's gate, so a voltage injected between
* VDDA and FB gives the loop gain without a current injection. On the
* schematic at ff 27 C, the least margin, a double injection moved fc by
* 0.03 % and the margin by 0.02 deg. The source is 0 V in op and tran, which
* closes the loop.
VINJ  FB    VDDA  dc 0 ac 1

* load step on VDDA, set in the control section
ISTEP VDDA  0     pulse(0 0 0 100p 100p 1 2)

.control
* dark state and step timing, kept in the constants plot across the transient
let idark = 0
let vdark = 0
let tau   = 0
let istep = 0
let tstep = 0
let tstop = 0
let tmax  = 0
let tlate = 0

* dark load of the core, from the operating point
op
let const.idark = i(VRAIL)
let const.vdark = v(VDDA)
if idark le 0
  echo error: the rail gives the core $&idark A
  quit 1
end

* loop gain
ac dec 100 1k 10g
let loop  = -v(VDDA) / v(FB)
let freq  = real(frequency)
let gain  = db(loop)
let phase = 180 / pi * cph(loop)
let last  = length(freq) - 1

* T at 1 kHz must be positive real, or the loop is not negative feedback
let start = real(loop[0])
if start le 0
  echo error: the loop gain at 1 kHz is not positive (real part $&start)
  quit 1
end
let dc_gain_db = gain[0]
echo dc_gain_db = $&dc_gain_db

* first unity crossing, read linearly in log f
let k = 0
while (k lt last) & (gain[k + 1] ge 0)
  let k = k + 1
end
let crossed = (gain[0] gt 0) & (k lt last)
if crossed
  let share  = gain[k] / (gain[k] - gain[k + 1])
  let fc     = freq[k] * (freq[k + 1] / freq[k]) ^ share
  let fc_mhz = fc / 1e6
  let pm_deg = 180 + phase[k] + share * (phase[k + 1] - phase[k])
  echo fc_mhz = $&fc_mhz
  echo pm_deg = $&pm_deg
else
  echo error: the loop gain has no unity crossing from 1 kHz to 10 GHz
end

* load step of 10 % of the dark load with a 100 ps edge, 5 tau after the
* start and followed by 30 tau, tau = 1 / (2 pi fc)
if crossed
  let const.tau   = 1 / (2 * pi * fc)
  let const.istep = 0.1 * idark
  let const.tstep = 5 * const.tau
  let const.tstop = 35 * const.tau
  let const.tmax  = const.tau / 100
  let const.tlate = const.tstep + 5 * const.tau
  alter @ISTEP[pulse] = [ 0 $&istep $&tstep 100p 100p 1 2 ]
  tran $&tmax $&tstop 0 $&tmax

  let tend = time[length(time) - 1]
  if tend lt tstop * (1 - 1e-4)
    echo error: the transient stopped at $&tend s
    quit 1
  end

  * deviation from the dark VDDA, where the transient starts
  let deviation = abs(v(VDDA) - vdark)
  let peak      = vecmax(deviation * (time ge tstep))
  let left      = vecmax(deviation * (time ge tlate))
  let step_mv   = 1000 * peak
  echo step_mv = $&step_mv
  if peak gt 0
    let step_settle_pct = 100 * left / peak
    echo step_settle_pct = $&step_settle_pct
  else
    echo error: VDDA does not move on the load step
  end
else
  echo error: no loop crossover, so no load step is run
end
.endc

.end
