* clkgen: non-overlapping two-phase clock with delayed phases and the comparator clock
.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC VDDD VSSD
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

* estimated wire loads on the long internal nets
CW1 CKB VSSD 2f $ estimated wire load: CKB to the P2 NAND, CKD and CLKC gates, about 20 um
CW2 CLKC VSSD 10f $ estimated wire load: CLKC to the comparator, about 100 um of met1
.ends clkgen
