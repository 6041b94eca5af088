TIA input dynamic range
* ==============================================================================
* benches/range.sp        input dynamic range of tia in one run
* ==============================================================================

.include $ROOT/views/bgr/iref_law.spice

* IREF scale on the law
* The locked rows set no iref_k and run at this default. A row's own value
* wins, because signoff repeats its parameters after the deck's lines.
.param iref_k = 1

* gain codes of the noise floor and of the THD search
.param gain_high = 3
.param gain_low  = 0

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

* gain code, set by the control section
VG1   G1    0  0
VG0   G0    0  0

* photodiode, photocurrent into IN
* DC 0 holds the dark operating point for .noise. A transient starts from the
* sine's value at t = 0, as in tran.sp, and the control section sets the swing.
VPD   PDK   0    {vpd}
IPD   PDK   PDA  DC 0 AC 1 SIN({ipp_thd / 2} {ipp_thd / 2} {f_thd})
CPDJ  PDK   PDA  {cpd_j}
RPDS  PDA   IN   {rpd_s}
CPAD  IN    0    {cpd_pad}

* loads
CLP   OUTP  0  {cload}
CLN   OUTN  0  {cload}

xdut VDD VSS IN G1 G0 IREF OUTP OUTN tia

.csparam code_high = {gain_high}
.csparam code_low  = {gain_low}
.csparam g1_high   = {vdd * floor(gain_high / 2)}
.csparam g0_high   = {vdd * (gain_high - 2 * floor(gain_high / 2))}
.csparam g1_low    = {vdd * floor(gain_low / 2)}
.csparam g0_low    = {vdd * (gain_low - 2 * floor(gain_low / 2))}
.csparam fstart    = {f_noise0}
.csparam fstop     = {f_noise}
.csparam fthd      = {f_thd}
.csparam start     = {ipp_thd}

.control
if (code_high ne 0) & (code_high ne 1) & (code_high ne 2) & (code_high ne 3)
  echo error: gain code $&code_high is not 0 to 3
  quit 1
end
if (code_low ne 0) & (code_low ne 1) & (code_low ne 2) & (code_low ne 3)
  echo error: gain code $&code_low is not 0 to 3
  quit 1
end

* ------------------------------------------------------------------------------
* Search settings
* ------------------------------------------------------------------------------
* THD at ipp_thd comes from the inverters' curvature and changes little up to
* the output's clipping knee, so the first step jumps 4 times ipp_thd, past the
* knee. The limit was crossed at 2.2 to 3.4 times ipp_thd on the extracted tia
* at the nine corner points. A point with no close neighbour is extrapolated
* with the slope of log THD against log swing above the knee, 4 to 8 in the
* schematic sweeps. The bracket of 0.5 % keeps THD at I_max within about 0.2
* points of the limit at a slope of 8.

* limit and cap
let thd_limit = 5
let most      = 8

* steps, and the spacing of two points that gives a local slope
let jump      = 4
let knee      = 4
let local     = 1.3

* bracket, and the offsets that aim a point to close it
let width     = 1.005
let close     = 1.0048
let aim       = 1.0015
let near      = 1.002
let wide      = 1.03
let edge      = 1.003

* search state, kept in the constants plot across the transients
let in_rms   = -1
let ipp      = start
let thd      = 0
let runs     = 0
let found    = 0
let going    = 1
let lo_ipp   = 0
let lo_thd   = 0
let hi_ipp   = 0
let hi_thd   = 0
let prev_ipp = 0
let prev_thd = 0
let slope    = 0
let s        = 0
let p        = 0
let ratio    = 0

* ------------------------------------------------------------------------------
* Noise floor at the high gain
* ------------------------------------------------------------------------------
alter VG1 dc = $&g1_high
alter VG0 dc = $&g0_high

* The integrated plot is the current one after the run.
noise v(OUTP,OUTN) IPD dec 100 $&fstart $&fstop
let const.in_rms = inoise_total
setplot const

* A NaN fails both tests, so no figure is printed for it.
if (in_rms gt 0) & (in_rms lt 1)
  let in_rms_ua = in_rms * 1e6
  let i_min_ua  = 14.1 * in_rms_ua
  echo in_rms_ua = $&in_rms_ua
  echo i_min_ua = $&i_min_ua
else
  echo error: no finite input-referred noise, inoise_total $&in_rms A
  let going = 0
end

