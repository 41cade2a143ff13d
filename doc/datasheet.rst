PHELDO datasheet
================

PHELDO is a capacitor-less 1.2 V low-dropout regulator for the core domain of a microcontroller, on IHP SG13G2.
An sg13_hv PMOS pass device is driven by a 5T error amplifier whose PMOS load carries rppd source degeneration,
and the loop is closed at unity gain. Its compensation capacitor on cap_cmim returns through a common-gate
current buffer (cascode compensation), so that the pass gate follows VIN at 100 kHz. After enable the regulator holds its
pass gate, shorts both amplifier inputs to VREF and trims the amplifier's offset with a 6-bit current DAC on the
degeneration nodes, by a successive-approximation search clocked at 2 MHz. The code found is readable on pins.

Every figure below names the run that made it and its source. "Extracted core" means that the error amplifier
with its trim DAC (ea_core) was simulated from its extracted layout, with capacitance only, and every other block
from its schematic with estimated wire loads. "Extracted blocks" means that ea_core, pass_stage (with its parallel
fingers merged) and comparator were simulated from their extracted layouts, which every run since commit 05d9c4b
does. "Model" means the Python model in model/. The specification table, the project rows, the loop figures and
the layout figures come from the clean-clone CI run of commit a4defa6 on 2026-12-27 (`signoff run
signoff/pheldo.toml`, verdict SIGNOFF OPEN with rail_below_ground and dip_code on the pending list, and SIGNOFF
PASS for the three drawn blocks' own configurations). Unless a section says otherwise, its other figures come from
the clean-clone CI run of commit ea3f0be on 2026-12-26 (verdict SIGNOFF PASS). The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - VIN
     - DVDD
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 2.5 V
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 105 C

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VIN
     - 2.5 to 3.6 V
   * - DVDD (logic supply)
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - VREF
     - 1.2 V behind 10 kohm
   * - IREF
     - 5 uA
   * - Load
     - 100 pF on chip, 0.1 to 10 mA
   * - CLK
     - 2 MHz

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vin, gnd
     - supply
     - VIN
     - input supply and ground
   * - dvdd
     - supply
     - DVDD
     - logic supply of pheldo_ctrl, the buffers and the level shifters
   * - vref
     - input
     - analog
     - 1.2 V reference
   * - iref
     - input
     - analog
     - bias reference current into the bias block
   * - vout
     - output
     - analog
     - regulated 1.2 V
   * - clk
     - input
     - DVDD
     - 2 MHz search clock
   * - rst_n
     - input
     - DVDD
     - power-on reset of the logic, active low
   * - en
     - input
     - DVDD
     - enable; calibration starts on its level with VIN in range
   * - pd
     - input
     - DVDD
     - power-down with the trim kept, while EN is high
   * - skip
     - input
     - DVDD
     - skip the search and keep mid-scale (100000)
   * - code[5:0]
     - output
     - DVDD
     - trim code found by the search, also kept in sleep
   * - done
     - output
     - DVDD
     - regulating, two clock edges after hold is released

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Ports
   * - bias
     - analog/bias.spice
     - vin gnd iref bias_en_hv i_tail i_dac i_mon i_sink i_cascode i_balance
   * - vin_monitor
     - analog/vin_monitor.spice
     - vin gnd vref i_mon pd_hv vin_ok_hv
   * - vin_ok_stretch
     - analog/vin_ok_stretch.spice
     - vin gnd vin_ok_hv vin_ok_st_hv
   * - dvdd_detector
     - analog/dvdd_detector.spice
     - vin gnd dvdd dvdd_lost_hv
   * - error_amp
     - analog/error_amp.spice
     - vin gnd ref fb out diode src_out src_diode i_tail
   * - trim_dac
     - analog/trim_dac.spice (typed out by tools/gen_trim_dac.py)
     - gnd i_dac half coded centre code5 code4 code3 code2 code1 code0
   * - ea_core
     - analog/ea_core.spice, drawn by layout/ea_core.tcl
     - vin gnd ref fb out diode i_tail i_dac centre code5 code4 code3 code2 code1 code0
   * - pass_stage
     - analog/pass_stage.spice
     - vin gnd gate vout hold_hv bias_on_hv out i_sink i_cascode
   * - cal_switches
     - analog/cal_switches.spice
     - vin gnd vref vout fb out gate hold_hv hold_hv_b diode equalize_hv equalize_hv_b
   * - comparator
     - analog/comparator.spice, drawn by layout/comparator.tcl
     - vin gnd strobe_hv inp inn decision_hv
   * - level_up
     - analog/level_up.spice
     - vin dvdd gnd in out_hv out_hv_b
   * - level_down
     - analog/level_down.spice
     - dvdd gnd in_hv out
   * - pheldo
     - analog/pheldo.spice
     - vin gnd dvdd vref iref vout bias_en hold strobe equalize pd cmp vin_ok dvdd_lost code5 code4 code3 code2 code1 code0
   * - pheldo_ctrl
     - rtl/pheldo_ctrl.sv
     - clk rst_n en pd skip cmp vin_ok dvdd_lost, bias_en hold strobe equalize code[5:0] done

Several ports differ from the plan's first port table. pass_stage has gnd for its buffer and switches, hold_hv
for the output switch of the power-down mode, and out, i_sink, i_cascode and bias_on_hv for the compensation
buffer (section Loop), whose bias lines and balancing source come from bias.
cal_switches has diode, equalize_hv and equalize_hv_b, and pheldo and pheldo_ctrl have equalize, for the switch
that starts every trial of the search from balance (the design review, case S2). trim_dac and ea_core have centre,
which pheldo drives from hold, for the units that centre the search's residual (the design review, case L3).
vin_monitor has pd_hv, which opens its divider in sleep, and pheldo passes pd to it through a level shifter ahead
of the logic. vin_ok_stretch and dvdd_detector, with pheldo's dvdd_lost and pheldo_ctrl's pd and dvdd_lost, belong
to the power-down mode (section Power-down).

Operation
---------

With EN low, or before RST_N is released, the logic holds the regulator idle: the bias is off, hold is asserted,
the pass gate is tied to VIN and the code is at mid-scale (100000). While EN is high the logic turns the bias on,
which also powers vin_monitor. Once the synchronised vin_ok is high (VIN above 2.30 V on a slow ramp in the
vin_monitor block bench at tt, schematic) the logic holds for six clock cycles while the bias and the DAC gate line
settle, with the amplifier output shorted to the diode node. The search then takes two clock cycles a bit from the
MSB down. In the first cycle the bit is set and equalize shorts the amplifier output to the diode node for the high
half of the clock. In the low half of the second cycle the comparator is strobed, and at the next rising edge the
bit is kept if the output is above the diode node. The logic then releases hold, asserts done two clock edges
later, once VOUT is within 1% of its final value, and keeps the code on its pins for as long as EN and vin_ok stay
high. If vin_ok falls the logic returns to holding and calibrates again once it is back. The logic reads vin_ok
through vin_ok_stretch, which makes every low of the monitor at least 1.78 us long at tt, slow and fast (up to 3.18
us at slow, vin_ok_stretch block bench), so that a dip shorter than a clock period always reaches the synchroniser
and restarts a search under way (the design review, case M1). At the crossing of ff, -40 C and 3.6 V the low is
1.13 us, still over two clock periods but under the plan's 1.2 us, and signoff/pending lists it. The stretcher's
timer runs from VIN, not from the bias, so a low that began at power-up, or in a sleep longer than about 3 us, has
run out by the time the bias returns, and neither the first calibration nor such a wake waits for it. Because the
loop has no headroom near the monitor's trip, pheldo does not wait for the logic: a falling vin_ok_hv asserts hold
in the VIN domain at once, through a NOR with the level-shifted hold, and lets go of it only 1 to 6 us after
vin_ok_hv returns. While the logic itself holds, this slow release is bypassed, so that it never delays a wake.
With SKIP high the search is skipped and the code stays at mid-scale.

During hold, cal_switches ties the feedback input to VREF, opens the transmission gate between the amplifier output
and the pass gate and ties the pass gate to VIN, so the amplifier runs open loop with both inputs at VREF. The DAC
sinks 32 units from the diode side's degeneration node and the code's units from the output side's, so a higher
code lowers the output and raises VOUT in regulation.

The search ends on the highest code that leaves the output at or above the diode node, so on its own it would leave
a residual of 0 to 1 LSB on one side, and the systematic term (the pass gate at 1 mA sits about 0.4 V below the
diode node, divided by the amplifier's gain) adds about 2 LSB on the same side. While hold is asserted the DAC
therefore sinks 1.5 more units from the output side (one unit and a pair in series, switched by centre). The code
found is about 1.5 LSB lower than the balance, and once hold is released these units turn off, which leaves the
residual centred on zero. The error after trim is -0.27 to +0.57 mV over the 60 dies of the model bench in the CI
run of commit a4defa6 (20 seeds at tt, slow and fast, extracted blocks), against +0.22 to +1.14 mV without the
centring units in the first landing's CI run.

An output switch in pass_stage, driven by hold_hv, pulls VOUT to ground whenever the pass gate is held, so that the
pass device's leakage cannot charge the load while the regulator is off.

Specification
-------------

Each row is the worst figure over the runs named, with its margin to the limit, from the CI run of commit a4defa6.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Margin
     - Bench
     - Source
   * - Output error after calibration, 1 mA (output_error_trimmed)
     - ±4 mV
     - +0.573 mV
     - slow, seed 7
     - 3.43 mV
     - model (each die's calibration deck), 20 seeds at each corner
     - extracted blocks
   * - Same, stretch goal
     - ±1.5 mV
     - +0.573 mV
     - slow, seed 7
     - 0.93 mV
     - model
     - extracted blocks
   * - Output error before trim (reported)
     - none
     - -1.74 to +3.69 mV
     - 60 runs
     - none
     - model (each die's offset deck), 20 seeds at each corner
     - extracted blocks
   * - Whole regulator at tt (regulation_typical)
     - ±4 mV
     - -0.146 mV
     - tt
     - 3.85 mV
     - typical
     - extracted blocks
   * - Whole regulator at every corner (regulation)
     - ±4 mV
     - +0.263 mV
     - fast
     - 3.74 mV
     - typical
     - extracted blocks
   * - Calibration done and VOUT within 1%, from EN (ready_time)
     - 20 us
     - 13.25 us
     - slow
     - 6.75 us
     - typical
     - extracted blocks
   * - Phase margin, 0.1 to 10 mA, -40 to 105 C (phase_margin)
     - 45 deg
     - 61.1 deg
     - fast, 0.1 mA, 27 C
     - 16.1 deg
     - stability, 27 points
     - extracted blocks
   * - Undershoot, 0.1 to 10 mA in 2 us (undershoot)
     - 150 mV
     - 52.7 mV
     - fast
     - 97.3 mV
     - load_step
     - extracted blocks
   * - PSRR at 100 kHz, 1 mA (psrr)
     - 25 dB
     - 39.3 dB
     - slow
     - 14.3 dB
     - psrr
     - extracted blocks
   * - PSRR, stretch goal
     - 35 dB
     - 39.3 dB
     - slow
     - 4.3 dB
     - psrr
     - extracted blocks
   * - Quiescent current at tt (quiescent_current)
     - 120 uA
     - 64.1 uA
     - tt
     - 55.9 uA
     - typical
     - extracted blocks
   * - Model against transistors (model_agreement)
     - 1 mV
     - 0.461 mV
     - fast, seed 8
     - 0.539 mV
     - model, 20 seeds at each corner
     - model and extracted blocks
   * - Core area (core_area, reported)
     - none
     - 23,371 um2
     - bounding box
     - none
     - layout
     - layout
   * - Logic bench failures and unknown outputs after reset (logic_bench, logic_reset)
     - 0
     - 0 and 0
     - Icarus
     - none
     - logic
     - logic simulation
   * - Logic routed, slack at slow and fast (logic_routed, logic_slack_slow, logic_slack_fast)
     - 0 violations, slack at least 0
     - 0 violations, 0.291 ns at slow, 0.121 ns at fast
     - kit Liberty, 5% derate
     - 0.121 ns
     - flow
     - routed logic

The output error after calibration is missed at ff, 105 C and 2.5 V, inside the operating conditions above: in the
crossings run of commit a4defa6 (doc/crossings.rst, model bench on 10 seeds, extracted blocks) it read -473.9 mV
against ±4 mV on one of ten dies, and another drifted 1.16 V in the reading window; its cause is not yet traced
(signoff/pending, crossings_model).

Project rows
------------

The project adds rows of its own for start-up with EN high before DVDD, for the settling of the trim DAC, for the
gain margin, for two supply dips, for a dip during the search, for the trim held across temperature, for the search
near code 16, for the trim step of the whole circuit, for the settling of the offset deck and of the calibration's
reading window, for the noise estimate and its check, and for the power-down mode (sleep, wake, a wake at low VIN,
DVDD lost and DVDD absent). The core's own configuration adds the trim step of the core alone and its area. The
figures come from the clean-clone CI run of commit a4defa6 (extracted blocks), each as the range over the runs
that the row names.

.. list-table::
   :header-rows: 1

   * - Project row
     - Limit
     - Figure
     - Bench, corners
     - Source
   * - dac_settle
     - within 1%
     - 100.00 to 100.3 % over 60 runs
     - model, 20 seeds at tt, slow and fast
     - extracted blocks
   * - startup_en_high_error
     - within ±4 mV
     - -0.146 to 0.263 mV over 3 runs
     - startup_en_high, tt, slow and fast
     - extracted blocks
   * - startup_en_high_ready
     - at most 20 us from the end of the VIN ramp
     - 7.751 to 10.25 us over 3 runs
     - startup_en_high, tt, slow and fast
     - extracted blocks
   * - gain_margin
     - at least 10 dB
     - 13.90 to 56.54 dB over 27 runs
     - stability, as phase_margin
     - extracted blocks
   * - brownout_peak
     - at most 1.32 V
     - 1.233 to 1.289 V over 3 runs
     - brownout, tt, slow and fast
     - extracted blocks
   * - brownout_error
     - within ±4 mV
     - -0.145 to 0.263 mV over 3 runs
     - brownout, tt, slow and fast
     - extracted blocks
   * - brownout_short_peak
     - at most 1.32 V
     - 1.234 to 1.289 V over 3 runs
     - brownout_short, tt, slow and fast
     - extracted blocks
   * - brownout_short_error
     - within ±4 mV
     - -0.146 to 0.263 mV over 3 runs
     - brownout_short, tt, slow and fast
     - extracted blocks
   * - trim_cold_to_hot
     - within ±4 mV
     - 0.0401 to 1.385 mV over 60 runs
     - temperature_drift, 20 seeds at tt, slow and fast
     - extracted blocks
   * - trim_hot_to_cold
     - within ±4 mV
     - -0.704 to 0.55 mV over 60 runs
     - temperature_drift, 20 seeds at tt, slow and fast
     - extracted blocks
   * - search_code16
     - code 16
     - 16.00 at tt
     - calibration_code16, tt
     - extracted blocks
   * - trim_lsb
     - 0.3 to 0.45 mV
     - 0.421 mV at tt
     - offset, tt
     - extracted blocks
   * - offset_settled
     - at most 20 uV
     - 0.701 to 6.237 uV over 60 runs
     - model, 20 seeds at tt, slow and fast
     - extracted blocks
   * - calibration_settled
     - at most 100 uV
     - 0.0228 to 14.13 uV over 60 runs
     - model, 20 seeds at tt, slow and fast
     - extracted blocks
   * - output_noise (reported, an estimate from .noise)
     - none
     - 88.2 to 99.2 uV rms, 10 Hz to 100 MHz
     - noise, tt, slow and fast
     - extracted core
   * - noise_rppd_silent, noise_negative
     - 0
     - 0 and 0
     - noise, tt, slow and fast
     - extracted core
   * - dip_error, dip_code, dip_restarted
     - within ±4 mV, code 16, at least 7 strobes
     - 0.017 mV, 16, 8 or 9 strobes (9 at phase 0.67)
     - dip_in_search, tt, phases 0, 0.33 and 0.67 of a clock period
     - extracted core
   * - sleep_current_typical
     - at most 1 uA
     - 0.186 uA at tt
     - sleep, tt
     - extracted blocks
   * - sleep_current
     - at most 5 uA
     - 0.00274 to 0.501 uA over 3 runs
     - sleep, tt, slow and fast
     - extracted blocks
   * - sleep_iref (reported)
     - none
     - 5.14 to 5.27 uA
     - sleep, tt, slow and fast
     - extracted core
   * - sleep_vout
     - at most 50 mV
     - 1.71e-07 to 0.0203 mV over 3 runs
     - sleep, tt, slow and fast
     - extracted blocks
   * - dvdd_absent_vout
     - at most 50 mV
     - 0.0203 mV at fast
     - dvdd_absent, fast
     - extracted blocks
   * - wake_time
     - at most 8 us from pd falling
     - 4.910 to 5.085 us over 3 runs
     - wake, tt, slow and fast
     - extracted blocks
   * - wake_peak
     - at most 1.32 V
     - 1.234 to 1.289 V over 3 runs
     - wake, tt, slow and fast
     - extracted blocks
   * - wake_error
     - within ±4 mV
     - -0.144 to 0.263 mV over 3 runs
     - wake, tt, slow and fast
     - extracted blocks
   * - wake_code_change
     - 0
     - 0 in each of 3 runs
     - wake, tt, slow and fast
     - extracted blocks
   * - wake_done_vout
     - at least 99%
     - 100.0 to 100.0 % over 3 runs
     - wake, tt, slow and fast
     - extracted blocks
   * - wake_low_vin_vout
     - at most 50 mV
     - 0.6 to 0.729 mV over 3 runs
     - wake_low_vin, tt, slow and fast
     - extracted blocks
   * - wake_low_vin_error
     - within ±4 mV
     - -0.146 to 0.263 mV over 3 runs
     - wake_low_vin, tt, slow and fast
     - extracted blocks
   * - dvdd_loss_gate
     - at most 2 us
     - 0.532 to 0.951 us over 3 runs
     - dvdd_loss, tt, slow and fast
     - extracted blocks
   * - dvdd_loss_peak
     - at most 1.32 V
     - 1.238 to 1.295 V over 3 runs
     - dvdd_loss, tt, slow and fast
     - extracted blocks
   * - dvdd_loss_error
     - within ±4 mV
     - -0.145 to 0.263 mV over 3 runs
     - dvdd_loss, tt, slow and fast
     - extracted blocks
   * - trim_step (signoff/ea_core.toml)
     - 0.3 to 0.45 mV
     - 0.404 to 0.435 mV
     - core, tt, slow and fast
     - extracted core
   * - core_area (signoff/ea_core.toml)
     - at most 30,000 um2
     - 23,371 um2
     - Magic layout
     - layout
   * - code_match
     - mean at least 0.7
     - 0.8 to 0.9 over 3 runs
     - model, 20 seeds at tt, slow and fast
     - model and extracted blocks
   * - model_error_bias
     - mean within ±0.15 mV
     - 0.0077 to 0.055 mV over 3 runs
     - model, 20 seeds at tt, slow and fast
     - model and extracted blocks
   * - overshoot
     - at most 150 mV
     - 35.07 to 45.54 mV over 3 runs
     - load_step, tt, slow and fast
     - extracted blocks
   * - stretch_low
     - at least 1.2 us
     - 1.689 to 2.466 us over 3 runs
     - vin_ok_stretch block bench, tt, slow and fast
     - schematic
   * - rail_above_vin, startup_en_high_above_vin
     - at most 300 mV with VIN on
     - 155 mV at fast
     - typical and startup_en_high, tt, slow and fast
     - extracted core
   * - rail_above_dvdd, startup_en_high_above_dvdd
     - at most 300 mV with VIN on
     - 120 mV at tt
     - typical and startup_en_high, tt, slow and fast
     - extracted core
   * - rail_below_ground
     - at most 300 mV with VIN on
     - 242.2 to 441.2 mV over 3 runs
     - typical, tt, slow and fast
     - extracted blocks
   * - startup_en_high_below_ground
     - at most 300 mV with VIN on
     - 172.7 to 255.1 mV over 3 runs
     - startup_en_high, tt, slow and fast
     - extracted blocks

Two project rows are missed and stand on the pending list. rail_below_ground reads 441 and 332 mV at tt and
fast, at the stretcher's clear_stack, against 300 mV. dip_code reads 15 at each phase: with the cascode compensation the search
that a VIN dip restarts lands one code below the undisturbed search's 16 (error -0.561 against -0.137 mV). The
planted offset puts the undisturbed balance just past the boundary between codes 15 and 16, where the DAC's major
carry leaves code 16 narrow, and the restarted search sits about half an LSB lower. Its cause is not yet traced.

Error before and after trim
---------------------------

.. image:: img/output_error.png

Over the 60 dies of the model bench (20 seeds at tt, slow and fast), the error before trim (each die's offset deck,
closed loop at 1 mA and code 32) spans -2.19 to +3.57 mV with a sigma of 1.48 mV (fast) at the widest corner, and the
error after trim (each die's calibration deck) spans -0.40 to +0.46 mV. The search ends at most one LSB below the balance, and the centring units
put that window about half an LSB either side of zero. The trim step of the whole circuit at tt is 0.421 mV
(project row trim_lsb, offset bench), 0.387 to 0.451 mV over the 60 dies, and the core alone gives 0.404 to
0.435 mV over the three corners
(signoff/ea_core.toml). The plot is drawn by tools/plot_datasheet.py from spec/values.csv of the CI run, and
ERROR_VALUES can name another values file to `make datasheet-plots`.

Model
-----

The Python model in model/ predicts the code that the search finds and the error after trim for one die, from that
die's closed-loop staircase and from a nominal die at the same corner (model/equations.py). No figure of the die's
own hold state or search enters the prediction, and no figure of another seed or of an earlier run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Symbol
     - From
   * - closed-loop error at 1 mA and code 32 (the offset before trim)
     - u
     - the die's offset deck, untrimmed_mv
   * - weight of each bit in the closed-loop error
     - w0 to w5
     - the die's offset deck, bit0_mv to bit5_mv
   * - closed-loop error at the code where the amplifier output balances the diode node during hold (systematic term)
     - s
     - the nominal deck, interpolated between the two codes around the balance
   * - gain from the input to the comparator's inputs during hold
     - a
     - the nominal deck, the same two codes
   * - comparator offset with the amplifier's source impedance
     - v_cmp
     - comparator_offset deck of the nominal die, offset_mv
   * - output noise at 1 mA, 10 Hz to 100 MHz (an estimate)
     -
     - the die's noise deck, noise_uvrms

The closed-loop error at code c is e(c) = u + sum over the bits of (b_i(c) - b_i(32)) w_i, and during hold the
comparator sees d(c) = a (s - e(c)). The search keeps a bit while d(c) > v_cmp, from the MSB down, and the error
after trim is e at the code where it ends.

The offset deck instantiates the whole of pheldo first, as the calibration deck does, so that a seed draws the same
mismatch in both. It runs the closed loop from zero supplies, with hold released at 3 us, through a
staircase of codes 0, each bit alone and 63 (1.2 us a code after 8 us at code 0) and takes no operating point, because operating points of the whole die took
gmin stepping or the transient fallback on some dies (the design failures).

The nominal die is the same pheldo with every library section of signoff's header that draws mismatch replaced by
the same corner's section without it (model/runs.py). The kit's resistors and capacitors draw their mismatch from a
default inside their own subcircuits, which no parameter after the header reaches, and a second definition of a
subcircuit is ignored, so the header's sections are swapped rather than its mismatch parameters set to zero. The
nominal deck (benches/nominal.spice) finds the balance during hold by operating points, from code 32 one code at a
time, and then runs the closed loop from that hold state with steady supplies, releasing hold at 0.1 us and
stepping from the code below the balance to the one above it at 2.2 us. It reads the closed-loop error of the two
codes over the last 0.2 us of each. Operating points serve here because the nominal die has no mismatch, so each
corner has one deck, which either converges or fails the run. At tt, slow and fast every one converged after
dynamic gmin stepping, with no transient fallback. The gain a is the settled one, about 1.4 times what the
comparator sees at its strobe, which changes v_cmp / a by about 0.005 mV. The comparator_offset deck is the
comparator block bench's trip point with four halvings, 10 mV at the comparator or 20 uV at the amplifier's input.

The model bench (`model`, a command bench that runs `python3 -m model.bench`) is where each die of the mismatch set
is calibrated, once. It runs the die's offset, comparator_offset and noise decks and the nominal die's nominal and
comparator_offset decks through the header and cells that signoff hands it, writes the corner file (corner.json in
the run folder), predicts the code and error, and then runs the die's calibration deck at the same seed. It prints
the nominal die's terms (nominal_cal_code, nominal_systematic_mv, nominal_gain, nominal_comparator_mv and the
closed loop's drift nominal_settle_uv), the model's model_code and model_error_mv, and beside them the transistors'
figures of the die: code, error_mv and untrimmed_mv, which the specification's error rows read, dac_settle_pct, the
drift of the error across the calibration's reading window (drift_uv), the offset deck's settle_uv, the trim step
lsb_mv, the range range_low_mv and range_high_mv, the bit weights bit0_mv to bit5_mv, and the die's own comparator
offset comparator_mv, which only the yield reads. code_match is 1 when model_code equals code, error_difference_mv
is model_error_mv less error_mv, and agreement_mv is its magnitude. A deck whose log shows 'Timestep too small', an
error, or ngspice's transient fallback for an operating point voids the die's run.

Three rows hold the model on the same runs, over the 20 seeds at tt, slow and fast: model_agreement (agreement_mv
within 1 mV on every seed), code_match (its mean at least 0.7) and model_error_bias (the mean of
error_difference_mv within ±0.15 mV). A systematic term of the wrong sign moves every code by about one step and
brings code_match near 0, and a missing term brings it near one half, while either passes the 1 mV row. The
model's tests plant three such slips in a copy of the model (the term doubled, of the wrong sign and missing) and
run a population of 20 dies of known code and error through it. The correct model matches all 20 and each slip
fails code_match, with 0.55, 0 and 0.45, and the mean difference.

In the clean-clone CI run of commit a4defa6 (extracted blocks, cascode compensation) all 60 runs of the model bench
ran to their figures. The nominal die gave a systematic term of 0.282, 0.494 and 0.490 mV, a gain of 442, 333 and
397 and a comparator offset of +5 mV (the search's resolution) at tt, slow and fast, the same to the last digit on
all 20 seeds of each corner. The model ended on the transistors' code on 18, 18 and 16 of the 20 dies (code_match
0.9, 0.9 and 0.8). On six of the eight others the model's code was one above the transistors' and on two one below.
The mean of the model's error less the transistors' was +0.055, +0.008 and +0.041 mV (row model_error_bias), and
the largest difference on one die 0.461 mV (fast, seed 8), against the specification's 1 mV. In the CI run of
commit dcaf058, with the Miller compensation, code_match was 0.75, 0.80 and 0.80. The die's own balance during hold,
which the model no longer reads, spreads by tens of uV around the nominal die's. On four tt dies of a scratch model
run on commit 0e104ab, operating points of that balance (the nominal deck run with the die's own header) gave the
transistors' codes, the three that the model missed among them, so that spread, not the search's timing, is what
separates the codes.

`make yield` (model/supply_yield.py) runs the model bench over 20 seeds at the slow corner (ss, -40 C) with VIN at
2.5 and 3.6 V, gathers the dies of its corner files into build/yield/slow_2.5.json and slow_3.6.json (with the mean
of the seeds' noise estimates), and draws 100,000 model dies with seed 1. It stops if the seeds' nominal dies differ
in any figure. Each model die keeps one normal draw for its offset, each bit weight and its comparator across the
supply range, with the means and sigmas of the 20 seeds' staircases and comparator offsets interpolated linearly in
VIN, and takes the nominal die's systematic term, gain and comparator offset as the centre. It is calibrated again
at each of 12 supplies from 2.5 to 3.6 V. The yield is the share of dies within ±4 mV at every supply. The model
dies carry no spread of the systematic term, which the die's own balance would show, so the code_match row is where
that spread is seen.

`make yield` on commit 19f0522, before the cascode compensation, gave the model's yield at the slow corner over VIN
from 2.5 to 3.6 V. It has not been run since. Of 100,000 model dies (seed 1), each calibrated at 12 supplies across the range, all (100.000%) stayed within ±4 mV at every
supply, and all within ±1.5 mV as well. The 20 seeds at each end gave an offset sigma before trim of 1.39 mV, a step
of 0.400 and 0.420 mV, and a comparator sigma of 6.05 and 6.07 mV at its inputs. The nominal die gave a systematic
term of 0.416 and 0.177 mV, a gain of 341 and 529, and a comparator offset of +5 and -5 mV (the search's
resolution) at 2.5 and 3.6 V. Over all model dies and supplies the error after trim had a mean of 0.070 mV and a
sigma of 0.170 mV, and the worst was -1.33 mV at 3.6 V. The model draws each bit weight on its own from the seeds'
spread, so the tails of these figures rest on 20 seeds a supply.

The output noise from 10 Hz to 100 MHz at 1 mA is an estimate from .noise of the regulating loop (noise bench),
because ngspice has no periodic noise analysis and its devices are silent in transient. It reads 93.6 uV rms at tt, 88.2 uV at slow and 99.2 uV at fast, of which
the bench's 10 kohm reference resistor gives about 38 uV at tt. Every rppd resistor of the loop adds noise, and no
device reads negative or nan (project rows noise_rppd_silent and noise_negative).

The clocked parts are idle in the loop, so the figure is the small-signal noise of the regulating loop alone. It
includes the thermal noise of the bench's 10 kohm reference impedance, which is also printed on its own
(reference_uvrms). The band runs to 100 MHz because the output noise peaks near 10 MHz, just above the loop's
unity-gain frequency. After each run tools/noise_check.py flattens the netlist of the run folder, finds every rppd
in it and counts those that add nothing to the output noise (rppd_silent) and the devices with a negative or nan
source at any frequency (negative_noise). An rppd with both ends on one net, such as the core's dummies, is counted
apart (rppd_shorted). It also writes noise_contributors.txt, every device's share of the output noise, into the run
folder. The shares are summed from each device's own sources, because ngspice's integrated total of a compiled
(OSDI) device does not match the sum of its sources.

Loop
----

.. image:: img/loop_gain.png

.. image:: img/psrr.png

.. image:: img/load_step.png

The compensation capacitor of 4.2 pF returns from VOUT into the source of a common-gate nmos buffer (xcg in
pass_stage, 100 um by 1 um at 8 uA), whose drain is on the amplifier output ahead of the transmission gate. The
capacitor's current then reaches the pass gate without loading it, so that the gate follows VIN through the pass
device's own gate-source capacitance and the amplifier's VIN-referred load. Above the buffer's zero the pass gate
and VOUT would form two integrators in a loop, which rang near 25 MHz at 10 mA with the buffer alone, so 1.2 pF of
the capacitance goes straight from the gate to VOUT. The buffer's sink is mirrored 1:2 from its own long diode on
i_sink (4 uA from bias), its gate is set by a narrow diode on i_cascode (1 uA), which puts the source near 0.35 V
at slow, and an 8 uA source in bias (i_balance) returns the buffer's current into the amplifier output. Because
the buffer's drain is ahead of the transmission gate, the search sees any difference between the sink and its
return, which was +66 nA on average with a sigma of 45 nA over 12 seeds at tt (scratch operating points, schematic
pass stage). While the bias is off a switch ties the buffer's source to ground, because the output switch's pull on
VOUT would otherwise drive it below ground through the capacitor. The buffer and its bias add 13 uA to the
quiescent current. The design failures, section Cascode compensation, give the cuts that were tried.

When hold is released, the output's rise drives the buffer's source up and cuts the buffer off for up to about
0.6 us at slow, until its sink has pulled that node back. Meanwhile the return source lifts the pass gate, and
VOUT sags after its first rise: at slow, seed 1, it reached 1.19 V 0.2 us after the release, fell to 1.12 V and was
within 1% 0.9 us after the release (calibration deck, commit 0e104ab, extracted pass stage). done rises two clock
edges, 1 us, after the release, and the calibration deck reads the error from 1.2 us after it.

The loop gain is read by the Tian probe at the output. In the plot deck plot_loop_gain at tt (`make
datasheet-plots`, commit a4defa6, extracted blocks) it crosses unity at 2.79 MHz with 66.5 deg of margin at 0.1 mA, and
at 2.72 MHz with 97.1 deg and 17.3 dB of gain margin at 10 mA. In the CI run the lowest phase margin over 3 loads, 3
temperatures and 3 corners is 61.1 deg (fast, 0.1 mA, 27 C) and the lowest gain margin 13.9 dB (fast, 1 mA, 27 C) (stability bench). PSRR at 100 kHz and 1 mA is
39.7, 39.3 and 39.7 dB at tt, slow and fast (psrr bench), above the 35 dB stretch row. The load step from 0.1 to 10 mA in 2 us
undershoots by 42.7, 37.6 and 52.7 mV at tt, slow and fast and overshoots by 38.9, 35.1 and 45.5 mV on the way back (load_step bench). The three
plots are drawn by tools/plot_datasheet.py (`make datasheet-plots`) from the plot decks plot_loop_gain, plot_psrr
and plot_load_step: the loop gain at 0.1 and 10 mA and the load step at tt, and the PSRR at 1 mA at tt, slow and
fast. The plot decks use the fixtures of the stability, psrr and load_step benches and have no row, so `signoff
run` leaves them out. tools/plot_datasheet.py marks the phase margin, unity-gain frequency, PSRR at 100 kHz and
undershoot on the plots, read from the same waveforms.

Typical run
-----------

.. image:: img/typical_tt.png

.. image:: img/search_tt.png

The typical run at tt ramps VIN, asserts EN, runs the search, and steps the load from 1 mA to 0.1 mA and from 0.1
to 10 mA in 2 us and back (`make typical`, extracted core). The two plots are drawn by tools/plot_typical.py
(`make plots`) from a run of the same bench at tt on commit 60fa9fc, and the figures below are read from that run.

VIN ramps from 3 to 13 us. Until the search ends the pass gate is held at VIN and VOUT stays at 0 V, and the load
sink carries no current while VOUT is near 0 V. Before EN the bias is off and the amplifier output and the diode
node follow VIN at about 2.9 V. EN rises at 15 us, and the diode node settles at 2.09 V. The first strobe comes at
21.5 us, after the six settle cycles. Every trial starts with the output equalized to the diode node. In the first
trial (code 32) the output settles just below the diode node and bit 5 is cleared. In the next four trials the
output rises above the diode node and each bit is kept, and in the last trial (code 31) it stays below, so the code
ends at 30. Hold is released at 26.75 us, 11.75 us after EN, and done rises two clock edges later, at 27.75 us.

When hold is released the pass gate falls to about 2.41 V, and VOUT is within 1% of 1.2 V 0.59 us later (12.34 us
after EN), before done rises. While VOUT rises the feedback input sits below VREF and the diode node kicks up to
2.77 V before it returns to 2.09 V. In regulation the pass gate sits at 2.47 V at 1 mA, 2.67 V at 0.1 mA and 1.96 V
at 10 mA. The step from 1 mA to 0.1 mA overshoots to 1.225 V, and the 10 mA to 0.1 mA step with its 2 us edge
overshoots to 1.279 V (79 mV), for which the specification has no row. In the CI run the error after trim is
+0.011 mV at tt and at most +0.244 mV over the three corners.

Calibration takes longer than the budget of 10.5 us from EN in PHELDO architecture, section Budgets. In the typical
run hold is released 11.75 us after EN and done rises 12.75 us after EN, two clock edges later. The budget counts
one synchroniser delay, but vin_monitor is powered from the bias that EN turns on, so the monitor's start (about
0.6 us) and a second synchroniser delay on vin_ok fall in series before the six settle cycles, and done now waits
for VOUT. The specification's ready time of 20 us is met, with 12.75 us at every corner in the CI run (extracted
core).

Power-down
----------

With EN high, pd puts the regulator to sleep with its trim kept, so that a wake needs no search. The pass gate is
held at VIN and an output switch holds VOUT at ground.

pd passes the same two-flop synchroniser as EN. In SLEEP the logic turns the bias off, which stops the amplifier,
the DAC, the comparator and vin_monitor, and pd itself opens the top of the monitor's divider through its own level
shifter. The divider's capacitors stay on the tap, so the tap rests at ground and every early reading of the
monitor after a wake is a low. The code stays on its pins, and the logic keeps its complement as a check word.

When pd falls, the divider closes at once and the logic turns the bias on. If the code came from a finished search
(or from SKIP) and matches its check word, the logic enters WAKE: it counts the six settle cycles and waits for the
synchronised vin_ok, then releases hold with the kept code, with no search, and asserts done two clock edges later.
A VIN that fell below the trip during sleep keeps the trim, and the wake simply waits until VIN is back. If pd rose
before the search ended, or the code fails its check, the wake runs the whole search. EN falling forgets the trim.

dvdd_detector watches DVDD from the VIN domain and is biased from VIN alone. Once DVDD falls below about 0.7 V
(0.57 to 0.71 V over the corners, dvdd_detector block bench) it sets dvdd_lost_hv, which holds the pass gate
through the hold NOR and turns the bias off, and it keeps the flag 2.7 to 4.2 us after DVDD returns. The flag
reaches the logic as dvdd_lost, which forgets the trim, so that a loss of DVDD always forces a search at the next
enable or wake. With DVDD absent the hold level shifter also defaults to hold, and the output switch, driven from
hold_hv in the VIN domain, keeps VOUT at ground. In the dvdd_loss bench RST_N falls with DVDD, as a power-on reset
supplied from DVDD would. With the detector's input to the hold gate cut in a scratch copy, the logic's reset or
the shifter's default still held the gate within 1.59 us, so that row alone does not show the detector acting
(signoff/pending, dvdd_loss_detector).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - slow
     - fast
     - Bench and run
   * - VIN current in sleep, into pheldo's vin pin, IREF apart
     - 1 uA at tt, 5 uA at every corner
     - 0.186 uA
     - 0.00274 uA
     - 0.501 uA
     - sleep, CI run of commit a4defa6, extracted blocks
   * - IREF in sleep (reported)
     - none
     - 5.23 uA
     - 5.14 uA
     - 5.27 uA
     - sleep, CI run of commit ea3f0be, extracted core
   * - VOUT in sleep, 20 to 40 us after the hold, no load
     - 50 mV
     - below 1 uV
     - below 1 uV
     - 20 uV
     - sleep, CI run of commit ea3f0be, extracted core
   * - Wake: VOUT within 1% of final from pd falling, 1 mA
     - 8 us
     - 4.83 us
     - 4.97 us
     - 4.75 us
     - wake, CI run of commit ea3f0be, extracted core
   * - Wake: VOUT peak over calibration, sleep and wake
     - 1.32 V
     - 1.264 V
     - 1.213 V
     - 1.283 V
     - wake, CI run of commit ea3f0be, extracted core
   * - Wake: error at 1 mA, and code against the code before sleep
     - ±4 mV, same code
     - +0.012 mV, same code
     - +0.245 mV, same code
     - +0.010 mV, same code
     - wake, CI run of commit ea3f0be, extracted core
   * - Wake at 2.1 V: VOUT while VIN is below the trip, and error once VIN returns
     - 50 mV, ±4 mV
     - below 1 uV, +0.010 mV
     - below 1 uV, +0.244 mV
     - 18 uV, +0.010 mV
     - wake_low_vin, CI run of commit ea3f0be, extracted core
   * - DVDD lost while regulating, RST_N falling with it: pass gate within 0.1 V of VIN, from the start of DVDD's fall
     - 2 us
     - 0.53 us
     - 0.95 us
     - 0.56 us
     - dvdd_loss, CI run of commit ea3f0be, extracted core
   * - DVDD lost: VOUT peak, and error after the calibration that follows DVDD's return
     - 1.32 V, ±4 mV
     - 1.2009 V, +0.011 mV
     - 1.2011 V, +0.245 mV
     - 1.2013 V, +0.010 mV
     - dvdd_loss, CI run of commit ea3f0be, extracted core
   * - VOUT with VIN up and DVDD absent, no load, 20 to 40 us after VIN rises
     - 50 mV
     - not run
     - not run
     - 20 uV
     - dvdd_absent, CI run of commit ea3f0be, extracted core

The wake bench's peak of 1.283 V at fast comes at 16.18 us, as its load falls from 1 mA to zero between 15 and
16 us, below the specification's 0.1 mA minimum, while the loop still regulates until the hold takes the pass gate
(`signoff sim` of the wake bench at fast on commit 19f0522, extracted core). Within the specification's load range
the release is the load_step bench's 10 to 0.1 mA step, whose overshoot the project row overshoot holds at the
undershoot's 150 mV (78.1, 72.0 and 90.3 mV at tt, slow and fast in the CI run of commit ea4102b).

IREF flows into the bias block's input diode, which is never switched, so it is stated apart. The integrator can
gate it in sleep. While VIN ramps in 1 us with the hold circuits not yet supplied, VOUT rises briefly to 53 mV at
tt and 59 mV at fast in the sleep bench, and to 61 mV at fast with DVDD absent, before the hold takes the pass gate.
It then stays below the figures above. With DVDD absent at fast, VIN draws 2.28 uA, which no row limits. A wake
takes two clock edges of pd's synchroniser, one edge into WAKE and the six settle cycles, about 4.8 to 5 us at the
three corners, and done rises two clock edges after the release, when VOUT is at 99.94% of its final value or more
(wake bench). At the five crossings of doc/crossings.rst the wake took 4.75 to 4.96 us with a peak of 1.31 V at most
(ff with wcs passives, 3.6 V, 105 C), on commit 6e14dec.

Device voltage, current and area
--------------------------------

The quiescent current at tt, excluding the load, is 64.1 uA (typical bench at 0.1 mA, clean-clone CI run of commit
a4defa6, extracted blocks), drawn from VIN and DVDD together: the bench's reference current (5 uA plus 10 Mohm from
VIN into IREF), the bias, amplifier, compensation buffer, DAC, monitor, comparator, level shifters and the DVDD
current of the kit buffers. The logic itself is an Icarus model in these runs and draws no current there.

The typical and startup_en_high benches print max_hv_volts, the largest voltage between two terminals of any
sg13_hv device in pheldo, read terminal pair by terminal pair at every time point. tools/gen_max_hv.py types out the
measure at `make layout` from the netlists, with the extracted core in place of its schematic, into
build/generated/max_hv.spice, and it stops on a device, node or cell that it cannot place. A deck that misses a node
prints an error instead of the figure.

The largest voltage is 3.60 V in the typical run at tt and 3.86 V in the typical run at fast (3.6 V, 105 C,
extracted core), and up to 3.93 V at ff, 3.6 V and -40 C in the crossings run (doc/crossings.rst, the run named
there), against a drain breakdown of at least 5.3 V and a nominal supply of 3.3 V (SG13G2 Process Specification,
section 1). The largest values are edge kicks across the comparator's latch at the strobe, where the latch's stack
node mid1 falls below ground.

Nodes of pheldo do leave the rails. The typical and startup_en_high benches read every p+ diffusion against the
n-well it sits in (VIN, or DVDD for the level-down shifters and the inverters on the logic's side), and every node
against ground, each at the same time point as its rail (tools/gen_rails.py types out the measure). They print the
largest excursion, the node and time of its peak, and the total time during which any node is more than 0.1 V
beyond its rail, over the whole run and again while VIN is on (within 5% of the highest value it reaches). Gates,
n+ diffusions, resistors and capacitors form no junction with a rail above them, so a node without a p+ diffusion is
judged against ground only. The figures below come from the clean-clone CI run of commit ea4102b (extracted core),
whose typical and startup_en_high decks are those of the later commits.

.. list-table::
   :header-rows: 1

   * - Excursion (bench)
     - Limit
     - tt
     - slow
     - fast
     - Node at the peak
   * - p+ diffusion above VIN, VIN on (typical)
     - 0.3 V
     - 0.123 V, 4.9 ns
     - 0.076 V, 0 ns
     - 0.155 V, 9.6 ns
     - a level-up shifter's weak node, or the comparator's hold_b, at an edge
   * - p+ diffusion above VIN, VIN on (startup_en_high)
     - 0.3 V
     - 0.123 V, 4.5 ns
     - 0.078 V, 0 ns
     - 0.155 V, 8.9 ns
     - the same
   * - p+ diffusion above DVDD (typical)
     - 0.3 V
     - 0.120 V, 0.1 ns
     - 0.100 V, 0 ns
     - 0.096 V, 0 ns
     - mid of the comparator's level-down shifter, or cmp, at a strobe
   * - p+ diffusion above DVDD (startup_en_high)
     - 0.3 V
     - 0.112 V, 0.05 ns
     - 0.100 V, 0 ns
     - 0.096 V, 0 ns
     - cmp at a strobe, or mid of the comparator's shifter
   * - Any node below ground, VIN on (typical)
     - 0.3 V
     - 0.393 V, 757 ns
     - 0.528 V, 782 ns
     - 0.308 V, 70 ns
     - vin_ok_stretch's clear_stack, as its latch clears at 16.5 us
   * - Any node below ground, VIN on (startup_en_high)
     - 0.3 V
     - 0.210 V, 757 ns
     - 0.267 V, 756 ns
     - 0.258 V, 64 ns
     - the comparator's mid1, or a level-up shifter's node_a
   * - p+ diffusion above VIN, whole run (typical)
     - reported
     - 0.617 V, 4.26 us
     - 0.656 V, 5.38 us
     - 0.561 V, 3.79 us
     - vin_monitor's decision, 4 to 6 ns into the run, before VIN is applied
   * - Any node below ground, whole run (startup_en_high)
     - reported
     - 0.230 V, 1.33 us
     - 0.518 V, 0.79 us
     - 0.291 V, 0.36 us
     - vin_ok_stretch's clear_stack

Each cell gives the largest excursion and the total time beyond 0.1 V. The limit of 0.3 V is the project's rows
rail_above_vin, rail_above_dvdd and rail_below_ground for the typical bench, and the rows of the same names prefixed
startup_en_high for the other, all read while VIN is on. At 105 C the kit's junction model passes under 0.1 nA
through a drain up to 4 um wide at 0.3 V forward, and 0.5 to 2 nA at 0.4 V (operating points of single hv devices
with the ff models). The typical bench's row on ground is missed at every corner (signoff/pending). The total times
below ground are mostly the comparator's stack nodes after each strobe, which stay between 0.1 and 0.27 V.

The peaks above VIN come before VIN is applied, since the benches hold VIN at 0 V for the first 3 us. VREF
steps to 1.2 V at time zero and couples through the gates that it drives into the supply monitor (decision,
gain_source and mirror) and the amplifier output (out), and the ramp of DVDD in the first microsecond lifts the
level-down shifters' inputs (decision_hv, vin_ok_st_hv and dvdd_lost_hv). The drains of the pmos devices on these
nodes, p+ in the VIN n-well, are then forward biased, by up to 0.66 V at decision for about 0.2 us, and by 0.14 to
0.41 V at the others until VIN passes them, 2.2 to 5.4 us into the run. With VIN at 0 V the junctions return the
coupled charge to VIN, at fast with tens of nanoamperes at decision's peak. Once VIN is up, no p+ diffusion rises
more than 0.16 V above it (the level-up shifters' weak node at their edges, for under 5 ns in a run). Nodes
without a p+ diffusion stand above VIN before it rises as well. In startup_en_high at the three corners on commit
7f3fe77, with the stretcher's earlier timer and every node listed, the VREF, IREF and DVDD pins and the inputs from the logic are up to 1.32 V above
VIN until it passes them 5.3 to 7.4 us into the run, and the bias block's ncopy, the n+ drain of the IREF mirror's
copy, floats up to 2.8 V in the first 0.1 us as the bench's IREF source charges the mirror.

Below ground, the n+ diffusions of hv nmos devices are forward biased to the substrate where edges kick a node
between two devices that are both off. In repeat runs of both benches at the three corners on commit 7f3fe77, with
every node listed, these are vin_ok_stretch's clear_stack, 0.20 to 0.53 V for 2 to 15 ns as its latch clears (when
vin_ok_hv returns after the timer has run out, reset_b and the latch fall within about 2 ns),
the comparator latch's stack nodes mid1 and mid2, 0.16 to 0.27 V, which stay beyond 0.1 V for up to 0.5 us in a run
after the strobes, and the level-up shifters' latch nodes node_a and node_b, up to 0.26 V for under 3 ns at their
edges. With EN high before VIN, bias_en's shifter holds its node_a 0.12 to 0.15 V below ground for up to 0.56 us as
VIN starts to rise, and the comparator's other nodes and the outputs on the DVDD side fall up to 0.17 V for under
1.5 ns. The deepest fall, 0.53 V at slow, comes at -40 C, where the kit's model passes about 10 pA through a 1 um
drain. At fast, no node falls more than 0.31 V below ground.

The drawn core (error amplifier and trim DAC) is 23,371 um2 (bounding box of the layout that `make layout` draws),
with zero DRC errors in the kit's KLayout deck and an LVS match (signoff/ea_core.toml in the same CI run).

Layout
------

.. image:: img/ea_core_layout.png

The core (error_amp with trim_dac) is drawn as one cell by layout/ea_core.tcl, which places the kit's Magic
generator devices and wires them on Metal1 to Metal5. The DAC is an array of 13 by 10 units inside a ring of 50
dummies, each unit its own device with its lv switch, and every group sits in pairs mirrored through the centre,
with the stacked centring pair in the centre column. Below it the input pair is a common-centroid quad with dummies
at the row ends, the load PMOS pair is interdigitated in one well with dummies, the two rppd degeneration resistors
are each two segments in series placed A B B A with dummies, and the tail mirror sits beside the input row. Signals
reach a spine of Metal5 lines on the left, where the ports are labelled.

`make layout` runs Magic in batch to write the GDS, adds the EXTBlock layer over the rppd bodies with
layout/add_extblock.py (Magic leaves it out), and runs signoff's DRC, LVS and extraction checks on
signoff/ea_core.toml. It then writes build/extracted/ea_core.spice, the capacitance-only netlist that every loop
and whole-circuit bench simulates, and measures two of the kit's rules with tools/layout_rules.py: LU.b (every part
of an N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing of Metal1 to Metal5 and
TopMetal2. The core has its own configuration, signoff/ea_core.toml, with the trim step of the core alone, its area
and a planted layout fault (a DAC unit's drain strapped to the diode side of the load), which LVS catches. The
image is drawn by layout/render.py (`make layout-image`).

.. image:: img/pass_stage_layout.png

The pass stage is drawn by layout/pass_stage.tcl. The pass device is six groups of ten 10 um fingers in one well.
Each group has its own VIN and VOUT comb bars of 4.2 um of Metal3, carrying 1.7 mA each, and the groups join VIN and
VOUT straps of 6 um of Metal3. The load leaves on a separate 6 um strap of Metal4, joined to the drain strap by 49
vias. The straps follow the kit's maximum current density of 2 mA per um of width on Metal2 to Metal5 at 105 C
(SG13G2 Process Specification, section Maximum Current Densities), so the 6 um straps carry 12 mA. The vout port,
which the feedback switch reads, is labelled on the drain strap just above the point where the load strap leaves
it, so that the feedback is taken at the device and carries none of the load current. LVS sees one net. Both
compensation capacitors, the common-gate buffer and its mirror sit beside the gate, and the buffer's sink and its
diode are one row of eight fingers placed with the diode's pair at the centre between dummies. The output switch is
wired straight to the load strap.

The cell is 10,837 um2 (bounding box), about half of it the 4.2 pF capacitor, with zero DRC errors, an LVS match
and 395 fF of extracted wiring. Its own configuration, signoff/pass_stage.toml, holds the pass device's dropout at
10 mA with its gate at 1.0 V (benches/blocks/pass_stage.spice) against the 1.3 V that VIN of 2.5 V leaves above the
1.2 V output, and reports the area. `signoff run signoff/pass_stage.toml` on commit 3ab8a63 gave SIGNOFF PASS with a
dropout of 138.7, 362.0 and 123.7 mV at tt, slow and fast (extracted layout). The extracted gate and VOUT carry less
capacitance than the 100 fF and 200 fF wire loads that the schematic had. Magic gives each of the 83 fingers its
own device, and with them whole-circuit decks stopped with 'timestep too small' at the monitor's trip (Design
failures, Timestep collapse at the monitor's trip with the drawn pass stage). The regulator's benches therefore
simulate build/extracted/pass_stage_merged.spice, which tools/merge_fingers.py writes from Magic's netlist with the
parallel fingers of each device merged into one device of the same total width and junction area, and every
capacitance kept (the extracted key of the pass stage in signoff/pheldo.toml).

.. image:: img/comparator_layout.png

The comparator is drawn in the same way by layout/comparator.tcl. The input pair is four fingers placed A B B A
between two dummies, with each side's drain stripes mirrored about the axis, and the latch, its reset devices and
the output inverters are mirrored about the same axis. The strobe inverter and the SR latch sit beside them on the
latch rows. Each pair of nets (x1 and x2, o1 and o2, inp and inn) has Metal5 spines mirrored about the axis, vin and
gnd have spines on both sides, and the other nets have spines between the core and the SR latch. The latch
resolves on the charge of x1 and x2, and in the first layout 1.2 fF more on x1 moved the trip point by 21 mV
(Design failures, Systematic offset of the drawn comparator). The extraction now gives x1 and x2 9.4 and 9.6 fF of wiring, o1 and o2 14.3 fF each,
and hold_b 14.2 fF, against the 5 fF wire load that the schematic carried on hold_b. With it, all 20 seeds of the
calibration bench at slow ran to the end (`signoff sim`, commit 947c3de), seed 5 among them.

The cell is 1,756 um2 (bounding box), with zero DRC errors and an LVS match. Its own configuration,
signoff/comparator.toml, holds the trip point's sigma over 20 dies at each corner, from a deck with the comparator
alone (benches/blocks/comparator_trip.spice, an ideal strobe at the VIN level and six halvings to 2.5 mV), and a
planted layout fault, the input pair's gates exchanged, which LVS catches. `signoff run signoff/comparator.toml` on
commit ca2709f gave SIGNOFF PASS. The figures below compare the comparator's schematic with its extracted layout.
The schematic figures of the block bench come from commit 44b2b9c, with the wire loads, and the sigma from commit
ca2709f, without them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
     - fast
     - Source
   * - Trip point sigma over 20 dies (mV)
     - comparator_trip
     - 5.16
     - 5.22
     - 6.24
     - schematic
   * -
     -
     - 5.98
     - 5.53
     - 7.19
     - extracted layout
   * - Trip point behind 4 MOhm, nominal die (mV)
     - comparator, offset_mv
     - 3.95
     - 0.12
     - 6.05
     - schematic
   * -
     -
     - 4.88
     - 2.15
     - 6.99
     - extracted layout, commit 289152e
   * - Delay with 5 mV overdrive (ns)
     - comparator, delay_ns
     - 2.39
     - 2.62
     - 2.23
     - schematic
   * -
     -
     - 3.40
     - 3.82
     - 3.24
     - extracted layout, commit 289152e
   * - Kickback at inp (mV)
     - comparator, kick_mv
     - 35.7
     - 27.0
     - 43.4
     - schematic
   * -
     -
     - 23.4
     - 18.0
     - 28.6
     - extracted layout, commit 289152e
   * - Input capacitance in reset (fF)
     - comparator, cin_reset_ff
     - 3.68
     - 3.60
     - 3.77
     - schematic
   * -
     -
     - 6.54
     - 6.50
     - 6.59
     - extracted layout, commit 289152e

Logic
-----

pheldo_ctrl (rtl/pheldo_ctrl.sv) passes its self-checking bench and the reset test in Icarus with no failure and no
unknown output.

The logic bench checks every output in each half clock period against its reference model. Besides the search,
SKIP, supply drops in every cycle, enable drops and resets, it runs the power-down cases: a sleep after done and a
wake with the same code and no strobe, pd in every cycle of the settle and the search, pd between the release and
done, EN falling in sleep, pd shorter than a clock period with and without a rising edge inside it, vin_ok low
through the wake and falling during its settle count, SKIP with pd, pd at and through reset, pd and EN changing
together, a bit of the kept code or of its check word flipped in sleep, and dvdd_lost while regulating, in sleep
and in the wake.

`make flow` runs flow/run_flow.sh, which takes rtl/pheldo_ctrl.sv through the kit's OpenROAD-flow-scripts (platform
ihp-sg13g2, read by Yosys's slang frontend) into build/flow. The flow bench runs the same script in signoff's run
folder. flow/config.mk holds the flow's settings, and flow/pheldo_ctrl.sdc sets a 500 ns clock on clk, 5% derates
early and late, and port budgets that count from the clock tree's mean arrival. The flow repairs timing against the
kit's slow Liberty (1.08 V, 125 C) and fast Liberty (1.32 V, -40 C) at once. The script then times the routed
design with the flow's extracted parasitics in one OpenROAD session a corner, each with that corner's Liberty
alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it holds
   * - violations
     - DRC markers left by the detailed router, nets that break the antenna rules, and findings of the kit's minimal KLayout deck on the final GDS
   * - slack_slow_ns, slack_fast_ns
     - the worst setup, hold, recovery or removal slack at that corner

The KLayout deck runs without its density rules, which hold for the whole chip after fill. In the flow bench of the
CI run the logic, with the power-down states, had 284 cells with 4,491 um2 of cell area in a die of 144 by 144 um,
and no violation. The worst slacks were the hold slacks, 0.291 ns at slow and 0.121 ns at fast, while setup had
98.5 and 99.4 ns.

Benches
-------

The benches are plain ngspice decks under benches/, with shared fixtures in benches/include/. `signoff` supplies
the models, corners and mismatch seeds and judges the printed figures against the specification's rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Prints
   * - typical
     - pheldo with its logic: VIN ramp, EN, calibration, 1 mA, 0.1 mA, 0.1 to 10 mA step in 2 us, back
     - error_mv, t_ready_us, iq_ua, undershoot_mv, code
   * - calibration
     - pheldo with its logic: VIN steady, EN, calibration, 1 mA; run inside the model bench for each die, and on its own while designing
     - error_mv, code, dac_settle_pct, drift_uv
   * - startup_en_high
     - pheldo with its logic: EN high before DVDD and through a 10 us VIN ramp
     - error_mv, t_ready_us, code
   * - calibration_code16
     - the calibration bench with 14 more units sinking from the core's src_out, which puts the balance near 16.4
     - error_mv, code, dac_settle_pct
   * - brownout
     - pheldo with its logic: calibration at 1 mA, VIN falls to 2.0 V within 1 us, stays 3 us and comes back, second calibration
     - vout_peak_v, error_mv, recal_us, code
   * - brownout_short
     - as brownout, with VIN rising again at once
     - vout_peak_v, error_mv, code
   * - dip_in_search
     - calibration_code16's die with VIN dipping to 2.0 V and back, 1 us each way, during the bit-4 trial, at three clock phases ({phase})
     - error_mv, code, strobes, t_done_us
   * - sleep
     - pheldo with its logic pins from the bench in sleep, no load, IREF fed ahead of the ammeter in the vin pin
     - i_vin_ua, iref_ua, vout_mv, vout_ramp_mv
   * - dvdd_absent
     - the sleep bench's circuit with DVDD never present
     - i_vin_ua, iref_ua, vout_mv, vout_ramp_mv
   * - wake
     - pheldo with its logic: calibration at 1 mA, pd for 10 us with the load at zero, wake with the load back at 1 mA
     - t_wake_us, vout_peak_v, error_mv, code_change, vout_done_pct
   * - wake_low_vin
     - as wake, with VIN at 2.1 V from 2 us into the sleep until 10 us after pd falls
     - vout_low_mv, error_mv and the wake's figures
   * - dvdd_loss
     - pheldo with its logic: SKIP's regulation at 1 mA, DVDD and RST_N fall to 0 V together in 1 us for 5 us, DVDD returns and its power-on reset releases 1 us later, then a calibration
     - gate_held_us, vout_peak_v, error_mv, recal_us
   * - offset
     - pheldo with its logic pins from the bench, as one die: a transient from zero supplies through codes 0, each bit alone and 63 in closed loop at 1 mA, then five codes during hold around the predicted balance; run inside the model bench for each die, and at tt for trim_lsb
     - untrimmed_mv, lsb_mv, range_low_mv, range_high_mv, bit0_mv to bit5_mv, settle_uv, cal_code, cal_above_mv, cal_below_mv
   * - model
     - command (model/bench.py): each die's offset, comparator_offset and noise decks, the model's prediction, then the die's calibration deck
     - the offset and calibration decks' figures, model_code, systematic_mv, calibration_gain, comparator_mv, noise_uvrms, model_error_mv, agreement_mv
   * - comparator_offset
     - the comparator block bench's trip point behind the amplifier's source impedance, four halvings
     - offset_mv
   * - stability
     - bias, ea_core, cal_switches and pass_stage in closed loop, Tian loop-gain probe at the output, {iload}
     - pm_deg, ugf_hz, gain_margin_db
   * - load_step
     - the same loop, 0.1 to 10 mA in 2 us and back
     - undershoot_mv, overshoot_mv
   * - psrr
     - the same loop, AC on VIN at 1 mA
     - psrr_db
   * - temperature_drift
     - the same loop: search at -40 C, code frozen, output at 105 C, and the reverse
     - cold_code, hot_code, cold_to_hot_mv, hot_to_cold_mv
   * - noise
     - the same loop, .noise at 1 mA from 10 Hz to 100 MHz (an estimate), device shares read by tools/noise_check.py
     - noise_uvrms, reference_uvrms, rppd_count, rppd_shorted, rppd_silent, negative_noise
   * - logic
     - Icarus bench of pheldo_ctrl around a reference model of the sequence
     - failures, unknown_outputs
   * - load
     - the 100 pF load alone, AC at 1 MHz
     - load_pf
   * - vin_ok_stretch
     - the stretcher alone behind hv inverters: lows of 50 ns, 0.4 us and 3 us, a long low, and a VIN ramp with vin_ok low
     - low_short_us, low_mid_us, low_long_us, delay_long_us, wake_delay_us, i_static_na, powerup_peak_v
   * - dvdd_detector
     - the detector alone: DVDD falling and rising in 1 us, slow DVDD ramps, VIN ramps with DVDD absent and present
     - trip_v, trip_rise_v, t_set_us, t_release_us, i_static_na, i_absent_na, flag_vin_v, powerup_peak_v
   * - core (signoff/ea_core.toml)
     - ea_core alone as a unity-gain follower, output at codes 0 and 63
     - lsb_mv

The project's own tests (`make pytest`) check the Tian loop-gain measurement on loops of known gain (one of them
with 2 kohm on both sides of the break, which a swapped cross term fails), the max_hv generator and measure, the
noise check on a small deck of known thermal noise, the collector of the crossings run, the readers of the
datasheet plots on curves of known margin, PSRR and undershoot and on garbled files, the LU.b and wide-line spacing
script on small drawn cases, the flow's figures script on short reports, and the wake figures and strobe count of
the power-down and dip benches on decks of known answer, including an unsettled output and a missing second rise of
done. `make logic-test` runs the logic bench.

Not built
---------

The plan's budgets still missed are the core's trim step of 0.45 mV at two crossings of the specification's ranges
and the CPU targets of the calibration, offset and model benches and of the whole CI run, each listed with its
figures in signoff/pending.
The stretch PSRR of 35 dB is met, with 39.3 dB at slow and 37.4 to 41.6 dB at the five crossings (doc/crossings.rst,
run on commit a4defa6). The offset deck still stops with 'timestep too small' on some dies outside the CI seeds, at
the release of hold. The typical bench's row on the fall below ground is missed at tt, and the search restarted by a
VIN dip at tt lands one code low (dip_code). The dvdd_loss row does not yet fail when the detector's path to the
hold is broken, as doc/design_review.rst lists. The output error after calibration is missed at ff, 105 C and
2.5 V in the crossings run, with its cause not yet traced (section Specification). The misses at the crossings of
the specification's ranges are listed in doc/crossings.rst.
