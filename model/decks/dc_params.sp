dc_params: DC figures of the TIA, OTA1 and OTA2 for the model (factory code, Rt, gains, offsets, TIA clip)
* Part 1: tia with its bias cell and photodiode model, no trim DAC (the model adds each code's
* measured current), VTIA loaded by the sampler's mean current as in tia_dc; IIN swept by alter.
* Part 2: int1_sc + ota1 held in P2 with 1 Gohm across each Ci1, as in offset_blocks: the DC loop
* puts OTA1's input offset across its summing nodes. Part 3: int2_sc + ota2 held in P2 likewise.
* DC gain of each OTA: 100 pA into one summing node and out of the other moves the output by about
* 0.2 V differential through 1 Gohm, and the summing nodes by 0.2 V / A (tens of microvolts, well
* above ngspice's 1 uV vntol), with their common mode kept.
.option gmin=1e-15
VDD VDDA 0 {vdd}
VCMS VCM0 0 0.8
RCM VCM0 VCM 10
VRNS VRN0 0 0.55
RRN VRN0 VREFN 10
VRPS VRP0 0 1.175
RRP VRP0 VREFP 10
VHI HI0 0 {vddd}
VLO LO0 0 0
RH1 HI0 HI 1k
RL1 LO0 LO 1k
VR0 RT00 0 0
RR0 RT00 RT0 1k
VR1 RT10 0 0
RR1 RT10 RT1 1k
VR2 RT20 0 0
RR2 RT20 RT2 1k
VR3 RT30 0 0
RR3 RT30 RT3 1k

* ---- part 1 ----
IBS 0 IBIAS 10u
RBS IBIAS 0 10Meg
XBIAS IBIAS IBT IB1 IB2 IBD VDDA 0 bias
IPD 0 IIN 0
CPD IIN 0 5p
RPD IIN 0 1G
XTIA IIN VTIA VCM RT0 RT1 RT2 RT3 IBT VDDA 0 tia
RSMP VTIA VREFN 125k

* ---- part 2 ----
IBS2 0 IBIAS2 10u
RBS2 IBIAS2 0 10Meg
XBIAS2 IBIAS2 IBTB IB1B IB2B IBDB VDDA 0 bias
VTS VT0 0 0.55
RTS VT0 VTB 10
XI1B VTB VREFN VREFP VCM HI LO LO LO HI LO HI HI LO HI LO HI LO LO HI S1P S1N A1P A1N O1P O1N VDDA 0 int1_sc
XA1B S1P S1N A1P A1N VCM LO HI HI LO IB1B VDDA 0 ota1
RDP O1P S1N 1e9
RDN O1N S1P 1e9
BCMP 0 O1P I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))
BCMN 0 O1N I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))
IPT1 0 S1P 0
IPT1N S1N 0 0

* ---- part 3 ----
XI2C VCM VCM VREFN VREFP VCM HI LO LO LO HI LO HI HI LO HI LO S2P S2N O2P O2N VDDA 0 int2_sc
XA2C S2P S2N O2P O2N VCM LO HI HI LO IB2B VDDA 0 ota2
RD2P O2P S2N 1e9
RD2N O2N S2P 1e9
BCM2P 0 O2P I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
BCM2N 0 O2N I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
IPT2 0 S2P 0
IPT2N S2N 0 0

* factory copy of the string: 10 uA forced, B held at VCM
IFC 0 FA 10u
XRFC FA FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FB rfstring
VFB FB 0 0.8

.control
op
let best = 0
let berr = 1e12
let rbest = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r = (v(ft$k) - v(fb)) / 10e-6
  if abs(r - 25e3) < berr
    let berr = abs(r - 25e3)
    let best = $k
    let rbest = r
  end
end
let vh = v(hi0)
let b0 = best - 2 * floor(best / 2)
let b1 = floor(best / 2) - 2 * floor(best / 4)
let b2 = floor(best / 4) - 2 * floor(best / 8)
let b3 = floor(best / 8)
let v0 = b0 * vh
let v1 = b1 * vh
let v2 = b2 * vh
let v3 = b3 * vh
set sc = $&best
set sr = $&rbest
* operating points at 0, 10 and 20 uA, and far outside the range for the clip levels; the first
* one was solved with RTRIM at code 0, and is the 0 uA point when the factory code is 0
if best > 0
  alter vr0 dc = v0
  alter vr1 dc = v1
  alter vr2 dc = v2
  alter vr3 dc = v3
  op
end
let x = v(vtia) - v(vcm)
set vos = $&x
let x = v(vtia)
set v00 = $&x
let x = v(s1p) - v(s1n)
set vd0 = $&x
let x = v(o1p) - v(o1n)
set vo1 = $&x
let x = v(s2p) - v(s2n)
set vs2 = $&x
let x = v(o2p) - v(o2n)
set vo2 = $&x
alter ipd dc = 10u
op
let x = v(vtia)
set v10 = $&x
alter ipd dc = 20u
op
let x = v(vtia)
set v20 = $&x
alter ipd dc = 60u
op
let x = v(vtia)
set vlo = $&x
alter ipd dc = -40u
op
let x = v(vtia)
set vhi = $&x
alter ipt1 dc = 100p
alter ipt1n dc = 100p
alter ipt2 dc = 100p
alter ipt2n dc = 100p
op
let x = abs((v(o1p) - v(o1n) - $vo1) / (v(s1p) - v(s1n) - $vd0))
set ga1 = $&x
let x = abs((v(o2p) - v(o2n) - $vo2) / (v(s2p) - v(s2n) - $vs2))
set ga2 = $&x
let a1_vv = $ga1
let a2_vv = $ga2
let rtrim_code = $sc
let rt_ohm = $sr
let tia_vos_v = $vos
let tia_gain_10 = ($v00 - $v10) / (10e-6 * rt_ohm)
let tia_gain_20 = ($v00 - $v20) / (20e-6 * rt_ohm)
let vtia_min_v = $vlo
let vtia_max_v = $vhi
let vos1_v = $vd0
print rtrim_code rt_ohm tia_vos_v tia_gain_10 tia_gain_20 vtia_min_v vtia_max_v vos1_v a1_vv a2_vv
.endc
.end
