chop_offset: OTA1's share of the channel offset as an input current, chop mode and plain, same sample
* VTIA = VREFP = VREFN = VCM = 0.8 V: the sampled and the reference charges are zero whatever the
* capacitor ratios, and both halves of every bottom-plate switch conduct (at 0.55 V the pfet pairs to
* VREFP barely do, and their plates never settle), so int1 integrates only offsets: OTA1's input offset (through the choppers in the chop mode)
* and what is OTA1's in neither mode (clock feedthrough into the summing nodes, the switches' charge).
* Each run reads x1's drift over 4 clocks (an even count: the chop mode's swap ripple cancels) as an
* input current, q = 2 Cs Rt I per clock against Ci1 dx1 (nominal Cs 4 pF, Ci1 12 pF, Rt 25 kohm).
* Operating point at t = 0 (RST high: OTA1 in unity gain through the reset switches): OTA1's input
* offset vd0; plain share -(Cs + Cr) vd0 / (2 Cs Rt), as offset_blocks reads it.
* Run 1: CHOP low with VE = vd0 in series with OTA1's input, which nulls its static offset: the part
* that is OTA1's in neither mode. Run 2: CHOP high. OTA1's chopped share is run 2 less run 1.
* One sample a deck run: alterparam and reset keep the mismatch draw.
.option reltol=1e-4
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.8
RCM vcms vcm 10
VRNS vrns 0 0.8
RRN vrns vrefn 10
VRPS vrps 0 0.8
RRP vrps vrefp 10
VTS vts 0 0.8
RTS vts vtia 10
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0
VIB2 vdda ib2 0
VCLK clks 0 pulse(0 {vddd} 0 1n 1n 499n 1u)
RCLK clks clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db clkc chop cha chab chx chxb vddd 0 clkgen
.param chopon = 1 ve = 0
VCHOP chop 0 {chopon*vddd}
* RST high for clocks 0-1 (x1 = 0), released in P1 of clock 2; B alternates from clock to clock
* (changing 2 ns after each clock's start, as the comparator's bit does), so the bit switches'
* charges, which differ between B = 1 and B = 0, cancel over each pair of clocks
VRST rsts 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
RRST rsts rst 1k
VB bs 0 pulse(0 {vddd} 2.002u 1n 1n 999n 2u)
RB bs b 1k
VBB bbs 0 pulse({vddd} 0 2.002u 1n 1n 999n 2u)
RBB bbs bb 1k
XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 g1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
VE g1p s1p dc {ve}
* the next stage's sampler as a load: int2's Cs2 (0.6 pF a side, bench estimate) without its switches
CN2P o1p vcm 0.6p
CN2N o1n vcm 0.6p
.save v(o1p) v(o1n) v(g1p) v(s1n)
* the default solver: KLU stopped at the first clock edge (timestep too small) in the CHOP-low run
.control
op
let vd0 = v(g1p) - v(s1n)
let ota1_vd0_uv = 1e6*vd0
let offset_plain_na = -1e9*0.75*vd0/25e3
let offset_plain_abs_na = abs(offset_plain_na)
set vd0v = "$&vd0"
set plainv = "$&offset_plain_na"
* x1 held at the end of P1 of clocks 3 and 7; first CHOP low with OTA1's static offset nulled
alterparam chopon = 0
alterparam ve = $vd0v
reset
tran 1n 7.5u
let x1 = v(o1p) - v(o1n)
meas tran xc find x1 at=3.49u
meas tran xd find x1 at=7.49u
let d2 = (xd - xc)/4
set d2v = "$&d2"
alterparam chopon = 1
alterparam ve = 0
reset
tran 1n 7.5u
let x1 = v(o1p) - v(o1n)
meas tran xa find x1 at=3.49u
meas tran xb find x1 at=7.49u
let chop_dx1_uv = 1e6*(xb - xa)/4
let rest_dx1_uv = 1e6*$d2v
let k_na = 1e9*12e-12/(2*4e-12*25e3)
let offset_rest_na = k_na*rest_dx1_uv*1e-6
let offset_chop_na = k_na*(chop_dx1_uv - rest_dx1_uv)*1e-6
let offset_chop_abs_na = abs(offset_chop_na)
let offset_plain_na = $plainv
let offset_plain_abs_na = abs(offset_plain_na)
print chop_dx1_uv rest_dx1_uv offset_rest_na offset_chop_na offset_chop_abs_na offset_plain_na offset_plain_abs_na
.endc
.end
