tia_clocked: the residual clocked offset of the sampled VTIA, at 0 and 20 uA (model parameters)
* The tia_settle circuit (TIA, real first integrator, OTA1, clock generator). +Cs takes VTIA where
* P1 falls and -Cs where P2 falls (top plates open first), so the charge sees the mean of the two;
* the figure is that mean minus the settled VTIA (clock held high), signed, over clocks 4 to 7.
* reltol 1e-4: the figure is tens of microvolts (at ngspice's 1e-3, VTIA scatters by about 75 uV)
.option reltol=1e-4
.param ipd = 0 bhi = 0
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
* references through 10 ohm
VCMS VCM0 0 0.8
RCM VCM0 VCM 10
VRNS VRN0 0 0.55
RRN VRN0 VREFN 10
VRPS VRP0 0 1.175
RRP VRP0 VREFP 10
* bias cell from 10 uA || 10 Mohm
IBS 0 IBIAS 10u
RBS IBIAS 0 10Meg
XBIAS IBIAS IBT IB1 IB2 IBD VDDA 0 bias
* photodiode: DC current, 5 pF, 1 Gohm, wire estimate
IPD 0 IIN {ipd}
CPD IIN 0 5p
RPD IIN 0 1G
CWI IIN 0 20f
* trim DAC at code 64 (TRIM6 high)
VTL TLO 0 0
VTH THI 0 {vdd}
XDAC TLO TLO TLO TLO TLO TLO THI IIN IBD VDDA 0 trimdac
* RTRIM: the factory code (set in the control block), through 1 kohm
* factory code RTRIM[3:0] as parameters, so that the resets of the runs below keep it
.param rb0 = 0 rb1 = 0 rb2 = 0 rb3 = 0
VR0 RT00 0 {rb0*vdd}
RR0 RT00 RT0 1k
VR1 RT10 0 {rb1*vdd}
RR1 RT10 RT1 1k
VR2 RT20 0 {rb2*vdd}
RR2 RT20 RT2 1k
VR3 RT30 0 {rb3*vdd}
RR3 RT30 RT3 1k
XTIA IIN VTIA VCM RT0 RT1 RT2 RT3 IBT VDDA 0 tia
CWV VTIA 0 30f
* clock 1 MHz through 50 ohm, high first (clock n starts at n us); CLKH holds it high for the reference point
.param clkon = 1
VCLK CLK0 0 PULSE({vddd*(1-clkon)} {vddd} 0 1n 1n 499n 1u)
RCLK CLK0 CLK 50
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC CHOP CHA CHAB CHX CHXB VDDD 0 clkgen
VCHOP CHOP 0 0 $ CHOP low: the plain integrator (the chop mode has its own rows)
* the bit as the comparator would give it at 0 uA (one 1 in ten clocks) or 20 uA (one 0 in ten),
* changing 10 ns into the clock; RST low
VB B0 0 PULSE({vddd*bhi} {vddd*(1-bhi)} 5.01u 1n 1n 999n 10u)
RB B0 B 50
VBB BB0 0 PULSE({vddd*(1-bhi)} {vddd*bhi} 5.01u 1n 1n 999n 10u)
RBB BB0 BB 50
VRST RST 0 0
* first integrator: swap-sampled Cs on VTIA, OTA1 with its CMFB
XI1 VTIA VREFN VREFP VCM B BB RST P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHAB CHX CHXB S1P S1N A1P A1N O1P O1N VDDA 0 int1_sc
XA1 S1P S1N A1P A1N VCM P1 P1B P2 P2B IB1 VDDA 0 ota1
* factory copy of the string: 10 uA forced, B held at VCM
IFC 0 FA 10u
XRFC FA FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FB rfstring
VFB FB 0 0.8

.save v(vdda) v(vtia) v(p1) v(p2) v(o1p) v(o1n)
.save v(fb) v(ft0) v(ft1) v(ft2) v(ft3) v(ft4) v(ft5) v(ft6) v(ft7) v(ft8) v(ft9) v(ft10) v(ft11) v(ft12) v(ft13) v(ft14) v(ft15)
* KLU solver: the same bits as the default one in three quarters of the time (dc_step, first 60 clocks, tt)
.option klu
.control
* ---- factory code: the tap whose R(Tk -> B) is nearest 25 kohm ----
op
let best = 0
let berr = 1e12
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r = (v(ft$k) - v(fb)) / 10e-6
  if abs(r - 25e3) < berr
    let berr = abs(r - 25e3)
    let best = $k
  end
end
let vh = v(vdda)
let b0 = best - 2 * floor(best / 2)
let b1 = floor(best / 2) - 2 * floor(best / 4)
let b2 = floor(best / 4) - 2 * floor(best / 8)
let b3 = floor(best / 8)
* alterparam, not alter: each reset below rebuilds the circuit and would drop an alter
alterparam rb0 = $&b0
alterparam rb1 = $&b1
alterparam rb2 = $&b2
alterparam rb3 = $&b3
set sc = $&best
let x = 0.5 * vh
set vhalf = $&x
* ---- at 0 uA, then 20 uA ----
foreach ia 0 20
  let x = $ia * 1e-6
  alterparam ipd = $&x
  alterparam bhi = 0
  if $ia > 0
    alterparam bhi = 1
  end
  alterparam clkon = 0
  reset
  op
  let x = v(vtia)
  set vref = $&x
  alterparam clkon = 1
  reset
  tran 20n 8.2u
  let es = 0
  foreach k 4 5 6 7
    let x = $k * 1e-6
    set td1 = $&x
    let x = ($k + 0.6) * 1e-6
    set td2 = $&x
    meas tran tf1 when v(p1) = $vhalf fall = 1 td = $td1
    meas tran tf2 when v(p2) = $vhalf fall = 1 td = $td2
    meas tran va1 find v(vtia) at = tf1
    meas tran va2 find v(vtia) at = tf2
    let es = es + 0.5 * (va1 + va2) - $vref
  end
  let x = es / 4
  if $ia > 0
    set e20 = $&x
  else
    set e0 = $&x
  end
end
let tia_clk0_v = $e0
let tia_clk20_v = $e20
let rtrim_code = $sc
print tia_clk0_v tia_clk20_v rtrim_code
.endc
.end
