comparator_tran: decisions on +-1 mV, decision time, RST holding B = 0, the forced first bit
* the real comparator on the real clkgen, phases loaded by both integrators and OTAs as in the top level
* (B and BB drive their DAC switches; int2's outputs are left on their wire loads)
VDDD vddd 0 {vddd}
VDDA vdda 0 {vdd}
VH vh 0 {vddd/2}
RH vh 0 1Meg
VCK ck_s 0 PULSE(0 {vddd} 0 1n 1n 499n 1u)
RCK ck_s clk 50
XCG clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
VCHOP chop 0 0 $ CHOP low: the plain integrator (the chop mode has its own rows)
* inputs: 0.8 V common mode, differential steps changed in P2 (10 ns ramps), each through 2 kohm with
* 0.5 pF (an int2 output node), so the kickback lands on a real source impedance:
* +1 mV in clock 0 (RST high), -1 mV for clocks 1 and 2, +1 mV for clock 3
VIP ip_s 0 PWL(0 0.8005 0.6u 0.8005 0.61u 0.7995 2.6u 0.7995 2.61u 0.8005)
VIN in_s 0 PWL(0 0.7995 0.6u 0.7995 0.61u 0.8005 2.6u 0.8005 2.61u 0.7995)
RIP ip_s inp 2k
RIN in_s inn 2k
CIP inp 0 0.5p
CIN inn 0 0.5p
* RST high in clock 0, released at the start of clock 1 (1 ns edge, 50 ohm), as the logic does
VRS rst_s 0 PWL(0 {vddd} 1.001u {vddd} 1.002u 0)
RRS rst_s rst 50
XCMP inp inn clkc rst b bb vddd 0 comparator
* real phase, B and RST loads: both integrators with their OTAs, VTIA held at VCM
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
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
CW2 o1p 0 20f
CW3 o1n 0 20f
CW4 o2p 0 20f
CW5 o2n 0 20f
CW6 b 0 30f
CW7 bb 0 30f
.ic v(o1p)=0.8 v(o1n)=0.8 v(s1p)=0.8 v(s1n)=0.8 v(a1p)=0.8 v(a1n)=0.8 v(o2p)=0.8 v(o2n)=0.8 v(s2p)=0.8 v(s2n)=0.8
.save v(clkc) v(b) v(bb) v(vh) v(inp) v(inn) v(xcmp.sn) v(xcmp.rn)
.tran 0.1n 3.5u
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
run
* bits read at n us + 400 ns
meas tran vb0 find v(b) at=0.4u
meas tran vbb0 find v(bb) at=0.4u
meas tran vb1 find v(b) at=1.4u
meas tran vb2 find v(b) at=2.4u
meas tran vb3 find v(b) at=3.4u
meas tran vhalf find v(vh) at=1u
* decision: CLKC rise to the buffered latch outputs SN, RN parting by half the supply (one of them
* rises at every decision, whatever the bit and under mismatch too)
let dsr = abs(v(xcmp.sn) - v(xcmp.rn))/(2*v(vh))
meas tran tc2 when v(clkc)=v(vh) rise=1 td=1.9u
meas tran ts2 when dsr=0.5 rise=1 td=1.9u
meas tran tc3 when v(clkc)=v(vh) rise=1 td=2.9u
meas tran ts3 when dsr=0.5 rise=1 td=2.9u
let rst_b = vb0 gt vhalf
let rst_bb = vbb0 gt vhalf
let first_b = vb1 gt vhalf
let bit_neg = vb2 gt vhalf
let bit_pos = vb3 gt vhalf
let td = vector(2)
let td[0] = (ts2 - tc2)*1e9
let td[1] = (ts3 - tc3)*1e9
let t_decide_ns = vecmax(td)
print rst_b rst_bb first_b bit_neg bit_pos t_decide_ns
* kickback on the int2 output nodes in clock 3's decision: the inputs' largest step away from their
* sources (+1 mV differential, 0.8 V common mode) from 5 ns before CLKC's rise to 45 ns after it
let vdi = v(inp) - v(inn)
let vci = (v(inp) + v(inn)) / 2
meas tran kdmax max vdi from=2.995u to=3.05u
meas tran kdmin min vdi from=2.995u to=3.05u
meas tran kcmax max vci from=2.995u to=3.05u
meas tran kcmin min vci from=2.995u to=3.05u
let kd = vector(2)
let kd[0] = (kdmax - 0.001)*1e3
let kd[1] = (0.001 - kdmin)*1e3
let kick_diff_mv = vecmax(kd)
let kc = vector(2)
let kc[0] = (kcmax - 0.8)*1e3
let kc[1] = (0.8 - kcmin)*1e3
let kick_cm_mv = vecmax(kc)
print kick_diff_mv kick_cm_mv
* t_flip_ns where both flips happened (clock 2: 1 -> 0 after the forced 1, clock 3: 0 -> 1)
if (first_b = 1) & (bit_neg = 0) & (bit_pos = 1)
  meas tran tb2 when v(b)=v(vh) fall=1 td=1.9u
  meas tran tbb2 when v(bb)=v(vh) rise=1 td=1.9u
  meas tran tb3 when v(b)=v(vh) rise=1 td=2.9u
  meas tran tbb3 when v(bb)=v(vh) fall=1 td=2.9u
  let tf = vector(4)
  let tf[0] = (tb2 - tc2)*1e9
  let tf[1] = (tbb2 - tc2)*1e9
  let tf[2] = (tb3 - tc3)*1e9
  let tf[3] = (tbb3 - tc3)*1e9
  let t_flip_ns = vecmax(tf)
  print t_flip_ns
end
.endc
.end
