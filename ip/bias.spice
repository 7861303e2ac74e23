* bias: 5 uA sinks for the TIA, OTA1, OTA2 and the trim DAC from the 10 uA bench current (hand-written).
* IBIAS takes 10 uA into a diode-connected nfet made of two unit devices; each sink is one unit device,
* so each mirror ratio is 1:2 of repeated identical units (no m=, one mismatch draw per unit).
* Unit nfet W = 5 um, L = 10 um (50 um2): long channel, so the sink current holds within about 2.5 % from
* 0.4 V to 1.5 V at the drain without a cascode and its extra bias branch; the large area keeps the
* mirror mismatch (about 0.3 % sigma) and the flicker noise that reaches the trim DAC and the TIA small
* (architecture, budgets: "trim DAC and bias", design review DR 6). At 5 uA a unit runs in moderate
* inversion (Vgs about 0.65 V at tt), so Vds,sat is about 0.15 V, well under the 0.4 V lowest drain.
* No self-biased loop: every current is a copy of IBIAS. VDDA carries no current here.
.subckt bias IBIAS IB_TIA IB1 IB2 IB_DAC VDDA VSSA
* reference diode: two units in parallel take the 10 uA bench current
XMR1 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference unit 1 of 2: 5 uA, long channel for matching and flicker
XMR2 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference unit 2 of 2
* 5 uA sinks, one unit each (ratio 1:2 to the reference)
XMT  IB_TIA IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ TIA sink 5 uA: one unit, L = 10 um for output resistance
XM1  IB1    IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ OTA1 sink 5 uA: one unit
XM2  IB2    IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ OTA2 sink 5 uA: one unit
XMD  IB_DAC IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ trim DAC sink 5 uA: one unit; its flicker reaches IIN scaled by the DAC code
CW1 IBIAS VSSA 10f $ estimated wire load: gate line to the four sinks, about 100 um of met1
.ends bias
