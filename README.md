# rolux

rolux is a self-calibrating optical-power monitor channel, product IP on SKY130 (sky130A). A
monitor-photodiode current of 0 to 20 uA goes through a transresistance amplifier (TIA) into a
second-order switched-capacitor delta-sigma modulator clocked at 1 MHz, which gives a single-bit
stream for 80 dB SNDR in a 2 kHz band (oversampling ratio 250), from 1.62 to 1.98 V and 0 to 70 C.
A 7-bit trim DAC at the TIA input, set by calibration logic, nulls the offset at zero current. The
references place 0 uA at 10 % and 20 uA at 90 % ones density.

This tree holds the whole channel as transistors with its benches, closed on noise, start-up,
mismatch and the crossings, in two modes: plain, and chopped (CHOP high: two choppers around the
first integrator's OTA swap once a clock, so its offset and flicker move to fs/2); the first
integrator's core (`ota1` and `int1_sc`) drawn in Magic from
the kit's generators, extracted and simulated as drawn in every bench that uses it; the channel's
real-number model (`model/`) with its parameters from block benches at each corner and sample; the
logic top (`rtl/rolux_logic.sv`: the calibration logic `rtl/rolux_cal.sv` and the on-chip sinc3
decimator `rtl/rolux_sinc3.sv`, 24-bit words at 4 kS/s) with its benches and its run through the
kit's stock OpenROAD flow (`flow/`); and the datasheet (`doc/datasheet.md`). Three rows are unmet
and stand in `signoff/pending` with their best figures and the attempts made.

## Block diagram

```
             rfstring (25 k res_high_po, 16 taps)          int1_sc + ota1              int2_sc + ota2         comparator
 photodiode   IIN --[R]--T0--[R]--T1 ... T15--[R]--+ VTIA   Cs 4 pF swap-sampled,       Cs2 0.6 pF, Cr2,       StrongARM
 0..20 uA --->-+         \_____ RTRIM[3:0] ____/   |  ----> Cr 2 pF charge-swap DAC, -> Ci2 3 pF, SC CMFB -> + SR latch --> BS
 5 pF          |                 |   Cf 22 pF      |        Ci1 12 pF, SC CMFB              ^                  |
 trim DAC ---->+            -|tia_opamp>-----------+        RST shorts Ci1 and Ci2          |  VREFP/VREFN      |
 TRIM[6:0]                   +| VCM                         ^ bit B, BB --------------------+-------------------+
 (code-64)*6.25 nA, sign and magnitude                      clkgen: CLK -> P1, P2, P1D, P2D (+ inverses), CLKC
 bias: IBIAS 10 uA -> 5 uA sinks for the TIA, OTA1 and OTA2, 200 nA for the trim DAC
 chop mode (CHOP high): int1_sc's choppers (summing nodes -> OTA1 inputs, OTA1 outputs -> Ci1 and
 int2) take CHA/CHX and their inverses from clkgen, which swaps them after each P1, before P2
```

Cells (one block a file in `ip/`, hand-written SPICE; the regular lines of three files are typed
out by `ip/gen_regular.py`, and the files say which): `rfstring`, `tia`, `trimdac`, `bias`, `ota1`,
`int1_sc`, `ota2`, `int2_sc`, `comparator`, `clkgen`; the top `ip/rolux.spice` (ports VDDA VSSA VDDD
VSSD IIN IBIAS VCM VREFP VREFN CLK RST TRIM[6:0] RTRIM[3:0] BS CHOP). Levels, signs and timing that the
blocks share, the blocks' sizing summaries and how each bench works: `doc/chain.md`.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit ef26555 (CI=true, empty
HOME, ../shared beside it; 2026-12-25, started 09:35 UTC, 3114 s on 8 cores, 347 tests; its exit status was not recorded, and its log
ends with both verdicts, the pending list and the times, with no error):
`int1_core` **SIGNOFF PASS**, `rolux` **SIGNOFF OPEN** (70 of 74 rows met; the misses stand in
`signoff/pending`; all six planted faults caught). Earlier runs are in `doc/runs.md`. Source of each
figure: **extracted** is the drawn `ota1` and `int1_sc` (with its choppers) from their layout
(capacitance only; Magic's extraction with each device's parallel fingers merged into one
multiplied instance for the `rolux` benches, Magic's own netlist for `int1_core`) with the rest of
the circuit from its schematic; every bench that contains `ota1` or `int1_sc` (the rows marked *)
simulates them extracted; **schematic** is hand-written SPICE with junction areas and estimated wire
loads; **model** is `model/rolux_model.sv` with its parameters from block benches run in the same
bench at that corner and sample (the drawn core extracted; signoff's table labels these command
benches "schematic"). Noise figures are estimates from `.noise` (ngspice has no periodic noise
analysis). Mismatch rows: fixed seeds at tt, or at every corner where named. "Worst" is signoff's
worst corner; the range spans the four corners (tt; ss_hot, ss_cold at 1.62 V; ff_cold at 1.98 V).
Rows with CHOP high say "chop"; every other row runs with CHOP low.

| row | limit | worst (corner) | range over corners or samples | source | state |
|---|---|---|---|---|---|
| ota1_dc_gain_extracted (locked, int1_core) | >= 60 dB | 65.85 (ss_cold) | 65.85 .. 70.94 | extracted ota1 + int1_sc | met |
| ota1_phase_margin_extracted (locked, int1_core) | >= 60 deg | 78.55 (ss_cold) | 78.55 .. 82.49 | extracted | met |
| int1_core drc, lvs, pex, planted layout fault | 0 errors, match | KLayout and Magic clean; LVS match; fault caught by LVS | | layout | met |
| dc_step_typical * | +-0.5 %FS | -0.287 (tt) | | schematic + extracted core | met |
| dc_step_corners * | +-1 %FS | -0.276 (tt) | -0.276 .. -0.101 | schematic + extracted core | met |
| supply_current * | <= 400 uA | 320.0 (tt) | | schematic + extracted core | met |
| tia_phase_margin * | >= 55 deg | 57.81 (ff_cold) | 57.81 .. 64.57 | schematic TIA, extracted load | met |
| tia_bandwidth * | >= 200 kHz | 266.6 (ss_cold) | 266.6 .. 416.3 | schematic TIA, extracted load | met |
| ota1_dc_gain * | >= 60 dB | 65.95 (ss_cold) | 65.95 .. 70.96 | extracted, real bias and next stage | met |
| ota1_phase_margin * | >= 60 deg | 78.64 (ss_cold) | 78.64 .. 82.50 | extracted | met |
| ota1_cmfb_from_vdd / _from_gnd * | <= 10 mV | 3.85 / 3.14 (ff_cold) | 0.29 .. 3.85 | extracted | met |
| ota2_phase_margin * | >= 60 deg | 88.63 (ff_cold) | 88.63 .. 100.9 | schematic ota2, extracted int1 | met |
| ota2_cmfb_from_vdd / _from_gnd * | <= 10 mV | 1.95 / 1.25 (ff_cold) | 0.28 .. 1.95 | schematic ota2, extracted int1 | met |
| model_agreement (model_dc) | +-0.2 %FS | 0.031 (tt) | model 0.39893, transistors 0.39868 (20 ns largest step) | model and extracted | met |
| cal_offset_after_trim, 10 samples a corner | <= 15 nA | 5.86 (ff_cold sample 3) | 0.07 .. 5.86 | model | met |
| cal_offset_before_trim (stretch) | reported | 142.2 | 28.6 .. 142.2 | model | reported |
| sndr / sndr_stretch | >= 80 / 83 dB | 84.57 (ff_cold) | 84.57 .. 86.65 | model | met |
| dynamic_range (stretch) | >= 88 dB | 90.59 (ff_cold) | 90.59 .. 92.48 | model | met |
| cal_bench | 0 failures | 0 | | logic on the model (Icarus) | met |
| logic_reset | 0 unknown | 0 (word and valid included) | | logic top (Icarus) | met |
| sinc3_bench (C4) | 0 failures | 0 (8 cases) | | decimator and logic top on the model (Icarus) | met |
| sinc3_sndr | >= 80 dB | 86.44 (ff_cold) | 86.44 .. 88.29 | model with the RTL decimator | met |
| sinc3_dc | <= 10 ppm | 156.2 (ff_cold) | 101.7 .. 156.2 | model with the RTL decimator | **missed** (pending) |
| flow_route_violations / flow_derate | 0 / >= 5 % | 0 / 5 | | OpenROAD flow, sky130hd, `rolux_logic` | met |
| flow setup / hold slack, slow corner | >= 0 ns | 0.688 / 0.598 | | OpenROAD flow | met |
| flow setup / hold slack, fast corner | >= 0 ns | 1.922 / 0.145 | | OpenROAD flow | met |
| logic top area (C2), printed | | 1711 cells, 18 947 um2, 47.4 % of a 205.95 um square die | | OpenROAD flow | |
| full_scale_density * (DR 1) | <= 0.95 | 0.903 (ss_cold) | 0.780 .. 0.903 | schematic + extracted core | met |
| full_scale_error * (DR 1) | +-1 %FS | 0.146 (ss_cold) | 0.009 .. 0.146 | schematic + extracted core | met |
| startup_clocks * (DR 2, R8) | <= 8 clocks | 1 (every corner) | 1 .. 1 | schematic + extracted core | met |
| zero_offset * | +-190 nA | 106.2 (tt) | 76.1 .. 106.2 | schematic + extracted core | met |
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
| ota1_thermal_noise * (folded; the chop mode's figure is the same) | <= 1.0 uV rms | 2.32 (ss_hot) | 2.09 .. 2.32 | extracted | **missed** (pending) |
| tia_sample_settle * | <= 50 uV | 904 (tt) | 348 .. 904 | schematic TIA, extracted load | **missed** (pending) |
| int1_settle * (DR 4, R3) | +-0.1 % | 0.086 (ss_hot) | 0.004 .. 0.086 | extracted | met |
| int1_step / int2_step * | +-1 % | -0.508 (ss_hot) / -0.172 (ss_cold) | -0.508 .. -0.099 | extracted int1 | met |
| clkgen_gap / _gap_max * (R6) | >= 5 / <= 10 ns | 5.84 (ff_cold) / 8.68 (ss_cold) | 5.84 .. 8.68 | schematic, real loads | met |
| comparator_pos / _neg / _reset / _first_bit * | 1 / 0 / 0 / 1 | as required at every corner | | schematic | met |
| comparator_decision * | <= 10 ns | 2.71 (ss_cold) | 1.40 .. 2.71 | schematic | met |
| comparator_offset, 30 samples (R17) | <= 10 mV | 5.78 (sample 13) | 0.16 .. 5.78 | schematic | met |
| bias_sink_min / _max | 4.75 / 5.25 uA | 4.974 (ss_hot) / 5.122 (ff_cold) | | schematic | met |
| channel_offset *, 30 samples | <= 380 nA | 97.3 (sample 25) | 12.9 .. 97.3 | schematic + extracted OTA1 | met |
| ota1_cmfb_*_mismatch *, 10 samples | <= 10 mV | 6.70 / 7.20 (sample 9) | 0.63 .. 7.20 | extracted | met |
| ota2_cmfb_*_mismatch *, 10 samples | <= 10 mV | 5.09 / 5.51 (samples 7, 5) | 0.35 .. 5.51 | schematic ota2, extracted int1 | met |
| chop_overlap (C1) | 0 ns | 0 (every corner) | | schematic clkgen, real loads | met |
| chop_before_p2 / chop_after_p1 | >= 0 ns | 4.67 / 0.61 (ff_cold) | 4.67 .. 6.12 / 0.61 .. 1.14 | schematic clkgen, real loads | met |
| int1_settle_chop * (chop) | +-0.1 % | 0.164 (ss_hot) | 0.008 .. 0.164 | extracted | **missed** (pending) |
| chop_offset *, 10 samples (chop) | <= 2 nA | 0.76 (sample 5) | 0.08 .. 0.76 (CHOP low, same samples: 2.5 .. 55.9) | extracted | met |
| ota1_flicker_noise_chopped * (chop) | <= 0.3 uV rms | 0.094 (ff_cold) | 0.081 .. 0.094 | extracted, estimate from .noise near 500 kHz | met |
| dc_step_chop * (chop, tt) | +-0.5 %FS | -0.195 (tt) | | schematic + extracted core | met |
| startup_chop * (chop, tt, C3) | <= 8 clocks | 1 (tt) | | schematic + extracted core | met |
| sndr_chop (chop) | >= 80 dB | 84.70 (ff_cold) | 84.70 .. 86.75 | model | met |
| cal_offset_after_trim_chop, 10 samples a corner (chop, C5) | <= 15 nA | 5.10 (ss_hot sample 5) | 0.02 .. 5.10 | model | met |
| cal_offset_after_trim_nominal | <= 15 nA | 3.04 (tt) | | model | met |

The chopped DC step at ss_hot, ss_cold and ff_cold (`make chop-corners`, outside CI) is in
`doc/runs.md`.

Planted faults, each caught in the same run: the TIA's Miller capacitor at a tenth
(`tia_phase_margin`), the TIA mirror's degeneration resistor at a tenth of its length (the model's
offset beyond the trim range: `cal_offset_after_trim_nominal`), the search's compare on the wrong
side of the threshold (`cal_bench`), the decimator's first differentiator delay updated every clock
(`sinc3_bench`), the chop phases' drivers fed from the select instead of the non-overlap gates
(`chop_overlap`, 0.889 ns at tt) and the drawn core's skipped drain vias (LVS, `int1_core`).

CI time: 3114 s (51.9 minutes) on 8 cores, over the 30 minutes aimed at. The benches summed to
328.8 core-minutes as printed, **over the 240 aimed at**: dc_step 86.0, full_scale 34.8, startup 33.7, comparator_offset 24.8, model_spectrum 23.1, model_dc 16.5, model_cal 13.8, clkgen_tran 11.8, chop_offset 11.1, comparator_tran 10.3, logic_flow 7.3 (3.6 minutes on 2 cores); the longest run dc_step at ff_cold,
19.5 minutes, then `model_dc` at 16.5; the fault stage took 585 s. The machine ran slower than in the
trial run of cffcf46 four hours before (run history), whose benches, the same but for
`comparator_offset`'s 9 bisection steps and `model_dc`'s 50 ns step, summed to 229.4: the
`int_sign` deck alone took 24.5 s at about 08:05 UTC and 36.8 s at 10:30 UTC on the idle machine, and
dc_step at tt 588 s in the trial run against 1022 s here with the same deck. The budget as printed
is therefore not shown by this run; a second clean-clone run of 00aab0b (the same code, started
10:29 UTC, 2827 s, exit 0), with every figure equal row for row, printed 290.3 (dc_step 71.6, its tt
run 768 s). `model_dc` runs the dc_step deck with a 20 ns largest step,
which its 0.2 %FS row needs (design failures, chop mode 9). `int1_refload` has no row of its own:
`model_dc` and `model_spectrum` run its deck for the model. The crossings (`make crossings`,
outside CI) are in `doc/crossings.md`.

## Operating conditions (datasheet and bench conditions)

| item | value |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V (equal) |
| VCM, VREFN, VREFP | 0.800, 0.550, 1.175 V, each driven from at most 10 ohm (benches: 10 ohm) |
| IBIAS | 10 uA into the pin (benches: a source with 10 Mohm) |
| CLK | 1 MHz, 0 to VDDD; benches: 1 ns edges through 50 ohm |
| RST | high for 16 clocks after power-up or a clock restart (benches: clocks 0-15) |
| CHOP | static, 0 or VDDD; changed only while the logic's rst_n is low (benches: 0, or VDDD in the chop mode's rows) |
| RTRIM[3:0] | factory code: the tap whose R(Tk -> B) is nearest 25.0 kohm at the part's corner |
| TRIM[6:0] | offset binary, (code - 64) x 6.25 nA into IIN; 64 after reset |
| photodiode (benches) | PWL current with 10 ns edges, 5 pF and 1 Gohm |
| temperature | 0 to 70 C |

