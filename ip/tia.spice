* tia: transresistance stage: IIN -> rfstring -> VTIA, tap Tk (RTRIM = k) on the
* op-amp's inverting input, Cf from VTIA to that input, non-inverting input on VCM:
*   VTIA = VCM - (I_IIN + I_trim) * R(Tk -> B)      (project signal-chain page, "Transimpedance stage")
* IIN itself sits at VCM + (I_IIN + I_trim) * R(A -> Tk), k + 1 string units above the op-amp input:
* 0.866 V at 20 uA at ss 0 C (code 10), 0.886 V at ss 70 C (code 13) (tia_dc). The trim DAC on IIN
* must hold its current up to there: its steering switches must pass 400 nA with the source near 0.9 V.
* Hand-written, except the lines between the 'begin generated' and 'end generated' marks, which
* ip/gen_regular.py types out.
* Three subcircuits so that a bench can rebuild the same loop with a probe in it:
*   tia_opamp  two-stage Miller op-amp, pfet_01v8_lvt input pair (design review DR 6)
*   tia_tapsel 4-to-16 decoder of RTRIM[3:0] (static CMOS on VDDA, predecoded) and 16 nfet tap switches
*   tia        rfstring + tia_tapsel + Cf + tia_opamp, and estimated wire loads
* Loop: Cc = 3 pF gives a loaded unity-gain frequency of 3.1 (ss 70 C) to 4.1 MHz (ff 0 C); the
* feedback factor runs from 1 at DC down to about Cf / (Cf + 5 pF + Cin) above the closed-loop pole,
* and the second pole (gm6 over the sampler's 4 pF, Cf's share and the string on VTIA) leaves
* 62 to 74 degrees of phase margin over the corners with the real first integrator in P1 or P2.
* VDDA current: 5 (bias diode) + 17.5 (tail) + 45 (output stage) = 67.5 uA by design, 66.4 uA at tt.

* ---------------------------------------------------------------------------------------------
* tia_opamp: INP non-inverting, INN inverting, OUT output, IB takes the 5 uA bias sink.
* Output swing needed: 0.29 V (20.4 uA through 25 k) to 0.82 V (trim -0.4 uA) at every corner;
* input common mode 0.8 V, so the pfet tail must stay in saturation at 1.62 V, ss, 0 C.
.subckt tia_opamp INP INN OUT IB VDDA VSSA
* bias: the 5 uA sink at IB into a diode-connected pfet; all pfet current sources are W-scaled copies
XMPB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias diode 5 uA: 4 fingers of 4 um (every pfet source here uses 4 um fingers, so ratios hold across the model bins)
XMPT TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=56 L=2 nf=14 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ tail 17.5 uA = 14 fingers against the diode's 4; wide for a low Vsd,sat: 0.136 V across it at ss 1.62 V 0 C
* input pair: pfet_01v8_lvt, 400 um2 each for flicker (DR 6); wells on the common source, so no body effect
XMP1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ inverting input: 100 x 4 = 400 um2 (flicker), W/L 25 keeps 8.75 uA near weak inversion for a low Vsg at 0.8 V in
XMP2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=100 L=4 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ non-inverting input: matched to XMP1
* first-stage load: nfet mirror, long channel for low gm (its flicker referred to the input scales with gm^2)
XMN3 D1 D1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode 8 uA: W/L 2, L = 4 for matching and low flicker gm
XMN4 D2 D1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror output, matched to XMN3
* second stage: nfet common source, pfet current-source load
XMN6 OUT D2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=41.58 ps=41.58 $ 45 uA (65 uA at 20 uA input): W/L 20 sets its Vgs near the mirror's; short L for a high gm6 and so a high second pole
XMP7 OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=144 L=2 nf=36 ad=41.76 as=41.76 pd=290.58 ps=290.58 $ output load 45 uA = 144/16 x the diode; also sinks the string current up to 20 uA at full scale
* Miller compensation with a nulling resistor (zero moved into the left half plane)
XRZ D2 CZ VSSA sky130_fd_pr__res_high_po W=1 L=6.5 $ Rz about 2.5 k > 1/gm6 = 1.6 k: cancels the right-half-plane zero of Cc
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6 $ Cc = 3.0 pF: GBW = gm1 / (2 pi Cc) about 3.5 MHz at tt, 3 MHz or more at ss; bottom plate on OUT (low impedance)
CW1 D2 VSSA 10f $ estimated wire load: first-stage output to XMN6 and Cc
CW2 TAIL VSSA 20f $ estimated wire load: common source of the large input pair
.ends tia_opamp

