# rolux design failures

Each failure met while designing, with its cause and its fix. Figures name their run; all are from
schematic simulations (`signoff sim signoff/rolux.toml BENCH --corner C --samples 0`) unless marked.

## Integrators and their OTAs (ota1, int1_sc, ota2, int2_sc)

1. Mid-rail switches barely conducted. At ss_cold, 1.62 V, an nfet passing 0.8 V measured 17.6 kohm
   (W = 4 um) and a pfet_01v8 318 kohm (W = 8 um). Cause: both thresholds are near half the supply
   at the slow, cold corner. Fix: every switch at VCM or on the VTIA top plates pairs an nfet with a
   pfet_01v8_lvt half.
2. The output common mode had no DC point with the clocks held (AC benches). Cause: with CMC held at
   VBN by the pseudo-resistor, the common mode is set only by the microamp mismatch of sinks and
   loads. Fix: the AC benches hold the output common mode with a bench-side current acting on the
   common mode only, and print that current (`icm_na`, up to 7 uA at ss_hot) and CMC - VBN.
3. In `.op`, the junction gmin (1e-12 S each) outweighed the >= 10 Gohm pseudo-resistor. Fix:
   `gmin=1e-15` in the AC decks.
4. Static common-mode error of 13-19 mV. Cause: sink-to-load ratio errors (VBN diode W = 2 um against
   W = 8 um sinks, narrow-width threshold shift). Fix: a cascoded replica branch for VBN and sinks
   built from the VBN diode's own geometry; the diode then widened by 5 % (ota1) and about 15 %
   (ota2) to take out the loads' shortfall.
5. A bias loop could rest at zero current: VBPC came from VBN, whose branch runs through the VBPC
   cascode; seen as VBN near 0 V after a start from VDD. Fix: VBPC mirrored from VBNC.
6. The CMFB settled 114 mV short when starting from ground at ss_cold. Cause: the nfet switches on
   CMC/VBN (about 0.76 V) were nearly off. Fix: transmission gates with lvt halves.
7. The CMFB needed one or two phases to slew from a rail before it refreshed normally. Fix: refresh
   ratio raised from 1.0 to 1.5 (refresh in both phases).

## Transresistance stage and trim DAC (rfstring, tia, trimdac)

1. Trim-DAC LSB 10.7 nA instead of 6.25 nA. Cause: pfet copies of different widths fall into
   different model bins, whose currents do not scale with W. Fix: ratios by fingers of one width or
   by repeated devices (W 50 um in 25 fingers against W 2 um).
2. A bit unit of L = 80 um would not simulate ("could not find a valid modelname"): the kit's
   longest bin is L = 20.2 um. Fix: three L = 20 um devices in series with one gate as one unit.
3. TIA bandwidth only 211 kHz at ss_cold. Cause: the tap's transmission gate was 18.7 kohm at
   0.8 V with 1.62 V of gate drive, and its resistance adds to Rt in the Cf pole. Fix: the tap
   switch is a W = 80 um nfet alone (530 ohm at ss_cold); the pfet half was nearly off and is gone.
   Bandwidth 322 kHz at ss_cold (tia_ac).
4. Op-amp GBW 2.4 MHz against the 3 MHz wanted. Cause: Cc = 5 pF. Fix: Cc = 3 pF and tail 16 ->
   17.5 uA; phase margin stays at 62 degrees or more (tia_ac, every corner).
5. tia_ac voided: the deck named its AC plots `ac1.*`, but the first AC plot was `ac2`, and
   measures were lost at the next run. Fix: the deck keeps `$curplot` and carries readings across
   runs in variables.

