TIA gain steps between adjacent codes
* ==============================================================================
* benches/steps.sp        midband transimpedance of every gain code in one run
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

* gain code, set by the control loop
VG1   G1    0  0
VG0   G0    0  0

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

.csparam vhigh = {vdd}
.csparam fmid  = {f_mid}

.control
* codes 0 to 3 give the plots ac1 to ac4
alter VG1 dc = 0
alter VG0 dc = 0
ac lin 1 $&fmid $&fmid
alter VG0 dc = $&vhigh
ac lin 1 $&fmid $&fmid
alter VG1 dc = $&vhigh
alter VG0 dc = 0
ac lin 1 $&fmid $&fmid
alter VG0 dc = $&vhigh
ac lin 1 $&fmid $&fmid

let z0 = ac1.v(OUTP) - ac1.v(OUTN)
let z1 = ac2.v(OUTP) - ac2.v(OUTN)
let z2 = ac3.v(OUTP) - ac3.v(OUTN)
let z3 = ac4.v(OUTP) - ac4.v(OUTN)

* A code whose Z_T is not positive prints no figure, so its row fails.
let sign_ok = (real(z0) gt 0) & (real(z1) gt 0) & (real(z2) gt 0) & (real(z3) gt 0)
if sign_ok
  let zt_code0_dbohm = db(z0)
  let zt_code1_dbohm = db(z1)
  let zt_code2_dbohm = db(z2)
  let zt_code3_dbohm = db(z3)
  echo zt_code0_dbohm = $&zt_code0_dbohm
  echo zt_code1_dbohm = $&zt_code1_dbohm
  echo zt_code2_dbohm = $&zt_code2_dbohm
  echo zt_code3_dbohm = $&zt_code3_dbohm

  * smallest rise from one code to the next; negative if the order breaks
  let step10 = zt_code1_dbohm - zt_code0_dbohm
  let step21 = zt_code2_dbohm - zt_code1_dbohm
  let step32 = zt_code3_dbohm - zt_code2_dbohm
  let step_min_db = step10
  if step21 lt step_min_db
    let step_min_db = step21
  end
  if step32 lt step_min_db
    let step_min_db = step32
  end
  echo step_min_db = $&step_min_db
else
  echo error: Z_T at f_mid is not positive at every gain code
end
.endc

.end
