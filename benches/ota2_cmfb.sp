ota2_cmfb: second-integrator output common mode 5 us after a start from either supply rail
* Figure: |(OUTP + OUTN)/2 - VCM| in mV, the worse of the ends of P1 (4.49 us) and P2 (4.99 us) in the fifth clock.
.param vst = {vdd} $ start level of ota2's outputs, summing nodes and output-side CMFB plates (then 0 V); int1 starts from its operating point
.param vbi = 0.75 $ control-side rest level: VBN, within about 40 mV at every corner

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.8
RCM vcms vcm 10
VRNS vrns 0 0.55
RRN vrns vrefn 10
VRPS vrps 0 1.175
RRP vrps vrefp 10
VTS vts 0 0.55
RTS vts vtia 10
VRST rsts 0 {vddd} $ RST held high, as at power-up
RRST rsts rst 1k

* bias: the real bias cell from 10 uA with 10 Mohm
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0

* clock: 1 MHz, high in the first half of each period, 1 ns edges, 50 ohm
VCLK clks 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
RCLK clks clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
VCHOP chop 0 0 $ CHOP low: the plain integrator (the chop mode has its own rows)

XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
XCMP o2p o2n clkc rst b bb vddd 0 comparator

* start (.ic, no uic): bias and clock solved with these nodes held, released at t = 0
.ic v(o2p)={vst} v(o2n)={vst} v(s2p)={vst} v(s2n)={vst}
.ic v(xa2.apo)={vst} v(xa2.ano)={vst} v(xa2.bpo)={vst} v(xa2.bno)={vst}
.ic v(xa2.cmc)={vbi} v(xa2.apc)={vbi} v(xa2.anc)={vbi} v(xa2.bpc)={vbi} v(xa2.bnc)={vbi}

.save v(o2p) v(o2n) v(vcm)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
* 5 ns print step: the edges set their own steps; against 1 ns, 0.02 to 0.11 mV apart in half the time (tt)
tran 5n 5u
let cmv = 0.5*(v(o2p)+v(o2n))-v(vcm)
meas tran cm1 find cmv at=4.49u
meas tran cm2 find cmv at=4.99u
let e1 = 1000*abs(cm1)
let e2 = 1000*abs(cm2)
let err_from_vdd_mv = 0.5*(e1 + e2 + abs(e1 - e2))
print err_from_vdd_mv
alterparam vst = 0
reset
tran 5n 5u
let cmv = 0.5*(v(o2p)+v(o2n))-v(vcm)
meas tran cm3 find cmv at=4.49u
meas tran cm4 find cmv at=4.99u
let e3 = 1000*abs(cm3)
let e4 = 1000*abs(cm4)
let err_from_gnd_mv = 0.5*(e3 + e4 + abs(e3 - e4))
print err_from_gnd_mv
.endc
.end