6. The trim DAC lost up to 300 nA at full scale at the slow corners: the TIA's DC transresistance
   read 1.72 % low at ss_cold and 1.17 % low at ss_hot against the string copy (tia_dc), full_scale
   missed by -1.53 and -1.11 %FS, and dc_step_corners read -0.955 %FS at ss_cold (`signoff run`,
   2026-12-23). Cause: with the taps on the op-amp input, IIN sits at VCM + I * R(A -> Tk), up to
   0.89 V at full scale with a slow corner's tap; the DAC's nfet steering switches, gate at VDDA
   (1.62 V), ran out of drive, bit 6's source node rose to 1.59 V and its pfet unit left saturation.
   trimdac_dc held IOUT at 0.8 V and could not see it. Fix: pfet_01v8_lvt steering switches with
   their gate at 0 V; tia_dc within -0.07 % at every corner; trimdac_dc now also prints the
   code-127 current's change from 0.8 to 0.9 V (row trimdac_compliance, half an LSB).

## Whole channel

1. Start-up at tt takes 17 clocks after RST's release from either rail (row startup_clocks, 8);
   ss_cold and ff_cold take 1 (bench startup, `signoff sim ... startup --corner C --samples 0`,
   2026-12-24). The 16 reset clocks remove the rail start completely (common modes within about
   5 mV of VCM by clock 16). Cause: reset leaves x1 = x2 = 0, but the steady loop at 0 uA keeps x1
   near -0.33 V; the first decision is taken on x2 at about 0, so it is the comparator's offset
   that picks it. At tt the first bit is 0 and then two ones follow, x2 swings to -0.745 V (steady
   range down to about -0.35 V), and the loop is back at clock 32, where dc_step's first window
   opens. Not fixed yet; a reset that leaves the integrators at the 0 uA state, or a first forced
   bit, are the candidates.

## Noise (estimates from .noise; benches tia_noise and ota1_noise)

1. Flicker noise far over its budget lines (uV rms at VTIA, 1 Hz to 2 kHz, tt / ss_hot / ss_cold /
   ff_cold, schematic, `signoff sim ... --samples 0`, 2026-12-24): TIA 14.9 / 14.6 / 14.2 / 15.2
   against 2.0; trim DAC and bias 3.5 / 3.2 / 3.5 / 3.1 against 0.8; OTA1 26.5 / 23.7 / 26.2 / 27.7
   against 1.8. Cause: the design review sized only the input pairs for flicker (DR 6); the current
   sources dominate: in the TIA the op-amp's nfet mirror load (8/4, 32 um2, 10.5 uV each), in the
   trim DAC its 200 nA nfet copy (2/8, 3.3 uV) and sinks, in OTA1 the 16 folded-cascode sink units
   (1.8/1, 14.4 um2 a side, 35 uV input-referred together). At a fixed current and Vov a source's
   input-referred flicker goes about as 1/L. Not fixed yet: rows tia_flicker_noise,
   dacbias_flicker_noise and ota1_flicker_noise stand in the pending list.
   - OTA1, attempt 1 (2026-12-24, not kept): common mode steered from the tail by CMC, so the input
     devices' noise is common mode; long static sinks (240/(20+20) a side at 30 uA) on a cascoded
     replica bias, loads 192/8, every mirrored device at L = 8, input pair 5 x 100/1 lvt a side.
     Flicker 1.59 / 1.53 / 1.57 / 1.65 uV (met), gain 77 dB, phase margin 78 to 92 deg, but the
     CMFB settled 12 to 36 mV off VCM 5 us after a rail start (row 10 mV) and VDDA rose to 112 uA.
     Cause as read: half the common-mode transconductance of the old sinks and slow, large bias
     nodes (about 70 pF of sink gate). Next: more steering current and a stiffer, decoupled bias.
2. Thermal noise over its lines: TIA op-amp 1.21 to 1.46 uV against 1.1; OTA1 sampled (folded)
   2.4 to 3.1 uV against 1.0. Cause: OTA1's sinks and loads dominate at high frequency; with only
   the input pair at the present 5.4 MHz loop bandwidth the figure would be about 1.14 uV, so the
   line needs more load capacitance with more current or another sampling scheme. Not fixed yet.

## Clock generator, comparator and bias (clkgen, comparator, bias)

