int1_settle: first integrator, full DAC step settling by the end of P2, and its overshoot
.option reltol=1e-4
.param vt = 0.82 $ VTIA at the top of its range; with B = 1 both charges subtract: the largest step, -0.388 V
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
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0
VCLK clks 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
RCLK clks clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vddd 0 clkgen
* RST high for clocks 0-1 (x1 = 0), released in P1 of clock 2; B held at 1
VRST rsts 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
RRST rsts rst 1k
RB b vddd 1k
RBB bb 0 1k
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s1p s1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n o1p o1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
XCMP o2p o2n clkc rst bq bqb vddd 0 comparator
.save v(o1p) v(o1n) v(p2) v(vddd)
* no device currents: ota1 is simulated extracted, whose devices are renumbered (the cascode and
* sink-to-tail currents were read on the schematic; see the failure notes, integrators)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
tran 0.5n 3.5u
let x1 = v(o1p) - v(o1n)
let hv = 0.5*v(vddd)[0]
* clock 2: P2 from about 2.5 us; its end (P2 falling) is the sampling instant; the end of clock 3's P1
* (x1 held, the OTA still settling) gives the settled value
meas tran t2r when v(p2)=$&hv rise=1 td=2.2u
meas tran t2f when v(p2)=$&hv fall=1 td=2.7u
meas tran x1_start find x1 at=2.49u
meas tran x1_p2end find x1 at=t2f
meas tran x1_final find x1 at=3.49u
meas tran x1_min min x1 from=t2r to=t2f
let step_v = x1_final - x1_start
let err_pct = 100*(x1_p2end - x1_final)/abs(step_v)
* overshoot: excursion during P2 beyond the value at its end, in the step's direction (negative step)
let os = (x1_p2end - x1_min)/abs(step_v)
let overshoot_pct = 100*os
* second-order closed loop: zeta from the overshoot, then the phase margin it implies; with no
* measurable overshoot (below 1e-4 of the step) zeta is taken as 1, so the figure is a lower bound
let osl = os
if os < 1e-4
  let osl = 1e-9
end
let lo = ln(osl)
let zeta = -lo/sqrt(pi^2 + lo^2)
let pm_from_overshoot_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
print step_v err_pct overshoot_pct pm_from_overshoot_deg
.endc
.end
