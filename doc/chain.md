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
| int2 | Cs2 x1 - (2b - 1) 2 Cr2 (VREFP - VREFN) | Cs2 = 1.2 pF, Cr2 = 0.4 pF, Ci2 = 3 pF | K2 = 0.33 V |

Cr2 / Cs2 = 0.8 K1 keeps the NTF's shape. Peak swings (behavioural, densities 10 to 90 %): x1 +-0.58 V,
x2 +-0.42 V differential; at 5 and 95 % x1 reaches +-0.67 V and x2 +-0.92 V.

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

## Clock and timing

CLK is 1 MHz, high in the first half of each period (bench: pulse 0 to vddd, 1 ns edges, 50 ohm);
clock n starts at n us. P1 (sample) is high while CLK is high and P2 (integrate) while it is low, with
a non-overlap gap of 5 to 10 ns at each change. P1D and P2D are the same phases 2 to 4 ns later (both
edges): top-plate switches run on P1/P2, bottom-plate switches on P1D/P2D, so the top plate always
opens first. xB are the inverses (for PMOS halves of transmission gates). CLKC rises at the end of P2
(in the gap before P1) and falls before P2 rises: the comparator decides at the start of each clock,
on int2's output as P2 left it, and its SR latch holds B and BB through that whole clock. Bit n is B
during clock n (read at n us + 400 ns).

## Bias

`bias` takes IBIAS (10 uA into a diode-connected nfet) and sinks 5 uA from each of IB_TIA, IB1, IB2
and IB_DAC (nfet mirror drains). Each block takes its current at its IB pin into a diode-connected
pfet of its own and mirrors from there. No block has a self-biased loop.

## Changes to the plan

1. Taps on the op-amp's input, sampler on the output. The plan took VTIA from a tap of the string;
   the swap-sampler's charge then flows through the taps' share of the string (up to 4.8 kohm at the
   slow corner), whose average error shifts the zero-current level by about 200 nA, half of the trim
   range. Now the taps select the op-amp's inverting input and the sampler is on the op-amp's output.
2. Rt from the resistor alone. The plan measured Rt as the change of V(VTIA) over the 10 uA step,
   which cancels any gain error of the TIA and sampler. The corner row's ideal now comes from Rt read
   on a copy of `rfstring` at the same corner, with a known current forced through it.
