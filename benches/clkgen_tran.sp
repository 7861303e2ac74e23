clkgen_tran: non-overlap gaps, delayed phases, comparator clock, chop phases and VDDD current, real phase loads
* timing read on clocks 1 and 2 at 50 % of vddd; iddd_ua: clkgen and comparator over the two clocks
* from 0.6 to 2.6 us (P2 of clock 0 to P1 of clock 2), so the run ends just after the last edges read
* (P2's rise in clock 2, 2.51 us, and the chop swap before it): 2.6 us in place of 3 us, the same
* steps, the same timing figures, the currents within 0.15 % of the 1-3 us window's (tt), where
* clocks 1 and 2 alone differ by 8.6 %
VDDD vddd 0 {vddd}
VSC vddd vddd_clk 0
VSM vddd vddd_cmp 0
VH vh 0 {vddd/2}
RH vh 0 1Meg
VLO vlo 0 {0.1*vddd}
RLO vlo 0 1Meg
VHI vhi 0 {0.9*vddd}
RHI vhi 0 1Meg
* a chopper half conducts while its gate is 0.3 V or more past its source rail (nfet gate above
* 0.3 V, pfet gate below VDDD - 0.3 V): below a tenth of the kit's thresholds' overdrive, so it is off
VTN vtn 0 0.3
RTN vtn 0 1Meg
VTP vtp 0 {vddd-0.3}
RTP vtp 0 1Meg
VCK ck_s 0 PULSE(0 {vddd} 0 1n 1n 499n 1u)
RCK ck_s clk 50
XCG clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd_clk 0 clkgen
* CHOP high: the chop phases toggle, so one run reads both their timing and P1/P2's (the chop
* logic is a load on P1 alone, the same in both modes)
VCHOP chop 0 {vddd}
* real phase loads: both integrators with their OTAs and the comparator, wired as in the top level,
* in a closed loop at the 0 uA level (VTIA held at VCM); references through 10 ohm, bias from 10 uA
VDDA vdda 0 {vdd}
VCMS vcm_s 0 0.8
RCM vcm_s vcm 10
VRNS vrefn_s 0 0.55
RRN vrefn_s vrefn 10
VRPS vrefp_s 0 1.175
RRP vrefp_s vrefp 10
IBS 0 ibias 10u
RBS ibias 0 10Meg
XBIAS ibias vdda ib1 ib2 vdda vdda 0 bias
VTIA vtia 0 0.8
VRST rst 0 0
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
XCMP o2p o2n clkc rst b bb vddd_cmp 0 comparator
* the top level's estimated wire loads
CW2 o1p 0 20f
CW3 o1n 0 20f
CW4 o2p 0 20f
CW5 o2n 0 20f
CW6 b 0 30f
CW7 bb 0 30f
.ic v(o1p)=0.8 v(o1n)=0.8 v(s1p)=0.8 v(s1n)=0.8 v(a1p)=0.8 v(a1n)=0.8 v(o2p)=0.8 v(o2n)=0.8 v(s2p)=0.8 v(s2n)=0.8
.save v(clk) v(p1) v(p1b) v(p1d) v(p2) v(p2b) v(p2d) v(clkc) v(vh) v(vlo) v(vhi) i(vsc) i(vsm) i(vddd)
.save v(cha) v(chab) v(chx) v(chxb) v(vtn) v(vtp)
.tran 0.1n 2.6u
.control
run
* P2 -> P1 (clock start) and P1 -> P2 (clock middle), at 1 us and 2 us
meas tran t21a_f when v(p2)=v(vh) fall=1 td=0.9u
meas tran t21a_r when v(p1)=v(vh) rise=1 td=0.9u
meas tran t12a_f when v(p1)=v(vh) fall=1 td=1.4u
meas tran t12a_r when v(p2)=v(vh) rise=1 td=1.4u
meas tran t21b_f when v(p2)=v(vh) fall=1 td=1.9u
meas tran t21b_r when v(p1)=v(vh) rise=1 td=1.9u
meas tran t12b_f when v(p1)=v(vh) fall=1 td=2.4u
meas tran t12b_r when v(p2)=v(vh) rise=1 td=2.4u
* delayed phases, both edges
meas tran p1d_r when v(p1d)=v(vh) rise=1 td=0.9u
meas tran p1d_f when v(p1d)=v(vh) fall=1 td=1.4u
meas tran p2d_f when v(p2d)=v(vh) fall=1 td=0.9u
meas tran p2d_r when v(p2d)=v(vh) rise=1 td=1.4u
* comparator clock
meas tran tck_r when v(clkc)=v(vh) rise=1 td=0.9u
meas tran tck_f when v(clkc)=v(vh) fall=1 td=1.4u
* edges of P1 into its load, 10 % to 90 %
meas tran e_r1 when v(p1)=v(vlo) rise=1 td=0.9u
meas tran e_r2 when v(p1)=v(vhi) rise=1 td=0.9u
meas tran e_f1 when v(p1)=v(vhi) fall=1 td=1.4u
meas tran e_f2 when v(p1)=v(vlo) fall=1 td=1.4u
* P1B and P2B, the heaviest loads (pfet halves of the transmission gates)
meas tran eb_r1 when v(p1b)=v(vlo) rise=1 td=1.4u
meas tran eb_r2 when v(p1b)=v(vhi) rise=1 td=1.4u
meas tran ec_r1 when v(p2b)=v(vlo) rise=1 td=0.9u
meas tran ec_r2 when v(p2b)=v(vhi) rise=1 td=0.9u
* chop phases: a swap after each P1 fall (1.5 and 2.5 us). The pair going off is off when both its
* halves are (the later of its nfet gate below vtn and its pfet gate above vtp); the pair coming on
* conducts from the earlier of its halves; CHA read 80 ns after the swap says which pair is which.
meas tran ca1 when v(cha)=v(vtn) cross=1 td=1.4u
meas tran cab1 when v(chab)=v(vtp) cross=1 td=1.4u
meas tran cx1 when v(chx)=v(vtn) cross=1 td=1.4u
meas tran cxb1 when v(chxb)=v(vtp) cross=1 td=1.4u
meas tran cha_after1 find v(cha) at=1.58u
meas tran ca2 when v(cha)=v(vtn) cross=1 td=2.4u
meas tran cab2 when v(chab)=v(vtp) cross=1 td=2.4u
meas tran cx2 when v(chx)=v(vtn) cross=1 td=2.4u
meas tran cxb2 when v(chxb)=v(vtp) cross=1 td=2.4u
meas tran cha_after2 find v(cha) at=2.58u
* currents
meas tran idd_all avg i(vddd) from=0.6u to=2.6u
meas tran idd_clk avg i(vsc) from=0.6u to=2.6u
meas tran idd_cmp avg i(vsm) from=0.6u to=2.6u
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
let p1b_rise_ns = (eb_r2 - eb_r1)*1e9
let p2b_rise_ns = (ec_r2 - ec_r1)*1e9
print p1_rise_ns p1_fall_ns p1b_rise_ns p2b_rise_ns
print iddd_ua iddd_clkgen_ua iddd_comparator_ua
* chop: overlap (both pairs conducting), the break (neither), and the swap against P1's fall and P2's rise
let a_on = vector(2)
let a_on[0] = cha_after1
let a_on[1] = cha_after2
let c_a = vector(2)
let c_a[0] = ca1
let c_a[1] = ca2
let c_ab = vector(2)
let c_ab[0] = cab1
let c_ab[1] = cab2
let c_x = vector(2)
let c_x[0] = cx1
let c_x[1] = cx2
let c_xb = vector(2)
let c_xb[0] = cxb1
let c_xb[1] = cxb2
let p1f = vector(2)
let p1f[0] = t12a_f
let p1f[1] = t12b_f
let p2r = vector(2)
let p2r[0] = t12a_r
let p2r[1] = t12b_r
let ovl = vector(2)
let brk = vector(2)
let aft = vector(2)
let bef = vector(2)
let k = 0
while k < 2
  let t_aoff = c_a[k]
  if c_ab[k] > t_aoff
    let t_aoff = c_ab[k]
  end
  let t_aon = c_a[k]
  if c_ab[k] < t_aon
    let t_aon = c_ab[k]
  end
  let t_xoff = c_x[k]
  if c_xb[k] > t_xoff
    let t_xoff = c_xb[k]
  end
  let t_xon = c_x[k]
  if c_xb[k] < t_xon
    let t_xon = c_xb[k]
  end
  if a_on[k] > v(vh)[0]
    let t_off = t_xoff
    let t_on = t_aon
    let t_first = t_xon
  else
    let t_off = t_aoff
    let t_on = t_xon
    let t_first = t_aon
  end
  let ovl[k] = (t_off - t_on)*1e9
  let brk[k] = (t_on - t_off)*1e9
  let aft[k] = (t_first - p1f[k])*1e9
  let bef[k] = (p2r[k] - t_on)*1e9
  let k = k + 1
end
let chop_overlap_ns = vecmax(ovl)
if chop_overlap_ns < 0
  let chop_overlap_ns = 0
end
let chop_break_min_ns = vecmin(brk)
let chop_after_p1_ns = vecmin(aft)
let chop_before_p2_ns = vecmin(bef)
print chop_overlap_ns chop_break_min_ns chop_after_p1_ns chop_before_p2_ns
.endc
.end
