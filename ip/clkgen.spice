* clkgen: non-overlapping two-phase clock with delayed phases, the comparator clock and the chop phases
.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC CHOP CHA CHAB CHX CHXB VDDD VSSD
* U1 = not P1 = NAND(CLK, Y2), U2 = not P2 = NAND(not CLK, Y1); Yk = not PkD through an RC whose
* capacitor is an inverter's gate (oxide about +-4 % over corners, against the resistor's spread;
* design failures, clock generator 1). Gap = PkD delay + feedback RC + gates: 5 to 10 ns.

* ---- clock input: CKB = not CLK, CKD = CLK (one small load on the 50 ohm driven pin) ----
XI0N CKB CLK VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter: minimum load on CLK
XI0P CKB CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet for a centred threshold
XI1N CKD CKB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CKD = CLK for the P1 NAND; CKB feeds the P2 NAND and the CLKC NOR
XI1P CKD CKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet

* ---- phase 1: U1 = not P1 = NAND(CKD, Y2); Y2 = P2D low-passed and inverted ----
XN1A U1 CKD N1S VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack: 2x for the two-high series, drives the P1 stage and RD1
XN1B N1S Y2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack (feedback input)
XP1A U1 CKD VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up: equal rise and fall into RD1
XP1B U1 Y2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up (feedback input)
XO1N P1 U1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 driver: switch gates of both integrators and OTAs (edges about 0.2 ns, clkgen_tran)
XO1P P1 U1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet for equal edges
XB1N P1B P1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1B driver: pfet halves of the transmission gates, the heaviest phase load; one stage after P1
XB1P P1B P1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
* P1D: U1 through RD1 into the gate of the delay inverter V1, whose gate is the delay capacitor
XRD1 U1 D1 VSSD sky130_fd_pr__res_high_po w=0.35 l=32 $ delay resistor: about 33 kohm; with V1's gate (16 um2, about 0.13 pF) sets P1D's 2 to 4 ns
XV1N V1 D1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay inverter, L = 1 um: its 16 um2 of gate is the delay capacitor (oxide +-4 % over corners, MIM +-14 %) and it still drives W1 fast
XV1P V1 D1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 7x pfet: switching threshold near VDDD/2 at ss 1.62 V cold too (equal rise and fall delays); most of the gate area
XW1N W1 V1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W1 = not P1D: sharpens V1's slow edge, drives the P1D stage
XW1P W1 V1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x pfet
XD1N P1D W1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1D driver: bottom-plate switches
XD1P P1D W1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
XE1N P1DB P1D VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1DB driver: bottom-plate pfet halves
XE1P P1DB P1D VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
* feedback: P1D through RF1 into the delay inverter F1; Y1 = not P1D, delayed, holds P2 off
XRF1 P1D G1 VSSD sky130_fd_pr__res_high_po w=0.35 l=48 $ feedback resistor, about 49 kohm: with F1's gate sets the rest of the gap; 48 um centres the gap (5.27 ns at ff_cold with l = 38 under the real phase loads)
XF1N Y1 G1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay inverter, gate as the delay capacitor (as V1)
XF1P Y1 G1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 7x pfet: threshold near VDDD/2, as V1

* ---- phase 2: U2 = not P2 = NAND(CKB, Y1); Y1 = P1D low-passed and inverted ----
XN2A U2 CKB N2S VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack: 2x for the two-high series, drives the P2 stage and RD2
XN2B N2S Y1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND stack (feedback input)
XP2A U2 CKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up: equal rise and fall into RD2
XP2B U2 Y1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND pull-up (feedback input)
XO2N P2 U2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 driver: switch gates of both integrators and OTAs
XO2P P2 U2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet for equal edges
XB2N P2B P2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2B driver: as P1B
XB2P P2B P2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
* P2D: U2 through RD2 into the gate of the delay inverter V2, whose gate is the delay capacitor
XRD2 U2 D2 VSSD sky130_fd_pr__res_high_po w=0.35 l=32 $ delay resistor: about 33 kohm; with V2's gate (16 um2, about 0.13 pF) sets P2D's 2 to 4 ns
XV2N V2 D2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay inverter, L = 1 um: its 16 um2 of gate is the delay capacitor (oxide +-4 % over corners, MIM +-14 %) and it still drives W2 fast
XV2P V2 D2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 7x pfet: switching threshold near VDDD/2 at ss 1.62 V cold too (equal rise and fall delays); most of the gate area
XW2N W2 V2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W2 = not P2D: sharpens V2's slow edge, drives the P2D stage
XW2P W2 V2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x pfet
XD2N P2D W2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2D driver: bottom-plate switches
XD2P P2D W2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
XE2N P2DB P2D VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2DB driver: bottom-plate pfet halves
XE2P P2DB P2D VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
* feedback: P2D through RF2 into the delay inverter F2; Y2 = not P2D, delayed, holds P1 off
XRF2 P2D G2 VSSD sky130_fd_pr__res_high_po w=0.35 l=48 $ feedback resistor, about 49 kohm: as RF1
XF2N Y2 G2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay inverter, gate as the delay capacitor (as V2)
XF2P Y2 G2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=14 L=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 7x pfet: threshold near VDDD/2, as V2

