# rolux

rolux is a self-calibrating optical-power monitor channel, product IP on SKY130 (sky130A). A
monitor-photodiode current of 0 to 20 uA goes through a transresistance amplifier (TIA) into a
second-order switched-capacitor delta-sigma modulator clocked at 1 MHz, which gives a single-bit
stream for 80 dB SNDR in a 2 kHz band (oversampling ratio 250), from 1.62 to 1.98 V and 0 to 70 C.
A 7-bit trim DAC at the TIA input, set by calibration logic, nulls the offset at zero current. The
references place 0 uA at 10 % and 20 uA at 90 % ones density.

This tree holds the whole channel as transistors (first cut) with its benches. The model, the
calibration logic and the drawn first integrator are not built yet; they stand in `signoff/pending`.

## Block diagram

```
             rfstring (25 k res_high_po, 16 taps)          int1_sc + ota1              int2_sc + ota2         comparator
 photodiode   IIN --[R]--T0--[R]--T1 ... T15--[R]--+ VTIA   Cs 4 pF swap-sampled,       Cs2 1.2 pF, Cr2,       StrongARM
 0..20 uA --->-+         \_____ RTRIM[3:0] ____/   |  ----> Cr 2 pF charge-swap DAC, -> Ci2 3 pF, SC CMFB -> + SR latch --> BS
 5 pF          |                 |   Cf 18 pF      |        Ci1 12 pF, SC CMFB              ^                  |
 trim DAC ---->+            -|tia_opamp>-----------+        RST shorts Ci1 and Ci2          |  VREFP/VREFN      |
 TRIM[6:0]                   +| VCM                         ^ bit B, BB --------------------+-------------------+
 (code-64)*6.25 nA                                          clkgen: CLK -> P1, P2, P1D, P2D (+ inverses), CLKC
 bias: IBIAS 10 uA -> 5 uA sinks for the TIA, OTA1, OTA2 and trim DAC
```

Cells (one block a file in `ip/`, hand-written SPICE; the regular lines of three files are typed
out by `ip/gen_regular.py`, and the files say which): `rfstring`, `tia`, `trimdac`, `bias`, `ota1`,
`int1_sc`, `ota2`, `int2_sc`, `comparator`, `clkgen`; the top `ip/rolux.spice` (ports VDDA VSSA VDDD
VSSD IIN IBIAS VCM VREFP VREFN CLK RST TRIM[6:0] RTRIM[3:0] BS). Levels, signs and timing that the
blocks share: `doc/chain.md`.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit e806bb1, which ran
`make test` and so `signoff run signoff/rolux.toml`, on 2026-12-24 (started 01:32 UTC). Every figure is
from the **schematic** (hand-written SPICE with estimated wire loads, no layout extracted) at the four
corners, without mismatch samples; noise figures are estimates from `.noise` (ngspice has no periodic
noise analysis). "Worst" is the corner figure nearest its limit. Nothing is from the model yet.

| row | limit | worst (corner) | other corners | state |
|---|---|---|---|---|
| dc_step_typical: DC step code difference vs nominal | +-0.5 %FS, tt | -0.104 %FS (tt) | - | met |
| dc_step_corners: DC step vs the corner's own Rt | +-1 %FS | -0.093 (tt) | -0.075, -0.070, -0.000 | met |
| supply_current: VDDA + IBIAS, clocked | <= 400 uA, tt | 210.6 uA (tt) | - | met |
| tia_phase_margin | >= 55 deg | 62.1 (ff_cold) | 64.1, 71.5, 73.5 | met |
| tia_bandwidth | >= 200 kHz | 321.5 (ss_cold) | 369.9, 328.0, 496.8 | met |
| ota1_dc_gain (schematic; the row asks for the extracted OTA) | >= 60 dB | 66.2 (ff_cold) | 67.3, 68.3, 68.0 | met on the schematic |
| ota1_phase_margin (schematic) | >= 60 deg | 90.5 (ff_cold) | 92.5, 96.2, 101.7 | met on the schematic |
| ota1_cmfb_from_vdd / _from_gnd | <= 10 mV | 2.62 / 1.67 (ss_hot) | | met |
| ota2_phase_margin | >= 60 deg | 90.0 (ff_cold) | 91.0, 94.2, 102.6 | met |
| ota2_cmfb_from_vdd / _from_gnd | <= 10 mV | 6.11 / 7.11 (ff_cold) | | met |
| model_agreement, cal_offset_after_trim, sndr, logic and flow rows | | not measured | | not built (pending) |
| full_scale_density (project, DR 1) | <= 0.95 | 0.901 (ss_cold) | 0.900, 0.894, 0.780 | met |
| full_scale_error (project, DR 1) | +-1 %FS | -0.168 (ss_hot) | +0.070, -0.067, -0.079 | met |
| startup_clocks (project, DR 2) | <= 8 clocks | 17 (tt) | 1, 1, 1 | **missed** (pending) |
| zero_offset (project, second review case 1) | +-190 nA | 14.7 nA (tt) | 8.6, 2.4, -4.3 | met |
| tia_dc_gain (project, second review case 2) | +-0.2 % | -0.070 (ss_hot) | -0.058, -0.059, -0.064 | met |
| trimdac_compliance (project) | <= 3.125 nA | 2.08 (ff_cold) | 1.89, 1.70, 2.02 | met |
| trimdac_lsb (project, DR 5) | 5.625 to 6.875 nA | 5.93 (ss_cold) | 6.16, 6.03, 6.34 | met |
| tia_flicker_noise (project, DR 6) | <= 2.0 uV rms | 15.2 (ff_cold) | 14.9, 14.6, 14.2 | **missed** (pending) |
| tia_thermal_noise (project) | <= 1.1 uV rms | 1.46 (ss_hot) | 1.32, 1.21, 1.25 | **missed** (pending) |
| rf_noise (project) | <= 1.1 uV rms | 0.97 (ss_hot) | 0.91, 0.87, 0.80 | met |
| dacbias_flicker_noise (project) | <= 0.8 uV rms | 3.52 (ss_cold) | 3.48, 3.20, 3.14 | **missed** (pending) |
| ota1_flicker_noise (project) | <= 1.8 uV rms | 27.7 (ff_cold) | 26.5, 23.7, 26.2 | **missed** (pending) |
| ota1_thermal_noise (project, folded into band) | <= 1.0 uV rms | 3.07 (ff_cold) | 2.98, 2.89, 2.59 | **missed** (pending) |
| int1_step / int2_step (project) | +-1 % of DAC step | -0.165 / -0.204 (ss_hot) | | met |
| clkgen_gap / clkgen_gap_max (project) | >= 5 / <= 10 ns | 5.57 (ff_cold) / 8.18 (ss_cold) | | met |
| comparator_pos / _neg / _reset (project) | 1 / 0 / 0 | 1 / 0 / 0 at every corner | | met |
| comparator_decision (project) | <= 10 ns | 2.87 (ss_cold) | 1.90, 2.49, 1.54 | met |
| bias_sink_min / _max (project) | 4.75 / 5.25 uA | 4.97 (ss_hot) / 5.12 (ff_cold) | | met |

