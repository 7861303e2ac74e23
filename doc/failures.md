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

8. Pseudo-resistor too weak (ota1 redesign). With its gates on VRC, the junctions' leakage won in
   `.op`: CMC went to 0.63 V at tt and 0.04 V at ss_hot and the tail collapsed. Fix: gates on VBP,
   devices lvt 1/2: 18 Gohm to 2 Tohm, CMC within 15 mV of VRC.
9. Loads without headroom: a pfet_01v8 cascode (Vsg about 1.2 V) left the loads 0.12 V of Vsd at
   ss_cold. Fix: lvt cascodes, VBPC from an lvt diode.
10. Slow common-mode recovery with a static tail (6 static + 2 CMFB units): `ota1_cmfb` from ground
    21.6 mV at tt, 64.5 mV at ss_cold. Fix: the whole tail on CMC.
11. Slow sink bias node after a rail start (about 50 pF of gate with 40 um legs): 11.8 mV at tt.
    Fix: 20 um legs and a two-leg replica (twice the gm, half the capacitance): 3.3 mV.
12. Static common-mode offset -14.5 mV at ss_cold: the tail replica and load diode sat at about
    0.7 V of Vsd against 0.19 V on the tail and loads. Fix: wide-swing replicas: 1.0 to 3.7 mV.
13. Gain 62.7 dB at ss_cold with L = 0.5 cascodes. Fix: nfet cascode 32/1, lvt 144/1.5: 66.05 to
    70.96 dB (schematic), 65.8 dB worst extracted.
14. The cascodes starve for about 40 ns after each P2 start (`int1_settle` on the schematic read a
    smallest cascode current near 0 at every corner, while the steady sink/tail is 1.375 to 1.394).
    Cause as read: the summing nodes' 0.4 V differential kick at P2's start, and the tail node's
    capacitance discharging into one side; a tail of 4 static and 4 CMFB units still read 0.00015 uA.
    Not fixed; settling is met on the schematic (|err| <= 0.034 %). That bench no longer prints
    device currents: the drawn ota1 is simulated extracted, whose devices are renumbered.
15. `int1_settle` on the extracted core: 0.128 % at tt against 0.1 (schematic -0.02 to 0.03 %).
    Runs with one cell extracted at a time (private configurations, tt): extracted ota1 alone
    -0.045 %, extracted int1_sc alone +0.128 %. The drawn array adds about 4.5 % in parallel to
    every unit (fringe between the plates: 177 fF on Cs, 537 fF on each Ci) and some cross-coupling
    between the halves (94 fF between the summing nodes); x1 still moves by 0.5 mV in the last
    100 ns of P2 (a component of about 140 ns). Not fixed at first: the row stood in the pending list.
    Cause, found later by writing x1 and the summing nodes through clock 3 (private probe deck, tt,
    extracted): x1 was settled at P2's end (0.02 mV in its last 10 ns), and moved by 0.56 mV in the
    following P1, when the summing nodes hold their charge. The extracted int1_sc coupled +Cs's
    bottom plate (SPB) into INN by 13 fF against 0.3 fF into INP, and P2B into INN by 3.0 fF against
    1.7 fF: in the array, the far row's risers of one gap run side by side the whole height, and
    that row put +Cs (A) between two INN units (F) with no -Cs beside an INP unit. Fix (layout
    only): an array order whose every row pairs its neighbours alike in both halves, and the
    clocks, reset and switched bottom plates on channel tracks of their own. SPB and SNB now couple
    below 1 fF into either summing node; `int1_settle` 0.029 % at tt, 0.087 % at ss_hot, 0.062 % at
    ss_cold, 0.028 % at ff_cold (extracted, `signoff sim ... int1_settle`, 2026-12-24). The new
    order puts more Ci units on the array's edge: each Ci gains about 50 fF of fringe (591 against
    537 fF between OUTN and INP), and `int1_step` reads -0.50 to -0.62 % of the DAC step (it read
    -0.13 to +0.17 % in the CI run of 268593f), inside its +-1 %.
