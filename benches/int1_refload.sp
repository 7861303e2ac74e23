int1_refload: average current of VREFN, VREFP and VCM into int1_sc + ota1 per volt of VTIA, for the model
* VTIA at 0.30 and 0.80 V (u = +0.8 and -0.8, the ends of the range), each with the bit pattern of its
* ideal ones density (9 in 10, 1 in 10), so x1 stays in range; currents averaged over the 10 whole clocks after reset.
* int2_sc, ota2 and the comparator are attached, on references of their own (not counted).
.param vt = 0.30
.param bhi = 1 $ B outside the pulse, 0 or 1
.param blo = 0 $ B inside the pulse
.param bw = 0.998u $ pulse width: one clock
.param bper = 10u $ pattern period
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.8
RCM vcms vcm 10
VRNS vrns 0 0.55
RRN vrns vrefn 10
VRPS vrps 0 1.175
RRP vrps vrefp 10
VTS vts 0 {vt}
RTS vts vtia 10
* the next stage's references
VCMS2 vcms2 0 0.8
RCM2 vcms2 vcm2 10
VRNS2 vrns2 0 0.55
RRN2 vrns2 vrefn2 10
VRPS2 vrps2 0 1.175
RRP2 vrps2 vrefp2 10
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0
VCLK clks 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
RCLK clks clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
VCHOP chop 0 0 $ CHOP low: the plain integrator (the chop mode has its own rows)
* RST high for clocks 0-1; the pattern's clocks start at 2 us, bits change 2 ns after a clock's start
VRST rsts 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
RRST rsts rst 1k
VB bs 0 pulse({vddd*bhi} {vddd*blo} 2.002u 1n 1n {bw} {bper})
RB bs b 1k
VBB bbs 0 pulse({vddd*(1 - bhi)} {vddd*(1 - blo)} 2.002u 1n 1n {bw} {bper})
RBB bbs bb 1k
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn2 vrefp2 vcm2 b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm2 p1 p1b p2 p2b ib2 vdda 0 ota2
XCMP o2p o2n clkc rst bq bqb vddd 0 comparator
.save i(VRNS) i(VRPS) i(VCMS) v(o1p) v(o1n)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
* largest internal step 5 ns (the default is the 1 ns print step): the switching edges still set
* their own steps. At tt k_vrefn_ua_per_v read -8.853 against -8.859 at 1 ns and -8.822 at 0.5 ns,
* in 37 % of the 1 ns run's Newton iterations (signoff sim, schematic and extracted core)
.control
* run 1: VTIA 0.30 V, ones density 0.9 (B low in the last clock of each ten)
alterparam blo = 0
alterparam bw = 0.998u
alterparam bper = 10u
alterparam vt = 0.30
reset
tran 1n 12u 0 5n
meas tran qn1 integ i(VRNS) from=2u to=12u
meas tran qp1 integ i(VRPS) from=2u to=12u
meas tran qc1 integ i(VCMS) from=2u to=12u
let x1 = v(o1p) - v(o1n)
meas tran x1max1 max x1 from=2u to=12u
meas tran x1min1 min x1 from=2u to=12u
let in1 = -1e6*qn1/10u
let ip1 = -1e6*qp1/10u
let ic1 = -1e6*qc1/10u
set s_in1 = "$&in1"
set s_ip1 = "$&ip1"
set s_ic1 = "$&ic1"
set s_x1a = "$&x1max1"
set s_x1b = "$&x1min1"
* run 2: VTIA 0.80 V, ones density 0.1 (B high in the first clock of each ten)
alterparam vt = 0.80
alterparam bhi = 0
alterparam blo = 1
alterparam bper = 10u
reset
tran 1n 12u 0 5n
meas tran qn3 integ i(VRNS) from=2u to=12u
meas tran qp3 integ i(VRPS) from=2u to=12u
meas tran qc3 integ i(VCMS) from=2u to=12u
let x1 = v(o1p) - v(o1n)
meas tran x1max3 max x1 from=2u to=12u
meas tran x1min3 min x1 from=2u to=12u
let in3 = -1e6*qn3/10u
let ip3 = -1e6*qp3/10u
let ic3 = -1e6*qc3/10u
* currents delivered by each reference (uA, averaged over whole clocks) and their slope over VTIA
let i_vrefn_030_ua = $s_in1
let i_vrefp_030_ua = $s_ip1
let i_vcm_030_ua = $s_ic1
let i_vrefn_080_ua = in3
let i_vrefp_080_ua = ip3
let i_vcm_080_ua = ic3
let k_vrefn_ua_per_v = (i_vrefn_080_ua - i_vrefn_030_ua)/0.5
let k_vrefp_ua_per_v = (i_vrefp_080_ua - i_vrefp_030_ua)/0.5
let k_vcm_ua_per_v = (i_vcm_080_ua - i_vcm_030_ua)/0.5
let x1_030_max_v = $s_x1a
let x1_030_min_v = $s_x1b
let x1_080_max_v = x1max3
let x1_080_min_v = x1min3
print i_vrefn_030_ua i_vrefn_080_ua i_vrefp_030_ua i_vrefp_080_ua i_vcm_030_ua i_vcm_080_ua
print k_vrefn_ua_per_v k_vrefp_ua_per_v k_vcm_ua_per_v x1_030_max_v x1_030_min_v x1_080_max_v x1_080_min_v
.endc
.end