1. clkgen, first version: the delays were res_high_po resistors into MIM capacitors. Both move with
   the corners (about +-14 % and +-11.5 %) in the same direction, so the non-overlap gap spread from
   4.83 ns (ff_cold) to 9.36 ns (ss_cold) and missed the 5 ns minimum. Fix: the delay capacitor is
   an inverter's gate, whose oxide moves about +-4 % and against the resistor. Gap now 5.57 to
   8.18 ns over the corners (clkgen_tran).
2. clkgen, delayed phases: with L = 3 um delay inverters the rise and fall delays of P1D/P2D
   differed by up to 1.8 ns. Cause: switching point below mid-supply and weak drive, worst at
   ss_cold. Fix: L = 1 um with a pfet seven times the nfet's width; the delays now differ by 0.6 ns
   or less.
3. comparator: at -1 mV B stayed at 1. Cause: the SR latch loaded the StrongARM's output nodes
   directly, and the latch's own state made those loads unequal, so the comparator kept its last
   bit. Fix: a matched inverter on each output node, feeding a NOR SR latch.
4. comparator bench: the output-flip measure found nothing when the bit did not change, which voided
   the run. Fix: t_decide is taken on the buffered latch nodes, which switch at every decision;
   t_flip is measured only when both flips happened.

## Benches

1. tia_ac voided under the planted Miller-capacitor fault: the op-amp's open-loop unity-gain
   measure (an information figure) found no crossing inside the sweep, and signoff voids a run
   whose measure fails. Fix: the figure is gone from the bench; the phase margin and bandwidth
   rows do not rest on it.
2. startup, first version: 40 clocks a run (RST 0-15, then 24) with the steady band taken over the
   last 16 clocks could not show a steady state. Cause: at tt the loop's start transient lasted
   until clock 35 (x2 down to -0.745 V), so it filled the band window, and the steady loop at 0 uA
   puts a one about every 10 clocks with its states wandering by up to 0.13 V from one cycle to the
   next, so 16 clocks do not span its orbit (a 100-clock run at tt, 2026-12-24). Fix: 80 clocks a
   run (64 after the release), the band over the last 32 clocks, and the post script fails when
   the settling clock falls inside the band window.
3. startup, x margin of 50 mV: ff_cold read 12 clocks from either rail although its bits from the
   release on repeat the steady pattern that ss_cold reads as 1 clock. Cause: the steady orbit's
   cycle-to-cycle wander; x2 reached -0.414 V in the cycle of clocks 21-33 and -0.394 V in that of
   clocks 41-53, against -0.354 V over the band window (clocks 48-79). Fix: 100 mV margin on x1 and
   x2, a quarter of the start excursion seen at tt (x2 down to -0.745 V against a steady range
   down to -0.349 V).

## Simulator tolerance (design review R9)

`dc_step` at tt run twice outside CI on the same circuit (the first cut, commit 543414b), schematic,
`signoff sim` with a configuration that includes the sign-off one, 2026-12-24:

| run | reltol | code_low | code_high | err_nominal_pct | err_corner_pct | offset_low_na | run time |
|---|---|---|---|---|---|---|---|
| default | 1e-3 (ngspice's) | 0.10059 | 0.49976 | -0.104 | -0.093 | 14.652 | 511 s |
| tight | 1e-4 (`[spice] options`) | 0.10059 | 0.49951 | -0.134 | -0.124 | 14.652 | 1724 s |

The code difference moved by 0.030 %FS (one sinc2 step in the high window) and the offset not at
all, both inside the thresholds of 0.05 %FS and 5 nA, so CI's benches keep the default tolerance;
benches that judge microvolts (the TIA's settling with the sampler's kick, the first integrator's
settling) set reltol = 1e-4 themselves. The first tight attempt was stopped by the bench's
25-minute limit (`signoff sim` wrote no figure); the repeat ran with patience = 3 in that private
configuration. The default run's figures equal those of the clean-clone CI run of the first cut.
