# rolux signal chain: conventions that every block keeps

This page fixes the numbers, signs, levels and timing that the blocks in `ip/` share. The plan of
blocks, ports and budgets is the architecture document (sections "Signal chain and transfer" and
"Blocks and ports"); this page adds what a block designer needs to make the pieces fit, and the two
changes made to the plan after its second review (section "Changes to the plan").

## References and levels (bench values, driven through 10 ohm)

| net | value | why |
|---|---|---|
| VCM | 0.800 V | moved down from 0.9 V for the pfet_01v8_lvt input pairs' headroom at ss_cold, 1.62 V |
| VREFN | 0.550 V | VCM - 0.250 V |
| VREFP | 1.175 V | VREFN + 0.3125 V * Cs/Cr = VREFN + 0.625 V with Cr = Cs/2 |
| VDDA, VDDD | {vdd}, {vddd} | equal; 1.62 to 1.98 V |
| IBIAS | 10 uA into the pin, from a source with 10 Mohm | bench |

Digital signals (CLK, phases, B/BB, RST, TRIM, RTRIM, CLKC) swing VSSD to VDDD; the analog blocks take
them directly (VDDA and VDDD are equal).

## Transimpedance stage (changed, see below)

The string runs from IIN (end A) to the op-amp output VTIA (end B): A -[1 step]- T0 -[step]- T1 ...
T15 -[rest]- B. One step is 1.07 % of 25.0 kohm (267.5 ohm). R(T0 -> B) = 25.0 kohm at tt.
RTRIM[3:0] = k closes one switch from tap Tk to the op-amp's inverting input; Cf is returned to that
input as well. All of the input current flows through the whole string, the op-amp input draws none,
so VTIA = VCM - (I_IIN + I_trim) * Rt with Rt = R(Tk -> B). No switch carries signal current, no
switch touches IIN, and the sampler is on the op-amp's output. The string is its own cell `rfstring`
(ports A T0 .. T15 B), so that a bench can force a known current through a copy of it, without the
op-amp or the sampler, and read Rt for every code.

### Factory code range at the resistor extremes

The string's 16 taps span 0 to -16 % of R(T0 -> B) in 1.07 % steps, so the factory code reaches
25 kohm wherever the resistors are high or typical, but not where they are low: at ff_cold (res
low, 0 C) code 0 leaves Rt = 21.26 kohm, 15 % short (the string copy in `dc_step`, "rt_ohm"), so 20 uA
lands near 78 % density instead of 90 % and the -6 dBFS signal is 1.4 dB smaller there. The string
is kept as it is (a two-sided range would need a fifth code bit or coarser steps, and the corner row
holds each corner to its own Rt), and the loss is counted in the noise budget instead: the budget's
5.0 uV gives 85 dB at the nominal signal and 83.6 dB at that corner, above the 80 dB row.

## Offset referred to the input (mismatch)

The channel's zero-current offset, as an input current, from short DC benches (`offset_blocks`, one
mismatch sample a run):

    I_os = (VCM - VTIA) / Rt  -  0.75 Vd0 / Rt

The first term is the transresistance stage at 0 uA with its trim DAC at code 64 (VTIA below VCM
reads as current into IIN). The second is OTA1's input offset Vd0 = V(INP) - V(INN) with the
integrator held in P2: it enters the charge per clock as -(Cs + Cr) Vd0 against 2 Cs (VREFN - VTIA),
so VTIA appears 0.75 Vd0 higher. The comparator's offset is divided by both integrators' gain and
is left out. The trim range less 2 LSB (380 nA) bounds every sample.

## Modulator (normalised: reference = 1, v = 2b - 1)

    x1[n+1] = x1[n] + 0.5 * (u[n] - v[n])        u = (VREFN - VTIA) / 0.3125 V, in -0.8 .. +0.8
    x2[n+1] = x2[n] + 0.5 * (x1[n] - v[n])       x2 takes x1 as it stood before this clock's update
    v[n]    = sign(x2[n])                         (Boser-Wooley; NTF = (1 - z^-1)^2)

Differential voltages (OUTP - OUTN) and capacitors:

