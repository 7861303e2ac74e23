tia_ac: TIA loop gain (Middlebrook probe) and transresistance bandwidth, modulator load held in P1 and in P2
* Copies A (P1) and B (P2): the tia loop rebuilt from its subcircuits with a Middlebrook probe (VP, IP)
* between the op-amp output and VTIA, for the phase margin; copies C (P1) and D (P2): the tia cell, for
* the bandwidth. Each is loaded by the real int1_sc + ota1 with the clocks held, and has its own bias cell,
* trim DAC (code 64) and photodiode model. idd_ua: copy A op-amp's VDDA current.
.param rb0 = 0 rb1 = 0 rb2 = 0 rb3 = 0
.param acv = 0 aci = 0 acs = 0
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
* held phases: copy A in P1, copy B in P2 (x = high level, through 1 kohm); B = 0, RST = 0
VHI HI0 0 {vddd}
VLO LO0 0 0
RHA1 HI0 HIA 1k
RLA1 LO0 LOA 1k
RHB1 HI0 HIB 1k
RLB1 LO0 LOB 1k

* ---------------- copy A: held in P1 ----------------
IBA 0 IBIASA 10u
RBA IBIASA 0 10Meg
XBIASA IBIASA IBTA IB1A IB2A IBDA VDDA 0 bias
CPDA IINA 0 5p
RPDA IINA 0 1G
XDACA TLO TLO TLO TLO TLO TLO THI IINA IBDA VDDA 0 trimdac
XRFA IINA TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TA10 TA11 TA12 TA13 TA14 TA15 VTIAA rfstring
XSELA TA0 TA1 TA2 TA3 TA4 TA5 TA6 TA7 TA8 TA9 TA10 TA11 TA12 TA13 TA14 TA15 RT0 RT1 RT2 RT3 INNA VDDA 0 tia_tapsel
XCFA1 INNA VTIAA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XCFA2 INNA VTIAA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XCFA3 INNA VTIAA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XCFA4 INNA VTIAA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
VIDA VDDA VDDOA 0
XOPA VCM INNA OAA IBTA VDDOA 0 tia_opamp
VPA VTIAA OAA DC 0 AC {acv}
IPA 0 OAA DC 0 AC {aci}
CWA1 INNA 0 20f
CWA2 IINA 0 20f
CWA5 VTIAA 0 0.17p
CWA3 VTIAA 0 30f
CWA4 IINA 0 20f
* load: first integrator in P1 (P1, P1D high; P2, P2D low; B = 0; RST = 0)
XI1A VTIAA VREFN VREFP VCM LOA HIA LOA HIA LOA HIA LOA LOA HIA LOA HIA HIA LOA LOA HIA S1PA S1NA A1PA A1NA O1PA O1NA VDDA 0 int1_sc
XA1A S1PA S1NA A1PA A1NA VCM HIA LOA LOA HIA IB1A VDDA 0 ota1

* ---------------- copy B: held in P2 ----------------
IBB 0 IBIASB 10u
RBB IBIASB 0 10Meg
XBIASB IBIASB IBTB IB1B IB2B IBDB VDDA 0 bias
CPDB IINB 0 5p
RPDB IINB 0 1G
XDACB TLO TLO TLO TLO TLO TLO THI IINB IBDB VDDA 0 trimdac
XRFB IINB TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 VTIAB rfstring
XSELB TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 RT0 RT1 RT2 RT3 INNB VDDA 0 tia_tapsel
XCFB1 INNB VTIAB sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XCFB2 INNB VTIAB sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XCFB3 INNB VTIAB sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XCFB4 INNB VTIAB sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4
XOPB VCM INNB OAB IBTB VDDA 0 tia_opamp
VPB VTIAB OAB DC 0 AC {acv}
IPB 0 OAB DC 0 AC {aci}
CWB1 INNB 0 20f
CWB2 IINB 0 20f
CWB5 VTIAB 0 0.17p
CWB3 VTIAB 0 30f
CWB4 IINB 0 20f
* load: first integrator in P2 (P2, P2D high; P1, P1D low; B = 0; RST = 0)
XI1B VTIAB VREFN VREFP VCM LOB HIB LOB LOB HIB LOB HIB HIB LOB HIB LOB HIB LOB LOB HIB S1PB S1NB A1PB A1NB O1PB O1NB VDDA 0 int1_sc
XA1B S1PB S1NB A1PB A1NB VCM LOB HIB HIB LOB IB1B VDDA 0 ota1

