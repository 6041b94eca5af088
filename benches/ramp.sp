BGR and TIA power-up on a supply ramp
* ==============================================================================
* benches/ramp.sp        power-up of tia biased by bgr
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* supply ramp
* op takes the dc value and tran the waveform, so the DC solution is the one at
* full VDD and the transient starts from 0 V. The control section checks this
* on every run.
VDD   VDD   0     dc {vdd} pwl(0 0 {t_start} {vdd})
VSS   VSS   0     0

* bgr, with ammeters on its supply and IREF, and its law beside it
VBGR  VDD   VDDB  0
xbgr  VDDB  VSS   VREF  IRB   bgr
VIR   IRB   IREF  0
xlaw  LAW   VSS   iref_law
VLAW  LAW   0     0

* Newton starts from a biased mirror
* Without it, ss 27 C reached its operating point only after dynamic gmin
* stepping failed in an overflow of a res_xhigh_po body, whose error line
* voids the run. IREF is a port of both blocks, labelled in each layout.
.nodeset v(IREF)=0.7

* tia, halves joined as in its top cell, with an ammeter into the core
* The gain pins follow VDD (code 3). The bandgap's configuration carries no
* photodiode or load, so IN and the outputs are left open, which the dark
* state allows.
xrail VDD   VSS   IREF  RAIL  VDDA  tia_rail
VCORE RAIL  VDDA  0
xcore VDDA  VDD   VSS   IN    OUTP  OUTN  VDD  VDD  tia_core

.csparam supply = {vdd}

* Gear integration, as in startup.sp, where the trapezoidal rule left a branch
* current off its DC value.
.option method=gear

.control
* DC solution, written for wenrix.state and kept in the constants plot
* across the transient
let vdda_dc  = 0
let icore_dc = 0
op
set filetype=ascii
let idd_bgr = i(VBGR)
write state.raw
let vdd_dc = v(VDD)
if abs(vdd_dc - supply) gt 1e-6
  echo error: the DC solution is at $&vdd_dc V, not at full VDD
  quit 1
end
let vdda_dc[0]  = v(VDDA)
let icore_dc[0] = i(VCORE)

* VDDA rises through the rail's reference filter, and at ss 125 C it was still
* 13 mV below its final value at 30 us and 1 mV at 40 us, so the run lasts 100 us.
tran 10n 100u 0 10n
let last = length(time) - 1
let tend = time[last]
if tend lt 100u * (1 - 1e-6)
  echo error: the transient stopped at $&tend s
  quit 1
end

let vdda_fin  = v(VDDA)[last]
let icore_fin = i(VCORE)[last]

* peak supply current and peak VDDA over its final value, whole run
let ipk_ma       = -vecmin(i(VDD)) * 1e3
let vdda_over_mv = 1000 * (vecmax(v(VDDA)) - vdda_fin)
echo ipk_ma = $&ipk_ma
echo vdda_over_mv = $&vdda_over_mv

* final state against the DC solution
if (vdda_dc gt 0.1) & (icore_dc gt 1e-6)
  let vdda_err      = abs(vdda_fin / vdda_dc - 1)
  let icore_err     = abs(icore_fin / icore_dc - 1)
  let state_err_pct = 100 * vdda_err
  if icore_err gt vdda_err
    let state_err_pct = 100 * icore_err
  end
  echo state_err_pct = $&state_err_pct
else
  echo error: the DC solution gives VDDA $&vdda_dc V and a core current of $&icore_dc A
end
.endc

.end