| | charge per clock (differential) | capacitors | volts per unit |
|---|---|---|---|
| int1 | 2 Cs (VREFN - VTIA) - (2b - 1) 2 Cr (VREFP - VREFN) | Cs = 4 pF, Cr = 2 pF, Ci1 = 12 pF | K1 = 1.25 Cs / Ci1 = 0.417 V |
| int2 | Cs2 x1 - (2b - 1) 2 Cr2 (VREFP - VREFN) | Cs2 = 0.6 pF, Cr2 = 0.2 pF, Ci2 = 3 pF (3 : 1 : 15 units of 0.2 pF) | K2 = 0.167 V |

Cr2 / Cs2 = 0.8 K1 keeps the NTF's shape. Int2 is scaled so that x2's swing is half the first
cut's (design review R4; the comparator reads only its sign): peak swings (behavioural, densities 10
to 90 %) x1 +-0.58 V and x2 +-0.21 V differential; at 5 and 95 % x1 reaches +-0.67 V and x2 about
+-0.46 V, against OTA2's -6 dB point at +-0.66 V. At ss_cold `dc_step` read peaks after release of
0.64 V (x1) and 0.28 V (x2) (schematic, `signoff sim ... dc_step --corner ss_cold`, one run, 2026-12-24):
0.38 V of margin on x2.

Signs: (OUTP - OUTN) of int1 rises when the input current rises (VTIA falls) and falls when b = 1;
(OUTP - OUTN) of int2 rises with int1's (OUTP - OUTN) and falls when b = 1; the comparator gives
B = 1 when its INP is above INN, with INP = int2's OUTP. Both integrators' outputs sit at VCM in common
mode; the summing nodes (OTA inputs) are at VCM, where the top plates are sampled in P1.

Int1, +Cs: P1 bottom plate on VTIA, top plate on VCM; P2 bottom on VREFN, top on the summing node.
-Cs: the reverse (P1 VREFN, P2 VTIA), so VTIA always carries one Cs. Cr (charge swap): in P1 its bottom
plate is on VREFP when b = 1 else VREFN (the other side the opposite), in P2 on the other reference.
Int2 samples int1's outputs in P1 (Cs2 bottom plates on OUT1P / OUT1N, top plates on VCM) and in P2
shorts the two bottom plates together and connects the top plates to its summing nodes. RST high
shorts each Ci (output to summing node) and holds the comparator at B = 0.

## Blocks (sizing summaries; the reasons for each size stand beside the devices)

- `tia`: VTIA = VCM - (I_IIN + I_trim) R(Tk -> B); IIN sits at VCM + I R(A -> Tk), up to 0.885 V at
  20 uA at ss_hot. Three subcircuits, so that a bench can rebuild the loop with a probe in it:
  `tia_opamp` (two-stage Miller, pfet_01v8_lvt pair 440/1.8, nfet mirror 180/1.8 degenerated by
  about 7 kohm of res_high_po, pfet bias filtered by 0.5 Mohm and 10 pF of gate, Cc 24.2 pF, CL
  30.25 pF on the output), `tia_tapsel` (predecoded 4-to-16 decoder, 16 nfet tap switches), `tia`
  (string, tap selector, Cf 22 pF, op-amp). Loop crossover 1.4 to 1.9 MHz, phase margin 58 to 65
  degrees with the real first integrator held in P1 or P2; VDDA 123 uA.
- `ota1`: folded cascode, pfet_01v8_lvt inputs 4 x 100/3 a side; static sinks and loads, each leg
  degenerated by res_high_po (11 and 7 legs of 5 uA a side); the tail is 8 units, all on the CMFB
  node CMC, so its noise is common mode and it settles at 2 (sink - load) = 40 uA (sink/tail 1.375,
  design review R3). SC CMFB (Cc 0.6 pF, Cs_cm 0.9 pF, refreshed in both phases) to VCM and VRC, the
  gate of a tail replica held at the tail's Vsd; a 3-pfet pseudo-resistor (18 Gohm to 2 Tohm) gives
  CMC its DC point in `.op`. VDDA 140 to 150 uA.
- `int1_sc`, `int2_sc`: plates, phases and switch levels as in "Modulator" above; nfet switches with
  a pfet_01v8_lvt half wherever the level reaches VCM or above. Every MIM's top plate (its first pin)
  is on the high-impedance node (design review R5).

