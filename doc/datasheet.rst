PHELDO datasheet
================

PHELDO is a capacitor-less 1.2 V low-dropout regulator for the core domain of a microcontroller, on IHP SG13G2.
An sg13_hv PMOS pass device is driven by a 5T error amplifier whose PMOS load carries rppd source degeneration,
and the loop is closed at unity gain with Miller compensation on cap_cmim. After enable the regulator holds its
pass gate, shorts both amplifier inputs to VREF and trims the amplifier's offset with a 6-bit current DAC on the
degeneration nodes, by a successive-approximation search clocked at 2 MHz. The code found is readable on pins.

Every figure below names the run that made it and its source. "Extracted core" means that the error amplifier
with its trim DAC (ea_core) was simulated from its extracted layout, with capacitance only, and every other block
from its schematic with estimated wire loads. "Model" means the Python model in model/. Unless a row says
otherwise, the figures come from the clean-clone CI run of @COMMIT@ on 2026-12-25 (`signoff run
signoff/pheldo.toml`, verdict @VERDICT@), whose corners are:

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
   * - skip
     - input
     - DVDD
     - skip the search and keep mid-scale (100000)
   * - code[5:0]
     - output
     - DVDD
     - trim code found by the search
   * - done
     - output
     - DVDD
     - calibration finished, regulating

Specification
-------------

Each row is the worst figure over the runs named, with its margin to the limit.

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
     - @TRIM_WORST@
     - @TRIM_WHERE@
     - @TRIM_MARGIN@
     - calibration, 20 seeds at each corner
     - extracted core
   * - Same, stretch goal
     - ±1.5 mV
     - @TRIM_WORST@
     - @TRIM_WHERE@
     - @TRIM_STRETCH_MARGIN@
     - calibration
     - extracted core
   * - Output error before trim (reported)
     - none
     - @UNTRIM_RANGE@
     - 60 runs
     - none
     - offset, 20 seeds at each corner
     - extracted core
   * - Whole regulator at tt (regulation_typical)
     - ±4 mV
     - @REGT@
     - tt
     - @REGT_MARGIN@
     - typical
     - extracted core
   * - Whole regulator at every corner (regulation)
     - ±4 mV
     - @REG@
     - @REG_WHERE@
     - @REG_MARGIN@
     - typical
     - extracted core
   * - Calibration done and VOUT within 1%, from EN (ready_time)
     - 20 us
     - @READY@
     - @READY_WHERE@
     - @READY_MARGIN@
     - typical
     - extracted core
   * - Phase margin, 0.1 to 10 mA, -40 to 105 C (phase_margin)
     - 45 deg
     - @PM@
     - @PM_WHERE@
     - @PM_MARGIN@
     - stability, 27 points
     - extracted core
   * - Undershoot, 0.1 to 10 mA in 2 us (undershoot)
     - 150 mV
     - @US@
     - @US_WHERE@
     - @US_MARGIN@
     - load_step
     - extracted core
   * - PSRR at 100 kHz, 1 mA (psrr)
     - 25 dB
     - @PSRR@
     - @PSRR_WHERE@
     - @PSRR_MARGIN@
     - psrr
     - extracted core
   * - PSRR, stretch goal
     - 35 dB
     - @PSRR@
     - @PSRR_WHERE@
     - missed by @PSRR_STRETCH_MISS@
     - psrr
     - extracted core
   * - Quiescent current at tt (quiescent_current)
     - 120 uA
     - @IQ@
     - tt
     - @IQ_MARGIN@
     - typical
     - extracted core
   * - Model against transistors (model_agreement)
     - 1 mV
     - @AGREE@
     - @AGREE_WHERE@
     - @AGREE_MARGIN@
     - model, 20 seeds at each corner
     - model and extracted core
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
     - @FLOW@
     - kit Liberty, 5% derate
     - @FLOW_MARGIN@
     - flow
     - routed logic

The project's own rows, which the specification does not name, are in the README's results table.


Error before and after trim
---------------------------

.. image:: img/output_error.png

Over the 60 runs (20 seeds at tt, slow and fast), the error before trim (offset bench, closed loop at 1 mA and
code 32) spans @UNTRIM_RANGE@ with a sigma of @UNTRIM_SIGMA@ at the widest corner, and the error after trim
(calibration bench) spans @TRIM_RANGE@. The search ends at most one LSB below the balance, and the centring units
put that window about half an LSB either side of zero. The trim step of the whole circuit at tt is @LSB@
(project row trim_lsb, offset bench), and the core alone gives @CORE_LSB@ over the three corners
(signoff/ea_core.toml). The plot is drawn by tools/plot_datasheet.py from spec/values.csv of the CI run.

Model
-----