"Other corners" lists the remaining corners in the order tt, ss_hot, ss_cold, ff_cold. The planted
fault (the TIA's Miller capacitor at a tenth, `tests/faults/`) turned tia_phase_margin into a failing
row in the same run. The verdict of that run: SIGNOFF OPEN (the spec check open, every failing row on
the pending list). The same run measured, at tt: the factory code 0 with Rt 24995 ohm from the string
copy, the zero-current code 0.1006 and the 10 uA code 0.4998 (`make` prints them), VDDD current
2.2 uA.

## Operating conditions (datasheet and bench conditions)

| item | value |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V (equal) |
| VCM, VREFN, VREFP | 0.800, 0.550, 1.175 V, each driven from at most 10 ohm (benches: 10 ohm) |
| IBIAS | 10 uA into the pin (benches: a source with 10 Mohm) |
| CLK | 1 MHz, 0 to VDDD; benches: 1 ns edges through 50 ohm |
| RST | high for 16 clocks after power-up or a clock restart (benches: clocks 0-15) |
| RTRIM[3:0] | factory code: the tap whose R(Tk -> B) is nearest 25.0 kohm at the part's corner |
| TRIM[6:0] | offset binary, (code - 64) x 6.25 nA into IIN; 64 after reset |
| photodiode (benches) | PWL current with 10 ns edges, 5 pF and 1 Gohm |
| temperature | 0 to 70 C |

The benches run at four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 70 C, res and cap high),
ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low).

## Tools and sign-off

The project needs `signoff`, the sign-off command of this workplace: it supplies the kit's models,
corners and seeds to every bench, judges every figure against the specification's locked rows
(`signoff/rolux.limits.toml`, an equal copy of the lock) and the project's own rows
(`signoff/rolux.toml`), and plants the faults in `tests/faults/`. Its last line is the verdict: only
**SIGNOFF PASS** is signed off. While rows or parts stand in `signoff/pending`, the verdict is
SIGNOFF OPEN. It also needs ngspice, Python 3 with pytest (`requirements.txt`) and GNU make.

| command | what it does |
|---|---|
| `make` | the main job: the `dc_step` bench at tt through `signoff sim`, printing its codes and errors |
| `make test` | the project's own tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=tia_ac CORNER=ss_cold` | one bench at one corner while designing |
| `.ci/run` | CI: installs what the project uses, runs `make test`, prints `signoff/pending` and each bench's time |

CI's time on 8 cores: 984 s (16.4 minutes) for the run above; the longest bench is dc_step, at most
14.3 minutes a corner on one thread (the corners run side by side). The same `.ci/run` on a clean
clone of the next commit (ed31474, which adds this README) gave identical figures in 854 s.

## Files

`ip/` cells; `benches/` decks, post scripts and the measurement library (`benches/measure.py`);
`signoff/` configuration, locked limits and the pending list; `tests/` pytest tests, own inputs in
`tests/cases/` (generated by `tests/cases/make_cases.py`), planted faults in `tests/faults/`;
`docs/` signal-chain conventions, design failures (`docs/failures.md`), review table
(`docs/review.md`); `doc/design_review.rst` the cases of the plan's second review.
