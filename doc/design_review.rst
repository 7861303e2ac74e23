rolux review table
==================

The project's one table of review findings: the design review of the plan (DR 1-8), its second
review (cases 1 and 2), the review of the first circuit (R1-R12) and, of the review of the
plan's fourth step, C1 to C5; of the review of the landed channel, R13 to R19. For each finding, what in this
tree covers it: a bench, a row (judged by ``signoff run`` in CI), a test, or a recorded run outside
CI. "Pending" means the row or part stands in ``signoff/pending`` with its figure. Figures name their
source: schematic, extracted (the drawn first-integrator core), or a hand calculation.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 55 23

   * - finding
     - what covers it
     - state
   * - DR 1: 20 uA overloads the modulator at the slow corners
     - tapped ``rfstring`` and ``tia`` (taps select the op-amp input); the factory-code search in
       ``dc_step``, ``full_scale``, ``tia_ac``, ``tia_noise``, ``offset_blocks``; rows
       ``full_scale_density`` and ``full_scale_error`` (every corner)
     - covered; on the model, 25 uA clips the loop and it converts again within 50 clocks of the
       return (test ``test_recovery_from_25ua`` in ``tests/test_model.py``)
   * - DR 2: start-up and overload leave the integrators clipped
     - RST on ``int1_sc``, ``int2_sc`` and ``comparator``; the comparator skips the first decision
       after release and gives B = 1 (R8); bench ``startup`` from both rails, row ``startup_clocks``
     - covered; ``rtl/rolux_cal.sv`` raises RST for 16 clocks after reset and for 2 after 64 equal
       bits, TRIM is 64 after reset and the first window opens 64 clocks after RST; the model starts
       as the circuit does; row ``logic_reset`` (Icarus) and the overload case of ``cal_bench``
   * - DR 3: SC CMFB refresh too weak for 10 mV in 5 us
     - refresh in both phases (ratio 1.5) in ``ota1`` and ``ota2``; ``ota1_cmfb``/``ota2_cmfb`` from
       either rail with the real clock generator; the four locked rows; the same in 10 mismatch
       samples (``*_cmfb_*_mismatch``)
     - covered (ota1 extracted)
   * - DR 4: AC rows without a DC operating point
     - pseudo-resistors on each CMFB control node; ``tia_ac``, ``ota1_ac``, ``ota2_ac`` break the loop
       bench-side with the clocks held and print the DC point; the transient cross-check is
       ``int1_settle`` (overshoot and the phase margin it implies)
     - covered
   * - DR 5: calibration residual can exceed 15 nA
     - ``trimdac`` sign and magnitude from repeated units; ``trimdac_dc`` with rows ``trimdac_lsb``,
       ``trimdac_compliance``, ``trimdac_dnl32`` and ``trimdac_dnl64`` (30 mismatch samples)
     - covered: the logic's threshold at 10 % plus half an LSB and its k/k+1 trial; ``cal_bench``
       plants DNL of +1 and -1.5 LSB at the 32 and 64 carries and noise of 1 LSB rms; row
       ``cal_offset_after_trim`` on the model over 4096 clocks at every corner and 10 samples
       (``model_cal``, figures in the README); with 1 LSB rms of noise one of 200 random offsets
       ended at 16 nA (design failures, model and calibration logic 4)
   * - DR 6: flicker noise left out
     - lvt input pairs sized for flicker; ``tia_noise`` and ``ota1_noise`` with flicker and thermal
       apart at every corner; rows at the budget's lines; the noise budget table in the
       signal-chain page
     - covered; ``ota1_thermal_noise`` pending; the model takes the flicker and white densities of
       both benches at each corner (``model_spectrum``, ``model_dc``)
   * - DR 7: reference source impedance distorts the input
     - references through 10 ohm in every bench; ``int1_refload`` prints each reference's current per
       volt of VTIA at every corner
     - covered: the model's VREFN moves by 10 ohm times the bench's current per volt
       (``model_spectrum`` and ``model_dc`` run ``int1_refload`` at their corner)
   * - DR 8: CI time
     - lean whole-channel decks, ``minutes`` per bench; planted faults on short benches; the drawn
       core simulated with its parallel fingers merged (``tools/merge_parallel.py``) and KLU in the
       transient benches; ``.ci/run`` prints each bench's time and CI's time
     - bench times printed (command benches too); CI took 40.9 minutes on 8 cores with the model,
       the logic and their faults (CI run of 135296c): over the project's 30-minute aim and the
       plan's 40-minute budget; the fault stage was then shortened (design failures, model and
       calibration logic 5): 36.1 minutes in the run of 39261b2; 25.8 minutes before them (bf83cfe)

Second review of the plan
-------------------------