## Benches (how each sets its operating point and reads its figure)

- `tia_ac`: copies A (P1) and B (P2) rebuild the loop from the subcircuits with a Middlebrook probe
  between the op-amp output and VTIA, T = (Tv Ti - 1) / (Tv + Ti + 2); copies C and D are the `tia`
  cell itself, for the -3 dB bandwidth. Each copy has its own bias cell, trim DAC at code 64 and the
  5 pF + 1 Gohm photodiode model; the factory code is read from a string copy.
- `tia_dc`: operating points at 0, 10 and 20 uA with the sampler's mean current as 125 kohm to
  VREFN; `gain_err_pct` is the larger error against the string copy's Rt; `tail_margin_mv` is the
  tail's Vsd - Vdsat read from the device (the device's name: `tia` is not drawn).
- `tia_noise`: estimates from `.noise` with int1 held in P1; per device the "1overf" generator is
  flicker and the rest white; groups: tia without its string, the string, trim DAC and bias; the
  band run is 1 Hz to 2 kHz, the wide run 1 Hz to 1 GHz, whose white part over 250 gives
  `tia_folded_uv`; `rest_uv` checks that no device was left out.
- `tia_settle`: the TIA driving the real int1_sc, ota1 and clkgen; B is a bench pattern of the ideal
  density; the reference is VTIA at the operating point with CLK held high; the error is read where
  P1 and P2 fall, clocks 4 to 11, at 0 and 20 uA, reltol 1e-4.
- `ota1_ac`, `ota2_ac`: the integrator held in P2, a differential Tian probe; DC gain is vout/vin at
  1 Hz; the summing nodes get their DC through 1 Gohm across each Ci; gmin 1e-15; a common-mode-only
  bench current holds the output common mode at VCM (printed as `icm_na`). In the drawn core's own
  configuration the bias is a bench-side 5 uA sink and int2's P2 load a 20 fF estimate a side.
- `ota1_cmfb`, `ota2_cmfb`: RST high; outputs, summing nodes and output-side CMFB plates start at
  VDDA, then at 0 V; control-side plates at their rest level; the figure is |CM - VCM| at 4.49 and
  4.99 us, the worse.
- `ota1_noise`: held in P2; OTA1's devices are summed by instance path from the noise plots (so the
  extracted netlist needs no device list), flicker and white apart; referral to VTIA (Cs + Cr) /
  (2 Cs) = 0.75; the folded figure is the 1 Hz to 1 GHz top-plate white noise times sqrt(2 fB / fs).
- `int1_settle`: VTIA 0.82 V and B = 1 give the largest step (-0.388 V); x1 where P2 falls against
  x1 at the end of the next P1, reltol 1e-4; also the overshoot and the phase margin it implies.
- `int1_refload`: VTIA at 0.30 and 0.80 V, each with its ideal density's bit pattern; each
  reference's charge averaged over 10 whole clocks, per volt of VTIA. A third level at 0.55 V read
  0.2 uA off the straight line at tt (2 uV through 10 ohm) and was dropped to shorten the run.

## Clock and timing

CLK is 1 MHz, high in the first half of each period (bench: pulse 0 to vddd, 1 ns edges, 50 ohm);
clock n starts at n us. P1 (sample) is high while CLK is high and P2 (integrate) while it is low, with
a non-overlap gap of 5 to 10 ns at each change. P1D and P2D are the same phases 2 to 4 ns later (both
edges): top-plate switches run on P1/P2, bottom-plate switches on P1D/P2D, so the top plate always
opens first. xB are the inverses (for PMOS halves of transmission gates). CLKC rises at the end of P2
(in the gap before P1) and falls before P2 rises: the comparator decides at the start of each clock,
on int2's output as P2 left it, and its SR latch holds B and BB through that whole clock. Bit n is B
during clock n (read at n us + 400 ns). With the real switch gates as loads the gap is 5.8 to 8.5 ns
over the corners (`clkgen_tran`).