The benches run at four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 70 C, res and cap high),
ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low).

## Tools and sign-off

The project needs `signoff`, the sign-off command of this workplace: it supplies the kit's models,
corners and seeds to every bench, extracts the drawn cells, judges every figure against the
specification's locked rows (`signoff/rolux.limits.toml` and `signoff/int1_core.limits.toml`, equal
copies of the lock) and the project's own rows (`signoff/rolux.toml`, `signoff/int1_core.toml`), and
plants the faults in `tests/faults/`. Its last line is the verdict: only **SIGNOFF PASS** is signed
off. While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN. It also needs
ngspice, Magic (with the kit's `$PDK_ROOT`), Icarus Verilog, OpenROAD and Yosys with the stock flow in
`$FLOW_HOME`, Python 3 with pytest, numpy, scipy and matplotlib (`requirements.txt`, installed by
`make` into the virtual environment `build/venv`, for which Debian needs `python3-venv`) and GNU make; `make plots` needs KLayout's Python module
(`$PYTHON_EXE`).

| command | what it does |
|---|---|
| `make` | the main job: the `dc_step` bench at tt through `signoff sim`, printing its codes and errors; it first makes `build/venv` and the drawn core if they are not there |
| `make test` | the project's own tests (pytest), the drawn core (`make layout`), then `signoff run` on every configuration in `signoff/`; it makes `build/venv` first |
| `make layout` | draws `ota1` and `int1_sc` (`layout/*.tcl`, Magic) into `build/layout/`, extracts them (`signoff extract`) and merges each device's parallel fingers into one instance (`tools/merge_parallel.py`) for the whole-channel benches |
| `make bench BENCH=tia_ac CORNER=ss_cold` | one bench at one corner while designing |
| `make crossings` | outside CI: each block's shortest bench at the six crossings (`doc/crossings.md`) |
| `make chop-corners` | outside CI: the chopped DC step and start-up at ss_hot, ss_cold and ff_cold (CI runs them at tt); logs in `build/chop-corners/`, figures in `doc/runs.md` |
| `make plots` | after `make test`: the datasheet's pictures in `doc/plots/` (the layout by `tools/plots.py`, the curves by `tools/curves.py` from the sign-off run's folders and a run of `tia_ac`; each PNG says so) |
| `.ci/run` | CI: installs the machine's packages that the project uses (make, git, python3-venv), runs `make test`, prints `signoff/pending` and each bench's time and core-minutes, with their sum against the 240 core-minute budget |

