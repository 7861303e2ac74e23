tia_noise: noise at VTIA of the transresistance stage, in band (thermal, flicker) and sampled white noise folded into band
* Estimates from .noise (ngspice has no periodic noise analysis): the first integrator is held in P1 as the load.
* The tia cell with its bias cell, trim DAC (code 64), photodiode model and factory RTRIM code; noise input ISIG.
* Two runs: 1 Hz to 2 kHz (in band) and 1 Hz to 1 GHz (white noise sampled by Cs, folded as 1/250 of its variance).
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
XI1 VTIA VREFN VREFP VCM LO HI LO HI LO HI LO LO HI LO HI HI LO LO HI S1P S1N A1P A1N O1P O1N VDDA 0 int1_sc
XA1 S1P S1N A1P A1N VCM HI LO LO HI IB1 VDDA 0 ota1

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
* ---- operating point with the code applied: the first one had RTRIM at code 0, and serves when
* the factory code is 0 (the same figures, without reloading the circuit) ----
if code > 0
  alterparam rb0 = $&b0
  alterparam rb1 = $&b1
  alterparam rb2 = $&b2
  alterparam rb3 = $&b3
  reset
  op
end
let x = v(vtia)
set vt = $&x
let x = v(tk)
set tc = $&x
* ---- in band (to 2 kHz), then wide (to 1 GHz); 20 points a decade, 1 kHz is a grid point ----
foreach fs 2k 1G
noise v(VTIA) ISIG dec 20 1 $fs 1
set pint = $curplot
* each device's generators, integrated and referred to VTIA; flicker = '1overf', the rest white
let tot = onoise_total
* ---- tia cell without its string: op-amp, tap selector ----
let tf2 = 0
let tt2 = 0
foreach d xa.xmpb xa.xcb1 xa.xcb2 xa.xcb3 xa.xmpt xa.xmp7 xsel.xpi0 xsel.xpi1 xsel.xpi2 xsel.xpi3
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
* res_high_po (head and body): Rz, the mirror's degeneration, the bias filter
foreach u xrz xr3 xr4 xrb
  foreach d rhead rbody
    let a = onoise_total_r.xtia.xa.{$u}.{$d}
    let tt2 = tt2 + a^2
  end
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
foreach u xpd1 xpd2 xpd3 xpd4 xb5u1 xb5u2 xb5u3 xb5u4 xb4u1 xb4u2 xb3u1 xb2u1 xb2u2 xb1u1 xb1u2 xb1u3 xb1u4 xb0u1 xb0u2 xb0u3 xb0u4 xb0u5 xb0u6 xb0u7 xb0u8 xbxu1 xbxu2 xbxu3 xbxu4 xbxu5 xbxu6 xbxu7 xbxu8
  foreach d xm1 xm2 xm3 xm4 xm5
    let f = onoise_total.m.xdac.{$u}.{$d}.msky130_fd_pr__pfet_01v8.1overf
    let a = onoise_total.m.xdac.{$u}.{$d}.msky130_fd_pr__pfet_01v8
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
end
foreach u xmi xmo
  foreach d xm1 xm2 xm3
    let f = onoise_total.m.xdac.{$u}.{$d}.msky130_fd_pr__nfet_01v8.1overf
    let a = onoise_total.m.xdac.{$u}.{$d}.msky130_fd_pr__nfet_01v8
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
end
foreach d xdac.xt6p
  let f = onoise_total.m.{$d}.msky130_fd_pr__pfet_01v8.1overf
  let a = onoise_total.m.{$d}.msky130_fd_pr__pfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
foreach d xdac.xrp xdac.xrn xdac.xsxo xdac.xsxd
  let f = onoise_total.m.{$d}.msky130_fd_pr__pfet_01v8_lvt.1overf
  let a = onoise_total.m.{$d}.msky130_fd_pr__pfet_01v8_lvt
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
foreach d xdac.xt6n xdac.xnd xbias.xmr1 xbias.xmr2 xbias.xmt xbias.xm1 xbias.xm2
  let f = onoise_total.m.{$d}.msky130_fd_pr__nfet_01v8.1overf
  let a = onoise_total.m.{$d}.msky130_fd_pr__nfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  let f = onoise_total.m.xbias.xmd{$k}.msky130_fd_pr__nfet_01v8.1overf
  let a = onoise_total.m.xbias.xmd{$k}.msky130_fd_pr__nfet_01v8
  let df2 = df2 + f^2
  let dt2 = dt2 + a^2 - f^2
