* rolux: optical-power monitor channel, top level
* Not a listed cell: decks .include it; signoff supplies the leaf cells. Conventions: the
* signal-chain page ("rolux signal chain: conventions that every block keeps").
.subckt rolux VDDA VSSA VDDD VSSD IIN IBIAS VCM VREFP VREFN CLK RST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RTRIM0 RTRIM1 RTRIM2 RTRIM3 BS CHOP

* bias: 5 uA sinks to each block from the 10 uA bench current
XBIAS IBIAS IB_TIA IB1 IB2 IB_DAC VDDA VSSA bias

* transresistance stage: string taps select the op-amp input, VTIA is the op-amp output
XTIA IIN VTIA VCM RTRIM0 RTRIM1 RTRIM2 RTRIM3 IB_TIA VDDA VSSA tia
* trim DAC: (code - 64) * 6.25 nA into IIN
XDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 IIN IB_DAC VDDA VSSA trimdac

* clock generator: non-overlapping phases, the comparator clock and the chop phases (CHOP static,
* changed only while the logic's rst_n is low)
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB CLKC CHOP CHA CHAB CHX CHXB VDDD VSSD clkgen

* first integrator: swap-sampled Cs on VTIA/VREFN, charge-swap DAC, Ci1, choppers, OTA1
XI1 VTIA VREFN VREFP VCM BS BB RST P1 P1B P1D P1DB P2 P2B P2D P2DB CHA CHAB CHX CHXB S1P S1N A1P A1N O1P O1N VDDA VSSA int1_sc
XA1 S1P S1N A1P A1N VCM P1 P1B P2 P2B IB1 VDDA VSSA ota1

* second integrator: samples int1's outputs, charge-swap DAC, Ci2, OTA2
XI2 O1P O1N VREFN VREFP VCM BS BB RST P1 P1B P1D P1DB P2 P2B P2D P2DB S2P S2N O2P O2N VDDA VSSA int2_sc
XA2 S2P S2N O2P O2N VCM P1 P1B P2 P2B IB2 VDDA VSSA ota2

* comparator: decides at the end of P2 on int2's outputs; its output B is the bitstream BS
XCMP O2P O2N CLKC RST BS BB VDDD VSSD comparator

* estimated wire loads between blocks (route lengths 100 to 300 um of met1/met2 at about 0.1 fF/um)
CW1 VTIA VSSA 30f  $ estimated wire load: TIA output to the int1 sampler
CW2 O1P VSSA 20f   $ estimated wire load: OTA1 output to int2 sampler
CW3 O1N VSSA 20f   $ estimated wire load
CW4 O2P VSSA 20f   $ estimated wire load: OTA2 output to comparator
CW5 O2N VSSA 20f   $ estimated wire load
CW6 BS VSSD 30f     $ estimated wire load: comparator to both DACs
CW7 BB VSSD 30f    $ estimated wire load
CW8 IIN VSSA 20f   $ estimated wire load: trim DAC output to IIN
.ends rolux