## Layout of the first-integrator core

![drawn core: ota1 (left), int1_sc (right)](doc/plots/layout.png)

`layout/lib.tcl` reads a cell's own SPICE (sizes and nets, so LVS compares like with like), draws
each device with the kit's generator (each transistor in its own guard ring) and wires it by straight
risers to one met3 track a net in a channel between two rows; a large cell is several such bands,
joined by one spine a shared net; a cell's clocks (and in `int1_sc` its reset and switched bottom
plates) get tracks of their own, apart from the bias and summing-node tracks. `layout/int1_sc.tcl`:
the 36 capacitor units (1 pF) in a 4 x 9 common-centroid array (each group's units in pairs
symmetric about the centre, and each row's neighbours paired alike in both halves, so no switched
bottom plate couples into one summing node alone) inside a ring of dummy units on VSSA, the switches
above: the input chopper first, INP's four switches then INN's, so that the chop gates couple alike
into both OTA inputs (a swap would otherwise hand the difference to a summing node every clock), the
output chopper last. `layout/ota1.tcl`: input pair, sinks and loads interleaved
ABBA with a dummy at each end of a group, each leg beside its degeneration resistor. The GDS is built
in `build/layout/` and never committed. A planted fault (`tests/faults/layout_drain_via_skipped.patch`)
drops drain contacts in the layout script and must fail LVS.

