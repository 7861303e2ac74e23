ota_swing: OTA1's and OTA2's differential output swing in their integrators (the model's clip)
* Each integrator held in P2 with 1 Gohm across Ci, as in dc_params. A current into one summing node
* and out of the other moves the output differentially through 1 Gohm; it is raised in steps of
* 0.15 nA (0.3 V). The clip level is the largest |output| reached by a step whose incremental gain
* is still 40 dB (beyond it the integrator loses more than half a percent of its charge a clock;
* the model's hard clip stands for that loss of gain).
.option gmin=1e-15
VDD VDDA 0 {vdd}
VCMS VCM0 0 0.8
RCM VCM0 VCM 10
VRNS VRN0 0 0.55
RRN VRN0 VREFN 10
VRPS VRP0 0 1.175
RRP VRP0 VREFP 10
VHI HI0 0 {vddd}
VLO LO0 0 0
RH1 HI0 HI 1k
RL1 LO0 LO 1k
IBS2 0 IBIAS2 10u
RBS2 IBIAS2 0 10Meg
XBIAS2 IBIAS2 IBTB IB1B IB2B IBDB VDDA 0 bias
VTS VT0 0 0.55
RTS VT0 VTB 10

* OTA1 in int1_sc, P2
XI1B VTB VREFN VREFP VCM HI LO LO LO HI LO HI HI LO HI LO HI LO LO HI S1P S1N A1P A1N O1P O1N VDDA 0 int1_sc
XA1B S1P S1N A1P A1N VCM LO HI HI LO IB1B VDDA 0 ota1
RDP O1P S1N 1e9
RDN O1N S1P 1e9
BCMP 0 O1P I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))
BCMN 0 O1N I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))
IPT1 0 S1P 0
IPT1N S1N 0 0

* OTA2 in int2_sc, P2
XI2C VCM VCM VREFN VREFP VCM HI LO LO LO HI LO HI HI LO HI LO S2P S2N O2P O2N VDDA 0 int2_sc
XA2C S2P S2N O2P O2N VCM LO HI HI LO IB2B VDDA 0 ota2
RD2P O2P S2N 1e9
RD2N O2N S2P 1e9
BCM2P 0 O2P I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
BCM2N 0 O2N I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
IPT2 0 S2P 0
IPT2N S2N 0 0

.control
op
let x = v(o1p) - v(o1n)
set po1 = $&x
let x = v(s1p) - v(s1n)
set ps1 = $&x
let x = v(o2p) - v(o2n)
set po2 = $&x
let x = v(s2p) - v(s2n)
set ps2 = $&x
set xm1 = 0
set xm2 = 0
set on1 = 1
set on2 = 1
foreach ia 0.15n 0.3n 0.45n 0.6n 0.75n 0.9n 1.05n
  alter ipt1 dc = $ia
  alter ipt1n dc = $ia
  alter ipt2 dc = $ia
  alter ipt2n dc = $ia
  op
  let g = abs((v(o1p) - v(o1n) - $po1) / (v(s1p) - v(s1n) - $ps1))
  if g < 100
    set on1 = 0
  end
  if $on1 > 0
    let x = abs(v(o1p) - v(o1n))
    set xm1 = $&x
  end
  let g = abs((v(o2p) - v(o2n) - $po2) / (v(s2p) - v(s2n) - $ps2))
  if g < 100
    set on2 = 0
  end
  if $on2 > 0
    let x = abs(v(o2p) - v(o2n))
    set xm2 = $&x
  end
  let x = v(o1p) - v(o1n)
  set po1 = $&x
  let x = v(s1p) - v(s1n)
  set ps1 = $&x
  let x = v(o2p) - v(o2n)
  set po2 = $&x
  let x = v(s2p) - v(s2n)
  set ps2 = $&x
end
let x1_max_v = $xm1
let x2_max_v = $xm2
print x1_max_v x2_max_v
.endc
.end
