Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading of the plan and the specification.
Each finding below was worked from the plan's numbers, before any simulation. The table gives the failing case, its severity, the fix
that the design carries, and the bench and figure that cover it. Rows R1 to R6 come from the first review and rows S1
and S2 from the second. Both cases of the second reading held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PSRR at 100 kHz and 1 mA. With direct Miller compensation and a loop near 1 MHz only the loop gain rejects
       VIN ripple, about 20 dB against the 25 dB of the specification.
     - serious
     - The loop bandwidth is set from PSRR: gm1/(2 pi Cc) near 2.9 MHz at tt with Cc of 5.4 pF (5.05 pF since
       case L2).
     - psrr bench, psrr_db at tt, slow and fast (row psrr); stability bench prints ugf_hz
   * - R2
     - Phase margin at 0.1 mA and 105 C once R1 is fixed. The light-load output pole sits near the loop's
       unity-gain frequency.
     - moderate
     - An rppd nulling resistor of about 8 kohm in series with the Miller capacitor adds a left-half-plane zero
       (9.4 kohm, bypassed by 0.6 pF, since case L2).
     - stability bench, pm_deg at 0.1, 1 and 10 mA and -40, 27 and 105 C at each corner (row phase_margin)
   * - R3
     - Trim DAC gate line at the slow corner. With 0.3 uA to charge a gate line shared by 95 units, bits 4 and 3 were
       decided on units far from their final current.
     - serious
     - The DAC diode is 32 units wide and carries 1.9 uA (1.4 uA since case L3), and the logic holds six settle cycles (3 us) before the
       search.
     - model bench (each die's calibration deck), dac_settle_pct at every corner over 20 seeds (row dac_settle), and error_mv (row
       output_error_trimmed)
   * - R4
     - Trim range at the lowest allowed LSB falls below the 11 mV range target.
     - moderate
     - The LSB window is 0.36 to 0.6 mV with a range of at least 11 mV each way.
     - model bench (each die's offset deck), lsb_mv, range_low_mv and range_high_mv at every corner
   * - R5
     - EN high while VIN ramps, or before DVDD. The search ran with the amplifier and comparator unpowered and the code
       ended at 0 or 63.
     - serious
     - vin_monitor gives vin_ok (trip 2.25 to 2.45 V, with hysteresis). The logic starts on the level of EN and the
       synchronised vin_ok, returns to holding when vin_ok falls, and the level shifters resolve to hold asserted and
       bias off without DVDD.
     - startup_en_high bench at every corner (rows startup_en_high_error and startup_en_high_ready); logic bench
       reset case with EN high from time zero (row logic_reset)
   * - R6
     - An hv device sees up to 3.6 V across two terminals at the fast corner, above the 3.3 V nominal of the models.
     - moderate
     - The sg13_hv devices are 3.3 V thick-oxide devices with a drain breakdown of at least 5.3 V, and no node is
       driven above VIN.
     - typical and startup_en_high benches print max_hv_volts; to be stated in the datasheet, which is not written
       yet (signoff/pending)
   * - S1
     - A code found at one temperature over-corrects at another. The input pair's threshold offset is constant in mV,
       while one LSB grows by about 1.3 times from -40 to 105 C. A 3-sigma die of 9 mV, trimmed cold and used hot,
       gains about 2.7 mV of error. No bench calibrated and measured at different temperatures.
     - serious
     - The input pair is 100 um2 a device, which cuts the offset sigma before trim to 1.7 mV (offset bench, 20
       seeds at tt, schematic). In the CI run the worst error with the code moved across temperature is 1.83 mV
       at slow (schematic).
     - temperature_drift bench: code found at -40 C and used at 105 C, and the reverse, 20 seeds at tt, slow and
       fast (rows trim_cold_to_hot and trim_hot_to_cold)
   * - S2
     - The open-loop amplifier output, left near a rail by one trial, has not crossed back before the next strobe.
       With tau near 0.6 us and 0.75 us to the strobe, a die that balances just above code 16 clears bit 4 and ends
       at 15.
     - serious
     - The logic asserts equalize in the first half cycle of every trial, and a small transmission gate in
       cal_switches shorts the amplifier output to the diode node, so every trial starts from balance and moves
       the right way.
     - calibration_code16 bench, a planted offset that puts the balance just above code 16 (row search_code16)

Review of the first landing
---------------------------

The first whole circuit was read again block by block and run at the crossings of the specification's ranges. Each
finding below was shown by a run, and each row names the repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The operating point of the calibration bench at slow (seed 7) converged only through ngspice's transient
       fallback, with singular matrices at a level shifter's internal node and the comparator's latch while VIN
       was 0 V. Every whole-circuit deck also needed gmin stepping because the load sink had a kink at 0 V.
     - moderate
     - Every whole-circuit deck starts with all supplies at 0 V and runs its transient with uic from the all-zero
       state, so no operating point is solved. The load sink is smooth at 0 V.
     - no whole-circuit log holds "Transient op", gmin or source stepping (calibration at slow, seeds 1 to 8, and
       every whole-circuit bench at each corner); the whole `signoff run` prints no fallback note for them. The
       offset bench, which became a die of the whole circuit for the model, takes two operating points during
       hold, and in the CI run of commit 70538a4 three of its 20 dies at slow (seeds 4, 5 and 15) reached them
       through the transient fallback, which signoff notes. With every latch input driven by the bench, the
       model bench ended on the calibration transient's code at those seeds, within 0.017 mV. The offset deck now
       reads the balance during hold in its transient and takes no operating point (case V1)
   * - L2
     - PSRR at 100 kHz and 1 mA was 27.8 dB at slow and 25.9 dB at the crossing of ss, 105 C and 2.5 V, under the
       plan's 28 dB, because only the loop gain at 100 kHz rejects VIN.
     - serious
     - Three changes were tried (doc/failures.rst, Supply rejection against phase margin). The design carries a
       5.05 pF Miller capacitor with a 9.4 kohm nulling resistor bypassed by 0.6 pF, which gives 28.4 dB or more at
       every corner with at least 55.2 degrees of phase margin and 12.3 dB of gain margin (extracted core). The
       crossings of ss, 105 C, 2.5 V and of ff with wcs passives stay under 28 dB and are listed as open.
     - psrr row at tt, slow and fast; psrr and stability in the crossings table; signoff/pending
   * - L3
     - The error after trim was +0.22 to +1.14 mV over 60 runs, always positive, because the search keeps the last
       code above the balance and the systematic term adds on the same side.
     - moderate
     - While hold is asserted, 1.5 DAC units (one unit and two in series) sink from the output side of the load, so
       the code found is about 1.5 LSB lower than the balance. This centres the residual and cancels the
       systematic term of about 2 LSB at tt. A current on the fixed side, present in calibration and in
       regulation alike, would only be trimmed away with the rest of the offset. The DAC's bias line carries 1.4 uA
       instead of 1.9 uA, so the LSB is 0.38 to 0.45 mV, with at least 11.7 mV of range on either side against an
       offset sigma of 1.6 to 1.7 mV (offset bench, 20 seeds at slow and fast, extracted core). The code-16 case is
       now planted with 14 extra units on the output side. In the CI run of commit ea3f0be the error after trim is
       -0.40 to +0.46 mV over the 60 dies of the model bench (extracted core).
     - output_error_trimmed and its stretch row; model bench (lsb_mv, range_low_mv, range_high_mv); core bench
       (row trim_step); search_code16
   * - L4
     - VIN falling from 2.5 V to 2.0 V within 1 us at 1 mA, ss and -40 C: the loop lost its headroom below the
       monitor's trip and VOUT reached 1.357 V for about 0.8 us before the synchronised vin_ok held the pass gate
       (brownout bench at slow, schematic core).
     - serious
     - In pheldo, the inverted vin_ok_hv and the level-shifted hold meet in a VIN-domain NOR that drives
       hold_hv_b, and hold_hv is an inverter after it, so the pass gate is held within a few gate delays of the
       trip. Deriving hold_hv from hold_hv_b makes the pull-up let go before the transmission gate's PMOS closes.
       In the CI run the peak is 1.2002 V at slow and the error after the new calibration 0.24 mV (brownout
       bench, extracted core).
     - brownout bench at tt, slow and fast (rows brownout_peak and brownout_error); crossings table
   * - L5
     - The whole CI run cost 120 CPU minutes, half of it the calibration transient at 60 s a run, over its 40 s
       target, with startup_en_high at 65 s against 60 s.
     - moderate
     - Enable and release come earlier and the runs end sooner after done, and the calibration saves fewer
       nodes. A looser step floor for small charges (chgtol) was tried and taken out again, because it stopped a
       fast supply dip at slow (doc/failures.rst). The codes are unchanged on the seeds compared and the errors
       moved by at most 0.01 mV.
     - README CPU table from the clean-clone CI run
   * - L6
     - The 100 pF load followed the capacitor corner, about 90 pF at fast and 110 pF at slow.
     - moderate
     - The load's side is scaled by the kit's capacitance per area (cap_carea), which gives 99.86 to 99.92 pF at
       every corner (load bench, `signoff sim` at tt, slow and fast).
     - load bench (AC at 1 MHz) at tt, slow and fast; stability and load_step rows at every corner
   * - L7
     - The Tian probe was tested only on loops that sense high-impedance nodes, so a swapped cross-term sign passed
       all four tests.
     - moderate
     - A test loop with 10 mS into 2 kohm on both sides of the break and poles at 100 kHz and 2 MHz has a known gain
       of 20 dB, a UGF of 905.7 kHz and 71.9 degrees of margin, checked within 0.05 dB, 1% and 0.5 degrees. The same
       case fails with a patch that swaps the cross term (it reads 21.6 dB).
     - tests/test_tian.py (two-sided loop and its swapped-term case)
   * - L8
     - max_hv_volts left out the comparator's internal nodes, the level shifters, vin_monitor and the compensation
       node, so it was not a bound.
     - moderate
     - The figure reads every terminal pair of every hv device at each time point, typed out by
       tools/gen_max_hv.py from the netlists, with the extracted core in place of its schematic. The compensation
       node touches no hv device. It reads 3.62 V at tt (typical, extracted core) and up to 3.93 V at ff, 3.6 V and
       -40 C in the crossings run (extracted core), across the comparator's latch between decision_hv and mid1.
     - typical and startup_en_high print max_hv_volts; tests/test_max_hv.py; crossings table

Review of the changed plan
--------------------------

The compensation, the VIN-domain brownout hold and the centring units changed the plan. One reviewer who had no
part in the design got only the specification and the changed plan, worked cases through it by hand and with
decks of its own (its own device sizes, not the project's netlists), and reported the findings below. The last
column says what the design's own runs show.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Response
     - Covered by
   * - C1
     - A dip that falls and rises at once (3.6 V to 2.0 V and back, 1 us each way) gives a monitor low pulse of
       about 0.4 us, shorter than a clock period, so whether the logic sees it and calibrates again depends on the
       clock phase, and between the monitor's release and the logic's hold the loop runs with VIN still rising.
     - serious
     - A short brownout bench was added at every corner. With the hold released as soon as the monitor
       recovered, its peak was 1.273 V at tt, 1.289 V at fast and 1.308 V at the crossing of ff with wcs passives,
       at the end of VIN's rise. The monitor's hold now lets go only 0.95 to 5.7 us after vin_ok_hv returns (a long
       pull-down into 1.35 pF, measured at the corners and at four crossings), so the logic's own hold is there
       first, and the peak is 1.207 V or less at tt, slow, fast and the crossings (`signoff sim` of the bench and
       of a scratch copy that prints the release delay). If the logic misses a short pulse, the regulator resumes
       with the code it holds, which is still valid. The latch that the reviewer proposes was therefore not built.
     - brownout_short bench at every corner (rows brownout_short_peak and brownout_short_error); crossings table
   * - C2
     - With DVDD lost while regulating, a cross-coupled level shifter keeps its last state, so hold stays released
       and the code switches open, an error of about 32 LSB.
     - moderate
     - Built with the power-down state. dvdd_detector, biased from VIN alone, sets dvdd_lost_hv once DVDD falls
       below about 0.7 V. It holds the pass gate through the hold NOR, turns the bias off, and reaches the logic as
       dvdd_lost once DVDD is back, which forgets the trim. With DVDD falling to 0 V in 1 us while regulating, the
       pass gate is within 0.1 V of VIN 0.40 to 0.95 us after the fall starts, VOUT peaks at 1.2024 V or less, and
       the calibration after DVDD returns ends within 0.245 mV.
     - dvdd_loss bench at tt, slow and fast (rows dvdd_loss_gate, dvdd_loss_peak and dvdd_loss_error)
   * - C3
     - The loop does not cross at gm1/(2 pi Cc): above the nulling zero the Miller branch is resistive, and at 10 mA
       the crossover lies between 4.5 and 18 MHz with the loop gain near 0 dB over a decade.
     - moderate
     - The stability bench prints the measured crossover and gain margin, and a project row now holds the gain
       margin at 10 dB or more at every load and temperature of the phase-margin row. The lowest is 12.3 dB (10 mA,
       -40 C, extracted core).
     - stability bench (rows phase_margin and gain_margin)
   * - C4
     - Phase margin at 0.1 mA and 105 C with bcs passives and 1 to 2 pF on the diode node may fall under 55 degrees.
     - moderate
     - The extracted core carries the drawn diode-node capacitance. Its lowest phase margin over the three corners
       and the five crossings, at 0.1, 1 and 10 mA and -40, 27 and 105 C, is 55.2 degrees (ss with bcs passives,
       0.1 mA, 105 C).
     - stability at every corner; crossings table
   * - C5
     - PSRR falls to about 27.4 dB at ss and 105 C because gm1 falls with temperature at constant tail current.
     - minor
     - Confirmed: 26.6 dB at that crossing (extracted core). Listed as open against the plan's 28 dB, with the
       specification's 25 dB met.
     - crossings table; signoff/pending
   * - C6
     - With the centring units the search reaches balances from 1.5 to 64.5 units, so at an LSB of 0.30 mV the low
       side of the range is only about 9 mV.
     - moderate
     - The measured LSB is 0.38 to 0.45 mV over the three corners, and the range is at least 11.7 mV on the high
       side (slow) against 6 sigma plus the systematic term of about 11.1 mV at the widest sigma (fast).
     - model bench at every corner over 20 seeds (lsb_mv, range_low_mv, range_high_mv); core bench (row
       trim_step)
   * - C7
     - The shift is a fixed number of LSB while the systematic term is a voltage, so the centring drifts over
       corners.
     - minor
     - In the CI run of commit ea3f0be the error after trim is -0.40 to +0.46 mV over the 60 dies of the model
       bench, inside the plan's ±0.75 mV.
     - model bench (rows output_error_trimmed and its stretch row)

Review of the second landing
----------------------------

The drawn core, the model, the flow and the datasheet were read and run again on a clean clone, with more corners,
seeds and stress cases than CI runs. M1, M2 and M4 are repaired, M3 and M5 in part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A VIN dip to 2.0 V and back, 1 us each way, during the search gives a monitor low of about 0.4 us. The logic
       read the raw vin_ok_hv, so its synchroniser saw the trip only at some clock phases, and the search could go
       on through the disturbance and end a code away with done asserted.
     - serious
     - vin_ok_stretch, between the monitor and the logic's level shifter, makes every low of vin_ok_hv at least
       1.66 us long at the three corners and the five crossings (1.69 to 2.47 us at tt, slow and fast,
       vin_ok_stretch block bench, schematic, commit e426d8f), so the logic always sees a trip.
       Its timer runs without the bias, so a low that starts at power-up, or in a sleep longer than about 3 us, has
       run out before the bias returns and delays neither the first calibration nor such a wake. With the dip at three clock phases during the
       bit-4 trial on the planted code-16 die, every search restarts (8 or 9 strobes) and ends on 16 within
       0.017 mV. With the stretcher bypassed the search misses the dip at one phase and ends on 15.
     - dip_in_search bench at tt, three phases (rows dip_error, dip_code and dip_restarted); row stretch_low;
       planted fault stretcher_bypassed
   * - M2
     - The model's systematic term and calibration gain are fitted to each die's own balance during hold, so
       model_agreement compares a search of operating points with the transient search of the same die.
     - serious
     - Only the die's error before trim and its bit weights, from its closed-loop staircase, enter its
       prediction. The systematic term, the gain during hold and the comparator's offset come from a nominal die
       at the same corner, which the model bench runs with the kit's library sections that draw no mismatch. The
       offset deck no longer reads the die's balance during hold. The model bench prints model_code beside code.
       In the CI run of commit dcaf058 the nominal die's terms were the same to the last digit on every seed of a
       corner, code_match was 0.75, 0.80 and 0.80 at tt, slow and fast, the mean difference of the errors -0.057,
       -0.071 and -0.075 mV, and model_agreement 0.556 mV at most.
     - model bench at tt, slow and fast over 20 seeds (rows model_agreement, code_match and model_error_bias);
       tests/test_model.py (a population of known answer and three planted slips of the systematic term)
   * - M3
     - The datasheet says that no node is driven above VIN, and reports 3.86 to 3.93 V across two terminals of an
       hv device with VIN at 3.6 V.
     - minor
     - The typical and startup_en_high benches print every p+ diffusion's rise above its n-well and every node's
       fall below ground, with the node at the peak and the time beyond 0.1 V, over the whole run and while VIN is
       on (tools/gen_rails.py). Before VIN is applied, VREF and DVDD lift p+ drains in the unpowered VIN well by
       up to 0.66 V (vin_monitor's decision, coupled through the gate of its VREF-driven pull-down), which the
       datasheet states. In the CI run of commit ea4102b, with VIN on, no p+ diffusion rose more than 0.155 V above
       its well, and the typical bench's deepest fall below ground was 0.39, 0.53 and 0.31 V at tt, slow and fast,
       at vin_ok_stretch's clear_stack as its latch clears, which misses the row's 0.3 V. Two capacitors on that
       node broke the nominal die's operating points (doc/failures.rst, Junctions forward biased at the rails).
       The sentence in the datasheet is corrected.
     - typical and startup_en_high at tt, slow and fast (rows rail_above_vin, rail_above_dvdd, rail_below_ground
       and the same rows prefixed startup_en_high, 0.3 V while VIN is on); tests/test_rails.py;
       signoff/pending (rail_below_ground)
   * - M4
     - The calibration bench reads its error 1.2 to 2.2 us after the release, and no row shows VOUT settled there.
     - minor
     - The calibration deck prints drift_uv, the change of the error from the first to the last 0.2 us of its
       reading window, and the model bench prints it for every die. In the CI run of commit ea3f0be the drift is
       at most 1.8 uV at tt and 1.9 uV at fast, and up to 64.2 uV at slow (seed 15), where hold is released about 1 us before the window and VOUT
       still rises. A scratch run of that die to 25 us read 185 uV in the window against 197 uV at 24 us. The row
       holds the drift within 100 uV, a quarter of the trim step.
     - model bench at tt, slow and fast over 20 seeds (row calibration_settled); tests/test_bench_measures.py on
       decks of known drift and on a run that stops inside the window
   * - M5
     - The offset bench stops with 'timestep too small' at one crossing and on 2 of 100 seeds at tt, and chooses its
       Newton options by the value of DVDD.
     - moderate
     - Partly repaired. The deck has one set of options at every corner and takes no operating point, and since
       the model reads the balance during hold from the nominal die, it ends with its staircase. Its release of
       hold at 4 us still stopped tt seeds 12, 51 and 73, and with no hold at all the staircase was unsettled at
       ss, 105 C and 2.5 V (crossings run of commit dcaf058). It now releases hold at 3 us, which ran those seeds
       and the 60 CI dies in scratch runs of commit e350f81 (doc/failures.rst, Timestep collapse in the offset
       deck). No run over many seeds or at every crossing has been made since.
     - signoff/pending (offset_convergence, crossings_model)

Review of the power-down plan
-----------------------------

The power-down plan was read once before any of it was built, by one reviewer who had the specification, the plan
and the built circuit. The plan was changed as each fix says, and the last column names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The wake sampled vin_ok once, 3 us after the bias turned on, from a monitor whose divider settles with a
       time constant near 1.9 us, so a wake at 2.5 V could read VIN low, or one at 2.1 V read it good.
     - serious
     - The divider is opened at its top by pd, with its capacitors left on the tap, so the tap rests at ground in
       sleep and every early reading is a low. The wake waits in WAKE for the synchronised vin_ok after its six
       settle cycles. The divider closes as soon as pd falls, and its resistors were halved, so that the tap
       crosses in time at 2.5 V (doc/failures.rst, Monitor start at a wake). A low VIN in sleep keeps the trim.
     - wake bench at tt, slow and fast; wake_low_vin bench (VIN at 2.1 V through the wake, rows
       wake_low_vin_vout and wake_low_vin_error)
   * - P2
     - The monitor's slow VIN-domain release (up to 5.7 us) also held the pass gate after every wake, with done
       high while VOUT was near 0 V.
     - serious
     - While the logic holds, a stack of two NMOS gated by vin_ok_hv and the logic's hold discharges vin_low_rc at
       once, so the slow release acts only when the logic is not holding. done rises two clock edges after the
       release, once VOUT is within 1%.
     - wake bench (rows wake_time and wake_done_vout)
   * - P3
     - With DVDD lost, or VIN up before DVDD, at 3.6 V and 105 C with no load, the pass device's leakage charges
       100 pF past 1.32 V, and a switch driven through a level shifter could default to off.
     - serious if it occurs
     - pass_stage holds an output switch driven by hold_hv in the VIN domain, on whenever the pass gate is held.
       With DVDD absent both the hold shifter's default and the DVDD detector assert hold.
     - dvdd_absent bench at fast (row dvdd_absent_vout); sleep bench (row sleep_vout)
   * - P4
     - A DVDD dip too short for the detector can upset the kept code, and the wake would trust it.
     - moderate
     - The logic keeps the complement of the code as a check word and runs the whole search at a wake whose code
       fails the check. The detector's flag forgets the trim.
     - logic bench: a bit of the code or of the check word flipped in sleep, and dvdd_lost while regulating, in
       sleep and in the wake, each force a search (row logic_bench)
   * - P5
     - The bias block's input diode is never switched, so IREF (5 uA) keeps flowing in sleep, five times the 1 uA
       target of the VIN current.
     - moderate
     - The sleep bench feeds IREF ahead of the ammeter in the vin pin and prints it apart. The datasheet states it
       and that the integrator may gate it in sleep.
     - sleep bench (rows sleep_current_typical, sleep_current and sleep_iref)

Review of the third landing
---------------------------

The power-down mode, the DVDD detector and the stretcher were read and run again on a clean clone, with cases of
their own at six corners that CI does not run. The table gives each finding and what the design now does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A clean-clone CI run took 86 minutes and 595 CPU minutes on 8 cores, because each die's calibration
       transient and offset deck ran twice and every deck used gear with reltol 1e-4.
     - serious
     - Each die is calibrated once, in the model bench, which the locked error rows, dac_settle and
       offset_settled read. The whole-circuit decks whose figures held under reltol 1e-3 run at it, and the
       calibration, offset and wake_low_vin decks keep 1e-4 (doc/failures.rst, Solver options of the whole-circuit
       decks). The clean-clone CI run of commit ea3f0be took 21 min 11 s and 145 CPU minutes on 8 cores, against 32 min 12 s and 218 CPU minutes for commit 9179606 on the same machine, both verdicts
       SIGNOFF PASS. That is under the 180 CPU minutes and 30 minutes of the plan, and over its aim of 120 CPU
       minutes: the model bench takes 110 of them.
     - README CPU table from the clean-clone CI run
   * - N2
     - The dvdd_loss bench pulled RST_N low while DVDD was still 0.78 V, so the logic's own reset held the pass
       gate through a working level shifter, and the row did not show the detector acting.
     - moderate
     - RST_N now follows DVDD down in the bench, as the output of a power-on reset supplied from DVDD would, and
       the gate is held 0.53, 0.95 and 0.56 us after DVDD starts to fall at tt, slow and fast (CI run of commit
       ea3f0be). With the detector's input to the hold gate cut in a scratch copy of pheldo, the same bench still held the gate after
       0.80, 1.59 and 0.73 us, inside the 2 us of the row: once DVDD falls below the logic's threshold the logic's
       reset, or the level shifter's default, holds the gate as well. The row therefore does not yet fail when the
       detector's path to the hold is broken. A bench with DVDD sagging to 0.4 V and staying there, which would
       leave the detector alone, stopped with 'timestep too small' at tt and slow and was not kept.
     - dvdd_loss at tt, slow and fast (rows dvdd_loss_gate, dvdd_loss_peak, dvdd_loss_error); signoff/pending
       (dvdd_loss_detector)
   * - N3
     - The 10 to 0.1 mA step's overshoot (90.3 mV at fast) has no row, and the wake bench's peak comes from the
       load falling below 0.1 mA before the sleep.
     - minor
     - A project row holds the overshoot at the undershoot's 150 mV at every corner. It reads 78.1, 72.0 and 90.3 mV at tt, slow and
       fast in the CI run of commit ea4102b. The datasheet
       states that the wake bench's peak (1.283 V at fast, at 16.18 us) comes as its load falls from 1 mA to zero
       between 15 and 16 us, below the specification's 0.1 mA, while the loop still regulates before the hold
       (signoff sim of the wake bench at fast on commit 19f0522).
     - load_step at tt, slow and fast (row overshoot); wake bench (row wake_peak)

Review of the changed verification plan
---------------------------------------

The plan's section on benches and corners, changed to answer N1, was read once by one reviewer with the
specification, the plan, the lock and the decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Operating points of the whole die failed outright or converged only by gmin stepping or ngspice's transient
       fallback, which leaves latches unsettled and which the model bench's log reader did not reject.
     - serious
     - The offset deck keeps its closed-loop staircase as a transient and takes no operating points. The balance
       during hold is read only on the nominal die, whose operating points converge after dynamic gmin stepping
       at tt, slow and fast, and one deck at each corner either converges or fails the run. A deck of the model
       bench fails when its log shows the transient fallback. In the CI run of commit dcaf058 all 60 runs of the
       model bench ran to their figures.
     - model bench at every corner and seed; tests/test_runs.py (a deck that reaches the fallback fails, one that
       converges directly gives its figure)
   * - V2
     - Each corner and seed is its own run, so the other seeds cannot supply the model's systematic term and gain.
     - serious
     - The model bench runs a nominal die at the same corner inside each seed's run: the header's library
       sections that draw mismatch are replaced by the same corner's sections without it. The kit's resistors and
       capacitors draw their mismatch inside their own subcircuits, where no parameter after the header reaches,
       so the sections are swapped rather than the mismatch parameters set to zero. The bench prints the nominal
       die's terms, which were the same to the last digit on every seed of a corner. A test runs an nmos, an hv
       nmos, an rppd and a MIM capacitor of the kit at two seeds, with the drawn and the nominal header.
     - model bench (nominal_cal_code, nominal_systematic_mv, nominal_gain, nominal_comparator_mv); make yield
       stops if the seeds' nominal dies differ; tests/test_runs.py
   * - V3
     - model_agreement cannot see a systematic term of the wrong sign or a missing one, which move the error by
       about one LSB.
     - serious
     - Two project rows on the same runs hold the model's equations: the mean of code_match over the 20 seeds at
       least 0.7, and the mean of the model's error less the transistors' within ±0.15 mV, at each corner. In a
       population of 20 dies of known code and error, the correct model matches every code, and the planted slips
       give code_match 0.55 (term doubled), 0 (wrong sign) and 0.45 (missing), with mean differences of +0.18,
       -0.40 and -0.22 mV.
     - model bench (rows code_match and model_error_bias); tests/test_model.py

Review of the cascode compensation
----------------------------------

The plan's change to cascode compensation was read once before the circuit was changed, by one reviewer who got
only the specification and the plan. It worked the loop at 0.1 and 10 mA, the start from hold and the load step by
hand and with small numerical models of its own, and reported the findings below. The last two columns say what the
design does and which run covers it. The figures there come from `signoff sim` on the schematic pass_stage and bias
with the extracted core, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A pmos buffer, or a buffer biased from VIN, carries VIN into the capacitor's current and gives back most of
       the gain in PSRR.
     - must
     - The buffer is an nmos with its gate diode and sink mirror on ground. PSRR at 100 kHz is 39.3, 38.9 and
       39.3 dB at tt, slow and fast.
     - psrr bench (rows psrr and psrr_stretch)
   * - C2
     - With the buffer's transconductance near the amplifier's, the capacitor's path turns resistive near the
       crossover and a complex pair sets a gain margin near 10 dB.
     - must
     - Seen in the runs (doc/failures.rst, Cascode compensation): the buffer alone at 10 uA left 4.4 to 6.3 dB. The
       design runs the buffer at 8 uA and puts 1.2 pF of the 5.4 pF straight from the gate to VOUT, which damps the
       pair. The lowest gain margin is 13.2 dB and the lowest phase margin 61.97 degrees at the three corners.
     - stability bench (rows phase_margin and gain_margin)
   * - C3
     - The buffer's current must be returned by a matched source of high output resistance, or the amplifier's
       gain and offset suffer.
     - must
     - An 8 uA pmos source with l = 8 um in bias, beside the other mirror outputs, returns it into the amplifier
       output. It is not cascoded. The nominal die's gain from the input to the comparator is 442 at tt, above the
       plan's 400.
     - model bench (nominal_gain, nominal_systematic_mv)
   * - C4
     - A difference between the buffer's sink and its return source that the calibration cannot see enters the
       error after trim.
     - must
     - The buffer's drain is on the amplifier output ahead of the transmission gate, so the search sees the
       difference. It is +66 nA on average with a sigma of 45 nA over 12 seeds at tt (about 0.45 mV of output
       sigma before trim), with the sink mirrored 1:2 from a long diode of its own.
     - model bench (rows output_error_trimmed, code_match and output_error_untrimmed)
   * - C5
     - With the drain ahead of the transmission gate, the gate's resistance sits inside the buffer's loop.
     - must
     - The loop benches include cal_switches with its transmission gate, so the margins above contain it.
     - stability bench
   * - C6
     - At the release of hold VOUT rises faster than the buffer's current can follow, the buffer cuts off and the
       loop runs without compensation, which the reviewer's model put at a 1.37 V peak for a 10 uA buffer.
     - must
     - The direct 1.2 pF stays across the pass device while the buffer is cut off, and no peak came near 1.32 V:
       at tt the buffer's source rose to 1.41 V at the release and VOUT peaked at 1.263 V in the wake bench and
       1.270 V in wake_low_vin. The cut-off shows instead as a sag: at slow VOUT fell to 1.12 V after its first rise
       and was within 1% 0.9 us after the release, so the calibration deck now reads from 1.2 us after the release
       (doc/failures.rst, Output low after the release of hold at slow).
     - brownout, wake, wake_low_vin and dvdd_loss benches (their peak rows); the model bench's calibration decks
       (row calibration_settled)
   * - C7
     - The load step should stay within its budget.
     - should
     - Undershoot 42.6, 37.4 and 52.2 mV and overshoot 38.7, 34.9 and 45.1 mV at tt, slow and fast, against 91.5 mV
       of undershoot before.
     - load_step bench (rows undershoot and overshoot)
   * - C8
     - A ring above the crossover can give a second 0 dB crossing that the phase margin at the first misses.
     - should
     - The stability bench sweeps to 1 GHz and takes the gain margin from every point past -180 degrees, so a late
       crossing shows as a negative gain margin, as it did in the second cut.
     - stability bench (row gain_margin)
   * - C9
     - With the bias off, the output switch pulls VOUT to ground and the capacitor drives the buffer's source
       about 0.85 V below ground.
     - must
     - A switch ties that node to ground whenever bias_on_hv is low. Its lowest level was -0.8 mV in the wake bench
       and -45 mV in the dvdd_loss bench at tt (scratch copies of the decks with the node saved).
     - rail rows of typical and startup_en_high at tt, slow and fast
   * - C10
     - The buffer's bias may take the quiescent current over the plan's 70 uA.
     - must
     - The buffer adds 13 uA (8 uA through the buffer, 4 uA for its sink diode, 1 uA for its gate). The
       quiescent current is 64.1 uA at tt.
     - typical bench (row quiescent_current)
   * - C11
     - A nulling resistor in series with the buffered capacitor lowers the buffer's zero.
     - should
     - The rppd nulling resistor and its bypass capacitor are gone.
     - stability bench
   * - C12
     - Capacitance from the pass gate to ground works against the gate's following VIN.
     - should
     - The pass stage is drawn, and its extraction puts about 5 fF from the gate to ground, 59 fF to VIN and 25 fF
       to VOUT. The psrr bench runs on it.
     - psrr bench on the extracted pass_stage (rows psrr and psrr_stretch)
   * - C13
     - The buffer's sink and return source add noise at the amplifier output.
     - should
     - Not mended: they are not degenerated, because the sink has only about 0.35 V at ss, 2.5 V and -40 C. The
       output noise estimate rose from about 95 to 152 uV rms at tt, and it has no limit.
     - noise bench (output_noise, reported)
   * - C14
     - The ports of pass_stage and bias change.
     - should
     - pass_stage takes bias_on_hv, out, i_sink and i_cascode, and bias gives i_sink, i_cascode and i_balance. The
       datasheet's port tables follow.
     - every bench that includes the blocks