## Files

`ip/` cells; `layout/` the Magic scripts of the drawn core; `benches/` decks, post scripts, the
measurement code (`benches/measure.py`, `benches/noise_sum.py`) and the command benches of the model
and the logic; `model/` the real-number model (`rolux_model.sv`), its parameter files
(`params.py`, `ideal.params`, generated), its benches' library (`bench.py`), block decks
(`decks/`), the spectrum measurement (`spectrum.py`) and the decimator's word measurement
(`words.py`); `rtl/` the logic top `rolux_logic.sv` with the calibration logic `rolux_cal.sv` and
the sinc3 decimator `rolux_sinc3.sv`; `tb/` the logic's reset test, calibration bench and
decimator bench; `flow/` the OpenROAD configuration, SDC and report script;
`signoff/` configurations, locked limits, the pending list and the crossings configuration; `tests/`
pytest tests, own inputs in `tests/cases/` (generated by the scripts there, or hand-written where
their README says), planted faults in `tests/faults/`; `tools/` the bench-time report, the finger
merger of the extracted netlists, the layout picture and the datasheet's curves; `doc/` the
datasheet (`datasheet.md`), signal-chain conventions, the model's parameters and the noise budget
(`chain.md`), design failures (`failures.md`), the review table (`design_review.rst`), the
crossings (`crossings.md`) and the pictures (`plots/`).
