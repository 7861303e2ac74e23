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
current. The user filters the stream (a sinc2 or sinc3 decimator of 250 or 256) to get the code.

```
 photodiode -> IIN -- TIA (Rt = 25 kohm) -- VTIA -- int1 -- int2 -- comparator --> BS
                ^                                                        |
            trim DAC <-- TRIM[6:0] <-- rolux_cal (sinc2 + search) <------+
                                        RST (after reset, on overload) --> integrators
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
| TRIM[6:0] | input | logic | trim code, offset binary: (code - 64) x 6.25 nA into IIN |
| RTRIM[3:0] | input | logic | factory code: the string tap nearest 25.0 kohm |
| BS | output | logic | bit n is BS during clock n |

Calibration logic `rolux_cal` (sky130_fd_sc_hd, `rtl/rolux_cal.sv`):

| port | direction | function |
|---|---|---|
| clk | input | CLK |
| rst_n | input | asynchronous reset, low active; a calibration starts when it rises (photodiode dark for it) |
| start | input | read while done is high: starts a new calibration from TRIM 64 |
| bs | input | the channel's BS |
| trim[6:0] | output | TRIM; 64 after reset |
| rst_int | output | the channel's RST: 16 clocks after reset, 2 clocks after 64 equal bits |
| busy, done | output | a calibration runs / has ended (opposites) |
| code_pre[14:0], code_post[14:0] | output | sinc2 codes (density x 16384) before and after the search |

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

PERFORMANCE_TABLE

## Curves

Made by `make plots` (`tools/plots.py` for the layout, `tools/curves.py` for the curves) from the
folders of the sign-off run named in each picture; the pictures say so.

| | |
|---|---|
| ![TIA transresistance and loop gain](plots/tia.png) | TIA: transresistance against frequency and the loop gain with the first integrator held in P1 and in P2, at tt (schematic TIA, extracted first integrator; bench `tia_curves`, the circuit of `tia_ac`) |
| ![spectrum](plots/spectrum.png) | output spectrum at -6 dBFS, model at tt (noise an estimate from .noise) |
| ![SNDR against amplitude](plots/sndr_vs_amplitude.png) | SNDR against input amplitude, model at tt, with the dynamic range's line |
| ![DC transfer error](plots/dc_transfer.png) | DC transfer error of the model at trim 64 (before calibration), at three corners |
| ![calibration](plots/calibration.png) | a calibration: the trim code and window codes as the logic searches, model at tt, mismatch sample 1 |
| ![layout](plots/layout.png) | the drawn first-integrator core (`ota1` and `int1_sc`) |

## Using it

- Power up with RST high (or rst_n low on `rolux_cal`): the integrators start from zero and the
  loop is steady within 8 clocks of the release (`startup_clocks`: 1 clock at every corner).
- Set RTRIM once per part (factory code). Calibrate with the photodiode dark: `rolux_cal` takes
  2640 clocks (2.64 ms) and leaves TRIM at the code nearest the null; read code_pre and code_post.
- An input beyond 20 uA (up to 25 uA was simulated on the model) clips the loop; it converts again
  within 50 clocks of the return, and `rolux_cal` raises RST for 2 clocks after 64 equal bits.
- Drive VREFN, VREFP and VCM from at most 10 ohm: each 4 pF sampling capacitor draws about 9 uA/V of
  VTIA from VREFN (design review DR 7).

## Not covered here

Only the first integrator's core is drawn; the other blocks are simulated as schematics with
estimated wire loads. Noise figures are estimates from `.noise` (no periodic noise analysis). The
model's SNDR counts 23 Hz to 2 kHz. Two rows are missed and stand in the project's pending list with
their best figures: OTA1's folded thermal noise and the TIA's settling at the sampling instant.
