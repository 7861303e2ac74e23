* tia: transresistance stage (op-amp, tap selector, feedback string and Cf)
* Hand-written, except the lines between the 'begin generated' and 'end generated' marks (ip/gen_regular.py).

* tia_opamp: INP non-inverting, INN inverting, OUT output, IB takes the 5 uA bias sink.
.subckt tia_opamp INP INN OUT IB VDDA VSSA
XMPB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias diode 5 uA; every pfet source is 4 um / 2 um fingers of this unit
XRB IB PB VSSA sky130_fd_pr__res_high_po W=0.35 L=500 $ gate filter, about 0.5 Mohm: keeps the diode's noise (x14 in M7) off the output
XCB1 PB VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter cap, pfet gate in inversion, 3.3 pF
XCB2 PB VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter cap (10 pF in all: corner near 30 kHz)
XCB3 PB VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter cap
XMPT TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=160 L=2 nf=40 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ tail 50 uA = 40 / 4 fingers
XMP1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=440 L=1.8 nf=44 ad=127.6 as=127.6 pd=880.58 ps=880.58 $ 792 um2 for flicker; W/L 244 at 25 uA: moderate inversion, gm 0.39 mS, low Vsg for the tail's headroom
XMP2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=440 L=1.8 nf=44 ad=127.6 as=127.6 pd=880.58 ps=880.58 $ matched to XMP1
XMN3 D1 D1 S3 VSSA sky130_fd_pr__nfet_01v8 W=180 L=1.8 nf=18 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ mirror diode, 324 um2; W/L 100 keeps Vgs near 0.6 V so that D1 stays near D2
XMN4 D2 D1 S4 VSSA sky130_fd_pr__nfet_01v8 W=180 L=1.8 nf=18 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ mirror output
XR3 S3 VSSA VSSA sky130_fd_pr__res_high_po W=2.85 L=60 $ degeneration, about 7 k (0.17 V): gm3 eff 0.11 mS, its noise and flicker far below the pair's
XR4 S4 VSSA VSSA sky130_fd_pr__res_high_po W=2.85 L=60 $ matched to XR3
XMN6 OUT D2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=80 L=2 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ second stage 70 uA, gm 1.05 mS: second pole gm6 / (CL + Cs + Cf share) near 4 MHz
XMP7 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=224 L=2 nf=56 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ output source 70 uA = 56 / 4 fingers (XMN6 also takes the string current, up to 20 uA)
XRZ D2 CZ VSSA sky130_fd_pr__res_high_po W=1 L=2 $ Rz about 1.0 k, near 1 / gm6: zero pushed out, little noise of its own
XCC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ Cc quarter, 6.05 pF; bottom plate on OUT. Cc = 24.2 pF holds the crossover near 1.7 MHz (kT/Cc sets the pair's sampled noise)
XCC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ Cc quarter
XCC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ Cc quarter
XCC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ Cc quarter
XCL1 VSSA OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ output load fifth, 6.05 pF; bottom plate on OUT. CL = 30 pF lowers the output stage's sampled noise (about kT / CL)
XCL2 VSSA OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ output load fifth
XCL3 VSSA OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ output load fifth
XCL4 VSSA OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ output load fifth
XCL5 VSSA OUT sky130_fd_pr__cap_mim_m3_1 W=55 L=55 $ output load fifth
CW1 D2 VSSA 20f $ estimated wire load: first-stage output to XMN6 and Cc
CW2 TAIL VSSA 20f $ estimated wire load: common source of the input pair
CW3 OUT VSSA 0.42p $ estimated wire load: met3 bottom plates of Cc and CL to substrate, 27225 um2 x 12.4 aF/um2 + 1980 um x 41 aF/um (kit's Magic extraction values)
.ends tia_opamp

* ---------------------------------------------------------------------------------------------
* tia_tapsel: RTRIM[3:0] = k closes the switch from tap Tk to X (the op-amp's inverting input).
.subckt tia_tapsel T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 RTRIM0 RTRIM1 RTRIM2 RTRIM3 X VDDA VSSA
* complements of the code bits
XNI0 R0B RTRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter: static code
XPI0 R0B RTRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x pfet for a centred threshold
XNI1 R1B RTRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter: static code
XPI1 R1B RTRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x pfet for a centred threshold
XNI2 R2B RTRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter: static code
XPI2 R2B RTRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x pfet for a centred threshold
XNI3 R3B RTRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter: static code
XPI3 R3B RTRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x pfet for a centred threshold
* predecoders: LAi low when RTRIM[1:0] = i, LBj low when RTRIM[3:2] = j
XPDA0 R0B R1B LA0 VDDA VSSA tia_nand2 $ LA0: RTRIM[1:0] = 00
XPDA1 RTRIM0 R1B LA1 VDDA VSSA tia_nand2 $ LA1: RTRIM[1:0] = 01
XPDA2 R0B RTRIM1 LA2 VDDA VSSA tia_nand2 $ LA2: RTRIM[1:0] = 10
XPDA3 RTRIM0 RTRIM1 LA3 VDDA VSSA tia_nand2 $ LA3: RTRIM[1:0] = 11
XPDB0 R2B R3B LB0 VDDA VSSA tia_nand2 $ LB0: RTRIM[3:2] = 00
XPDB1 RTRIM2 R3B LB1 VDDA VSSA tia_nand2 $ LB1: RTRIM[3:2] = 01
XPDB2 R2B RTRIM3 LB2 VDDA VSSA tia_nand2 $ LB2: RTRIM[3:2] = 10
XPDB3 RTRIM2 RTRIM3 LB3 VDDA VSSA tia_nand2 $ LB3: RTRIM[3:2] = 11
* one NOR2 + switch per tap
* begin generated by ip/gen_regular.py: tap slices
XD0 LA0 LB0 T0 X VDDA VSSA tia_tapslice $ tap 0: RTRIM = 0000
XD1 LA1 LB0 T1 X VDDA VSSA tia_tapslice $ tap 1: RTRIM = 0001
XD2 LA2 LB0 T2 X VDDA VSSA tia_tapslice $ tap 2: RTRIM = 0010
XD3 LA3 LB0 T3 X VDDA VSSA tia_tapslice $ tap 3: RTRIM = 0011
XD4 LA0 LB1 T4 X VDDA VSSA tia_tapslice $ tap 4: RTRIM = 0100
XD5 LA1 LB1 T5 X VDDA VSSA tia_tapslice $ tap 5: RTRIM = 0101
XD6 LA2 LB1 T6 X VDDA VSSA tia_tapslice $ tap 6: RTRIM = 0110
XD7 LA3 LB1 T7 X VDDA VSSA tia_tapslice $ tap 7: RTRIM = 0111
XD8 LA0 LB2 T8 X VDDA VSSA tia_tapslice $ tap 8: RTRIM = 1000
XD9 LA1 LB2 T9 X VDDA VSSA tia_tapslice $ tap 9: RTRIM = 1001
XD10 LA2 LB2 T10 X VDDA VSSA tia_tapslice $ tap 10: RTRIM = 1010
XD11 LA3 LB2 T11 X VDDA VSSA tia_tapslice $ tap 11: RTRIM = 1011
XD12 LA0 LB3 T12 X VDDA VSSA tia_tapslice $ tap 12: RTRIM = 1100
XD13 LA1 LB3 T13 X VDDA VSSA tia_tapslice $ tap 13: RTRIM = 1101
XD14 LA2 LB3 T14 X VDDA VSSA tia_tapslice $ tap 14: RTRIM = 1110
XD15 LA3 LB3 T15 X VDDA VSSA tia_tapslice $ tap 15: RTRIM = 1111
* end generated: tap slices
CW1 X VSSA 30f $ estimated wire load: common line from the 16 switches along the string to the op-amp input
.ends tia_tapsel

* tia_nand2: Y = not (A and B).
.subckt tia_nand2 A B Y VDDA VSSA
XNA Y A S1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-down, 2x width for the two-high stack
XNB S1 B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-down
XPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel pull-up, minimum
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel pull-up, minimum
.ends tia_nand2

* tia_tapslice: EN = NOR2(LA, LB) and the tap switch T <-> X (both sides at VCM: an nfet alone).
.subckt tia_tapslice LA LB T X VDDA VSSA
XNA EN LA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR2 parallel pull-down, minimum
XNB EN LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR2 parallel pull-down, minimum
XPA S1 LA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up, 2x
XPB EN LB S1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up, 2x
XSN T EN X VSSA sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ tap switch: gate at VDDA, 0.8 V on both sides with body effect: 530 ohm at ss 1.62 V 0 C (2 % of Rt)
.ends tia_tapslice

* ---------------------------------------------------------------------------------------------
* tia: the closed loop; Cf = 4 x 5.49 pF = 22.0 pF: closed-loop pole 1 / (2 pi Rt Cf) = 290 kHz at tt.
.subckt tia IIN VTIA VCM RTRIM0 RTRIM1 RTRIM2 RTRIM3 IB_TIA VDDA VSSA
XRF IIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VTIA rfstring $ feedback string, 25.0 k from T0 to VTIA at tt
XSEL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 RTRIM0 RTRIM1 RTRIM2 RTRIM3 INN VDDA VSSA tia_tapsel $ tap Tk onto the inverting input
XCF1 INN VTIA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4 $ Cf quarter; top plate on INN, bottom plate on the low-impedance VTIA
XCF2 INN VTIA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4 $ Cf quarter (repeated, no multiplier)
XCF3 INN VTIA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4 $ Cf quarter
XCF4 INN VTIA sky130_fd_pr__cap_mim_m3_1 W=52.4 L=52.4 $ Cf quarter
XA VCM INN VTIA IB_TIA VDDA VSSA tia_opamp $ two-stage Miller op-amp
CW1 INN VSSA 20f $ estimated wire load: Cf top plates to the op-amp input
CW2 IIN VSSA 20f $ estimated wire load: input pin to the string's A end
CW3 VTIA VSSA 0.17p $ estimated wire load: Cf's met3 bottom plates to substrate, 10983 um2 x 12.4 aF/um2 + 838 um x 41 aF/um
.ends tia
