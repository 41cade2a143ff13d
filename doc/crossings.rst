Crossings
=========

The CI corners pair slow transistors with slow passives, 2.5 V and -40 C, and fast transistors with fast
passives, 3.6 V and 105 C. The crossings below take the other combinations that the specification's
ranges allow. Each block bench, each whole-circuit, loop and die bench, and the model bench are run
once at each crossing with signoff sim, with the core (ea_core), the pass stage (its fingers merged) and the
comparator extracted from their layouts and every other block from its schematic with estimated wire loads.
A deck with a mismatch row is run
on 2 fixed seeds, the fewest that signoff sim judges, and the model bench on 10. DVDD is 1.08 V with VIN at 2.5 V and 1.32 V with VIN at 3.6 V,
as at the CI corners.

The figures below come from the run of ``python3 tools/crossings.py --jobs 6`` on commit a4defa6-dirty, started on 2026-12-27 00:31. It took 44.2 minutes of wall time and 173.6 CPU minutes, with 6 benches at a time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - VIN
     - DVDD
     - Temperature
   * - slow_hot
     - ss
     - wcs
     - 2.5 V
     - 1.08 V
     - 105 C
   * - fast_cold
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs
     - 2.5 V
     - 1.08 V
     - 105 C
   * - slow_fast_passives
     - ss
     - bcs
     - 2.5 V
     - 1.08 V
     - -40 C
   * - fast_slow_passives
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 105 C

Misses
------

The run has 24 misses:

- typical at fast_cold: did not run (typical fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.67063e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/typical.fast_c)
- typical at fast_slow_passives: rail_below_ground 312.75 mV (at most 300) at fast_slow_passives
- brownout at fast_cold: did not run (brownout fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.92214e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownout.fast)
- brownout at fast_slow_passives: did not run (brownout fast_slow_passives: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.92263e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brow)
- brownout_short at fast_cold: did not run (brownout_short fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.71537e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownou)
- dip_in_search at fast_cold: did not run (dip_in_search fast_cold phase=0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.63382e-06, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/)
- dip_in_search at fast_slow_passives: did not run (dip_in_search fast_slow_passives phase=0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.75214e-06, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/c)
- model at fast_cold: did not run (model fast_cold mismatch: 2 of 10 runs failed: the command of bench model exited with 1: model bench: build/crossings/model.fast_cold/spec/model/fast_cold_sample_7/offset/run.log: doAnalyse)
- model at fast_hot_low: output_error_trimmed -473.93 mV (at least -4, at most 4) at fast_hot_low sample 1
- model at fast_hot_low: model_agreement 474.11 mV (at most 1) at fast_hot_low sample 1
- model at fast_hot_low: dac_settle 101.74 % (at least 99, at most 101) at fast_hot_low sample 3
- model at fast_hot_low: model_error_bias 145.24 mV (at least -0.15, at most 0.15) at fast_hot_low, mean of 10 samples
- model at fast_hot_low: calibration_settled 1.1565e+06 uV (at most 100) at fast_hot_low sample 10
- model at fast_slow_passives: did not run (model fast_slow_passives mismatch: 1 of 10 runs failed: the command of bench model exited with 1: model bench: build/crossings/model.fast_slow_passives/spec/model/fast_slow_passives_sample_)
- comparator_trip at slow_hot: did not run (the deck has no [[bench]] in the configuration)
- comparator_trip at fast_cold: did not run (the deck has no [[bench]] in the configuration)
- comparator_trip at fast_hot_low: did not run (the deck has no [[bench]] in the configuration)
- comparator_trip at slow_fast_passives: did not run (the deck has no [[bench]] in the configuration)
- comparator_trip at fast_slow_passives: did not run (the deck has no [[bench]] in the configuration)
- pass_stage at slow_hot: did not run (the deck has no [[bench]] in the configuration)
- pass_stage at fast_cold: did not run (the deck has no [[bench]] in the configuration)
- pass_stage at fast_hot_low: did not run (the deck has no [[bench]] in the configuration)
- pass_stage at slow_fast_passives: did not run (the deck has no [[bench]] in the configuration)
- pass_stage at fast_slow_passives: did not run (the deck has no [[bench]] in the configuration)

Stretch rows, which gate nothing, were missed by model at fast_hot_low.

