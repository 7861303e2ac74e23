* trimdac: 7-bit offset-binary trim current into IIN:
*   I(into IOUT) = (code - 64) * 6.25 nA: bits source 2^k x 6.25 nA, a fixed sink takes 64 x 6.25 nA.
* Reference chain (all ratios from repeated or W-scaled identical devices, so the LSB follows the
* 5 uA at IB_DAC at every corner):
*   5 uA -> pfet diode (25 x) -> one pfet copy 200 nA -> nfet diode -> nfet copy 200 nA -> pfet diode of
*   4 bit units (50 nA each) -> bit units: bits 6..3 = 8, 4, 2, 1 units in parallel; bits 2..0 = 2, 4, 8
*   units in series (a series stack with a common gate and well is one device of the summed length).
*   The sink is two nfet copies of the nfet diode: 400 nA.
* Bit unit (trimdac_unit): three pfets W = 1, L = 20 in series (the kit's longest bin), one device of
* L = 60 um and 60 um2 in strong inversion at 50 nA (Vov about 0.4 V, gm/Id about 5). Estimate from
* the kit's pfet Vth mismatch (5.9 mV um): sigma of a unit about 0.4 %, so the 64 carry is about
* 0.12 LSB sigma (design review DR 5: 0.5 LSB at 3 sigma). The series stacks of bits 2..0 run about
* 2 % below their share (drain-induced lowering in the lower devices), a systematic DNL of +0.13 LSB
* at the 32 and 64 carries at every corner.
* Current steering: each bit's current always flows, through an nfet to IOUT (TRIMk high) or to the
* dump node DMP (TRIMk low). DMP is held by a diode-connected nfet near the voltage IOUT sits at, so
* the source's drain hardly moves when a bit switches and IOUT is not kicked.
* VDDA current: 5 (bias diode) + 0.2 + 0.2 (reference branches) + 0.79 (bits) = 6.2 uA by design,
* 6.1 uA at tt, code 64. Copies are ratioed by repeated devices or by fingers of one width: different
* widths fall into different model bins, whose currents do not scale with W.
.subckt trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 IOUT IB_DAC VDDA VSSA
* ---- reference chain ----
XP0 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=50 L=4 nf=25 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ bias diode, 5 uA: 25 fingers of the copy's 2 um width (same model bin), so the copy is 1/25
XP1 NREF IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 nA copy = 1/25 of the diode
XN0 NREF NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet diode, 200 nA: L = 8 for matching with its copies
XN1 PREF NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 nA into the bit-unit diode, 1:1
XN2A IOUT NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed sink, half: 200 nA (64 LSB in two units)
XN2B IOUT NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed sink, half: 200 nA
* bit-unit diode: 4 units of 50 nA (trimdac_unit: three W = 1, L = 20 pfets in series)
XPD1 PREF PREF VDDA VDDA trimdac_unit $ unit diode 1 of 4
XPD2 PREF PREF VDDA VDDA trimdac_unit $ unit diode 2 of 4
XPD3 PREF PREF VDDA VDDA trimdac_unit $ unit diode 3 of 4
XPD4 PREF PREF VDDA VDDA trimdac_unit $ unit diode 4 of 4
* ---- bit 6: 400 nA = 8 units in parallel ----
XB6U1 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 1 of 8
XB6U2 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 2 of 8
XB6U3 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 3 of 8
XB6U4 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 4 of 8
XB6U5 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 5 of 8
XB6U6 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 6 of 8
XB6U7 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 7 of 8
XB6U8 S6 PREF VDDA VDDA trimdac_unit $ bit 6 unit 8 of 8
* ---- bit 5: 200 nA = 4 units in parallel ----
XB5U1 S5 PREF VDDA VDDA trimdac_unit $ bit 5 unit 1 of 4
XB5U2 S5 PREF VDDA VDDA trimdac_unit $ bit 5 unit 2 of 4
XB5U3 S5 PREF VDDA VDDA trimdac_unit $ bit 5 unit 3 of 4
XB5U4 S5 PREF VDDA VDDA trimdac_unit $ bit 5 unit 4 of 4
* ---- bit 4: 100 nA = 2 units in parallel ----
XB4U1 S4 PREF VDDA VDDA trimdac_unit $ bit 4 unit 1 of 2
XB4U2 S4 PREF VDDA VDDA trimdac_unit $ bit 4 unit 2 of 2
* ---- bit 3: 50 nA = 1 unit in parallel ----
XB3U1 S3 PREF VDDA VDDA trimdac_unit $ bit 3 unit 1 of 1
* ---- bit 2: 25 nA = 2 units in series ----
XB2U1 B2N1 PREF VDDA VDDA trimdac_unit $ bit 2 stack 1 of 2
XB2U2 S2 PREF B2N1 VDDA trimdac_unit $ bit 2 stack 2 of 2
* ---- bit 1: 12.5 nA = 4 units in series ----
XB1U1 B1N1 PREF VDDA VDDA trimdac_unit $ bit 1 stack 1 of 4
XB1U2 B1N2 PREF B1N1 VDDA trimdac_unit $ bit 1 stack 2 of 4
XB1U3 B1N3 PREF B1N2 VDDA trimdac_unit $ bit 1 stack 3 of 4
XB1U4 S1 PREF B1N3 VDDA trimdac_unit $ bit 1 stack 4 of 4
* ---- bit 0: 6.25 nA = 8 units in series ----
XB0U1 B0N1 PREF VDDA VDDA trimdac_unit $ bit 0 stack 1 of 8
XB0U2 B0N2 PREF B0N1 VDDA trimdac_unit $ bit 0 stack 2 of 8
XB0U3 B0N3 PREF B0N2 VDDA trimdac_unit $ bit 0 stack 3 of 8
XB0U4 B0N4 PREF B0N3 VDDA trimdac_unit $ bit 0 stack 4 of 8
XB0U5 B0N5 PREF B0N4 VDDA trimdac_unit $ bit 0 stack 5 of 8
XB0U6 B0N6 PREF B0N5 VDDA trimdac_unit $ bit 0 stack 6 of 8
XB0U7 B0N7 PREF B0N6 VDDA trimdac_unit $ bit 0 stack 7 of 8
XB0U8 S0 PREF B0N7 VDDA trimdac_unit $ bit 0 stack 8 of 8
* ---- steering: one slice per bit (inverter for the dump gate, nfet pair) ----
XS6 S6 TRIM6 IOUT DMP VDDA VSSA trimdac_steer $ bit 6 steering
XS5 S5 TRIM5 IOUT DMP VDDA VSSA trimdac_steer $ bit 5 steering
XS4 S4 TRIM4 IOUT DMP VDDA VSSA trimdac_steer $ bit 4 steering
XS3 S3 TRIM3 IOUT DMP VDDA VSSA trimdac_steer $ bit 3 steering
XS2 S2 TRIM2 IOUT DMP VDDA VSSA trimdac_steer $ bit 2 steering
XS1 S1 TRIM1 IOUT DMP VDDA VSSA trimdac_steer $ bit 1 steering
XS0 S0 TRIM0 IOUT DMP VDDA VSSA trimdac_steer $ bit 0 steering
* dump node: the steered-away current (0 to 794 nA) into a diode-connected nfet
XND DMP DMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump diode: W/L 1/19 puts DMP at about 0.6 to 0.9 V, near IOUT's 0.8 V
CW1 PREF VSSA 20f $ estimated wire load: bit-unit gate line across the unit array
CW2 IOUT VSSA 10f $ estimated wire load: steering outputs to the pin
.ends trimdac

* trimdac_steer: nfet pass gates from the bit source S to OUT (T high) or DUMP (T low). With the gate
* at VDDA and 0.8 V on the far side the nfet runs in triode, so S sits just above IOUT and the bit
* source keeps 0.8 V of headroom at 1.62 V.
.subckt trimdac_steer S T OUT DUMP VDDA VSSA
XIN TB T VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter: complement for the dump gate, minimum (static code)
XIP TB T VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x pfet
XMO S T OUT VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to IOUT: passes up to 400 nA with tens of mV; L = 0.5 cuts off-state leakage
XMD S TB DUMP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the dump node, matched to XMO
.ends trimdac_steer

* trimdac_unit: the 50 nA bit unit, three identical pfets in series with one gate and one well (VW):
* the same current as one device of L = 60 um, which the kit's models (L up to 20 um) cannot take.
.subckt trimdac_unit D G S VW
XM1 N1 G S VW sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top third of the unit: W = 1 keeps narrow-width effects small, same width for every bit
XM2 N2 G N1 VW sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ middle third
XM3 D G N2 VW sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom third (drain side)
.ends trimdac_unit
