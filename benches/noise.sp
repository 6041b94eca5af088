TIA input-referred noise
* ==============================================================================
* benches/noise.sp        input-referred rms noise current of tia_core
* ==============================================================================

* supplies
* VDDA is an ideal 1.75 V source for now. It stands in for the regulated rail
* until the bias rail is built, so no figure here includes the regulator.
VDDA  VDDA  0  1.75
VDD   VDD   0  {vdd}
VSS   VSS   0  0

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

xdut VDDA VDD VSS IN OUTP OUTN G1 G0 tia_core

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