16. `ota1_cmfb` on the extracted core: 6.2 mV at tt and 9.8 mV at ff_cold without mismatch (1.0 on
    the schematic), 13.5 mV in the worst of 10 mismatch samples. Cause: the output common mode
    was 4.5 mV higher at P2's end than at P1's, because P1B's channel track ran beside VBNC and
    VBPC (28 and 31 fF) and P1 beside the CMFB plate ANO (32 fF): every clock edge kicked the
    cascode biases. Fix (layout only): the CMFB's clocks on tracks of their own, past one empty
    track. 0.95 and 1.33 mV at tt, 3.7 mV at ff_cold; 4.0 and 4.4 mV in the worst of 10 samples
    (extracted, `signoff sim ... ota1_cmfb --samples 10`, 2026-12-24). The mismatch part (sd
    about 2.2 mV over those samples) was not analysed further.
17. `ota2_cmfb` mismatch rows: 10.6 and 11.8 mV in 1 of 10 tt samples (schematic ota2). Cause: the
    switched-capacitor CMFB sets CMC - VBN = Vocm - VCM, so every threshold error between the VBN
    diode and the sinks on CMC, and every error in the diode's current, goes 1:1 to the output
    common mode. Read from a private copy whose ideal source holds the CMFB's steady state, each
    device's threshold shifted by 1 mV in turn: the 0.86/1 diode gave 5.1 mV sd, the 4.8/1
    replica pfet 3.2 mV (1.18 mV a mV), the sinks 1.5 mV; 6.2 mV in all (6.3 over the 10 samples).
    The diode's width had been set against the width effects of mirror devices of different
    sizes, which also left -6.6 to +2.9 mV of systematic error over the corners. Attempts (runs in
    private folders, tt, 10 samples): (1) every mirror from one PMOS unit 9.6/2 and one NMOS unit
    1.44/2, the replica still a quarter of a branch: worst 7.4 and 6.6 mV, sd 2.9 mV; (2) as (1)
    with the replica at half a branch (two units each, 2 uA more): worst 4.1 and 3.9 mV, sd 2.1 mV,
    systematic -0.31 to +0.21 mV over the corners, gain 69.5 to 70.7 dB, phase margin 88.6 to 101
    degrees. (2) is built. A fixed seed does not fix which device gets which draw: ngspice draws in
    netlist order, so a re-extracted ota1 or int1_sc moves every later draw; sized for the spread,
    not for one set of 10 samples.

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

