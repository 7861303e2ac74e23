rolux dc_step: whole channel on transistors, 0 -> 10 uA at clock 160, 320 clocks, trim at 64
* Bench conditions of the signal-chain page; post script benches/dc_step_post.py (bits, sinc2 codes)

.include $ROOT/ip/rolux.spice
.include $ROOT/benches/channel_bench.inc

* photodiode current: 0 -> 10 uA at 160 us, 10 ns edge
IPD 0 iin PWL(0 0 160u 0 160.01u 10u)

* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
op
* factory code: the tap whose R(Tk -> B) on the string copy is nearest 25 kohm; that R is Rt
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
* At tt the code difference (codes of 1/4096) read 1627 to 1634 over five runs that differed only by
* a 1 fF wire load, a 1 ns input delay or reltol 0.9e-3, about 0.15 %FS below the 1636 of two runs
* at reltol 1e-4, which took three times as long (design failures, chop mode 9). model_dc, whose row
* compares the model to 0.2 %FS, runs this deck with a 20 ns largest step (1631 to 1635 in four such
* runs); the runs of this bench keep 50 ns until the 20 ns step's cost is read on an unloaded machine.
tran 50n 320.5u
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let cm1 = 0.5*(v(xdut.o1p) + v(xdut.o1n))
let cm2 = 0.5*(v(xdut.o2p) + v(xdut.o2n))
let idda = -i(vdda)
let iddd = -i(vddd)
let iibias = i(vibm)
let bs = v(bs)
let vtia = v(xdut.vtia)
set wr_singlescale
set wr_vecnames
wrdata dc_step.wr bs x1 x2 cm1 cm2 vtia idda iddd iibias
.endc
.end
