Run records
===========

Clean-clone CI runs
-------------------

Each run below is `.ci/run` on a clean clone with an empty HOME, beside a copy of the locked files, on a machine
with 8 cores. Wall time and CPU time (user and system) were read with `/usr/bin/time`.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU time
     - Note
   * - 523bde6
     - 63 min 12 s
     - 435 min
     - Exit 0, with the same verdicts as a4defa6 and the same figures on the rows read (rail_below_ground 441.2 mV
       at tt, dip_code 15), and every planted fault caught. Since a4defa6 the decks and netlists have changed in
       comments only, and the layout scripts share their procedures with the same extracted netlists (037ec86).
       Nothing else ran on the machine, an AMD EPYC (family 23, model 1) at 2.0 GHz under KVM with 8 cores, where
       each bench of a minute or more took 2.0 to 3.1 times its share of the a4defa6 run, 2.5 times in sum (model
       306.6 against 120.9 min), summed from the times of each run's deck and log. The run is over the plan's 180
       CPU minutes and the 30-minute aim (signoff/pending, cpu_ci).
   * - 037ec86
     - 39 min 50 s
     - 171 min
     - Exit 0, with the same verdicts as a4defa6. The block scripts share their drawing procedures here, with the
       same extracted netlists, and the rest of the change is in the documents and the pending list. The crossings
       run (six benches at a time) shared the machine for most of it, so its wall time is not that of CI alone.
   * - a4defa6
     - 26 min 5 s
     - 174 min
     - Exit 0, SIGNOFF OPEN for signoff/pheldo.toml (rail_below_ground and dip_code, both on the pending list) and
       SIGNOFF PASS for signoff/ea_core.toml, signoff/pass_stage.toml and signoff/comparator.toml. All 60 runs of
       the model bench ran, and every planted fault was caught. Nothing else ran on the machine. The README's
       results and CPU table and the datasheet's loop figures come from this run.
   * - bdd7222
     - 25 min 10 s
     - 173 min
     - Exit 2, SIGNOFF FAIL: the offset deck stopped at dvdd during its 100 ns release of hold on five tt dies, and
       brownout and brownout_short at slow and fast and wake at fast stopped with 'timestep too small'. The three
       drawn blocks passed DRC, LVS and extraction, and every other row ran. Nothing else ran on the machine.
   * - 7d0cd87
     - 37 min 45 s
     - 192 min
     - Exit 2, SIGNOFF FAIL: the offset deck stopped at dvdd on seven dies, and brownout, brownout_short and a
       dip_in_search phase at tt stopped with 'timestep too small', which also left the planted fault
       stretcher_bypassed uncaught. The crossings run (three benches at a time) shared the machine throughout.
   * - e350f81
     - 24 min 14 s
     - 140 min
     - Exit 0, SIGNOFF OPEN for signoff/pheldo.toml (rail_below_ground) and SIGNOFF PASS for signoff/ea_core.toml,
       with the offset deck releasing hold at 3 us. All 60 runs of the model bench ran, with code_match, the mean
       difference and model_agreement as in dcaf058 to the third digit. Runs of another worker shared the machine
       for part of it.
   * - dcaf058
     - 38 min 50 s
     - 148 min
     - Exit 0, SIGNOFF OPEN for signoff/pheldo.toml (rail_below_ground, on the pending list) and SIGNOFF PASS for
       signoff/ea_core.toml. All 60 runs of the model bench ran. The crossings run (four benches at a time) and
       two runs of another worker shared the machine throughout, so its wall time is not that of CI alone. The
       README's results and the datasheet's model figures come from this run.
   * - ea4102b
     - 21 min 51 s
     - 127 min
     - Exit 2, SIGNOFF FAIL: the offset deck of tt seed 12 stopped at the release of hold, and dvdd_loss at tt
       stopped at 18.9 us under reltol 1e-3. Both decks were changed in dcaf058, and the rest of the run's figures
       held there. Two runs of another worker shared the machine for part of it. The README's CPU table comes from
       this run.
   * - ea3f0be
     - 21 min 11 s
     - 145 min
     - Both verdicts SIGNOFF PASS. The specification's rows took 1102 s of the wall time and the planted faults
       116 s.
   * - ca993e7
     - 19 min 28 s
     - 136 min
     - Both verdicts SIGNOFF PASS. The commit changed a comment of one deck and the documents, and the run printed
       the same figures as ea3f0be to the last digit.
   * - 9179606
     - 32 min 12 s
     - 218 min
     - Scratch decks shared the machine. Every die was still calibrated twice (the design failures, Each die
       calibrated twice in CI).

