# rolux datasheet

Optical-power monitor channel on SKY130 (sky130A): a photodiode current of 0 to 20 uA in, a 1 MHz
single-bit delta-sigma stream out, 80 dB SNDR in 2 kHz, with an on-chip trim of its own offset.

## What it is

rolux turns the current of a monitor photodiode into a bitstream whose ones density follows the
current: 0 uA reads 10 %, 20 uA reads 90 %, so an offset of either sign shows at zero current. A
transresistance amplifier (25 kohm, tapped res_high_po string) drives a second-order
switched-capacitor modulator (Boser-Wooley, 4 pF sampling capacitors) clocked at 1 MHz; the
oversampling ratio in a 2 kHz band is 250. A 7-bit trim DAC at the amplifier's input, set by the
calibration logic `rolux_cal` from a 256-clock sinc2 of the stream, nulls the offset at zero
current. The on-chip sinc3 decimator `rolux_sinc3` turns the stream into 24-bit words at 4 kS/s;
`rolux_logic` holds both. The user may also filter the stream itself.

```
 photodiode -> IIN -- TIA (Rt = 25 kohm) -- VTIA -- int1 -- int2 -- comparator --> BS
                ^                                                        |
            trim DAC <-- TRIM[6:0] <-- rolux_cal (sinc2 + search) <------+
                                        RST (after reset, on overload) --> integrators
                                       rolux_sinc3 (R = 250) <-----------+--> word[23:0], valid
```

Transfer: d = 0.1 + 0.8 (I_IIN + I_trim) Rt / (20 uA x 25 kohm), with Rt the resistance of the
factory code RTRIM[3:0] (R(Tk -> B) nearest 25.0 kohm). A code of a window of N clocks is its sinc2
sum normalised to 1, so code = density; full scale (FS) is the 0-to-20 uA span, 0.8 of density.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply (TIA, OTAs, trim DAC, bias) |
| VDDD, VSSD | supply | equal to VDDA | clock generator, switch drivers, comparator |
| IIN | input | near VCM (up to 0.89 V at 20 uA) | photodiode current, into the pin; 5 pF photodiode |
| IBIAS | input | | 10 uA into the pin |
| VCM | input | 0.800 V | common-mode reference, from at most 10 ohm |
| VREFN, VREFP | input | 0.550 V, 1.175 V | modulator references, each from at most 10 ohm (design review DR 7) |
| CLK | input | 0 to VDDD, 1 MHz | clock; clock n starts at its rising edge |
| RST | input | high active | shorts both integrators and holds the comparator; released at a clock's start |
| CHOP | input | 0 or VDDD, static | chop mode when high (see "Chop mode"); change it only while the logic's rst_n is low, so that the calibration after the reset runs in the new mode |
| TRIM[6:0] | input | logic | trim code, offset binary: (code - 64) x 6.25 nA into IIN |
| RTRIM[3:0] | input | logic | factory code: the string tap nearest 25.0 kohm |
| BS | output | logic | bit n is BS during clock n |

Logic top `rolux_logic` (sky130_fd_sc_hd, `rtl/rolux_logic.sv`: the calibration logic
`rtl/rolux_cal.sv` and the decimator `rtl/rolux_sinc3.sv`):

| port | direction | function |
|---|---|---|
| clk | input | CLK |
| rst_n | input | asynchronous reset, low active; a calibration starts when it rises (photodiode dark for it); the only time the channel's mode may change |
| start | input | read while done is high: starts a new calibration from TRIM 64 |
| bs | input | the channel's BS |
| trim[6:0] | output | TRIM; 64 after reset |
| rst_int | output | the channel's RST: 16 clocks after reset, 2 clocks after 64 equal bits |
| busy, done | output | a calibration runs / has ended (opposites) |
| code_pre[14:0], code_post[14:0] | output | sinc2 codes (density x 16384) before and after the search |
| word[23:0] | output | sinc3 word: ones density x 250^3, a new one every 250 clocks, held until the next |
| valid | output | high for the one clock after each new word whose whole kernel is clean (see the decimator) |

## Operating conditions

