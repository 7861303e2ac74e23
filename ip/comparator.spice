* comparator: StrongARM latch with SR output latch, reset and a forced first bit
.subckt comparator INP INN CLKC RST B BB VDDD VSSD

* ---- clock gating: CKI = NOR(CLKCB, RST, F): no evaluation while RST or F is high ----
XG0N CLKCB CLKC VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CLKC input inverter: small load on the clock generator
XG0P CLKCB CLKC VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x pfet
XG1N CKI CLKCB VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down: precharge starts when CLKC falls
XG2N CKI RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down: RST holds the latch precharged
XG3N CKI F VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down: F skips the first decision after RST
XG1P CKIS RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pfets: CKI rises in about 0.3 ns into the tail and four precharge gates (about 15 fF)
XG3P CKIF F CKIS VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pfet (F)
XG2P CKI CLKCB CKIF VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pfet nearest the output: the clock edge switches last

* ---- first-bit flag F, static NOR latches only. RST high sets G and F. With RST low, CLKC's rise
* clears G (RG), and the next CLKC fall clears F (RF = CLKC low and G low). So F is high for the first
* clock after RST's release (released at a clock's start): its decision is skipped and FS sets B = 1.
* From x1 = x2 = 0 at 0 uA a first 1 lands on the loop's orbit at once; a first 0 takes about 17
* clocks (design failures, whole channel 1). A clocked master-slave flag was flipped at CLKC's edges.
XRGN1 RG CLKCB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RG = NOR(CLKCB, RST): CLKC high, RST low
XRGN2 RG RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RST keeps G set
XRGP1 RGS RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ RG pull-up, two-high
XRGP2 RG CLKCB RGS VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ RG pull-up
XGAN1 G RG VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ G = NOR(RG, GB)
XGAN2 G GB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ G latch feedback
XGAP1 GS GB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ G pull-up, two-high
XGAP2 G RG GS VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ G pull-up
XGBN1 GB RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ GB = NOR(RST, G)
XGBN2 GB G VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ G latch feedback
XGBP1 GBS RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ GB pull-up, two-high
XGBP2 GB G GBS VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ GB pull-up
XRFN1 RF CLKC VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RF = NOR(CLKC, G, RST): off at once on CLKC's rise, before G falls
XRFN2 RF G VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RF pull-down (G)
XRFN3 RF RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RF pull-down (RST)
XRFP1 RFS1 RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RF pull-up, three-high, L = 1: a slow rise, so F falls well after CLKCB has risen (no CKI glitch)
XRFP2 RFS2 G RFS1 VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RF pull-up
XRFP3 RF CLKC RFS2 VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ RF pull-up
XFAN1 F RF VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ F = NOR(RF, FB)
XFAN2 F FB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ F latch feedback
XFAP1 FS1 FB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ F pull-up, two-high
XFAP2 F RF FS1 VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ F pull-up
XFBN1 FB RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ FB = NOR(RST, F): not F while RST is low
XFBN2 FB F VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ F latch feedback
XFBP1 FBS RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ FB pull-up, two-high
XFBP2 FB F FBS VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ FB pull-up
* FS = NOR(RST, FB) = F and not RST: sets B = 1 through BB's NOR
XFNA FS RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ FS NOR pull-down (RST)
XFNB FS FB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ FS NOR pull-down (FB)
XFPA FSS RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.68 ps=3.68 $ FS NOR pull-up, 4x for the two-high series
XFPB FS FB FSS VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.68 ps=3.68 $ FS NOR pull-up

* ---- StrongARM latch ----
XMT  T   CKI VSSD VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail: wide so the pair's sources fall fast with 0.8 V inputs at ss 1.62 V
XM1  X   INP T VSSD sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ input pair (INP above INN: OA falls, B = 1): 6 um2 each, wide so that gm rises and the latch's share falls too: offset sigma 2.5 mV, at most 6.5 mV in 30 samples (comparator_offset); at VTIA under 4 uV
XM2  Y   INN T VSSD sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ input pair, matched to XM1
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

* ---- NOR SR latch: B = NOR(RN, BB, RST), BB = NOR(SN, B, FS); both three-input for equal drive ----
XSAN B  RN  VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B NOR pull-down, reset input from RN: 0.1 pF falls in under 1 ns
XSBN B  BB  VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B NOR pull-down, feedback input
XSCN B  RST VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ B NOR pull-down: RST high forces B = 0
XSAP SA1 RST VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B NOR three-high pull-up: 4 um each for a 0.1 pF rise in about 1.5 ns at ss
XSBP SA2 BB  SA1 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B NOR pull-up, feedback input
XSCP B   RN  SA2 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B NOR pull-up, set input nearest the output (switches first)
XRAN BB SN  VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BB NOR pull-down, set input from SN
XRBN BB B   VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BB NOR pull-down, feedback input
XRCN BB FS VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BB NOR pull-down: FS forces BB = 0, B = 1 (mirrors B's RST device, so B and BB load alike)
XRAP RA1 FS VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BB NOR three-high pull-up (FS input), matches B's
XRBP RA2 B   RA1 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BB NOR pull-up, feedback input
XRCP BB  SN  RA2 VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BB NOR pull-up, set input nearest the output

CW1 OA VSSD 2f $ estimated wire load: latch node to the SR latch
CW2 OB VSSD 2f $ estimated wire load
.ends comparator
