* comparator: StrongARM latch, inverter buffers and a NOR SR latch (hand-written).
* CKI = CLKC and not RST. CKI low: the latch is precharged (OA, OB, X, Y at VDDD) and the SR latch
* holds B/BB. CKI rising: the tail turns on and the pair decides; OA falls when INP > INN, which sets
* B = 1 (the signal-chain page: B = 1 when INP is above INN). RST high keeps CKI low (no evaluation,
* SN = RN = 0) and forces B = 0 through the third input of B's NOR, so BB = NOR(0, 0) = 1.
* Inputs near 0.8 V common mode (int2's outputs). B and BB each drive about 0.1 pF of DAC switch logic.
.subckt comparator INP INN CLKC RST B BB VDDD VSSD

* ---- clock gating: CKI = NOR(CLKCB, RST) ----
XG0N CLKCB CLKC VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CLKC input inverter: small load on the clock generator
XG0P CLKCB CLKC VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XG1N CKI CLKCB VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down: precharge starts when CLKC falls
XG2N CKI RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down: RST holds the latch precharged
XG1P CKIS RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pfets: CKI rises in about 0.3 ns into the tail and four precharge gates (about 15 fF)
XG2P CKI CLKCB CKIS VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pfet

* ---- StrongARM latch ----
XMT  T   CKI VSSD VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail: wide so the pair's sources fall fast with 0.8 V inputs at ss 1.62 V
XM1  X   INP T VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair: 2 um2 each, about 3 mV offset sigma; L = 0.5 um against short-channel mismatch
XM2  Y   INN T VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, matched to XM1
XM3  OA  OB  X VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled nfet: regeneration gm
XM4  OB  OA  Y VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled nfet
XM5  OA  OB  VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet: restores the high side to VDDD
XM6  OB  OA  VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet
XM7  OA  CKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge OA: 500 ns available, minimum useful size
XM8  OB  CKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge OB
XM9  X   CKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge X: clears the last decision's memory
XM10 Y   CKI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge Y

* ---- buffers: SN = not OA, RN = not OB. Both inverters sit in the same state (low) when the latch
* starts to decide, so the SR latch's state cannot load OA and OB unequally (no memory of the last bit).
XIAN SN OA VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OA buffer: equal small load on both latch nodes
XIAP SN OA VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x pfet: SN rises as soon as OA falls through mid-rail
XIBN RN OB VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OB buffer, matched to XIAN
XIBP RN OB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x pfet

* ---- NOR SR latch: B = NOR(RN, BB, RST), BB = NOR(SN, B, VSSD-tied); both three-input for equal drive ----
XSAN B  RN  VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B NOR pull-down, reset input from RN: 0.1 pF falls in under 1 ns
XSBN B  BB  VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B NOR pull-down, feedback input
XSCN B  RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B NOR pull-down: RST high forces B = 0
XSAP SA1 RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B NOR three-high pull-up: 4 um each for a 0.1 pF rise in about 1.5 ns at ss
XSBP SA2 BB  SA1 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B NOR pull-up, feedback input
XSCP B   RN  SA2 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B NOR pull-up, set input nearest the output (switches first)
XRAN BB SN  VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BB NOR pull-down, set input from SN
XRBN BB B   VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BB NOR pull-down, feedback input
XRCN BB VSSD VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always off: matches B's RST device so B and BB load alike
XRAP RA1 VSSD VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on: matches B's three-high pull-up
XRBP RA2 B   RA1 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BB NOR pull-up, feedback input
XRCP BB  SN  RA2 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BB NOR pull-up, set input nearest the output

CW1 OA VSSD 2f $ estimated wire load: latch node to the SR latch
CW2 OB VSSD 2f $ estimated wire load
.ends comparator