| item | min | typical | max | unit |
|---|---|---|---|---|
| VDDA = VDDD | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| CLK frequency | | 1.000 | | MHz |
| IBIAS | | 10 | | uA |
| reference source resistance (VCM, VREFN, VREFP) | | | 10 | ohm |
| photodiode current | 0 | | 20 | uA |
| photodiode capacitance | | 5 | | pF |

Corners simulated: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 70 C, resistors and capacitors high),
ss_cold (ss, 1.62 V, 0 C, high), ff_cold (ff, 1.98 V, 0 C, low); mismatch with fixed seeds.

## Performance

Every figure below comes from one run: `.ci/run` on a clean clone of commit ef26555 (CI=true,
empty HOME), 2026-12-25, 09:35 UTC, which ran `signoff run` on both configurations. Min and max span the four corners (or
the mismatch samples, where named); "typ" is tt. Source: **model** is the real-number model with
its parameters from block benches at that corner and sample (the drawn core extracted, the rest
schematic); **extracted** is a bench that simulates the drawn `ota1` and `int1_sc` (with its
choppers) from their layout with the rest as schematic; **schematic** is hand-written SPICE with
estimated wire loads. Noise figures are estimates from `.noise`. CHOP is low unless the row says
otherwise; the chop mode's own figures are in "Chop mode".