7. TIA noise over its lines (design review R1, R2). Before the redesign the wideband run read
   137 uV at VTIA (7.6 uV folded): the 8/4 nfet mirror was as loud as the input pair (gm 90 uS
   against 104 uS), the pair ran at gm/Id 12, the bias diode reached the output through M7 (26 uV)
   and M6 and Rz added about kT/C_out. Fix: the op-amp of the signal-chain page, "Blocks"; folded
   2.16 uV at tt, 2.23 at ff_cold (line 2.3), flicker 1.64 to 1.80 (line 2.0), thermal 0.40 to 0.48
   (line 1.1), schematic, `tia_noise`. Iterations at tt (private decks): pair 400/1 with a 40/8 mirror
   degenerated by 4.5 k gave -4.1 mV of systematic offset (the short pair's low output resistance);
   pair 400/1.5 and mirror 80/4 + 7 k: -1.6 mV; mirror 180/1.8: -1.0 mV; a 2.36 MHz crossover gave
   53 degrees and 2.4 uV folded (rejected); CL 31 pF: 1.97 uV folded; pair 440/1.8 for the tail margin
   (final).
8. Tail margin (R7): the first redesign left 49.8 mV at ss_cold, 1.60 V. Fix: pair 440/1.8 (lower
   Vsg): 63.3 mV (`signoff sim ... tia_dc --corner ss_cold --at vdd=1.60`).
9. `tia_settle`, first version: the comparator bit was reversed in the bench (int1 ran to the rail)
   and a `.save` without v(vdda) broke the factory-code levels. Both fixed.
10. The sampler's kick is not settled to 50 uV at the ends of the phases (row `tia_sample_settle`):
    each phase's kick of about -20 to -27 mV at 0 uA overshoots +6 to +8 mV at 140 to 160 ns, swings
    back to -500 uV near 400 ns and is still about -300 uV at the phase's end. Cause as read: the
    feedback network with the photodiode's 5 pF on INN has a zero at 1/(2 pi Rt Cf) = 290 kHz and a
    pole near 220 kHz, where the loop gain is only about 6. At 20 uA the error is 46 to 55 uV, so part
    of the 0 uA error is not linear. Attempts (err_uv at tt, `tia_settle` or its private copies):
    first circuit (crossover 3.5 MHz, Cc 3 pF) 1318 uV; degenerated mirror with Cc 24 pF and CL 20 pF
    (1.64 MHz) 431 uV; Cc 16 pF (2.27 MHz) 228 uV but 49.9 degrees, under the 55 degree row; Rz about
    1.5 kohm (66 degrees) 693 uV; final 391 uV at tt, 605 at ss_hot. Meeting 50 uV needs about ten
    times the loop gain near 250 kHz at the same crossover, against the folded-noise line and the
    current budget. In the pending list.

## Whole channel

1. Start-up at tt takes 17 clocks after RST's release from either rail (row startup_clocks, 8);
   ss_cold and ff_cold take 1 (bench startup, `signoff sim ... startup --corner C --samples 0`,
   2026-12-24). The 16 reset clocks remove the rail start completely (common modes within about
   5 mV of VCM by clock 16). Cause: reset leaves x1 = x2 = 0, but the steady loop at 0 uA keeps x1
   near -0.33 V; the first decision is taken on x2 at about 0, so it is the comparator's offset
   that picks it. At tt the first bit is 0 and then two ones follow, x2 swings to -0.745 V (steady
   range down to about -0.35 V), and the loop is back at clock 32, where dc_step's first window
   opens. Fixed by a forced first bit (clock generator, comparator and bias, 11): 1 clock at tt.
   What remains at ff_cold (12 clocks from either rail) is int2's summing-node common mode, which
   drifts from 0.791 V into a 0.749 to 0.773 V band after the release; the bits are right from the
   first clock. It stood in the pending list until the layout fixes of integrators 15 and 16
   (clocks off the bias and summing-node tracks, the balanced capacitor array): since then
   `startup` reads 1 clock from either rail at tt, ss_hot, ss_cold and ff_cold (extracted core,
   `signoff sim ... startup`, 2026-12-24). Int2's summing nodes follow OTA1's output common mode,
   which no longer steps between the phases; that this was the drift's whole cause was not checked
   by a run of its own.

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
   - OTA1, attempts 2 to 4 on the thermal line (1.0 uV; `signoff sim ... ota1_noise --corner C`):
     (2) degenerated nfet 40/10 legs and loads, 6 static + 2 CMFB tail units: thermal 2.43 to 2.87
     uV, flicker 1.15 to 1.29 (met); each leg's own 2.2 pF of gate bypasses its 34 kohm above about
     2 MHz (at the top plates: sinks 38.8 uV, cascodes 20.6, pair 22.8). (3) smaller legs 10/10 and
     loads lvt 20/4: thermal 2.36 at tt but flicker 2.11, over its row. (4) the final circuit with
     2 pF between the outputs (private copies): 1.73 uV at ss_hot, but `int1_settle` 0.36 %, over
     its 0.1 % row. The input pair alone folds to 1.08 uV; the sampled variance goes as
     kT (1 + rho) beta / C_L, so 1.0 uV needs about 2.5 times C_L / beta and as much more gm to
     keep the settling, beyond about 150 uA. Final: 2.07 to 2.41 uV on the schematic, 1.84 to 2.11
     on the extracted core; flicker 1.25 to 1.38 (met). In the pending list.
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

7. Trim DAC and bias flicker 3.5 uV at VTIA against 0.8 (design review R2): at code 64 the DAC
   sourced 400 nA and sank 400 nA, both carrying the noise of small 200 nA copies in weak inversion.
   Fix: sign and magnitude inside the cell, the reference straight from the bias cell: 0.0125 uV at
   code 64 and at most 0.78 uV at full scale (tt, a private copy of `tia_noise` at each code);
   `dacbias_flicker_uv` 0.15 to 0.18 uV at code 64 over the corners.
8. LSB 5.25 to 5.48 nA with a 25-unit series reference: the stack carries about 14 % less than 1/N
   of a unit. Fix: 22 units: 5.97 to 6.23 nA. The 14 % is read at the four corners only; a
   different stack length would need it read again.
9. DNL at the 32 carry, mean + 3 sd 0.504 LSB over 30 samples with W 1/L 60 units (every sample
   within 0.5, the 3-sigma target of DR 5 not). Fix: W 1.5/L 90 units (five L 18): worst 0.198,
   mean + 3 sd 0.25.
10. Clock generator gap 5.27 ns at ff_cold under the real phase loads (design review R6): they are
    lighter than the 0.3 pF of the first bench, so edges are faster. Fix: feedback resistors l = 48:
    5.8 to 8.5 ns.
11. Forced first bit, first try: a master-slave flag clocked on CLKC raced (whole channel at tt,
    12 and then 25 clocks): RST's 0 passed through as CLKC rose. Second try, the master clocked two
    gates late: at ff_cold from VDDA a wrong B = 1 at clock 28 (x2 = -0.104 V): the small keeper
    node was kicked past its threshold at a CLKC edge. Fix: the flag as two static cross-coupled
    NOR latches, every node driven at all times; B = 1 in the first clock only, at every release
    time swept over 0.7 to 1.2 us at ff_cold.
12. `clkgen_tran` with the real loads took 4 min 35 s: now 3 us at a 0.1 ns step (gap within
    0.02 ns of the finer run). A 0.2 ns step gave a wrong offset in `comparator_offset`
    (-1.39 mV against -0.02).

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
4. CI took 61 minutes (run of 268593f) against the 30 it aims at: dc_step 32 minutes a corner.
   Causes, read from private timings of dc_step's first 60 clocks at tt: the drawn OTA extracts as
   444 transistors (each finger an instance, 40 of them shorted dummies) against about 115 in the
   schematic, which took the run from 181 s on the schematic core to 340 s extracted; and
   ngspice's default solver. Fixes: the whole-channel benches simulate Magic's extraction with
   each device's parallel fingers merged into one instance with m and mult (tools/merge_parallel.py,
   tested; ota1 as 96 instances; 239 s, the same bits, x1 within 20 uV; ota1_ac identical to five
   digits); KLU in the transient benches (359 s against 461 s with the default solver, same bits;
   it stops clkgen_tran on a too-small step, so that bench keeps the default, and it breaks
   .noise); the CMFB benches at a 5 ns print step and comparator_offset in 9 bisection steps over
   0.7 us (figures within 0.11 and 0.06 mV of the finer runs). A coarser step for dc_step (250 ns)
   and for clkgen_tran (0.5 ns) was tried and left: dc_step took as long (its clock edges set the
   steps), and the clock gap moved by 0.25 ns. CI then took 25.8 minutes (run of bf83cfe).

