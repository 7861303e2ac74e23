int1_settle: first integrator, full DAC steps settling by the end of P2 (clocks 2 and 3), and their overshoot
.option reltol=1e-4
.param chop = 0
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
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
* CHOP: 0 the plain integrator, 1 the chop mode (row int1_settle_chop runs the deck at chop = 1)
VCHOP chop 0 {chop*vddd}
* RST high for clocks 0-1 (x1 = 0), released in P1 of clock 2; B held at 1
VRST rsts 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
RRST rsts rst 1k
RB b vddd 1k
RBB bb 0 1k
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
XCMP o2p o2n clkc rst bq bqb vddd 0 comparator
.save v(o1p) v(o1n) v(p2) v(vddd)
* no device currents: ota1 is simulated extracted, whose devices are renumbered (the cascode and
* sink-to-tail currents were read on the schematic; see the failure notes, integrators)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
tran 0.5n 4.5u
let x1 = v(o1p) - v(o1n)
let hv = 0.5*v(vddd)[0]
* clocks 2 and 3: P2 from about 2.5 and 3.5 us; its end is the sampling instant, read 1 ns before
* P2's 50 % fall point, ahead of the edge: the edge's feedthrough moves x1 by up to 0.5 mV within its
* 0.3 ns (the choppers part x1 from OTA1's output capacitance), while the settling tail (about 60 ns)
* moves x1 by a sixtieth of the error in that 1 ns; the end of the next clock's P1 (x1 held, the OTA
* still settling) gives the settled value. Clock 2 starts from x1 = 0; clock 3 from the first step,
* so in the chop mode its P2 follows a swap of OTA1's outputs by twice that x1 (the swap's slew).
meas tran t2r when v(p2)=$&hv rise=1 td=2.2u
meas tran t2f when v(p2)=$&hv fall=1 td=2.7u
let t2e = t2f - 1e-9
meas tran x1_start find x1 at=2.49u
meas tran x1_p2end find x1 at=$&t2e
meas tran x1_final find x1 at=3.49u
meas tran x1_min min x1 from=t2r to=$&t2e
meas tran t3r when v(p2)=$&hv rise=1 td=3.2u
meas tran t3f when v(p2)=$&hv fall=1 td=3.7u
let t3e = t3f - 1e-9
meas tran x1_p2end3 find x1 at=$&t3e
meas tran x1_final3 find x1 at=4.49u
meas tran x1_min3 min x1 from=t3r to=$&t3e
let step_v = x1_final - x1_start
let step3_v = x1_final3 - x1_final
let err2_pct = 100*(x1_p2end - x1_final)/abs(step_v)
let err3_pct = 100*(x1_p2end3 - x1_final3)/abs(step3_v)
let err_pct = err2_pct
if abs(err3_pct) > abs(err2_pct)
  let err_pct = err3_pct
end
* overshoot: excursion during P2 beyond the value at its end, in the step's direction (negative
* step), the larger of the two clocks
let os2 = (x1_p2end - x1_min)/abs(step_v)
let os3 = (x1_p2end3 - x1_min3)/abs(step3_v)
let os = os2
if os3 > os2
  let os = os3
end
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
print step_v step3_v err2_pct err3_pct err_pct overshoot_pct pm_from_overshoot_deg
.endc
.end
