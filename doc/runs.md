# rolux CI run history

The clean-clone `.ci/run` runs behind the README's results before the current one, as the README
recorded them at the time. The current run and its figures are in the README.

## Trial runs of cffcf46 and 2ecc08b (2026-12-25)

`.ci/run` on a clean clone of cffcf46 (the chop mode built; started 06:31 UTC, 2624 s, 346 tests):
exit 1, `int1_core` SIGNOFF PASS, `rolux` SIGNOFF FAIL with 68 of 74 rows met: besides the four
pending rows, `model_agreement` read 0.214 %FS (design failures, chop mode 9) and `startup_chop`
23 clocks (chop mode 8); all six faults caught; the benches summed to 229.4 core-minutes, the
longest run dc_step at ff_cold (12.2 minutes), the chopped DC step started last and ended the
spec stage. Every other figure of that run equals the README's run, row for row, where the benches
did not change. The run of 2ecc08b (dc_step at a 20 ns largest step) was stopped once its
whole-channel runs showed 1.8 times the time, which
the run of ef26555 (README) showed to be the machine slowing, not the step (chop mode 9).

## Run of 3161322 (2026-12-25)

The README's results before the chop mode. Every figure in this section comes from one run, `.ci/run`
on a clean clone of commit 3161322 (CI=true, empty
HOME, ../shared beside it; 2026-12-25, started 02:47 UTC, 1938 s on 8 cores, exit 0, 325 tests):
`int1_core` **SIGNOFF PASS**, `rolux` **SIGNOFF OPEN** (60 of 63 rows met; the three misses stand
in `signoff/pending`; all five planted faults caught). Every transistor figure equals that of the
earlier runs below. Source of each figure: **extracted** is the drawn `ota1`
and `int1_sc` from their layout (capacitance only; Magic's extraction with each device's parallel
fingers merged into one multiplied instance for the `rolux` benches, Magic's own netlist for
`int1_core`) with the rest of the circuit from its schematic; every bench that contains `ota1` or
`int1_sc` (the rows marked *) simulates them extracted; **schematic** is hand-written SPICE with
junction areas and estimated wire loads; **model** is `model/rolux_model.sv` with its parameters
from block benches run in the same bench at that corner and sample (the drawn core extracted;
signoff's table labels these command benches "schematic"). Noise figures are estimates from `.noise`
(ngspice has no periodic noise analysis). Mismatch rows: fixed seeds at tt, or at every corner where
named. "Worst" is signoff's worst corner; the range spans the four corners (tt; ss_hot, ss_cold at
1.62 V; ff_cold at 1.98 V).

