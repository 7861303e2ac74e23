rolux dc_step: whole channel on transistors, 0 -> 10 uA at clock 160, 320 clocks, trim at 64
* What it runs (conventions of the project's signal-chain page):
* - the whole channel ip/rolux.spice, every analog block as transistors, clocked by its own clkgen;
* - supplies from {vdd} and {vddd}; references VCM 0.800, VREFN 0.550, VREFP 1.175 V through 10 ohm;
* - IBIAS 10 uA from a source with 10 Mohm, through a 0 V ammeter;
* - CLK 1 MHz, 0 to {vddd}, 1 ns edges, through 50 ohm; clock n starts at n us;
* - RST high for clocks 0-15 (released at 16 us, 1 ns edge, 50 ohm), trim held at code 64;
* - photodiode: PWL current 0 uA to clock 160, 10 uA from 160 us (10 ns edge), 5 pF and 1 Gohm;
* - factory code: before the transient, 10 uA is forced through a separate copy of the feedback
*   string (rfstring, end B held at VCM) and the RTRIM code whose R(Tk -> B) is nearest 25 kohm is
*   set. That R(Tk -> B) is this corner's Rt, read from the resistor alone (no op-amp, no sampler).
* The post script (benches/dc_step_post.py) takes the bits and the sinc2 codes from the file written here.

.include $ROOT/ip/rolux.spice
.include $ROOT/benches/channel_bench.inc

* photodiode current: 0 -> 10 uA at 160 us, 10 ns edge
IPD 0 iin PWL(0 0 160u 0 160.01u 10u)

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
tran 50n 320.5u
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let idda = -i(vdda)
let iddd = -i(vddd)
let iibias = i(vibm)
let bs = v(bs)
let vtia = v(xdut.vtia)
set wr_singlescale
set wr_vecnames
wrdata dc_step.wr bs x1 x2 vtia idda iddd iibias
.endc
.end