## Model and calibration logic

1. The OTA swing read as 0.2 V. The first swing deck pushed a current into one summing node only;
   through the 1 Gohm feedback both summing nodes followed the outputs up, their common mode rose to
   1.05 V and the input pair left its range, so the incremental gain fell at the first step. Fix: the
   current goes into one summing node and out of the other, which keeps their common mode at VCM;
   the swing then read 0.90 V at tt (schematic, `model/decks/ota_swing.sp` run by hand).
2. The model's own offset `ios_a` held the trim DAC's code-64 current, while the interface the
   logic bench was written to says a code c leaves ios_a + iin + trim_a[c]: a bench planting a
   code-64 current would have counted it twice. Fix: ios_a is the offset with the DAC apart, as the
   interface says (found while the calibration bench was written against the interface).
3. Finite OTA gain moves the zero-current reading: with both OTAs at 66 dB instead of ideal, an
   offset of 160 nA read 165 nA on the model and the search chose the next code (model run by hand
   with `model/rolux_cal_model_tb.sv`). Kept: `model_cal` takes both OTAs' gains from its DC deck at
   every sample; the gains come from a 100 pA differential injection in that deck rather than the
   AC benches, which saves 16 s of each of the 40 runs.
4. The calibration bench's noise cases: with measurement noise of 1 LSB rms at the sampler (1.9 mV,
   about 4 codes rms in a window), one of 200 random offsets ended 16.05 nA from the null, over the
   15 nA row, from the single 256-clock window that each trial takes (explored on copies, not in CI;
   the bench's four fixed noise cases pass). The channel's own noise is far below that: the model's
   sampled white noise (64 uV rms a clock at tt) gives about 5 uV, 0.03 LSB, in a window. Left as the
   plan has it; a longer last window or a k - 1 trial would widen the margin.
5. CI time with the model, the logic and their faults: the clean-clone `.ci/run` of 135296c took
   2453 s (40.9 minutes) on 8 cores, against the 30 it aims at; the rows' benches sum to 258
   core-minutes, packed within 2 % of the ideal, and the fault stage took 423 s because the circuit
   fault on the model reran the locked `cal_offset_after_trim` in all 40 corner-samples on the 2
   workers it got. Attempts: (a) the fault is aimed at a nominal row of the same figure,
   `cal_offset_after_trim_nominal` (one run); (b) `int1_refload` lost its middle level (0.55 V), a
   third of its run, five times a CI run; (c) `comparator_offset` with a 0.25 ns step bound instead
   of 0.1 ns took half the time but moved 28 of 30 samples' offsets by up to 4.2 mV (a regenerative
   latch needs the fine step; `signoff sim` with a private copy, 30 samples at tt), so it was left
   at 0.1 ns. The time left over is the whole-channel benches (dc_step 60, full_scale 30, startup
   27 core-minutes) and the model's block benches. The clean-clone `.ci/run` of 39261b2, with (a)
   and (b), took 2168 s (36.1 minutes; fault stage 228 s): still over the 30-minute aim, and
   listed as unmet in the README.

