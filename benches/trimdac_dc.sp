trimdac_dc: trim DAC current per code, LSB, DNL at the 32 and 64 carries, compliance
* i(VIO) is the DAC's current into IOUT (held at VCM); codes are set by alter and one op each
VDD VDDA 0 {vdd}
VDA VDDA VDAC 0
* the real bias cell from 10 uA || 10 Mohm; sinks not used here return to VDDA
IBI 0 IBIAS 10u
RBI IBIAS 0 10Meg
XBIAS IBIAS VDDA VDDA VDDA IB_DAC VDDA 0 bias
VT0 TR0 0 0
VT1 TR1 0 0
VT2 TR2 0 0
VT3 TR3 0 0
VT4 TR4 0 0
VT5 TR5 0 0
VT6 TR6 0 0
XDAC TR0 TR1 TR2 TR3 TR4 TR5 TR6 IO IB_DAC VDAC 0 trimdac
VIO IO 0 0.8
.save i(vio) i(vda) v(vdda)
.control
op
let x = v(vdda)
set vd = $&x
* each op makes a new plot, so every reading is kept in a variable
foreach c 0 1 2 4 8 16 31 32 63 64 65 95 96 127
  let code = $c
  let b6 = floor(code / 64)
  let b5 = floor(code / 32) - 2 * floor(code / 64)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  foreach k 0 1 2 3 4 5 6
    let v = b$k * $vd
    set lv = "$&v"
    alter vt$k dc = $lv
  end
  op
  let x = i(vio)
  set i$c = "$&x"
  let x = i(vda)
  set idd$c = "$&x"
end
* compliance: IOUT at 0.9 V (VCM + 20 uA x R(A -> Tk) at a slow corner's tap), codes 127 and 0
alter vio dc = 0.9
foreach k 0 1 2 3 4 5 6
  alter vt$k dc = 0
end
op
let x = i(vio)
set i0h = "$&x"
foreach k 0 1 2 3 4 5 6
  alter vt$k dc = $vd
end
op
let x = i(vio)
set i127h = "$&x"
let lsb = ($i127 - $i0) / 127
let bit0_na = ($i1 - $i0) * 1e9
let bit1_na = ($i2 - $i0) * 1e9
let bit2_na = ($i4 - $i0) * 1e9
let bit3_na = ($i8 - $i0) * 1e9
let bit4_na = ($i16 - $i0) * 1e9
let bit5_na = ($i32 - $i0) * 1e9
let bit6_na = ($i64 - $i0) * 1e9
let i_code0_na = $i0 * 1e9
let i_code64_na = $i64 * 1e9
let i_code127_na = $i127 * 1e9
let lsb_na = lsb * 1e9
let lsb_neg_na = ($i63 - $i0) / 63 * 1e9
let lsb_pos_na = ($i127 - $i64) / 63 * 1e9
let dnl32_signed_lsb = ($i32 - $i31) / lsb - 1
let dnl64_signed_lsb = ($i64 - $i63) / lsb - 1
let dnl32_lsb = abs(dnl32_signed_lsb)
let dnl64_lsb = abs(dnl64_signed_lsb)
let dnl96_lsb = abs(($i96 - $i95) / lsb - 1)
let step65_lsb = ($i65 - $i64) / lsb
let idd_code64_ua = $idd64 * 1e6
let idd_code0_ua = $idd0 * 1e6
let idd_code127_ua = $idd127 * 1e6
let compliance_na = abs($i127h - $i127) * 1e9
let compliance0_na = abs($i0h - $i0) * 1e9
print bit0_na bit1_na bit2_na bit3_na bit4_na bit5_na bit6_na
print i_code0_na i_code64_na i_code127_na lsb_na lsb_neg_na lsb_pos_na
print dnl32_lsb dnl64_lsb dnl32_signed_lsb dnl64_signed_lsb dnl96_lsb step65_lsb
print idd_code0_ua idd_code64_ua idd_code127_ua compliance_na compliance0_na
.endc
.end