* ---------------------------------------------------------------------------------------------
* tia_tapsel: RTRIM[3:0] = k closes the switch from tap Tk to X (the op-amp's inverting input); all
* other switches are open. Two-level decoder: RTRIM[1:0] and RTRIM[3:2] are each predecoded by
* NAND2s into four active-low lines (LA0..3, LB0..3); tap k = 4j + i is on when LAi and LBj are both
* low (a NOR2 drives its switch gate). Static CMOS, minimum size: the code changes only at trim time.
* The closed switch carries Cf's current, so its resistance adds to Rt in the closed-loop pole.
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

* tia_nand2: Y = not (A and B), minimum size.
.subckt tia_nand2 A B Y VDDA VSSA
XNA Y A S1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-down, 2x width for the two-high stack
XNB S1 B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-down
XPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel pull-up, minimum
XPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel pull-up, minimum
.ends tia_nand2

* tia_tapslice: EN = NOR2(LA, LB) and the tap switch T <-> X. Both sides of the switch sit at
* VCM = 0.8 V, where a pfet with its well on VDDA is nearly off at 1.62 V (40 kohm for W = 4 at ss,
* 0 C), so the switch is a wide nfet alone; its resistance is in series with Cf's return (the pole is
* 1 / (2 pi Cf (Rt + Rsw))), which sets its width: 530 ohm at ss 1.62 V 0 C, 130 ohm at tt.
.subckt tia_tapslice LA LB T X VDDA VSSA
XNA EN LA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR2 parallel pull-down, minimum
XNB EN LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR2 parallel pull-down, minimum
XPA S1 LA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up, 2x
XPB EN LB S1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 series pull-up, 2x
XSN T EN X VSSA sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ tap switch: gate at VDDA, 0.8 V on both sides with body effect: 530 ohm at ss 1.62 V 0 C (2 % of Rt)
.ends tia_tapslice

* ---------------------------------------------------------------------------------------------
* tia: the closed loop. Cf = 4 x (47.3 um)^2 MIM = 18.0 pF at tt (closed-loop pole 1 / (2 pi 25 k Cf)
* = 354 kHz; 318 kHz with cap high, 11.5 % up, and Rt held near 25 k by the factory code).
.subckt tia IIN VTIA VCM RTRIM0 RTRIM1 RTRIM2 RTRIM3 IB_TIA VDDA VSSA
XRF IIN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VTIA rfstring $ feedback string, 25.0 k from T0 to VTIA at tt
XSEL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 RTRIM0 RTRIM1 RTRIM2 RTRIM3 INN VDDA VSSA tia_tapsel $ tap Tk onto the inverting input
XCF1 VTIA INN sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 $ Cf quarter: 4.5 pF; bottom plate on the low-impedance output
XCF2 VTIA INN sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 $ Cf quarter (repeated, no multiplier)
XCF3 VTIA INN sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 $ Cf quarter
XCF4 VTIA INN sky130_fd_pr__cap_mim_m3_1 W=47.3 L=47.3 $ Cf quarter
XA VCM INN VTIA IB_TIA VDDA VSSA tia_opamp $ two-stage Miller op-amp
CW1 INN VSSA 20f $ estimated wire load: Cf top plates to the op-amp input
CW2 IIN VSSA 20f $ estimated wire load: input pin to the string's A end
.ends tia
