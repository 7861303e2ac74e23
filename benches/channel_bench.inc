* rolux whole-channel bench fixture (included by dc_step.sp and full_scale.sp).
* Bench conditions of the project's signal-chain page; the deck adds the photodiode current
* IPD into node iin and the control block. The channel is XDUT, its bitstream node bs.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through 10 ohm (datasheet condition)
VCMS vcm_s 0 0.8
RCM vcm_s vcm 10
VRNS vrefn_s 0 0.55
RRN vrefn_s vrefn 10
VRPS vrefp_s 0 1.175
RRP vrefp_s vrefp 10

* bias current: 10 uA into IBIAS from a source with 10 Mohm; VIBM reads what the pin takes
IBS 0 ibs 10u
RBS ibs 0 10Meg
VIBM ibs ibias 0

* photodiode: 5 pF and 1 Gohm (its current source is in the deck)
CPD iin 0 5p
RPD iin 0 1G

* clock and reset; CHOP: 0 the plain integrator, 1 the chop mode (rows with at = {chop = 1})
.param chop = 0
VCHOP chop 0 {chop*vddd}
VCLK clk_s 0 PULSE(0 {vddd} 0 1n 1n 499n 1u)
RCLK clk_s clk 50
VRST rst_s 0 PWL(0 {vddd} 16u {vddd} 16.001u 0)
RRST rst_s rst 50

* trim code 64 (offset binary zero), static logic levels
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VT6 trim6 0 {vddd}
* factory code RTRIM[3:0]: set in the control block below
VR0 rtrim0 0 0
VR1 rtrim1 0 0
VR2 rtrim2 0 0
VR3 rtrim3 0 0

XDUT vdda 0 vddd 0 iin ibias vcm vrefp vrefn clk rst trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ rtrim0 rtrim1 rtrim2 rtrim3 bs chop rolux

* copy of the feedback string for the factory code and Rt: 10 uA from A, B held at VCM
IRS 0 rsa 10u
XRS rsa rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15 rsb rfstring
VRSB rsb 0 0.8

.save v(bs) v(vddd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vtia) i(vdda) i(vddd) i(vibm)
* the string copy's nodes, for the factory code read from the operating point
.save v(rt0) v(rt1) v(rt2) v(rt3) v(rt4) v(rt5) v(rt6) v(rt7) v(rt8) v(rt9) v(rt10) v(rt11) v(rt12) v(rt13) v(rt14) v(rt15) v(rsb)