RST is released at a clock's start (CLK's rise, before CLKC rises). RST high holds B = 0 and no
evaluation; in the first clock after the release the comparator skips its decision and gives B = 1
(a flag of two static NOR latches, set by RST, cleared over the next CLKC edges), then decides
normally. From x1 = x2 = 0 at 0 uA a first 1 puts the loop on its 0 uA orbit at once; a first 0
costs about 17 clocks (the first cut's start-up). A release later in the clock than CLKC's fall
gives no forced bit.

## Bias

`bias` takes IBIAS (10 uA into a diode of two W 5/L 10 nfet units) and sinks 5 uA from each of
IB_TIA, IB1 and IB2 (one unit each) and 200 nA from IB_DAC (22 units in series with one gate). Each
block takes its current at its IB pin into a diode-connected pfet of its own and mirrors from there.
No block has a self-biased loop.

Trim DAC: I(into IOUT) = (code - 64) x 6.25 nA, made as sign and magnitude. The magnitude
|code - 64| (TRIM[5:0] when TRIM6 = 1; not(TRIM[5:0]) + 1 LSB when TRIM6 = 0) comes from one array of
50 nA pfet units and is sourced into IOUT, or sunk from it through a 1:1 nfet mirror. At code 64 no
DAC current reaches IIN; the DAC's error and noise scale with |code - 64|. VDDA 0.6 uA.

## Changes to the plan

1. Taps on the op-amp's input, sampler on the output. The plan took VTIA from a tap of the string;
   the swap-sampler's charge then flows through the taps' share of the string (up to 4.8 kohm at the
   slow corner), whose average error shifts the zero-current level by about 200 nA, half of the trim
   range. Now the taps select the op-amp's inverting input and the sampler is on the op-amp's output.
2. Rt from the resistor alone. The plan measured Rt as the change of V(VTIA) over the 10 uA step,
   which cancels any gain error of the TIA and sampler. The corner row's ideal now comes from Rt read
   on a copy of `rfstring` at the same corner, with a known current forced through it.

## Noise budget at VTIA (in band, 1 Hz to 2 kHz, uV rms)

Each line's worst corner from the CI run of commit bf83cfe (`signoff run signoff/rolux.toml`, bench
in brackets), estimates from `.noise` (ngspice has no periodic noise analysis); OTA1 from the
extracted core, the rest from the schematic. Two lines are not simulated: kT/C is the budget's hand
figure and the quantisation residue waits for the model. The total is the root sum of squares of the
worst lines, each from its own corner, so it bounds every corner.

| line | budget | worst (corner) | source |
|---|---|---|---|
| kT/C of Cs and Cr | 2.7 | 2.7 | hand calculation (architecture budget), not simulated |
| feedback string, in band | 1.1 | 0.97 (ss_hot) | `tia_noise`, rf_noise |
| TIA thermal, in band | 1.1 | 0.48 (ss_hot) | `tia_noise` |
| TIA flicker | 2.0 | 1.80 (ff_cold) | `tia_noise` |
| TIA and string white noise sampled and folded | 2.3 | 2.22 (ff_cold) | `tia_noise`, tia_folded |
| OTA1 thermal, folded | 1.0 | 2.13 (tt) | `ota1_noise`, extracted |
| OTA1 flicker | 1.8 | 1.38 (ff_cold) | `ota1_noise`, extracted |
| trim DAC and bias (code 64) | 0.8 | 0.18 (ss_hot) | `tia_noise` |
| quantisation and sinc residue | 0.5 | 0.5 | budget figure; the model will measure it |
| total (root sum of squares) | 5.0 | 4.83 | |

With 88.4 mV rms at -6 dBFS, 4.83 uV is 85.2 dB; at the res-low corner, where the factory code
leaves Rt 15 % short, 83.8 dB. OTA1's thermal line is over its own budget (pending) and is paid for
by the other lines being under theirs; the sndr row itself waits for the model.

## Reference loading (for the model)

Average current drawn from each reference per volt of VTIA by the clocked first integrator
(`int1_refload`, the drawn core extracted, `signoff sim ... int1_refload --corner C --samples 0` on
the circuits of bf83cfe, 2026-12-24; the bench has no row of its own: `model_dc` and
`model_spectrum` run it at their corner for the model): VREFN -8.86 (tt),
-9.83 (ss_hot), -9.78 (ss_cold), -7.95 (ff_cold) uA/V; VREFP and VCM within +-0.015 uA/V. Through
10 ohm that is about 100 uV/V on VREFN.

