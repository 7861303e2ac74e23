rolux startup: whole channel from either supply rail, RST for clocks 0-15, clocks to steady state after release
* the dc_step fixture at 0 uA, trim 64, factory RTRIM as in dc_step; two 80-clock runs (RST 0-15, then
* 64 clocks), integrator and CMFB charge started at VDDA, then at 0 V; the post script
* (startup_post.py) holds the criterion. .ic without uic: only the listed nodes are held for the
* operating point and released at t = 0; CLK is low then, so the start is in P2.
.param vst = {vdd}
.param vbi = 0.75

.include $ROOT/ip/rolux.spice
.include $ROOT/benches/channel_bench.inc

* integrators' outputs and summing nodes (RST shorts each to its output) at the rail vst
.ic v(xdut.o1p)={vst} v(xdut.o1n)={vst} v(xdut.s1p)={vst} v(xdut.s1n)={vst} v(xdut.a1p)={vst} v(xdut.a1n)={vst}
.ic v(xdut.o2p)={vst} v(xdut.o2n)={vst} v(xdut.s2p)={vst} v(xdut.s2n)={vst}
* ota1's CMFB charge: output-side plates of Cc and Cs_cm at the rail, control side and CMC at VBN
.ic v(xdut.xa1.apo)={vst} v(xdut.xa1.ano)={vst} v(xdut.xa1.bpo)={vst} v(xdut.xa1.bno)={vst}
.ic v(xdut.xa1.cmc)={vbi} v(xdut.xa1.apc)={vbi} v(xdut.xa1.anc)={vbi} v(xdut.xa1.bpc)={vbi} v(xdut.xa1.bnc)={vbi}
* ota2's CMFB charge, likewise
.ic v(xdut.xa2.apo)={vst} v(xdut.xa2.ano)={vst} v(xdut.xa2.bpo)={vst} v(xdut.xa2.bno)={vst}
.ic v(xdut.xa2.cmc)={vbi} v(xdut.xa2.apc)={vbi} v(xdut.xa2.anc)={vbi} v(xdut.xa2.bpc)={vbi} v(xdut.xa2.bnc)={vbi}

* summing nodes, for their common mode in the record (the fixture saves the outputs and bs), and
* VDDA, the rail of the first start
.save v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(vdda)

* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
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