| row | limit | worst (corner) | range over corners or samples | source | state |
|---|---|---|---|---|---|
| ota1_dc_gain_extracted (locked, int1_core) | >= 60 dB | 65.84 (ss_cold) | 65.84 .. 70.94 | extracted ota1 + int1_sc | met |
| ota1_phase_margin_extracted (locked, int1_core) | >= 60 deg | 82.11 (ff_cold) | 82.11 .. 90.97 | extracted | met |
| int1_core drc, lvs, pex, planted layout fault | 0 errors, match | KLayout and Magic clean; LVS match; fault caught by LVS | | layout | met |
| dc_step_typical * | +-0.5 %FS | -0.073 (tt) | | schematic + extracted core | met |
| dc_step_corners * | +-1 %FS | -0.075 (ss_hot) | -0.075 .. -0.009 | schematic + extracted core | met |
| supply_current * | <= 400 uA | 320.0 (tt) | | schematic + extracted core | met |
| tia_phase_margin * | >= 55 deg | 57.82 (ff_cold) | 57.82 .. 64.57 | schematic TIA, extracted load | met |
| tia_bandwidth * | >= 200 kHz | 266.6 (ss_cold) | 266.6 .. 416.2 | schematic TIA, extracted load | met |
| ota1_dc_gain * | >= 60 dB | 65.94 (ss_cold) | 65.94 .. 70.96 | extracted, real bias and next stage | met |
| ota1_phase_margin * | >= 60 deg | 82.11 (ff_cold) | 82.11 .. 90.97 | extracted | met |
| ota1_cmfb_from_vdd / _from_gnd * | <= 10 mV | 3.40 / 3.14 (ff_cold) | 0.24 .. 3.40 | extracted | met |
| ota2_phase_margin * | >= 60 deg | 88.63 (ff_cold) | 88.63 .. 101.0 | schematic ota2, extracted int1 | met |
| ota2_cmfb_from_vdd / _from_gnd * | <= 10 mV | 1.98 / 1.25 (ff_cold) | 0.27 .. 1.98 | schematic ota2, extracted int1 | met |
| model_agreement (model_dc) | +-0.2 %FS | 0.092 (tt) | model 0.3989, transistors 0.3982 | model and extracted | met |
| cal_offset_after_trim, 10 samples a corner | <= 15 nA | 5.19 (ff_cold sample 5) | 0.10 .. 5.19 | model | met |
| cal_offset_before_trim (stretch) | reported | 125.3 (ss_cold sample 9) | 2.5 .. 125.3 | model | reported |
| sndr / sndr_stretch | >= 80 / 83 dB | 84.63 (ff_cold) | 84.63 .. 86.60 | model | met |
| dynamic_range (stretch) | >= 88 dB | 90.65 (ff_cold) | 90.65 .. 92.63 | model | met |
| cal_bench | 0 failures | 0 (22 cases) | | logic on the model (Icarus) | met |
| logic_reset | 0 unknown | 0 (63 checks, word and valid included) | | logic top (Icarus) | met |
| sinc3_bench (C4) | 0 failures | 0 (8 cases) | | decimator and logic top on the model (Icarus) | met |
| sinc3_sndr | >= 80 dB | 86.23 (ff_cold) | 86.23 .. 88.46 | model with the RTL decimator | met |
| sinc3_dc | <= 10 ppm | 232.8 (ss_hot) | 157.8 .. 232.8 | model with the RTL decimator | **missed** (pending) |
| flow_route_violations / flow_derate | 0 / >= 5 % | 0 / 5 | | OpenROAD flow, sky130hd, `rolux_logic` | met |
| flow setup / hold slack, slow corner | >= 0 ns | 0.688 / 0.598 | | OpenROAD flow | met |
| flow setup / hold slack, fast corner | >= 0 ns | 1.922 / 0.145 | | OpenROAD flow | met |
| logic top area (C2), printed | | 1711 cells, 18 947 um2, 47.4 % of a 205.95 um square die | | OpenROAD flow | |
| full_scale_density * (DR 1) | <= 0.95 | 0.902 (ss_cold) | 0.781 .. 0.902 | schematic + extracted core | met |
| full_scale_error * (DR 1) | +-1 %FS | 0.085 (ss_cold) | 0.040 .. 0.085 | schematic + extracted core | met |
| startup_clocks * (DR 2, R8) | <= 8 clocks | 1 (every corner) | 1 .. 1 | schematic + extracted core | met |
| zero_offset * | +-190 nA | 70.0 (ss_hot) | 53.1 .. 70.0 | schematic + extracted core | met |
| tia_dc_gain | +-0.2 % | -0.060 (ss_hot) | -0.060 .. -0.053 | schematic | met |
| tia_tail_margin / at 1.60 V (R7) | >= 50 mV | 82.9 (ss_cold) / 63.3 (ss_cold, 1.60 V) | 82.9 .. 607.8 | schematic | met |
| trimdac_compliance | <= 3.125 nA | 0.049 (ss_hot) | 0.040 .. 0.049 | schematic | met |
| trimdac_lsb (DR 5) | 5.625 .. 6.875 nA | 5.978 (ss_hot) | 5.978 .. 6.235 | schematic | met |
| trimdac_dnl32 / _dnl64, 30 samples (DR 5) | <= 0.5 LSB | 0.198 / 0.021 | | schematic | met |
| tia_flicker_noise * (R2) | <= 2.0 uV rms | 1.80 (ff_cold) | 1.64 .. 1.80 | schematic TIA, extracted load | met |
| tia_thermal_noise * | <= 1.1 uV rms | 0.48 (ss_hot) | 0.40 .. 0.48 | schematic | met |
| tia_folded_noise * (R1) | <= 2.3 uV rms | 2.22 (ff_cold) | 1.87 .. 2.22 | schematic | met |
| rf_noise * | <= 1.1 uV rms | 0.97 (ss_hot) | 0.80 .. 0.97 | schematic | met |
| dacbias_flicker_noise * (R2) | <= 0.8 uV rms | 0.178 (ss_hot) | 0.152 .. 0.178 | schematic | met |
| ota1_flicker_noise * (R2) | <= 1.8 uV rms | 1.38 (ff_cold) | 1.25 .. 1.38 | extracted | met |
| ota1_thermal_noise * (folded) | <= 1.0 uV rms | 2.13 (tt) | 1.85 .. 2.13 | extracted | **missed** (pending) |
| tia_sample_settle * | <= 50 uV | 1169 (ss_hot) | 539 .. 1169 | schematic TIA, extracted load | **missed** (pending) |
| int1_settle * (DR 4, R3) | +-0.1 % | 0.087 (ss_hot) | 0.028 .. 0.087 | extracted | met |
| int1_step / int2_step * | +-1 % | -0.620 (ss_hot) / -0.174 (ss_cold) | -0.620 .. -0.096 | extracted int1 | met |
| clkgen_gap / _gap_max * (R6) | >= 5 / <= 10 ns | 5.82 (ff_cold) / 8.66 (ss_cold) | 5.82 .. 8.66 | schematic, real loads | met |
| comparator_pos / _neg / _reset / _first_bit * | 1 / 0 / 0 / 1 | as required at every corner | | schematic | met |
| comparator_decision * | <= 10 ns | 3.17 (ss_cold) | 1.69 .. 3.17 | schematic | met |
| comparator_offset, 30 samples (stretch) | <= 10 mV | 13.2 (sample 23) | 0.39 .. 13.2 | schematic | missed, gates nothing |
| bias_sink_min / _max | 4.75 / 5.25 uA | 4.974 (ss_hot) / 5.122 (ff_cold) | | schematic | met |
| channel_offset *, 30 samples | <= 380 nA | 98.2 (sample 25) | 15.5 .. 98.2 | schematic + extracted OTA1 | met |
| ota1_cmfb_*_mismatch *, 10 samples | <= 10 mV | 4.30 / 4.61 (samples 8, 10) | 0.86 .. 4.61 | extracted | met |
| ota2_cmfb_*_mismatch *, 10 samples | <= 10 mV | 4.17 / 4.23 (samples 9, 2) | 0.15 .. 4.23 | schematic ota2, extracted int1 | met |

