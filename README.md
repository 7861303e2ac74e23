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

Every figure below comes from one run, `.ci/run` on a clean clone of commit 3161322 (CI=true, empty
HOME, ../shared beside it; 2026-12-25, started 02:47 UTC, 1938 s on 8 cores, exit 0, 325 tests):
`int1_core` **SIGNOFF PASS**, `rolux` **SIGNOFF OPEN** (60 of 63 rows met; the three misses stand
in `signoff/pending`; all five planted faults caught). Every transistor figure equals that of the
earlier runs, which are in `doc/runs.md`. Source of each figure: **extracted** is the drawn `ota1`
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
