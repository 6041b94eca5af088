BGR amplifier loop gain
* ==============================================================================
* benches/bgr_loop.sp        loop gain at the VG break, double injection
* ==============================================================================

* supplies
VDD   VDD   0  {vdd}
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

* the two halves, with the probe between the amplifier output VX and the
* gates VG; every loop of the cell passes through this break
xcore VDD   VSS  VG  VA  VB  VREF  IREF  bgr_core
xamp  VDD   VSS  VA  VB  VX  VG    bgr_amp
VI    VG    VX   dc 0 ac 0
II    VSS   VG   dc 0 ac 0

.control
* voltage injection
alter VI acmag=1
ac dec 20 1k 1g
let tv = -v(VX) / v(VG)

* current injection; i(VI) flows from VG to VX, so the loop current is its negative
alter VI acmag=0
alter II acmag=1
ac dec 20 1k 1g
let current = -i(VI)
let ti = -current / (current + 1)

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = db(loop)
let phase = unwrap(cph(loop)) * 180 / pi

* negative feedback starts near 0 deg
let start = phase[0]
if abs(start) gt 45
  echo error: loop phase starts at $&start deg, not near 0
  quit 1
end
let dc_gain_db = gain[0]
echo dc_gain_db = $&dc_gain_db

meas ac fc when gain=0 fall=1
if fc gt 0
  meas ac crossing find phase at=fc
  let fc_mhz = fc / 1e6
  let pm_deg = 180 + crossing
  echo fc_mhz = $&fc_mhz
  echo pm_deg = $&pm_deg
end
.endc

.end
