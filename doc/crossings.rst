Crossings
=========

The CI corners pair slow transistors with slow passives, 2.5 V and -40 C, and fast transistors with fast
passives, 3.6 V and 105 C. The crossings below take the other combinations that the specification's
ranges allow. Each block bench, each whole-circuit, loop and die bench, and the model bench are run
once at each crossing with signoff sim, with the core (ea_core) extracted from its layout and every
other block from its schematic with estimated wire loads. A deck with a mismatch row is run
on 2 fixed seeds, the fewest that signoff sim judges, and the model bench on 10. DVDD is 1.08 V with VIN at 2.5 V and 1.32 V with VIN at 3.6 V,
as at the CI corners.

The figures below come from the run of ``python3 tools/crossings.py --jobs 4`` on commit dcaf058, started on 2026-12-26 19:16. It took 51.5 minutes of wall time and 135.6 CPU minutes, with 4 benches at a time.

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

The run has 12 misses:

- typical at fast_cold: did not run (typical fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.65341e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/typical.fast_c)
- typical at slow_fast_passives: rail_below_ground 526.84 mV (at most 300) at slow_fast_passives
- brownout at fast_cold: did not run (brownout fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.91867e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownout.fast)
- brownout_short at fast_cold: did not run (brownout_short fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.6771e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownout)
- dip_in_search at fast_cold: did not run (dip_in_search fast_cold phase=0.33: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.53536e-06, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossin)
- dvdd_absent at slow_fast_passives: did not run (dvdd_absent slow_fast_passives: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.57037e-07, timestep = 1.25e-19: trouble with node "dvdd", tran simulation(s) aborted and 1 more; see build/cros)
- wake at slow_fast_passives: did not run (wake slow_fast_passives: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.54486e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/wake.slo)
- model at slow_hot: model_agreement 1.834 mV (at most 1) at slow_hot sample 4
- model at slow_hot: offset_settled 76343 uV (at most 20) at slow_hot sample 8
- model at slow_hot: code_match 0.1  (at least 0.7) at slow_hot, mean of 10 samples
- model at slow_hot: model_error_bias -0.50992 mV (at least -0.15, at most 0.15) at slow_hot, mean of 10 samples
- model at fast_cold: did not run (model fast_cold mismatch: 10 of 10 runs failed: the command of bench model exited with 1: model bench: /work/wt_cross/build/crossings/model.fast_cold/spec/model/fast_cold_sample_1/nominal/run.log: doA)

