comparator_offset: comparator input offset by bisection over clocked decisions, and its size at VTIA
* the real comparator on the real clkgen (phases unloaded: the comparator sees only CLKC), inputs at
* 0.8 V common mode through 2 kohm and 0.5 pF (an int2 output node); each trial is a fresh 0.66 us
* transient at one differential input vd = INP - INN. CLK starts high, so the first-bit flag takes
* RST = 0 at CLKC's fall (50 ns); B is read at 0.65 us, 100 ns after the decision at CLK's rise (0.55 us)
.param vd = 0
VDDD vddd 0 {vddd}
VH vh 0 {vddd/2}
RH vh 0 1Meg
VCK ck_s 0 PULSE({vddd} 0 50n 1n 1n 499n 1u)
RCK ck_s clk 50
XCG clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
VCHOP chop 0 0 $ CHOP low: the plain integrator (the chop mode has its own rows)
VIP ip_s 0 {0.8 + vd/2}
VIN in_s 0 {0.8 - vd/2}
RIP ip_s inp 2k
RIN in_s inn 2k
CIP inp 0 0.5p
CIN inn 0 0.5p
VRS rst 0 0
XCMP inp inn clkc rst b bb vddd 0 comparator
CB b 0 30f
CBB bb 0 30f
.save v(b) v(vh)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
* bisection on vd in -40 .. +40 mV: B = 1 above the offset, 0 below; 8 steps to an interval of
* 0.31 mV, whose middle is within 0.16 mV of the offset (11 steps, to 0.04 mV, read every one of the
* 30 samples within 0.06 mV of 9 steps' figures in 1.6 times the time; 8 steps keep the CI budget)
let lo = -0.04
let hi = 0.04
let n = 0
while n < 8
  let mid = (lo + hi) / 2
  set midv = "$&mid"
  alterparam vd = $midv
  reset
  tran 0.1n 0.66u
  meas tran vb find v(b) at=0.65u
  meas tran vhf find v(vh) at=0.65u
  if vb > vhf
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let offset_mv = 1e3 * (lo + hi) / 2
let offset_abs_mv = abs(offset_mv)
* at VTIA: the offset adds to x2 at the comparator (K2 = 0.33 V a unit, signal-chain page) and is
* divided by both integrators' gain, 0.5 / |1 - z^-1| each, least at the band's edge (2 kHz, 1 MHz);
* u's unit at VTIA is 0.3125 V. A bound at the band edge: lower in band, nil at DC but for the OTAs' gain.
let hband = 0.5 / (2 * sin(pi * 2e3 / 1e6))
let offset_vtia_uv = 1e3 * offset_abs_mv * (0.3125 / 0.33) / (hband * hband)
print offset_mv offset_abs_mv offset_vtia_uv
.endc
.end
