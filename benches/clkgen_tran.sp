* clkgen_tran: non-overlap gaps, delayed-phase delays, comparator-clock timing and VDDD current
* The real clkgen, driven by a 1 MHz pulse (0 to vddd, 1 ns edges) through 50 ohm, loaded by the estimated
* switch-gate load of both integrators (0.3 pF on each of P1 P1B P1D P1DB P2 P2B P2D P2DB) and by the real
* comparator on CLKC (inputs at 0.8 V +- 1 mV through 2 kohm, B and BB loaded by 0.1 pF each).
* Four clocks; timing is read on clocks 2 and 3, at 50 % of vddd. iddd_ua is the mean VDDD current of
* clkgen and comparator together over clocks 1 to 3 (whole clocks); the two are also printed apart.
* Transient only: the operating point is the .tran start (both clocks held by the pulse at 0).
VDDD vddd 0 {vddd}
VSC vddd vddd_clk 0
VSM vddd vddd_cmp 0
VH vh 0 {vddd/2}
RH vh 0 1Meg
VLO vlo 0 {0.1*vddd}
RLO vlo 0 1Meg
VHI vhi 0 {0.9*vddd}
RHI vhi 0 1Meg
VCK ck_s 0 PULSE(0 {vddd} 0 1n 1n 499n 1u)
RCK ck_s clk 50
XCG clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vddd_clk 0 clkgen
CL1 p1 0 0.3p
CL2 p1b 0 0.3p
CL3 p1d 0 0.3p
CL4 p1db 0 0.3p
CL5 p2 0 0.3p
CL6 p2b 0 0.3p
CL7 p2d 0 0.3p
CL8 p2db 0 0.3p
VIP ip_s 0 0.8005
VIN in_s 0 0.7995
RIP ip_s inp 2k
RIN in_s inn 2k
CIP inp 0 0.5p
CIN inn 0 0.5p
XCMP inp inn clkc 0 b bb vddd_cmp 0 comparator
CB b 0 0.1p
CBB bb 0 0.1p
.save v(clk) v(p1) v(p1d) v(p2) v(p2d) v(clkc) v(vh) v(vlo) v(vhi) i(vsc) i(vsm) i(vddd)
.tran 0.05n 4u
.control
run
* P2 -> P1 (clock start) and P1 -> P2 (clock middle), at 2 us and 3 us
meas tran t21a_f when v(p2)=v(vh) fall=1 td=1.9u
meas tran t21a_r when v(p1)=v(vh) rise=1 td=1.9u
meas tran t12a_f when v(p1)=v(vh) fall=1 td=2.4u
meas tran t12a_r when v(p2)=v(vh) rise=1 td=2.4u
meas tran t21b_f when v(p2)=v(vh) fall=1 td=2.9u
meas tran t21b_r when v(p1)=v(vh) rise=1 td=2.9u
meas tran t12b_f when v(p1)=v(vh) fall=1 td=3.4u
meas tran t12b_r when v(p2)=v(vh) rise=1 td=3.4u
* delayed phases, both edges
meas tran p1d_r when v(p1d)=v(vh) rise=1 td=1.9u
meas tran p1d_f when v(p1d)=v(vh) fall=1 td=2.4u
meas tran p2d_f when v(p2d)=v(vh) fall=1 td=1.9u
meas tran p2d_r when v(p2d)=v(vh) rise=1 td=2.4u
* comparator clock
meas tran tck_r when v(clkc)=v(vh) rise=1 td=1.9u
meas tran tck_f when v(clkc)=v(vh) fall=1 td=2.4u
* edges of P1 into its 0.3 pF load, 10 % to 90 %
meas tran e_r1 when v(p1)=v(vlo) rise=1 td=1.9u
meas tran e_r2 when v(p1)=v(vhi) rise=1 td=1.9u
meas tran e_f1 when v(p1)=v(vhi) fall=1 td=2.4u
meas tran e_f2 when v(p1)=v(vlo) fall=1 td=2.4u
* currents
meas tran idd_all avg i(vddd) from=1u to=4u
meas tran idd_clk avg i(vsc) from=1u to=4u
meas tran idd_cmp avg i(vsm) from=1u to=4u
let g = vector(4)
let g[0] = (t21a_r - t21a_f)*1e9
let g[1] = (t12a_r - t12a_f)*1e9
let g[2] = (t21b_r - t21b_f)*1e9
let g[3] = (t12b_r - t12b_f)*1e9
let gap_min_ns = vecmin(g)
let gap_max_ns = vecmax(g)
let gap_p2p1_ns = g[0]
let gap_p1p2_ns = g[1]
let d1 = vector(2)
let d1[0] = (p1d_r - t21a_r)*1e9
let d1[1] = (p1d_f - t12a_f)*1e9
let d2 = vector(2)
let d2[0] = (p2d_f - t21a_f)*1e9
let d2[1] = (p2d_r - t12a_r)*1e9
let p1d_delay_min_ns = vecmin(d1)
let p1d_delay_max_ns = vecmax(d1)
let p2d_delay_min_ns = vecmin(d2)
let p2d_delay_max_ns = vecmax(d2)
let clkc_rise_after_p2_fall_ns = (tck_r - t21a_f)*1e9
let clkc_rise_after_p2d_fall_ns = (tck_r - p2d_f)*1e9
let clkc_rise_before_p1_rise_ns = (t21a_r - tck_r)*1e9
let clkc_fall_before_p2_rise_ns = (t12a_r - tck_f)*1e9
let iddd_ua = -idd_all*1e6
let iddd_clkgen_ua = idd_clk*1e6
let iddd_comparator_ua = idd_cmp*1e6
print gap_min_ns gap_max_ns gap_p2p1_ns gap_p1p2_ns
let p1d_rise_delay_ns = d1[0]
let p1d_fall_delay_ns = d1[1]
print p1d_delay_min_ns p1d_delay_max_ns p2d_delay_min_ns p2d_delay_max_ns p1d_rise_delay_ns p1d_fall_delay_ns
print clkc_rise_after_p2_fall_ns clkc_rise_after_p2d_fall_ns clkc_rise_before_p1_rise_ns clkc_fall_before_p2_rise_ns
let p1_rise_ns = (e_r2 - e_r1)*1e9
let p1_fall_ns = (e_f2 - e_f1)*1e9
print p1_rise_ns p1_fall_ns
print iddd_ua iddd_clkgen_ua iddd_comparator_ua
.endc
.end
