dac_codes: trim DAC current into IOUT at every code, IOUT held at VCM (model parameters)
* One .dc sweep of the code; each TRIM bit is a B source of the swept code at the logic level.
VDD VDDA 0 {vdd}
IBI 0 IBIAS 10u
RBI IBIAS 0 10Meg
XBIAS IBIAS VDDA VDDA VDDA IB_DAC VDDA 0 bias
VCODE code 0 0
B0 TR0 0 V = {vddd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
B1 TR1 0 V = {vddd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B2 TR2 0 V = {vddd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B3 TR3 0 V = {vddd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B4 TR4 0 V = {vddd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
B5 TR5 0 V = {vddd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
B6 TR6 0 V = {vddd} * floor((v(code) + 0.5) / 64)
XDAC TR0 TR1 TR2 TR3 TR4 TR5 TR6 IO IB_DAC VDDA 0 trimdac
VIO IO 0 0.8
.control
dc vcode 0 127 1
let ia = i(vio)
set wr_singlescale
set wr_vecnames
wrdata dac_codes.wr ia
.endc
.end
