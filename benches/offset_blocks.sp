offset_blocks: the channel's zero-current offset as an input current, from the TIA and OTA1 at DC
* Part 1: tia with its trim DAC at code 64, bias cell and photodiode model at 0 uA, factory RTRIM code.
* Part 2: int1_sc + ota1 held in P2, 1 Gohm across each Ci1 (the DC loop puts the OTA's input offset
* across its summing nodes).
* gmin below the pseudo-resistors' conductance, as in the OTA's AC bench
.option gmin=1e-15
.param rb0 = 0 rb1 = 0 rb2 = 0 rb3 = 0
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VCMS VCM0 0 0.8
RCM VCM0 VCM 10
VRNS VRN0 0 0.55
RRN VRN0 VREFN 10
VRPS VRP0 0 1.175
RRP VRP0 VREFP 10
VR0 RT00 0 {rb0*vdd}
RR0 RT00 RT0 1k
VR1 RT10 0 {rb1*vdd}
RR1 RT10 RT1 1k
VR2 RT20 0 {rb2*vdd}
RR2 RT20 RT2 1k
VR3 RT30 0 {rb3*vdd}
RR3 RT30 RT3 1k
VTL TLO 0 0
VTH THI 0 {vdd}
VHI HI0 0 {vddd}
VLO LO0 0 0
RH1 HI0 HI 1k
RL1 LO0 LO 1k

* ---- part 1: transresistance stage at 0 uA, trim code 64 ----
IB1 0 IBIAS1 10u
RB1 IBIAS1 0 10Meg
XBIAS1 IBIAS1 IBT IB1A IB2A IBD VDDA 0 bias
CPD IIN 0 5p
RPD IIN 0 1G
XDAC TLO TLO TLO TLO TLO TLO THI IIN IBD VDDA 0 trimdac
XTIA IIN VTIA VCM RT0 RT1 RT2 RT3 IBT VDDA 0 tia
* its load: the first integrator held in P1
XI1A VTIA VREFN VREFP VCM LO HI LO HI LO HI LO LO HI LO HI HI LO LO HI S1PA S1NA A1PA A1NA O1PA O1NA VDDA 0 int1_sc
XA1A S1PA S1NA A1PA A1NA VCM HI LO LO HI IB1A VDDA 0 ota1

* ---- part 2: OTA1 in its integrator, held in P2; VTIA at its zero-current level ----
IB2 0 IBIAS2 10u
RB2 IBIAS2 0 10Meg
XBIAS2 IBIAS2 IBTB IB1B IB2B IBDB VDDA 0 bias
VTS VT0 0 0.55
RTS VT0 VTB 10
XI1B VTB VREFN VREFP VCM HI LO LO LO HI LO HI HI LO HI LO HI LO LO HI S1P S1N A1P A1N O1P O1N VDDA 0 int1_sc
XA1B S1P S1N A1P A1N VCM LO HI HI LO IB1B VDDA 0 ota1
RDP O1P S1N 1e9
RDN O1N S1P 1e9
* output common mode held at VCM on the common mode alone (the SC CMFB is idle with the clocks held)
BCMP 0 O1P I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))
BCMN 0 O1N I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))

* factory copy of the string: 10 uA forced, B held at VCM
IFC 0 FA 10u
XRFC FA FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FB rfstring
VFB FB 0 0.8

.control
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
set sr = $&rbest
* the first operating point was solved with RTRIM at code 0: it is the answer when the factory code
* is 0 (tt, every mismatch sample of the 30); any other code is set and solved again
if code > 0
  alterparam rb0 = $&b0
  alterparam rb1 = $&b1
  alterparam rb2 = $&b2
  alterparam rb3 = $&b3
  reset
  op
end
let rt_ohm = $sr
* TIA: VTIA below VCM reads as input current (VTIA = VCM - I Rt)
let tia_offset_na = 1e9 * (v(vcm) - v(vtia)) / rt_ohm
* OTA1: its input offset Vd0 = V(INP) - V(INN) in P2 enters the charge per clock as
* -(Cs + Cr) Vd0 against 2 Cs (VREFN - VTIA): VTIA appears 0.75 Vd0 higher, i.e. less current
let ota1_vd0_uv = 1e6 * (v(s1p) - v(s1n))
let ota1_offset_na = -1e9 * 0.75 * (v(s1p) - v(s1n)) / rt_ohm
let offset_na = tia_offset_na + ota1_offset_na
let offset_abs_na = abs(offset_na)
print tia_offset_na ota1_vd0_uv ota1_offset_na offset_na offset_abs_na rt_ohm
.endc
.end
