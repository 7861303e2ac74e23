# rolux review table

The project's own table for the findings of the design review of the plan (design review of the
plan, DR 1-8) and of its second review ("rolux: cases from the second review of the plan", cases 1 and 2): for each, what in
this project covers it now, and what part of the plan will. "Covered" names a bench, row or test
that exists in this tree and runs in CI; "planned" names work not built yet, which stands in
`signoff/pending` under a key without a colon.

| finding | what covers it here | state |
|---|---|---|
| DR 1: 20 uA overloads the modulator at the slow corners | `rfstring` (tapped string) and `tia` (taps select the op-amp input, RTRIM decoder); the factory-code search in the control block of `dc_step`, `full_scale` and `tia_ac`; project rows `full_scale_density` and `full_scale_error` (bench `full_scale`, every corner) | covered on transistors; the model's recovery from 25 uA is planned with the model |
| DR 2: start-up and overload leave the integrators clipped | RST pin on `int1_sc`, `int2_sc` and `comparator`; `dc_step` holds RST for clocks 0-15 and prints `x1_c32_v`, `x2_c32_v` (integrator states at clock 32) and the peaks after release; trim held at 64 and the bench `startup` (whole channel from both rails, every corner) with the row `startup_clocks` (at most 8 clocks) | covered; the row is unmet at tt (17 clocks) and stands in the pending list; the logic's reset and overload handling are planned |
| DR 3: SC CMFB refresh too weak for 10 mV in 5 us | refresh ratio in `ota1`/`ota2` (sizes commented in the cells); benches `ota1_cmfb`, `ota2_cmfb` start with outputs and CMFB charge at the rail, real `clkgen`; locked rows `ota1_cmfb_from_vdd/gnd`, `ota2_cmfb_from_vdd/gnd` | covered |
| DR 4: AC rows without a DC operating point | pseudo-resistors from each CMFB control node in `ota1`/`ota2`; AC benches `ota1_ac`, `ota2_ac`, `tia_ac` break the loop bench-side with clocks held, real SC loads, and print the DC output level they found | covered; the transient cross-check of one phase margin is planned |
| DR 5: calibration residual can exceed 15 nA | `trimdac` offset binary, units repeated or W-scaled, no m= on own cells; bench `trimdac_dc` prints every bit's step at every corner; project row `trimdac_lsb` ; row `trimdac_compliance` (IOUT up to 0.9 V) | covered in part; DNL at 3 sigma (mismatch samples), the half-LSB threshold, the k/k+1 trial and the 4096-clock residual are planned with the logic and the model |
| DR 6: flicker noise left out | pfet_01v8_lvt input pairs of 300-500 um2 in `tia` and `ota1` (sizes commented) ; benches `tia_noise` and `ota1_noise` (estimates from .noise, thermal and flicker apart, every corner) with rows at the budget's lines | covered; the flicker rows miss by 7 to 15 times (current sources, not the input pairs) and stand in the pending list with the thermal rows; the model's use of the figures is planned |
| DR 7: reference source impedance distorts the input | every bench drives VCM, VREFN and VREFP through 10 ohm | covered as a bench condition; the int1_sc bench of reference current per volt and the model's use of it are planned |
| DR 8: CI time | `dc_step` and `full_scale` lean decks (only needed nodes saved), `minutes` set from a timed 20-clock run; the planted fault on the short bench `tia_ac`; `.ci/run` prints each bench's run time and CI's time | covered |
| second review, case 1: sampler charge through the tap shifts the offset | taps on the op-amp input, sampler on the op-amp output (signal-chain conventions, "Changes to the plan", 1); `dc_step` prints `offset_low_na`, the zero-current code's systematic offset as an input current, every clocked offset included | circuit fixed; budgeting the residual clocked offset and feeding it to the model is planned |
| second review, case 2: the corner row's ideal cancels TIA gain error | Rt read on a copy of `rfstring` with 10 uA forced, in `dc_step`'s control block; `dc_step` prints `rt_ohm` and, beside it, `rt_from_vtia_ohm`; bench `tia_dc` with row `tia_dc_gain` (TIA transresistance at 10 and 20 uA against the string copy, within 0.2 %); measurement tests in `tests/test_measure.py` | fixed; `tia_dc` found a trim-DAC compliance fault at the slow corners, now fixed |