* ------------------------------------------------------------------------------
* Largest swing with THD at the limit, low gain
* ------------------------------------------------------------------------------
alter VG1 dc = $&g1_low
alter VG0 dc = $&g0_low
save OUTP OUTN

* three periods a transient, the last one read
let period = 1 / fthd
let points = 400
let step   = period / points
let tstop  = 3 * period

while going
  let runs = runs + 1
  let half = ipp / 2
  alter @IPD[sin] = [ $&half $&half $&fthd ]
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

  * A fundamental below 1 ohm times the current amplitude is numerical
  * noise, and so is its THD. A NaN fails the test too.
  if a1 gt ipp / 2
    let const.thd = 100 * sqrt(power) / a1
  else
    echo error: no fundamental at f_thd (amplitude $&a1 V at $&ipp A)
    let const.going = 0
  end
  setplot const

  * drop the transient's plots
  destroy all

  if going
    let ipp_ua = ipp * 1e6
    echo transient $&runs: $&ipp_ua uA peak to peak and THD $&thd %
    if thd le thd_limit
      let lo_ipp = ipp
      let lo_thd = thd
    else
      let hi_ipp = ipp
      let hi_thd = thd
    end

    * local slope of log THD, from the last two transients if they lie close
    let slope = 0
    if (prev_ipp gt 0) & (prev_thd gt 0) & (thd gt 0)
      let ratio = ipp / prev_ipp
      if (ratio lt local) & (ratio gt 1 / local)
        let slope = ln(thd / prev_thd) / ln(ratio)
      end
    end
    let prev_ipp = ipp
    let prev_thd = thd

    if (lo_ipp gt 0) & (hi_ipp gt 0) & (hi_ipp lt width * lo_ipp)
      let found = 1
      let going = 0
    end
    if going & (runs ge most)
      echo error: THD did not cross $&thd_limit % within a bracket of 0.5 % in $&most transients
      let going = 0
    end
  end

  * next swing
  if going
    if hi_ipp eq 0
      * upward from the start
      if runs eq 1
        let ipp = jump * start
      else
        let s = knee
        if slope gt 0.25
          let s = slope
        end
        let ratio = 2
        if lo_thd gt thd_limit / (2 ^ s)
          let ratio = aim * (thd_limit / lo_thd) ^ (1 / s)
        end
        if ratio gt 2
          let ratio = 2
        end
        if ratio lt close
          let ratio = close
        end
        let ipp = lo_ipp * ratio
      end
    else
      if lo_ipp eq 0
        * downward from the start, linear unless a local slope is known
        let s = 1
        if slope gt 0.25
          let s = slope
        end
        let ratio = (thd_limit / hi_thd) ^ (1 / s) / aim
        if ratio lt 0.5
          let ratio = 0.5
        end
        if ratio gt 1 / close
          let ratio = 1 / close
        end
        let ipp = hi_ipp * ratio
      else
        * inside the bracket, from the local slope or from the upper end
        if slope gt 0.25
          let p = ipp * (thd_limit / thd) ^ (1 / slope)
        else
          let s = knee
          if lo_thd gt 0
            let ratio = ln(hi_thd / lo_thd) / ln(hi_ipp / lo_ipp)
            if ratio gt s
              let s = ratio
            end
          end
          let p = hi_ipp * (thd_limit / hi_thd) ^ (1 / s)
        end

        * Aim just below the crossing, so the next point can close the bracket.
        if hi_ipp ge wide * lo_ipp
          let ipp = p / aim
          if ipp lt edge * lo_ipp
            let ipp = edge * lo_ipp
          end
          if ipp gt hi_ipp / edge
            let ipp = hi_ipp / edge
          end
        else
          if p le near * lo_ipp
            let ipp = close * lo_ipp
          else
            let ipp = p / aim
            if ipp lt 1.001 * lo_ipp
              let ipp = 1.001 * lo_ipp
            end
            if ipp gt hi_ipp / 1.001
              let ipp = hi_ipp / 1.001
            end
          end
        end
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if found
  let i_max_ua    = lo_ipp * 1e6
  let thd_max_pct = lo_thd
  let idr_db      = 20 * log10(i_max_ua / i_min_ua)
  let transients  = runs
  echo i_max_ua = $&i_max_ua
  echo thd_max_pct = $&thd_max_pct
  echo idr_db = $&idr_db
  echo transients = $&transients
end
.endc

.end
