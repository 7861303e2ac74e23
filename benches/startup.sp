rolux startup: whole channel from either supply rail, RST for clocks 0-15, clocks to steady state after release
* What it runs (conventions of the project's signal-chain page; design review DR 2):
* - the whole channel ip/rolux.spice on transistors in the dc_step fixture (benches/channel_bench.inc):
*   supplies from {vdd} and {vddd}; references VCM 0.800, VREFN 0.550, VREFP 1.175 V through 10 ohm;
*   IBIAS 10 uA with 10 Mohm; CLK 1 MHz, 0 to {vddd}, 1 ns edges, 50 ohm, clock n starting at n us;
*   RST high for clocks 0-15 (released at 16 us, 1 ns edge, 50 ohm); trim held at code 64;
* - photodiode: 0 uA throughout (5 pF and 1 Gohm from the fixture, no current source);
* - factory code RTRIM: found before each transient as in dc_step (10 uA through a separate copy of
*   the string, the code whose R(Tk -> B) is nearest 25 kohm).
* Start (.ic without uic: the operating point is solved with the listed nodes held, so the bias,
*   the TIA, VTIA and the clock generator start settled; the listed nodes are released at t = 0):
*   - both integrators' outputs (xdut.o1p/o1n, xdut.o2p/o2n) and summing nodes (xdut.s1p/s1n,
*     xdut.s2p/s2n; RST shorts each to its output) at the rail vst;
*   - each OTA's CMFB capacitors hold the charge they would after the outputs sat at the rail: the
*     output-side plates of Cc and of the four Cs_cm (apo, ano, bpo, bno) at vst, the control-side
*     plates and CMC (cmc, apc, anc, bpc, bnc) at vbi = 0.75 V, the control node's rest level (VBN),
*     as in the ota1_cmfb and ota2_cmfb benches. The stored common-mode error is the full rail - VCM.
*   - every other node (Cs and Cr plates, the comparator, the TIA) starts at the operating point.
*   CLK is low at t = 0 (its pulse starts at 0 V), so the operating point is solved in P2 (seen in
*   the run log: P2 high, P1 low); the Cs_cm set whose plates P2 switches to VCM and VBN gives up its
*   rail charge through those switches at t = 0, while Cc and the other set keep theirs.
*   First transient: vst = {vdd} (VDDA); second: vst = 0, by alterparam and reset.
* Record: each run writes the bitstream, the integrator outputs' differences and common modes and the
* summing nodes' common modes over 80 clocks (RST 0-15, then 64 clocks, 16-79) to startup_vdd.wr and
* startup_gnd.wr; factory.txt holds the RTRIM code, Rt, VDDA and VDDD. The post script
* (benches/startup_post.py) reads the states once a clock and counts clocks from the release to
* steady state; its criterion is written there. Why 64 clocks after the release and not fewer: the
* steady loop at 0 uA puts a one about every 10 clocks and its states wander by up to about 0.13 V
* from one such cycle to the next, so the steady band is taken over the last 32 clocks (three
* cycles), and the clocks before that window must leave room for a start transient of about 20
* clocks (seen at tt) to be measured rather than voided.
.param vst = {vdd}
.param vbi = 0.75

.include $ROOT/ip/rolux.spice
.include $ROOT/benches/channel_bench.inc

* integrators' outputs and summing nodes at the rail
.ic v(xdut.o1p)={vst} v(xdut.o1n)={vst} v(xdut.s1p)={vst} v(xdut.s1n)={vst}
.ic v(xdut.o2p)={vst} v(xdut.o2n)={vst} v(xdut.s2p)={vst} v(xdut.s2n)={vst}
* ota1's CMFB charge: output-side plates at the rail, control side at VBN
.ic v(xdut.xa1.apo)={vst} v(xdut.xa1.ano)={vst} v(xdut.xa1.bpo)={vst} v(xdut.xa1.bno)={vst}
.ic v(xdut.xa1.cmc)={vbi} v(xdut.xa1.apc)={vbi} v(xdut.xa1.anc)={vbi} v(xdut.xa1.bpc)={vbi} v(xdut.xa1.bnc)={vbi}
* ota2's CMFB charge, likewise
.ic v(xdut.xa2.apo)={vst} v(xdut.xa2.ano)={vst} v(xdut.xa2.bpo)={vst} v(xdut.xa2.bno)={vst}
.ic v(xdut.xa2.cmc)={vbi} v(xdut.xa2.apc)={vbi} v(xdut.xa2.anc)={vbi} v(xdut.xa2.bpc)={vbi} v(xdut.xa2.bnc)={vbi}

* summing nodes, for their common mode in the record (the fixture saves the outputs and bs), and
* VDDA, the rail of the first start
.save v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(vdda)

.control
op
* R(Tk -> B) for every code; the code nearest 25 kohm is the factory code (as in dc_step)
let best = 0
let bestr = 0
let besterr = 1e12
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r = (v(rt$k) - v(rsb)) / 10e-6
  if abs(r - 25e3) < besterr
    let besterr = abs(r - 25e3)
    let best = $k
    let bestr = r
  end
end
let vh = v(vddd)
let va = v(vdda)
set vav = "$&va"
set rtrimv = "$&best"
set rtv = "$&bestr"
set vhv = "$&vh"
echo "rtrim_code = $rtrimv"
let b0 = best - 2 * floor(best / 2)
let b1 = floor(best / 2) - 2 * floor(best / 4)
let b2 = floor(best / 4) - 2 * floor(best / 8)
let b3 = floor(best / 8)
let v0 = b0 * vh
let v1 = b1 * vh
let v2 = b2 * vh
let v3 = b3 * vh
* kept as strings: the reset before the second transient rebuilds the circuit and drops alter
set rv0 = "$&v0"
set rv1 = "$&v1"
set rv2 = "$&v2"
set rv3 = "$&v3"
echo "rt_ohm $rtv" > factory.txt
echo "rtrim_code $rtrimv" >> factory.txt
echo "vddd_v $vhv" >> factory.txt
echo "vdda_v $vav" >> factory.txt
set wr_singlescale
set wr_vecnames

* ---- first transient: from VDDA ----
alter vr0 dc = $rv0
alter vr1 dc = $rv1
alter vr2 dc = $rv2
alter vr3 dc = $rv3
tran 50n 80u
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let cm1 = 0.5 * (v(xdut.o1p) + v(xdut.o1n))
let cm2 = 0.5 * (v(xdut.o2p) + v(xdut.o2n))
let sm1 = 0.5 * (v(xdut.s1p) + v(xdut.s1n))
let sm2 = 0.5 * (v(xdut.s2p) + v(xdut.s2n))
let bs = v(bs)
wrdata startup_vdd.wr bs x1 x2 cm1 cm2 sm1 sm2

* ---- second transient: from 0 V ----
alterparam vst = 0
reset
alter vr0 dc = $rv0
alter vr1 dc = $rv1
alter vr2 dc = $rv2
alter vr3 dc = $rv3
tran 50n 80u
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let cm1 = 0.5 * (v(xdut.o1p) + v(xdut.o1n))
let cm2 = 0.5 * (v(xdut.o2p) + v(xdut.o2n))
let sm1 = 0.5 * (v(xdut.s1p) + v(xdut.s1n))
let sm2 = 0.5 * (v(xdut.s2p) + v(xdut.s2n))
let bs = v(bs)
wrdata startup_gnd.wr bs x1 x2 cm1 cm2 sm1 sm2
.endc
.end