## sinc3 decimator and the logic top (rolux_sinc3, rolux_logic)

1. logic_reset read the decimator's word as unknown at every check after the release. Cause: the
   reset test's bs stayed x until 1 ns after the first edge after rst_n rose (its bit source starts
   then), so the first integrator took an x and kept it for ever; the calibration logic had hidden
   this because its window clears every 256 clocks. In silicon BS is 0 or 1 from power-up (the
   comparator holds it at 0 in RST) and a wrong first bit leaves the words after three of them, as
   the differentiators cancel any constant, ramp or parabola in the integrators. Fix: the test
   drives bs known at the release, as its own premise says (unknown_outputs 0; run of
   benches/logic_reset.py on the working tree of 2026-12-25).
2. sinc3_dc is missed: 196.5 ppm at tt against 10 ppm (`signoff sim signoff/rolux.toml
   model_spectrum --corner tt`, 2026-12-25, the model with tt's block figures and the RTL
   decimator). Analysis: the row compares the mean of 16 words with the plain ones count of the
   4000 clocks under them (the flat span of the 16 summed kernels, which ramp over 249 clocks at
   each end). A plain count of N bits of a second-order loop differs from the loop's input by the
   change of its stored charge across the span, up to about 2 bits: 500 ppm at N = 4000. The
   words' kernels shape that error away, so the reference, not the decimator, sets the figure.
   Attempts, each with the model of that run's model.params, 140 000 clocks at each of 0, 10 and
   20 uA, read with `model/words.py`:
   (a) as the row asks, 16 words from clock 2000: -93.8, -196.5 and -77.3 ppm; over every
       16-word group of the records, 106 to 119 ppm rms and 198 ppm at worst;
   (b) 64 and 256 words against the count of their span: 56 and 7.6 ppm at worst, falling as 1/N,
       which is the count's resolution and not a gain error of the words;
   (c) the same 16 words against the bits' density over the whole record after start-up (139 000
       clocks): 3.5, -4.4 and 2.7 ppm at tt, within the row's 10 ppm; but 91.5 ppm at ss_hot at
       0 uA, where the loop sits near 10 % and a slow idle pattern makes 4 ms of words differ from
       the long count. This is printed as `sinc3_dc_long_err_ppm` beside the row; the row keeps its
       reference and stays in `signoff/pending` with its figure. The CI runs of b8ded2b and 3161322
       read the row at 157.8 to 232.8 ppm over the corners.
3. CI's benches summed to 246.8 core-minutes in the clean-clone run of b8ded2b (2057 s, exit 0)
   against the 240 aimed at, and to 228.3 in the run of 3161322 (1938 s), which changed only how
   make sets up the virtual environment: the same decks moved by up to 3.4 core-minutes each
   (`full_scale` 31.1 and 27.7, `startup` 30.1 and 24.9). The landed tree before the decimator read
   233.2 in a run on the same machine the same day, so the decimator's share is about 5 (its words
   on the model 2, the flow of the larger logic top 3). A 20-clock `dc_step` at tt, run alone with
   `rusage`, spent 23 of its 30 s of transient in loading the transistors' models (3499 time
   points, 740 rejected) and took 1.3 times as long with eight copies running at once; neither
   `itl4` nor `itl3` changed its time points. The budget is met in the last run with about 5 %
   to spare; what would widen it is the whole-channel benches' circuit and time steps.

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

