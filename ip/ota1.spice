* ota1: first-integrator OTA, fully differential folded cascode with a switched-capacitor CMFB (hand-written)
.subckt ota1 INP INN OUTP OUTN VCM P1 P1B P2 P2B IB1 VDDA VSSA

* ---- bias: every current is a copy of the T unit that IB1 (5 uA) runs ----
XMB0 IB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ T unit diode, 5 uA: lvt 80/4 (Vsd,sat about 0.1 V); IB1 sits 0.95 V or more above VSSA
XMB1 PB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ T unit, 5 uA into the sink replica, 1 of 2: two legs' gm make the large VBS node fast
XMB1B PB1 IB1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ T unit, 2 of 2
XMB1C VBS VBPC PB1 VDDA sky130_fd_pr__pfet_01v8_lvt W=41.14 L=1.5 nf=1 ad=11.9306 as=11.9306 pd=82.86 ps=82.86 $ replica of the PMOS cascode at two sevenths
XMB2C VBS VBNC NB2 VSSA sky130_fd_pr__nfet_01v8 W=9.14 L=1.0 nf=1 ad=2.6506 as=2.6506 pd=18.86 ps=18.86 $ replica of the NMOS cascode at two sevenths
XMB2 NB2 VBS RB2 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ VBS: wide-swing diode of two sink legs (gate on the cascode's drain), so a leg carries one T unit
XRB2 RB2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ the leg's degeneration
XMB2B NB2 VBS RB2B VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second leg of the VBS diode
XRB2B RB2B VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ its degeneration
XMB7 NB7 VBS RB7 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink leg copy: pulls one T unit through the load diode
XRB7 RB7 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ its degeneration
XMB7C VBP VBNC NB7 VSSA sky130_fd_pr__nfet_01v8 W=4.57 L=1.0 nf=1 ad=1.3253 as=1.3253 pd=9.72 ps=9.72 $ cascode: the copy's Vds as the sinks'
XMB8 PD8 VBP PB8 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ VBP: wide-swing diode of one degenerated load (gate on its cascode's drain), so a load carries one T unit
XMB8C VBP VBPC PD8 VDDA sky130_fd_pr__pfet_01v8_lvt W=20.57 L=1.5 nf=1 ad=5.9653 as=5.9653 pd=41.72 ps=41.72 $ replica of the PMOS cascode at a seventh: the diode's Vsd as the loads'
XRB8 VDDA PB8 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ its degeneration
XMB9 NB9 VBS RB9 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink leg copy: one T unit through the steering replica
XRB9 RB9 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ its degeneration
XMB9C VRC VBNC NB9 VSSA sky130_fd_pr__nfet_01v8 W=4.57 L=1.0 nf=1 ad=1.3253 as=1.3253 pd=9.72 ps=9.72 $ cascode
XMB10 TR VRC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail replica: one tail unit, its Vsd as the tail's
XMB11 VRC VCM TR TR sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input-device replica at VCM: holds TR at the tail's level; VRC (the CMFB's reference) settles where the tail unit passes one T unit
XMB3 VBNC IB1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ T unit, 5 uA for the cascode biases
XMB4 VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode: VBNC puts the folding nodes near 0.35 V (0.17 V on the leg resistor)
XMB5 VBPC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the VBNC diode
XMB6 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak diode: VBPC leaves the loads about 0.2 V of Vsd at ss_cold

* ---- tail: units on CMC only; the CMFB holds the tail at 2 (sink - load) = 8 T units, so sink / tail = 11/8 ----
XMST1 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 1 of 8: one T unit at CMC = VRC; 10/1 leaves 0.2 V of Vsd at ss_cold; its noise is common mode
XMST2 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 2 of 8: one T unit at CMC = VRC
XMST3 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 3 of 8: one T unit at CMC = VRC
XMST4 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 4 of 8: one T unit at CMC = VRC
XMST5 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 5 of 8: one T unit at CMC = VRC
XMST6 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 6 of 8: one T unit at CMC = VRC
XMST7 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 7 of 8: one T unit at CMC = VRC
XMST8 TAIL CMC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit 8 of 8: one T unit at CMC = VRC

* ---- input pair: INP's devices feed the OUTN branch ----
XMIP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INP, 1 of 4: lvt for headroom and flicker, body on the common source
XMIP2 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INP, 2 of 4
XMIP3 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INP, 3 of 4
XMIP4 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INP, 4 of 4
XMIN1 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INN, 1 of 4
XMIN2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INN, 2 of 4
XMIN3 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INN, 3 of 4
XMIN4 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=3 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ input INN, 4 of 4

* ---- sinks: degenerated legs on the static bias VBS ----
XMSN1 FN VBS SN1 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 1 of 11, 5 uA: L = 10 and the source resistor cut the sinks' flicker below the pair's
XRSN1 SN1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN2 FN VBS SN2 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 2 of 11
XRSN2 SN2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN3 FN VBS SN3 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 3 of 11
XRSN3 SN3 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN4 FN VBS SN4 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 4 of 11
XRSN4 SN4 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN5 FN VBS SN5 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 5 of 11
XRSN5 SN5 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN6 FN VBS SN6 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 6 of 11
XRSN6 SN6 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN7 FN VBS SN7 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 7 of 11
XRSN7 SN7 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN8 FN VBS SN8 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 8 of 11
XRSN8 SN8 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN9 FN VBS SN9 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 9 of 11
XRSN9 SN9 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN10 FN VBS SN10 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 10 of 11
XRSN10 SN10 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSN11 FN VBS SN11 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FN leg 11 of 11
XRSN11 SN11 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP1 FP VBS SP1 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 1 of 11
XRSP1 SP1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP2 FP VBS SP2 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 2 of 11
XRSP2 SP2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP3 FP VBS SP3 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 3 of 11
XRSP3 SP3 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP4 FP VBS SP4 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 4 of 11
XRSP4 SP4 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP5 FP VBS SP5 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 5 of 11
XRSP5 SP5 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP6 FP VBS SP6 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 6 of 11
XRSP6 SP6 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP7 FP VBS SP7 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 7 of 11
XRSP7 SP7 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP8 FP VBS SP8 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 8 of 11
XRSP8 SP8 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP9 FP VBS SP9 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 9 of 11
XRSP9 SP9 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP10 FP VBS SP10 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 10 of 11
XRSP10 SP10 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMSP11 FP VBS SP11 VSSA sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ FP leg 11 of 11
XRSP11 SP11 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ leg degeneration, about 34 kohm
XMCNN OUTN VBNC FN VSSA sky130_fd_pr__nfet_01v8 W=32.0 L=1.0 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS cascode, 35 uA: L = 1 for its gm ro
XMCNP OUTP VBNC FP VSSA sky130_fd_pr__nfet_01v8 W=32.0 L=1.0 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ NMOS cascode, OUTP side

* ---- loads: degenerated T units on VBP, PMOS cascodes ----
XMLN1 PN VBP LN1 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 1 of 7, 5 uA: T unit over a source resistor (flicker and thermal noise)
XRLN1 VDDA LN1 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLN2 PN VBP LN2 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 2 of 7
XRLN2 VDDA LN2 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLN3 PN VBP LN3 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 3 of 7
XRLN3 VDDA LN3 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLN4 PN VBP LN4 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 4 of 7
XRLN4 VDDA LN4 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLN5 PN VBP LN5 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 5 of 7
XRLN5 VDDA LN5 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLN6 PN VBP LN6 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 6 of 7
XRLN6 VDDA LN6 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLN7 PN VBP LN7 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PN load 7 of 7
XRLN7 VDDA LN7 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP1 PP VBP LP1 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 1 of 7
XRLP1 VDDA LP1 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP2 PP VBP LP2 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 2 of 7
XRLP2 VDDA LP2 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP3 PP VBP LP3 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 3 of 7
XRLP3 VDDA LP3 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP4 PP VBP LP4 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 4 of 7
XRLP4 VDDA LP4 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP5 PP VBP LP5 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 5 of 7
XRLP5 VDDA LP5 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP6 PP VBP LP6 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 6 of 7
XRLP6 VDDA LP6 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMLP7 PP VBP LP7 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ PP load 7 of 7
XRLP7 VDDA LP7 VSSA sky130_fd_pr__res_high_po w=0.35 l=32 $ load degeneration, about 34 kohm
XMCPN OUTN VBPC PN VDDA sky130_fd_pr__pfet_01v8_lvt W=144.0 L=1.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ PMOS cascode: lvt for headroom at ss_cold, 144/1.5 because this side sets the gain
XMCPP OUTP VBPC PP VDDA sky130_fd_pr__pfet_01v8_lvt W=144.0 L=1.5 nf=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ PMOS cascode, OUTP side

* ---- switched-capacitor CMFB ----
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ Cc = 0.6 pF: above the 0.5 pF of tail gates on CMC
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 MF=1 $ Cc = 0.6 pF
* set A: across outputs and CMC in P1, refreshed to VCM / VRC in P2
XCAP APC APO sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 MF=1 $ Cs_cm = 0.9 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XCAN ANC ANO sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 MF=1 $ Cs_cm = 0.9 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XSA1N OUTP P1 APO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTP in P1: 0.9 pF settles in a few ns
XSA1P OUTP P1B APO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA2N OUTN P1 ANO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTN in P1
XSA2P OUTN P1B ANO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA3N APC P1 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P1: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSA3P APC P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
XSA4N ANC P1 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P1: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSA4P ANC P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
XSA5N APO P2 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P2
XSA5P APO P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA6N ANO P2 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P2
XSA6P ANO P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSA7N APC P2 VRC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VRC in P2: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSA7P APC P2B VRC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
XSA8N ANC P2 VRC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VRC in P2: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSA8P ANC P2B VRC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
* set B: across outputs and CMC in P2, refreshed in P1
XCBP BPC BPO sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 MF=1 $ Cs_cm = 0.9 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XCBN BNC BNO sky130_fd_pr__cap_mim_m3_1 W=21.06 L=21.06 MF=1 $ Cs_cm = 0.9 pF = 1.5 Cc (refresh ratio 1.5 each phase)
XSB1N OUTP P2 BPO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTP in P2
XSB1P OUTP P2B BPO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB2N OUTN P2 BNO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to OUTN in P2
XSB2P OUTN P2B BNO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB3N BPC P2 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P2: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSB3P BPC P2B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
XSB4N BNC P2 CMC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to CMC in P2: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSB4P BNC P2B CMC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
XSB5N BPO P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P1
XSB5P BPO P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB6N BNO P1 VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VCM in P1
XSB6P BNO P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: a pfet_01v8 (|Vth| near 1 V) barely conducts at 0.8 V from a 1.62 V supply
XSB7N BPC P1 VRC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VRC in P1: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSB7P BPC P1B VRC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
XSB8N BNC P1 VRC VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG to VRC in P1: CMC and VRC sit 0.55 to 0.71 V below VDDA
XSB8P BNC P1B VRC VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TG pfet half, lvt: the nfet half is weak at this level
* pseudo-resistor CMC -> VRC for .op and .ac: 3 lvt pfets, gates on VBP (Vsg about 0.15 V, subthreshold)
XMR1 CMC VBP RM1 VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pseudo-resistor, 1 of 3
XMR2 RM1 VBP RM2 VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pseudo-resistor, 2 of 3
XMR3 RM2 VBP VRC VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pseudo-resistor, 3 of 3

* wire and plate loads: from the extracted layout (layout/, signoff extracts it)
.ends ota1
