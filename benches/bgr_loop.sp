BGR amplifier loop gain by double injection
* ==============================================================================
* benches/bgr_loop.sp        loop gain and margins of the bandgap loop
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* supplies
VDD   VDD   0  {vdd}
VSS   VSS   0  0

* IREF load
* The diode stands in for the TIA's bias mirror input.
VIR   IREF  IRD  0
xmd   IRD   IRD  VSS  VSS  sky130_fd_pr__nfet_01v8  w=5  l=1  m=2

* law, into an ammeter
xlaw  LAW   VSS  iref_law
VLAW  LAW   0    0

* halves, with the loop broken between the amplifier output VX and the gates VG
xcore VDD VSS VG VA VB VREF IREF bgr_core
xamp  VDD VSS VA VB VX VG bgr_amp

* probes, voltage in series and current into VG
vi    VG    VX   dc 0 ac 0
ii    0     VG   dc 0 ac 0

.control
* the operating point that both ac analyses linearise, for wenrix.state
op
set filetype=ascii
let idd_bgr = -i(VDD)
write state.raw

* voltage injection
alter vi acmag = 1
ac dec 20 1k 1g
let tv = -v(VX) / v(VG)

* current injection, returned is the current from VX into VG
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 1k 1g
let returned = -i(vi)
let ti = -returned / (returned + 1)

let loop  = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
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

* unity crossing, first fall through 0 dB, read linearly in log f
let k = 0
while (k lt last) & (gain[k + 1] ge 0)
  let k = k + 1
end
if (gain[0] gt 0) & (k lt last)
  let share  = gain[k] / (gain[k] - gain[k + 1])
  let fc     = freq[k] * (freq[k + 1] / freq[k]) ^ share
  let fc_mhz = fc / 1e6
  let pm_deg = 180 + phase[k] + share * (phase[k + 1] - phase[k])
  echo fc_mhz = $&fc_mhz
  echo pm_deg = $&pm_deg
end

* gain margin, first fall through -180 deg
let k = 0
while (k lt last) & (phase[k + 1] gt -180)
  let k = k + 1
end
if k lt last
  let share  = (phase[k] + 180) / (phase[k] - phase[k + 1])
  let gm_db  = -(gain[k] + share * (gain[k + 1] - gain[k]))
  echo gm_db = $&gm_db
end
.endc

.end
