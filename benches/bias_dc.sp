bias_dc: the bias cell's sink currents at a held drain, and the TIA sink over 0.4 to 1.4 V
* each sink pin held at 1.0 V (the level of the pfet diode that takes it in its block)
VDDA vdda 0 {vdd}
VSNS vdda vddac 0
IREF vdda ibias 10u
RREF vdda ibias 10Meg
VTIA ptia 0 1.0
VIB1 pib1 0 1.0
VIB2 pib2 0 1.0
VDAC pdac 0 1.0
XB ibias ptia pib1 pib2 pdac vddac 0 bias
.save v(ibias) i(vtia) i(vib1) i(vib2) i(vdac) i(vdda) i(vsns)
.control
op
let i_tia_ua = -i(vtia)*1e6
let i_ib1_ua = -i(vib1)*1e6
let i_ib2_ua = -i(vib2)*1e6
let i_dac_ua = -i(vdac)*1e6
let idda_ua = abs(i(vsns))*1e6
let ibias_ua = -i(vdda)*1e6 - idda_ua
let vbias_v = v(ibias)
print i_tia_ua i_ib1_ua i_ib2_ua i_dac_ua idda_ua ibias_ua vbias_v
dc VTIA 0.4 1.4 0.02
let isw = -i(vtia)*1e6
let imax = vecmax(isw)
let imin = vecmin(isw)
let i_tia_min_ua = imin
let i_tia_max_ua = imax
let i_drain_span_pct = (imax - imin)/op1.i_tia_ua*100
print i_tia_min_ua i_tia_max_ua i_drain_span_pct
.endc
.end
