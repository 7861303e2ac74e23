rolux full_scale: whole channel on transistors, steady 20 uA (top of the range), 160 clocks, trim at 64
* Fixture and factory code as dc_step; post script benches/full_scale_post.py (code over clocks
* 32-159 against 0.1 + 20 uA Rt / 0.625 V, design review DR 1)

.include $ROOT/ip/rolux.spice
.include $ROOT/benches/channel_bench.inc

* photodiode current: steady 20 uA
IPD 0 iin 20u

* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
op
* R(Tk -> B) for every code; the code nearest 25 kohm is the factory code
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
set rtrimv = "$&best"
set rtv = "$&bestr"
set vhv = "$&vh"
echo "rtrim_code = $rtrimv"
echo "rt_ohm = $rtv"
let b0 = best - 2 * floor(best / 2)
let b1 = floor(best / 2) - 2 * floor(best / 4)
let b2 = floor(best / 4) - 2 * floor(best / 8)
let b3 = floor(best / 8)
let v0 = b0 * vh
let v1 = b1 * vh
let v2 = b2 * vh
let v3 = b3 * vh
alter vr0 dc = v0
alter vr1 dc = v1
alter vr2 dc = v2
alter vr3 dc = v3
echo "rt_ohm $rtv" > factory.txt
echo "rtrim_code $rtrimv" >> factory.txt
echo "vddd_v $vhv" >> factory.txt
* print step 50 ns: it bounds the internal step only between edges; the edges set their own steps.
* At tt, the 320-clock run took 15.8 min with 10 ns and 12.0 min with 50 ns, with the same code
* difference (err_nominal_pct -0.134 both: schematic, signoff sim dc_step --corner tt, 2026-12-23).
tran 50n 160.5u
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let idda = -i(vdda)
let iddd = -i(vddd)
let iibias = i(vibm)
let bs = v(bs)
let vtia = v(xdut.vtia)
set wr_singlescale
set wr_vecnames
wrdata full_scale.wr bs x1 x2 vtia idda iddd iibias
.endc
.end