Case 1, the sampler's charge through the string's tap offsets the zero-current code. Now the taps
select the op-amp's inverting input and the sampler sits on the op-amp's output (signal-chain page,
"Changes to the plan", 1). ``dc_step`` prints ``offset_low_na`` (row ``zero_offset``), which holds
every systematic offset of the channel, clocked ones included; ``tia_settle`` measures what is left
of the sampler's kick at each sampling instant (row ``tia_sample_settle``, pending). Feeding the
residue to the model: ``model/decks/tia_clocked.sp`` (the ``tia_settle`` circuit) reads the
sampled VTIA's mean residual at 0 and 20 uA for ``model_dc`` and ``model_spectrum``; ``model_cal``
leaves it out (signal-chain page, "The model").

Case 2, the corner row's ideal came from VTIA itself. Now Rt comes from a copy of ``rfstring`` with
10 uA forced, in each deck's control block; ``dc_step`` prints ``rt_from_vtia_ohm`` beside it, and
``tia_dc`` (row ``tia_dc_gain``) holds the TIA's DC transresistance within 0.2 % of the string
copy.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 55 23

   * - finding
     - what covers it
     - state
   * - R1: the TIA's wideband noise is sampled and folds into band
     - ``tia_noise`` integrates the TIA's and the string's white noise at VTIA to 1 GHz and folds
       1/250 of it into band; row ``tia_folded_noise`` (2.3 uV)
     - met at every corner (schematic)
   * - R2: flicker over its lines by 4 to 15 times
     - redesigned TIA op-amp (degenerated mirror), ``ota1`` (degenerated static sinks and loads,
       tail on the CMFB), trim DAC (sign and magnitude: nothing reaches IIN at code 64); rows
       ``tia_flicker_noise``, ``ota1_flicker_noise``, ``dacbias_flicker_noise``, and the thermal rows
     - flicker met at every corner; ``ota1_thermal_noise`` pending after three recorded attempts
       (design failures, noise)
   * - R3: OTA sinks no larger than the tail
     - ``ota1``: sink/tail 11/8 = 1.375 by construction; ``int1_settle`` (row) shows the full step
     - met on the schematic at every corner (1.375 to 1.394, recorded runs); ``int1_settle`` met on
       the extracted core at every corner (0.029 to 0.087 %) once the drawn array stopped coupling
       a bottom plate into one summing node (design failures, integrators 15)
   * - R4: OTA2's swing short of x2's peaks
     - ``int2_sc`` scaled to K2 = 0.167 V (Cs2 3, Cr2 1 units); rows ``int2_step``,
       ``ota2_phase_margin``; the swing margin in the signal-chain page
     - covered (x2 peak 0.28 V at ss_cold against OTA2's 0.66 V)
   * - R5: MIM plates reversed
     - every ``cap_mim_m3_1`` top plate on the high-impedance node in ``tia``, ``ota1``,
       ``int1_sc``, ``ota2``, ``int2_sc``; bottom-plate parasitics as marked estimated wire loads,
       from the extracted layout in the drawn core; LVS compares the plates in order
     - covered
   * - R6: the clock generator's bench load is not the real one
     - ``clkgen_tran`` and ``comparator_tran`` carry the real integrators, OTAs and comparator;
       gap rows
     - met at every corner (schematic)
   * - R7: the TIA's tail at the edge of saturation
     - ``tia_dc`` prints the tail's Vsd - Vdsat; rows ``tia_tail_margin`` and
       ``tia_tail_margin_1v60`` (ss_cold at 1.60 V)
     - met (63 mV at 1.60 V, ss_cold)
   * - R8: start-up takes 17 clocks at tt
     - the comparator forces B = 1 for the first clock after RST's release; ``startup``, row
       ``startup_clocks``
     - met at every corner (1 clock) on the extracted core since the layout fixes of design
       failures, integrators 15 and 16; before them 10 to 12 clocks (whole channel 1)
   * - R9: the simulator's tolerance is the default
     - ``dc_step`` at tt at reltol 1e-4 outside CI, both runs recorded in the design failures
     - 0.030 %FS and 0 nA apart: CI keeps the default; microvolt benches set 1e-4 themselves
   * - R10: two document folders and two review tables
     - one folder ``doc/``, this table
     - done
   * - R11: CI installs into the system Python
     - ``.ci/run`` makes a virtual environment under ``build/`` (python3-venv from apt if needed)
     - done
   * - R12: the factory code's range is one-sided
     - the 1.4 dB at the res-low corner counted in the noise budget (signal-chain page, "Factory
       code range at the resistor extremes")
     - counted; the string is unchanged

Review of the plan's fourth step
--------------------------------


.. list-table::
   :header-rows: 1
   :widths: 22 55 23

   * - finding
     - what covers it
     - state
   * - C1: one chop pair cannot break before make on transmission gates
     - ``clkgen`` makes CHA and CHX from two NOR gates, each waiting for the other pair's last phase
       (and two more stages), and the inverse of each; every pfet half in ``int1_sc``'s choppers is
       gated by its own nfet's inverse; ``clkgen_tran`` (CHOP high, real loads) reads both swaps of
       its run; rows ``chop_overlap`` (0 ns), ``chop_before_p2`` and ``chop_after_p1``, every
       corner; the planted fault ``chop_drivers_from_select`` (the phases without their
       non-overlap) must fail ``chop_overlap``
     - covered (schematic clkgen, extracted int1_sc): figures in the README
   * - C2: the logic top overflows the flow's fixed die
     - ``flow/config.mk`` sizes a square core from the synthesized area for 42 % fill
       (``CORE_UTILIZATION``); ``logic_flow`` runs ``rolux_logic`` and prints its cells, area, die
       and utilization; the locked flow rows judge the logic top
     - covered: routed with 0 violations, slack positive at both corners (figures in the README)
   * - C3: the chopped channel at every corner does not fit CI
     - ``dc_step`` at CHOP high is run at tt (rows ``dc_step_chop`` and ``startup_chop`` from the
       same record), the chop timing (``clkgen_tran``) and settling (``int1_settle_chop``) at every
       corner; the chopped step at the other corners is ``make chop-corners``, recorded in the run
       history; a 20-clock run of each mode was timed side by side before the rows were written
       (run history); start-up is read from the DC step's record with the steady band over every
       clock at 0 uA after the first 32 (design failures, chop mode 8)
     - covered at tt in CI; the other corners as recorded
   * - C4: valid marks calibration words as data
     - ``rtl/rolux_sinc3.sv`` counts clean bits (rst_int low, busy low, TRIM unchanged) and raises
       valid only when a word's whole 748-clock kernel is clean; ``sinc3_bench`` checks valid at
       every edge against that rule, with a trim change, an RST pulse and a busy stretch placed
       one bit inside and one bit outside each end of a kernel, a calibration on the model, an
       overload and a mid-run reset; row ``sinc3_bench``
     - covered: 0 failures; the first valid word after reset is that of clock 3500, after the
       calibration's done at clock 2640
   * - C5: a trim can outlive its mode
     - the datasheet's pin table and chop-mode section: CHOP changes only while rst_n is low; the
       model stops if chop changes while RST is low; ``model_cal`` calibrates in the chop mode
       from reset (row ``cal_offset_after_trim_chop``, every corner, 10 samples) and
       ``cal_bench`` has chop-mode cases
     - covered (model, logic)

Review of the landed channel
----------------------------


.. list-table::
   :header-rows: 1
   :widths: 22 55 23

   * - finding
     - what covers it
     - state
   * - R13: source files open with long summaries
     - every project source opens with a title line (and a usage line where a command needs one);
       the calibration logic's behaviour moved to the datasheet, the model's to the signal-chain
       page, the rest to comments beside the code
     - done
   * - R14: one TIA AC deck in two places
     - ``tools/tia_curves.sp`` removed; ``make plots`` runs ``tia_ac`` and ``tools/curves.py`` draws
       the curve from its run, failing if the curve's margin or crossover differs from the run's
       printed figures
     - done
   * - R15: CI time has no printed budget
     - CI prints each bench's core-minutes and their sum (``tools/bench_times.py``); the chopped
       whole channel runs at tt only (C3), and its rows stand first among the project's so that
       its run starts with the other whole-channel runs; the time steps of the longest runs were
       read before the chopped ones were added (run history, R15); ``model_dc`` runs the dc_step
       deck with a 20 ns largest step, which ``model_agreement`` needs (design failures, chop mode
       9), and ``comparator_offset`` bisects in 8 steps to pay for it
     - not shown by the final run: its benches printed 328.8 core-minutes on a machine running
       about 1.5 times slower than in the trial run of cffcf46, whose nearly identical benches
       printed 229.4, and a second run of the same code printed 290.3 (README); longest run dc_step at ff_cold (19.5 minutes), then ``model_dc``
       (16.5)
   * - R16: the layout library grew into a router
     - ``layout/lib.tcl`` unchanged; the choppers' placement, which sets their matching, is in
       ``layout/int1_sc.tcl``
     - done
   * - R17: a missed row that stands in no list
     - the comparator's input pair at three times its area (W 12 / L 0.5); ``comparator_offset`` is
       a plain row, and ``comparator_tran`` prints the kickback on int2's outputs
     - met (figures in the README)
   * - R18: the README's two commands do not set the project up
     - the Makefile makes ``build/venv`` from ``requirements.txt`` before any target that runs the
       project's Python, and ``make`` (``dc_step``), ``make bench`` and ``make crossings`` build the
       drawn core first; ``.ci/run`` installs only the machine's packages and runs ``make test``
     - done: on a fresh clone with an empty HOME, ``make unit layout`` made the environment, passed
       325 tests and drew the core; ``make -n`` then names only the ``dc_step`` run; the final CI run
       (README) runs ``make test`` alone
   * - R19: a pending reason that names a cure which cannot work
     - the pending reason names the load capacitance and the current; ``ota1_noise`` prints the
       chop mode's folded figure (``ota1_thermal_folded_chopped_uv``, the same as the plain one)
       beside the row, and ``ota1_flicker_chopped_uv`` for the chopped flicker (row
       ``ota1_flicker_noise_chopped``)
     - done; the row stays pending
