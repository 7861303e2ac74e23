ota1_noise: in-band (1 Hz to 2 kHz) noise of OTA1 referred to VTIA, thermal and flicker apart
* Estimates from .noise (ngspice has no periodic noise analysis): int1_sc + ota1 held in P2, as in ota1_ac.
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

* bias: the real bias cell from 10 uA with 10 Mohm
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0

* clocks held in the integrating phase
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
XA1 g1p s1n a1p a1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
* noise input: in series with OTA1's non-inverting input
VE g1p s1p DC 0 AC 1
* DC paths for the summing nodes (1 Gohm across each Ci1)
RDP o1p s1n 1e9
RDN o1n s1p 1e9
* common-mode-only DC hold at VCM
BCMP 0 o1p I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))
BCMN 0 o1n I = 1m*(v(vcm) - 0.5*(v(o1p)+v(o1n)))

* next stage: int2_sc + ota2 held in P2 as well, DC points given the same way
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
RD2P o2p s2n 1e9
RD2N o2n s2p 1e9
BCM2P 0 o2p I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
BCM2N 0 o2n I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
* comparator on int2's outputs, CLKC held low (precharged, as in P2)
RCLKC clkc 0 1k
XCMP o2p o2n clkc rst bq bqb vddd 0 comparator

.control
op
let vocm_v = 0.5*(v(o1p)+v(o1n))
let vsum_diff_mv = 1000*(v(s1p) - v(s1n))
print vocm_v vsum_diff_mv
set filetype=ascii
* run 1: the band, each device's share of OTA1's input-referred noise (figures: the post script)
noise v(o1p,o1n) VE dec 20 1 2k 1
write ota1_band.raw all
* run 2: thermal noise at the top plates, 1 Hz to 1 GHz, for the folding estimate
noise v(xi1.tp,xi1.tn) VE dec 10 1 1g 1
write ota1_wide.raw all
* run 3: around fs/2 = 500 kHz (+-2 kHz), where the chop mode moves OTA1's flicker from the band
noise v(o1p,o1n) VE lin 9 498k 502k 1
write ota1_chop.raw all
.endc
.end