Planted faults, each caught in the same run: the TIA's Miller capacitor at a tenth
(`tia_phase_margin`, 4.4 deg at worst), the TIA mirror's degeneration resistor at a tenth of its
length (the model's offset beyond the trim range: `cal_offset_after_trim_nominal`, 2.50 uA), the
search's compare on the wrong side of the threshold (`cal_bench`, 69 failures), the decimator's
first differentiator delay updated every clock (`sinc3_bench`, 20 failures) and the drawn core's
skipped drain vias (LVS, `int1_core`).

CI time: 1938 s (32.3 minutes) on 8 cores, over the 30 minutes aimed at. The benches summed to
228.3 core-minutes, within the 240 aimed at, with little margin: the run of b8ded2b before it, the
same benches, summed to 246.8 (design failures, sinc3 decimator 3). In the run of 3161322: dc_step
55.5, full_scale 27.7, startup 24.9, model_spectrum 20.8, model_dc 14.1, comparator_offset 12.9,
model_cal 10.6, offset_blocks 10.3, clkgen_tran 7.4, logic_flow 6.4 (3.2 minutes on 2 cores); the
longest run dc_step at ff_cold, 16.4 minutes; the fault stage took 192 s. `int1_refload` and `tia_curves` have no row of their
own: `model_dc` and `model_spectrum` run `int1_refload`'s deck for the model, and `make plots` runs
`tia_curves`. The crossings (`make crossings`, outside CI) are in `doc/crossings.md`.

## Run of b8ded2b (2026-12-25)

`.ci/run` on a clean clone of b8ded2b (the decimator, its benches and the logic top's flow),
started 02:03 UTC: exit 0, 325 tests, 2057 s; `int1_core` SIGNOFF PASS, `rolux` SIGNOFF OPEN with
the same 60 of 63 rows and the same figures, row for row, as the README's run of 3161322; all five
faults caught; the benches summed to 246.8 core-minutes (dc_step 58.5, full_scale 31.1, startup
30.1), over the 240 aimed at.

## Runs of 135296c, 39261b2 and 9ec71ef (2026-12-24)

Every figure below comes from one run: `.ci/run` on a clean clone of commit 135296c, with CI=true
and an empty HOME, on 2026-12-24 (started 20:29 UTC, 2453 s on 8 cores, exit 0). It ran `make
test`: 254 tests passed, the core was drawn and extracted, and `signoff run` gave **SIGNOFF PASS**
for `int1_core` and **SIGNOFF OPEN** for `rolux` (57 of 59 rows met; the two failing rows stand in
`signoff/pending`; the three planted faults of `rolux` and the layout fault of `int1_core` were
caught). Source of each figure: **extracted** is the drawn `ota1` and `int1_sc` from their layout
(capacitance only; Magic's extraction with each device's parallel fingers merged into one
multiplied instance for the `rolux` benches, Magic's own netlist for `int1_core`) with the rest of
the circuit from its schematic; every bench that contains `ota1` or `int1_sc` (the rows marked *)
simulates them extracted; **schematic** is hand-written SPICE with junction areas and estimated wire
loads; **model** is `model/rolux_model.sv` with its parameters from block benches run in the same
bench at that corner and sample (the drawn core extracted; signoff's table labels these command
benches "schematic"). Noise figures are estimates from `.noise` (ngspice has no periodic noise
analysis). Mismatch rows: fixed seeds at tt, or at every corner where named. "Worst" is signoff's
worst corner; the range spans the four corners (tt; ss_hot, ss_cold at 1.62 V; ff_cold at 1.98 V).
Every transistor figure equals that of the earlier runs of bf83cfe and 66eaab7. A last `.ci/run`
on a clean clone of 39261b2 (the circuit fault aimed at the nominal row, `int1_refload` without its
middle level, these documents; started 21:22 UTC, exit 0, 254 tests, 2168 s) printed every figure
of this table unchanged, plus the new row `cal_offset_after_trim_nominal` (3.04 nA at tt; `rolux`
58 of 60 rows met), and caught all four faults (the model fault by that row, 2.50 uA). The final `.ci/run`, on a clean clone of 9ec71ef
(the model benches and curves on one Icarus runner and one wrdata reader; started 22:06 UTC,
exit 0, 254 tests, 2233 s), printed the same figures, row for row.

Planted faults, each caught in the same run: the TIA's Miller capacitor at a tenth
(`tia_phase_margin`, 4.4 deg at ff_cold), the TIA mirror's degeneration resistor at a tenth of its
length (the model's offset beyond the trim range: `cal_offset_after_trim`, 2.5 to 2.9 uA in all 40
corner-samples), the search's compare on the wrong side of the threshold (`cal_bench`, 69 failures)
and the drawn core's skipped drain vias (LVS, `int1_core`). In later commits the circuit fault is
aimed at `cal_offset_after_trim_nominal` (the same figure, one run at tt) to shorten CI.

CI time: 2453 s (40.9 minutes) on 8 cores in the run of 135296c, and 2168 s (36.1 minutes; fault
stage 228 s instead of 423) in the run of 39261b2, and 2233 s in the final run of 9ec71ef: over
the 30 minutes the project aims at.
In the run of 135296c the rows' benches summed to 258 core-minutes (dc_step 60.2, model_spectrum 23.3, full_scale 29.9, startup 26.9,
comparator_offset 19.2, model_dc 16.6, model_cal 13.7, offset_blocks 10.3, clkgen_tran 10.4; the
longest run dc_step at ff_cold, 17.8 minutes), and the fault stage took 423 s. What was tried and
what is left is in the design failures (model and calibration logic, 5). `int1_refload` and
`tia_curves` have no row of their own: `model_dc` and `model_spectrum` run `int1_refload`'s deck
for the model, and `make plots` runs `tia_curves`. The crossings (`make crossings`, outside CI) are
in `doc/crossings.md`.

## Where the benches' time goes (design review R15)

Measured on 2026-12-25 with `signoff sim signoff/rolux.toml BENCH --corner CORNER --samples 0` (the
mismatch bench with `--samples 30 -j 1`), schematic with the extracted core, on the shared 8-core
machine: wall times move by up to 30 % with its load, the Newton iteration counts of ngspice's
`rusage` do not. A whole-channel clock at tt (the dc_step fixture, clocks 0-47) takes 137 accepted
and 37 rejected time points, about 55 of them in the 25 ns after each clock edge; every rejection is
by truncation error (`itl4=40` gave the same points), so the time is the circuit's own edges. Gear
integration took 1.8 times the iterations, and a 250 ns largest step took as long over the 320 clocks
of dc_step at tt and moved err_nominal_pct from -0.073 to -0.409 %FS: the whole-channel decks keep
their controls. Likewise the 0.1 ns step of comparator_offset and clkgen_tran carries their figures:
at 1 ns the offsets of 5 mismatch samples moved by up to 25 mV and the clock gaps by up to 0.23 ns,
while at 0.05 ns 3 samples read the same offsets as at 0.1 ns. Kept, each with the same figures:
- clkgen_tran ends at 2.6 us, just after the last edge it reads, with its currents averaged over
  0.6 to 2.6 us: the same timing figures at tt and ss_cold, iddd_ua within 0.01 % and
  iddd_comparator_ua within 0.13 % (1.8 to 1.4 minutes at tt, 1.5 to 1.3 at ss_cold).
- offset_blocks solves its operating point again only when the factory code is not 0, the code its
  first one was solved at (every one of the 30 samples at tt is at code 0): the same figures in all
  30 samples, 13.5 to 6.7 core-minutes.
- int1_refload, which model_dc and model_spectrum run, takes a 5 ns largest step in place of 1 ns:
  37 % of the iterations; k_vrefn_ua_per_v -8.853 uA/V at tt against -8.859 at 1 ns and -8.822 at
  0.5 ns (the step's own scatter). In model_spectrum at tt the deck took 31 s in place of 61 s;
  through the model's reference loading (kref_ua_per_v -8.859 to -8.847) sndr_db read 85.97 in place
  of 85.85 dB, dr_db 91.94 in place of 91.99 and sinc3_sndr_db 87.77 in place of 87.68, within the
  scatter of an SNDR read on about 260 noise bins (an estimate: about 0.3 dB); sinc3_dc_err_ppm
  196.4 for 196.5.
- tia_noise and model/decks/dc_params.sp skip the same repeated operating point at code 0: the same
  figures at tt.

## The chopped whole channel, timed and at the corners outside CI (design review C3)

A 20-clock run of the whole channel (the dc_step deck cut to 20.5 us, extracted core, tt, both runs
side by side on the shared machine, ngspice alone): 41.2 s with CHOP low, 33.6 s with CHOP high, so
the chopped channel costs no more a clock than the plain one and CI carries one chopped DC step at tt
(rows dc_step_chop and startup_chop from the same record). The first full tt pair (`signoff sim
signoff/rolux.toml dc_step --corner tt --samples 0`, the first drawing of the choppers, before the
placement and size changes of design failures, chop mode 3): err_nominal_pct -0.287 plain and
-0.043 %FS chopped, zero-current offset 87.9 and 75.7 nA.

The `make chop-corners` runs of commit 33ca411 (the same circuit as the final one; 2026-12-25, the
three corners side by side), CHOP high, extracted core: err_corner_pct -0.075 (ss_hot), -0.162
(ss_cold), -0.214 %FS (ff_cold), inside the +-1 %FS that dc_step_corners holds the plain channel to
(err_nominal_pct -0.378, -0.073 and -7.70: the nominal code is judged at tt only; ff_cold's Rt is
21.26 kohm); startup_clocks 1 at each (read with the band over clocks 48-79; the band over 48-159
that the post script now takes holds that band, so the figure cannot grow: design failures, chop
mode 8); zero-current offset 63.9, 87.7 and 81.8 nA; VDDA current
317.6, 314.3 and 322.6 uA.