The model (model/, README section Model) predicts the code and error after trim of a die from its offset bench,
comparator_offset bench and noise bench at the same seed. Over the 60 runs of the model bench in the CI run, it
ended on the transistors' code in @MODEL_SAME@ of 60 dies and one code away in the others, and the largest
difference in error after trim was @AGREE@ (@AGREE_WHERE@), against the specification's 1 mV.

`make yield` gave the model's yield at the slow corner (ss, -40 C) over VIN from 2.5 to 3.6 V. Its parameters
came from the offset and comparator_offset benches over 20 seeds and the noise bench, run by `signoff sim` at the
slow corner with VIN at 2.5 and 3.6 V. Of 100,000 model dies (seed 1), each calibrated at 12 supplies across the
range, @YIELD@ stayed within ±4 mV at every supply and @YIELD_STRETCH@ within ±1.5 mV. @YIELD_DETAIL@

The output noise from 10 Hz to 100 MHz at 1 mA is an estimate from .noise of the regulating loop (noise bench),
because ngspice has no periodic noise analysis and its devices are silent in transient. It reads @NOISE@, of which
the bench's 10 kohm reference resistor gives about 38 uV at tt. Every rppd resistor of the loop adds noise, and no
device reads negative or nan (project rows noise_rppd_silent and noise_negative).

Loop
----

.. image:: img/loop_gain.png

.. image:: img/psrr.png

.. image:: img/load_step.png

The loop gain is read by the Tian probe at the output (stability bench and the plot deck plot_loop_gain at tt,
extracted core). At 0.1 mA it crosses unity at 2.53 MHz with 61.6 deg of margin at tt, and the lowest margin over
3 loads, 3 temperatures and 3 corners is @PM@ (@PM_WHERE@), with a gain margin of at least @GM@. PSRR at 100 kHz
and 1 mA is @PSRR_LIST@ at tt, slow and fast. The load step from 0.1 to 10 mA in 2 us undershoots by 74.4 mV at tt
and @US@ at fast, and overshoots by 78.1 mV on the way back at tt. The three plots are drawn by
tools/plot_datasheet.py (`make datasheet-plots`) from plot decks that share the fixtures of the signed-off
benches, run at tt (PSRR at all three corners).

Typical run
-----------

.. image:: img/typical_tt.png

.. image:: img/search_tt.png

The typical run at tt ramps VIN, asserts EN, runs the search, and steps the load from 1 mA to 0.1 mA and from 0.1
to 10 mA in 2 us and back (`make typical`, extracted core). The search ends on code @TYPICAL_CODE@ at tt, done rises @DONE@ after EN, and VOUT is within 1% of final @READY_TT@ after EN.
The error after trim is @REGT@ at tt and at most @REG@ over the three corners.

Device voltage, current and area
--------------------------------

The quiescent current at tt, excluding the load, is @IQ@ (typical bench at 0.1 mA, with the bench reference current,
bias, amplifier, DAC, monitor, comparator, level shifters and the DVDD current of the kit buffers). The logic itself
is an Icarus model in these runs and draws no current there.

The largest voltage between two terminals of any sg13_hv device is @MAXHV_FAST@ in the typical run at fast (3.6 V,
105 C, extracted core), and up to 3.93 V at ff, 3.6 V and -40 C in the crossings run (doc/crossings.rst, the run
named there), against a drain breakdown of at least 5.3 V and a nominal supply of 3.3 V (SG13G2 Process
Specification, section 1). No node is driven above VIN, and the largest values are edge kicks across the
comparator's latch at the strobe.

The drawn core (error amplifier and trim DAC) is 23,371 um2 (bounding box of the layout that `make layout` draws),
with zero DRC errors in the kit's KLayout deck and an LVS match (signoff/ea_core.toml in the same CI run).

.. image:: img/ea_core_layout.png

Logic
-----

pheldo_ctrl (rtl/pheldo_ctrl.sv) passes its self-checking bench and the reset test in Icarus with no failure and no
unknown output. Through the kit's OpenROAD flow (flow bench) at 2 MHz with a 5% derate it is @FLOW_CELLS@, routed with
no violation, with a worst slack of @SLACK_SLOW@ at the slow Liberty and @SLACK_FAST@ at the fast Liberty, both on hold.
The flow's KLayout check runs without the density rules, which hold for the whole chip after fill.

Not built
---------

The power-down state with retained trim is not built, nor a VIN-domain detector that asserts hold when DVDD is lost
while regulating. The stretch PSRR of 35 dB is missed (@PSRR@ at slow). The plan's budgets still missed are the 28 dB
PSRR at two crossings of the specification's ranges, the core's trim step of 0.45 mV at two crossings and the
calibration transient's 40 s of CPU, each listed with its figures in signoff/pending. @CPU_NOTE@