end
foreach k 0 1 2 3 4 5
  foreach d xin xan xbn xon
    let f = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__nfet_01v8.1overf
    let a = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__nfet_01v8
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
  foreach d xip xap xbp xop
    let f = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__pfet_01v8.1overf
    let a = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__pfet_01v8
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
  foreach d xmo xmd
    let f = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt.1overf
    let a = onoise_total.m.xdac.xs{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt
    let df2 = df2 + f^2
    let dt2 = dt2 + a^2 - f^2
  end
end
* what is left: bench resistors and the held integrator (and a device left out of the lists above)
let rest2 = abs(tot^2 - tf2 - tt2 - rf2 - df2 - dt2)
let x = tot
set vtot = $&x
let x = tf2
set vtf2 = $&x
let x = tt2
set vtt2 = $&x
let x = rf2
set vrf2 = $&x
let x = df2
set vdf2 = $&x
let x = dt2
set vdt2 = $&x
let x = rest2
set vrest2 = $&x
if $fs eq 2k
  set tot_2k = $vtot
  set tf2_2k = $vtf2
  set tt2_2k = $vtt2
  set rf2_2k = $vrf2
  set df2_2k = $vdf2
  set dt2_2k = $vdt2
  set rest2_2k = $vrest2
  setplot previous
  set pden = $curplot
  setplot $pint
else
  set tt2_1G = $vtt2
  set rf2_1G = $vrf2
  set rest2_1G = $vrest2
end
end
* ---- input-referred current density at 1 kHz, from the in-band run's density plot ----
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
* ---- figures, uV rms at VTIA; in band 1 Hz to 2 kHz, folded = 1/250 of the white variance to 1 GHz ----
let tia_total_uv = 1e6 * $tot_2k
let tia_flicker_uv = 1e6 * sqrt($tf2_2k)
let tia_thermal_uv = 1e6 * sqrt($tt2_2k)
let rf_uv = 1e6 * sqrt($rf2_2k)
let dacbias_flicker_uv = 1e6 * sqrt($df2_2k)
let dacbias_thermal_uv = 1e6 * sqrt($dt2_2k)
let all_flicker_uv = 1e6 * sqrt($tf2_2k + $df2_2k)
let all_thermal_uv = 1e6 * sqrt(abs($tot_2k^2 - $tf2_2k - $df2_2k))
let rest_uv = 1e6 * sqrt($rest2_2k)
let tia_opamp_folded_uv = 1e6 * sqrt($tt2_1G / 250)
let rf_folded_uv = 1e6 * sqrt($rf2_1G / 250)
let tia_folded_uv = 1e6 * sqrt(($tt2_1G + $rf2_1G) / 250)
let tia_wide_uv = 1e6 * sqrt($tt2_1G)
let rf_wide_uv = 1e6 * sqrt($rf2_1G)
let load_wide_uv = 1e6 * sqrt($rest2_1G)
let rtrim_code = $sc
let rt_ohm = $sr
let temp_c = $tc
let rf_expect_uv = 1e6 * sqrt(4 * 1.380649e-23 * (temp_c + 273.15) * rt_ohm * (2000 - 1))
let rf_ratio = rf_uv / rf_expect_uv
let in_pa_rthz = $inn
let vtia_nv_rthz = $onn
let f_in_hz = $fin
let vtia_dc_v = $vt
print tia_total_uv tia_thermal_uv tia_flicker_uv rf_uv rf_expect_uv rf_ratio dacbias_thermal_uv dacbias_flicker_uv all_thermal_uv all_flicker_uv rest_uv
print tia_folded_uv tia_opamp_folded_uv rf_folded_uv tia_wide_uv rf_wide_uv load_wide_uv
print in_pa_rthz vtia_nv_rthz f_in_hz rtrim_code rt_ohm temp_c vtia_dc_v
.endc
.end
