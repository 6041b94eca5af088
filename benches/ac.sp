TIA transimpedance, bandwidth and peaking
* ==============================================================================
* benches/ac.sp        transimpedance, bandwidth and peaking of tia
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

.csparam code = {gain}
.csparam fmid = {f_mid}

.control
if (code ne 0) & (code ne 1) & (code ne 2) & (code ne 3)
  echo error: gain code $&code is not 0 to 3
  quit 1
end

let fstart = fmid / 10
ac dec 100 $&fstart 100e9

let zt       = v(OUTP) - v(OUTN)
let zt_db    = db(zt)
let zt_real  = real(zt)
let freq     = real(frequency)

* midband magnitude and sign
let zmid_db   = -1000
let zmid_real = 0
meas ac zmid_db   find zt_db   at=$&fmid
meas ac zmid_real find zt_real at=$&fmid
if zmid_db lt -999
  echo error: no midband value at f_mid
  quit 1
end
if zmid_real gt 0
  echo zt_dbohm = $&zmid_db
else
  echo error: Z_T at f_mid is not positive (real part $&zmid_real ohm)
end

* bandwidth, first fall through midband less 3 dB
let f3db  = -1
let level = zmid_db - 3
meas ac f3db when zt_db=$&level fall=1
if f3db gt 0
  let bw_ghz = f3db / 1e9
  echo bw_ghz = $&bw_ghz
else
  echo error: Z_T does not fall 3 dB below midband by 100 GHz
end

* peaking above midband, points below f_mid masked off
let above      = zt_db - 1000 * (freq lt fmid)
let peaking_db = vecmax(above) - zmid_db
if peaking_db lt 0
  let peaking_db = 0
end
echo peaking_db = $&peaking_db
.endc

.end