| parameter | conditions | min | typ | max | unit | source (bench) |
|---|---|---|---|---|---|---|
| input range | factory code set | 0 | | 20 | uA | specification |
| ones density at 0 uA / 20 uA | ideal transfer | | 0.1 / 0.9 | | | signal-chain page |
| SNDR in 2 kHz | 5 uA sine at 511 Hz about 10 uA (-6 dBFS) | 84.57 (ff_cold) | 85.82 | 86.65 (ss_cold) | dB | model (`model_spectrum`) |
| dynamic range in 2 kHz | amplitude sweep -6 to -60 dBFS | 90.59 (ff_cold) | 91.83 | 92.48 (ss_cold) | dB | model (`model_spectrum`) |
| in-band noise at VTIA | white (sampled) / flicker, 23 Hz to 2 kHz records | | 4.07 / 2.22 | 4.29 / 2.27 | uV rms | `.noise` estimates for the model |
| DC step error, 0 to 10 uA | 128-clock sinc2 windows, trim 64, against each corner's Rt | -0.276 (tt) | -0.276 | -0.101 (ss_cold) | %FS | extracted (`dc_step`, 50 ns largest step: about 0.15 %FS low, design failures, chop mode 9) |
| model against transistors | the same step, code difference, 20 ns largest step | | 0.031 | | %FS | model and extracted (`model_dc`) |
| 20 uA density / error | factory code, trim 64 | 0.780 / 0.009 | | 0.903 / 0.146 | / %FS | extracted (`full_scale`) |
| zero-current offset | trim 64, systematic | 76.1 (ss_hot) | 106.2 | 106.2 (tt) | nA | extracted (`dc_step`) |
| offset before trim | 10 mismatch samples a corner | 28.6 | | 142.2 | nA | model (`model_cal`) |
| offset after trim | 10 mismatch samples a corner | 0.07 | | 5.86 (ff_cold) | nA | model (`model_cal`) |
| sinc3 words: SNDR in 0 to 2 kHz | 512 words at 4 kS/s, 5 uA sine at 523 Hz about 10 uA | 86.44 (ff_cold) | 87.78 | 88.29 (ss_cold) | dB | model with `rtl/rolux_sinc3.sv` (`model_spectrum`) |
| sinc3 words: mean of 16 against the bits' count under them | 0, 10 and 20 uA, the worst | 101.7 (tt) | 101.7 | 156.2 (ff_cold) | ppm of density | model with the decimator (`model_spectrum`); the count's own resolution, see below |
| calibration time | from rst_n's release (2352 when the search ends at code 127) | | 2640 | | clocks | logic on the model (`model_cal`) |
| start-up after RST | from either rail | | 1 | 1 | clocks | extracted (`startup`) |
| analog supply current | VDDA + IBIAS, typical | | 320 | | uA | extracted (`dc_step`) |
| transresistance Rt | factory code, string copy | 21.26 (ff_cold) | 24.99 | 25.04 (ss_cold) | kohm | schematic (`dc_step`) |
| TIA DC gain error | against the string copy | -0.060 | | -0.053 | % | schematic (`tia_dc`) |
| TIA phase margin / bandwidth | 5 pF, real first integrator | 57.8 / 267 | | 64.6 / 416 | deg / kHz | schematic TIA, extracted load (`tia_ac`) |
| OTA1 DC gain / phase margin | integrating phase, real load | 65.8 / 78.5 | 70.3 / 82.5 | 70.9 / 82.5 | dB / deg | extracted (`ota1_ac`, drawn core's own configuration) |
| trim DAC LSB | codes 0 to 127 | 5.98 | | 6.23 | nA | schematic (`trimdac_dc`) |
| trim DAC DNL at the 32 / 64 carries | 30 mismatch samples | | | 0.198 / 0.021 | LSB | schematic (`trimdac_dc`) |
| clock non-overlap gap | real switch loads | 5.84 | | 8.68 | ns | schematic (`clkgen_tran`) |
| comparator decision time | | 1.40 | | 2.71 | ns | schematic (`comparator_tran`) |
| comparator input offset | 30 mismatch samples | | | 5.78 | mV | schematic (`comparator_offset`) |
| logic timing, sky130_fd_sc_hd | `rolux_logic`, worst slack over the slow and fast corners, 5 % derate: setup / hold | 0.69 / 0.14 | | | ns | OpenROAD flow (`logic_flow`), 0 route violations |
| logic die | `rolux_logic`: 1711 cells, 18 947 um2, 47.4 % of the core (sized for 42 % by the synthesized cells) | | 205.95 x 205.95 | | um | OpenROAD flow (`logic_flow`) |

Not met, and why (the project's pending list): the mean of 16 sinc3 words differs from the plain
ones count of the 4000 clocks under them by 102 to 156 ppm against a 10 ppm line, which is the
count's resolution (a second-order loop's count of N bits carries its stored charge at both ends,
about 2 bits); against the count of a 139 000-clock record the same words read 3.5 ppm at tt
(`sinc3_dc_long_err_ppm`); OTA1's folded thermal noise is 2.09 to 2.32 uV rms against its 1.0 uV
line (the model's SNDR counts it; chopping leaves it where it is); the TIA's output at the sampling
instants settles to 348 to 904 uV of its DC value against a 50 uV line, a systematic residual of
-0.5 mV at 0 uA that the model takes in (`model_dc`, "tia_clk0_uv") and the calibration trims; in
the chop mode the first integrator settles to 0.164 % at ss_hot against 0.1 % (see "Chop mode").

## Chop mode

With CHOP high, two choppers of transmission gates in `int1_sc` swap OTA1's inputs and outputs once
a clock, in the non-overlap gap after P1 falls and before P2 rises, so each integration sees one
sign and OTA1's input offset and flicker noise move to fs/2 = 500 kHz, a null of the sinc2 and
sinc3 filters. The calibrated zero then no longer carries OTA1's offset (40 nA sigma as an input
current) or its drift. The clock generator makes the straight and crossed phases CHA and CHX break
before make, each with its own inverse for the pfet halves (design review C1). With CHOP low, CHA
stays high and the channel is the plain one. CHOP is static: change it only while rst_n is low, so
the calibration after the reset finds the trim of the new mode (C5). What the mode does not change:
OTA1's white noise (its folded share, `ota1_thermal_folded_chopped_uv`, is the plain figure), the
TIA's noise and offset, and the transfer.

Figures of the chop mode, from the same run as "Performance" (the DC step at the other corners from
`make chop-corners`, as the run history records it):

| parameter | conditions | min | typ | max | unit | source (bench) |
|---|---|---|---|---|---|---|
| straight and crossed switches conducting together | both swaps of a run, a half on at 0.3 V past its rail | | 0 | 0 | ns | schematic clkgen, real loads (`clkgen_tran`) |
| new pair made before P2 rises / after P1 falls | | 4.67 / 0.61 (ff_cold) | | 6.12 / 1.14 | ns | schematic (`clkgen_tran`) |
| OTA1's share of the offset, as an input current | 10 mismatch samples (CHOP low, same samples: 2.5 to 55.9) | 0.08 | | 0.76 | nA | extracted (`chop_offset`) |
| OTA1 flicker noise at VTIA | density within 2 kHz of 500 kHz (CHOP low: 1.25 to 1.38 in band) | 0.081 | 0.091 | 0.094 (ff_cold) | uV rms | extracted, `.noise` estimate (`ota1_noise`) |
| first-integrator settling after a swap | P2, two full DAC steps | 0.008 (ff_cold) | 0.042 | **0.164 (ss_hot)** | % | extracted (`int1_settle`), 0.1 % line missed |
| DC step error, 0 to 10 uA | as "Performance", against the nominal code | | -0.195 | | %FS | extracted (`dc_step`) |
| start-up after RST | from the DC step's record, 0 uA | | 1 | | clocks | extracted (`dc_step`) |
| SNDR in 2 kHz | as "Performance" | 84.70 (ff_cold) | 85.82 | 86.75 (ss_cold) | dB | model (`model_spectrum`) |
| offset after trim | calibrated in the chop mode, 10 mismatch samples a corner | 0.02 | | 5.10 (ss_hot) | nA | model (`model_cal`) |

## Calibration logic

`rtl/rolux_cal.sv`, inside `rolux_logic`: a 256-clock sinc2 window of the stream and a binary
search of TRIM for the code nearest 10 % density with the photodiode dark.

| item | value | source |
|---|---|---|
| reset | rst_n asynchronous, low active; while it is low trim = 64, rst_int = 1, busy = 1, done = 0, code_pre = code_post = 0 | RTL |
| after reset | a calibration starts by itself when rst_n rises: rst_int for 16 clocks, 64 clocks more, then the windows; 2640 clocks in all (2352 when the search ends at code 127), the photodiode dark throughout | RTL, `cal_bench` |
| window code | the bits of 256 clocks weighted 1, 2, .. 128, 127, .. 1, 0 (two 128-clock boxcars): all ones read 2^14 = 16384, 10 % reads 1638.4; bs is registered, so clock n reads bit n - 1 | RTL, `cal_bench` |
| search | window 0 at trim 64 gives code_pre and decides TRIM6; windows 1 to 6 decide TRIM5 to TRIM0 (a bit stays while the code is at most 1640, 10 % plus half a trim LSB at Rt = 25 kohm); window 7 measures whichever of k and k + 1 is not yet measured and keeps the code nearer 10 % (none when k = 127); window 8 gives code_post; 32 clocks before every window after the first | RTL, `cal_bench` |
| busy, done | busy from reset until code_post is written; done from then until start is taken | RTL, `cal_bench` |
| start | read only while done is high: a new calibration from trim 64, without RST, its first window after 64 clocks; held high, calibrations repeat | RTL, `cal_bench` |
| overload | 64 equal bits in a row raise rst_int for 2 clocks at any time, also during a window; the window runs on and the search goes on (the input is then far out of range anyway) | RTL, `cal_bench` |

## sinc3 decimator

`rtl/rolux_sinc3.sv`, inside `rolux_logic`: three 25-bit integrators at the clock and three 25-bit
differentiators at the word rate (Hogenauer), every register wrapping in two's complement.

| item | value | source |
|---|---|---|
| decimation, rate | R = 250: a word every 250 clocks, 4 kS/s at 1 MHz | RTL |
| word format | unsigned 24 bits: the bits of 748 clocks weighted by the third-order box kernel (three 250-clock boxcars), 0 to 250^3 = 15 625 000 | RTL, `sinc3_bench` |
| scaling | word / 250^3 = ones density: 0 uA reads 1 562 500 (10 %), 20 uA 14 062 500 (90 %) on the ideal transfer | signal-chain page |
| timing | a word is written at the 250th, 500th, ... rising edge after rst_n rises; the word of edge n holds the bits read at edges n - 751 to n - 4 (B of clocks n - 752 to n - 5) | `sinc3_bench` (bit for bit) |
| latency | 378.5 clocks from a bit to the kernel's centre; a step is whole in every word written 752 clocks or more after it | kernel and timing above |
| droop | -0.673 dB at 500 Hz, -2.736 dB at 1 kHz, -11.77 dB at 2 kHz; nulls at multiples of 4 kHz | computed from the 748 taps (`model/words.py`; `tests/test_words.py` holds them to the plan's hand figures) |
| valid | high for the one clock after a word is written when every bit of its kernel was read with rst_int low, busy low and TRIM unchanged since the edge before | `sinc3_bench`, `logic_reset` |

valid's rule keeps a word that spans the reset, a calibration (its dark input and its trim steps) or
an RST after an overload out of the data (design review C4). After rst_n the calibration ends at
clock 2640 and the first valid word is that of clock 3500; after an overload the words are valid
again about 1000 clocks after its last RST (`sinc3_bench`, overload case). BS must be 0 or 1 from
rst_n's release, as the channel gives it (the comparator holds it at 0 in RST): an unknown first bit
would stay in the integrators of a simulation, though in silicon the differentiators flush it in
three words.

## Curves

Made by `make plots` (`tools/plots.py` for the layout, `tools/curves.py` for the curves) from the
folders of the sign-off run named in each picture; the pictures say so.

| | |
|---|---|
| ![TIA transresistance and loop gain](plots/tia.png) | TIA: transresistance against frequency and the loop gain with the first integrator held in P1 and in P2, at tt (schematic TIA, extracted first integrator; from a run of the bench `tia_ac`, whose margin and crossover the script checks against the run's printed figures) |
| ![spectrum](plots/spectrum.png) | output spectrum at -6 dBFS, model at tt (noise an estimate from .noise) |
| ![SNDR against amplitude](plots/sndr_vs_amplitude.png) | SNDR against input amplitude, model at tt, with the dynamic range's line |
| ![DC transfer error](plots/dc_transfer.png) | DC transfer error of the model at trim 64 (before calibration), at three corners |
| ![calibration](plots/calibration.png) | a calibration: the trim code and window codes as the logic searches, model at tt, mismatch sample 1 |
| ![layout](plots/layout.png) | the drawn first-integrator core (`ota1` and `int1_sc`) |
| ![sinc3 words](plots/sinc3.png) | the decimator's words at -6 dBFS (512 words at 4 kS/s, model at tt with `rtl/rolux_sinc3.sv` behind it) and the kernel's droop; from the `model_spectrum` run at tt of commit 375e92d (`signoff sim`) |

## Using it

- Power up with RST high (or rst_n low on `rolux_logic`): the integrators start from zero and the
  loop is steady within 8 clocks of the release (`startup_clocks`: 1 clock at every corner).
- Set RTRIM once per part (factory code). Calibrate with the photodiode dark: `rolux_cal` takes
  2640 clocks (2.64 ms) and leaves TRIM at the code nearest the null; read code_pre and code_post.
- Read the sinc3 words when valid is high: word / 15 625 000 is the density, 0.1 at 0 uA and 0.9 at
  20 uA on the ideal transfer, so I = (d - 0.1) x 25 uA at Rt = 25 kohm; the first valid word
  after rst_n comes at clock 3500.
- An input beyond 20 uA (up to 25 uA was simulated on the model) clips the loop; it converts again
  within 50 clocks of the return, and `rolux_cal` raises RST for 2 clocks after 64 equal bits
  (valid stays low until the words' kernels have left that RST behind).
- For the chop mode, set CHOP high while rst_n is low; the calibration that follows rst_n's release
  trims the channel in that mode. Changing CHOP with rst_n high leaves a trim found in the other
  mode, off by OTA1's share of the offset (40 nA sigma as an input current; design review C5).
- Drive VREFN, VREFP and VCM from at most 10 ohm: each 4 pF sampling capacitor draws about 9 uA/V of
  VTIA from VREFN (design review DR 7).

## Not covered here

Only the first integrator's core (with its choppers) is drawn; the other blocks are simulated as schematics with
estimated wire loads. Noise figures are estimates from `.noise` (no periodic noise analysis). The
model's SNDR counts 23 Hz to 2 kHz. Three rows are missed and stand in the project's pending list
with their best figures: OTA1's folded thermal noise, the TIA's settling at the sampling instant and
the sinc3 words' DC check against a 4000-clock count. The decimator is judged in Icarus and on the
model; its gates are not simulated with the analog blocks.