## Comparator

1. comparator_offset missed: 13.20 mV at tt, mismatch sample 23, against 10 mV (30 samples from
   -6.02 to 13.20 mV, sigma 4.61 mV; `signoff sim signoff/rolux.toml comparator_offset --corner tt`,
   2026-12-25, schematic). Cause: the input pair at W 4 / L 0.5 (2 um2 each) left its own threshold
   mismatch and the latch's, referred to the input through the pair's gm, at 4.6 mV sigma, and
   sample 23 drew 2.9 sigma. Fix, first attempt: the pair at W 12 / L 0.5 (6 um2 each; W, not L,
   so gm rises and the latch's share falls too): 6.48 mV at sample 23, sigma 2.51 mV; the eight
   offsets above 4 mV fell to 0.48 to 0.59 times their old values on the same seeds (`signoff sim
   signoff/rolux.toml comparator_offset --corner tt -j 2`). `comparator_tran` (`--corner C
   --samples 0`) at tt, ss_cold, ff_cold and ss_hot: every bit, the reset and the first bit as
   before; decision time
   1.40 to 2.69 ns (2.09 at tt before). The bigger pair kicks harder: the int2 output nodes (2 kohm
   and 0.5 pF in the bench) step by 4.9 mV differential and 18.1 mV common mode at tt in the
   decision (2.1 and 6.1 mV before; 3.4 to 5.0 and 15.2 to 19.2 mV over the corners, printed as
   kick_diff_mv and kick_cm_mv). OTA2's phase margin with the comparator on int2's outputs:
   88.63 to 100.86 deg over the corners (`signoff sim signoff/rolux.toml ota2_ac --corner
   tt,ss_hot,ss_cold,ff_cold --samples 0`), 88.63 to 101.0 in the CI run of 3161322.

## Chop mode (clkgen's chop phases, int1_sc's choppers)

1. The break between the straight and the crossed chopper pairs was 0.126 ns at tt with
   minimum-length inverters in the non-overlap feedback (a half counts as conducting with its gate
   0.3 V past its source rail; `signoff sim signoff/rolux.toml clkgen_tran --corner tt --samples 0
   --schematic`). Zero overlap holds by construction (each NOR waits for the other pair's last
   phase), but a tenth of a nanosecond leaves no room for wire skew. Fix: the first feedback
   inverter of each pair at L = 1 um: a break of 0.418 ns at tt, 0.285 at ff_cold, 0.656 at
   ss_cold; the new pair makes 0.9 ns (tt) to 1.5 ns (ss_cold) after P1's fall and 5.0 ns (ff_cold)
   or more before P2's rise (the same command at each corner).
2. `int1_settle` read 0.132 % at tt with the choppers drawn (0.029 % before them; 0.18 % for the
   second clock in the chop mode), against 0.1 %. Cause, read from x1 and P2 written every step
   (private probe deck, tt, extracted): x1 was settled to 0.02 % 1 ns before P2's fall, as before;
   the bench read x1 at P2's 50 % point, inside the 0.3 ns edge, whose feedthrough moves x1 by up
   to 0.5 mV now that the output chopper parts the integrator's outputs from OTA1's output
   capacitance (before, the same kick showed 0.03 mV at that instant). A read at 90 % of the fall
   was still inside the edge (0.069 %). Fix (bench): x1 read 1 ns before P2's 50 % fall point,
   where the top-plate switches still conduct and the settling tail (about 60 ns) moves x1 by a
   sixtieth of the error: 0.024 % plain and 0.064 % in the chop mode at tt.
3. `chop_offset` (OTA1's share with CHOP high, nominal sample, tt, extracted) read 4.86 nA against
   2 nA with the switches placed in the netlist's order. Cause: a chop gate that couples more into
   one OTA input than the other leaves a charge on that input at every swap, which the next swap
   hands to the other summing node, so it adds up instead of cancelling; extracted, CHA coupled
   1.15 fF into INP and 0.80 fF into INN, CHX 0.36 and 0.69 fF. Attempts (layout script only,
   `signoff sim signoff/rolux.toml chop_offset --corner tt --samples 0`): (a) INP's four switches
   then INN's, each in the order CHA, CHX, CHAB, CHXB: 2.26 nA, the integrator's own offset 12.0 nA;
   (b) both choppers placed first, so INP and INN take the channel's first tracks, far from the
   chop gates' tracks: 1.33 nA, but the other nets' new tracks raised the integrator's own offset
   to 49.3 nA; (c) the input chopper first, the output chopper last: couplings 0.256 / 0.244 fF
   (CHA into INP / INN), 0.309 / 0.311 (CHX); 0.034 nA, own offset -17.9 nA. Over 10 mismatch
   samples (c) read 0.21 to 2.28 nA (sample 7 over), uncorrelated with OTA1's plain share (-55.9 to
   +21.7 nA): the switches' own charge mismatch. Fix: the input chopper's switches at half the
   size (nfet 4/0.15, lvt pfet 8/0.35): 0.088 to 1.358 nA over the same 10 samples (sample 5;
   `signoff sim signoff/rolux.toml chop_offset --corner tt -j 2`, extracted).
4. The first `chop_offset` deck stopped at the first clock edge in its CHOP-low run with KLU
   (timestep too small; the default solver ran the same deck). The deck uses the default solver.
5. The first `chop_offset` deck held VTIA, VREFN and VREFP at 0.55 V. Its CHOP-low run, the
   integrator's own offset, read 12, 49, -18 and -74 nA as the layout's tracks moved (entry 3,
   and the smaller input chopper), against 0.13 nA on the schematic. Cause, read from the plates
   written every step (private probe deck, tt, extracted): the pfet pairs that take the Cr bottom
   plates to VREFP barely conduct from 0.55 V, so the plates never settled (RPB - RNB -6.1 mV at
   P2's end) and each layout's leakage and coupling set a different charge. Fix (bench): all three
   at VCM, 0.8 V, where both halves of every switch conduct: own offset -4.6 nA, OTA1's chopped
   share -0.36 nA (nominal, tt, extracted). The chopped share is the difference of two runs on the
   same plates, so entry 3's figures kept their meaning; they were read with the starved plates.
   With the plates at VCM, 10 mismatch samples: 0.094 to 0.723 nA (sample 5), against OTA1's plain
   share of -55.9 to +21.7 nA on the same samples (`signoff sim signoff/rolux.toml chop_offset
   --corner tt -j 2`, extracted).
6. `int1_settle_chop` missed at ss_hot: 0.164 % against 0.1 % (clock 3, whose P2 follows a swap
   of OTA1's outputs by 2 x 0.387 V; plain 0.086 %; tt 0.064, ss_cold 0.011, ff_cold 0.008 %;
   `signoff sim signoff/rolux.toml int1_settle --corner C --samples 0`, extracted). Cause, read
   from x1, OTA1's outputs and the summing nodes written every step (private probe deck, ss_hot):
   in the gap both ends of Ci1 float, so when the crossed pair makes, OTA1's output capacitance
   (its CMFB capacitors and drains) pulls x1 by about 0.3 V and the summing nodes by 0.28 V
   toward the swapped values; P2 then settles from that kick as well as from its step, and at
   ss_hot, where OTA1's gain at 0.77 V of swing leaves 2.3 mV on the summing nodes, the slow tail
   leaves 0.3 mV more than in the plain mode. Attempts: (a) as drawn: 0.164 %; (b) the swap moved
   to the gap before P1 (the flip-flop on P2's fall; P2 then holds no swap): -0.304 %, worse,
   because after the swap the held summing nodes must change sign in the OTA's frame with no
   sampling capacitor to take the charge (private copy of clkgen, same command); (c) the output
   chopper at twice the width: 0.184 % (plain 0.099 %; private copy, same command). Left as drawn;
   the row stands in the pending list. What would meet it: an OTA1 whose output capacitance is
   small against its load, or its output chopper inside the OTA at the cascodes' low-impedance
   nodes (a new ota1, outside this mode's scope).
7. The chopped DC step's start-up read 102 clocks (plain 41) with `startup`'s criterion over
   clocks 16-159, band 128-159 (`signoff sim signoff/rolux.toml dc_step --corner tt --samples 0`):
   over that span the steady loop's own wander at 0 uA leaves a 32-clock band (x1 outside by less
   than its 0.1 V margin at clocks 37 and 38 of the plain run). Fix: the criterion's own span,
   clocks 16-79 with the band over 48-79, as `startup` reads it: 1 clock chopped, 24 plain on the
   same records (the plain figure is printed only; `startup` from both rails holds the row).
8. The chopped DC step's start-up read 23 clocks at tt in the trial `.ci/run` of cffcf46 on a clean
   clone (the redrawn core; entry 7's 1 clock was read on the first drawing), with the plain record
   of the same run at 1. Cause, read from x1 once a clock on that run's record: from the release x1
   follows the steady loop's pattern, a ramp of 42 mV a clock and a step of -0.373 V at each 1; now
   and then the loop puts two 1s in a row, which takes x1 to -0.771 V (clock 36) against -0.626 V,
   the lowest in the band window of clocks 48-79, which held no such pair. The band was shorter
   than the pattern. Fix (measurement): the band over every steady clock at 0 uA, 48-159, with the
   span 16-159: 1 clock chopped and 1 plain on the same records, and 1 at ss_hot, ss_cold and ff_cold
   (plain records of the same run). With a band of 32 clocks at the end of that span, 159, it read
   100. The startup bench's own band (clocks 48-79 of an 80-clock record) is unchanged; its row
   reads 1 clock from both rails at every corner in the same run.
9. `model_agreement` read 0.214 %FS at tt against 0.2 in the trial `.ci/run` of cffcf46 (model
   1634 codes of 1/4096, the transistors 1627; met at 0.092 in the runs before the choppers).
   Cause: the transistor step, not the model. Runs of the dc_step deck at tt that differed only by
   a 1 fF wire load, a 1 ns input delay or reltol 0.9e-3 read 1627 to 1634 (five runs, mean 1629.8),
   and two with reltol 1e-4 read 1636 in both; the model reads 1634.6 over 20 noise seeds and
   1635.6 over 21 offsets 40 uV apart (standard deviation about 1 code). A per-clock check found no
   missing term: the drawn integrator's input and reference charges (`int_sign`'s deck at VTIA 0.45,
   0.55 and 0.8 V, reltol 1e-4, corrected for OTA1's finite gain) match within 0.08 %, its step after
   a 1 -> 0 bit differs by 0.03 %, OTA1's gain falling with swing (from the `ota_swing` deck, in a
   private copy of the model) moved the model's figure by 0.3 codes, and the TIA's clocked residual
   at 10 uA with alternate bits (-136 uV against -246 uV interpolated) by 0.7. So the deck's 50 ns
   largest step, not the circuit, set the difference. Attempts on the deck
   (`ngspice -b` on copies of that run's deck, tt): reltol 1e-4 with trtol 70 (fewer time points):
   1628 and 1631, no better; trtol 2: 1635 and 1635 in 2.4 times the time; a 20 ns largest step:
   1633, 1634, 1631 and 1635 (runs side by side with other work on the machine). First fix: the
   20 ns step in `dc_step` itself, with `comparator_offset` in 8 bisection steps of 0.66 us trials
   to pay for it. Its `.ci/run` on a clean clone of 2ecc08b (stopped early, once these figures
   were in) read dc_step 1072, 1006 and 957 s at tt, ss_hot and ss_cold against 588, 575 and 561 s
   in the trial run, which was taken for the step's cost and the 20 ns step moved to `model_dc`
   alone; its model_dc read 0.031 %FS (model 1634, transistors 1633). The next run, of ef26555,
   with dc_step back at 50 ns, read 1022 s at tt: the machine had slowed (the `int_sign` deck
   alone took 24.5 s at about 08:05 UTC and 36.8 s at 10:30 UTC), so the 20 ns step costs about
   5 % in that run's terms, not 80 %, and about 1.2 times in the side-by-side runs above. As it
   stands: `model_dc` runs the dc_step deck with the 20 ns step (0.031 %FS in the run of ef26555);
   `dc_step`, `full_scale` and `startup` keep the 50 ns step, whose bias of about 0.15 %FS their
   rows (0.5 and 1 %FS, whole clocks) carry; the 8-step bisection stays. The 20 ns step for
   `dc_step` too is left for a run on a machine at its earlier speed, where its cost can be read.
