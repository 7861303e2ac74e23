ota1_ac: first-integrator OTA loop gain in the integrating phase, with its switched-capacitor load
.include $ROOT/benches/ota1_ac_loop.inc

* bias: the real bias cell from 10 uA with 10 Mohm
IBIAS vdda ibias 10u
RBIAS vdda ibias 10Meg
XBIAS ibias ibt ib1 ib2 ibd vdda 0 bias
VIBT vdda ibt 0
VIBD vdda ibd 0

* next stage: int2_sc + ota2 held in P2 as well (in P2 Cs2 is off int1's outputs, which then see its
* P1 switches' off-state), their summing nodes and output common mode given DC the same way
XI2 o1p o1n vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s2p s2n o2p o2n vdda 0 int2_sc
XA2 s2p s2n o2p o2n vcm p1 p1b p2 p2b ib2 vdda 0 ota2
RD2P o2p s2n 1e9
RD2N o2n s2p 1e9
BCM2P 0 o2p I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
BCM2N 0 o2n I = 1m*(v(vcm) - 0.5*(v(o2p)+v(o2n)))
* comparator on int2's outputs, CLKC held low (precharged, as in P2)
RCLKC clkc 0 1k
XCMP o2p o2n clkc rst bq bqb vddd 0 comparator
.end
