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
otherwise, the figures come from the clean-clone CI run of commit ea3f0be on 2026-12-26 (`signoff run
signoff/pheldo.toml`, verdict SIGNOFF PASS, as for signoff/ea_core.toml), whose corners are:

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
     - +0.455 mV
     - slow, seed 3
     - 3.55 mV
     - model (each die's calibration deck), 20 seeds at each corner
     - extracted core
   * - Same, stretch goal
     - ±1.5 mV
     - +0.455 mV
     - slow, seed 3
     - 1.05 mV
     - model
     - extracted core
   * - Output error before trim (reported)
     - none
     - -2.19 to +3.57 mV
     - 60 runs
     - none
     - model (each die's offset deck), 20 seeds at each corner
     - extracted core
   * - Whole regulator at tt (regulation_typical)
     - ±4 mV
     - +0.011 mV
     - tt
     - 3.99 mV
     - typical
     - extracted core
   * - Whole regulator at every corner (regulation)
     - ±4 mV
     - +0.244 mV
     - slow
     - 3.76 mV
     - typical
     - extracted core
   * - Calibration done and VOUT within 1%, from EN (ready_time)
     - 20 us
     - 12.75 us
     - every corner
     - 7.25 us
     - typical
     - extracted core
   * - Phase margin, 0.1 to 10 mA, -40 to 105 C (phase_margin)
     - 45 deg
     - 55.5 deg
     - fast, 0.1 mA, 105 C
     - 10.5 deg
     - stability, 27 points
     - extracted core
   * - Undershoot, 0.1 to 10 mA in 2 us (undershoot)
     - 150 mV
     - 91.5 mV
     - fast
     - 58.5 mV
     - load_step
     - extracted core
   * - PSRR at 100 kHz, 1 mA (psrr)
     - 25 dB
     - 28.4 dB
     - slow
     - 3.4 dB
     - psrr
     - extracted core
   * - PSRR, stretch goal
     - 35 dB
     - 28.4 dB
     - slow
     - missed by 6.6 dB
     - psrr
     - extracted core
   * - Quiescent current at tt (quiescent_current)
     - 120 uA
     - 51.1 uA
     - tt
     - 68.9 uA
     - typical
     - extracted core
   * - Model against transistors (model_agreement)
     - 1 mV
     - 0.557 mV
     - tt, seed 3
     - 0.443 mV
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
     - 0 violations, 0.291 ns at slow, 0.121 ns at fast
     - kit Liberty, 5% derate
     - 0.121 ns
     - flow
     - routed logic

The project's own rows, which the specification does not name, are in the README's results table.


Error before and after trim
---------------------------

.. image:: img/output_error.png

Over the 60 dies of the model bench (20 seeds at tt, slow and fast), the error before trim (each die's offset deck,
closed loop at 1 mA and code 32) spans -2.19 to +3.57 mV with a sigma of 1.48 mV (fast) at the widest corner, and the
error after trim (each die's calibration deck) spans -0.40 to +0.46 mV. The search ends at most one LSB below the balance, and the centring units
put that window about half an LSB either side of zero. The trim step of the whole circuit at tt is 0.421 mV
(project row trim_lsb, offset bench), 0.387 to 0.451 mV over the 60 dies, and the core alone gives 0.404 to
0.435 mV over the three corners
(signoff/ea_core.toml). The plot is drawn by tools/plot_datasheet.py from spec/values.csv of the CI run.

Model
-----

The model (model/, README section Model) predicts the code and error after trim of a die from its offset deck and
comparator_offset deck at the same seed, and the model bench then calibrates the same die once in transistors. Over
the 60 runs of the model bench in the CI run, it ended on the transistors' code in 53 of 60 dies and one code lower
in the others, and the largest difference in error after trim was 0.557 mV (tt, seed 3), against the
specification's 1 mV. The offset deck reads each die's balance during hold 1.2 us after each code step, in the same
transient as its closed loop, so the calibration gain it gives (261 to 351 over the three corners) is about 70% of
the settled gain, while the systematic term (0.02 to 0.54 mV) is that of the balance.

`make yield` on commit ea3f0be gave the model's yield at the slow corner (ss, -40 C) over VIN from 2.5 to 3.6 V.
Its parameters came from the model bench over 20 seeds, run by `signoff sim` at the slow corner with VIN at 2.5 and
3.6 V: each die's offset deck, comparator_offset deck and noise deck (extracted core). Of 100,000 model dies (seed
1), each calibrated at 12 supplies across the range, all (100.000%) stayed within ±4 mV at every supply and
99.999% within ±1.5 mV. The 20 seeds gave an offset sigma before trim of 1.39 mV at both ends of the range, a step
of 0.400 and 0.420 mV, and a systematic term of 0.42 and 0.18 mV at 2.5 and 3.6 V. Over all model dies and supplies
the error after trim had a mean of 0.076 mV and a sigma of 0.187 mV, and the worst was -1.59 mV at 3.6 V.
The model draws each bit weight on its own from the seeds' spread, so the tails of these figures rest on 20 seeds
a supply.

The output noise from 10 Hz to 100 MHz at 1 mA is an estimate from .noise of the regulating loop (noise bench),
because ngspice has no periodic noise analysis and its devices are silent in transient. It reads 93.6 uV rms at tt, 88.2 uV at slow and 99.2 uV at fast, of which
the bench's 10 kohm reference resistor gives about 38 uV at tt. Every rppd resistor of the loop adds noise, and no
device reads negative or nan (project rows noise_rppd_silent and noise_negative).

Loop
----

.. image:: img/loop_gain.png

.. image:: img/psrr.png

.. image:: img/load_step.png

The loop gain is read by the Tian probe at the output. In the plot deck plot_loop_gain at tt (`make
datasheet-plots`, extracted core) it crosses unity at 2.53 MHz with 61.6 deg of margin at 0.1 mA, and at 6.57 MHz
with 110.8 deg at 10 mA. In the CI run the lowest margin over 3 loads, 3 temperatures and 3 corners is 55.5 deg
(fast, 0.1 mA, 105 C), and the lowest gain margin 12.4 dB (stability bench). PSRR at 100 kHz and 1 mA is 28.9, 28.4
and 29.0 dB at tt, slow and fast (psrr bench). The load step from 0.1 to 10 mA in 2 us undershoots by 91.5 mV at
fast (load_step bench), and the plot deck at tt reads 74.4 mV down and 78.1 mV of overshoot on the way back. The
three plots are drawn by tools/plot_datasheet.py from plot decks that share the fixtures of the signed-off
benches.

Typical run
-----------

.. image:: img/typical_tt.png

.. image:: img/search_tt.png

The typical run at tt ramps VIN, asserts EN, runs the search, and steps the load from 1 mA to 0.1 mA and from 0.1
to 10 mA in 2 us and back (`make typical`, extracted core). The two plots are drawn by tools/plot_typical.py
(`make plots`) from a run of the same bench at tt on commit 60fa9fc, described in the README's section Typical
run. In that run the search ends on code 30, hold is released 11.75 us after EN, VOUT is within 1% of final 12.34
us after EN, and done rises 12.75 us after EN. In the CI run the error after trim is +0.011 mV at tt and at most
+0.244 mV over the three corners.

Power-down
----------

With EN high, pd puts the regulator to sleep with its trim kept (README, section Power-down). The bias, amplifier,
DAC, comparator and supply monitor are off, the monitor's divider is open, the pass gate is held at VIN and an
output switch holds VOUT at ground. At the wake the logic waits for the monitor and its six settle cycles, then
releases hold with the kept code and no search.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - VIN current in sleep, into pheldo's vin pin, IREF apart
     - 1 uA at tt, 5 uA at every corner
     - 0.135 uA
     - 0.001 uA
     - 0.367 uA
     - sleep
   * - IREF in sleep (reported)
     - none
     - 5.23 uA
     - 5.14 uA
     - 5.27 uA
     - sleep
   * - VOUT in sleep, 20 to 40 us after the hold, no load
     - 50 mV
     - below 1 uV
     - below 1 uV
     - 20 uV
     - sleep
   * - Wake: VOUT within 1% of final from pd falling, 1 mA
     - 8 us
     - 4.83 us
     - 4.97 us
     - 4.75 us
     - wake
   * - Wake: VOUT peak over calibration, sleep and wake
     - 1.32 V
     - 1.264 V
     - 1.213 V
     - 1.283 V
     - wake
   * - Wake: error at 1 mA, and code against the code before sleep
     - ±4 mV, same code
     - +0.012 mV, same code
     - +0.245 mV, same code
     - +0.010 mV, same code
     - wake
   * - Wake at 2.1 V: VOUT while VIN is below the trip, and error once VIN returns
     - 50 mV, ±4 mV
     - below 1 uV, +0.010 mV
     - below 1 uV, +0.244 mV
     - 18 uV, +0.010 mV
     - wake_low_vin
   * - DVDD lost while regulating, RST_N falling with it: pass gate within 0.1 V of VIN, from the start of DVDD's fall
     - 2 us
     - 0.53 us
     - 0.95 us
     - 0.56 us
     - dvdd_loss
   * - DVDD lost: VOUT peak, and error after the calibration that follows DVDD's return
     - 1.32 V, ±4 mV
     - 1.2009 V, +0.011 mV
     - 1.2011 V, +0.245 mV
     - 1.2013 V, +0.010 mV
     - dvdd_loss
   * - VOUT with VIN up and DVDD absent, no load, 20 to 40 us after VIN rises
     - 50 mV
     - not run
     - not run
     - 20 uV
     - dvdd_absent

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

The quiescent current at tt, excluding the load, is 51.1 uA (typical bench at 0.1 mA, with the bench reference current,
bias, amplifier, DAC, monitor, comparator, level shifters and the DVDD current of the kit buffers). The logic itself
is an Icarus model in these runs and draws no current there.

The largest voltage between two terminals of any sg13_hv device is 3.86 V in the typical run at fast (3.6 V,
105 C, extracted core), and up to 3.93 V at ff, 3.6 V and -40 C in the crossings run (doc/crossings.rst, the run
named there), against a drain breakdown of at least 5.3 V and a nominal supply of 3.3 V (SG13G2 Process
Specification, section 1). The largest values are edge kicks across the comparator's latch at the strobe, where
the latch's stack node mid1 falls below ground.

Nodes of pheldo do leave the rails. The typical and startup_en_high benches read every p+ diffusion against the
n-well it sits in (VIN, or DVDD for the level-down shifters and the inverters on the logic's side), and every node
against ground, each at the same time point as its rail. They print the largest excursion, the node and time of its
peak, and the total time during which any node is more than 0.1 V beyond its rail. Gates, n+ diffusions, resistors
and capacitors form no junction with a rail above them, so a node without a p+ diffusion is judged against ground
only. The figures below come from `signoff sim` of both benches at each corner on commit 7f3fe77 (extracted core).

.. list-table::
   :header-rows: 1

   * - Excursion (bench)
     - Limit
     - tt
     - slow
     - fast
     - Node at the peak
   * - p+ diffusion above VIN (typical)
     - 0.3 V
     - 0.617 V, 4.26 us
     - 0.656 V, 5.38 us
     - 0.561 V, 3.79 us
     - vin_monitor's decision, 3 to 6 ns into the run
   * - p+ diffusion above VIN (startup_en_high)
     - 0.3 V
     - 0.622 V, 4.26 us
     - 0.657 V, 5.38 us
     - 0.565 V, 3.79 us
     - vin_monitor's decision, 3 to 6 ns into the run
   * - p+ diffusion above DVDD (typical)
     - 0.3 V
     - 0.120 V, 0.1 ns
     - 0.100 V, 0 ns
     - 0.096 V, 0 ns
     - mid of the comparator's level-down shifter, or cmp, at a strobe
   * - p+ diffusion above DVDD (startup_en_high)
     - 0.3 V
     - 0.112 V, 0.05 ns
     - 0.105 V, 0.01 ns
     - 0.096 V, 0 ns
     - cmp at a strobe, or mid of the vin_ok shifter as vin_ok rises
   * - Any node below ground (typical)
     - 0.3 V
     - 0.394 V, 0.76 us
     - 0.528 V, 0.77 us
     - 0.308 V, 0.07 us
     - vin_ok_stretch's clear_stack, as its latch clears
   * - Any node below ground (startup_en_high)
     - 0.3 V
     - 0.237 V, 1.32 us
     - 0.267 V, 0.77 us
     - 0.291 V, 0.36 us
     - clear_stack, or the comparator's mid1 at slow

Each cell gives the largest excursion and the total time beyond 0.1 V. The limit of 0.3 V is the project's rows
rail_above_vin, rail_above_dvdd and rail_below_ground for the typical bench, and the rows of the same names prefixed
startup_en_high for the other. At 105 C the kit's junction model passes under 0.1 nA through a drain up to 4 um
wide at 0.3 V forward, and 0.5 to 2 nA at 0.4 V (operating points of single hv devices with the ff models). The
rows on VIN are missed at every corner, and the typical bench's row on ground as well.

The peaks above VIN come before VIN is applied, since the benches hold VIN at 0 V for the first 3 us. VREF
steps to 1.2 V at time zero and couples through the gates that it drives into the supply monitor (decision,
gain_source and mirror) and the amplifier output (out), and the ramp of DVDD in the first microsecond lifts the
level-down shifters' inputs (decision_hv, vin_ok_st_hv and dvdd_lost_hv). The drains of the pmos devices on these
nodes, p+ in the VIN n-well, are then forward biased, by up to 0.66 V at decision for about 0.2 us, and by 0.14 to
0.41 V at the others until VIN passes them, 2.2 to 5.4 us into the run. With VIN at 0 V the junctions return the
coupled charge to VIN, at fast with tens of nanoamperes at decision's peak. Once VIN is up, no p+ diffusion rises
more than 0.16 V above it (the level-up shifters' weak node at their edges, for under 5 ns in a run). Nodes
without a p+ diffusion stand above VIN before it rises as well. In startup_en_high at the three corners on the same
commit with every node listed, the VREF, IREF and DVDD pins and the inputs from the logic are up to 1.32 V above
VIN until it passes them 5.3 to 7.4 us into the run, and the bias block's ncopy, the n+ drain of the IREF mirror's
copy, floats up to 2.8 V in the first 0.1 us as the bench's IREF source charges the mirror.

Below ground, the n+ diffusions of hv nmos devices are forward biased to the substrate where edges kick a node
between two devices that are both off. In repeat runs of both benches at the three corners on the same commit,
with every node listed, these are vin_ok_stretch's clear_stack, 0.20 to 0.53 V for 2 to 15 ns as its latch clears,
the comparator latch's stack nodes mid1 and mid2, 0.16 to 0.27 V, which stay beyond 0.1 V for up to 0.5 us in a run
after the strobes, and the level-up shifters' latch nodes node_a and node_b, up to 0.26 V for under 3 ns at their
edges. With EN high before VIN, bias_en's shifter holds its node_a 0.12 to 0.15 V below ground for up to 0.56 us as
VIN starts to rise, and the comparator's other nodes and the outputs on the DVDD side fall up to 0.17 V for under
1.5 ns. The deepest fall, 0.53 V at slow, comes at -40 C, where the kit's model passes about 10 pA through a 1 um
drain. At fast, no node falls more than 0.31 V below ground.

The drawn core (error amplifier and trim DAC) is 23,371 um2 (bounding box of the layout that `make layout` draws),
with zero DRC errors in the kit's KLayout deck and an LVS match (signoff/ea_core.toml in the same CI run).

.. image:: img/ea_core_layout.png

Logic
-----

pheldo_ctrl (rtl/pheldo_ctrl.sv) passes its self-checking bench and the reset test in Icarus with no failure and no
unknown output. Through the kit's OpenROAD flow (flow bench) at 2 MHz with a 5% derate it is 284 cells with 4,491 um2 of cell area (flow bench in the CI run), routed with
no violation, with a worst slack of 0.291 ns at the slow Liberty and 0.121 ns at the fast Liberty, both on hold.
The flow's KLayout check runs without the density rules, which hold for the whole chip after fill.

Not built
---------

The stretch PSRR of 35 dB is missed (28.4 dB at slow). The plan's budgets still missed are the 28 dB
PSRR at two crossings of the specification's ranges, the core's trim step of 0.45 mV at two crossings, the
stretcher's 1.2 us at one crossing and the CPU targets of the calibration, offset and model benches, each listed with
its figures in signoff/pending. The offset deck still stops with 'timestep too small' on some dies outside the CI
seeds and at three crossings, and the offset and model benches have not yet been run at the crossings in their
present form. Findings M2, N3, V2 and V3 of the design review (a model that predicts, the load release) are open,
and the dvdd_loss row does not yet fail when the detector's path to the hold is broken, as doc/design_review.rst
lists. The rows on the rise above VIN, which comes before VIN is applied, and the typical bench's row on the fall
below ground are missed (section Device voltage, current and area).