## The model (`model/`)

`model/rolux_model.sv` is the channel in real numbers, one clock at a time, with the equations of
"Modulator" and "Transimpedance stage" above; its ports are the top cell's signal pins (CLK, RST,
TRIM[6:0], the photodiode current IIN as a real, CHOP, BS; supplies, references and RTRIM are
parameters). It starts as the circuit does: a clock that begins with RST high shorts both
integrators and gives B = 0, the first clock after the release gives B = 1. In clock n (n counted
from the model's first clock):

    VTIA   = VCM + Vos - g Rt (I + I_trim) + e_clk(I) + f0[n] + c[n] f1[n] + w[n]     clipped
    q1     = 2 Cs (VREFN' - VTIA) - (2b - 1) 2 Cr (VREFP - VREFN') - (Cs + Cr) c[n] vos1
    x1    <= leak1 x1 + g1 q1 / Ci1                                    clipped at +-x1_max
    x2    <= leak2 x2 + g2 (Cs2 x1_before - (2b - 1) 2 Cr2 (VREFP - VREFN)) / Ci2
    b      = (x2 + cmp_vos > 0), decided at the start of the clock on x2 as the last P2 left it
    VREFN' = VREFN - rref kref (VTIA - VCM)                  reference loading through the source
    leak   = 1 - (Cs + Cr) / (Ci A),  g = 1 - (1 + (Cs + Cr) / Ci) / A        finite OTA gain
    c[n]   = (-1)^n with CHOP high, 1 with CHOP low

f1 is OTA1's flicker referred to VTIA, f0 the flicker of the TIA, trim DAC and bias, and w the white
noise sampled each clock. With CHOP low c = 1 and f0 + f1 is drawn as one sequence of the summed
density (half the draws of two, and the draws of a model with one flicker figure); with CHOP high f0
and f1 are two, each of its own density. CHOP is static: the model stops when it is unknown or
changes while RST is low (it changes only while the logic's rst_n is low, so every calibration runs
in its mode: design review C5). With CHOP high OTA1's offset and flicker leave the band for fs/2, a
null of the sinc2 windows of the calibration and the measurements and of the sinc3 decimator.

| parameter | in the model | from (at the run's corner and sample) |
|---|---|---|
| Rt, RTRIM code | VTIA = VCM + Vos - g Rt (I + I_trim) | `model/decks/dc_params.sp`: string copy with 10 uA forced, as `dc_step` |
| g, Vos, clip | DC transresistance ratio, VTIA - VCM at 0 uA, VTIA at -40 and +60 uA | the same deck: the `tia` cell with its bias and photodiode model, sampler mean current as in `tia_dc` |
| clocked residual | sampled VTIA minus its DC value, at 0 and 20 uA, interpolated | `model/decks/tia_clocked.sp`: the `tia_settle` circuit, mean of VTIA where P1 and where P2 fall, clocks 4 to 7 |
| I_trim(code) | the measured current of each of the 128 codes | `model/decks/dac_codes.sp`: one `.dc` sweep of the code, IOUT at VCM |
| OTA1, OTA2 gain A | leak 1 - (Cs + Cr) / (Ci A), charge gain 1 - (1 + (Cs + Cr) / Ci) / A | `dc_params.sp`: each integrator held in P2 with 1 Gohm across Ci; 200 pA into a summing node |
| OTA1 offset | -(Cs + Cr) c[n] vos1 in the charge per clock | `dc_params.sp`, as `offset_blocks` |
| reference loading | VREFN - 10 ohm x k (VTIA - VCM) | `int1_refload` (design review DR 7) |
| capacitors | Cs, Cr, Ci1 = 4, 2, 12 pF; Cs2, Cr2, Ci2 = 0.6, 0.2, 3 pF | the cells' MIM unit counts (their ratios; LVS holds the drawn core to them) |
| white noise | a fresh Gaussian at the sampler each clock, variance 250 x (in-band folded figures) | `tia_noise` (tia_folded_uv), `ota1_noise` (thermal, folded), kT/C 2.7 uV at 300 K scaled by sqrt(T) (hand figure) |
| flicker f0 + f1 (`flicker_v2hz`) | 13 one-pole sequences, two a decade from 0.1 Hz, summing to K / f | `tia_noise` (TIA, and trim DAC with bias), `ota1_noise`: K = (in-band rms)^2 / ln 2000 |
| OTA1's part f1 (`flicker1_v2hz`) | with CHOP high 13 sequences of its own, times c[n] (f0 keeps the rest of K) | `ota1_noise` (flicker, referred to VTIA): K as above |
| comparator offset | x2 + Vos > 0 | 0: behind both integrators, an offset at the comparator moves no DC code; not simulated |
| integrator clip | +-x_max | `model/decks/ota_swing.sp`: the largest differential output reached with an incremental gain of at least 40 dB (0.3 V steps); `model_cal` keeps 1.2 V (at zero current x1 and x2 stay within +-0.6 and +-0.3 V) |

The parameter file has one `name value` pair a line in SI units (`#` starts a comment); the model
stops on a missing, unknown, repeated or unparsable name, or a figure out of its physical range.
`model/ideal.params` is the ideal channel (the architecture's transfer, no offset or noise), written
by `python3 model/params.py --ideal model/ideal.params`.

Noise in the model is an estimate from `.noise` wherever it is printed. All sequences have fixed
seeds: +seed (1 in every bench) for f0 (or f0 + f1) and w, seed + 1000 for f1 with CHOP high, each
its own stream, so that the draws of f0 and w do not depend on CHOP. The spectrum method
(`model/spectrum.py`) counts 23 Hz to 2 kHz: flicker below 23 Hz, about 40 % of a pure 1/f density's
power from 1 Hz, is not in the SNDR figures (about 0.4 dB at the budget's flicker lines). Left out
of the model: the reference current at VTIA = VCM (49 uV on VREFN at tt; an offset and a 0.008 %
gain change), the drawn integrator's parasitic capacitance (int1_step, -0.5 to -0.6 % of the step;
it moves the loop's gain, not its DC transfer), and with CHOP high the choppers' own residual offset
(switch charge injection mismatch, at most 2 nA input-referred in the architecture's budget) and
OTA1's slew at each swap (in the P2 settling budget of the transistor benches).

### Spectrum measurement (`model/spectrum.py`)

- A bitstream is an array of 0/1 (bit n = B in clock n) or of -1/+1; 0/1 is mapped to v = 2b - 1.
  Any other real array is taken as it is, in the same units (v = +-1 at the references).
- dBFS: full scale is the 0-to-20 uA span as a sine of 10 uA amplitude about 10 uA, a ones density
  of 0.5 +- 0.4, or an amplitude of 0.8 in v. The specification's 5 uA sine is -6.02 dBFS.
- Record: 2^17 points at fs = 1 MHz (131.072 ms, bins of 7.63 Hz, 262 bins in 2 kHz) with the
  signal coherent on a prime number of cycles: 67 cycles, 511.18 Hz.
- Window: periodic Hann. Its sidelobes fall 18 dB an octave, faster than a second-order noise
  shaper's 12 dB an octave rise, so the large quantisation noise near fs/2 does not leak into the
  band; its main lobe is the narrowest of the usual windows (a coherent tone fills 3 bins, the DC
  bins 0 and 1), so the fewest in-band bins are lost. A 4-term Blackman-Harris window has lower
  near sidelobes, which a coherent tone does not need, and far sidelobes that fall only 6 dB an
  octave; it is kept as a cross-check (window="blackmanharris").
- Bins, with h the window's main-lobe half-width (Hann 2, Blackman-Harris 4): signal power is the
  sum over bins k0 - h .. k0 + h; the DC bins 0 .. h (the mean and its leakage) are left out; noise
  and distortion are every other bin from h + 1 to floor(band * N / fs). At the defaults the lowest
  frequency counted is bin 3, 22.9 Hz, and the highest bin 262, 1998.9 Hz; 255 bins are counted
  against 262.1 bins in 2 kHz, and the noise of those left out is not added back (white noise
  reads 0.12 dB high).
- Dynamic range: amplitude from where SNDR = 0 dB to full scale (0 dBFS), with the 0 dB point
  extrapolated along a line of slope 1 through the low-amplitude points.
- Command line: figures print as "name = number", details on lines starting with "#". A bitstream
  file holds one value a line, 0 or 1 (or -1 and 1, not mixed with 0); lines starting with "#" are
  comments. The first K values are skipped (start-up) and exactly N must follow. A missing, empty,
  garbled, non-binary or short file exits non-zero with no figure.

### Model benches

Each of `model_dc`, `model_spectrum` and `model_cal` (`benches/model_*.py`, with `model/bench.py`)
works in its run folder: it writes its decks there with the run's header (models, corner, seed) and
netlist (the cells, the drawn ones extracted), runs ngspice on one thread, reads the printed
figures, writes the parameter file and runs the model in Icarus. Benches share no results and keep
no cache. Any failed simulation, missing figure or unparsable line stops the bench with a non-zero
exit and no figure. The model's bench `model/rolux_model_tb.sv` holds RST for clocks 0-15, then
one stimulus (a step or a sine) with trim and CHOP held, and writes one bit a line (and with
+words the decimator's words, with +x1 int1's output after each clock).

- `model_dc` (tt): runs `dc_step` on the transistors (the drawn core extracted) with its post
  script's code reading, takes the model's parameters from the block benches at the same corner,
  runs the model through the same step (RST for clocks 0-15, 0 uA, 10 uA from clock 160, trim 64,
  CHOP low) and reads both with the same sinc2 windows (clocks 32-159 and 192-319).
  `agreement_pct` is the model's code difference minus the transistors', in % of full scale (0.8 of
  density), with both differences beside it.
- `model_spectrum` (every corner): every block bench (DC, trim codes, OTA gains, the TIA's clocked
  residual, reference loading, noise) sets the parameters. The input is a 5 uA sine about 10 uA
  (-6.02 dBFS) on 67 cycles of a 2^17-clock record (511.2 Hz, coherent), after 1024 clocks of
  start-up (RST for clocks 0-15), trim at 64, seed 1 for every record; `sndr_db` is its SNDR with
  CHOP low and `sndr_chop_db` the same record with CHOP high (one more model run, on the same
  parameters). The dynamic range comes from the same record with CHOP low and the amplitude at -20,
  -40 and -60 dBFS: a line of slope 1 through those points crosses 0 dB at -DR dBFS. Then the
  decimator `rtl/rolux_sinc3.sv` behind the model (+words): 512 words of the same sine, now on
  67 cycles of their 128 000 clocks so that words and bits are both coherent (523.4 Hz), and 16
  words at 0, 10 and 20 uA against the bits' density (`model/words.py`).
- `model_cal` (every corner, 10 mismatch samples): the calibration logic on the model, with the DC
  block benches only (`dc_params.sp`: the circuits of `offset_blocks` and `tia_dc` with both OTAs'
  gains; `dac_codes.sp`: every code of `trimdac_dc`). `model/rolux_cal_model_tb.sv` runs the model
  alone at trim 64 (RST for 16 clocks, 64 clocks of wait, 4096 clocks kept), then `rtl/rolux_cal.sv`
  from reset (it starts by itself) until done, driving TRIM and RST, then the trim it left (64
  clocks of wait, 4096 clocks kept), all with the photodiode current at 0. `offset_before_na` and
  `offset_after_na` are the input-referred offsets read over those 4096 clocks (a sinc2 of two
  2048-clock boxcars) at code 64 and at the code found: I = (d - 0.1) 0.625 V / Rt. The same run
  again with CHOP high (one more model run of about 12 000 clocks on the same parameters: a
  calibration in that mode, from reset) gives `offset_before_chop_na` and `offset_after_chop_na`,
  the offsets without OTA1's share. Left out here, and why: the model's noise (the calibration
  bench covers measurement noise), the clocked residual of the sampled VTIA and reference loading
  (systematic; each needs a clocked transient of a minute or more, 40 times a CI run; the clocked
  residual is a further offset of -0.5 mV at VTIA at tt on the drawn core, `model_dc` prints it).

CHOP on the model at tt (model with the block figures of the schematic and the drawn core
extracted; `signoff sim signoff/rolux.toml model_spectrum --corner tt --samples 0` and
`signoff sim signoff/rolux.toml model_cal --corner tt`, 2026-12-25): `sndr_db` 85.85 dB with CHOP
low, `sndr_chop_db` 85.79 dB with it high. OTA1's flicker is 1.35 uV of the 2.22 uV in band
there, and its offset in the nominal run is -21 pV, so CHOP moves little: the 0.06 dB between the two
is within one record's scatter (the same CHOP-high record with OTA1's flicker left unchopped,
`flicker1_v2hz` 0, read 85.74 dB in a hand run of `model/rolux_model_tb.sv`). Over the 10 mismatch
samples `offset_after_na` reads 0.57 to 4.02 nA and `offset_after_chop_na` 0.36 to 3.52 nA; the
offsets before the search, 8.2 to 89.3 nA and 14.4 to 98.3 nA, differ by OTA1's share, -21.8 to
+26.6 nA in these samples. The CHOP-low figures of both benches are the same, digit for digit, as
before CHOP was added to the model.

### Calibration bench (`cal_bench`, the logic on the model)

`benches/cal_bench.py` runs `rtl/rolux_cal.sv` around the model in `tb/cal_bench_tb.sv`, one case
at a time: a copy of `model/ideal.params` with the case's planted errors (the zero-current offset
with CHOP low, OTA1's share of it, trim DAC steps at a carry, white noise at VTIA). The test bench
prints the model's Rt, its offset ios_a (CHOP low), OTA1's share ios1_a, CHOP and the trim table,
then writes a trace line at every clock edge (edge, rst_n, bs, rst_int, trim, busy, done,
code_pre, code_post, iin; bs is the bit of the clock before). Modes: `cal` (one calibration),
`reset` (rst_n low again for 3 clocks at clock 1000 of the calibration, then a whole calibration),
`restart` (a start at clock 1000, ignored while busy; after done the input changes and a start
runs a second calibration), `overload` (+60 uA, 0, -20 uA, 0 for 500, 300, 500, 300 clocks after
the calibration), `hold` (more clocks at the trim found). The bench judges the trace against
figures computed from the model's own printed figures:

- residual of code c: r(c) = ios + iin + trim_a[c], with ios = ios_a - ios1_a when CHOP is high
  (OTA1's share is at fs/2); its ones density d = 0.1 + 0.8 r Rt / 0.5 V, and its code 16384 d.
- residual: |r(trim)| <= 15 nA (design review DR 5), and |r(trim)| <= min over c of |r(c)| plus
  a tolerance (1.25 trim LSB; 2 LSB in the noise cases).
- search: every trial trim and decision replayed by the plan's rule (keep a bit while code <= 1640,
  then k or k+1, whichever code is nearer 10 %) on the codes of the traced bits, with the plan's
  timing (RST 16 clocks, 64 clocks, a 256-clock window, 32 clocks before each later window);
  code_pre and code_post equal to those codes.
- code_pre (at 64) and code_post (at the trim found) within 8 codes of the density that their
  residual implies (20 codes in the noise cases).
- done within 2640 clocks of the release or start; busy and done never both high or low.
- reset: trim 64 and rst_int high while rst_n is low; rst_int high for exactly the first 16
  clocks after each release, trim 64 until the first window's end.
- RST elsewhere only for an overload: every other rst_int pulse lasts exactly 2 clocks and
  follows 64 equal bits (the 64th two clocks before the pulse's first); no run of more than 68
  equal bits; in the overload case at least 4 pulses in each overload stretch, none 200 to 300
  clocks after it, and a density of 5 to 15 % there.
- noise: the spread of the code over 16 windows at the trim found, the premise of that case.
- planted: ios_a, ios1_a and CHOP as the case planted them.

The two CHOP cases plant OTA1's share at 3 and 2.4 times its 40 nA sigma (+120 and -95 nA) against
TIA shares of -61.7 and +143.2 nA: with c[n] held at 1 in the model (a check of the bench, not
kept) both missed, 118 and 93 nA off. The bench prints
one line a case (name, pass or miss, figures, the checks missed) and `failures = N`, the number of
checks missed; it exits non-zero when a compile or simulation fails or a trace or model line
cannot be read.