Not run: logic (a command bench, the controller is a zero-delay Icarus model, so no corner bears on it); flow (a command bench, the flow times its own slow and fast corners from the kit's Liberty, so no simulation corner bears on it); plot_loop_gain (a plot deck for the datasheet, with no row); plot_psrr (a plot deck for the datasheet, with no row); plot_load_step (a plot deck for the datasheet, with no row).

Results
-------

A limit is a row of the specification or of the project. Rows that hold at tt alone are printed
but not judged here. Where a bench runs at several points (loads, temperatures or seeds) the least
and greatest figures are given, and the verdict is signoff's over every point.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 24 22 12

   * - Bench
     - Crossing
     - Figure
     - Value
     - Limit, row
     - Result
   * - typical
     - slow_hot
     - error_mv
     - 0.164 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - slow_hot
     - t_ready_us
     - 13.25 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - slow_hot
     - above_vin_on_mv
     - 84.81 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - slow_hot
     - above_dvdd_on_mv
     - 90.24 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - slow_hot
     - below_ground_on_mv
     - 213 mV
     - at most 300, rail_below_ground (project)
     - met
   * - typical
     - slow_hot
     - error_mv
     - 0.164 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_hot
     - iq_ua
     - 62.27 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_hot
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.825e-05, i_vin -0.0001623, i_dvdd -2.693e-09, i_load 0.0001, vout_light 1.201, vout_min 1.145, undershoot_mv 56.54, code 31, max_hv_volts 2.71, above_dvdd_mv 90.24, above_dvdd_ns 0, above_vin_mv 597.2, above_vin_ns 4246, below_ground_mv 213, below_ground_ns 48.25, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 48.25
     - no row
     - reported
   * - typical
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (typical fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.67063e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/typical.fast_c)
   * - typical
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - fast_hot_low
     - t_ready_us
     - 13.75 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - fast_hot_low
     - above_vin_on_mv
     - 87.02 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - fast_hot_low
     - above_dvdd_on_mv
     - 84.52 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - fast_hot_low
     - below_ground_on_mv
     - 199.4 mV
     - at most 300, rail_below_ground (project)
     - met
   * - typical
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_hot_low
     - iq_ua
     - 63.79 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_hot_low
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.875e-05, i_vin -0.0001637, i_dvdd -1.142e-07, i_load 0.0001, vout_light 1.202, vout_min 1.147, undershoot_mv 54.37, code 30, max_hv_volts 2.699, above_dvdd_mv 84.52, above_dvdd_ns 0, above_vin_mv 555.1, above_vin_ns 4121, below_ground_mv 199.4, below_ground_ns 56.26, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 56.26
     - no row
     - reported
   * - typical
     - slow_fast_passives
     - error_mv
     - -0.057 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - slow_fast_passives
     - t_ready_us
     - 13.25 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - slow_fast_passives
     - above_vin_on_mv
     - 115.9 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - slow_fast_passives
     - above_dvdd_on_mv
     - 121.7 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - slow_fast_passives
     - below_ground_on_mv
     - 190.4 mV
     - at most 300, rail_below_ground (project)
     - met
   * - typical
     - slow_fast_passives
     - error_mv
     - -0.057 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_fast_passives
     - iq_ua
     - 61.23 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_fast_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.825e-05, i_vin -0.0001612, i_dvdd -2.307e-10, i_load 0.0001, vout_light 1.2, vout_min 1.163, undershoot_mv 37.76, code 32, max_hv_volts 2.765, above_dvdd_mv 121.7, above_dvdd_ns 0.1341, above_vin_mv 665.1, above_vin_ns 5372, below_ground_mv 190.4, below_ground_ns 281, above_dvdd_on_ns 0.1341, above_vin_on_ns 0.05113, below_ground_on_ns 281
     - no row
     - reported
   * - typical
     - fast_slow_passives
     - error_mv
     - 0.449 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - fast_slow_passives
     - t_ready_us
     - 12.75 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - fast_slow_passives
     - above_vin_on_mv
     - 154.1 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - fast_slow_passives
     - above_dvdd_on_mv
     - 81.79 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - fast_slow_passives
     - below_ground_on_mv
     - 312.8 mV
     - at most 300, rail_below_ground (project)
     - MISSED
   * - typical
     - fast_slow_passives
     - error_mv
     - 0.449 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_slow_passives
     - iq_ua
     - 66.05 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_slow_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.775e-05, i_vin -0.0001659, i_dvdd -1.424e-07, i_load 0.0001, vout_light 1.205, vout_min 1.151, undershoot_mv 54.42, code 30, max_hv_volts 3.831, above_dvdd_mv 81.79, above_dvdd_ns 0, above_vin_mv 550.2, above_vin_ns 3769, below_ground_mv 312.8, below_ground_ns 12.69, above_dvdd_on_ns 0, above_vin_on_ns 9.555, below_ground_on_ns 12.69
     - no row
     - reported
   * - calibration
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0001946, window_end 0.0001652, t_strobe4 9.501e-06, unit_strobe4 4.672e-08, unit_end 4.665e-08, error_mv 0.172, drift_uv 29.37, dac_settle_pct 100.2, code 31
     - no row
     - reported
   * - calibration
     - fast_cold
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0002499, window_end 0.0002492, t_strobe4 9.001e-06, unit_strobe4 4.936e-08, unit_end 4.921e-08, error_mv 0.25, drift_uv 0.7531, dac_settle_pct 100.3, code 32
     - no row
     - reported
   * - calibration
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0001217, window_end 0.0001216, t_strobe4 9.001e-06, unit_strobe4 4.7e-08, unit_end 4.695e-08, error_mv 0.122, drift_uv 0.0998, dac_settle_pct 100.1, code 30
     - no row
     - reported
   * - calibration
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, window_start -5.355e-05, window_end -5.518e-05, t_strobe4 9.501e-06, unit_strobe4 4.756e-08, unit_end 4.753e-08, error_mv -0.055, drift_uv 1.638, dac_settle_pct 100.1, code 32
     - no row
     - reported
   * - calibration
     - fast_slow_passives
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0004499, window_end 0.0004497, t_strobe4 9e-06, unit_strobe4 4.823e-08, unit_end 4.814e-08, error_mv 0.45, drift_uv 0.2677, dac_settle_pct 100.2, code 30
     - no row
     - reported
   * - startup_en_high
     - slow_hot
     - error_mv
     - 0.165 mV
     - at least -4, at most 4, startup_en_high_error (project)
     - met
   * - startup_en_high
     - slow_hot
     - t_ready_us
     - 10.75 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - slow_hot
     - above_vin_on_mv
     - 74.12 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - slow_hot
     - above_dvdd_on_mv
     - 90.37 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - slow_hot
     - below_ground_on_mv
     - 144 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - slow_hot
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.375e-05, code 31, max_hv_volts 2.644, above_dvdd_mv 90.37, above_dvdd_ns 0, above_vin_mv 595.2, above_vin_ns 4246, below_ground_mv 210.2, below_ground_ns 50.28, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 13.95
     - no row
     - reported
   * - startup_en_high
     - fast_cold
     - error_mv
     - 0.248 mV
     - at least -4, at most 4, startup_en_high_error (project)
     - met
   * - startup_en_high
     - fast_cold
     - t_ready_us
     - 7.751 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - fast_cold
     - above_vin_on_mv
     - 147.4 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - fast_cold
     - above_dvdd_on_mv
     - 93.27 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - fast_cold
     - below_ground_on_mv
     - 232.1 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - fast_cold
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.075e-05, code 32, max_hv_volts 3.832, above_dvdd_mv 93.27, above_dvdd_ns 0, above_vin_mv 615, above_vin_ns 4242, below_ground_mv 379.9, below_ground_ns 903.4, above_dvdd_on_ns 0, above_vin_on_ns 4.525, below_ground_on_ns 6.689
     - no row
     - reported
   * - startup_en_high
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, startup_en_high_error (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - t_ready_us
     - 10.75 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - above_vin_on_mv
     - 87.59 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - above_dvdd_on_mv
     - 59.63 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - below_ground_on_mv
     - 197.8 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.375e-05, code 30, max_hv_volts 2.698, above_dvdd_mv 59.63, above_dvdd_ns 0, above_vin_mv 556.2, above_vin_ns 4121, below_ground_mv 197.8, below_ground_ns 180.6, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 11.37
     - no row
     - reported
   * - startup_en_high
     - slow_fast_passives
     - error_mv
     - -0.056 mV
     - at least -4, at most 4, startup_en_high_error (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - t_ready_us
     - 10.75 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - above_vin_on_mv
     - 116.4 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - above_dvdd_on_mv
     - 121.7 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - below_ground_on_mv
     - 184 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.375e-05, code 32, max_hv_volts 2.869, above_dvdd_mv 121.7, above_dvdd_ns 0.1198, above_vin_mv 667.2, above_vin_ns 5373, below_ground_mv 272.6, below_ground_ns 282.8, above_dvdd_on_ns 0.1198, above_vin_on_ns 0.05233, below_ground_on_ns 259.7
     - no row
     - reported
   * - startup_en_high
     - fast_slow_passives
     - error_mv
     - 0.45 mV
     - at least -4, at most 4, startup_en_high_error (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - t_ready_us
     - 7.751 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - above_vin_on_mv
     - 154.1 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - above_dvdd_on_mv
     - 81.78 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - below_ground_on_mv
     - 231.4 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.075e-05, code 30, max_hv_volts 3.831, above_dvdd_mv 81.78, above_dvdd_ns 0, above_vin_mv 550.1, above_vin_ns 3769, below_ground_mv 295.3, below_ground_ns 283.6, above_dvdd_on_ns 0, above_vin_on_ns 8.81, below_ground_on_ns 9.591
     - no row
     - reported
   * - calibration_code16
     - slow_hot
     - code
     - 16
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0002072, window_end 0.0001774, t_strobe4 9.501e-06, unit_strobe4 4.671e-08, unit_end 4.664e-08, error_mv 0.184, drift_uv 29.85, dac_settle_pct 100.2
     - no row
     - reported
   * - calibration_code16
     - fast_cold
     - code
     - 17
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - fast_cold
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0002544, window_end 0.0002538, t_strobe4 9e-06, unit_strobe4 4.928e-08, unit_end 4.921e-08, error_mv 0.254, drift_uv 0.6164, dac_settle_pct 100.1
     - no row
     - reported
   * - calibration_code16
     - fast_hot_low
     - code
     - 15
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0002791, window_end 0.0002792, t_strobe4 9.001e-06, unit_strobe4 4.699e-08, unit_end 4.695e-08, error_mv 0.279, drift_uv 0.0314, dac_settle_pct 100.1
     - no row
     - reported
   * - calibration_code16
     - slow_fast_passives
     - code
     - 17
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, window_start -4.721e-05, window_end -4.91e-05, t_strobe4 9.501e-06, unit_strobe4 4.756e-08, unit_end 4.753e-08, error_mv -0.048, drift_uv 1.888, dac_settle_pct 100.1
     - no row
     - reported
   * - calibration_code16
     - fast_slow_passives
     - code
     - 15
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - fast_slow_passives
     - others
     - vout_end 1.201, vref_end 1.2, window_start 0.0006133, window_end 0.0006133, t_strobe4 9.001e-06, unit_strobe4 4.819e-08, unit_end 4.814e-08, error_mv 0.613, drift_uv 0.0011, dac_settle_pct 100.1
     - no row
     - reported
   * - brownout
     - slow_hot
     - vout_peak_v
     - 1.244 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - slow_hot
     - error_mv
     - 0.165 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, code 31, t_redone 3.075e-05, recal_us 10.75
     - no row
     - reported
   * - brownout
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (brownout fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.92214e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownout.fast)
   * - brownout
     - fast_hot_low
     - vout_peak_v
     - 1.292 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, code 30, t_redone 3.075e-05, recal_us 10.75
     - no row
     - reported
   * - brownout
     - slow_fast_passives
     - vout_peak_v
     - 1.26 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - slow_fast_passives
     - error_mv
     - -0.056 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 32, t_redone 3.075e-05, recal_us 10.75
     - no row
     - reported
   * - brownout
     - fast_slow_passives
     - 
     - 
     - 
     - MISSED: did not run (brownout fast_slow_passives: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.92263e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brow)
   * - brownout_short
     - slow_hot
     - vout_peak_v
     - 1.243 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - slow_hot
     - error_mv
     - 0.164 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, code 31
     - no row
     - reported
   * - brownout_short
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (brownout_short fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.71537e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownou)
   * - brownout_short
     - fast_hot_low
     - vout_peak_v
     - 1.292 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, code 30
     - no row
     - reported
   * - brownout_short
     - slow_fast_passives
     - vout_peak_v
     - 1.26 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - slow_fast_passives
     - error_mv
     - -0.057 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 32
     - no row
     - reported
   * - brownout_short
     - fast_slow_passives
     - vout_peak_v
     - 1.3 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - fast_slow_passives
     - error_mv
     - 0.45 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - fast_slow_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 30
     - no row
     - reported
   * - dip_in_search
     - slow_hot
     - error_mv
     - 0.176 mV
     - dip_error (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_hot
     - code
     - 16
     - dip_code (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_hot
     - strobes
     - 8
     - dip_restarted (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, t_done 2.175e-05, t_done_us 21.75
     - no row
     - reported
   * - dip_in_search
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (dip_in_search fast_cold phase=0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.63382e-06, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/)
   * - dip_in_search
     - fast_hot_low
     - error_mv
     - 0.279 mV
     - dip_error (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - fast_hot_low
     - code
     - 15
     - dip_code (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - fast_hot_low
     - strobes
     - 7
     - dip_restarted (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, t_done 2.075e-05 to 2.125e-05, t_done_us 20.75 to 21.25
     - no row
     - reported
   * - dip_in_search
     - slow_fast_passives
     - error_mv
     - -0.051 to -0.05 mV
     - dip_error (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_fast_passives
     - code
     - 17
     - dip_code (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_fast_passives
     - strobes
     - 8
     - dip_restarted (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_fast_passives
     - others
     - vout_end 1.2 to 1.2, vref_end 1.2, t_done 2.075e-05 to 2.125e-05, t_done_us 20.75 to 21.25
     - no row
     - reported
   * - dip_in_search
     - fast_slow_passives
     - 
     - 
     - 
     - MISSED: did not run (dip_in_search fast_slow_passives phase=0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.75214e-06, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/c)
   * - sleep
     - slow_hot
     - i_vin_ua
     - 0.05636 uA
     - at most 5, sleep_current (project)
     - met
   * - sleep
     - slow_hot
     - iref_ua
     - 5.145 uA
     - no limit, sleep_iref (project)
     - reported
   * - sleep
     - slow_hot
     - vout_mv
     - 0.002938 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - slow_hot
     - i_vin_ua
     - 0.05636 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - slow_hot
     - others
     - i_vin 5.636e-08, i_ref 5.145e-06, vout_up 2.938e-06, vout_ramp 0.01907, vout_ramp_mv 19.07
     - no row
     - reported
   * - sleep
     - fast_cold
     - i_vin_ua
     - 0.3532 uA
     - at most 5, sleep_current (project)
     - met
   * - sleep
     - fast_cold
     - iref_ua
     - 5.263 uA
     - no limit, sleep_iref (project)
     - reported
   * - sleep
     - fast_cold
     - vout_mv
     - 0.0005441 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - fast_cold
     - i_vin_ua
     - 0.3532 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - fast_cold
     - others
     - i_vin 3.532e-07, i_ref 5.263e-06, vout_up 5.441e-07, vout_ramp 0.01133, vout_ramp_mv 11.33
     - no row
     - reported
   * - sleep
     - fast_hot_low
     - i_vin_ua
     - 0.147 uA
     - at most 5, sleep_current (project)
     - met
   * - sleep
     - fast_hot_low
     - iref_ua
     - 5.157 uA
     - no limit, sleep_iref (project)
     - reported
   * - sleep
     - fast_hot_low
     - vout_mv
     - 0.01699 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - fast_hot_low
     - i_vin_ua
     - 0.147 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - fast_hot_low
     - others
     - i_vin 1.47e-07, i_ref 5.157e-06, vout_up 1.699e-05, vout_ramp 0.01312, vout_ramp_mv 13.12
     - no row
     - reported
   * - sleep
     - slow_fast_passives
     - i_vin_ua
     - 0.002714 uA
     - at most 5, sleep_current (project)
     - met
   * - sleep
     - slow_fast_passives
     - iref_ua
     - 5.142 uA
     - no limit, sleep_iref (project)
     - reported
   * - sleep
     - slow_fast_passives
     - vout_mv
     - 1.267e-07 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - slow_fast_passives
     - i_vin_ua
     - 0.002714 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - slow_fast_passives
     - others
     - i_vin 2.714e-09, i_ref 5.142e-06, vout_up 1.267e-10, vout_ramp 0.0124, vout_ramp_mv 12.4
     - no row
     - reported
   * - sleep
     - fast_slow_passives
     - i_vin_ua
     - 0.5017 uA
     - at most 5, sleep_current (project)
     - met
   * - sleep
     - fast_slow_passives
     - iref_ua
     - 5.266 uA
     - no limit, sleep_iref (project)
     - reported
   * - sleep
     - fast_slow_passives
     - vout_mv
     - 0.02032 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - fast_slow_passives
     - i_vin_ua
     - 0.5017 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - fast_slow_passives
     - others
     - i_vin 5.017e-07, i_ref 5.266e-06, vout_up 2.032e-05, vout_ramp 0.01792, vout_ramp_mv 17.92
     - no row
     - reported
   * - dvdd_absent
     - slow_hot
     - vout_mv
     - 0.002942 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - slow_hot
     - others
     - i_vin 1.281e-06, i_ref 5.145e-06, vout_up 2.942e-06, vout_ramp 0.0194, i_vin_ua 1.281, iref_ua 5.145, vout_ramp_mv 19.41
     - no row
     - reported
   * - dvdd_absent
     - fast_cold
     - vout_mv
     - 0.0005465 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - fast_cold
     - others
     - i_vin 2.303e-06, i_ref 5.263e-06, vout_up 5.465e-07, vout_ramp 0.01169, i_vin_ua 2.303, iref_ua 5.263, vout_ramp_mv 11.69
     - no row
     - reported
   * - dvdd_absent
     - fast_hot_low
     - vout_mv
     - 0.01701 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - fast_hot_low
     - others
     - i_vin 1.588e-06, i_ref 5.157e-06, vout_up 1.701e-05, vout_ramp 0.01314, i_vin_ua 1.588, iref_ua 5.157, vout_ramp_mv 13.14
     - no row
     - reported
   * - dvdd_absent
     - slow_fast_passives
     - vout_mv
     - 1.964e-07 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - slow_fast_passives
     - others
     - i_vin 1.593e-06, i_ref 5.142e-06, vout_up 1.964e-10, vout_ramp 0.01281, i_vin_ua 1.593, iref_ua 5.142, vout_ramp_mv 12.81
     - no row
     - reported
   * - dvdd_absent
     - fast_slow_passives
     - vout_mv
     - 0.02033 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - fast_slow_passives
     - others
     - i_vin 1.882e-06, i_ref 5.266e-06, vout_up 2.033e-05, vout_ramp 0.01834, i_vin_ua 1.882, iref_ua 5.266, vout_ramp_mv 18.34
     - no row
     - reported
   * - wake
     - slow_hot
     - t_wake_us
     - 5.131 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - slow_hot
     - vout_peak_v
     - 1.243 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - slow_hot
     - error_mv
     - 0.166 mV
     - at least -4, at most 4, wake_error (project)
     - met
   * - wake
     - slow_hot
     - code_change
     - 0
     - at least 0, at most 0, wake_code_change (project)
     - met
   * - wake
     - slow_hot
     - vout_done_pct
     - 99.83 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - slow_hot
     - others
     - code 31, c5 4.751e-07, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 1.08, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.198, code_before 31
     - no row
     - reported
   * - wake
     - fast_cold
     - t_wake_us
     - 4.924 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - fast_cold
     - vout_peak_v
     - 1.272 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - fast_cold
     - error_mv
     - 0.249 mV
     - at least -4, at most 4, wake_error (project)
     - met
   * - wake
     - fast_cold
     - code_change
     - 0
     - at least 0, at most 0, wake_code_change (project)
     - met
   * - wake
     - fast_cold
     - vout_done_pct
     - 100 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - fast_cold
     - others
     - code 32, c5 1.32, c4 7.414e-08, c3 6.63e-08, c2 6.19e-08, c1 6.059e-08, c0 5.861e-08, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 32
     - no row
     - reported
   * - wake
     - fast_hot_low
     - t_wake_us
     - 4.936 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - fast_hot_low
     - vout_peak_v
     - 1.292 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, wake_error (project)
     - met
   * - wake
     - fast_hot_low
     - code_change
     - 0
     - at least 0, at most 0, wake_code_change (project)
     - met
   * - wake
     - fast_hot_low
     - vout_done_pct
     - 100 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - fast_hot_low
     - others
     - code 30, c5 -3.377e-05, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 1.151e-06, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 30
     - no row
     - reported
   * - wake
     - slow_fast_passives
     - t_wake_us
     - 4.937 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - slow_fast_passives
     - vout_peak_v
     - 1.261 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - slow_fast_passives
     - error_mv
     - -0.056 mV
     - at least -4, at most 4, wake_error (project)
     - met
   * - wake
     - slow_fast_passives
     - code_change
     - 0
     - at least 0, at most 0, wake_code_change (project)
     - met
   * - wake
     - slow_fast_passives
     - vout_done_pct
     - 100 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - slow_fast_passives
     - others
     - code 32, c5 1.08, c4 4.383e-08, c3 3.135e-08, c2 2.367e-08, c1 1.669e-08, c0 1.656e-08, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 32
     - no row
     - reported
   * - wake
     - fast_slow_passives
     - t_wake_us
     - 5.077 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - fast_slow_passives
     - vout_peak_v
     - 1.27 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - fast_slow_passives
     - error_mv
     - 0.45 mV
     - at least -4, at most 4, wake_error (project)
     - met
   * - wake
     - fast_slow_passives
     - code_change
     - 0
     - at least 0, at most 0, wake_code_change (project)
     - met
   * - wake
     - fast_slow_passives
     - vout_done_pct
     - 99.99 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - fast_slow_passives
     - others
     - code 30, c5 9.042e-06, c4 1.32, c3 1.32, c2 1.32, c1 1.32, c0 9.04e-06, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 30
     - no row
     - reported
   * - wake_low_vin
     - slow_hot
     - vout_low_mv
     - 0.7236 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - slow_hot
     - error_mv
     - 0.165 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - slow_hot
     - others
     - vout_low 0.0007236, code 31, c5 4.475e-07, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 1.08, vout_final 1.2, vref_final 1.2, t_done_wake 3.775e-05, vout_done 1.198, vout_peak_v 1.248, code_before 31, code_change 0, t_wake_us 12.63, vout_done_pct 99.81
     - no row
     - reported
   * - wake_low_vin
     - fast_cold
     - vout_low_mv
     - 0.6171 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - fast_cold
     - error_mv
     - 0.248 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - fast_cold
     - others
     - vout_low 0.0006171, code 32, c5 1.32, c4 7.419e-08, c3 6.634e-08, c2 6.193e-08, c1 6.063e-08, c0 5.865e-08, vout_final 1.2, vref_final 1.2, t_done_wake 3.725e-05, vout_done 1.2, vout_peak_v 1.277, code_before 32, code_change 0, t_wake_us 11.91, vout_done_pct 100
     - no row
     - reported
   * - wake_low_vin
     - fast_hot_low
     - vout_low_mv
     - 0.5734 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - fast_hot_low
     - others
     - vout_low 0.0005734, code 30, c5 9.447e-06, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 9.446e-06, vout_final 1.2, vref_final 1.2, t_done_wake 3.775e-05, vout_done 1.2, vout_peak_v 1.296, code_before 30, code_change 0, t_wake_us 12.45, vout_done_pct 100
     - no row
     - reported
   * - wake_low_vin
     - slow_fast_passives
     - vout_low_mv
     - 0.6118 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - slow_fast_passives
     - error_mv
     - -0.057 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - slow_fast_passives
     - others
     - vout_low 0.0006118, code 32, c5 1.08, c4 4.328e-08, c3 3.071e-08, c2 2.311e-08, c1 1.672e-08, c0 1.638e-08, vout_final 1.2, vref_final 1.2, t_done_wake 3.775e-05, vout_done 1.2, vout_peak_v 1.266, code_before 32, code_change 0, t_wake_us 12.45, vout_done_pct 100
     - no row
     - reported
   * - wake_low_vin
     - fast_slow_passives
     - vout_low_mv
     - 0.7181 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - fast_slow_passives
     - error_mv
     - 0.45 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - fast_slow_passives
     - others
     - vout_low 0.0007181, code 30, c5 9.042e-06, c4 1.32, c3 1.32, c2 1.32, c1 1.32, c0 9.039e-06, vout_final 1.2, vref_final 1.2, t_done_wake 3.725e-05, vout_done 1.2, vout_peak_v 1.269, code_before 30, code_change 0, t_wake_us 12.1, vout_done_pct 99.97
     - no row
     - reported
   * - dvdd_loss
     - slow_hot
     - gate_held_us
     - 0.8314 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - slow_hot
     - vout_peak_v
     - 1.249 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - slow_hot
     - error_mv
     - 0.165 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - slow_hot
     - others
     - t_held 9.831e-06, vout_end 1.2, vref_end 1.2, t_recal 3.175e-05, recal_us 15.75, code 31
     - no row
     - reported
   * - dvdd_loss
     - fast_cold
     - gate_held_us
     - 0.4835 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - fast_cold
     - vout_peak_v
     - 1.277 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - fast_cold
     - error_mv
     - 0.248 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - fast_cold
     - others
     - t_held 9.484e-06, vout_end 1.2, vref_end 1.2, t_recal 3.025e-05, recal_us 14.25, code 32
     - no row
     - reported
   * - dvdd_loss
     - fast_hot_low
     - gate_held_us
     - 0.6968 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - fast_hot_low
     - vout_peak_v
     - 1.296 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - fast_hot_low
     - error_mv
     - 0.122 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - fast_hot_low
     - others
     - t_held 9.697e-06, vout_end 1.2, vref_end 1.2, t_recal 3.025e-05, recal_us 14.25, code 30
     - no row
     - reported
   * - dvdd_loss
     - slow_fast_passives
     - gate_held_us
     - 0.9187 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - slow_fast_passives
     - vout_peak_v
     - 1.266 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - slow_fast_passives
     - error_mv
     - -0.056 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - slow_fast_passives
     - others
     - t_held 9.919e-06, vout_end 1.2, vref_end 1.2, t_recal 3.025e-05, recal_us 14.25, code 32
     - no row
     - reported
   * - dvdd_loss
     - fast_slow_passives
     - gate_held_us
     - 0.5755 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - fast_slow_passives
     - vout_peak_v
     - 1.259 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - fast_slow_passives
     - error_mv
     - 0.45 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - fast_slow_passives
     - others
     - t_held 9.575e-06, vout_end 1.2, vref_end 1.2, t_recal 3.125e-05, recal_us 15.25, code 30
     - no row
     - reported
   * - offset
     - slow_hot
     - lsb_mv
     - 0.4727 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - slow_hot
     - others
     - early_0 -14.51, early_32 0.6566, settled_0 -14.51, settled_1 -14.04, settled_2 -13.56, settled_4 -12.62, settled_8 -10.72, settled_16 -6.926, settled_32 0.6471, settled_63 15.27, settle_uv 9.499, untrimmed_mv 0.6471, range_low_mv -15.16, range_high_mv 14.62, bit0_mv 0.4738, bit1_mv 0.9485, bit2_mv 1.897, bit3_mv 3.794, bit4_mv 7.586, bit5_mv 15.16
     - no row
     - reported
   * - offset
     - fast_cold
     - lsb_mv
     - 0.3881 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - fast_cold
     - others
     - early_0 -12.2, early_32 0.2585, settled_0 -12.2, settled_1 -11.81, settled_2 -11.42, settled_4 -10.64, settled_8 -9.078, settled_16 -5.964, settled_32 0.2543, settled_63 12.25, settle_uv 4.199, untrimmed_mv 0.2543, range_low_mv -12.45, range_high_mv 12, bit0_mv 0.3896, bit1_mv 0.7794, bit2_mv 1.559, bit3_mv 3.118, bit4_mv 6.232, bit5_mv 12.45
     - no row
     - reported
   * - offset
     - fast_hot_low
     - lsb_mv
     - 0.4176 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - fast_hot_low
     - others
     - early_0 -12.42, early_32 0.956, settled_0 -12.42, settled_1 -12, settled_2 -11.58, settled_4 -10.75, settled_8 -9.073, settled_16 -5.728, settled_32 0.9566, settled_63 13.89, settle_uv 0.623, untrimmed_mv 0.9566, range_low_mv -13.38, range_high_mv 12.93, bit0_mv 0.4186, bit1_mv 0.8373, bit2_mv 1.674, bit3_mv 3.348, bit4_mv 6.694, bit5_mv 13.38
     - no row
     - reported
   * - offset
     - slow_fast_passives
     - lsb_mv
     - 0.392 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - slow_fast_passives
     - others
     - early_0 -12.62, early_32 -0.04552, settled_0 -12.62, settled_1 -12.23, settled_2 -11.83, settled_4 -11.05, settled_8 -9.473, settled_16 -6.33, settled_32 -0.05037, settled_63 12.07, settle_uv 4.846, untrimmed_mv -0.05037, range_low_mv -12.57, range_high_mv 12.13, bit0_mv 0.393, bit1_mv 0.7863, bit2_mv 1.573, bit3_mv 3.146, bit4_mv 6.29, bit5_mv 12.57
     - no row
     - reported
   * - offset
     - fast_slow_passives
     - lsb_mv
     - 0.4527 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - fast_slow_passives
     - others
     - early_0 -13.16, early_32 1.354, settled_0 -13.16, settled_1 -12.7, settled_2 -12.25, settled_4 -11.34, settled_8 -9.522, settled_16 -5.892, settled_32 1.355, settled_63 15.36, settle_uv 0.857, untrimmed_mv 1.355, range_low_mv -14.51, range_high_mv 14.01, bit0_mv 0.4544, bit1_mv 0.9091, bit2_mv 1.817, bit3_mv 3.634, bit4_mv 7.264, bit5_mv 14.51
     - no row
     - reported
   * - stability
     - slow_hot
     - pm_deg
     - 70.22 to 97.82 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - slow_hot
     - gain_margin_db
     - 15.19 to 53.73 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - slow_hot
     - others
     - ugf_hz 2.078e+06 to 2.645e+06, phase_ugf -109.8 to -82.18
     - no row
     - reported
   * - stability
     - fast_cold
     - pm_deg
     - 61.09 to 98.17 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - fast_cold
     - gain_margin_db
     - 13.9 to 48 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - fast_cold
     - others
     - ugf_hz 2.641e+06 to 3.491e+06, phase_ugf -118.9 to -81.83
     - no row
     - reported
   * - stability
     - fast_hot_low
     - pm_deg
     - 60.55 to 97.85 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - fast_hot_low
     - gain_margin_db
     - 13.77 to 47.24 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - fast_hot_low
     - others
     - ugf_hz 2.656e+06 to 3.448e+06, phase_ugf -119.5 to -82.15
     - no row
     - reported
   * - stability
     - slow_fast_passives
     - pm_deg
     - 61.33 to 97.04 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - slow_fast_passives
     - gain_margin_db
     - 14.2 to 16.53 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - slow_fast_passives
     - others
     - ugf_hz 2.541e+06 to 3.174e+06, phase_ugf -118.7 to -82.96
     - no row
     - reported
   * - stability
     - fast_slow_passives
     - pm_deg
     - 69.96 to 98.88 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - fast_slow_passives
     - gain_margin_db
     - 17.76 to 55.86 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - fast_slow_passives
     - others
     - ugf_hz 1.933e+06 to 2.892e+06, phase_ugf -110 to -81.12
     - no row
     - reported
   * - load_step
     - slow_hot
     - undershoot_mv
     - 57.63 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - slow_hot
     - overshoot_mv
     - 52.98 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - slow_hot
     - others
     - vbefore 1.202, vmin 1.144, vmax 1.255, vafter 1.202
     - no row
     - reported
   * - load_step
     - fast_cold
     - undershoot_mv
     - 33.97 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - fast_cold
     - overshoot_mv
     - 29.96 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - fast_cold
     - others
     - vbefore 1.201, vmin 1.167, vmax 1.231, vafter 1.201
     - no row
     - reported
   * - load_step
     - fast_hot_low
     - undershoot_mv
     - 54.36 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - fast_hot_low
     - overshoot_mv
     - 46.76 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - fast_hot_low
     - others
     - vbefore 1.202, vmin 1.148, vmax 1.249, vafter 1.202
     - no row
     - reported
   * - load_step
     - slow_fast_passives
     - undershoot_mv
     - 37.12 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - slow_fast_passives
     - overshoot_mv
     - 33.18 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - slow_fast_passives
     - others
     - vbefore 1.2, vmin 1.163, vmax 1.234, vafter 1.2
     - no row
     - reported
   * - load_step
     - fast_slow_passives
     - undershoot_mv
     - 56.04 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - fast_slow_passives
     - overshoot_mv
     - 48.13 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - fast_slow_passives
     - others
     - vbefore 1.206, vmin 1.15, vmax 1.254, vafter 1.206
     - no row
     - reported
   * - psrr
     - slow_hot
     - psrr_db
     - 37.44 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - slow_hot
     - psrr_db
     - 37.44 dB
     - at least 35, psrr_stretch (specification)
     - met, stretch row
   * - psrr
     - slow_hot
     - others
     - psrr_1k_db 68.55, psrr_1meg_db 17.62
     - no row
     - reported
   * - psrr
     - fast_cold
     - psrr_db
     - 41.58 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - fast_cold
     - psrr_db
     - 41.58 dB
     - at least 35, psrr_stretch (specification)
     - met, stretch row
   * - psrr
     - fast_cold
     - others
     - psrr_1k_db 62.49, psrr_1meg_db 21.5
     - no row
     - reported
   * - psrr
     - fast_hot_low
     - psrr_db
     - 39.47 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - fast_hot_low
     - psrr_db
     - 39.47 dB
     - at least 35, psrr_stretch (specification)
     - met, stretch row
   * - psrr
     - fast_hot_low
     - others
     - psrr_1k_db 70.87, psrr_1meg_db 19.35
     - no row
     - reported
   * - psrr
     - slow_fast_passives
     - psrr_db
     - 40.76 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - slow_fast_passives
     - psrr_db
     - 40.76 dB
     - at least 35, psrr_stretch (specification)
     - met, stretch row
   * - psrr
     - slow_fast_passives
     - others
     - psrr_1k_db 72.2, psrr_1meg_db 20.64
     - no row
     - reported
   * - psrr
     - fast_slow_passives
     - psrr_db
     - 38.21 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - fast_slow_passives
     - psrr_db
     - 38.21 dB
     - at least 35, psrr_stretch (specification)
     - met, stretch row
   * - psrr
     - fast_slow_passives
     - others
     - psrr_1k_db 60.31, psrr_1meg_db 18.37
     - no row
     - reported
   * - temperature_drift
     - slow_hot
     - cold_to_hot_mv
     - 0.4659 to 0.909 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - slow_hot
     - hot_to_cold_mv
     - -0.1969 to 0.0003269 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - slow_hot
     - others
     - cold_code 33 to 35, hot_code 32 to 34
     - no row
     - reported
   * - temperature_drift
     - fast_cold
     - cold_to_hot_mv
     - 0.5615 to 0.9522 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - fast_cold
     - hot_to_cold_mv
     - -0.6909 to -0.5018 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - fast_cold
     - others
     - cold_code 32 to 34, hot_code 31 to 32
     - no row
     - reported
   * - temperature_drift
     - fast_hot_low
     - cold_to_hot_mv
     - 0.8138 to 1.18 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - fast_hot_low
     - hot_to_cold_mv
     - -0.3787 to -0.1252 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - fast_hot_low
     - others
     - cold_code 33 to 35, hot_code 32 to 33
     - no row
     - reported
   * - temperature_drift
     - slow_fast_passives
     - cold_to_hot_mv
     - 0.2056 to 0.6612 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - slow_fast_passives
     - hot_to_cold_mv
     - -0.1997 to -0.008554 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - slow_fast_passives
     - others
     - cold_code 33 to 35, hot_code 33 to 34
     - no row
     - reported
   * - temperature_drift
     - fast_slow_passives
     - cold_to_hot_mv
     - 0.7738 to 1.15 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - fast_slow_passives
     - hot_to_cold_mv
     - -0.3608 to -0.16 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - fast_slow_passives
     - others
     - cold_code 32 to 34, hot_code 31 to 33
     - no row
     - reported
   * - noise
     - slow_hot
     - noise_uvrms
     - 154.4 uV
     - no limit, output_noise (project)
     - reported
   * - noise
     - slow_hot
     - rppd_silent
     - 0
     - at most 0, noise_rppd_silent (project)
     - met
   * - noise
     - slow_hot
     - negative_noise
     - 0
     - at most 0, noise_negative (project)
     - met
   * - noise
     - slow_hot
     - others
     - reference_uvrms 32.21, rppd_count 6, rppd_shorted 2
     - no row
     - reported
   * - noise
     - fast_cold
     - noise_uvrms
     - 126.6 uV
     - no limit, output_noise (project)
     - reported
   * - noise
     - fast_cold
     - rppd_silent
     - 0
     - at most 0, noise_rppd_silent (project)
     - met
   * - noise
     - fast_cold
     - negative_noise
     - 0
     - at most 0, noise_negative (project)
     - met
   * - noise
     - fast_cold
     - others
     - reference_uvrms 31.7, rppd_count 6, rppd_shorted 2
     - no row
     - reported
   * - noise
     - fast_hot_low
     - noise_uvrms
     - 154.7 uV
     - no limit, output_noise (project)
     - reported
   * - noise
     - fast_hot_low
     - rppd_silent
     - 0
     - at most 0, noise_rppd_silent (project)
     - met
   * - noise
     - fast_hot_low
     - negative_noise
     - 0
     - at most 0, noise_negative (project)
     - met
   * - noise
     - fast_hot_low
     - others
     - reference_uvrms 36.77, rppd_count 6, rppd_shorted 2
     - no row
     - reported
   * - noise
     - slow_fast_passives
     - noise_uvrms
     - 128.1 uV
     - no limit, output_noise (project)
     - reported
   * - noise
     - slow_fast_passives
     - rppd_silent
     - 0
     - at most 0, noise_rppd_silent (project)
     - met
   * - noise
     - slow_fast_passives
     - negative_noise
     - 0
     - at most 0, noise_negative (project)
     - met
   * - noise
     - slow_fast_passives
     - others
     - reference_uvrms 30.16, rppd_count 6, rppd_shorted 2
     - no row
     - reported
   * - noise
     - fast_slow_passives
     - noise_uvrms
     - 151.7 uV
     - no limit, output_noise (project)
     - reported
   * - noise
     - fast_slow_passives
     - rppd_silent
     - 0
     - at most 0, noise_rppd_silent (project)
     - met
   * - noise
     - fast_slow_passives
     - negative_noise
     - 0
     - at most 0, noise_negative (project)
     - met
   * - noise
     - fast_slow_passives
     - others
     - reference_uvrms 33.79, rppd_count 6, rppd_shorted 2
     - no row
     - reported
   * - model
     - slow_hot
     - error_mv
     - -0.054 to 0.629 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - model
     - slow_hot
     - error_mv
     - -0.054 to 0.629 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - model
     - slow_hot
     - untrimmed_mv
     - -0.9353 to 3.275 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - slow_hot
     - agreement_mv
     - 0.001954 to 0.5691 mV
     - at most 1, model_agreement (specification)
     - met
   * - model
     - slow_hot
     - dac_settle_pct
     - 100.1 to 100.2 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - model
     - slow_hot
     - settle_uv
     - 9.238 to 10.13 uV
     - at most 20, offset_settled (project)
     - met
   * - model
     - slow_hot
     - code_match
     - 0 to 1
     - at least 0.7, code_match (project)
     - met
   * - model
     - slow_hot
     - error_difference_mv
     - -0.4607 to 0.5691 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - met
   * - model
     - slow_hot
     - drift_uv
     - 15.51 to 47.09 uV
     - at most 100, calibration_settled (project)
     - met
   * - model
     - slow_hot
     - others
     - lsb_mv 0.4516 to 0.487, range_low_mv -15.61 to -14.41, range_high_mv 14.04 to 15.07, bit0_mv 0.4563 to 0.5091, bit1_mv 0.9011 to 1.04, bit2_mv 1.821 to 2.003, bit3_mv 3.649 to 3.952, bit4_mv 7.27 to 7.806, bit5_mv 14.41 to 15.61, comparator_mv -15 to 15, noise_uvrms 154.4 to 155, nominal_cal_code 31, nominal_systematic_mv 0.5745, nominal_gain 304.4, nominal_comparator_mv 5, nominal_settle_uv 11.16, code 26 to 35, model_code 26 to 35, model_error_mv 0.1248 to 0.5151
     - no row
     - reported
   * - model
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (model fast_cold mismatch: 2 of 10 runs failed: the command of bench model exited with 1: model bench: build/crossings/model.fast_cold/spec/model/fast_cold_sample_7/offset/run.log: doAnalyse)
   * - model
     - fast_hot_low
     - error_mv
     - -473.9 to 0.52 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - MISSED
   * - model
     - fast_hot_low
     - error_mv
     - -473.9 to 0.52 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - missed, stretch row
   * - model
     - fast_hot_low
     - untrimmed_mv
     - -0.636 to 3.523 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - fast_hot_low
     - agreement_mv
     - 0.002052 to 474.1 mV
     - at most 1, model_agreement (specification)
     - MISSED
   * - model
     - fast_hot_low
     - dac_settle_pct
     - 100 to 101.7 %
     - at least 99, at most 101, dac_settle (project)
     - MISSED
   * - model
     - fast_hot_low
     - settle_uv
     - 0.441 to 0.651 uV
     - at most 20, offset_settled (project)
     - met
   * - model
     - fast_hot_low
     - code_match
     - 0 to 1
     - at least 0.7, code_match (project)
     - met
   * - model
     - fast_hot_low
     - error_difference_mv
     - -0.4263 to 474.1 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - MISSED
   * - model
     - fast_hot_low
     - drift_uv
     - 0.1019 to 1.156e+06 uV
     - at most 100, calibration_settled (project)
     - MISSED
   * - model
     - fast_hot_low
     - others
     - lsb_mv 0.398 to 0.4303, range_low_mv -13.78 to -12.68, range_high_mv 12.39 to 13.33, bit0_mv 0.3977 to 0.4518, bit1_mv 0.7921 to 0.9221, bit2_mv 1.608 to 1.773, bit3_mv 3.21 to 3.498, bit4_mv 6.402 to 6.894, bit5_mv 12.68 to 13.78, comparator_mv -5 to 15, noise_uvrms 154.8 to 155.3, nominal_cal_code 30, nominal_systematic_mv 0.507, nominal_gain 321.2, nominal_comparator_mv 5, nominal_settle_uv 2.058, code 25 to 34, model_code 24 to 34, model_error_mv 0.09371 to 0.4356
     - no row
     - reported
   * - model
     - slow_fast_passives
     - error_mv
     - -0.1 to 0.238 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - model
     - slow_fast_passives
     - error_mv
     - -0.1 to 0.238 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - model
     - slow_fast_passives
     - untrimmed_mv
     - -1.595 to 2.48 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - slow_fast_passives
     - agreement_mv
     - 0.003804 to 0.01655 mV
     - at most 1, model_agreement (specification)
     - met
   * - model
     - slow_fast_passives
     - dac_settle_pct
     - 99.98 to 100.1 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - model
     - slow_fast_passives
     - settle_uv
     - 4.422 to 5.032 uV
     - at most 20, offset_settled (project)
     - met
   * - model
     - slow_fast_passives
     - code_match
     - 1
     - at least 0.7, code_match (project)
     - met
   * - model
     - slow_fast_passives
     - error_difference_mv
     - 0.003804 to 0.01655 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - met
   * - model
     - slow_fast_passives
     - drift_uv
     - 1.219 to 1.949 uV
     - at most 100, calibration_settled (project)
     - met
   * - model
     - slow_fast_passives
     - others
     - lsb_mv 0.3682 to 0.4086, range_low_mv -13.09 to -11.74, range_high_mv 11.46 to 12.65, bit0_mv 0.3734 to 0.433, bit1_mv 0.7312 to 0.8898, bit2_mv 1.487 to 1.69, bit3_mv 2.981 to 3.327, bit4_mv 5.932 to 6.543, bit5_mv 11.74 to 13.09, comparator_mv -15 to 5, noise_uvrms 128.1 to 128.6, nominal_cal_code 32, nominal_systematic_mv 0.2867, nominal_gain 343.6, nominal_comparator_mv 5, nominal_settle_uv 0.9185, code 26 to 36, model_code 26 to 36, model_error_mv -0.08546 to 0.242
     - no row
     - reported
   * - model
     - fast_slow_passives
     - 
     - 
     - 
     - MISSED: did not run (model fast_slow_passives mismatch: 1 of 10 runs failed: the command of bench model exited with 1: model bench: build/crossings/model.fast_slow_passives/spec/model/fast_slow_passives_sample_)
   * - bias
     - slow_hot
     - others
     - off_before 9.471e-11, off_after 5.149e-10, own_off_before 4.721e-12, own_off_after -3.828e-10, tail_on 4.916e-06, dac_on 1.441e-06, mon_on 4.917e-07, balance_on 7.865e-06, sink_on 3.933e-06, own_on 4.91e-06, iref_on 5.145e-06, tail_low 4.893e-06, iref_low 5.126e-06, t_enter 1.85e-06, i_tail_ua 4.916, i_dac_ua 1.441, i_mon_ua 0.4917, i_balance_ua 7.865, i_sink_ua 3.933, iq_ua 4.91, iref_ua 5.145, t_settle_us 0.8502, off_na 0.5149, iq_off_ua 0.0003828, tail_vin_pct_per_v 2.393, ratio_vin_pct_per_v 0.4605
     - no row
     - reported
   * - bias
     - fast_cold
     - others
     - off_before 7.333e-11, off_after 2.434e-10, own_off_before 1.656e-14, own_off_after -1.806e-10, tail_on 5.056e-06, dac_on 1.5e-06, mon_on 5.056e-07, balance_on 8.089e-06, sink_on 4.044e-06, own_on 5.043e-06, iref_on 5.263e-06, tail_low 5.032e-06, iref_low 5.243e-06, t_enter 1.687e-06, i_tail_ua 5.056, i_dac_ua 1.5, i_mon_ua 0.5056, i_balance_ua 8.089, i_sink_ua 4.044, iq_ua 5.043, iref_ua 5.263, t_settle_us 0.6874, off_na 0.2434, iq_off_ua 0.0001806, tail_vin_pct_per_v 2.389, ratio_vin_pct_per_v 0.4977
     - no row
     - reported
   * - bias
     - fast_hot_low
     - others
     - off_before 2.962e-10, off_after 5.441e-10, own_off_before 9.534e-11, own_off_after -2.007e-10, tail_on 4.934e-06, dac_on 1.447e-06, mon_on 4.934e-07, balance_on 7.893e-06, sink_on 3.947e-06, own_on 4.926e-06, iref_on 5.157e-06, tail_low 4.91e-06, iref_low 5.137e-06, t_enter 1.829e-06, i_tail_ua 4.934, i_dac_ua 1.447, i_mon_ua 0.4934, i_balance_ua 7.893, i_sink_ua 3.947, iq_ua 4.926, iref_ua 5.157, t_settle_us 0.8292, off_na 0.5441, iq_off_ua 0.0002007, tail_vin_pct_per_v 2.362, ratio_vin_pct_per_v 0.434
     - no row
     - reported
   * - bias
     - slow_fast_passives
     - others
     - off_before 1.399e-14, off_after 2.13e-10, own_off_before 2.58e-15, own_off_after -1.876e-10, tail_on 4.909e-06, dac_on 1.456e-06, mon_on 4.909e-07, balance_on 7.854e-06, sink_on 3.927e-06, own_on 4.905e-06, iref_on 5.142e-06, tail_low 4.885e-06, iref_low 5.122e-06, t_enter 1.717e-06, i_tail_ua 4.909, i_dac_ua 1.456, i_mon_ua 0.4909, i_balance_ua 7.854, i_sink_ua 3.927, iq_ua 4.905, iref_ua 5.142, t_settle_us 0.7166, off_na 0.213, iq_off_ua 0.0001876, tail_vin_pct_per_v 2.493, ratio_vin_pct_per_v 0.5579
     - no row
     - reported
   * - bias
     - fast_slow_passives
     - others
     - off_before 1.134e-09, off_after 1.2e-09, own_off_before 1.527e-10, own_off_after -1.631e-10, tail_on 5.058e-06, dac_on 1.483e-06, mon_on 5.058e-07, balance_on 8.092e-06, sink_on 4.046e-06, own_on 5.044e-06, iref_on 5.266e-06, tail_low 5.035e-06, iref_low 5.247e-06, t_enter 1.821e-06, i_tail_ua 5.058, i_dac_ua 1.483, i_mon_ua 0.5058, i_balance_ua 8.092, i_sink_ua 4.046, iq_ua 5.044, iref_ua 5.266, t_settle_us 0.8214, off_na 1.2, iq_off_ua 0.0001631, tail_vin_pct_per_v 2.296, ratio_vin_pct_per_v 0.4078
     - no row
     - reported
   * - vin_monitor
     - slow_hot
     - others
     - t_rise 6.397e-05, t_fall 0.0001486, t_fast 0.0002223, trip_rise_v 2.303, trip_fall_v 2.209, trip_fast_v 2.333, supply 2.731e-06, ok_final 2.5, vin_final 2.5, hysteresis_mv 94.22, iq_ua 2.731, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - fast_cold
     - others
     - t_rise 6.39e-05, t_fall 0.0001486, t_fast 0.0002223, trip_rise_v 2.301, trip_fall_v 2.209, trip_fast_v 2.346, supply 3.226e-06, ok_final 3.6, vin_final 3.6, hysteresis_mv 91.68, iq_ua 3.226, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - fast_hot_low
     - others
     - t_rise 6.395e-05, t_fall 0.0001486, t_fast 0.0002223, trip_rise_v 2.302, trip_fall_v 2.209, trip_fast_v 2.347, supply 3.177e-06, ok_final 2.5, vin_final 2.5, hysteresis_mv 93.63, iq_ua 3.177, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - slow_fast_passives
     - others
     - t_rise 6.397e-05, t_fall 0.0001486, t_fast 0.0002224, trip_rise_v 2.303, trip_fall_v 2.21, trip_fast_v 2.359, supply 3.159e-06, ok_final 2.5, vin_final 2.5, hysteresis_mv 92.6, iq_ua 3.159, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - fast_slow_passives
     - others
     - t_rise 6.388e-05, t_fall 0.0001487, t_fast 0.0002223, trip_rise_v 2.3, trip_fall_v 2.207, trip_fast_v 2.319, supply 2.786e-06, ok_final 3.6, vin_final 3.6, hysteresis_mv 92.54, iq_ua 2.786, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_ok_stretch
     - slow_hot
     - low_min_us
     - 2.43 us
     - at least 1.2, stretch_low (project)
     - met
   * - vin_ok_stretch
     - slow_hot
     - others
     - delay_long 1.04e-09, i_high 4.788e-11, sleep_peak_v 2.423e-08, wake_delay 1.032e-09, powerup_peak_v 0.07586, delay_long_us 0.00104, wake_delay_us 0.001032, i_static_na 0.04788, low_short 2.43e-06, low_mid 2.43e-06, low_long 3.001e-06, low_short_us 2.43, low_mid_us 2.43, low_long_us 3.001
     - no row
     - reported
   * - vin_ok_stretch
     - fast_cold
     - low_min_us
     - 1.738 us
     - at least 1.2, stretch_low (project)
     - met
   * - vin_ok_stretch
     - fast_cold
     - others
     - delay_long 3.674e-10, i_high 1.571e-11, sleep_peak_v 3.819e-09, wake_delay 3.674e-10, powerup_peak_v 0.05509, delay_long_us 0.0003674, wake_delay_us 0.0003674, i_static_na 0.01571, low_short 1.738e-06, low_mid 1.738e-06, low_long 3e-06, low_short_us 1.738, low_mid_us 1.738, low_long_us 3
     - no row
     - reported
   * - vin_ok_stretch
     - fast_hot_low
     - low_min_us
     - 1.659 us
     - at least 1.2, stretch_low (project)
     - met
   * - vin_ok_stretch
     - fast_hot_low
     - others
     - delay_long 7.657e-10, i_high 4.978e-10, sleep_peak_v 1.782e-07, wake_delay 7.645e-10, powerup_peak_v 0.0445, delay_long_us 0.0007657, wake_delay_us 0.0007645, i_static_na 0.4978, low_short 1.659e-06, low_mid 1.659e-06, low_long 3e-06, low_short_us 1.659, low_mid_us 1.659, low_long_us 3
     - no row
     - reported
   * - vin_ok_stretch
     - slow_fast_passives
     - low_min_us
     - 1.675 us
     - at least 1.2, stretch_low (project)
     - met
   * - vin_ok_stretch
     - slow_fast_passives
     - others
     - delay_long 7.029e-10, i_high 4.034e-12, sleep_peak_v 7.099e-11, wake_delay 7.03e-10, powerup_peak_v 0.07925, delay_long_us 0.0007029, wake_delay_us 0.000703, i_static_na 0.004034, low_short 1.675e-06, low_mid 1.675e-06, low_long 3e-06, low_short_us 1.675, low_mid_us 1.675, low_long_us 3
     - no row
     - reported
   * - vin_ok_stretch
     - fast_slow_passives
     - low_min_us
     - 2.488 us
     - at least 1.2, stretch_low (project)
     - met
   * - vin_ok_stretch
     - fast_slow_passives
     - others
     - delay_long 5.491e-10, i_high 7.374e-10, sleep_peak_v 1.961e-07, wake_delay 5.394e-10, powerup_peak_v 0.0489, delay_long_us 0.0005491, wake_delay_us 0.0005394, i_static_na 0.7374, low_short 2.488e-06, low_mid 2.488e-06, low_long 3e-06, low_short_us 2.488, low_mid_us 2.488, low_long_us 3
     - no row
     - reported
   * - dvdd_detector
     - slow_hot
     - others
     - t_set 4.738e-07, t_release 4.249e-06, t_trip 9.051e-05, trip_v 0.5308, t_trip_rise 0.0001622, trip_rise_v 0.5804, i_present 3.704e-09, i_absent 3.587e-10, low_v 2.412e-08, powerup_peak_v 0.1006, t_set_us 0.4738, t_release_us 4.249, i_static_na 3.704, i_absent_na 0.3587, flag_vin_v 0.8281
     - no row
     - reported
   * - dvdd_detector
     - fast_cold
     - others
     - t_set 1.275e-08, t_release 2.573e-06, t_trip 8.418e-05, trip_v 0.7882, t_trip_rise 0.0001665, trip_rise_v 0.8029, i_present 1.667e-07, i_absent 2.096e-10, low_v 3.731e-09, powerup_peak_v 0.1225, t_set_us 0.01275, t_release_us 2.573, i_static_na 166.7, i_absent_na 0.2096, flag_vin_v 0.7824
     - no row
     - reported
   * - dvdd_detector
     - fast_hot_low
     - others
     - t_set 3.413e-07, t_release 2.753e-06, t_trip 9.132e-05, trip_v 0.5163, t_trip_rise 0.0001602, trip_rise_v 0.5441, i_present 1.583e-08, i_absent 5.479e-10, low_v 1.781e-07, powerup_peak_v 0.07712, t_set_us 0.3413, t_release_us 2.753, i_static_na 15.83, i_absent_na 0.5479, flag_vin_v 0.6503
     - no row
     - reported
   * - dvdd_detector
     - slow_fast_passives
     - others
     - t_set 5.633e-07, t_release 2.896e-06, t_trip 8.83e-05, trip_v 0.5706, t_trip_rise 0.000167, trip_rise_v 0.6665, i_present 2.18e-11, i_absent 1.769e-10, low_v 3.613e-12, powerup_peak_v 0.1436, t_set_us 0.5633, t_release_us 2.896, i_static_na 0.0218, i_absent_na 0.1769, flag_vin_v 0.9317
     - no row
     - reported
   * - dvdd_detector
     - fast_slow_passives
     - others
     - t_set 1.042e-07, t_release 3.908e-06, t_trip 8.856e-05, trip_v 0.6919, t_trip_rise 0.0001622, trip_rise_v 0.708, i_present 1.839e-07, i_absent 6.958e-10, low_v 1.96e-07, powerup_peak_v 0.07592, t_set_us 0.1042, t_release_us 3.908, i_static_na 183.9, i_absent_na 0.6958, flag_vin_v 0.7033
     - no row
     - reported
   * - comparator
     - slow_hot
     - others
     - delay_rise 4.235e-09, delay_fall 4.589e-09, inp_before 1.3, inp_max 1.321, inp_min 1.295, idle -2.214e-09, offset_mv 4.961, offset_static_mv 9.727, delay_ns 4.589, kick_mv 20.96, iq_na 2.214, cin_reset_ff 6.54, cin_eval_ff 10.7, max_hv_volts 2.623
     - no row
     - reported
   * - comparator
     - fast_cold
     - others
     - delay_rise 2.442e-09, delay_fall 2.568e-09, inp_before 2.4, inp_max 2.426, inp_min 2.393, idle -1.359e-10, offset_mv 4.805, offset_static_mv 10.51, delay_ns 2.568, kick_mv 25.61, iq_na 0.1359, cin_reset_ff 6.545, cin_eval_ff 9.899, max_hv_volts 3.734
     - no row
     - reported
   * - comparator
     - fast_hot_low
     - others
     - delay_rise 3.088e-09, delay_fall 3.346e-09, inp_before 1.302, inp_max 1.328, inp_min 1.295, idle -2.649e-09, offset_mv 7.539, offset_static_mv 12.3, delay_ns 3.346, kick_mv 26.15, iq_na 2.649, cin_reset_ff 6.593, cin_eval_ff 11.26, max_hv_volts 2.593
     - no row
     - reported
   * - comparator
     - slow_fast_passives
     - others
     - delay_rise 3.572e-09, delay_fall 3.805e-09, inp_before 1.299, inp_max 1.317, inp_min 1.294, idle -1.249e-10, offset_mv 2.148, offset_static_mv 7.773, delay_ns 3.805, kick_mv 17.96, iq_na 0.1249, cin_reset_ff 6.498, cin_eval_ff 10.81, max_hv_volts 2.631
     - no row
     - reported
   * - comparator
     - fast_slow_passives
     - others
     - delay_rise 3.058e-09, delay_fall 3.236e-09, inp_before 2.401, inp_max 2.429, inp_min 2.394, idle -2.723e-09, offset_mv 6.992, offset_static_mv 12.38, delay_ns 3.236, kick_mv 28.61, iq_na 2.723, cin_reset_ff 6.59, cin_eval_ff 11.26, max_hv_volts 3.727
     - no row
     - reported
   * - comparator_offset
     - slow_hot
     - others
     - offset_mv 5
     - no row
     - reported
   * - comparator_offset
     - fast_cold
     - others
     - offset_mv 5
     - no row
     - reported
   * - comparator_offset
     - fast_hot_low
     - others
     - offset_mv 5
     - no row
     - reported
   * - comparator_offset
     - slow_fast_passives
     - others
     - offset_mv 5
     - no row
     - reported
   * - comparator_offset
     - fast_slow_passives
     - others
     - offset_mv 5
     - no row
     - reported
   * - level_shifters
     - slow_hot
     - others
     - up_rise 1.177e-09, up_fall 3.909e-09, dn_rise 6.269e-10, dn_fall 3.164e-09, iup_high -1.431e-09, iupd_high -1.503e-10, iup_low -2.165e-11, iupd_low -3.311e-11, idn_high -5.105e-12, idn_low -1.572e-11, up_high_v 2.5, up_low_v 2.412e-08, down_high_v 1.08, down_low_v 6.249e-08, default_out_hv_v 1.294e-06, default_out_hv_b_v 2.5, default_out_hv_peak_v 0.02174, default_out_hv_b_droop_v 0.0001007, up_delay_ns 3.909, down_delay_ns 3.164, up_iq_na 1.582, down_iq_na 0.01572, max_hv_volts 2.53
     - no row
     - reported
   * - level_shifters
     - fast_cold
     - others
     - up_rise 3.609e-10, up_fall 1.186e-09, dn_rise -7.249e-10, dn_fall 2.429e-09, iup_high -6.329e-08, iupd_high -2.066e-11, iup_low -4.444e-12, iupd_low -4.917e-11, idn_high -2.29e-12, idn_low -5.485e-15, up_high_v 3.6, up_low_v 3.731e-09, down_high_v 1.32, down_low_v 3.516e-12, default_out_hv_v 7.782e-07, default_out_hv_b_v 3.6, default_out_hv_peak_v 0.0239, default_out_hv_b_droop_v 4.24e-05, up_delay_ns 1.186, down_delay_ns 2.429, up_iq_na 63.31, down_iq_na 0.00229, max_hv_volts 3.629
     - no row
     - reported
   * - level_shifters
     - fast_hot_low
     - others
     - up_rise 6.613e-10, up_fall 2.672e-09, dn_rise 1.69e-11, dn_fall 2.63e-09, iup_high -6.07e-09, iupd_high -6.851e-09, iup_low -3.007e-10, iupd_low -1.568e-09, idn_high -6.096e-11, idn_low -1.468e-10, up_high_v 2.5, up_low_v 1.782e-07, down_high_v 1.08, down_low_v 3.569e-07, default_out_hv_v 1.3e-06, default_out_hv_b_v 2.5, default_out_hv_peak_v 0.01953, default_out_hv_b_droop_v 6.724e-05, up_delay_ns 2.672, down_delay_ns 2.63, up_iq_na 12.92, down_iq_na 0.1468, max_hv_volts 2.528
     - no row
     - reported
   * - level_shifters
     - slow_fast_passives
     - others
     - up_rise 9.316e-10, up_fall 2.546e-09, dn_rise 7.123e-10, dn_fall 3.263e-09, iup_high -9.411e-11, iupd_high -1.043e-11, iup_low -2.005e-14, iupd_low -2.304e-12, idn_high -2.251e-15, idn_low -2.225e-15, up_high_v 2.5, up_low_v 3.667e-12, down_high_v 1.08, down_low_v 2.668e-12, default_out_hv_v 7.263e-07, default_out_hv_b_v 2.5, default_out_hv_peak_v 0.03364, default_out_hv_b_droop_v 0.0001047, up_delay_ns 2.546, down_delay_ns 3.263, up_iq_na 0.1045, down_iq_na 2.251e-06, max_hv_volts 2.535
     - no row
     - reported
   * - level_shifters
     - fast_slow_passives
     - others
     - up_rise 5.089e-10, up_fall 1.919e-09, dn_rise -5.758e-10, dn_fall 2.425e-09, iup_high -7.088e-08, iupd_high -8.153e-09, iup_low -4.678e-10, iupd_low -1.831e-09, idn_high -8.264e-11, idn_low -1.529e-10, up_high_v 3.6, up_low_v 1.96e-07, down_high_v 1.32, down_low_v 2.621e-07, default_out_hv_v 1.437e-06, default_out_hv_b_v 3.6, default_out_hv_peak_v 0.01702, default_out_hv_b_droop_v 5.676e-05, up_delay_ns 1.919, down_delay_ns 2.425, up_iq_na 79.03, down_iq_na 0.1529, max_hv_volts 3.624
     - no row
     - reported
   * - core
     - slow_hot
     - others
     - lsb_mv 0.4712
     - no row
     - reported
   * - core
     - fast_cold
     - others
     - lsb_mv 0.3871
     - no row
     - reported
   * - core
     - fast_hot_low
     - others
     - lsb_mv 0.4163
     - no row
     - reported
   * - core
     - slow_fast_passives
     - others
     - lsb_mv 0.3909
     - no row
     - reported
   * - core
     - fast_slow_passives
     - others
     - lsb_mv 0.4514
     - no row
     - reported
   * - logic_smoke
     - slow_hot
     - others
     - code 43, done 1
     - no row
     - reported
   * - logic_smoke
     - fast_cold
     - others
     - code 43, done 1
     - no row
     - reported
   * - logic_smoke
     - fast_hot_low
     - others
     - code 43, done 1
     - no row
     - reported
   * - logic_smoke
     - slow_fast_passives
     - others
     - code 43, done 1
     - no row
     - reported
   * - logic_smoke
     - fast_slow_passives
     - others
     - code 43, done 1
     - no row
     - reported
   * - load
     - slow_hot
     - others
     - load_pf 99.91
     - no row
     - reported
   * - load
     - fast_cold
     - others
     - load_pf 99.87
     - no row
     - reported
   * - load
     - fast_hot_low
     - others
     - load_pf 99.92
     - no row
     - reported
   * - load
     - slow_fast_passives
     - others
     - load_pf 99.87
     - no row
     - reported
   * - load
     - fast_slow_passives
     - others
     - load_pf 99.91
     - no row
     - reported
   * - comparator_trip
     - slow_hot
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - comparator_trip
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - comparator_trip
     - fast_hot_low
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - comparator_trip
     - slow_fast_passives
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - comparator_trip
     - fast_slow_passives
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - pass_stage
     - slow_hot
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - pass_stage
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - pass_stage
     - fast_hot_low
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - pass_stage
     - slow_fast_passives
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
   * - pass_stage
     - fast_slow_passives
     - 
     - 
     - 
     - MISSED: did not run (the deck has no [[bench]] in the configuration)