Stretch rows, which gate nothing, were missed by psrr at fast_cold, psrr at fast_hot_low, psrr at fast_slow_passives, psrr at slow_fast_passives, psrr at slow_hot.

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
     - 0.296 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - slow_hot
     - t_ready_us
     - 12.75 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - slow_hot
     - above_vin_on_mv
     - 83.98 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - slow_hot
     - above_dvdd_on_mv
     - 96.57 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - slow_hot
     - below_ground_on_mv
     - 224.1 mV
     - at most 300, rail_below_ground (project)
     - met
   * - typical
     - slow_hot
     - error_mv
     - 0.296 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_hot
     - iq_ua
     - 49.5 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_hot
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.775e-05, i_vin -0.0001495, i_dvdd -2.626e-09, i_load 0.0001, vout_light 1.201, vout_min 1.1, undershoot_mv 101.2, code 30, max_hv_volts 2.722, above_dvdd_mv 96.57, above_dvdd_ns 0, above_vin_mv 600.8, above_vin_ns 4246, below_ground_mv 224.1, below_ground_ns 793.7, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 793.7
     - no row
     - reported
   * - typical
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (typical fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.65341e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/typical.fast_c)
   * - typical
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - fast_hot_low
     - t_ready_us
     - 12.75 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - fast_hot_low
     - above_vin_on_mv
     - 90.81 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - fast_hot_low
     - above_dvdd_on_mv
     - 89.17 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - fast_hot_low
     - below_ground_on_mv
     - 268.8 mV
     - at most 300, rail_below_ground (project)
     - met
   * - typical
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_hot_low
     - iq_ua
     - 50.97 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_hot_low
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.775e-05, i_vin -0.0001509, i_dvdd -1.139e-07, i_load 0.0001, vout_light 1.201, vout_min 1.11, undershoot_mv 91.72, code 29, max_hv_volts 2.758, above_dvdd_mv 89.17, above_dvdd_ns 0, above_vin_mv 560.8, above_vin_ns 4121, below_ground_mv 268.8, below_ground_ns 111, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 111
     - no row
     - reported
   * - typical
     - slow_fast_passives
     - error_mv
     - 0.058 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - slow_fast_passives
     - t_ready_us
     - 12.75 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - slow_fast_passives
     - above_vin_on_mv
     - 80.13 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - slow_fast_passives
     - above_dvdd_on_mv
     - 113.2 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - slow_fast_passives
     - below_ground_on_mv
     - 526.8 mV
     - at most 300, rail_below_ground (project)
     - MISSED
   * - typical
     - slow_fast_passives
     - error_mv
     - 0.058 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_fast_passives
     - iq_ua
     - 48.47 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_fast_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.775e-05, i_vin -0.0001485, i_dvdd -1.048e-10, i_load 0.0001, vout_light 1.2, vout_min 1.136, undershoot_mv 64.98, code 30, max_hv_volts 2.94, above_dvdd_mv 113.2, above_dvdd_ns 0.1362, above_vin_mv 670.7, above_vin_ns 5373, below_ground_mv 526.8, below_ground_ns 781.8, above_dvdd_on_ns 0.1362, above_vin_on_ns 0, below_ground_on_ns 781.8
     - no row
     - reported
   * - typical
     - fast_slow_passives
     - error_mv
     - 0.181 mV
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
     - 153.8 mV
     - at most 300, rail_above_vin (project)
     - met
   * - typical
     - fast_slow_passives
     - above_dvdd_on_mv
     - 94.97 mV
     - at most 300, rail_above_dvdd (project)
     - met
   * - typical
     - fast_slow_passives
     - below_ground_on_mv
     - 230.8 mV
     - at most 300, rail_below_ground (project)
     - met
   * - typical
     - fast_slow_passives
     - error_mv
     - 0.181 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_slow_passives
     - iq_ua
     - 52.88 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_slow_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.775e-05, i_vin -0.0001527, i_dvdd -1.418e-07, i_load 0.0001, vout_light 1.204, vout_min 1.109, undershoot_mv 95.84, code 29, max_hv_volts 3.831, above_dvdd_mv 94.97, above_dvdd_ns 0, above_vin_mv 555, above_vin_ns 3770, below_ground_mv 230.8, below_ground_ns 73.5, above_dvdd_on_ns 0, above_vin_on_ns 9.608, below_ground_on_ns 73.5
     - no row
     - reported
   * - calibration
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0002408, window_end 0.0002981, t_strobe4 9.001e-06, unit_strobe4 4.673e-08, unit_end 4.667e-08, error_mv 0.287, drift_uv 57.26, dac_settle_pct 100.1, code 30
     - no row
     - reported
   * - calibration
     - fast_cold
     - others
     - vout_end 1.2, vref_end 1.2, window_start 6.479e-06, window_end 5.381e-06, t_strobe4 9.001e-06, unit_strobe4 4.93e-08, unit_end 4.921e-08, error_mv 0.006, drift_uv 1.097, dac_settle_pct 100.2, code 30
     - no row
     - reported
   * - calibration
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0001446, window_end 0.0001434, t_strobe4 9.001e-06, unit_strobe4 4.7e-08, unit_end 4.695e-08, error_mv 0.144, drift_uv 1.26, dac_settle_pct 100.1, code 29
     - no row
     - reported
   * - calibration
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, window_start 6.091e-05, window_end 5.952e-05, t_strobe4 9.001e-06, unit_strobe4 4.757e-08, unit_end 4.753e-08, error_mv 0.06, drift_uv 1.386, dac_settle_pct 100.1, code 30
     - no row
     - reported
   * - calibration
     - fast_slow_passives
     - others
     - vout_end 1.2, vref_end 1.2, window_start 0.0001649, window_end 0.0001808, t_strobe4 9.001e-06, unit_strobe4 4.821e-08, unit_end 4.813e-08, error_mv 0.177, drift_uv 15.93, dac_settle_pct 100.2, code 29
     - no row
     - reported
   * - startup_en_high
     - slow_hot
     - error_mv
     - 0.297 mV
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
     - 71.56 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - slow_hot
     - above_dvdd_on_mv
     - 94.21 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - slow_hot
     - below_ground_on_mv
     - 213.6 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - slow_hot
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.375e-05, code 30, max_hv_volts 2.71, above_dvdd_mv 94.21, above_dvdd_ns 0, above_vin_mv 598.8, above_vin_ns 4246, below_ground_mv 213.6, below_ground_ns 798.4, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 761.4
     - no row
     - reported
   * - startup_en_high
     - fast_cold
     - error_mv
     - 0.004 mV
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
     - 147.5 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - fast_cold
     - above_dvdd_on_mv
     - 101.5 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - fast_cold
     - below_ground_on_mv
     - 232.5 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - fast_cold
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.075e-05, code 30, max_hv_volts 3.832, above_dvdd_mv 117, above_dvdd_ns 0.032, above_vin_mv 619, above_vin_ns 4242, below_ground_mv 232.5, below_ground_ns 1652, above_dvdd_on_ns 0.007113, above_vin_on_ns 4.531, below_ground_on_ns 753.7
     - no row
     - reported
   * - startup_en_high
     - fast_hot_low
     - error_mv
     - 0.143 mV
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
     - 90.82 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - above_dvdd_on_mv
     - 89.78 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - below_ground_on_mv
     - 198.8 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.375e-05, code 29, max_hv_volts 2.699, above_dvdd_mv 89.78, above_dvdd_ns 0, above_vin_mv 560.3, above_vin_ns 4121, below_ground_mv 198.8, below_ground_ns 234, above_dvdd_on_ns 0, above_vin_on_ns 0, below_ground_on_ns 64.64
     - no row
     - reported
   * - startup_en_high
     - slow_fast_passives
     - error_mv
     - 0.059 mV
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
     - 81.17 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - above_dvdd_on_mv
     - 112.4 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - below_ground_on_mv
     - 227 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.375e-05, code 30, max_hv_volts 2.832, above_dvdd_mv 112.4, above_dvdd_ns 0.159, above_vin_mv 673.9, above_vin_ns 5373, below_ground_mv 227, below_ground_ns 762.7, above_dvdd_on_ns 0.159, above_vin_on_ns 0, below_ground_on_ns 758
     - no row
     - reported
   * - startup_en_high
     - fast_slow_passives
     - error_mv
     - 0.181 mV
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
     - 153.8 mV
     - at most 300, startup_en_high_above_vin (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - above_dvdd_on_mv
     - 94.97 mV
     - at most 300, startup_en_high_above_dvdd (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - below_ground_on_mv
     - 230.3 mV
     - at most 300, startup_en_high_below_ground (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.075e-05, code 29, max_hv_volts 3.83, above_dvdd_mv 94.97, above_dvdd_ns 0, above_vin_mv 554.5, above_vin_ns 3769, below_ground_mv 295.3, below_ground_ns 346.4, above_dvdd_on_ns 0, above_vin_on_ns 8.882, below_ground_on_ns 72.39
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
     - vout_end 1.2, vref_end 1.2, window_start 0.0002532, window_end 0.0003092, t_strobe4 9.001e-06, unit_strobe4 4.673e-08, unit_end 4.667e-08, error_mv 0.299, drift_uv 56.01, dac_settle_pct 100.1
     - no row
     - reported
   * - calibration_code16
     - fast_cold
     - code
     - 16
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - fast_cold
     - others
     - vout_end 1.2, vref_end 1.2, window_start 1.148e-05, window_end 1.007e-05, t_strobe4 9.001e-06, unit_strobe4 4.929e-08, unit_end 4.921e-08, error_mv 0.011, drift_uv 1.408, dac_settle_pct 100.2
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
     - vout_end 1.2, vref_end 1.2, window_start 0.0002921, window_end 0.0002905, t_strobe4 9.001e-06, unit_strobe4 4.699e-08, unit_end 4.695e-08, error_mv 0.291, drift_uv 1.573, dac_settle_pct 100.1
     - no row
     - reported
   * - calibration_code16
     - slow_fast_passives
     - code
     - 16
     - search_code16 (project)
     - not judged, the row holds at tt alone
   * - calibration_code16
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, window_start 6.768e-05, window_end 6.59e-05, t_strobe4 9.001e-06, unit_strobe4 4.757e-08, unit_end 4.753e-08, error_mv 0.067, drift_uv 1.774, dac_settle_pct 100.1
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
     - vout_end 1.2, vref_end 1.2, window_start 0.0003178, window_end 0.0003335, t_strobe4 9e-06, unit_strobe4 4.82e-08, unit_end 4.813e-08, error_mv 0.33, drift_uv 15.69, dac_settle_pct 100.1
     - no row
     - reported
   * - brownout
     - slow_hot
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - slow_hot
     - error_mv
     - 0.298 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, code 30, t_redone 3.075e-05, recal_us 10.75
     - no row
     - reported
   * - brownout
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (brownout fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.91867e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownout.fast)
   * - brownout
     - fast_hot_low
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, code 29, t_redone 3.075e-05, recal_us 10.75
     - no row
     - reported
   * - brownout
     - slow_fast_passives
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - slow_fast_passives
     - error_mv
     - 0.059 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 30, t_redone 3.075e-05, recal_us 10.75
     - no row
     - reported
   * - brownout
     - fast_slow_passives
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - fast_slow_passives
     - error_mv
     - 0.181 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - fast_slow_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 29, t_redone 3.025e-05, recal_us 10.25
     - no row
     - reported
   * - brownout_short
     - slow_hot
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - slow_hot
     - error_mv
     - 0.297 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - slow_hot
     - others
     - vout_end 1.2, vref_end 1.2, code 30
     - no row
     - reported
   * - brownout_short
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (brownout_short fast_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.6771e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/brownout)
   * - brownout_short
     - fast_hot_low
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - fast_hot_low
     - others
     - vout_end 1.2, vref_end 1.2, code 29
     - no row
     - reported
   * - brownout_short
     - slow_fast_passives
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - slow_fast_passives
     - error_mv
     - 0.058 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - slow_fast_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 30
     - no row
     - reported
   * - brownout_short
     - fast_slow_passives
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - fast_slow_passives
     - error_mv
     - 0.181 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - fast_slow_passives
     - others
     - vout_end 1.2, vref_end 1.2, code 29
     - no row
     - reported
   * - dip_in_search
     - slow_hot
     - error_mv
     - 0.308 mV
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
     - MISSED: did not run (dip_in_search fast_cold phase=0.33: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.53536e-06, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossin)
   * - dip_in_search
     - fast_hot_low
     - error_mv
     - 0.291 mV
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
     - 8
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
     - 0.064 to 0.065 mV
     - dip_error (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - slow_fast_passives
     - code
     - 16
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
     - error_mv
     - 0.333 mV
     - dip_error (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - fast_slow_passives
     - code
     - 15
     - dip_code (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - fast_slow_passives
     - strobes
     - 8 to 9
     - dip_restarted (project)
     - not judged, the row holds at tt alone
   * - dip_in_search
     - fast_slow_passives
     - others
     - vout_end 1.2, vref_end 1.2, t_done 2.075e-05 to 2.125e-05, t_done_us 20.75 to 21.25
     - no row
     - reported
   * - sleep
     - slow_hot
     - i_vin_ua
     - 0.01865 uA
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
     - 0.01865 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - slow_hot
     - others
     - i_vin 1.865e-08, i_ref 5.145e-06, vout_up 2.938e-06, vout_ramp 0.0765, vout_ramp_mv 76.5
     - no row
     - reported
   * - sleep
     - fast_cold
     - i_vin_ua
     - 0.3002 uA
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
     - 0.0005456 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - fast_cold
     - i_vin_ua
     - 0.3002 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - fast_cold
     - others
     - i_vin 3.002e-07, i_ref 5.263e-06, vout_up 5.456e-07, vout_ramp 0.03615, vout_ramp_mv 36.15
     - no row
     - reported
   * - sleep
     - fast_hot_low
     - i_vin_ua
     - 0.0579 uA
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
     - 0.01701 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - fast_hot_low
     - i_vin_ua
     - 0.0579 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - fast_hot_low
     - others
     - i_vin 5.79e-08, i_ref 5.157e-06, vout_up 1.701e-05, vout_ramp 0.05659, vout_ramp_mv 56.59
     - no row
     - reported
   * - sleep
     - slow_fast_passives
     - i_vin_ua
     - 0.001159 uA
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
     - 7.193e-09 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - slow_fast_passives
     - i_vin_ua
     - 0.001159 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - slow_fast_passives
     - others
     - i_vin 1.159e-09, i_ref 5.142e-06, vout_up 7.193e-12, vout_ramp 0.03938, vout_ramp_mv 39.38
     - no row
     - reported
   * - sleep
     - fast_slow_passives
     - i_vin_ua
     - 0.3669 uA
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
     - 0.02033 mV
     - at most 50, sleep_vout (project)
     - met
   * - sleep
     - fast_slow_passives
     - i_vin_ua
     - 0.3669 uA
     - sleep_current_typical (project)
     - not judged, the row holds at tt alone
   * - sleep
     - fast_slow_passives
     - others
     - i_vin 3.669e-07, i_ref 5.266e-06, vout_up 2.033e-05, vout_ramp 0.06471, vout_ramp_mv 64.71
     - no row
     - reported
   * - dvdd_absent
     - slow_hot
     - vout_mv
     - 0.002938 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - slow_hot
     - others
     - i_vin 1.278e-06, i_ref 5.145e-06, vout_up 2.938e-06, vout_ramp 0.08063, i_vin_ua 1.278, iref_ua 5.145, vout_ramp_mv 80.63
     - no row
     - reported
   * - dvdd_absent
     - fast_cold
     - vout_mv
     - 0.0005456 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - fast_cold
     - others
     - i_vin 2.3e-06, i_ref 5.263e-06, vout_up 5.456e-07, vout_ramp 0.04425, i_vin_ua 2.3, iref_ua 5.263, vout_ramp_mv 44.25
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
     - i_vin 1.582e-06, i_ref 5.157e-06, vout_up 1.701e-05, vout_ramp 0.05805, i_vin_ua 1.582, iref_ua 5.157, vout_ramp_mv 58.05
     - no row
     - reported
   * - dvdd_absent
     - slow_fast_passives
     - 
     - 
     - 
     - MISSED: did not run (dvdd_absent slow_fast_passives: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.57037e-07, timestep = 1.25e-19: trouble with node "dvdd", tran simulation(s) aborted and 1 more; see build/cros)
   * - dvdd_absent
     - fast_slow_passives
     - vout_mv
     - 0.02033 mV
     - at most 50, dvdd_absent_vout (project)
     - met
   * - dvdd_absent
     - fast_slow_passives
     - others
     - i_vin 1.873e-06, i_ref 5.266e-06, vout_up 2.033e-05, vout_ramp 0.0663, i_vin_ua 1.873, iref_ua 5.266, vout_ramp_mv 66.3
     - no row
     - reported
   * - wake
     - slow_hot
     - t_wake_us
     - 4.946 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - slow_hot
     - vout_peak_v
     - 1.222 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - slow_hot
     - error_mv
     - 0.299 mV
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
     - 99.92 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - slow_hot
     - others
     - code 30, c5 2.677e-07, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 2.554e-07, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.199, code_before 30
     - no row
     - reported
   * - wake
     - fast_cold
     - t_wake_us
     - 4.75 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - fast_cold
     - vout_peak_v
     - 1.247 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - fast_cold
     - error_mv
     - 0.005 mV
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
     - code 30, c5 8.841e-08, c4 1.32, c3 1.32, c2 1.32, c1 1.32, c0 5.865e-08, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 30
     - no row
     - reported
   * - wake
     - fast_hot_low
     - t_wake_us
     - 4.759 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - fast_hot_low
     - vout_peak_v
     - 1.214 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - fast_hot_low
     - error_mv
     - 0.143 mV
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
     - code 29, c5 9.446e-06, c4 1.08, c3 1.08, c2 1.08, c1 9.446e-06, c0 1.08, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 29
     - no row
     - reported
   * - wake
     - slow_fast_passives
     - 
     - 
     - 
     - MISSED: did not run (wake slow_fast_passives: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.54486e-05, timestep = 6.25e-20: cause unrecorded., tran simulation(s) aborted and 1 more; see build/crossings/wake.slo)
   * - wake
     - fast_slow_passives
     - t_wake_us
     - 4.895 us
     - at most 8, wake_time (project)
     - met
   * - wake
     - fast_slow_passives
     - vout_peak_v
     - 1.311 V
     - at most 1.32, wake_peak (project)
     - met
   * - wake
     - fast_slow_passives
     - error_mv
     - 0.181 mV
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
     - 99.97 %
     - at least 99, wake_done_vout (project)
     - met
   * - wake
     - fast_slow_passives
     - others
     - code 29, c5 9.04e-06, c4 1.32, c3 1.32, c2 1.32, c1 9.039e-06, c0 1.32, vout_final 1.2, vref_final 1.2, t_done_wake 3.025e-05, vout_done 1.2, code_before 29
     - no row
     - reported
   * - wake_low_vin
     - slow_hot
     - vout_low_mv
     - 0.003305 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - slow_hot
     - error_mv
     - 0.297 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - slow_hot
     - others
     - vout_low 3.305e-06, code 30, c5 2.682e-07, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 2.555e-07, vout_final 1.2, vref_final 1.2, t_done_wake 3.775e-05, vout_done 1.199, vout_peak_v 1.222, code_before 30, code_change 0, t_wake_us 12.46, vout_done_pct 99.91
     - no row
     - reported
   * - wake_low_vin
     - fast_cold
     - vout_low_mv
     - 2.478e-05 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - fast_cold
     - error_mv
     - 0.004 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - fast_cold
     - others
     - vout_low 2.478e-08, code 30, c5 8.875e-08, c4 1.32, c3 1.32, c2 1.32, c1 1.32, c0 5.869e-08, vout_final 1.2, vref_final 1.2, t_done_wake 3.725e-05, vout_done 1.2, vout_peak_v 1.248, code_before 30, code_change 0, t_wake_us 11.76, vout_done_pct 100
     - no row
     - reported
   * - wake_low_vin
     - fast_hot_low
     - vout_low_mv
     - 0.01832 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - fast_hot_low
     - others
     - vout_low 1.832e-05, code 29, c5 9.446e-06, c4 1.08, c3 1.08, c2 1.08, c1 9.446e-06, c0 1.08, vout_final 1.2, vref_final 1.2, t_done_wake 3.775e-05, vout_done 1.2, vout_peak_v 1.214, code_before 29, code_change 0, t_wake_us 12.27, vout_done_pct 100
     - no row
     - reported
   * - wake_low_vin
     - slow_fast_passives
     - vout_low_mv
     - 1.061e-05 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - slow_fast_passives
     - error_mv
     - 0.058 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - slow_fast_passives
     - others
     - vout_low 1.061e-08, code 30, c5 6.199e-08, c4 1.08, c3 1.08, c2 1.08, c1 1.08, c0 9.371e-09, vout_final 1.2, vref_final 1.2, t_done_wake 3.775e-05, vout_done 1.2, vout_peak_v 1.21, code_before 30, code_change 0, t_wake_us 12.32, vout_done_pct 100
     - no row
     - reported
   * - wake_low_vin
     - fast_slow_passives
     - vout_low_mv
     - 0.01833 mV
     - at most 50, wake_low_vin_vout (project)
     - met
   * - wake_low_vin
     - fast_slow_passives
     - error_mv
     - 0.181 mV
     - at least -4, at most 4, wake_low_vin_error (project)
     - met
   * - wake_low_vin
     - fast_slow_passives
     - others
     - vout_low 1.833e-05, code 29, c5 9.04e-06, c4 1.32, c3 1.32, c2 1.32, c1 9.039e-06, c0 1.32, vout_final 1.2, vref_final 1.2, t_done_wake 3.725e-05, vout_done 1.2, vout_peak_v 1.31, code_before 29, code_change 0, t_wake_us 11.87, vout_done_pct 99.97
     - no row
     - reported
   * - dvdd_loss
     - slow_hot
     - gate_held_us
     - 0.8302 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - slow_hot
     - vout_peak_v
     - 1.202 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - slow_hot
     - error_mv
     - 0.298 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - slow_hot
     - others
     - t_held 9.83e-06, vout_end 1.2, vref_end 1.2, t_recal 3.175e-05, recal_us 15.75, code 30
     - no row
     - reported
   * - dvdd_loss
     - fast_cold
     - gate_held_us
     - 0.4829 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - fast_cold
     - vout_peak_v
     - 1.201 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - fast_cold
     - error_mv
     - 0.005 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - fast_cold
     - others
     - t_held 9.483e-06, vout_end 1.2, vref_end 1.2, t_recal 3.025e-05, recal_us 14.25, code 30
     - no row
     - reported
   * - dvdd_loss
     - fast_hot_low
     - gate_held_us
     - 0.696 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - fast_hot_low
     - vout_peak_v
     - 1.202 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - fast_hot_low
     - others
     - t_held 9.696e-06, vout_end 1.2, vref_end 1.2, t_recal 3.025e-05, recal_us 14.25, code 29
     - no row
     - reported
   * - dvdd_loss
     - slow_fast_passives
     - gate_held_us
     - 0.9183 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - slow_fast_passives
     - vout_peak_v
     - 1.201 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - slow_fast_passives
     - error_mv
     - 0.059 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - slow_fast_passives
     - others
     - t_held 9.918e-06, vout_end 1.2, vref_end 1.2, t_recal 3.025e-05, recal_us 14.25, code 30
     - no row
     - reported
   * - dvdd_loss
     - fast_slow_passives
     - gate_held_us
     - 0.5748 us
     - at most 2, dvdd_loss_gate (project)
     - met
   * - dvdd_loss
     - fast_slow_passives
     - vout_peak_v
     - 1.203 V
     - at most 1.32, dvdd_loss_peak (project)
     - met
   * - dvdd_loss
     - fast_slow_passives
     - error_mv
     - 0.181 mV
     - at least -4, at most 4, dvdd_loss_error (project)
     - met
   * - dvdd_loss
     - fast_slow_passives
     - others
     - t_held 9.575e-06, vout_end 1.2, vref_end 1.2, t_recal 3.125e-05, recal_us 15.25, code 29
     - no row
     - reported
   * - offset
     - slow_hot
     - lsb_mv
     - 0.4854 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - slow_hot
     - others
     - early_0 -47.89, early_32 1.258, settled_0 -14.7, settled_1 -13.44, settled_2 -12.96, settled_4 -12.01, settled_8 -10.11, settled_16 -6.322, settled_32 1.252, settled_63 15.88, settle_uv 3.319e+04, untrimmed_mv 1.252, range_low_mv -15.95, range_high_mv 14.62, bit0_mv 1.265, bit1_mv 1.74, bit2_mv 2.688, bit3_mv 4.586, bit4_mv 8.378, bit5_mv 15.95
     - no row
     - reported
   * - offset
     - fast_cold
     - lsb_mv
     - 0.3882 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - fast_cold
     - others
     - early_0 -11.67, early_32 0.7905, settled_0 -11.67, settled_1 -11.28, settled_2 -10.89, settled_4 -10.11, settled_8 -8.547, settled_16 -5.432, settled_32 0.7863, settled_63 12.79, settle_uv 4.219, untrimmed_mv 0.7863, range_low_mv -12.45, range_high_mv 12, bit0_mv 0.3897, bit1_mv 0.7796, bit2_mv 1.559, bit3_mv 3.118, bit4_mv 6.233, bit5_mv 12.45
     - no row
     - reported
   * - offset
     - fast_hot_low
     - lsb_mv
     - 0.4177 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - fast_hot_low
     - others
     - early_0 -11.98, early_32 1.396, settled_0 -11.98, settled_1 -11.56, settled_2 -11.15, settled_4 -10.31, settled_8 -8.635, settled_16 -5.289, settled_32 1.396, settled_63 14.33, settle_uv 0.528, untrimmed_mv 1.396, range_low_mv -13.38, range_high_mv 12.94, bit0_mv 0.4186, bit1_mv 0.8374, bit2_mv 1.674, bit3_mv 3.348, bit4_mv 6.694, bit5_mv 13.38
     - no row
     - reported
   * - offset
     - slow_fast_passives
     - lsb_mv
     - 0.3921 mV
     - trim_lsb (project)
     - not judged, the row holds at tt alone
   * - offset
     - slow_fast_passives
     - others
     - early_0 -11.72, early_32 0.8535, settled_0 -11.72, settled_1 -11.33, settled_2 -10.94, settled_4 -10.15, settled_8 -8.576, settled_16 -5.432, settled_32 0.8487, settled_63 12.98, settle_uv 4.893, untrimmed_mv 0.8487, range_low_mv -12.57, range_high_mv 12.13, bit0_mv 0.3931, bit1_mv 0.7865, bit2_mv 1.573, bit3_mv 3.147, bit4_mv 6.291, bit5_mv 12.57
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
     - early_0 -12.97, early_32 1.535, settled_0 -12.97, settled_1 -12.52, settled_2 -12.06, settled_4 -11.16, settled_8 -9.339, settled_16 -5.709, settled_32 1.539, settled_63 15.55, settle_uv 3.36, untrimmed_mv 1.539, range_low_mv -14.51, range_high_mv 14.01, bit0_mv 0.4543, bit1_mv 0.9092, bit2_mv 1.817, bit3_mv 3.634, bit4_mv 7.264, bit5_mv 14.51
     - no row
     - reported
   * - stability
     - slow_hot
     - pm_deg
     - 64.34 to 116 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - slow_hot
     - gain_margin_db
     - 12.84 to 52.93 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - slow_hot
     - others
     - ugf_hz 1.958e+06 to 8.341e+06, phase_ugf -115.7 to -63.99
     - no row
     - reported
   * - stability
     - fast_cold
     - pm_deg
     - 55.54 to 111 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - fast_cold
     - gain_margin_db
     - 12.42 to 55.51 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - fast_cold
     - others
     - ugf_hz 2.162e+06 to 8.66e+06, phase_ugf -124.5 to -69.02
     - no row
     - reported
   * - stability
     - fast_hot_low
     - pm_deg
     - 55.22 to 110.2 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - fast_hot_low
     - gain_margin_db
     - 12.33 to 55.68 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - fast_hot_low
     - others
     - ugf_hz 2.151e+06 to 7.818e+06, phase_ugf -124.8 to -69.83
     - no row
     - reported
   * - stability
     - slow_fast_passives
     - pm_deg
     - 55.19 to 111 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - slow_fast_passives
     - gain_margin_db
     - 12.7 to 55.26 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - slow_fast_passives
     - others
     - ugf_hz 2.059e+06 to 5.986e+06, phase_ugf -124.8 to -68.98
     - no row
     - reported
   * - stability
     - fast_slow_passives
     - pm_deg
     - 64.69 to 111.7 deg
     - at least 45, phase_margin (specification)
     - met
   * - stability
     - fast_slow_passives
     - gain_margin_db
     - 12.56 to 53.76 dB
     - at least 10, gain_margin (project)
     - met
   * - stability
     - fast_slow_passives
     - others
     - ugf_hz 1.839e+06 to 1.146e+07, phase_ugf -115.3 to -68.33
     - no row
     - reported
   * - load_step
     - slow_hot
     - undershoot_mv
     - 99.8 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - slow_hot
     - overshoot_mv
     - 107.8 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - slow_hot
     - others
     - vbefore 1.202, vmin 1.102, vmax 1.31, vafter 1.202
     - no row
     - reported
   * - load_step
     - fast_cold
     - undershoot_mv
     - 58.32 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - fast_cold
     - overshoot_mv
     - 59.35 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - fast_cold
     - others
     - vbefore 1.201, vmin 1.143, vmax 1.261, vafter 1.201
     - no row
     - reported
   * - load_step
     - fast_hot_low
     - undershoot_mv
     - 92.75 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - fast_hot_low
     - overshoot_mv
     - 91.44 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - fast_hot_low
     - others
     - vbefore 1.203, vmin 1.11, vmax 1.294, vafter 1.203
     - no row
     - reported
   * - load_step
     - slow_fast_passives
     - undershoot_mv
     - 63.98 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - slow_fast_passives
     - overshoot_mv
     - 65.91 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - slow_fast_passives
     - others
     - vbefore 1.201, vmin 1.137, vmax 1.267, vafter 1.201
     - no row
     - reported
   * - load_step
     - fast_slow_passives
     - undershoot_mv
     - 95.14 mV
     - at most 150, undershoot (specification)
     - met
   * - load_step
     - fast_slow_passives
     - overshoot_mv
     - 102.4 mV
     - at most 150, overshoot (project)
     - met
   * - load_step
     - fast_slow_passives
     - others
     - vbefore 1.206, vmin 1.111, vmax 1.308, vafter 1.206
     - no row
     - reported
   * - psrr
     - slow_hot
     - psrr_db
     - 26.57 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - slow_hot
     - psrr_db
     - 26.57 dB
     - at least 35, psrr_stretch (specification)
     - missed, stretch row
   * - psrr
     - slow_hot
     - others
     - psrr_1k_db 62.96, psrr_1meg_db 8.314
     - no row
     - reported
   * - psrr
     - fast_cold
     - psrr_db
     - 30.94 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - fast_cold
     - psrr_db
     - 30.94 dB
     - at least 35, psrr_stretch (specification)
     - missed, stretch row
   * - psrr
     - fast_cold
     - others
     - psrr_1k_db 68.26, psrr_1meg_db 11.66
     - no row
     - reported
   * - psrr
     - fast_hot_low
     - psrr_db
     - 28.87 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - fast_hot_low
     - psrr_db
     - 28.87 dB
     - at least 35, psrr_stretch (specification)
     - missed, stretch row
   * - psrr
     - fast_hot_low
     - others
     - psrr_1k_db 65.04, psrr_1meg_db 9.729
     - no row
     - reported
   * - psrr
     - slow_fast_passives
     - psrr_db
     - 30.11 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - slow_fast_passives
     - psrr_db
     - 30.11 dB
     - at least 35, psrr_stretch (specification)
     - missed, stretch row
   * - psrr
     - slow_fast_passives
     - others
     - psrr_1k_db 66.09, psrr_1meg_db 10.89
     - no row
     - reported
   * - psrr
     - fast_slow_passives
     - psrr_db
     - 27.34 dB
     - at least 25, psrr (specification)
     - met
   * - psrr
     - fast_slow_passives
     - psrr_db
     - 27.34 dB
     - at least 35, psrr_stretch (specification)
     - missed, stretch row
   * - psrr
     - fast_slow_passives
     - others
     - psrr_1k_db 64.96, psrr_1meg_db 8.968
     - no row
     - reported
   * - temperature_drift
     - slow_hot
     - cold_to_hot_mv
     - 0.1302 to 0.5998 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - slow_hot
     - hot_to_cold_mv
     - -0.005133 to 0.1771 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - slow_hot
     - others
     - cold_code 34 to 35, hot_code 34
     - no row
     - reported
   * - temperature_drift
     - fast_cold
     - cold_to_hot_mv
     - 0.1661 to 0.652 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - fast_cold
     - hot_to_cold_mv
     - -0.2671 to -0.1432 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - fast_cold
     - others
     - cold_code 34 to 35, hot_code 34
     - no row
     - reported
   * - temperature_drift
     - fast_hot_low
     - cold_to_hot_mv
     - 0.6439 to 0.6911 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - fast_hot_low
     - hot_to_cold_mv
     - -0.1639 to -0.04016 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - fast_hot_low
     - others
     - cold_code 35, hot_code 34
     - no row
     - reported
   * - temperature_drift
     - slow_fast_passives
     - cold_to_hot_mv
     - -0.2035 to 0.3599 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - slow_fast_passives
     - hot_to_cold_mv
     - -0.1854 to 0.2829 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - slow_fast_passives
     - others
     - cold_code 34 to 35, hot_code 34 to 35
     - no row
     - reported
   * - temperature_drift
     - fast_slow_passives
     - cold_to_hot_mv
     - 0.4679 to 0.8613 mV
     - at least -4, at most 4, trim_cold_to_hot (project)
     - met
   * - temperature_drift
     - fast_slow_passives
     - hot_to_cold_mv
     - -0.1511 to 0.07501 mV
     - at least -4, at most 4, trim_hot_to_cold (project)
     - met
   * - temperature_drift
     - fast_slow_passives
     - others
     - cold_code 34 to 35, hot_code 34
     - no row
     - reported
   * - noise
     - slow_hot
     - noise_uvrms
     - 102.7 uV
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
     - reference_uvrms 37.48, rppd_count 7, rppd_shorted 2
     - no row
     - reported
   * - noise
     - fast_cold
     - noise_uvrms
     - 85.51 uV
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
     - reference_uvrms 37.22, rppd_count 7, rppd_shorted 2
     - no row
     - reported
   * - noise
     - fast_hot_low
     - noise_uvrms
     - 100.2 uV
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
     - reference_uvrms 38.85, rppd_count 7, rppd_shorted 2
     - no row
     - reported
   * - noise
     - slow_fast_passives
     - noise_uvrms
     - 84.72 uV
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
     - reference_uvrms 34.67, rppd_count 7, rppd_shorted 2
     - no row
     - reported
   * - noise
     - fast_slow_passives
     - noise_uvrms
     - 102.7 uV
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
     - reference_uvrms 39.99, rppd_count 7, rppd_shorted 2
     - no row
     - reported
   * - model
     - slow_hot
     - error_mv
     - -0.035 to 0.447 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - model
     - slow_hot
     - error_mv
     - -0.035 to 0.447 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - model
     - slow_hot
     - untrimmed_mv
     - -1.578 to 1.596 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - slow_hot
     - agreement_mv
     - 0.01321 to 1.834 mV
     - at most 1, model_agreement (specification)
     - MISSED
   * - model
     - slow_hot
     - dac_settle_pct
     - 99.94 to 100.1 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - model
     - slow_hot
     - settle_uv
     - 9481 to 7.634e+04 uV
     - at most 20, offset_settled (project)
     - MISSED
   * - model
     - slow_hot
     - code_match
     - 0 to 1
     - at least 0.7, code_match (project)
     - MISSED
   * - model
     - slow_hot
     - error_difference_mv
     - -1.834 to 0.2984 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - MISSED
   * - model
     - slow_hot
     - drift_uv
     - 51.29 to 71.73 uV
     - at most 100, calibration_settled (project)
     - met
   * - model
     - slow_hot
     - others
     - lsb_mv 0.4728 to 0.5073, range_low_mv -17.17 to -15.31, range_high_mv 14.17 to 14.79, bit0_mv 0.6754 to 2.319, bit1_mv 1.172 to 2.774, bit2_mv 2.018 to 3.734, bit3_mv 3.918 to 5.761, bit4_mv 7.729 to 9.376, bit5_mv 15.31 to 17.17, comparator_mv -5 to 15, noise_uvrms 102.3 to 103.4, nominal_cal_code 30, nominal_systematic_mv 0.4424, nominal_gain 327.1, nominal_comparator_mv 5, nominal_settle_uv 42.26, code 29 to 36, model_code 24 to 33, model_error_mv -1.387 to 0.319
     - no row
     - reported
   * - model
     - fast_cold
     - 
     - 
     - 
     - MISSED: did not run (model fast_cold mismatch: 10 of 10 runs failed: the command of bench model exited with 1: model bench: /work/wt_cross/build/crossings/model.fast_cold/spec/model/fast_cold_sample_1/nominal/run.log: doA)
   * - model
     - fast_hot_low
     - error_mv
     - 0.036 to 0.452 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - model
     - fast_hot_low
     - error_mv
     - 0.036 to 0.452 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - model
     - fast_hot_low
     - untrimmed_mv
     - -1.414 to 1.754 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - fast_hot_low
     - agreement_mv
     - 0.000149 to 0.4398 mV
     - at most 1, model_agreement (specification)
     - met
   * - model
     - fast_hot_low
     - dac_settle_pct
     - 99.99 to 100.1 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - model
     - fast_hot_low
     - settle_uv
     - 0.4138 to 0.565 uV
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
     - -0.4398 to 0.01138 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - met
   * - model
     - fast_hot_low
     - drift_uv
     - 0.0618 to 1.444 uV
     - at most 100, calibration_settled (project)
     - met
   * - model
     - fast_hot_low
     - others
     - lsb_mv 0.4031 to 0.4225, range_low_mv -13.55 to -12.88, range_high_mv 12.52 to 13.07, bit0_mv 0.3975 to 0.4447, bit1_mv 0.7967 to 0.8856, bit2_mv 1.589 to 1.707, bit3_mv 3.22 to 3.481, bit4_mv 6.45 to 6.768, bit5_mv 12.88 to 13.55, comparator_mv -5 to 15, noise_uvrms 99.88 to 100.8, nominal_cal_code 29, nominal_systematic_mv 0.3932, nominal_gain 348, nominal_comparator_mv 5, nominal_settle_uv 0.8406, code 28 to 36, model_code 28 to 36, model_error_mv 0.01223 to 0.3706
     - no row
     - reported
   * - model
     - slow_fast_passives
     - error_mv
     - -0.174 to 0.339 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - model
     - slow_fast_passives
     - error_mv
     - -0.174 to 0.339 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - model
     - slow_fast_passives
     - untrimmed_mv
     - -1.879 to 1.104 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - slow_fast_passives
     - agreement_mv
     - 0.004068 to 0.4138 mV
     - at most 1, model_agreement (specification)
     - met
   * - model
     - slow_fast_passives
     - dac_settle_pct
     - 99.94 to 100.1 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - model
     - slow_fast_passives
     - settle_uv
     - 4.697 to 4.964 uV
     - at most 20, offset_settled (project)
     - met
   * - model
     - slow_fast_passives
     - code_match
     - 0 to 1
     - at least 0.7, code_match (project)
     - met
   * - model
     - slow_fast_passives
     - error_difference_mv
     - -0.4138 to 0.01663 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - met
   * - model
     - slow_fast_passives
     - drift_uv
     - 0.9829 to 1.492 uV
     - at most 100, calibration_settled (project)
     - met
   * - model
     - slow_fast_passives
     - others
     - lsb_mv 0.3742 to 0.3981, range_low_mv -12.77 to -11.96, range_high_mv 11.61 to 12.31, bit0_mv 0.3668 to 0.4231, bit1_mv 0.7346 to 0.8406, bit2_mv 1.46 to 1.618, bit3_mv 3.001 to 3.309, bit4_mv 6 to 6.397, bit5_mv 11.96 to 12.77, comparator_mv -5 to 5, noise_uvrms 84.22 to 85.32, nominal_cal_code 30, nominal_systematic_mv 0.2237, nominal_gain 355.1, nominal_comparator_mv 5, nominal_settle_uv 0.674, code 29 to 38, model_code 29 to 37, model_error_mv -0.1605 to 0.2051
     - no row
     - reported
   * - model
     - fast_slow_passives
     - error_mv
     - 0.007 to 0.546 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - model
     - fast_slow_passives
     - error_mv
     - 0.007 to 0.546 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - model
     - fast_slow_passives
     - untrimmed_mv
     - -1.27 to 1.874 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - model
     - fast_slow_passives
     - agreement_mv
     - 0.005622 to 0.4418 mV
     - at most 1, model_agreement (specification)
     - met
   * - model
     - fast_slow_passives
     - dac_settle_pct
     - 100.1 to 100.2 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - model
     - fast_slow_passives
     - settle_uv
     - 2.858 to 4.024 uV
     - at most 20, offset_settled (project)
     - met
   * - model
     - fast_slow_passives
     - code_match
     - 0 to 1
     - at least 0.7, code_match (project)
     - met
   * - model
     - fast_slow_passives
     - error_difference_mv
     - -0.4418 to 0.02506 mV
     - at least -0.15, at most 0.15, model_error_bias (project)
     - met
   * - model
     - fast_slow_passives
     - drift_uv
     - 14.85 to 22.07 uV
     - at most 100, calibration_settled (project)
     - met
   * - model
     - fast_slow_passives
     - others
     - lsb_mv 0.4366 to 0.4578, range_low_mv -14.69 to -13.95, range_high_mv 13.55 to 14.15, bit0_mv 0.4318 to 0.4822, bit1_mv 0.8647 to 0.9602, bit2_mv 1.723 to 1.853, bit3_mv 3.495 to 3.776, bit4_mv 6.993 to 7.344, bit5_mv 13.95 to 14.69, comparator_mv -5 to 15, noise_uvrms 102.2 to 103.4, nominal_cal_code 29, nominal_systematic_mv 0.4574, nominal_gain 483.7, nominal_comparator_mv 5, nominal_settle_uv 12.71, code 28 to 36, model_code 28 to 35, model_error_mv 0.02532 to 0.4261
     - no row
     - reported
   * - bias
     - slow_hot
     - others
     - off_before 3.316e-11, off_after 4.32e-10, own_off_before 4.721e-12, own_off_after -3.827e-10, tail_on 4.916e-06, dac_on 1.441e-06, mon_on 4.917e-07, own_on 4.91e-06, iref_on 5.145e-06, tail_low 4.893e-06, iref_low 5.126e-06, t_enter 1.393e-06, i_tail_ua 4.916, i_dac_ua 1.441, i_mon_ua 0.4917, iq_ua 4.91, iref_ua 5.145, t_settle_us 0.3927, off_na 0.432, iq_off_ua 0.0003827, tail_vin_pct_per_v 2.393, ratio_vin_pct_per_v 0.4605
     - no row
     - reported
   * - bias
     - fast_cold
     - others
     - off_before 2.597e-11, off_after 2.026e-10, own_off_before 1.636e-14, own_off_after -1.806e-10, tail_on 5.056e-06, dac_on 1.5e-06, mon_on 5.056e-07, own_on 5.043e-06, iref_on 5.263e-06, tail_low 5.032e-06, iref_low 5.243e-06, t_enter 1.317e-06, i_tail_ua 5.056, i_dac_ua 1.5, i_mon_ua 0.5056, iq_ua 5.043, iref_ua 5.263, t_settle_us 0.3174, off_na 0.2026, iq_off_ua 0.0001806, tail_vin_pct_per_v 2.389, ratio_vin_pct_per_v 0.4977
     - no row
     - reported
   * - bias
     - fast_hot_low
     - others
     - off_before 1.043e-10, off_after 3.785e-10, own_off_before 9.534e-11, own_off_after -2.006e-10, tail_on 4.934e-06, dac_on 1.447e-06, mon_on 4.934e-07, own_on 4.926e-06, iref_on 5.157e-06, tail_low 4.91e-06, iref_low 5.137e-06, t_enter 1.377e-06, i_tail_ua 4.934, i_dac_ua 1.447, i_mon_ua 0.4934, iq_ua 4.926, iref_ua 5.157, t_settle_us 0.3772, off_na 0.3785, iq_off_ua 0.0002006, tail_vin_pct_per_v 2.362, ratio_vin_pct_per_v 0.434
     - no row
     - reported
   * - bias
     - slow_fast_passives
     - others
     - off_before 7.022e-15, off_after 1.966e-10, own_off_before 2.613e-15, own_off_after -1.876e-10, tail_on 4.909e-06, dac_on 1.456e-06, mon_on 4.909e-07, own_on 4.905e-06, iref_on 5.142e-06, tail_low 4.885e-06, iref_low 5.122e-06, t_enter 1.333e-06, i_tail_ua 4.909, i_dac_ua 1.456, i_mon_ua 0.4909, iq_ua 4.905, iref_ua 5.142, t_settle_us 0.3328, off_na 0.1966, iq_off_ua 0.0001876, tail_vin_pct_per_v 2.493, ratio_vin_pct_per_v 0.5579
     - no row
     - reported
   * - bias
     - fast_slow_passives
     - others
     - off_before 4.012e-10, off_after 6.177e-10, own_off_before 1.527e-10, own_off_after -1.631e-10, tail_on 5.058e-06, dac_on 1.483e-06, mon_on 5.058e-07, own_on 5.044e-06, iref_on 5.266e-06, tail_low 5.035e-06, iref_low 5.247e-06, t_enter 1.378e-06, i_tail_ua 5.058, i_dac_ua 1.483, i_mon_ua 0.5058, iq_ua 5.044, iref_ua 5.266, t_settle_us 0.3777, off_na 0.6177, iq_off_ua 0.0001631, tail_vin_pct_per_v 2.296, ratio_vin_pct_per_v 0.4078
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
     - delay_rise 2.95e-09, delay_fall 3.073e-09, inp_before 1.296, inp_max 1.327, inp_min 1.289, idle -1.004e-09, offset_mv 2.93, offset_static_mv 9.336, delay_ns 3.073, kick_mv 31.3, iq_na 1.004, cin_reset_ff 3.663, cin_eval_ff 9.329, max_hv_volts 2.582
     - no row
     - reported
   * - comparator
     - fast_cold
     - others
     - delay_rise 1.82e-09, delay_fall 1.846e-09, inp_before 2.397, inp_max 2.436, inp_min 2.387, idle -5.855e-10, offset_mv 4.102, offset_static_mv 10.59, delay_ns 1.846, kick_mv 39.18, iq_na 0.5855, cin_reset_ff 3.706, cin_eval_ff 9.933, max_hv_volts 3.703
     - no row
     - reported
   * - comparator
     - fast_hot_low
     - others
     - delay_rise 2.087e-09, delay_fall 2.171e-09, inp_before 1.297, inp_max 1.336, inp_min 1.288, idle -1.109e-09, offset_mv 5.586, offset_static_mv 10.74, delay_ns 2.171, kick_mv 38.62, iq_na 1.109, cin_reset_ff 3.774, cin_eval_ff 9.773, max_hv_volts 2.588
     - no row
     - reported
   * - comparator
     - slow_fast_passives
     - others
     - delay_rise 2.459e-09, delay_fall 2.511e-09, inp_before 1.296, inp_max 1.323, inp_min 1.289, idle -7.08e-10, offset_mv 0.2734, offset_static_mv 8.32, delay_ns 2.511, kick_mv 27.04, iq_na 0.708, cin_reset_ff 3.6, cin_eval_ff 9.141, max_hv_volts 2.573
     - no row
     - reported
   * - comparator
     - fast_slow_passives
     - others
     - delay_rise 2.254e-09, delay_fall 2.311e-09, inp_before 2.396, inp_max 2.44, inp_min 2.386, idle -1.359e-09, offset_mv 5.898, offset_static_mv 12.15, delay_ns 2.311, kick_mv 43.43, iq_na 1.359, cin_reset_ff 3.768, cin_eval_ff 9.773, max_hv_volts 3.697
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