* ---------------- copies C and D: the `tia` cell itself, for the closed-loop bandwidth ----------------
IBC 0 IBIASC 10u
RBC IBIASC 0 10Meg
XBIASC IBIASC IBTC IB1C IB2C IBDC VDDA 0 bias
CPDC IINC 0 5p
RPDC IINC 0 1G
ISC 0 IINC DC 0 AC {acs}
XDACC TLO TLO TLO TLO TLO TLO THI IINC IBDC VDDA 0 trimdac
XTIAC IINC VTIAC VCM RT0 RT1 RT2 RT3 IBTC VDDA 0 tia
CWC3 VTIAC 0 30f
CWC4 IINC 0 20f
XI1C VTIAC VREFN VREFP VCM LOA HIA LOA HIA LOA HIA LOA LOA HIA LOA HIA HIA LOA LOA HIA S1PC S1NC A1PC A1NC O1PC O1NC VDDA 0 int1_sc
XA1C S1PC S1NC A1PC A1NC VCM HIA LOA LOA HIA IB1C VDDA 0 ota1
IBD 0 IBIASD 10u
RBD IBIASD 0 10Meg
XBIASD IBIASD IBTD IB1D IB2D IBDD VDDA 0 bias
CPDD IIND 0 5p
RPDD IIND 0 1G
ISD 0 IIND DC 0 AC {acs}
XDACD TLO TLO TLO TLO TLO TLO THI IIND IBDD VDDA 0 trimdac
XTIAD IIND VTIAD VCM RT0 RT1 RT2 RT3 IBTD VDDA 0 tia
CWD3 VTIAD 0 30f
CWD4 IIND 0 20f
XI1D VTIAD VREFN VREFP VCM LOB HIB LOB LOB HIB LOB HIB HIB LOB HIB LOB HIB LOB LOB HIB S1PD S1ND A1PD A1ND O1PD O1ND VDDA 0 int1_sc
XA1D S1PD S1ND A1PD A1ND VCM LOB HIB HIB LOB IB1D VDDA 0 ota1

* ---------------- factory copy of the string: 10 uA forced, B held at VCM ----------------
IFC 0 FA 10u
XRFC FA FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FB rfstring
VFB FB 0 0.8

.save v(vcm) v(vtiac) v(vtiad) v(vtiaa) v(vtiab) v(oaa) v(oab) v(inna) v(innb) i(vpa) i(vpb) i(vida)
.save v(fb) v(ft0) v(ft1) v(ft2) v(ft3) v(ft4) v(ft5) v(ft6) v(ft7) v(ft8) v(ft9) v(ft10) v(ft11) v(ft12) v(ft13) v(ft14) v(ft15)
* KLU solver: the same figures as the default one in three quarters of the time (ff_cold)
.option klu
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
let x = v(vtiaa)
set vta = $&x
let x = v(vtiab)
set vtb = $&x
let x = i(vida)
set idd = $&x
* ---- run 1: voltage injection ----
alterparam acv = 1
alterparam aci = 0
alterparam acs = 0
reset
ac dec 20 10 100Meg
let tva = -v(oaa) / v(vtiaa)
let tvb = -v(oab) / v(vtiab)
* this plot's name, for the vectors used after the next run
set p1 = $curplot
* ---- run 2: current injection ----
alterparam acv = 0
alterparam aci = 1
reset
ac dec 20 10 100Meg
let tia_ = -(-i(vpa) - 1) / (-i(vpa))
let tib_ = -(-i(vpb) - 1) / (-i(vpb))
let ta = ({$p1}.tva * tia_ - 1) / ({$p1}.tva + tia_ + 2)
let tb = ({$p1}.tvb * tib_ - 1) / ({$p1}.tvb + tib_ + 2)
let tdba = db(ta)
let tdbb = db(tb)
let tpha = 180 / pi * cph(ta)
let tphb = 180 / pi * cph(tb)
* the loop gain for the datasheet's curve (tools/curves.py)
set wr_singlescale
set wr_vecnames
wrdata tia_loop.wr tdba tpha tdbb tphb
meas ac fca when tdba = 0 fall = 1
meas ac fcb when tdbb = 0 fall = 1
meas ac pha find tpha at = fca
meas ac phb find tphb at = fcb
* keep the readings past the next run's plot
let x = 180 + pha
set pma = $&x
let x = 180 + phb
set pmb = $&x
let x = fca / 1e6
set fcam = $&x
let x = fcb / 1e6
set fcbm = $&x
* ---- run 3: closed-loop transresistance of copies C and D, AC current into IIN ----
alterparam aci = 0
alterparam acs = 1
reset
ac dec 20 10 100Meg
let zdba = db(v(vtiac))
let zdbb = db(v(vtiad))
let zpha = 180 / pi * cph(v(vtiac))
let zphb = 180 / pi * cph(v(vtiad))
wrdata tia_zt.wr zdba zpha zdbb zphb
let x = zdba[0] - 3.0103
set ta3 = $&x
let x = zdbb[0] - 3.0103
set tb3 = $&x
meas ac bwa when zdba = $ta3 fall = 1
meas ac bwb when zdbb = $tb3 fall = 1
let pm_a = $pma
let pm_b = $pmb
let pm_deg = pm_a
if pm_b < pm_a
  let pm_deg = pm_b
end
let bw_khz = bwa / 1e3
if bwb < bwa
  let bw_khz = bwb / 1e3
end
let rtrim_code = $sc
let rt_ohm = $sr
let vtia_dc_v = $vta
let vtia_p2_dc_v = $vtb
let idd_ua = $idd * 1e6
let fc_a_mhz = $fcam
let fc_b_mhz = $fcbm
print pm_deg bw_khz rtrim_code rt_ohm vtia_dc_v vtia_p2_dc_v idd_ua fc_a_mhz fc_b_mhz pm_a pm_b
.endc
.end
