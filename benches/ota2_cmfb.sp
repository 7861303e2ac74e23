ota2_cmfb: second-integrator output common mode 5 us after a start from either supply rail
* What runs: int2_sc + ota2, fed by int1_sc + ota1, with the real clock generator (CLK 1 MHz, 0 to vddd, 1 ns edges, 50 ohm),
* the real bias cell (IBIAS 10 uA || 10 Mohm), references and VTIA (0.55 V) through 10 ohm, RST held
* high as at power-up (each Ci1 and Ci2 shorted; the signal-chain page and DR 2), B/BB from the real comparator
* (held at B = 0 by RST), and the next stage: the comparator on int2's outputs.
* Start (.ic on ota2 only; int1 starts from its own operating point; no uic: the operating point is solved with these nodes held, so bias and clock start
* settled, then they are released at t = 0): both outputs of ota2 and both summing nodes (equal under RST) at the rail; the CMFB
* capacitors store the charge they would hold after the outputs sat at the rail: the output-side plates
* of Cc and of all four Cs_cm at the rail, the control-side plates and CMC at vbi = 0.75 V (VBN, the
* control node's rest level in ota2, within about 40 mV at every corner). The stored common-mode error is then
* the full rail - VCM (up to 1.18 V). CLK starts high, so the first phase is P1.
* Figure: |(OUTP + OUTN)/2 - VCM| in mV, the worse of two instants in the fifth clock, settled ends of
* its two phases: 4.49 us (end of P1) and 4.99 us (end of P2, just before the 5 us edge).
* Two transients: from VDDA (vst = vdd), then from 0 V (vst = 0), by alterparam and reset.
.param vst = {vdd}
.param vbi = 0.75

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
VRST rsts 0 {vddd}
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
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vddd 0 clkgen

XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s1p s1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n o1p o1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
XCMP o2p o2n clkc rst b bb vddd 0 comparator

.ic v(o2p)={vst} v(o2n)={vst} v(s2p)={vst} v(s2n)={vst}
.ic v(xa2.apo)={vst} v(xa2.ano)={vst} v(xa2.bpo)={vst} v(xa2.bno)={vst}
.ic v(xa2.cmc)={vbi} v(xa2.apc)={vbi} v(xa2.anc)={vbi} v(xa2.bpc)={vbi} v(xa2.bnc)={vbi}

.save v(o2p) v(o2n) v(vcm)
.control
tran 1n 5u
let cmv = 0.5*(v(o2p)+v(o2n))-v(vcm)
meas tran cm1 find cmv at=4.49u
meas tran cm2 find cmv at=4.99u
let e1 = 1000*abs(cm1)
let e2 = 1000*abs(cm2)
let err_from_vdd_mv = 0.5*(e1 + e2 + abs(e1 - e2))
print err_from_vdd_mv
alterparam vst = 0
reset
tran 1n 5u
let cmv = 0.5*(v(o2p)+v(o2n))-v(vcm)
meas tran cm3 find cmv at=4.49u
meas tran cm4 find cmv at=4.99u
let e3 = 1000*abs(cm3)
let e4 = 1000*abs(cm4)
let err_from_gnd_mv = 0.5*(e3 + e4 + abs(e3 - e4))
print err_from_gnd_mv
.endc
.end
