* int1_sc: first integrator's switched-capacitor network and choppers around ota1 (hand-written)
* INP/INN go to ota1's inputs and AOP/AON come from its outputs; SP/SN are the summing nodes and
* OUTP/OUTN the integrator's outputs. CHA high joins them straight, CHX high crossed (chop mode).
.subckt int1_sc VTIA VREFN VREFP VCM B BB RST P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHAB CHX CHXB INP INN AOP AON OUTP OUTN VDDA VSSA

* ---- capacitors ----
XCSP1 TP SPB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 1 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSP2 TP SPB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 2 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSP3 TP SPB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 3 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSP4 TP SPB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cs unit 4 of 4 (4 pF: kT/C and the K1 = 0.417 V scaling)
XCSN1 TN SNB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 1 of 4
XCSN2 TN SNB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 2 of 4
XCSN3 TN SNB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 3 of 4
XCSN4 TN SNB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cs unit 4 of 4
XCRP1 TP RPB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cr unit 1 of 2 (Cr = Cs/2: VREFP - VREFN = 0.625 V)
XCRP2 TP RPB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ +Cr unit 2 of 2 (Cr = Cs/2: VREFP - VREFN = 0.625 V)
XCRN1 TN RNB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cr unit 1 of 2
XCRN2 TN RNB sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ -Cr unit 2 of 2
XCIP1 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 1 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP2 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 2 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP3 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 3 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP4 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 4 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP5 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 5 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP6 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 6 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP7 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 7 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP8 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 8 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP9 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 9 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP10 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 10 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP11 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 11 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIP12 SP OUTN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 12 of 12, OUTN to SP (12 pF: K1 = 1.25 Cs / Ci1)
XCIN1 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 1 of 12, OUTP to SN
XCIN2 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 2 of 12, OUTP to SN
XCIN3 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 3 of 12, OUTP to SN
XCIN4 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 4 of 12, OUTP to SN
XCIN5 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 5 of 12, OUTP to SN
XCIN6 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 6 of 12, OUTP to SN
XCIN7 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 7 of 12, OUTP to SN
XCIN8 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 8 of 12, OUTP to SN
XCIN9 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 9 of 12, OUTP to SN
XCIN10 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 10 of 12, OUTP to SN
XCIN11 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 11 of 12, OUTP to SN
XCIN12 SN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 $ Ci1 unit 12 of 12, OUTP to SN

* ---- top-plate switches: VCM in P1, summing node in P2 (6 pF each; in P2 inside the OTA loop); SP/SN are the summing nodes ----
XT1N TP P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TP to VCM in P1, nfet half
XT1P TP P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half: about 0.8 kohm at 0.8 V, ss_cold; 6 pF settles in 5 ns
XT2N TN P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TN to VCM in P1
XT2P TN P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half
XT3N TP P2 SP VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TP to the summing node SP in P2
XT3P TP P2B SP VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half: R x 6 pF puts a zero near 40 MHz, well above the loop's unity gain
XT4N TN P2 SN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ TN to SN in P2
XT4P TN P2B SN VDDA sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ lvt half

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
XS1N OUTN RST SP VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset TG across Ci1 (OUTN-SP): low R keeps the unity-gain reset loop stable
XS1P OUTN RSTB SP VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half (0.8 V level)
XS2N OUTP RST SN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset TG across Ci1 (OUTP-SN)
XS2P OUTP RSTB SN VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half

* ---- choppers (chop mode): summing nodes to ota1's inputs, ota1's outputs to the integrator outputs ----
* Every switch is a transmission gate: the outputs reach 1.14 V. Each pfet half is gated by the inverse
* of its own nfet's gate (CHAB with CHA, CHXB with CHX), so the break leaves all four off (design
* review C1). The input pairs carry only the pair's gate charge, and their charge mismatch at each swap
* is the chop mode's residual offset, so they are half the output pairs' size or less: about 1 kohm
* at ss_cold, a pole with the pair's gate capacitance several times above the loop's unity gain. The
* output pairs carry the integrator's charge: about 0.4 kohm at 0.8 V, ss_cold, in series with Ci1.
XCI1N SP CHA INP VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ straight: SP to INP, nfet half
XCI1P SP CHAB INP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half (0.8 V level)
XCI2N SN CHA INN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ straight: SN to INN
XCI2P SN CHAB INN VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half
XCI3N SP CHX INN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ crossed: SP to INN, the same size as the straight ones (equal charge at each swap)
XCI3P SP CHXB INN VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half
XCI4N SN CHX INP VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ crossed: SN to INP
XCI4P SN CHXB INP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt half
XCO1N AOP CHA OUTP VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ straight: AOP to OUTP, nfet half for the low part of the swing
XCO1P AOP CHAB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half for the top of the swing (1.14 V), as the reset gates
XCO2N AON CHA OUTN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ straight: AON to OUTN
XCO2P AON CHAB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half
XCO3N AOP CHX OUTN VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ crossed: AOP to OUTN
XCO3P AOP CHXB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half
XCO4N AON CHX OUTP VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ crossed: AON to OUTP
XCO4P AON CHXB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt half

* wire and plate loads: from the extracted layout (layout/, signoff extracts it)
.ends int1_sc
