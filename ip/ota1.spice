* ota1: first-integrator OTA, fully differential folded cascode with a switched-capacitor CMFB
* (hand-written). Conventions: the project's signal-chain page (VCM 0.8 V, phases, bias).
* OUTP - OUTN = +A (INP - INN): INP's input device feeds the OUTN folding branch.
* Currents at tt: tail 40 uA (20 uA a side), PMOS loads 20 uA a side, NMOS sinks 40 uA a side
* (sink >= tail, so neither cascode starves while slewing), bias branches 5 + 5 + 2.5 + 2.5 uA:
* about 90 uA from VDDA in all, IB1's 5 uA included (89.9 uA at tt in the ota1_ac bench).
* Input pair: pfet_01v8_lvt, 4 x 100/1 a side (400 um2 a side, flicker area of the design review,
* DR 6), body at the common source; gm about 330 uS at 20 uA (weak/moderate inversion).
* SC CMFB (DR 3): Cc = 0.4 pF from each output to CMC; two sets of Cs_cm = 0.6 pF a side, one set
* refreshing between VCM and VBN while the other sits between the outputs and CMC, the roles swapped
* every phase, so CMC is refreshed in both phases with Cs_cm / Cc = 1.5 (>= 0.6): a stored CM error
* falls by 2.5 per phase, 2.5^-10 in the 5 us of the start-up row (the first phase or two go to
* slewing when the start is at a rail). CMC drives the whole NMOS sink
* (8 x 1.8/1 a side, about 0.2 pF of gate in all, 4x below the 0.8 pF of 2 Cc). CMC also reaches VBN through
* a pseudo-resistor (3 long nfets in series in deep subthreshold, >= 10 Gohm at every corner, DR 4) so
* that .op and .ac find it; against the 2.5 Mohm that Cs_cm switched at 1 MHz presents, it shifts the
* output common mode by well under a millivolt.
.subckt ota1 INP INN OUTP OUTN VCM P1 P1B P2 P2B IB1 VDDA VSSA

* ---- bias: IB1 (5 uA sunk by the bias cell) into a diode pfet; every current is a copy of it ----
XMB0 IB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ PMOS unit, 5 uA: 12/1 keeps Vsg low (IB1 >= 0.45 V at ss_cold for the bias sink)
* VBN branch: a replica of one output branch at a quarter of its current. Its pfet unit and nfet sink sit
* under cascodes biased like the output branch's, so their Vsd/Vds equal those of the PMOS loads and the
* sinks, and channel-length modulation cancels in the sink-to-load ratio at every corner.
XMB1 PB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one unit, 5 uA, Vsd as the 48/1 loads
XMB1C VBN VBPC PB1 VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ replica of the 48/0.5 PMOS cascode at a quarter
XMB2C VBN VBNC NB2 VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the 16/0.5 NMOS cascode at a quarter
XMB2 NB2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.9 L=1 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ VBN: wide-swing diode (gate on the cascode's drain), Vds as the sinks; 1.9 against the sinks' 8 x 1.8 takes out the 5 % by which the loads fall short of 4 pfet units
XMB3 VBNC IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half unit, 2.5 uA for the NMOS cascode bias
XMB4 VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode: Vgs about 0.95 V puts the folding nodes near 0.25 V
XMB5 VBPC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the VBNC diode, 2.5 uA for the PMOS cascode bias (from VBNC, not VBN: VBN's branch runs through the PMOS cascode, and a loop there could rest at zero current)
XMB6 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode: VDDA - VBPC about 0.25 V above the cascode's Vsg

* ---- input pair and tail ----
XMT TAIL IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=96 L=1 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ tail, 8 units = 40 uA; wide for Vsd,sat about 0.12 V (0.26 V left at ss_cold)
XMIP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INP, one of 4 repeated 100/1 (400 um2 a side, DR 6)
XMIP2 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INP, 2 of 4
XMIP3 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INP, 3 of 4
XMIP4 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INP, 4 of 4
XMIN1 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INN, one of 4 repeated 100/1
XMIN2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INN, 2 of 4
XMIN3 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INN, 3 of 4
XMIN4 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6 $ input INN, 4 of 4

* ---- NMOS sinks (on the CMFB node CMC, which rests at VBN) and NMOS cascodes ----
XMSN1 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 1 of 8: 1.8/1, the VBN diode's geometry (within 5 %), so the ratio holds without a narrow-width Vth error
XMSN2 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 2 of 8
XMSN3 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 3 of 8
XMSN4 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 4 of 8
XMSN5 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 5 of 8
XMSN6 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 6 of 8
XMSN7 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 7 of 8
XMSN8 FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTN sink unit 8 of 8
XMSP1 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 1 of 8: 1.8/1, the VBN diode's geometry (within 5 %), so the ratio holds without a narrow-width Vth error
XMSP2 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 2 of 8
XMSP3 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 3 of 8
XMSP4 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 4 of 8
XMSP5 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 5 of 8
XMSP6 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 6 of 8
XMSP7 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 7 of 8
XMSP8 FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ OUTP sink unit 8 of 8
XMCNN OUTN VBNC FN VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS cascode, 20 uA: Vds,sat 0.08 V, gm 370 uS puts the folding pole far above the loop's unity gain
XMCNP OUTP VBNC FP VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS cascode, OUTP side

* ---- PMOS loads and cascodes ----
XMSPN PN IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ PMOS load, 4 units = 20 uA
XMSPP PP IB1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ PMOS load, OUTP side
XMCPN OUTN VBPC PN VDDA sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ PMOS cascode: wide for a small Vsd,sat, output up to 1.2 V at ss_cold
XMCPP OUTP VBPC PP VDDA sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ PMOS cascode, OUTP side

* ---- switched-capacitor CMFB ----
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 MF=1 $ Cc = 0.4 pF: 4x the CMC gate load
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 MF=1 $ Cc = 0.4 pF
* set A: across outputs and CMC in P1, refreshed to VCM / VBN in P2
XCAP APO APC sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ Cs_cm = 0.6 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XCAN ANO ANC sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ Cs_cm = 0.6 pF = 1.5 Cc (refresh ratio 1.5 each phase)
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
XCBP BPO BPC sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ Cs_cm = 0.6 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XCBN BNO BNC sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ Cs_cm = 0.6 pF = 1.5 Cc (refresh ratio 1.5 each phase)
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
CWOP OUTP VSSA 15f $ estimated wire load: output to the CMFB caps and the integrator
CWON OUTN VSSA 15f $ estimated wire load
CWFP FP VSSA 10f $ estimated wire load: folding node
CWFN FN VSSA 10f $ estimated wire load
CWCM CMC VSSA 5f $ estimated wire load: CMFB control node
.ends ota1
