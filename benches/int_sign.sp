int_sign: signs and steps per clock of int1_sc/ota1 and int2_sc/ota2 with real clocks, fixed VTIA and bits
* VTIA = 0.45 V (u = +0.32). Per clock (signal-chain page, "Modulator"): int1 moves by 0.208 (u - v) V,
* int2 by 0.2 x1[n] - (2B - 1) 0.0833 V; printed: each step and its error in % of that integrator's DAC step.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.8
RCM vcms vcm 10
VRNS vrns 0 0.55
RRN vrns vrefn 10
VRPS vrps 0 1.175
RRP vrps vrefp 10
VTS vts 0 0.45
RTS vts vtia 10
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0
VCLK clks 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
RCLK clks clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
VCHOP chop 0 0 $ CHOP low: the plain integrator (the chop mode has its own rows)
* RST high for clocks 0-1; B = 0 in clocks 2-3, B = 1 in clocks 4-5 (changes 2 ns after the clock start)
VRST rsts 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
RRST rsts rst 1k
VB bs 0 pwl(0 0 4.002u 0 4.003u {vddd})
RB bs b 1k
VBB bbs 0 pwl(0 {vddd} 4.002u {vddd} 4.003u 0)
RBB bbs bb 1k
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
.save v(o1p) v(o1n) v(o2p) v(o2n)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
tran 1n 6u
let d1 = v(o1p)-v(o1n)
let d2 = v(o2p)-v(o2n)
meas tran x1_2 find d1 at=2.99u
meas tran x1_3 find d1 at=3.99u
meas tran x1_4 find d1 at=4.99u
meas tran x1_5 find d1 at=5.99u
meas tran x1_1 find d1 at=1.99u
meas tran x2_2 find d2 at=2.99u
meas tran x2_3 find d2 at=3.99u
meas tran x2_4 find d2 at=4.99u
meas tran x2_5 find d2 at=5.99u
* int1: 2 Cs (VREFN - VTIA) / Ci1 = 0.0667 V, DAC 2 Cr (VREFP - VREFN) / Ci1 = 0.2083 V
let s1b0 = x1_3 - x1_2
let s1b1 = x1_5 - x1_4
let e1b0 = 100 * (s1b0 - (0.0667 + 0.2083)) / 0.2083
let e1b1 = 100 * (s1b1 - (0.0667 - 0.2083)) / 0.2083
* int2: Cs2 x1 / Ci2 = 0.2 x1 (x1 before this clock's update), DAC 2 Cr2 (VREFP - VREFN) / Ci2 = 0.08333 V
let s2b0 = x2_3 - x2_2
let s2b1 = x2_5 - x2_4
let e2b0 = 100 * (s2b0 - (0.2 * x1_2 + 0.08333)) / 0.08333
let e2b1 = 100 * (s2b1 - (0.2 * x1_4 - 0.08333)) / 0.08333
let e1 = e1b0
if abs(e1b1) > abs(e1b0)
  let e1 = e1b1
end
let e2 = e2b0
if abs(e2b1) > abs(e2b0)
  let e2 = e2b1
end
echo "int1_step_b0_v = $&s1b0"
echo "int1_step_b1_v = $&s1b1"
echo "int2_step_b0_v = $&s2b0"
echo "int2_step_b1_v = $&s2b1"
echo "int1_step_err_pct = $&e1"
echo "int2_step_err_pct = $&e2"
.endc
.end
