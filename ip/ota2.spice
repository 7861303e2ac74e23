* ota2: second-integrator OTA, the first cut's folded cascode at about 44 uA with a switched-capacitor CMFB (hand-written)
.subckt ota2 INP INN OUTP OUTN VCM P1 P1B P2 P2B IB2 VDDA VSSA

* ---- bias: IB2 (5 uA sunk by the bias cell) into a diode pfet; every current is a copy of it ----
XMB0 IB2 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ diode, 5 uA: 2.5 units of 9.6/2 and 4 % for this wider device's lower |Vth|, so each unit carries 2.0 uA; Vsg as the old 12/1 (IB2 >= 0.45 V at ss_cold for the bias sink)
* VBN branch: a replica of one output branch at half its current (two PMOS units, two NMOS units). Its units sit
* under cascodes biased like the output branch's, so their Vsd/Vds equal those of the PMOS loads and the
* sinks, and channel-length modulation cancels in the sink-to-load ratio at every corner.
XMB1A PB1 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ PMOS unit 1 of 2, together 4 uA (half the 4-unit loads): the same 9.6/2 as every load and tail unit, so no width effect in the ratio; this current sets VBN (1.2 mV of output CM a mV of its Vth), two L=2 units: 1.1 mV sigma (the old 4.8/1: 3.2 mV)
XMB1B PB1 IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ PMOS unit 2 of 2
XMB1C VBN VBPC PB1 VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=0.5 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ replica of the 19.2/0.5 PMOS cascode at half
XMB2C VBN VBNC NB2 VSSA sky130_fd_pr__nfet_01v8 W=3.2 L=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ replica of the 6.4/0.5 NMOS cascode at half
XMB2A NB2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ VBN: wide-swing diode (gate on the cascode's drain), unit 1 of 2 at 2 uA each, Vds as the sinks; exactly the sink unit, so the ratio holds at every corner; its Vth goes 1:1 to the output CM, two 1.44/2 units: 1.7 mV sigma (the old 0.86/1: 5.1 mV)
XMB2B NB2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ VBN diode unit 2 of 2
XMB3 VBNC IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.5 L=2 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ about 1.43 uA for the NMOS cascode bias, as the old 2.4/1 carried (its narrow-width |Vth| drop made it 1.46 uA, not 1): keeps VBNC, the folding nodes and the cascodes' headroom where they were
XMB4 VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode at about 1.4 uA: Vgs about 0.95 V puts the folding nodes near 0.25 V
XMB5 VBPC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the VBNC diode, 1 uA for the PMOS cascode bias (from VBNC, not VBN: VBN's branch runs through the PMOS cascode, and a loop there could rest at zero current)
XMB6 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode at 1 uA: VDDA - VBPC about 0.25 V above the cascode's Vsg

* ---- input pair and tail ----
XMT1 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 1 of 8 = 16 uA: PMOS unit 9.6/2, 2 uA (the old 38.4/1 at four times the area; L=2 for every mirror pfet, so the ratios hold)
XMT2 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 2 of 8 = 16 uA
XMT3 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 3 of 8 = 16 uA
XMT4 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 4 of 8 = 16 uA
XMT5 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 5 of 8 = 16 uA
XMT6 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 6 of 8 = 16 uA
XMT7 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 7 of 8 = 16 uA
XMT8 TAIL IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ tail unit 8 of 8 = 16 uA
XMIP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ input INP, 1 of 2 repeated 50/1
XMIP2 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ input INP, 2 of 2 repeated 50/1
XMIN1 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ input INN, 1 of 2 repeated 50/1
XMIN2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ input INN, 2 of 2 repeated 50/1

* ---- NMOS sinks (on the CMFB node CMC, which rests at VBN) and NMOS cascodes ----
XMSN1 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 1 of 8, 2 uA: 1.44/2, the VBN diode's unit; four times the old 0.72/1's area (output CM sigma from the 16: 0.6 mV, was 1.5), the same W/L and Vds,sat
XMSN2 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 2 of 8
XMSN3 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 3 of 8
XMSN4 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 4 of 8
XMSN5 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 5 of 8
XMSN6 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 6 of 8
XMSN7 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 7 of 8
XMSN8 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTN sink unit 8 of 8
XMSP1 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 1 of 8, 2 uA: 1.44/2, the VBN diode's unit; four times the old 0.72/1's area (output CM sigma from the 16: 0.6 mV, was 1.5), the same W/L and Vds,sat
XMSP2 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 2 of 8
XMSP3 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 3 of 8
XMSP4 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 4 of 8
XMSP5 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 5 of 8
XMSP6 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 6 of 8
XMSP7 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 7 of 8
XMSP8 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.44 L=2 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ OUTP sink unit 8 of 8
XMCNN OUTN VBNC FN VSSA sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ NMOS cascode, 8 uA: small Vds,sat, folding pole far above the loop's unity gain
XMCNP OUTP VBNC FP VSSA sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ NMOS cascode, OUTP side

* ---- PMOS loads and cascodes ----
XMSPN1 PN IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTN PMOS load unit 1 of 4 = 8 uA: the old 19.2/1 at four times the area
XMSPN2 PN IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTN PMOS load unit 2 of 4 = 8 uA
XMSPN3 PN IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTN PMOS load unit 3 of 4 = 8 uA
XMSPN4 PN IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTN PMOS load unit 4 of 4 = 8 uA
XMSPP1 PP IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTP PMOS load unit 1 of 4 = 8 uA: the old 19.2/1 at four times the area
XMSPP2 PP IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTP PMOS load unit 2 of 4 = 8 uA
XMSPP3 PP IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTP PMOS load unit 3 of 4 = 8 uA
XMSPP4 PP IB2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.6 L=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ OUTP PMOS load unit 4 of 4 = 8 uA
XMCPN OUTN VBPC PN VDDA sky130_fd_pr__pfet_01v8 W=19.2 L=0.5 nf=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ PMOS cascode: small Vsd,sat for the 1.2 V output top at ss_cold
XMCPP OUTP VBPC PP VDDA sky130_fd_pr__pfet_01v8 W=19.2 L=0.5 nf=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ PMOS cascode, OUTP side

* ---- switched-capacitor CMFB ----
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cc = 0.2 pF; with a Cs_cm across it, 0.5 pF against the 16 sinks' 0.26 pF of gate on CMC (CM loop about a quarter slower than with 0.06 pF; settled well inside 5 us)
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 $ Cc = 0.2 pF
* set A: across outputs and CMC in P1, refreshed to VCM / VBN in P2
XCAP APC APO sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 $ Cs_cm = 0.3 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XCAN ANC ANO sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 $ Cs_cm = 0.3 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XSA1N OUTP P1 APO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTP in P1: 0.4 pF settles in a few ns
XSA1P OUTP P1B APO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA2N OUTN P1 ANO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTN in P1
XSA2P OUTN P1B ANO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA3N APC P1 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P1: CMC and VBN sit near 0.75 V
XSA3P APC P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
XSA4N ANC P1 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P1: CMC and VBN sit near 0.75 V
XSA4P ANC P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
XSA5N APO P2 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P2
XSA5P APO P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA6N ANO P2 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P2
XSA6P ANO P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA7N APC P2 VBN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VBN in P2: CMC and VBN sit near 0.75 V
XSA7P APC P2B VBN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
XSA8N ANC P2 VBN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VBN in P2: CMC and VBN sit near 0.75 V
XSA8P ANC P2B VBN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
* set B: across outputs and CMC in P2, refreshed in P1
XCBP BPC BPO sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 $ Cs_cm = 0.3 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XCBN BNC BNO sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 $ Cs_cm = 0.3 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XSB1N OUTP P2 BPO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTP in P2
XSB1P OUTP P2B BPO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB2N OUTN P2 BNO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTN in P2
XSB2P OUTN P2B BNO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB3N BPC P2 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P2: CMC and VBN sit near 0.75 V
XSB3P BPC P2B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
XSB4N BNC P2 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P2: CMC and VBN sit near 0.75 V
XSB4P BNC P2B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
XSB5N BPO P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P1
XSB5P BPO P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB6N BNO P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P1
XSB6P BNO P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB7N BPC P1 VBN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VBN in P1: CMC and VBN sit near 0.75 V
XSB7P BPC P1B VBN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
XSB8N BNC P1 VBN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VBN in P1: CMC and VBN sit near 0.75 V
XSB8P BNC P1B VBN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: at ss_cold an nfet alone is nearly off at 0.75 V
* pseudo-resistor CMC -> VBN: 3 x 0.42/10 nfets, gates on VBNC (Vgs about 0.35 V, deep subthreshold):
* about 30 Gohm at tt, 10 Gohm at ss_hot, 200 Gohm at ss_cold
XMR1 CMC VBNC RM1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor, 1 of 3
XMR2 RM1 VBNC RM2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor, 2 of 3
XMR3 RM2 VBNC VBN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor, 3 of 3

* ---- estimated wire loads ----
CWOP OUTP VSSA 15f $ estimated wire load: output to the CMFB caps, the integrator and the comparator
CWON OUTN VSSA 15f $ estimated wire load
CWFP FP VSSA 10f $ estimated wire load: folding node
CWFN FN VSSA 10f $ estimated wire load
CWCM CMC VSSA 5f $ estimated wire load: CMFB control node
CPCP OUTP VSSA 2f $ estimated wire load: Cc's bottom plate
CPCN OUTN VSSA 2f $ estimated wire load: Cc's bottom plate
CPAP APO VSSA 3f $ estimated wire load: Cs_cm's bottom plate
CPAN ANO VSSA 3f $ estimated wire load: Cs_cm's bottom plate
CPBP BPO VSSA 3f $ estimated wire load: Cs_cm's bottom plate
CPBN BNO VSSA 3f $ estimated wire load: Cs_cm's bottom plate
.ends ota2
