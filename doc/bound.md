# Transimpedance bound

## 1 Design

`wenrix bound` gives the two figures that start the sizing of the TIA core. The first is the transimpedance limit of a shunt-feedback stage, fT / (2π C_T BW²). The second is the feedback resistor that minimises the noise and power product of a MOSFET front end, R_F = (3 b2 / b3)(C_IN / C_T)(1 / γ) fT / (2π C_T BW²). Both are eq. 2.11 and eq. 2.15b of L. A. Valenzuela, "Integrated Electronics for Energy-Efficient Direct and Coherent Detection in Data Center Optical Interconnects" (PhD dissertation, UC Santa Barbara, 2022), section 2.1.2 "Case Study: Shunt Feedback TIA".

C_PD is the source capacitance given by `--cin`. C_IN is the amplifier's input capacitance and equals C_PD unless `--cin-amp` is given, which is the condition under which eq. 2.15b is optimal. C_T = C_PD + C_IN. The optimum R_F is printed for a second-order Butterworth and a second-order Bessel response, with b2 and b3 computed by wenrix/personick.py.

## 2 Design point

fT and γ are those of the core inverter, read from the device tables of `wenrix lut` at the corner and temperature asked for. The bias is listed below.

| Quantity | Value |
|---|---|
| Devices | nfet_01v8 and pfet_01v8 |
| L | 0.15 µm |
| \|V_DS\| | 0.9 V |
| V_SB | 0 V |
| gm/ID of each device | 10 S/A, or `--gmid` |

Both devices carry one drain current, so the pfet is scaled to the nfet's current before the two are added. Then fT = (gm_n + gm_p) / (2π (C_gg,n + C_gg,p)) and γ is the mean of the two weighted by gm. The command also prints the widths and the drain current of the inverter whose total C_gg equals C_IN.

Note that pfet_01v8 at L = 0.15 µm reaches about 15 S/A at most above threshold (tt, 27 °C). A larger `--gmid` is met only in the leakage region near V_SG = 0.2 V, and the inverter's fT then falls to a few MHz, which the printed table makes plain.

## 3 Personick coefficients

For a response normalised to |H(0)| = 1 and to its own −3 dB frequency BW, b2 = ∫|H(f)|² df / BW and b3 = 3 ∫ f² |H(f)|² df / BW³, both from 0 to infinity. A response is given as a ratio of polynomials in s. The −3 dB frequency is the lowest frequency at which |H|² falls to one half, found by a logarithmic scan and brentq. Each integral is taken with scipy's quad in pieces up to ten times the highest pole or zero frequency, and beyond that on the mapped range x = edge / t with t from 0 to 1.

An integrand that falls no faster than 1/f has no finite integral. This follows from the difference of the polynomial degrees and is decided before any integration, so b3 of a first-order response is reported as divergent. A divergent coefficient has no value and prints as "divergent".

A sampled response (frequency in Hz, complex or linear magnitude, for example the AC output of a bench) is normalised to its first sample, which must lie a decade or more below BW and is taken to hold down to DC. BW is interpolated linearly in dB against log f between the two samples around −3 dB, and the integrals are trapezoid sums over the samples. The slope of |H|² over the last octave gives the share of each integral beyond the last sample. The rules for sampled data are listed below.

| Case | Result |
|---|---|
| The data never fall 3 dB. | error |
| The extrapolated tail exceeds 1 % of an integral. | error naming the share and the last frequency |
| The integrand falls no faster than 1/f over the last octave, the last sample lies 20 dB down and a decade beyond BW. | divergent |
| The integrand falls no faster than 1/f otherwise. | error |

The classifier names the response among first-order, Butterworth and Bessel whose b2 and b3 both lie within 2 % (relative) of a given pair. A divergent coefficient matches only a divergent one, so a first-order response is never taken for Butterworth. Around Butterworth the tolerance admits Q from 0.7002 to 0.7144, the edges that the classifier test of tests/test_personick.py finds from the closed forms by brentq and then checks from both sides.

## 4 Command line

The options are listed below.

| Option | Default | Meaning |
|---|---|---|
| `--cin` | required | C_PD (F) |
| `--bw` | required | −3 dB bandwidth (Hz) |
| `--kit` | sky130 | process kit |
| `--corner` | tt | table corner |
| `--temp` | 27 | table temperature (°C) |
| `--tables` | build/lut | table folder |
| `--gmid` | 10 | gm/ID of both core devices (S/A) |
| `--cin-amp` | C_PD | C_IN (F) |

A value is a plain number with at most one suffix out of f, p, n, u, m, k, M and G, which are case-sensitive (m is milli, M is mega). Units are not accepted, so "1.2GHz", "104fF", "104x" and an empty value are refused. A negative value must be written with an equals sign (`--bw=-1G`) to reach the parser, and is then refused. Every input error, an unknown kit or corner and a missing table file end with a one-line message and exit code 2. The message for a missing table gives the `wenrix lut` command that builds it.

## 5 Figures at tt 27 °C

The following output was printed by `wenrix bound --cin 104f --bw 1.2G` on the tables of `make lut`, on the commit that brought this sentence. tests/test_bound.py holds the computed and thesis coefficients of both rows, column by column, and W_n, W_p and I_D against a hand calculation from the table values.

```
wenrix bound: sky130 tt 27 C, tables build/lut/sky130_tt_27.npz

Design point: core inverter at L 0.15 um, V_DS 0.9 V, V_SB 0 V, gm/ID 10 S/A
  device         |V_GS|           fT    gamma
  nfet_01v8     0.837 V     34.4 GHz    1.334
  pfet_01v8     0.836 V     7.52 GHz    1.073
  inverter                  12.3 GHz    1.203   (pfet at the nfet's current, gamma gm-weighted)

C_PD 104 fF, C_IN 104 fF (= C_PD), C_T 208 fF, BW 1.2 GHz
Inverter with C_gg = C_IN: W_n 15.0 um, W_p 81.7 um, I_D 403 uA

Transimpedance limit fT / (2 pi C_T BW^2)   6.56 kOhm

Optimum R_F = (3 b2 / b3) (C_IN / C_T) (1 / gamma) fT / (2 pi C_T BW^2)
  response           b2  thesis      b3  thesis  3 b2/b3         R_F
  Butterworth    1.1107    1.11  3.3322     3.3   1.0000   2.72 kOhm
  Bessel         1.1536    1.15  5.5997    5.64   0.6180   1.68 kOhm

b2 and b3 are computed by numeric integration and used; the thesis values
(Valenzuela 2022, section 2.1.2) are printed for comparison only.
```

## 6 Coefficients against the thesis

The computed coefficients are used in R_F. The thesis values are printed beside them and compared below.

| Response | b2 computed | b2 thesis | Difference | b3 computed | b3 thesis | Difference | 3 b2/b3 computed | 3 b2/b3 thesis |
|---|---|---|---|---|---|---|---|---|
| Butterworth | 1.1107 | 1.11 | +0.06 % | 3.3322 | 3.3 | +0.97 % | 1.0000 | 1.009 |
| Bessel | 1.1536 | 1.15 | +0.31 % | 5.5997 | 5.64 | −0.72 % | 0.6180 | 0.612 |

The computed values agree with the closed forms, b2 = π/(2√2) and b3 = 3π/(2√2) for Butterworth and b2 = 1.1536 and b3 = 5.599 for Bessel, within 0.1 %. The Butterworth differences are the thesis's rounding. The Bessel b3 of the thesis is 0.7 % higher than the closed form of a second-order Bessel response normalised to its own −3 dB frequency, so the computed Bessel R_F is 1 % higher than the thesis values would give.
