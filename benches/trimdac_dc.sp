trimdac_dc: trim DAC output current per code, IOUT held at 0.8 V
* The trim DAC takes its 5 uA at IB_DAC from the real bias cell, fed with 10 uA || 10 Mohm at IBIAS.
* compliance_na: change of the code-127 current when IOUT moves from 0.8 to 0.9 V.
* IOUT is held at VCM = 0.8 V by a DC source that is also the ammeter: i(VIO) is the current that
* the DAC drives into IOUT (positive = into the input node). TRIM[6:0] are DC sources at 0 or {vdd},
* stepped by the control block through the codes that matter: 0, each bit alone, 31, 32, 63, 64, 127.
* The DAC's own VDDA current is read through VDA.
VDD VDDA 0 {vdd}
VDA VDDA VDAC 0
* bias: 10 uA into IBIAS from a source with 10 Mohm; the sinks not used here return to VDDA
IBI 0 IBIAS 10u
RBI IBIAS 0 10Meg
XBIAS IBIAS VDDA VDDA VDDA IB_DAC VDDA 0 bias
* trim inputs (logic levels 0 / VDDA)
VT0 TR0 0 0
VT1 TR1 0 0
VT2 TR2 0 0
VT3 TR3 0 0
VT4 TR4 0 0
VT5 TR5 0 0
VT6 TR6 0 0
XDAC TR0 TR1 TR2 TR3 TR4 TR5 TR6 IO IB_DAC VDAC 0 trimdac
* IOUT held at VCM
VIO IO 0 0.8
.save i(vio) i(vda) v(vdda)
.control
* each op makes a new plot, so every reading is kept in a variable (set x = $&vector)
op
let x = v(vdda)
set vd = $&x
let x = i(vio)
set i0 = $&x
* each bit alone from code 0
alter vt0 dc = $vd
op
let x = i(vio)
set ib0 = $&x
alter vt0 dc = 0
alter vt1 dc = $vd
op
let x = i(vio)
set ib1 = $&x
alter vt1 dc = 0
alter vt2 dc = $vd
op
let x = i(vio)
set ib2 = $&x
alter vt2 dc = 0
alter vt3 dc = $vd
op
let x = i(vio)
set ib3 = $&x
alter vt3 dc = 0
alter vt4 dc = $vd
op
let x = i(vio)
set ib4 = $&x
alter vt4 dc = 0
alter vt5 dc = $vd
op
let x = i(vio)
set ib5 = $&x
alter vt5 dc = 0
alter vt6 dc = $vd
op
let x = i(vio)
set i64 = $&x
let x = i(vda)
set idd64 = $&x
* 127: all bits
alter vt0 dc = $vd
alter vt1 dc = $vd
alter vt2 dc = $vd
alter vt3 dc = $vd
alter vt4 dc = $vd
alter vt5 dc = $vd
op
let x = i(vio)
set i127 = $&x
* compliance: IOUT at 0.9 V (VCM + 20 uA x R(A -> Tk) with a slow corner's tap), code 127, every bit on IOUT
alter vio dc = 0.9
op
let x = i(vio)
set i127h = $&x
alter vio dc = 0.8
* 63: bits 0..5
alter vt6 dc = 0
op
let x = i(vio)
set i63 = $&x
* 31: bits 0..4; then 32: bit 5 alone
alter vt5 dc = 0
op
let x = i(vio)
set i31 = $&x
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vd
op
let x = i(vio)
set i32 = $&x
let lsb = ($i127 - $i0) / 127
let bit0_na = ($ib0 - $i0) * 1e9
let bit1_na = ($ib1 - $i0) * 1e9
let bit2_na = ($ib2 - $i0) * 1e9
let bit3_na = ($ib3 - $i0) * 1e9
let bit4_na = ($ib4 - $i0) * 1e9
let bit5_na = ($ib5 - $i0) * 1e9
let bit6_na = ($i64 - $i0) * 1e9
let i_code0_na = $i0 * 1e9
let i_code64_na = $i64 * 1e9
let i_code127_na = $i127 * 1e9
let lsb_na = lsb * 1e9
let dnl64_lsb = ($i64 - $i63) / lsb - 1
let dnl32_lsb = ($i32 - $i31) / lsb - 1
let idd_ua = $idd64 * 1e6
let compliance_na = abs($i127h - $i127) * 1e9
print bit0_na bit1_na bit2_na bit3_na bit4_na bit5_na bit6_na
print i_code0_na i_code64_na i_code127_na lsb_na dnl64_lsb dnl32_lsb idd_ua compliance_na
.endc
.end
