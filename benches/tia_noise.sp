tia_noise: in-band (1 Hz to 2 kHz) noise at VTIA of the transresistance stage, thermal and flicker apart
* An estimate from .noise: ngspice has no periodic noise analysis, so the clocked first integrator
* is held in P1 as the TIA's load and the noise is that of the continuous-time stage alone.
* What runs: the `tia` cell with its trim DAC at code 64 (TRIM6 high) and its own bias cell (IBIAS
* 10 uA || 10 Mohm), the 5 pF + 1 Gohm photodiode model and an AC current source (the noise input)
* on IIN, references through 10 ohm, and the real first integrator (int1_sc + ota1) held in P1 on
* VTIA with the top level's estimated wire loads (30 fF on VTIA, 20 fF on IIN).
* RTRIM: the factory rule (architecture, "Factory code"), as the TIA's AC bench does it: 10 uA is
* forced through a separate rfstring copy (B held at 0.8 V), R(Tk -> B) is read for k = 0..15 and
* the code nearest 25 kohm is applied. The operating point is DC-coupled throughout (0 uA
* photocurrent, VTIA near VCM).
* Method: one .noise run from 1 Hz to 2 kHz (the band itself, so ngspice's integrated totals are
* the in-band figures). ngspice reports each device's noise generators apart, already integrated
* and referred to VTIA; for the kit's MOSFETs (BSIM4) the flicker generator is the '1overf' one,
* the rest (channel thermal, gate-current shot, the terminal and body resistances) are white.
* Generators are uncorrelated, so squares add:
*   flicker of a group = sqrt(sum of its devices' 1overf^2); thermal = sqrt(total^2 - flicker^2)
* per device, summed in squares over the group. Groups: the op-amp, tap selector, Rz and wiring of
* the tia cell without its string (tia_*); the rfstring (rf_uv); the trim DAC and the bias cell
* (dacbias_*). rest_uv is what is left of the total (bench resistors, the held integrator): it
* checks that no device was left out of the lists below.
* The string's thermal noise is checked against 4 k T Rt (2 kHz - 1 Hz) with the factory Rt, at
* the corner's temperature (rf_expect_uv): res_high_po must make noise in .noise.
* Input-referred current noise at 1 kHz (in_pa_rthz): ngspice's input-referred density, referred to
* the AC current source on IIN.
.param rb0 = 0 rb1 = 0 rb2 = 0 rb3 = 0
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
* references through 10 ohm
VCMS VCM0 0 0.8
RCM VCM0 VCM 10
VRNS VRN0 0 0.55
RRN VRN0 VREFN 10
VRPS VRP0 0 1.175
RRP VRP0 VREFP 10
* RTRIM code (set by the factory search below), logic levels through 1 kohm
VR0 RT00 0 {rb0*vdd}
RR0 RT00 RT0 1k
VR1 RT10 0 {rb1*vdd}
RR1 RT10 RT1 1k
VR2 RT20 0 {rb2*vdd}
RR2 RT20 RT2 1k
VR3 RT30 0 {rb3*vdd}
RR3 RT30 RT3 1k
* trim DAC code 64 (TRIM6 high), logic levels
VTL TLO 0 0
VTH THI 0 {vdd}
* held phases for the load: P1, P1D high; P2, P2D low; B = 0; RST = 0 (through 1 kohm)
VHI HI0 0 {vddd}
VLO LO0 0 0
RH1 HI0 HI 1k
RL1 LO0 LO 1k

* bias cell from the bench current
IB 0 IBIAS 10u
RB IBIAS 0 10Meg
XBIAS IBIAS IBT IB1 IB2 IBD VDDA 0 bias
* photodiode model and the noise input (AC current into IIN)
CPD IIN 0 5p
RPD IIN 0 1G
ISIG 0 IIN DC 0 AC 1
XDAC TLO TLO TLO TLO TLO TLO THI IIN IBD VDDA 0 trimdac
XTIA IIN VTIA VCM RT0 RT1 RT2 RT3 IBT VDDA 0 tia
CW1 VTIA 0 30f
CW2 IIN 0 20f
* load: first integrator held in P1 (Cs bottom plate on VTIA, top plate on VCM)
XI1 VTIA VREFN VREFP VCM LO HI LO HI LO HI LO LO HI LO HI S1P S1N O1P O1N VDDA 0 int1_sc
XA1 S1P S1N O1P O1N VCM HI LO LO HI IB1 VDDA 0 ota1

* factory copy of the string: 10 uA forced, B held at VCM
IFC 0 FA 10u
XRFC FA FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FB rfstring
VFB FB 0 0.8
* the simulator's temperature, for the string's expected thermal noise
BTK TK 0 V = temper
RTK TK 0 1Meg

.control
* ---- factory code: the tap whose R(Tk -> B) is nearest 25 kohm ----
op
let best = 0
let berr = 1e9
let rbest = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r = (v(ft$k) - v(fb)) / 10e-6
  let e = abs(r - 25000)
  if e < berr
    let berr = e
    let best = $k
    let rbest = r
  end
end
let code = best
let b3 = floor(code / 8)
let b2 = floor((code - 8 * b3) / 4)
let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
set sc = $&code
set sr = $&rbest
alterparam rb0 = $&b0
alterparam rb1 = $&b1
alterparam rb2 = $&b2
alterparam rb3 = $&b3
reset
* ---- operating point with the code applied ----
op
let x = v(vtia)
set vt = $&x
let x = v(tk)
set tc = $&x
* ---- noise over the band: 1 Hz to 2 kHz, 20 points a decade (1 kHz is a grid point) ----
noise v(VTIA) ISIG dec 20 1 2k 1
set pint = $curplot
* the density plot is the one made just before the integrated one
setplot previous
set pden = $curplot
setplot $pint
let tot = onoise_total
* ---- tia cell without its string: op-amp, tap selector, Rz ----
let tf2 = 0
let tt2 = 0
foreach d xa.xmpb xa.xmpt xa.xmp7 xsel.xpi0 xsel.xpi1 xsel.xpi2 xsel.xpi3
  let f = onoise_total.m.xtia.{$d}.msky130_fd_pr__pfet_01v8.1overf
  let a = onoise_total.m.xtia.{$d}.msky130_fd_pr__pfet_01v8
  let tf2 = tf2 + f^2
  let tt2 = tt2 + a^2 - f^2
end
foreach d xa.xmp1 xa.xmp2
  let f = onoise_total.m.xtia.{$d}.msky130_fd_pr__pfet_01v8_lvt.1overf
  let a = onoise_total.m.xtia.{$d}.msky130_fd_pr__pfet_01v8_lvt
  let tf2 = tf2 + f^2
  let tt2 = tt2 + a^2 - f^2
end
foreach d xa.xmn3 xa.xmn4 xa.xmn6 xsel.xni0 xsel.xni1 xsel.xni2 xsel.xni3
  let f = onoise_total.m.xtia.{$d}.msky130_fd_pr__nfet_01v8.1overf
  let a = onoise_total.m.xtia.{$d}.msky130_fd_pr__nfet_01v8
  let tf2 = tf2 + f^2
  let tt2 = tt2 + a^2 - f^2
end
foreach g xpda0 xpda1 xpda2 xpda3 xpdb0 xpdb1 xpdb2 xpdb3
  foreach d xna xnb
    let f = onoise_total.m.xtia.xsel.{$g}.{$d}.msky130_fd_pr__nfet_01v8.1overf
    let a = onoise_total.m.xtia.xsel.{$g}.{$d}.msky130_fd_pr__nfet_01v8
    let tf2 = tf2 + f^2
    let tt2 = tt2 + a^2 - f^2
  end
  foreach d xpa xpb
    let f = onoise_total.m.xtia.xsel.{$g}.{$d}.msky130_fd_pr__pfet_01v8.1overf
    let a = onoise_total.m.xtia.xsel.{$g}.{$d}.msky130_fd_pr__pfet_01v8
    let tf2 = tf2 + f^2
    let tt2 = tt2 + a^2 - f^2
  end
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach d xna xnb xsn
    let f = onoise_total.m.xtia.xsel.xd{$k}.{$d}.msky130_fd_pr__nfet_01v8.1overf
    let a = onoise_total.m.xtia.xsel.xd{$k}.{$d}.msky130_fd_pr__nfet_01v8
    let tf2 = tf2 + f^2
    let tt2 = tt2 + a^2 - f^2
  end
  foreach d xpa xpb
    let f = onoise_total.m.xtia.xsel.xd{$k}.{$d}.msky130_fd_pr__pfet_01v8.1overf
    let a = onoise_total.m.xtia.xsel.xd{$k}.{$d}.msky130_fd_pr__pfet_01v8
    let tf2 = tf2 + f^2
    let tt2 = tt2 + a^2 - f^2
  end
end
* Rz (res_high_po: head and body)
foreach d rhead rbody
  let a = onoise_total_r.xtia.xa.xrz.{$d}
  let tt2 = tt2 + a^2
end
* ---- the string ----
let rf2 = 0
foreach u xra xrs0 xrs1 xrs2 xrs3 xrs4 xrs5 xrs6 xrs7 xrs8 xrs9 xrs10 xrs11 xrs12 xrs13 xrs14 xrh1 xrh2
  foreach d rhead rbody
    let a = onoise_total_r.xtia.xrf.{$u}.{$d}
    let rf2 = rf2 + a^2
  end
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77
  foreach d rhead rbody
    let a = onoise_total_r.xtia.xrf.xrr{$k}.{$d}
    let rf2 = rf2 + a^2
  end
end
* ---- trim DAC and bias cell ----
let df2 = 0
let dt2 = 0
foreach d xdac.xp0 xdac.xp1
  let f = onoise_total.m.{$d}.msky130_fd_pr__pfet_01v8.1overf
  let a = onoise_total.m.{$d}.msky130_fd_pr__pfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
foreach d xdac.xn0 xdac.xn1 xdac.xn2a xdac.xn2b xdac.xnd xbias.xmr1 xbias.xmr2 xbias.xmt xbias.xm1 xbias.xm2 xbias.xmd
  let f = onoise_total.m.{$d}.msky130_fd_pr__nfet_01v8.1overf
  let a = onoise_total.m.{$d}.msky130_fd_pr__nfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
foreach u xpd1 xpd2 xpd3 xpd4 xb6u1 xb6u2 xb6u3 xb6u4 xb6u5 xb6u6 xb6u7 xb6u8 xb5u1 xb5u2 xb5u3 xb5u4 xb4u1 xb4u2 xb3u1 xb2u1 xb2u2 xb1u1 xb1u2 xb1u3 xb1u4 xb0u1 xb0u2 xb0u3 xb0u4 xb0u5 xb0u6 xb0u7 xb0u8
  foreach d xm1 xm2 xm3
    let f = onoise_total.m.xdac.{$u}.{$d}.msky130_fd_pr__pfet_01v8.1overf
    let a = onoise_total.m.xdac.{$u}.{$d}.msky130_fd_pr__pfet_01v8
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
end
foreach k 0 1 2 3 4 5 6
  let f = onoise_total.m.xdac.xs{$k}.xin.msky130_fd_pr__nfet_01v8.1overf
  let a = onoise_total.m.xdac.xs{$k}.xin.msky130_fd_pr__nfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
  foreach d xmo xmd
    let f = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt.1overf
    let a = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
  let f = onoise_total.m.xdac.xs{$k}.xip.msky130_fd_pr__pfet_01v8.1overf
  let a = onoise_total.m.xdac.xs{$k}.xip.msky130_fd_pr__pfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
* ---- input-referred current density at 1 kHz ----
setplot $pden
let fr = frequency
let nf = length(fr)
let i = 0
let ibest = 0
while i < nf
  if abs(fr[i] - 1000) < abs(fr[ibest] - 1000)
    let ibest = i
  end
  let i = i + 1
end
let ins = inoise_spectrum
let x = ins[ibest] * 1e12
set inn = $&x
let x = onoise_spectrum[ibest] * 1e9
set onn = $&x
let x = fr[ibest]
set fin = $&x
setplot $pint
* ---- figures, uV rms at VTIA over 1 Hz to 2 kHz ----
let tia_total_uv = 1e6 * tot
let tia_flicker_uv = 1e6 * sqrt(tf2)
let tia_thermal_uv = 1e6 * sqrt(tt2)
let rf_uv = 1e6 * sqrt(rf2)
let dacbias_flicker_uv = 1e6 * sqrt(df2)
let dacbias_thermal_uv = 1e6 * sqrt(dt2)
let all_flicker_uv = 1e6 * sqrt(tf2 + df2)
let all_thermal_uv = 1e6 * sqrt(tot^2 - tf2 - df2)
let rest_uv = 1e6 * sqrt(abs(tot^2 - tf2 - tt2 - rf2 - df2 - dt2))
let rtrim_code = $sc
let rt_ohm = $sr
let temp_c = $tc
let rf_expect_uv = 1e6 * sqrt(4 * 1.380649e-23 * (temp_c + 273.15) * rt_ohm * (2000 - 1))
let rf_ratio = rf_uv / rf_expect_uv
let in_pa_rthz = $inn
let vtia_nv_rthz = $onn
let f_in_hz = $fin
let vtia_dc_v = $vt
print tia_total_uv tia_thermal_uv tia_flicker_uv rf_uv rf_expect_uv rf_ratio dacbias_thermal_uv dacbias_flicker_uv all_thermal_uv all_flicker_uv rest_uv in_pa_rthz vtia_nv_rthz f_in_hz rtrim_code rt_ohm temp_c vtia_dc_v
.endc
.end
