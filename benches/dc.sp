TIA dark output offset
* ==============================================================================
* benches/dc.sp        dark offset between OUTP and OUTN at one gain code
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

* dark, IN open
xdut VDD VSS IN G1 G0 IREF OUTP OUTN tia

.csparam code = {gain}

.control
if (code ne 0) & (code ne 1) & (code ne 2) & (code ne 3)
  echo error: gain code $&code is not 0 to 3
  quit 1
end

op
let outp_v           = v(OUTP)
let outn_v           = v(OUTN)
let offset_signed_mv = 1000 * (outp_v - outn_v)
let offset_mv        = abs(offset_signed_mv)
echo outp_v = $&outp_v
echo outn_v = $&outn_v
echo offset_signed_mv = $&offset_signed_mv
echo offset_mv = $&offset_mv
.endc

.end
