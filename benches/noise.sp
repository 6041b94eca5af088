TIA input-referred noise
* ==============================================================================
* benches/noise.sp        input-referred rms noise current of tia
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

* photodiode, photocurrent into IN
VPD   PDK   0    {vpd}
IPD   PDK   PDA  DC 0 AC 1
CPDJ  PDK   PDA  {cpd_j}
RPDS  PDA   IN   {rpd_s}
CPAD  IN    0    {cpd_pad}

* loads
CLP   OUTP  0  {cload}
CLN   OUTN  0  {cload}

xdut VDD VSS IN G1 G0 IREF OUTP OUTN tia

.csparam code   = {gain}
.csparam fstart = {f_noise0}
.csparam fstop  = {f_noise}

.control
if (code ne 0) & (code ne 1) & (code ne 2) & (code ne 3)
  echo error: gain code $&code is not 0 to 3
  quit 1
end

* The integrated plot is the current one after the run.
let in_rms = -1
noise v(OUTP,OUTN) IPD dec 100 $&fstart $&fstop
let in_rms = inoise_total

* A NaN fails both tests, so no figure is printed for it.
if (in_rms gt 0) & (in_rms lt 1)
  let in_rms_ua = in_rms * 1e6
  echo in_rms_ua = $&in_rms_ua
else
  echo error: no finite input-referred noise, inoise_total $&in_rms A
end
.endc

.end
