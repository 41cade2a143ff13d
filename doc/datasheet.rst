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

@SPEC_TABLE@

Error before and after trim
---------------------------

.. image:: img/output_error.png

@ERROR_TEXT@

Model
-----

@MODEL_TEXT@

Loop
----

.. image:: img/loop_gain.png

.. image:: img/psrr.png

.. image:: img/load_step.png

@LOOP_TEXT@

Typical run
-----------

.. image:: img/typical_tt.png

.. image:: img/search_tt.png

The typical run at tt ramps VIN, asserts EN, runs the search, and steps the load from 1 mA to 0.1 mA and from 0.1
to 10 mA in 2 us and back (`make typical`, extracted core). @TYPICAL_TEXT@

Device voltage, current and area
--------------------------------

@DEVICE_TEXT@

.. image:: img/ea_core_layout.png

Logic
-----

@LOGIC_TEXT@

Not built
---------

@NOT_BUILT@
