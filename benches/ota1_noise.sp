ota1_noise: in-band (1 Hz to 2 kHz) noise of OTA1 referred to VTIA, thermal and flicker apart
* An estimate from .noise: ngspice has no periodic noise analysis, so the first integrator is held
* in its integrating phase and the clocked behaviour enters only through the referral and the
* folding estimate below.
* What runs: as the OTA1 AC bench sets it up, without its loop probe: int1_sc + ota1 with the clocks
* held in P2 (P2, P2D high; P1, P1D low; DC logic levels through 1 kohm), B = 1, RST low, the real
* bias cell (IBIAS 10 uA || 10 Mohm), references through 10 ohm, VTIA at 0.55 V through 10 ohm, and
* the next stage (int2_sc + ota2 held in P2, the comparator on int2's outputs).
* How the operating point is set (as in the OTA1 AC bench): 1 Gohm across each Ci1 gives the
* summing nodes their DC; CMC reaches VBN through ota1's own pseudo-resistor, with gmin at 1e-15 S
* so that the junctions' default gmin does not outweigh it; a common-mode-only bench current holds
* the output common mode at VCM (the SC CMFB's averaging is absent with the clocks held).
* Noise input: a 0 V source VE in series with OTA1's INP gate, so that ngspice's input-referred
* noise of each device is that device's share of OTA1's differential input noise e_d (the
* 1 Gohm resistors, the switches and the next stage are left out of the sums: only ota1's 75
* devices are summed; the kT/C noise of the switches has its own budget line).
* Flicker and thermal apart: ngspice reports each device's generators apart; for the kit's MOSFETs
* (BSIM4) the flicker generator is '1overf', the others (channel thermal, gate shot, terminal and
* body resistances) are white. Squares add: flicker = sqrt(sum of 1overf^2), thermal = sqrt(sum of
* (device^2 - 1overf^2)), both over ota1's devices, integrated over 1 Hz to 2 kHz.
* Referral to VTIA (charge per clock, architecture "Signal chain and transfer"): VTIA puts a
* differential charge 2 Cs (VREFN - VTIA) on Ci1 each clock; e_d at the OTA's input, sampled where
* the top plates leave the summing nodes at the end of P2, puts (Cs + Cr) e_d on it (the top plates
* of Cs and Cr are on VCM in P1 and on the summing nodes in P2, so both carry e_d). Hence
*   v(VTIA) = e_d (Cs + Cr) / (2 Cs) = 0.75 e_d        (Cr = Cs/2; all MIM, so corner-independent)
* The top-plate parasitics (about 0.05 pF of wiring and switch junctions on 6 pF) add about 1 % and
* are left out. The part of e_d that reaches the output directly (not integrated) is shaped by the
* loop and is left out in band.
* Folding: OTA1's thermal noise is white far beyond the 1 MHz clock and is sampled once a clock.
* A second run integrates ota1's thermal noise at the top plates (what is sampled) from 1 Hz to
* 1 GHz; sampled, that variance spreads evenly over 0 to fs/2, so 2 fB / fs = 1/250 of it is in
* band: ota1_thermal_folded_uv = 0.75 * sqrt(sigma^2 / 250). This assumes the P2 settling is
* complete at the sampling instant; it is an estimate, printed beside the unaliased figure.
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
* bit held at B = 1, RST low
RB b vddd 1k
RBB bb 0 1k
RRST rst 0 1k

XI1 vtia vrefn vrefp vcm b bb rst p1 p1b p1d p1db p2 p2b p2d p2db s1p s1n o1p o1n vdda 0 int1_sc
XA1 g1p s1n o1p o1n vcm p1 p1b p2 p2b ib1 vdda 0 ota1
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
let x = vocm_v
set vcmo = $&x
let x = 1000*(v(s1p) - v(s1n))
set vsd = $&x
* ---- run 1: the band, OTA1's input-referred noise per device ----
noise v(o1p,o1n) VE dec 20 1 2k 1
let of2 = 0
let ot2 = 0
foreach d xmb0 xmb1 xmb1c xmb3 xmb6 xmt xmspn xmspp xmcpn xmcpp
  let f = inoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8.1overf
  let a = inoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8
  let of2 = of2 + f^2
  let ot2 = ot2 + a^2 - f^2
end
foreach d xmip1 xmip2 xmip3 xmip4 xmin1 xmin2 xmin3 xmin4 xsa1p xsa2p xsa3p xsa4p xsa5p xsa6p xsa7p xsa8p xsb1p xsb2p xsb3p xsb4p xsb5p xsb6p xsb7p xsb8p
  let f = inoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8_lvt.1overf
  let a = inoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8_lvt
  let of2 = of2 + f^2
  let ot2 = ot2 + a^2 - f^2
end
foreach d xmb2c xmb2 xmb4 xmb5 xmsn1 xmsn2 xmsn3 xmsn4 xmsn5 xmsn6 xmsn7 xmsn8 xmsp1 xmsp2 xmsp3 xmsp4 xmsp5 xmsp6 xmsp7 xmsp8 xmcnn xmcnp xmr1 xmr2 xmr3 xsa1n xsa2n xsa3n xsa4n xsa5n xsa6n xsa7n xsa8n xsb1n xsb2n xsb3n xsb4n xsb5n xsb6n xsb7n xsb8n
  let f = inoise_total.m.xa1.{$d}.msky130_fd_pr__nfet_01v8.1overf
  let a = inoise_total.m.xa1.{$d}.msky130_fd_pr__nfet_01v8
  let of2 = of2 + f^2
  let ot2 = ot2 + a^2 - f^2
end
let x = sqrt(of2)
set eflk = $&x
let x = sqrt(ot2)
set eth = $&x
* ---- run 2: 1 Hz to 1 GHz at the top plates, for the folding estimate ----
noise v(xi1.tp,xi1.tn) VE dec 10 1 1g 1
let wf2 = 0
let wt2 = 0
foreach d xmb0 xmb1 xmb1c xmb3 xmb6 xmt xmspn xmspp xmcpn xmcpp
  let f = onoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8.1overf
  let a = onoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8
  let wf2 = wf2 + f^2
  let wt2 = wt2 + a^2 - f^2
end
foreach d xmip1 xmip2 xmip3 xmip4 xmin1 xmin2 xmin3 xmin4 xsa1p xsa2p xsa3p xsa4p xsa5p xsa6p xsa7p xsa8p xsb1p xsb2p xsb3p xsb4p xsb5p xsb6p xsb7p xsb8p
  let f = onoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8_lvt.1overf
  let a = onoise_total.m.xa1.{$d}.msky130_fd_pr__pfet_01v8_lvt
  let wf2 = wf2 + f^2
  let wt2 = wt2 + a^2 - f^2
end
foreach d xmb2c xmb2 xmb4 xmb5 xmsn1 xmsn2 xmsn3 xmsn4 xmsn5 xmsn6 xmsn7 xmsn8 xmsp1 xmsp2 xmsp3 xmsp4 xmsp5 xmsp6 xmsp7 xmsp8 xmcnn xmcnp xmr1 xmr2 xmr3 xsa1n xsa2n xsa3n xsa4n xsa5n xsa6n xsa7n xsa8n xsb1n xsb2n xsb3n xsb4n xsb5n xsb6n xsb7n xsb8n
  let f = onoise_total.m.xa1.{$d}.msky130_fd_pr__nfet_01v8.1overf
  let a = onoise_total.m.xa1.{$d}.msky130_fd_pr__nfet_01v8
  let wf2 = wf2 + f^2
  let wt2 = wt2 + a^2 - f^2
end
let x = sqrt(wt2)
set sth = $&x
* ---- figures: uV rms at VTIA over 1 Hz to 2 kHz ----
* referral (Cs + Cr) / (2 Cs) with Cr = Cs / 2; clock and band edge
let kref = 0.75
let fs = 1e6
let fb = 2e3
let e_flicker = $eflk
let e_thermal = $eth
let sig_thermal = $sth
let ota1_flicker_uv = 1e6 * kref * e_flicker
let ota1_thermal_uv = 1e6 * kref * e_thermal
let ota1_total_uv = 1e6 * kref * sqrt(e_flicker^2 + e_thermal^2)
let ota1_in_flicker_uv = 1e6 * e_flicker
let ota1_in_thermal_uv = 1e6 * e_thermal
let ota1_thermal_folded_uv = 1e6 * kref * sig_thermal * sqrt(2 * fb / fs)
let ota1_top_thermal_uv = 1e6 * sig_thermal
let ota1_total_folded_uv = sqrt(ota1_flicker_uv^2 + ota1_thermal_folded_uv^2)
let vocm_v = $vcmo
let vsum_diff_mv = $vsd
print ota1_thermal_uv ota1_flicker_uv ota1_total_uv ota1_thermal_folded_uv ota1_total_folded_uv ota1_in_thermal_uv ota1_in_flicker_uv ota1_top_thermal_uv vocm_v vsum_diff_mv
.endc
.end
