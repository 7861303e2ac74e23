* int2_sc: second integrator's switched-capacitor network around ota2 (hand-written)
.subckt int2_sc IN1P IN1N VREFN VREFP VCM B BB RST P1 P1B P1D P1DB P2 P2B P2D P2DB INP INN OUTP OUTN VDDA VSSA

* ---- capacitors ----
XCSP1 TP C2PB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cs2 on INP (samples IN1N), unit 1 of 3 (0.6 pF: K2 = 0.167 V, x2 half of the first cut's swing)
XCSP2 TP C2PB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cs2 on INP (samples IN1N), unit 2 of 3
XCSP3 TP C2PB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cs2 on INP (samples IN1N), unit 3 of 3
XCSN1 TN C2NB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cs2 on INN (samples IN1P), unit 1 of 3
XCSN2 TN C2NB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cs2 on INN (samples IN1P), unit 2 of 3
XCSN3 TN C2NB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cs2 on INN (samples IN1P), unit 3 of 3
XCRP1 TP RPB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ +Cr2, one unit (0.2 pF: Cr2 / Cs2 = 0.8 K1 keeps the NTF)
XCRN1 TN RNB sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ -Cr2, one unit
XCIP1 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 1 of 15, OUTN to INP (3 pF; Cs2 : Cr2 : Ci2 = 3 : 1 : 15 units of 0.2 pF)
XCIP2 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 2 of 15, OUTN to INP (3 pF)
XCIP3 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 3 of 15, OUTN to INP (3 pF)
XCIP4 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 4 of 15, OUTN to INP (3 pF)
XCIP5 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 5 of 15, OUTN to INP (3 pF)
XCIP6 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 6 of 15, OUTN to INP (3 pF)
XCIP7 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 7 of 15, OUTN to INP (3 pF)
XCIP8 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 8 of 15, OUTN to INP (3 pF)
XCIP9 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 9 of 15, OUTN to INP (3 pF)
XCIP10 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 10 of 15, OUTN to INP (3 pF)
XCIP11 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 11 of 15, OUTN to INP (3 pF)
XCIP12 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 12 of 15, OUTN to INP (3 pF)
XCIP13 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 13 of 15, OUTN to INP (3 pF)
XCIP14 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 14 of 15, OUTN to INP (3 pF)
XCIP15 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 15 of 15, OUTN to INP (3 pF)
XCIN1 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 1 of 15, OUTP to INN
XCIN2 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 2 of 15, OUTP to INN
XCIN3 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 3 of 15, OUTP to INN
XCIN4 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 4 of 15, OUTP to INN
XCIN5 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 5 of 15, OUTP to INN
XCIN6 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 6 of 15, OUTP to INN
XCIN7 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 7 of 15, OUTP to INN
XCIN8 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 8 of 15, OUTP to INN
XCIN9 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 9 of 15, OUTP to INN
XCIN10 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 10 of 15, OUTP to INN
XCIN11 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 11 of 15, OUTP to INN
XCIN12 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 12 of 15, OUTP to INN
XCIN13 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 13 of 15, OUTP to INN
XCIN14 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 14 of 15, OUTP to INN
XCIN15 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Ci2 unit 15 of 15, OUTP to INN

* ---- top-plate switches: VCM in P1, summing node in P2 (1.6 pF each) ----
XT1N TP P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TP to VCM in P1, nfet half
XT1P TP P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt half: about 2.4 kohm at 0.8 V, ss_cold; 1.6 pF settles in 4 ns
XT2N TN P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TN to VCM in P1
XT2P TN P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt half
XT3N TP P2 INP VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TP to INP in P2
XT3P TP P2B INP VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt half: zero near 40 MHz with 1.6 pF
XT4N TN P2 INN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TN to INN in P2
XT4P TN P2B INN VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt half

* ---- Cs2 bottom plates: int1's outputs in P1D, shorted together in P2D ----
XB1N C2NB P1D IN1P VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ samples IN1P (0.4 to 1.2 V)
XB1P C2NB P1DB IN1P VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half for the upper part of the swing
XB2N C2PB P1D IN1N VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ samples IN1N
XB2P C2PB P1DB IN1N VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half
XB3N C2NB P2D C2PB VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the two bottom plates in P2D (near VCM)
XB3P C2NB P2DB C2PB VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half

* ---- Cr2 bottom-plate switches: phase and bit in series ----
XR1A RPB P1DB R1M VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ +Cr2 to VREFP in P1D when B = 1 (0.4 pF: 8/0.15 pfets suffice)
XR1B R1M BB VREFP VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
XR2A RPB P2DB R2M VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ +Cr2 to VREFP in P2D when B = 0
XR2B R2M B VREFP VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
XR3A RPB P1D R3M VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ +Cr2 to VREFN in P1D when B = 0
XR3B R3M BB VREFN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit gate
XR4A RPB P2D R4M VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ +Cr2 to VREFN in P2D when B = 1
XR4B R4M B VREFN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit gate
XR5A RNB P1DB R5M VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ -Cr2 to VREFP in P1D when B = 0
XR5B R5M B VREFP VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
XR6A RNB P2DB R6M VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ -Cr2 to VREFP in P2D when B = 1
XR6B R6M BB VREFP VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
XR7A RNB P1D R7M VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ -Cr2 to VREFN in P1D when B = 1
XR7B R7M B VREFN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit gate
XR8A RNB P2D R8M VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ -Cr2 to VREFN in P2D when B = 0
XR8B R8M BB VREFN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bit gate

* ---- reset: RST high shorts each Ci2; RSTB from a local inverter on VDDA ----
XIRN RSTB RST VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RST inverter: drives two gates only
XIRP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XS1N OUTN RST INP VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset TG across Ci2 (OUTN-INP): low R keeps the unity-gain reset loop stable
XS1P OUTN RSTB INP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half (0.8 V level)
XS2N OUTP RST INN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset TG across Ci2 (OUTP-INN)
XS2P OUTP RSTB INN VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half

* ---- estimated wire loads ----
CWSP INP VSSA 10f $ estimated wire load: summing node
CWSN INN VSSA 10f $ estimated wire load
CWTP TP VSSA 10f $ estimated wire load: top-plate bus
CWTN TN VSSA 10f $ estimated wire load
CWB1 C2PB VSSA 10f $ estimated wire load: bottom-plate bus
CWB2 C2NB VSSA 10f $ estimated wire load
CWB3 RPB VSSA 5f $ estimated wire load
CWB4 RNB VSSA 5f $ estimated wire load
CPOP OUTP VSSA 30f $ estimated wire load: bottom plates of the 15 Ci2 units (met3 to substrate)
CPON OUTN VSSA 30f $ estimated wire load: bottom plates of the 15 Ci2 units
CPSP C2PB VSSA 6f $ estimated wire load: bottom plates of the 3 Cs2 units
CPSN C2NB VSSA 6f $ estimated wire load: bottom plates of the 3 Cs2 units
CPRP RPB VSSA 2f $ estimated wire load: bottom plate of the Cr2 unit
CPRN RNB VSSA 2f $ estimated wire load: bottom plate of the Cr2 unit
.ends int2_sc
