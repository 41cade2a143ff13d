Crossings
=========

The CI corners pair slow transistors with slow passives, 2.5 V and -40 C, and fast transistors with fast
passives, 3.6 V and 105 C. The crossings below take the other combinations that the specification's
ranges allow. Each block bench and each whole-circuit and loop bench is run once at each crossing with
signoff sim, with the core (ea_core) extracted from its layout and every other block from its
schematic with estimated wire loads. A row with a mismatch set is run
on 2 fixed seeds, the fewest that signoff sim judges. DVDD is 1.08 V with VIN at 2.5 V and 1.32 V with VIN at 3.6 V,
as at the CI corners.

The figures below come from the run of ``make crossings`` on commit dee7833, started on 2026-12-25 19:07. It took 15.1 minutes of wall time and 45.8 CPU minutes, with 3 benches at a time.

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

No binding row was missed, and every bench ran.

Stretch rows, which gate nothing, were missed by psrr at fast_cold, psrr at fast_hot_low, psrr at fast_slow_passives, psrr at slow_fast_passives, psrr at slow_hot.

Not run: logic (a command bench, the controller is a zero-delay Icarus model, so no corner bears on it).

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
     - 12.48 us
     - at most 20, ready_time (specification)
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
     - 48.9 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_hot
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.675e-05, i_vin -0.0001489, i_dvdd -2.577e-09, i_load 0.0001, vout_light 1.201, vout_min 1.101, undershoot_mv 100.4, code 30, max_hv_volts 2.781
     - no row
     - reported
   * - typical
     - fast_cold
     - error_mv
     - 0.004 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - fast_cold
     - t_ready_us
     - 12.26 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - fast_cold
     - error_mv
     - 0.004 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_cold
     - iq_ua
     - 50.84 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_cold
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.675e-05, i_vin -0.0001508, i_dvdd -5.152e-09, i_load 0.0001, vout_light 1.2, vout_min 1.142, undershoot_mv 58.7, code 30, max_hv_volts 3.934
     - no row
     - reported
   * - typical
     - fast_hot_low
     - error_mv
     - 0.143 mV
     - at least -4, at most 4, regulation (specification)
     - met
   * - typical
     - fast_hot_low
     - t_ready_us
     - 12.26 us
     - at most 20, ready_time (specification)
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
     - 50.21 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_hot_low
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.675e-05, i_vin -0.0001501, i_dvdd -1.122e-07, i_load 0.0001, vout_light 1.201, vout_min 1.108, undershoot_mv 93.26, code 29, max_hv_volts 2.734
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
     - 12.32 us
     - at most 20, ready_time (specification)
     - met
   * - typical
     - slow_fast_passives
     - error_mv
     - 0.058 mV
     - regulation_typical (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_fast_passives
     - iq_ua
     - 47.71 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - slow_fast_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.675e-05, i_vin -0.0001477, i_dvdd -1.025e-10, i_load 0.0001, vout_light 1.2, vout_min 1.136, undershoot_mv 64.39, code 30, max_hv_volts 2.996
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
     - 12.37 us
     - at most 20, ready_time (specification)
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
     - 51.82 uA
     - quiescent_current (specification)
     - not judged, the row holds at tt alone
   * - typical
     - fast_slow_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.675e-05, i_vin -0.0001517, i_dvdd -1.399e-07, i_load 0.0001, vout_light 1.204, vout_min 1.109, undershoot_mv 95.54, code 29, max_hv_volts 3.842
     - no row
     - reported
   * - calibration
     - slow_hot
     - error_mv
     - -0.029 to 0.051 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - calibration
     - slow_hot
     - error_mv
     - -0.029 to 0.051 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - calibration
     - slow_hot
     - dac_settle_pct
     - 100.1 to 100.2 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - calibration
     - slow_hot
     - others
     - vout_end 1.2 to 1.2, vref_end 1.2, t_strobe4 9e-06 to 9.001e-06, unit_strobe4 4.472e-08 to 4.604e-08, unit_end 4.463e-08 to 4.598e-08, code 25 to 29
     - no row
     - reported
   * - calibration
     - fast_cold
     - error_mv
     - -0.038 to 0.05 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - calibration
     - fast_cold
     - error_mv
     - -0.038 to 0.05 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - calibration
     - fast_cold
     - dac_settle_pct
     - 100.2 to 100.2 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - calibration
     - fast_cold
     - others
     - vout_end 1.2 to 1.2, vref_end 1.2, t_strobe4 9.001e-06 to 9.002e-06, unit_strobe4 4.642e-08 to 4.836e-08, unit_end 4.631e-08 to 4.825e-08, code 25 to 30
     - no row
     - reported
   * - calibration
     - fast_hot_low
     - error_mv
     - 0.03 to 0.254 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - calibration
     - fast_hot_low
     - error_mv
     - 0.03 to 0.254 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - calibration
     - fast_hot_low
     - dac_settle_pct
     - 100.1 to 100.1 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - calibration
     - fast_hot_low
     - others
     - vout_end 1.2 to 1.2, vref_end 1.2, t_strobe4 9.001e-06 to 9.001e-06, unit_strobe4 4.49e-08 to 4.629e-08, unit_end 4.484e-08 to 4.624e-08, code 24 to 29
     - no row
     - reported
   * - calibration
     - slow_fast_passives
     - error_mv
     - -0.025 to 0.1 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - calibration
     - slow_fast_passives
     - error_mv
     - -0.025 to 0.1 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - calibration
     - slow_fast_passives
     - dac_settle_pct
     - 100.1 to 100.1 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - calibration
     - slow_fast_passives
     - others
     - vout_end 1.2 to 1.2, vref_end 1.2, t_strobe4 9.001e-06 to 9.001e-06, unit_strobe4 4.486e-08 to 4.667e-08, unit_end 4.48e-08 to 4.663e-08, code 25 to 30
     - no row
     - reported
   * - calibration
     - fast_slow_passives
     - error_mv
     - 0.028 to 0.339 mV
     - at least -4, at most 4, output_error_trimmed (specification)
     - met
   * - calibration
     - fast_slow_passives
     - error_mv
     - 0.028 to 0.339 mV
     - at least -1.5, at most 1.5, output_error_trimmed_stretch (specification)
     - met, stretch row
   * - calibration
     - fast_slow_passives
     - dac_settle_pct
     - 100.2 to 100.2 %
     - at least 99, at most 101, dac_settle (project)
     - met
   * - calibration
     - fast_slow_passives
     - others
     - vout_end 1.2 to 1.2, vref_end 1.2, t_strobe4 9e-06 to 9.001e-06, unit_strobe4 4.606e-08 to 4.748e-08, unit_end 4.597e-08 to 4.74e-08, code 24 to 29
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
     - 10.45 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - slow_hot
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.275e-05, code 30, max_hv_volts 2.78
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
     - 7.256 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - fast_cold
     - others
     - vout_final 1.2, vref_final 1.2, t_done 1.975e-05, code 30, max_hv_volts 3.931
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
     - 10.27 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - fast_hot_low
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.275e-05, code 29, max_hv_volts 2.734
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
     - 10.33 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - slow_fast_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 2.275e-05, code 30, max_hv_volts 2.996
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
     - 7.401 us
     - at most 20, startup_en_high_ready (project)
     - met
   * - startup_en_high
     - fast_slow_passives
     - others
     - vout_final 1.2, vref_final 1.2, t_done 1.975e-05, code 29, max_hv_volts 3.842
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
     - vout_end 1.2, vref_end 1.2, t_strobe4 9.002e-06, unit_strobe4 4.673e-08, unit_end 4.667e-08, error_mv 0.299, dac_settle_pct 100.1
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
     - vout_end 1.2, vref_end 1.2, t_strobe4 9.001e-06, unit_strobe4 4.929e-08, unit_end 4.921e-08, error_mv 0.011, dac_settle_pct 100.2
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
     - vout_end 1.2, vref_end 1.2, t_strobe4 9.001e-06, unit_strobe4 4.699e-08, unit_end 4.695e-08, error_mv 0.291, dac_settle_pct 100.1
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
     - vout_end 1.2, vref_end 1.2, t_strobe4 9.001e-06, unit_strobe4 4.757e-08, unit_end 4.753e-08, error_mv 0.067, dac_settle_pct 100.1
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
     - vout_end 1.2, vref_end 1.2, t_strobe4 9e-06, unit_strobe4 4.82e-08, unit_end 4.813e-08, error_mv 0.33, dac_settle_pct 100.1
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
     - 0.287 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - slow_hot
     - others
     - t_redone 2.975e-05, vout_end 1.2, vref_end 1.2, recal_us 9.751, code 30
     - no row
     - reported
   * - brownout
     - fast_cold
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - fast_cold
     - error_mv
     - 0.005 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - fast_cold
     - others
     - t_redone 2.925e-05, vout_end 1.2, vref_end 1.2, recal_us 9.25, code 30
     - no row
     - reported
   * - brownout
     - fast_hot_low
     - vout_peak_v
     - 1.2 V
     - at most 1.32, brownout_peak (project)
     - met
   * - brownout
     - fast_hot_low
     - error_mv
     - 0.144 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - fast_hot_low
     - others
     - t_redone 2.975e-05, vout_end 1.2, vref_end 1.2, recal_us 9.751, code 29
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
     - 0.06 mV
     - at least -4, at most 4, brownout_error (project)
     - met
   * - brownout
     - slow_fast_passives
     - others
     - t_redone 2.975e-05, vout_end 1.2, vref_end 1.2, recal_us 9.751, code 30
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
     - t_redone 2.925e-05, vout_end 1.2, vref_end 1.2, recal_us 9.252, code 29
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
     - vout_peak_v
     - 1.203 V
     - at most 1.32, brownout_short_peak (project)
     - met
   * - brownout_short
     - fast_cold
     - error_mv
     - 0.004 mV
     - at least -4, at most 4, brownout_short_error (project)
     - met
   * - brownout_short
     - fast_cold
     - others
     - vout_end 1.2, vref_end 1.2, code 30
     - no row
     - reported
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
     - 0.059 mV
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
   * - offset
     - slow_hot
     - untrimmed_mv
     - -0.8005 to -0.795 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - offset
     - slow_hot
     - others
     - range_low_mv -15.44 to -14.96, range_high_mv 14.36 to 14.87, lsb_mv 0.4654 to 0.481
     - no row
     - reported
   * - offset
     - fast_cold
     - untrimmed_mv
     - -1.029 to -0.8964 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - offset
     - fast_cold
     - others
     - range_low_mv -12.77 to -12.23, range_high_mv 11.7 to 12.27, lsb_mv 0.3798 to 0.3974
     - no row
     - reported
   * - offset
     - fast_hot_low
     - untrimmed_mv
     - -0.5985 to -0.5425 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - offset
     - fast_hot_low
     - others
     - range_low_mv -13.65 to -13.23, range_high_mv 12.66 to 13.13, lsb_mv 0.411 to 0.4251
     - no row
     - reported
   * - offset
     - slow_fast_passives
     - untrimmed_mv
     - -0.9561 to -0.8784 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - offset
     - slow_fast_passives
     - others
     - range_low_mv -12.88 to -12.37, range_high_mv 11.84 to 12.4, lsb_mv 0.3843 to 0.4013
     - no row
     - reported
   * - offset
     - fast_slow_passives
     - untrimmed_mv
     - -0.4758 to -0.4196 mV
     - no limit, output_error_untrimmed (specification)
     - reported
   * - offset
     - fast_slow_passives
     - others
     - range_low_mv -14.81 to -14.35, range_high_mv 13.71 to 14.21, lsb_mv 0.4453 to 0.4607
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
     - others
     - vbefore 1.202, vmin 1.102, vmax 1.31, vafter 1.202, overshoot_mv 107.8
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
     - others
     - vbefore 1.201, vmin 1.143, vmax 1.261, vafter 1.201, overshoot_mv 59.35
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
     - others
     - vbefore 1.203, vmin 1.11, vmax 1.294, vafter 1.203, overshoot_mv 91.45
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
     - others
     - vbefore 1.201, vmin 1.137, vmax 1.267, vafter 1.201, overshoot_mv 65.91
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
     - others
     - vbefore 1.206, vmin 1.111, vmax 1.308, vafter 1.206, overshoot_mv 102.4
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
     - t_rise 6.376e-05, t_fall 0.000149, t_fast 0.0002224, trip_rise_v 2.296, trip_fall_v 2.194, trip_fast_v 2.368, supply 1.86e-06, ok_final 2.5, vin_final 2.5, hysteresis_mv 101.3, iq_ua 1.86, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - fast_cold
     - others
     - t_rise 6.381e-05, t_fall 0.0001489, t_fast 0.0002224, trip_rise_v 2.297, trip_fall_v 2.198, trip_fast_v 2.393, supply 2.131e-06, ok_final 3.6, vin_final 3.6, hysteresis_mv 99.06, iq_ua 2.131, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - fast_hot_low
     - others
     - t_rise 6.379e-05, t_fall 0.000149, t_fast 0.0002224, trip_rise_v 2.296, trip_fall_v 2.195, trip_fast_v 2.402, supply 2.111e-06, ok_final 2.5, vin_final 2.5, hysteresis_mv 101.2, iq_ua 2.111, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - slow_fast_passives
     - others
     - t_rise 6.379e-05, t_fall 0.000149, t_fast 0.0002224, trip_rise_v 2.296, trip_fall_v 2.197, trip_fast_v 2.393, supply 2.067e-06, ok_final 2.5, vin_final 2.5, hysteresis_mv 99.8, iq_ua 2.067, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - vin_monitor
     - fast_slow_passives
     - others
     - t_rise 6.375e-05, t_fall 0.000149, t_fast 0.0002224, trip_rise_v 2.295, trip_fall_v 2.195, trip_fast_v 2.365, supply 1.912e-06, ok_final 3.6, vin_final 3.6, hysteresis_mv 99.72, iq_ua 1.912, glitch 0, ok_at_supply 1
     - no row
     - reported
   * - comparator
     - slow_hot
     - others
     - delay_rise 2.951e-09, delay_fall 2.953e-09, inp_before 1.296, inp_max 1.327, inp_min 1.289, idle -1.004e-09, offset_mv 2.93, offset_static_mv 9.336, delay_ns 2.953, kick_mv 31.3, iq_na 1.004, cin_reset_ff 3.663, cin_eval_ff 8.997, max_hv_volts 2.599
     - no row
     - reported
   * - comparator
     - fast_cold
     - others
     - delay_rise 1.821e-09, delay_fall 1.814e-09, inp_before 2.397, inp_max 2.436, inp_min 2.387, idle -5.855e-10, offset_mv 4.102, offset_static_mv 10.59, delay_ns 1.821, kick_mv 39.18, iq_na 0.5855, cin_reset_ff 3.706, cin_eval_ff 9.933, max_hv_volts 3.703
     - no row
     - reported
   * - comparator
     - fast_hot_low
     - others
     - delay_rise 2.088e-09, delay_fall 2.101e-09, inp_before 1.297, inp_max 1.336, inp_min 1.288, idle -1.266e-09, offset_mv 5.586, offset_static_mv 10.74, delay_ns 2.101, kick_mv 38.62, iq_na 1.266, cin_reset_ff 3.774, cin_eval_ff 9.773, max_hv_volts 2.602
     - no row
     - reported
   * - comparator
     - slow_fast_passives
     - others
     - delay_rise 2.46e-09, delay_fall 2.438e-09, inp_before 1.296, inp_max 1.323, inp_min 1.289, idle -7.08e-10, offset_mv 0.2734, offset_static_mv 8.32, delay_ns 2.46, kick_mv 27.04, iq_na 0.708, cin_reset_ff 3.6, cin_eval_ff 9.141, max_hv_volts 2.573
     - no row
     - reported
   * - comparator
     - fast_slow_passives
     - others
     - delay_rise 2.255e-09, delay_fall 2.258e-09, inp_before 2.396, inp_max 2.44, inp_min 2.386, idle -1.359e-09, offset_mv 5.898, offset_static_mv 12.15, delay_ns 2.258, kick_mv 43.43, iq_na 1.359, cin_reset_ff 3.768, cin_eval_ff 9.773, max_hv_volts 3.697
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