In the run of commit ea4102b the model bench is again about three quarters of the CPU time. Each die now also runs
a nominal die's deck and comparator at its corner (about 22 s), while its own offset deck no longer holds after
its staircase. In the run of commit ea3f0be the model bench is three quarters of the CPU time. Each die of the mismatch set runs
its offset deck and its calibration deck once, in the model bench, and neither runs per die anywhere else. The
whole-circuit decks whose figures held under gear with reltol 1e-3 run with it, and the calibration, offset and
wake_low_vin decks keep 1e-4 (the design failures, Solver options of the whole-circuit decks). The run is under the
180 CPU minutes that a machine with 2 cores allows in CI's 120 minutes, and over the plan's aim of 120 CPU minutes.

Planted faults
--------------

Each planted fault was caught in the CI runs of commits ea3f0be and dcaf058, and again, with the comparator's
layout fault, in that of commit a4defa6.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - no_equalize
     - a circuit, the equalize switch in cal_switches left out
     - search_code16
   * - dac_bias_doubled
     - the DAC line mirror in bias drawn twice as wide, which doubles the trim step, a parameter of the model
     - trim_lsb
   * - vin_ok_one_stage
     - the logic, vin_ok taken from the first stage of its synchroniser
     - logic_bench
   * - dac_bit0_drain_side
     - the layout, a DAC unit's drain strapped to the diode side of the load
     - LVS
   * - stretcher_bypassed
     - the logic's vin_ok taken from the monitor's raw output again
     - dip_restarted
   * - divider_switch_left_out
     - the monitor's divider switch left out
     - sleep_current_typical
   * - sleep_code_mid_scale
     - the kept code returned to mid-scale on entering sleep
     - logic_bench
   * - comparator_inputs_crossed
     - the layout, the comparator's input pair with its gates exchanged
     - LVS (signoff/comparator.toml)

The logic bench, run on a scratch copy with each patch applied outside signoff, failed 1100 checks under
vin_ok_one_stage and 2549 under sleep_code_mid_scale.

CPU time of each bench
----------------------

The README's CPU table gives two figures a bench. The share of the CI run is the sum of the durations of the
bench's runs in the CI run of commit ea4102b, eight at once, each from the modification time of its deck to that of
its log. The CPU time of one
run alone at tt was measured with `/usr/bin/time` around `signoff sim CONFIG BENCH --corner tt -j 1` on the same
commit, two benches at a time on an otherwise idle machine. The model and temperature_drift figures are those of two
seeds divided by two, and the stability and dip_in_search figures those of their nine and three points divided by
that number. The model bench's figure holds its offset, comparator_offset, noise and calibration decks.

The number of runs of each bench in that CI run is:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
   * - model
     - 60
   * - offset
     - 1 (trim_lsb), 1 under dac_bias_doubled, and inside the model bench
   * - calibration
     - inside the model bench
   * - typical
     - 3
   * - startup_en_high
     - 3
   * - calibration_code16
     - 1, and 1 under no_equalize
   * - brownout
     - 3
   * - brownout_short
     - 3
   * - dip_in_search
     - 3 phases, and 3 under stretcher_bypassed
   * - sleep
     - 3, and 1 under divider_switch_left_out
   * - dvdd_absent
     - 1
   * - wake
     - 3
   * - wake_low_vin
     - 3
   * - dvdd_loss
     - 3
   * - temperature_drift
     - 60
   * - stability
     - 27
   * - load_step
     - 3
   * - psrr
     - 3
   * - noise
     - 3, and inside the model bench
   * - comparator_offset
     - inside the model bench
   * - logic
     - 1, and 2 under planted faults
   * - flow
     - 1
   * - core (signoff/ea_core.toml)
     - 3

The plan's targets for one run alone are 60 s for a whole-circuit deck, 5 s for a loop deck, 10 s for
temperature_drift and the logic bench, 200 s for the flow, 35 s for the calibration deck, 20 s for the offset deck
and 60 s for the model bench. The comparator_offset deck and the core bench have none. The model bench (90.6 s),
the offset deck (38.2 s), the calibration deck (48.1 s), wake_low_vin (76.0 s) and load_step (7.3 s) miss theirs,
and signoff/pending lists each.

Other runs
----------

`make yield` on commit 19f0522 ran in a worktree of that commit while other runs shared the machine, and was not
timed. Its figures are in the datasheet, section Model.

`make yield` on commit ea3f0be took 14 min 15 s of wall time and 71 CPU minutes on 8 cores, while offset decks over
many seeds shared the machine. Its figures are in the datasheet, section Model.

`make datasheet-plots` reads the output error from the values of a `make signoff` run. Without that run, which the
target does not start, it took 21 to 25 s of CPU in three runs.
