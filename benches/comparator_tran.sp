* comparator_tran: decisions on +1 mV and -1 mV, decision time, and RST forcing B = 0
* The real comparator clocked by the real clkgen (1 MHz pulse 0 to vddd, 1 ns edges, through 50 ohm;
* clkgen's phases loaded by their estimated 0.3 pF each). Inputs: 0.8 V common mode with a differential
* step from a PWL pair, each through 2 kohm with 0.5 pF (an int2 output node's capacitance), so the
* latch's kickback lands on a real source impedance. B and BB loaded by 0.1 pF each.
* Input sequence (changes in P2, 10 ns ramps): +1 mV for the decision at clock 1, -1 mV at clock 2,
* +1 mV at clock 3, then RST high from 3.6 us with +1 mV for the decision at clock 4.
* Bits are read at n us + 400 ns. t_decide_ns: CLKC rise (50 %) to the latch's buffered outputs (SN, RN)
* parting by half the supply, worst of clocks 1 to 3; t_flip_ns: CLKC rise to the later of B and BB
* crossing 50 % on the two flips (clock 2: 1 -> 0, clock 3: 0 -> 1).
* Transient only: the operating point is the .tran start (both clocks held by the pulse at 0).
VDDD vddd 0 {vddd}
VH vh 0 {vddd/2}
RH vh 0 1Meg
VCK ck_s 0 PULSE(0 {vddd} 0 1n 1n 499n 1u)
RCK ck_s clk 50
XCG clk p1 p1b p1d p1db p2 p2b p2d p2db clkc vddd 0 clkgen
CL1 p1 0 0.3p
CL2 p1b 0 0.3p
CL3 p1d 0 0.3p
CL4 p1db 0 0.3p
CL5 p2 0 0.3p
CL6 p2b 0 0.3p
CL7 p2d 0 0.3p
CL8 p2db 0 0.3p
VIP ip_s 0 PWL(0 0.8005 1.6u 0.8005 1.61u 0.7995 2.6u 0.7995 2.61u 0.8005)
VIN in_s 0 PWL(0 0.7995 1.6u 0.7995 1.61u 0.8005 2.6u 0.8005 2.61u 0.7995)
RIP ip_s inp 2k
RIN in_s inn 2k
CIP inp 0 0.5p
CIN inn 0 0.5p
VRS rst_s 0 PWL(0 0 3.6u 0 3.61u {vddd})
RRS rst_s rst 50
XCMP inp inn clkc rst b bb vddd 0 comparator
CB b 0 0.1p
CBB bb 0 0.1p
.save v(clkc) v(b) v(bb) v(vh) v(inp) v(inn) v(xcmp.sn) v(xcmp.rn)
.tran 0.02n 4.5u
.control
run
meas tran vb1 find v(b) at=1.4u
meas tran vb2 find v(b) at=2.4u
meas tran vb3 find v(b) at=3.4u
meas tran vb4 find v(b) at=4.4u
meas tran vbb4 find v(bb) at=4.4u
meas tran vhalf find v(vh) at=1u
* decision: CLKC rise to the buffered latch outputs SN, RN parting by half the supply; one of them
* rises at every decision, so the figure exists whatever the bit (and under mismatch too)
let dsr = abs(v(xcmp.sn) - v(xcmp.rn))/(2*v(vh))
meas tran tc1 when v(clkc)=v(vh) rise=1 td=0.9u
meas tran ts1 when dsr=0.5 rise=1 td=0.9u
meas tran tc2 when v(clkc)=v(vh) rise=1 td=1.9u
meas tran ts2 when dsr=0.5 rise=1 td=1.9u
meas tran tc3 when v(clkc)=v(vh) rise=1 td=2.9u
meas tran ts3 when dsr=0.5 rise=1 td=2.9u
let bit_pos = vb1 gt vhalf
let bit_neg = vb2 gt vhalf
let bit_pos2 = vb3 gt vhalf
let rst_b = vb4 gt vhalf
let rst_bb = vbb4 gt vhalf
let td = vector(3)
let td[0] = (ts1 - tc1)*1e9
let td[1] = (ts2 - tc2)*1e9
let td[2] = (ts3 - tc3)*1e9
let t_decide_ns = vecmax(td)
print bit_pos bit_neg bit_pos2 rst_b rst_bb t_decide_ns
* t_flip_ns only where both flips happened (a mismatch sample with more than 1 mV offset has none)
if (bit_pos = 1) & (bit_neg = 0) & (bit_pos2 = 1)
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
