* bias: 5 uA sinks and the trim DAC's 200 nA sink from the 10 uA at IBIAS
.subckt bias IBIAS IB_TIA IB1 IB2 IB_DAC VDDA VSSA
* every device is the unit nfet W = 5, L = 10 (50 um2): moderate inversion at 5 uA (Vgs about 0.65 V
* at tt, Vds,sat about 0.15 V), about 2.5 % over a 0.4 to 1.5 V drain without a cascode. No
* self-biased loop: every current is a copy of IBIAS; VDDA carries no current here.
XMR1 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference diode unit 1 of 2: 10 uA in two units
XMR2 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference diode unit 2 of 2
XMT  IB_TIA IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ TIA sink 5 uA: one unit
XM1  IB1    IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ OTA1 sink 5 uA: one unit
XM2  IB2    IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ OTA2 sink 5 uA: one unit
* trim DAC sink, 200 nA: 22 units in series with one gate (1100 um2 at the diode's own Vov), one
* large, low-gm copy as the DAC's whole reference (flicker). Not 25: each unit's halo pockets make a
* stack carry about 14 % less than 1/N of a unit (25 gave 172 nA), so 22 give 200 nA within -4 %.
XMD1  IB_DAC IBIAS D1  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ DAC sink stack 1 of 22 (drain end)
XMD2  D1  IBIAS D2  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 2 of 22
XMD3  D2  IBIAS D3  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 3 of 22
XMD4  D3  IBIAS D4  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 4 of 22
XMD5  D4  IBIAS D5  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 5 of 22
XMD6  D5  IBIAS D6  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 6 of 22
XMD7  D6  IBIAS D7  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 7 of 22
XMD8  D7  IBIAS D8  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 8 of 22
XMD9  D8  IBIAS D9  VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 9 of 22
XMD10 D9  IBIAS D10 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 10 of 22
XMD11 D10 IBIAS D11 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 11 of 22
XMD12 D11 IBIAS D12 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 12 of 22
XMD13 D12 IBIAS D13 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 13 of 22
XMD14 D13 IBIAS D14 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 14 of 22
XMD15 D14 IBIAS D15 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 15 of 22
XMD16 D15 IBIAS D16 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 16 of 22
XMD17 D16 IBIAS D17 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 17 of 22
XMD18 D17 IBIAS D18 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 18 of 22
XMD19 D18 IBIAS D19 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 19 of 22
XMD20 D19 IBIAS D20 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 20 of 22
XMD21 D20 IBIAS D21 VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 21 of 22
XMD22 D21 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack 22 of 22
CW1 IBIAS VSSA 10f $ estimated wire load: gate line to the sinks, about 100 um of met1
.ends bias
