tia_dc: TIA DC transresistance against the string's own Rt, at 0, 10 and 20 uA
* The tia cell with its bias cell, trim DAC (code 64), photodiode model and factory RTRIM code (string copy);
* VTIA loaded by the sampler's mean current (RSMP). gain_err_pct: the larger of the 10 and 20 uA errors against
* Rt; tail_margin_mv: the op-amp tail's Vsd - Vdsat at 0 uA.
VDD VDDA 0 {vdd}
* references through 10 ohm
VCMS VCM0 0 0.8
RCM VCM0 VCM 10
VRNS VRN0 0 0.55
RRN VRN0 VREFN 10
* bias cell from 10 uA || 10 Mohm
IBS 0 IBIAS 10u
RBS IBIAS 0 10Meg
XBIAS IBIAS IBT IB1 IB2 IBD VDDA 0 bias
* photodiode current (set in the control block), 5 pF, 1 Gohm, wire estimate
IPD 0 IIN 0
CPD IIN 0 5p
RPD IIN 0 1G
CWI IIN 0 20f
* trim DAC at code 64 (TRIM6 high)
VTL TLO 0 0
VTH THI 0 {vdd}
XDAC TLO TLO TLO TLO TLO TLO THI IDAC IBD VDDA 0 trimdac
* ammeter: i(VDM) is the DAC's current into IIN
VDM IDAC IIN 0
* RTRIM code through 1 kohm (set in the control block)
VR0 RT00 0 0
RR0 RT00 RT0 1k
VR1 RT10 0 0
RR1 RT10 RT1 1k
VR2 RT20 0 0
RR2 RT20 RT2 1k
VR3 RT30 0 0
RR3 RT30 RT3 1k
* the TIA; its VDDA through an ammeter
VIDD VDDA VDDT 0
XTIA IIN VTIA VCM RT0 RT1 RT2 RT3 IBT VDDT 0 tia
* load: wire estimate and the sampler's mean current to VREFN
CWV VTIA 0 30f
RSMP VTIA VREFN 125k
* factory copy of the string: 10 uA forced into A, B held at VCM
IFC 0 FA 10u
XRFC FA FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FB rfstring
VFB FB 0 0.8

.control
op
* ---- factory code: the tap whose R(Tk -> B) is nearest 25 kohm ----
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
let vh = v(vdda)
let b0 = best - 2 * floor(best / 2)
let b1 = floor(best / 2) - 2 * floor(best / 4)
let b2 = floor(best / 4) - 2 * floor(best / 8)
let b3 = floor(best / 8)
let v0 = b0 * vh
let v1 = b1 * vh
let v2 = b2 * vh
let v3 = b3 * vh
alter vr0 dc = v0
alter vr1 dc = v1
alter vr2 dc = v2
alter vr3 dc = v3
set sc = $&best
set sr = $&rbest
* ---- operating points at 0, 10 and 20 uA ----
alter ipd dc = 0
op
let x = v(vtia)
set v00 = $&x
let x = i(vidd) * 1e6
set idd = $&x
let x = i(vdm)
set id00 = $&x
let x = v(xtia.inn)
set vn00 = $&x
let x = 1000 * (abs(@m.xtia.xa.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtia.xa.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
set tm = $&x
let x = 1000 * abs(@m.xtia.xa.xmpt.msky130_fd_pr__pfet_01v8[vds])
set tvsd = $&x
alter ipd dc = 10u
op
let x = v(vtia)
set v10 = $&x
alter ipd dc = 20u
op
let x = v(vtia)
set v20 = $&x
let x = v(iin)
set vi20 = $&x
let x = i(vdm)
set id20 = $&x
let x = v(xtia.inn)
set vn20 = $&x
let rtrim_code = $sc
let rt_ohm = $sr
let vtia_0_v = $v00
let vtia_10_v = $v10
let vtia_20_v = $v20
let idd_ua = $idd
let tail_margin_mv = $tm
let tail_vsd_mv = $tvsd
let iin_20_v = $vi20
let dac_shift_20_na = ($id20 - $id00) * 1e9
let inn_shift_20_uv = ($vn20 - $vn00) * 1e6
let gain_err_10_pct = 100 * ((vtia_0_v - vtia_10_v) / (10e-6 * rt_ohm) - 1)
let gain_err_20_pct = 100 * ((vtia_0_v - vtia_20_v) / (20e-6 * rt_ohm) - 1)
let gain_err_pct = gain_err_10_pct
if abs(gain_err_20_pct) > abs(gain_err_10_pct)
  let gain_err_pct = gain_err_20_pct
end
print rt_ohm rtrim_code vtia_0_v vtia_10_v vtia_20_v gain_err_10_pct gain_err_20_pct gain_err_pct
print iin_20_v dac_shift_20_na inn_shift_20_uv idd_ua tail_margin_mv tail_vsd_mv
.endc
.end