* ---- comparator clock: CLKC = NOR(CKB, P2D) ----
XC1N CLKC CKB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CLKC = NOR(CKB, P2D): rises after P2D falls, falls with CLK (before P2); pull-down on CLK's fall
XC2N CLKC P2D VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down while P2D is high
XC1P CLKCS CKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets: rise in about 0.5 ns into the comparator's clock input
XC2P CLKC P2D CLKCS VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfet

* ---- chop phases: CHA (straight) and CHX (crossed), break before make, and the inverse of each ----
* A toggle flip-flop clocked by P1's fall sets S; CHOP low holds S high, so CHA stays high and CHX low.
* S = NAND(CHOP, QBD): with CHOP high S follows Q and changes once a clock, after P1 has fallen (int2
* has taken x1) and before P2 rises (the gap is 5 to 10 ns, clkgen_tran).
* CHA = not CHAB = not NOR(SB, CHX delayed): the straight pair makes only after the crossed nfet gate
* CHX has fallen (CHXB rose one stage before it) and two more stages; the same for the crossed pair.
* Each pfet half of a chopper is gated by the inverse of its own nfet's gate (design review C1).
XK0N CK1B P1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverse of P1 for the flip-flop's gates: minimum load on P1
XK0P CK1B P1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
* master: transparent while P1 is high (takes D = QBD), holds while P1 is low
XMTN MA P1 QBD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input gate, nfet half
XMTP MA CK1B QBD VDDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet half
XMIN MAB MA VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master inverter
XMIP MAB MA VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XMFN MAF MAB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper: long and weak, loses to the input gate
XMFP MAF MAB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pfet
XMKN MA CK1B MAF VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate, on while P1 is low
XMKP MA P1 MAF VDDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet half
* slave: transparent while P1 is low, so Q changes right after P1 falls
XSTN SL CK1B MAB VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input gate, nfet half
XSTP SL P1 MAB VDDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet half
XSIN Q SL VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave inverter: Q
XSIP Q SL VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XSFN SLF Q VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper: long and weak
XSFP SLF Q VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pfet
XSKN SL P1 SLF VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper gate, on while P1 is high
XSKP SL CK1B SLF VDDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet half
XQBN QBD Q VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ QBD = not Q, the toggle's D: one stage more than SL, so no new Q races through the master before it closes
XQBP QBD Q VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
* select: S = NAND(CHOP, QBD), SB = not S
XSAN S CHOP SS VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack, 2x for the series pair
XSBN SS QBD VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack
XSAP S CHOP VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XSBP S QBD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XSIN2 SB S VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ SB = not S
XSIP2 SB S VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
* straight: NA = NOR(SB, FX); CHAB = not NA, CHA = not CHAB; FX = CHX through two stages
XNA1 NA SB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
XNA2 NA FX VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down (feedback)
XPA1 NAS SB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pull-up, 4x for the series pair
XPA2 NA FX NAS VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pull-up (feedback)
XAB1N CHAB NA VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CHAB driver: the four straight pfet halves (about 0.25 pF of gate)
XAB1P CHAB NA VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
XA1N CHA CHAB VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CHA driver: the four straight nfet halves (about 0.05 pF); after CHAB, so the pfets break first
XA1P CHA CHAB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x pfet
XFA1N FA1 CHA VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback delay: CHA through two stages into the crossed NOR; L = 1 um makes the break about 0.5 ns (0.13 ns with minimum length at tt)
XFA1P FA1 CHA VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XFA2N FA FA1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second stage
XFA2P FA FA1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
* crossed: NX = NOR(S, FA); CHXB = not NX, CHX = not CHXB; FX = CHX through two stages
XNX1 NX S VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
XNX2 NX FA VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down (feedback)
XPX1 NXS S VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pull-up, 4x
XPX2 NX FA NXS VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pull-up (feedback)
XXB1N CHXB NX VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CHXB driver: the four crossed pfet halves, as CHAB
XXB1P CHXB NX VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x pfet
XX1N CHX CHXB VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CHX driver, as CHA
XX1P CHX CHXB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x pfet
XFX1N FX1 CHX VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback delay: CHX through two stages into the straight NOR; L = 1 um as FA1
XFX1P FX1 CHX VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XFX2N FX FX1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second stage
XFX2P FX FX1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet

* estimated wire loads on the long internal nets
CW1 CKB VSSD 2f $ estimated wire load: CKB to the P2 NAND, CKD and CLKC gates, about 20 um
CW2 CLKC VSSD 10f $ estimated wire load: CLKC to the comparator, about 100 um of met1
CW3 CHA VSSD 10f $ estimated wire load: chop phases to int1_sc, about 100 um of met1 each
CW4 CHAB VSSD 10f $ estimated wire load
CW5 CHX VSSD 10f $ estimated wire load
CW6 CHXB VSSD 10f $ estimated wire load
.ends clkgen
