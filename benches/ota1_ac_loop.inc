* ota1_ac loop: the first integrator held in P2 with a differential Tian probe, and the readings
* (included by ota1_ac.sp and ota1_ac_core.sp, which add the bias and the next stage)
* gmin: the junctions' default 1e-12 S would outweigh the CMFB's pseudo-resistor
.option gmin=1e-15

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCMS vcms 0 0.8
RCM vcms vcm 10
VRNS vrns 0 0.55
RRN vrns vrefn 10
VRPS vrps 0 1.175
RRP vrps vrefp 10
VTS vts 0 0.55
RTS vts vtia 10


* clocks held in the integrating phase (DC logic levels through 1 kohm)
RP1 p1 0 1k
RP1D p1d 0 1k
RP1B p1b vddd 1k
RP1DB p1db vddd 1k
RP2 p2 vddd 1k
RP2D p2d vddd 1k
RP2B p2b 0 1k
RP2DB p2db 0 1k
* choppers held straight (CHOP low)
RCHA cha vddd 1k
RCHAB chab 0 1k
RCHX chx 0 1k
RCHXB chxb vddd 1k
* bit held at B = 1, RST low
RB b vddd 1k
RBB bb 0 1k
RRST rst 0 1k

XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db cha chab chx chxb s1p s1n a1p a1n o1p o1n vdda 0 int1_sc
XA1 s1p s1n oap oan vcm p1 p1b p2 p2b ib1 vdda1 0 ota1
VAM1 vdda vdda1 0
* Tian probe between ota1's outputs and int1_sc's output choppers, both halves in antiphase
VIP a1p oap dc 0 ac 1
VIN a1n oan dc 0 ac 1 180
IIP 0 a1p dc 0 ac 0
IIN 0 a1n dc 0 ac 0 180
* DC paths for the summing nodes (1 Gohm across each Ci1)
RDP o1p s1n 1e9
RDN o1n s1p 1e9
* common-mode-only DC hold at VCM: the SC CMFB's averaging is absent with the clocks held (current printed as icm_na)
BCMP 0 oap I = 1m*(v(vcm) - 0.5*(v(oap)+v(oan)))
BCMN 0 oan I = 1m*(v(vcm) - 0.5*(v(oap)+v(oan)))

.control
op
let vocm_v = 0.5*(v(oap)+v(oan))
let icm_na = 1e9*1m*(v(vcm) - vocm_v)
let dcmc_mv = 1000*(v(xa1.cmc) - v(xa1.vrc))
let vsum_v = 0.5*(v(s1p)+v(s1n))
let idd_ota1_ua = 1e6*i(VAM1)
print vocm_v icm_na dcmc_mv vsum_v idd_ota1_ua
* run 1: voltage injection
ac dec 20 1 1g
let tv = -(v(oap)-v(oan))/(v(a1p)-v(a1n))
let again = (v(oap)-v(oan))/(v(s1p)-v(s1n))
* run 2: current injection
alter @VIP[acmag] = 0
alter @VIN[acmag] = 0
alter @IIP[acmag] = 1
alter @IIN[acmag] = 1
ac dec 20 1 1g
let ia = i(VIP) - i(VIN)
let ti = ia/(2 - ia)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
let adb = 20*log10(abs(ac1.again))
meas ac dc_gain_db find adb at=1
meas ac ugf_hz when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz
.endc
