* int1_sc: first integrator's switched-capacitor network (hand-written), around ota1.
* Conventions and signs: the project's signal-chain page, section "Modulator".
* INP/INN are ota1's summing nodes, OUTP/OUTN its outputs; ota1 gives OUTP - OUTN = +A (INP - INN), so
* Ci1 runs from OUTN to INP and from OUTP to INN.
* +Cs (on INP, feeds OUTN): bottom plate on VTIA in P1D, on VREFN in P2D; -Cs (on INN): VREFN in P1D,
* VTIA in P2D. Per clock OUTP - OUTN moves by 2 Cs (VREFN - VTIA) / Ci1: it rises as VTIA falls.
* +Cr (on INP): bottom on VREFP in P1D when B = 1 (VREFN when B = 0), on the other reference in P2D;
* -Cr (on INN): the opposite. Per clock OUTP - OUTN moves by -(2B - 1) 2 Cr (VREFP - VREFN) / Ci1.
* Top plates of Cs and Cr (one node a side) sit on VCM in P1 and on the summing node in P2; top-plate
* switches run on P1/P2, bottom-plate switches on P1D/P2D, so the top plate always opens first.
* Capacitors are repeated 1 pF cap_mim_m3_1 units (22.21 um square: (22.21 + 0.15)^2 x 2 fF/um2),
* so Cs : Cr : Ci1 = 4 : 2 : 12 holds at the cap corners and the units can be placed in common centroid.
* VTIA carries one Cs in each phase (DR 7); VREFN carries one Cs and one Cr, VREFP one Cr.
* RST high shorts each Ci1 (output to summing node) through a transmission gate.
* Switch levels at ss_cold (1.62 V): nfets pass VREFN (0.55 V) and the low part of VTIA; pfet_01v8
* passes VREFP (1.175 V); at VCM (0.8 V) and the top of VTIA an nfet has only about 0.1 V of overdrive
* and a pfet_01v8 (|Vth| near 1 V) none, so those gates pair the nfet with a pfet_01v8_lvt.
.subckt int1_sc VTIA VREFN VREFP VCM B BB RST P1 P1B P1D P1DB P2 P2B P2D P2DB INP INN OUTP OUTN VDDA VSSA

* ---- capacitors ----
XCSP1 SPB TP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 1 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSP2 SPB TP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 2 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSP3 SPB TP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 3 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSP4 SPB TP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 4 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSN1 SNB TN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 1 of 4
XCSN2 SNB TN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 2 of 4
XCSN3 SNB TN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 3 of 4
XCSN4 SNB TN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 4 of 4
XCRP1 RPB TP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cr unit 1 of 2 (Cr = Cs/2: VREFP - VREFN = 0.625 V)
XCRP2 RPB TP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cr unit 2 of 2 (Cr = Cs/2: VREFP - VREFN = 0.625 V)
XCRN1 RNB TN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cr unit 1 of 2
XCRN2 RNB TN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cr unit 2 of 2
XCIP1 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 1 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP2 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 2 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP3 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 3 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP4 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 4 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP5 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 5 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP6 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 6 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP7 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 7 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP8 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 8 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP9 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 9 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP10 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 10 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP11 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 11 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP12 OUTN INP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 12 of 12, OUTN to INP (12 pF: K1 = 1.25 Cs / Ci1)
XCIN1 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 1 of 12, OUTP to INN
XCIN2 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 2 of 12, OUTP to INN
XCIN3 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 3 of 12, OUTP to INN
XCIN4 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 4 of 12, OUTP to INN
XCIN5 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 5 of 12, OUTP to INN
XCIN6 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 6 of 12, OUTP to INN
XCIN7 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 7 of 12, OUTP to INN
XCIN8 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 8 of 12, OUTP to INN
XCIN9 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 9 of 12, OUTP to INN
XCIN10 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 10 of 12, OUTP to INN
XCIN11 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 11 of 12, OUTP to INN
XCIN12 OUTP INN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 12 of 12, OUTP to INN

* ---- top-plate switches: VCM in P1, summing node in P2 (6 pF each; in P2 inside the OTA loop) ----
XT1N TP P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TP to VCM in P1, nfet half
XT1P TP P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half: about 0.8 kohm at 0.8 V, ss_cold; 6 pF settles in 5 ns
XT2N TN P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TN to VCM in P1
XT2P TN P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half
XT3N TP P2 INP VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TP to the summing node INP in P2
XT3P TP P2B INP VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half: R x 6 pF puts a zero near 40 MHz, well above the loop's unity gain
XT4N TN P2 INN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TN to INN in P2
XT4P TN P2B INN VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half

* ---- Cs bottom-plate switches (P1D/P2D) ----
XB1N SPB P1D VTIA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ +Cs on VTIA in P1D (VTIA 0.29 to 0.82 V)
XB1P SPB P1DB VTIA VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt half for the top of the VTIA range
XB2 SPB P2D VREFN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ +Cs on VREFN in P2D: about 0.35 kohm at 0.55 V, ss_cold
XB3 SNB P1D VREFN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ -Cs on VREFN in P1D
XB4N SNB P2D VTIA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ -Cs on VTIA in P2D
XB4P SNB P2DB VTIA VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt half

* ---- Cr bottom-plate switches: phase and bit in series (nfet pairs to VREFN, pfet pairs to VREFP) ----
* +Cr (RPB): VREFP in P1D.B and P2D.BB, VREFN in P1D.BB and P2D.B
XR1A RPB P1DB R1M VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ +Cr to VREFP in P1D when B = 1: two 16/0.15 pfets in series, about 1.6 kohm at ss_cold
XR1B R1M BB VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bit gate of the same path
XR2A RPB P2DB R2M VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ +Cr to VREFP in P2D when B = 0
XR2B R2M B VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bit gate
XR3A RPB P1D R3M VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ +Cr to VREFN in P1D when B = 0: two 8/0.15 nfets in series
XR3B R3M BB VREFN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
XR4A RPB P2D R4M VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ +Cr to VREFN in P2D when B = 1
XR4B R4M B VREFN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
* -Cr (RNB): VREFN in P1D.B and P2D.BB, VREFP in P1D.BB and P2D.B
XR5A RNB P1DB R5M VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ -Cr to VREFP in P1D when B = 0
XR5B R5M B VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bit gate
XR6A RNB P2DB R6M VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ -Cr to VREFP in P2D when B = 1
XR6B R6M BB VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bit gate
XR7A RNB P1D R7M VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ -Cr to VREFN in P1D when B = 1
XR7B R7M B VREFN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate
XR8A RNB P2D R8M VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ -Cr to VREFN in P2D when B = 0
XR8B R8M BB VREFN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bit gate

* ---- reset: RST high shorts each Ci1; RSTB from a local inverter on VDDA ----
XIRN RSTB RST VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ RST inverter: drives two gates only
XIRP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XS1N OUTN RST INP VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset TG across Ci1 (OUTN-INP): low R keeps the unity-gain reset loop stable
XS1P OUTN RSTB INP VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half (0.8 V level)
XS2N OUTP RST INN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset TG across Ci1 (OUTP-INN)
XS2P OUTP RSTB INN VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half

* ---- estimated wire loads ----
CWSP INP VSSA 20f $ estimated wire load: summing node, OTA gate to the capacitor array
CWSN INN VSSA 20f $ estimated wire load
CWTP TP VSSA 20f $ estimated wire load: top-plate bus
CWTN TN VSSA 20f $ estimated wire load
CWB1 SPB VSSA 15f $ estimated wire load: bottom-plate bus
CWB2 SNB VSSA 15f $ estimated wire load
CWB3 RPB VSSA 10f $ estimated wire load
CWB4 RNB VSSA 10f $ estimated wire load
.ends int1_sc
