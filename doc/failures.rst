Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that the design now carries.
Every figure below comes from an ngspice simulation of the schematic, in the bench that the entry names.

False operating point in the closed-loop benches
   With the load modelled as an ideal 1 mA sink, the operating point of the closed-loop benches (offset, stability)
   at the fast corner settled with the
   pass device off and VOUT at -1.3 V. The sink pulled VOUT below ground, and the feedback-input switch to VREF then
   conducted from its source side. The benches now take the load as a sink that folds back below 0.1 V, as a real
   sink does, and the false state is gone.

Timestep collapse at the level shifters
   Whole-circuit runs stopped with 'timestep too small' at an internal node of level_up, always at a falling clock
   edge where the logic moved strobe or equalize. The output bridges of the logic had 100 ps edges. A smaller gmin did
   not help. With 500 ps bridge edges every run completes, and the kit's buffers behind the bridges still give the
   analog pins their own edges.

Outputs read as active in the operating point
   The logic's output bridges hold 0 in the operating point and for the first nanosecond, so the first cut started
   every whole-circuit run with hold released and code 0. Hold, equalize and code bit 5 now leave the logic inverted
   and pass an inverter cell, so the operating point reads idle.

Glitch on equalize
   An equalize pulse made by gating the clock with the trial flop glitched at the edge that ended the trial. Equalize
   and strobe are now gates of flop outputs only, with a flop that covers the half cycle after a trial is abandoned.

Monitor divider lag on a fast ramp
   In the vin_monitor block bench, without compensation the tap lagged by about 100 mV on a 1 V/us ramp, because each rppd leg carries
   about 0.26 pF of distributed capacitance, and the trip rose to 2.61 V. Capacitors across both legs of the divider
   fixed it.

Monitor decision with the bias off
   In the vin_monitor block bench, with no tail current, the monitor's input pair still resolved the divider against VREF through leakage, so
   vin_ok_hv was high with the bias off above the trip at tt and fast. The gain stage's pull-up is now fed only from
   i_mon, against a pull-down gated by VREF.

Monitor delay with wire loads
   Adding 5 fF wire loads moved the trip of the vin_monitor block bench on a 1 V/us ramp to 2.43 V at fast. The tail was raised to 0.75 uA, a
   reservoir capacitor was added, and the static trip was lowered to 2.30 V.

Slow start of the monitor
   The first bias of the monitor's gain stage loaded i_mon with 80 um2 of gate, and in the whole-circuit runs at tt
   the monitor took 1 us to start after enable. Smaller devices brought it to 0.6 us.

Slow whole-circuit runs
   The first runs of the calibration bench at tt took about 80 s of CPU each, because the transient's largest step defaulted to its
   5 ns print step. An explicit largest step of 50 ns halved the time points. Later, a calibration run at tt still
   took about 104 s on a single core, and its log showed that ngspice had lowered trtol from 7 to 1 for the whole
   circuit because of the logic's XSPICE devices. With `set xtrtol=7` in the decks that carry the logic, the same
   sample took 60 s with 3736 accepted time points instead of 6682, and printed the same error and code, with the
   DAC settling within 0.001%.

Slow corner run time
   At the slow corner a run of the calibration bench took about seven times as long as at tt with ngspice's default sparse
   solver. The KLU solver is now selected in every transient deck (`option klu`), and in the whole run of this
   build the slow calibration samples took about as long as those at tt. The cause inside the default solver was
   not looked into.

Temperature drift bench searched at 27 C
   The first temperature_drift bench set the temperature with `option temp`, then stepped the code with
   `alterparam` and `reset` for each trial. A reset reloads the circuit with the deck's own temperature, so both
   searches ran at 27 C and only the final reads were at -40 and 105 C. The code now goes onto the pin sources with
   `alter`, no trial resets the circuit, and the log shows each op at its intended temperature. At tt the worst
   cold-to-hot error over the 20 seeds went from 1.16 mV (a whole `signoff run` before the fix) to 1.53 mV
   (`signoff sim` after it).

Gmin stepping in every operating point
   Each op of the loop benches (offset at tt, seed 1) took about 730 iterations of gmin stepping from a zero start, about 1.8 s. Node sets
   on the loop's main nodes, released after the first iterations, bring an op to about 30 iterations with the same
   figures to within 1 uV.

Supply rejection against phase margin
   The first compensation (5.4 pF Miller capacitor, 7.8 kohm nulling resistor) gave 27.8 dB of PSRR at 100 kHz at
   slow and 25.9 dB at the crossing of ss, 105 C and 2.5 V, under the plan's 28 dB, with 60.2 degrees of phase
   margin at 0.1 mA. Three changes were tried, each with the psrr bench and the stability bench at 0.1, 1 and 10 mA
   and -40, 27 and 105 C, at the three corners and the five crossings (`signoff sim` on the schematic with the
   crossing corners added to a scratch configuration).

   1. Current-buffer return. The Miller capacitor was returned into the source of the output-side load transistor
      (src_out) instead of the pass gate. That node is not low impedance: the load transistor runs at 14 uA with
      0.15 mS, so src_out sits near 5 kohm, and above the output pole the 100 pF load turns the returned current into
      a resistive shunt rather than a capacitive one. The loop crossed near 37 MHz with negative phase margin at every
      load, for 5.4, 11 and 18 pF. A true common-gate buffer would need well under 150 ohm at 10 mA, so the
      return was dropped.
   2. A smaller Miller capacitor (3.75 pF). PSRR rose to 28.8 dB at the worst crossing, but the phase margin at 0.1 mA
      and 105 C fell to 47.8 degrees, because the light-load output pole (about gm of the pass device over 100 pF,
      near 2.7 MHz at tt) sits just above the crossover. A 30 uA bleed at the output brought it back only to 51.9
      degrees.
   3. A smaller capacitor with a larger nulling resistor, bypassed by a small capacitor. A larger resistor alone
      restores the light-load margin but flattens the loop gain at 10 mA, where the gain margin fell to 4.8 dB. A
      0.6 pF capacitor across the resistor shorts it again above about 28 MHz and raises the gain margin to 12 dB.

   The design now carries the third change, sized on the extracted core with the 100 pF load at every corner:
   5.05 pF, 9.4 kohm and 0.6 pF. PSRR is 28.9, 28.4 and 29.0 dB at tt, slow and fast, the lowest phase margin is
   55.2 degrees (0.1 mA, 105 C) and the lowest gain margin 12.3 dB (10 mA, -40 C). At the crossings of ss, 105 C and
   2.5 V and of ff with wcs passives at 3.6 V and 105 C it is 26.6 and 27.3 dB, above the specification's 25 dB but
   under the plan's 28 dB, and these two stay open in signoff/pending. The spread comes mostly from the capacitor
   corner (±10% on the Miller capacitor) against the transistor corner of the input pair's transconductance.

Cascode compensation
   The Miller compensation above left PSRR at 28.4 dB at slow, under the 35 dB stretch row, because the capacitor
   ties the pass gate to VOUT and only the loop gain rejects VIN at 100 kHz. The capacitor was returned through a
   common-gate nmos buffer into the amplifier output, and four cuts were run before the present one (psrr bench at
   slow and stability bench at tt, 0.1, 1 and 10 mA and 27 C, schematic pass_stage and bias, extracted core).

   1. All of the 5.05 pF through a buffer biased at 4 uA. PSRR rose to 51 dB, but the buffer's transconductance set a
      zero near 3 MHz, above which the capacitor's path looks like a resistor. The loop crossed at 7 to 17 MHz with
      a phase margin of -9 degrees at 1 mA.
   2. The same with the buffer at 10 uA. The phase margin was 81 to 103 degrees, but the gain margin was 4.4 to 6.3 dB
      at 1 and 10 mA. Above the buffer's zero the pass gate and VOUT form two integrators in a loop, which rang near
      25 MHz.
   3. 4.2 pF through the buffer and 1.2 pF straight from the gate to VOUT. The direct part damps that ring, and the
      gain margin rose to at least 14.8 dB and the phase margin to at least 60.6 degrees at the three corners, for
      38.3 dB of PSRR at slow. Its bias stacked two diodes on one 2 uA line, with a small bottom diode in weak
      inversion. Over 12 seeds at tt the buffer's sink and the source that returns its current differed by 300 nA
      (sigma), and every 100 nA moves the output by about 1 mV before trim.
   4. The buffer at 3 uA, to shrink that difference. The gain margin fell to 11.5 dB at 1 mA and the phase margin to
      52 degrees at 0.1 mA, so this cut was dropped.

   The design now carries the third cut with the buffer at 8 uA, a sink mirrored 1:2 from its own long diode
   (l = 8 um), a narrow diode of its own for the buffer's gate that puts its source near 0.35 V at ss, 2.5 V and
   -40 C, and the 8 uA return source in bias beside the other mirror outputs. Over the same 12 seeds the two 8 uA
   paths differed by +66 nA on average with a sigma of 45 nA. PSRR is 39.3, 38.9 and 39.3 dB at tt, slow and
   fast, and 37.1 to 41.2 dB at the five crossings. The lowest phase margin is 61.97 degrees (fast, 0.1 mA) and the
   lowest gain margin 13.2 dB (fast, 1 mA, -40 C). The buffer's source node is tied to ground while the bias is
   off, because the output switch's pull on VOUT would otherwise drive it below ground through the capacitor.

Operating point by transient fallback
   At slow, seed 7 of the calibration bench, the operating point failed with singular matrices at an internal node
   of the equalize level shifter and at the comparator's latch, held only by off devices while VIN was 0 V, and
   ngspice fell back to a transient operating point. The load sink, tanh(max(v, 0)/0.1), also had a kink at 0 V that
   made every whole-circuit deck fail its direct solve. The decks now start from zero supplies with uic, and the
   sink is tanh(v/0.1).

Output rise during a brownout
   With VIN falling from 2.5 V to 2.0 V in 1 us at ss and -40 C, the monitor tripped near 2.11 V, but the pass gate
   was released to the loop until the synchronised vin_ok reached the logic. Below the trip the loop had no
   headroom, the gate fell with VIN and VOUT rose to 1.357 V (brownout bench at slow). vin_ok_hv now asserts hold in
   the VIN domain directly.

Kick at the release of hold
   The first version of the VIN-domain hold took hold_hv from a NAND and hold_hv_b from an inverter after it. At
   release hold_hv fell about 1 ns before hold_hv_b rose, so the pass-gate pull-up fought the transmission gate's
   PMOS. The amplifier output was kicked to 3.25 V and the comparator's o1 to 3.43 V at tt (typical bench). hold_hv
   is now the inverter after hold_hv_b.

Step floor for small charges
   With reltol=1e-4 ngspice also tightens its step floor for small charges tenfold, so every active clock edge of
   the search took about 100 time points. `option chgtol=1e-13` put the product back at the default 1e-17 C and
   cut the calibration's time points from about 3700 to 2050 with the same codes (24 s a run at tt instead of
   38 s). It was taken out again because a supply dip that falls to 2.0 V in 1 us and rises at once, run at slow
   with the dip at four clock phases, stopped ngspice with 'timestep too small' in two of them while vin_monitor's
   decision node crossed its threshold. With the default chgtol the same runs complete. A looser abstol (1e-11 A) or vntol
   (10 uV), each tried on two seeds at tt, left the run time and the figures unchanged. The calibration's run time
   now comes from the shorter idle and tail alone, 44 s a run at tt against the plan's 40 s, and stays open in
   signoff/pending.

Device probes on the extracted core
   The calibration bench read a DAC unit's current and the code-16 bench planted its offset on an input device by
   instance name, and the extracted core renames its devices, so both benches failed once the core was drawn. The
   DAC line is now read by a replica unit in the bench on the pheldo net i_dac, and the code-16 offset is planted
   by 14 extra units that sink from the core's src_out net.

Line transient after a short brownout
   A dip that falls to 2.0 V in 1 us and rises again at once (short brownout bench) let the monitor release the
   VIN-domain hold while VIN was still rising at 1.6 V/us, and before the logic's synchronised hold arrived. The
   loop could not follow, and VOUT rose to 1.289 V at fast and 1.308 V with ff transistors and wcs passives at
   3.6 V and 105 C (make crossings), 12 mV under the 1.32 V limit. The inverter that turns vin_ok_hv into the
   hold now pulls down through a 120 um long device into 1.35 pF, so the hold lets go 0.95 us (ff, -40 C, 3.6 V) to
   5.7 us (ss, 105 C, 2.5 V) after the monitor recovers, and the peak is at most 1.207 V.

Mismatch drawn differently in the offset bench
   The offset bench first held bias, ea_core, cal_switches and pass_stage as separate instances, while the
   calibration deck holds them inside pheldo beside vin_monitor, the comparator and the level shifters. ngspice
   draws the kit's mismatch in netlist order, so seed 2 was a different die in the two decks, and a model fed from
   the offset bench could not be compared die by die with the calibration. The offset bench now instantiates pheldo
   first, as the calibration deck does, and drives its logic pins from the bench. At tt, seed 2, the operating
   points of the search then end on code 25 with -0.089 mV, and the calibration transient on 25 with -0.095 mV.

Operating points of the whole circuit
   The whole analog circuit in one operating point failed outright from zero (a floating node in the hold stack),
   and with nodes set for every latch most points still went through gmin stepping or the transient fallback, up to
   5 minutes a die at slow. Newton options by corner (a 1 Tohm shunt on every node, or 2000 iterations at -40 C)
   brought most dies to 7 to 13 s, but in two CI runs one die at tt failed outright each time, a different one
   for each setting. A dc sweep of the code and a search of all six trial codes during hold were tried and dropped,
   because every railed point took gmin stepping. The closed loop is now a transient from the all-zero state through
   a staircase of the eight codes, which converged on every die tried, and the operating points are kept for the
   two codes that bracket the balance during hold. Two faults of the fixture stopped that transient at slow: the
   load's kink at 0 V (now a smooth tanh), and the node sets, which ngspice applies as the transient's start under
   uic (now scaled by hold, so that they are zero in the closed-loop transient). With the loop closed from time
   zero, one die at tt still stopped at 2.5 us on the reference node, and with a 0.5 ohm VIN source one die at fast
   stopped at the release of hold. The fixture now starts in hold, as the regulator does after enable, releases it
   at 4 us, and drives VIN without a source resistance. All 60 dies of the CI seeds then ran to the end, at 27 s of
   CPU a die with eight at once, and the drift over the last 0.6 us before two readings was at most 6.1 uV.

Monitor start at a wake
   The first cut opened the monitor's divider whenever the bias was off. Its tap then started from ground at every
   enable as well as at every wake, and at slow it crossed VREF 4.3 us after the bias came on, so the first
   calibration at slow had not finished when the calibration bench read its error. At a wake at slow the tap crossed
   5.8 us after pd fell, and VOUT came within 1% about 7.5 us after pd fell, against the 8 us target (scratch decks
   of the wake bench with the monitor's nodes saved, `signoff sim` at slow, extracted core). The divider is now
   opened by pd itself, through its own level shifter, so it stays closed while EN is low and closes as soon as pd
   falls, ahead of the logic's synchroniser. Its resistors were halved (about 2 uA at 3.3 V), which halves the time
   constant with the compensation capacitors. The same scratch deck then read the monitor's rise 2.9 us after pd
   fell and a wake of 4.96 us at slow. The trip is 2.30 V rising and 2.21 V falling at tt, slow and fast (vin_monitor
   block bench).

Stretcher timer from the bias
   The first stretcher timed its minimum low with a copy of the monitor's bias current, so the timer ran only while
   the bias was on. At enable the monitor reports VIN good about 0.6 us after the bias starts, while the timer needed
   1.4 to 1.6 us, so every first calibration would have been held up by about 1 us, and every calibration run in CI
   with it. The timer's sink then became a long device on VIN (0.3 um by 120 um into 1 pF), which also runs while
   the bias is off, so a low at power-up or in sleep has run out before the bias returns. A first try of that sink
   on the 0.1 pF timer capacitor gave lows of only 50 to 270 ns for 20 to 160 um lengths (scratch deck, tt, slow and
   fast), because the long device still carries several hundred nanoamperes. With 1 pF and 120 um the block bench
   reads 1.98, 3.18 and 1.78 us at tt, slow and fast. The sink current falls with VIN, so during a dip to 2.0 V the
   timer runs longer, which moved the logic's vin_ok 0.28 us behind the monitor in the brownout bench at slow. The
   sink is now a resistor (Stretcher low over the corners).

Reading window of the brownout bench
   In the brownout bench at slow the new calibration released hold 0.5 us later than before, because the stretcher
   outlasted the 2.0 V dip (see above) and the synchroniser then caught the next clock edge. The bench read the
   error 31 to 32 us into the run, 0.75 us after the release, where VOUT was still settling, and printed -0.794 mV. The
   run now ends at 33 us and reads from 32 to 33 us, 1.75 us after the release at slow, as the calibration bench
   reads 1.25 to 2.25 us after its release.

Pull-up of the DVDD detector
   The detector's first pull-up was a chain of five 100 um long PMOS with grounded gates, about 60 nA from VIN. With
   DVDD absent the sense node rose so slowly that the flag had not set 6 us after VIN came up, and the run with DVDD
   absent at tt stopped with 'timestep too small' at node dvdd at 6.35 us. The pull-up is now a PMOS gated by DVDD
   behind a diode, which draws 72 nA at tt and 184 nA at fast with DVDD present and strengthens as DVDD falls, and a
   small capacitor from VIN lifts the sense node while VIN rises with DVDD absent (dvdd_detector block bench).

Timestep collapse in the stretcher
   With 2 fF on the node between the timer's switch and its sink, ngspice stopped with 'timestep too small' just as
   the stretcher's latch cleared. The node then carried 10 fF. The sink is now a resistor whose lower end is driven
   from the latch (Stretcher low over the corners), and that node carries 5 fF.

Done while VOUT was at ground
   done rose at the clock edge that released hold, so at every wake it was high for about 0.6 us while VOUT was still
   near 0 V (wake bench at tt, done at 29.75 us with VOUT at 0 V). done now rises two clock edges after the release,
   and the wake bench reads VOUT at 99.99% of its final value when done rises at tt.

Timestep collapse at power-up, slow seed 5
   In the first whole CI run with the power-down mode, the calibration deck at slow, seed 5, stopped with 'timestep
   too small' at 0.41 us, with VIN near 1.0 V and DVDD already at 1.08 V, in the calibration bench and in the model
   bench alike. The nodes still moving at that step were the comparator's NAND latch (decision_hv, hold_b and
   mid1), resolving its state while VIN rose. The new blocks had been placed ahead of the core and the comparator in
   pheldo, and ngspice draws the kit's mismatch in netlist order, so every seed had become a different die from the
   earlier runs. hold_b, the latch's second node, carried no wire load. It now carries
   5 fF, and the power-down blocks and gates follow every earlier device in pheldo and vin_monitor, so that a seed
   draws the same values as before for the core, the bias and the monitor. The output switch in pass_stage still
   precedes the comparator, whose draws therefore moved by one device. All 20 seeds of the calibration bench at slow
   then ran to the end (`signoff sim`, extracted core).

Time reversal in the cosimulation during a VIN dip
   The second whole CI run with the power-down mode refused two of the three runs of the dip_in_search bench at tt,
   because the Icarus shim of d_cosim printed 'time reversal (8.998944e-06->8.998396721e-06)', and the crossings run
   showed the same at ff, 105 C and 2.5 V (a step back of 0.16 ns). ngspice had rejected a time point after the
   logic had run to it, near a falling clock edge that strobes the comparator while VIN rose through the monitor's
   trip. The shim reports a step back only when it exceeds one tick of the simulation's precision, which the logic's
   timescale set to 1 ps. Both modules now keep a precision of 1 ns, far finer than the 2 MHz logic needs, and the
   three phases at tt ran to the end with the same codes and errors as before (16 and 0.017 mV). The calibration at
   tt and the code-16 search printed the same figures as with 1 ps.

Each die calibrated twice in CI
   A clean-clone CI run of commit 9179606 on this machine took 32 min 12 s and 218 CPU minutes (8 cores, while
   scratch decks also ran). Summed over each bench's runs, the model bench took 94 minutes, the calibration bench 53
   and the offset bench 32: every die of the mismatch set ran its calibration transient and its offset deck twice,
   once in its own bench and once in the model bench. The locked error rows, dac_settle and offset_settled now read
   the model bench, which runs each die's offset deck and calibration deck once and prints the figures of both.
   The calibration bench no longer runs in CI, and the offset bench runs once, at tt, for trim_lsb.

Operating points during hold in the offset deck
   The offset deck bracketed each die's balance during hold with operating points of the whole die, with a 1 Tohm
   shunt on every node at tt and fast and none at slow, chosen by the value of DVDD. In the CI run of commit
   9179606, slow seed 17 reached both points only through ngspice's transient fallback and printed a difference of
   247.4 mV where the converged point gives 54.1 mV. Run again from the same codes, one shunt at every corner did
   no better: with none seed 17 fell back, with 1 Tohm slow seed 7 fell back (401.3 mV against 43.1 mV), and with
   100 Gohm all 60 final points converged, but the first point of slow seed 17, one code lower, still fell back
   in the next CI run (ngspice's gmin and source stepping failed there with 100 Gohm, 10 Gohm, 100 steps or a
   higher iteration limit). The operating points are gone: the deck stops its transient at 16.4 us, asserts hold
   and steps the code through five codes around the predicted balance, 1.2 us each with equalize over the first
   0.25 us, and reads the difference over the last 0.1 us of each. A deck of the model bench whose log shows the
   transient fallback now fails.

Solver options of the whole-circuit decks
   Gear with reltol 1e-3 was tried in every whole-circuit deck and in the offset deck's transient, and each figure
   of the next CI run (commit 6f97f13) was compared with the run of commit 9179606 at reltol 1e-4, corner by
   corner and seed by seed. The typical, startup_en_high, calibration_code16, brownout, brownout_short,
   dip_in_search (three phases), sleep, dvdd_absent and wake decks kept every code and every error to 0.001 mV, and
   every figure with a limit moved by less than a tenth of its margin. The largest moves of figures with no limit
   were 0.137 V of max_hv_volts (startup_en_high), 0.67 mV of the typical run's undershoot and 1.1 mV of the ramp
   peak in sleep. These decks now run at reltol 1e-3. Three did not pass and keep reltol 1e-4:

   - calibration: 58 of the 59 dies that reached it (slow seed 17 stopped earlier, in the offset deck) kept their
     codes and errors to 0.001 mV, but tt seed 3 ended on code 31 instead of 32, and its error moved from 0.218 to
     -0.358 mV;
   - wake_low_vin: the run at slow stopped with 'timestep too small' at 35.55 us, as VIN returned from 2.1 V;
   - offset: at reltol 1e-3 its transient stopped with 'timestep too small' on 2 of 100 dies at tt (below).

   dvdd_loss was compared at both settings with its new reset (gate held 0.531, 0.950 and 0.565 us at reltol 1e-4
   against 0.528, 0.949 and 0.564 us at 1e-3, the same codes and errors) and runs at 1e-3. The planted faults
   were run again in that CI run and each was caught.

Timestep collapse in the offset deck
   The offset deck's transient starts from zero supplies, and on some dies ngspice stopped it with 'timestep too
   small' at the release of hold (4.003 us), and, since the deck reads the balance during hold in the same
   transient, also as hold or equalize switched there. Each change of options or of the fixture moved the failures
   to other dies. Over 100 seeds at tt, with the closed-loop staircase alone: at reltol 1e-3 with DVDD behind
   0.5 ohm, seeds 20 and 45 stopped at node dvdd; with DVDD driven directly, those two ran and seeds 11, 29, 79 and
   93 stopped at vref, either at the release of hold or near 0.7 us as VIN passed the monitor's trip (itl4=100 did
   not help, and reltol 1e-4 brought three of them through but not seed 29); with a 100 Gohm shunt on every node as
   well, those four ran but 9 of 100 seeds stopped, and 6 of 100 runs at the five crossings, all at ff, -40 C and
   3.6 V. With the balance read during hold, at reltol 1e-4 and DVDD behind 0.5 ohm (commit ea3f0be), 6 of 100
   seeds at tt stopped (34, 49, 51, 54, 66 and 73: two at the release of hold, four as hold or equalize switched
   during hold), none of the 20 CI seeds at slow and at fast, and 6 of 100 runs at the five crossings, 20 seeds
   each: 4 at ff, -40 C and 3.6 V together with its unseeded die, 1 at ss with bcs passives and 1 at ff with wcs
   passives, none at the other two. Edges of 100 ns on the bench's logic pins brought three of five such dies
   through and stopped slow seed 1, and DVDD driven directly with 1 pF on VREF's pin stopped fast seed 13, both CI
   dies. The deck keeps reltol 1e-4, DVDD behind 0.5 ohm and 10 ns edges, which ran all 60 CI dies, and the
   failures at other seeds and at the crossings stay open in signoff/pending (offset_convergence). Once the die's
   balance during hold moved to the nominal die, the deck ended with its staircase, and seeds 34, 49, 54 and 66 ran,
   while 51 and 73 still stopped at the release of hold at 4 us, as did tt seed 12 in the CI run of commit ea4102b.
   Starting with hold released ran all three, but the crossings run of commit dcaf058 then found every staircase at
   ss, 105 C and 2.5 V unsettled by 9 to 76 mV, because without the logic's hold the monitor's slow release of its
   own hold delays the start. The deck now releases hold at 3 us. In scratch runs of the offset deck this ran tt seeds
   12, 51 and 73, three dies at that crossing (settled within 5.3 uV), and all 60 CI dies of commit dcaf058, whose
   error before trim moved by under 0.2 uV.
   With the cascode compensation and the drawn pass stage and comparator, the CI run of commit 7d0cd87 stopped the
   deck at node dvdd during the release (3.0 to 3.1 us) on seven dies at tt and ff, and a 10 ns edge had already
   stopped tt seed 14 in a scratch run. A 100 ns edge brought seed 14 through but not the others. The die fixture
   now decouples dvdd with 50 pF behind its 0.5 ohm. In scratch runs of those decks with the 100 ns edge, 2 pF
   brought five of the seven through (tt seeds 1, 2 and 7, ff seeds 10 and 18) but not a die at ff, -40 C and
   3.6 V, and 50 pF ran all of them. The next CI run (commit bdd7222), with 50 pF and the 100 ns edge, stopped five
   other tt dies (seeds 1, 4, 9, 14 and 19) in the middle of the edge, and all five ran with the 10 ns edge, which
   the deck now uses again. The nominal deck at ff, -40 C and 3.6 V still stopped at dvdd as its hold was
   released, with either capacitance and either edge.

Output low after the release of hold at slow
   In the model bench's calibration decks at slow (commit 0e104ab, 18 dies) the error after trim read -2.9 to
   -4.7 mV, against +0.07 to +0.47 mV from the same dies' offset decks, and the reading window drifted by 23 mV.
   VOUT rose to 1.19 V within 0.2 us of the release and then fell to 1.12 V. The output's rise drives the buffer's
   source up through the 4.2 pF capacitor and cuts the buffer off until its 8 uA sink has pulled that node back,
   about 0.6 us at ss, 2.5 V and -40 C, and meanwhile the 8 uA return source lifts the pass gate. VOUT was within
   1% of its final value 0.9 us after the release, and the window began 0.7 us after it. A diode from the buffer's
   source to ground shortened the cut-off (error -0.05 mV, drift 42 uV with 10 by 1 um), but it leaked about
   400 nA at ff and 105 C, where that node sits at 0.43 V, and moved VOUT by 4.3 mV. The reading window now opens
   1.2 us after the release, after done, and the calibration decks run to 16 us. At slow three dies then read
   +0.07, +0.46 and -0.02 mV with under 11 uV of drift (commit 2bb2cef).

Timestep collapse at the monitor's trip with the drawn pass stage
   With the pass stage simulated from its layout, brownout and brownout_short at tt stopped with 'timestep too
   small' at 15.98 us and dip_in_search at its phase 0.33 at 9.69 us, each as the monitor tripped and the
   VIN-domain hold's set pmos charged its 1.35 pF within about 12 ns (CI run of commit 7d0cd87). The same decks ran
   with the schematic pass stage, with its 60 extracted fingers merged into one device, or with their junction
   areas taken out, so the step itself, not a fault of the layout, is what the solver could not follow. The set
   pmos was made 2 um long in place of 0.45 um, which charges the capacitor over tens of nanoseconds, and in scratch
   runs at tt brownout then ran past the trip and brownout_short and the dip phase ran to the end. The next CI run
   (commit bdd7222) then stopped brownout and brownout_short at slow and fast and wake at fast in the same way. Those
   four decks ran to the end with the pass stage's parallel fingers merged into one device each (errors 0.157,
   0.263, 0.156 and 0.263 mV, wake time 4.91 us). The benches of the regulator therefore simulate the pass stage
   from a netlist that tools/merge_fingers.py writes from Magic's: the 83 fingers become 10 devices of the same
   total width, with their junction areas summed and every capacitance kept. The longer set pmos stays. In the
   loop benches the merged netlist gave 61.09 degrees of phase margin and 52.7 mV of undershoot at fast, against
   64.19 degrees and 46.9 mV with Magic's fingers and 61.97 degrees and 52.2 mV with the schematic.
   With the merged netlist, though, a sweep of the whole-circuit benches at their corners and phases (`signoff
   sim`, 8 at once) stopped brownout, brownout_short and wake at fast at 3.19 us, during start-up, and wake_low_vin
   at tt at 14 us. A merge that summed the junction areas without regard to the fingers' orientation had run the
   same fast decks to the end, so these stops follow the solver's path rather than the circuit. Each of reltol
   1e-4, a 10 ns step limit and a 1 Tohm shunt on every node (rshunt) took brownout at fast through the start. The
   whole-circuit decks now set rshunt=1e12, which adds about 1 nA over all nodes at 3.6 V.

Recalibration read on a glitch of done
   With RST_N falling together with DVDD in the dvdd_loss bench, done passed 0.6 V a second time while DVDD
   collapsed, and the bench, which read the recalibration at the second rise of done, printed recal_us of -6.5 us at
   tt (`signoff sim` at tt, slow and fast, extracted core). It now reads the first rise of done after DVDD returns at
   16 us, 14.75 us after it at tt in the CI run of commit ea3f0be.

Junctions forward biased at the rails
   The rail excursion measure of the typical and startup_en_high benches (`signoff sim` at tt, slow and fast on
   commit 7f3fe77, extracted core) found p+ drains in the VIN n-well up to 0.66 V above VIN, and n+ drains up to
   0.53 V below ground. The first come before VIN is applied. VREF steps to 1.2 V at time zero and couples into
   vin_monitor's decision node through the gate of its long pull-down while VIN is still at 0 V. The junctions then
   return coupled charge into an unpowered VIN well, and the rows now hold the excursions from VIN reaching 95% of
   its highest value, while the benches print the whole run as well. With VIN on, no p+ diffusion rose more than
   0.16 V above its well. The second are kicks on vin_ok_stretch's clear_stack, the node between the two devices of
   its clearing gate. When vin_ok_hv returns after the timer has run out, reset_b and the latch fall within about
   2 ns, and both devices turn off into that node. Two capacitors on it were tried (commit 7267c62 of the
   stretcher). 14 fF of MIM took the typical bench's figure from 393, 528 and 308 mV to 330, 275 and 274 mV at tt,
   slow and fast, but the nominal die's operating points during hold then reached the transient fallback at slow,
   with the node singular at DC. An nmos gate of 4 um by 2 um kept tt, slow and fast converging but not the
   crossing of ss with bcs passives, where the node without a capacitor converges. Neither is kept, and the row
   rail_below_ground stands in signoff/pending. The stretcher's block bench, whose vin_ok edges come from its own
   drivers, reads only 85 mV there.

Closed loop of the nominal die by operating points
   The nominal deck first read the closed-loop error of the two codes around the balance by operating points
   with hold released. At tt, slow and fast every one fell to the state with the pass device off (VOUT at 0 V),
   after ngspice's transient fallback, because the die's node sets are scaled by hold and stand at zero with it
   released. The deck now runs a 3.4 us transient from the hold state of the balance's operating point. A first
   version of it started from VIN and DVDD at 0 V, since their sources ramp from zero in the fixture, and at slow
   VOUT had not started after 5 us. The deck now holds both supplies steady through the transient. Each reset of
   the netlist between operating points took several seconds of parsing, so the codes are set by altering the
   code sources instead.

Stretcher low over the corners
   With the long device on VIN as the timer's sink, the shortest stretched low was 1.13 us at ff, -40 C and
   3.6 V, under the plan's 1.2 us, and the longest 4.40 us at ss, 105 C and 2.5 V, because the sink current and the
   done inverter's threshold both follow VIN. Three timers were tried in the vin_ok_stretch block bench at the
   eight corners (`signoff sim` with the crossings, schematic). The figures are low_short_us, which low_mid_us
   matched within 1 ns in every run.

   - First, an rppd resistor of 1.44 Mohm below the old switch, into 1.95 pF (cap_cmim of 36 um by 36 um). The
     switch then worked as a source follower and limited the current at 2.5 V, so slow read 2.87 us, and the run
     at ss with bcs passives stopped with 'timestep too small' as the latch cleared. Dropped.
   - Second, the switch moved below the resistor, to ground. Every corner ran, from 1.66 to 2.65 us. Kept.
   - Third, the done inverter's pmos narrowed from 2 um to 1 um. Over pmos widths of 0.5, 1, 2 and 4 um the
     longest low was 1.61, 1.50, 1.59 and 1.75 times the shortest. The resistor was then cut to 1.23 Mohm, so
     that the longest low ends before the bench's 3 us low does and delay_long_us stays near zero. Kept.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Long device (commit 5375fe9)
        - First
        - Second
        - Third (commit e426d8f)
      * - tt
        - 1.98
        - 2.06
        - 2.10
        - 2.07
      * - slow
        - 3.18
        - 2.87
        - 2.65
        - 2.47
      * - fast
        - 1.78
        - 1.57
        - 1.66
        - 1.69
      * - ss, 105 C, 2.5 V, wcs
        - 4.40
        - 2.70
        - 2.52
        - 2.43
      * - ff, -40 C, 3.6 V, bcs
        - 1.13
        - 1.66
        - 1.75
        - 1.74
      * - ff, 105 C, 2.5 V, bcs
        - 2.83
        - 1.68
        - 1.69
        - 1.66
      * - ss, -40 C, 2.5 V, bcs
        - 2.59
        - stopped
        - 1.80
        - 1.67
      * - ff, 105 C, 3.6 V, wcs
        - 2.19
        - 2.36
        - 2.44
        - 2.49

   The whole-circuit benches showed two more faults of the third timer as first built. With the timer recharged
   from the latch, in brownout_short at slow the timer crossed the done threshold so slowly that the reset ended
   as soon as the latch began to clear. The latch rested at 1.04 V for 4 us and then set again, and the regulator
   was still held when the bench read its error (-1200 mV). Recharging from out_b, which follows latch_b, left the
   latch at 1.04 V in the same way in dip_in_search at slow, phase 0, and a weak nmos that pulled the timer down
   once timer_b rose stopped three benches at tt with 'timestep too small'. The timer is now recharged through an
   inverter from latch_b whose weak nmos gives it a high threshold, so that the reset holds until the latch has
   flipped. Runs also stopped with 'timestep too small' as the monitor's output switched (dip_in_search at tt,
   wake at tt and slow, brownout at fast) while the resistor's lower end rested at VIN through the resistor with
   the switch open, whether that node carried 2, 10 or 50 fF. That end is now driven to VIN by a pmos while the
   latch is clear. Every whole-circuit deck then ran to the end at each corner and phase that CI runs it, and
   brownout, brownout_short, dip_in_search, wake and sleep at tt, and brownout_short and dip_in_search at slow and
   fast, gave the codes and errors of commit 5375fe9.

Clamp node kicked above VIN in the first pass stage layout
   The first cut of layout/pass_stage.tcl ran every bus of a device row, and every spine line, over the whole width
   or height of the cell. The clamp inverter's output bias_off then ran beside i_cascode and bias_on_hv for about
   40 um of bus and 120 um of spine, with 31 fF and 27 fF of coupling in the extraction. In the typical bench at tt
   (`signoff sim` on the extracted pass stage) bias_off rose 246 mV above VIN when the bias turned on, against
   133 mV anywhere in the schematic run. Each bus now ends at its last device, each spine line spans only its
   branches, and bias_off sits beside vin on the spine. Its coupling to either line is now under 1.1 fF, and the
   highest rise above VIN is again 133 mV, at the comparator's hold_b. The first cut also failed the kit's DRC in
   two places: the gate vias of the 0.45 um devices came within 0.2 um of their stripes (M2.b), and the top plates
   of the two MIM capacitors, with their bottom plates abutted, were 1.6 um apart (TM1.b). The gate vias now sit
   0.35 um above their pads, and the bottom plates are 0.3 um apart, joined by Metal5.

Systematic offset of the drawn comparator
   The figures of this entry come from the comparator block bench at tt on the extracted layout. The first layout of
   the comparator (commit 8160b43, run on cb42934) tripped at -17.5 mV behind the amplifier's source impedance,
   against 3.9 mV for the schematic with its wire loads (commit 44b2b9c). The latch resolves on the charge of x1 and
   x2, so their capacitance must match far closer than the wiring estimate assumed. The extraction gave x1 1.2 fF
   more than x2, because x1 held the outer stripes of the input row, its spine ran over the substrate while that of
   x2 ran over the well, and each row put x1 on the track next to the tie. In an earlier cut, with every spine the
   full height of the cell, the inputs also coupled 7.9 fF each to o1 and o2. The input pair is now four fingers
   placed A B B A with each drain stripe mirrored about the axis, the lines of each pair are mirror images, vin and
   gnd have spines and well on both sides, two rows take the pairs' tracks in the other order, and each spine ends
   at its last row. x1 and x2 then extract within 0.14 fF and o1 and o2 within 0.01 fF, and the trip point is 4.9 mV
   (commit 289152e).

set_b above VIN in the drawn comparator
   With the first two layouts of the comparator (commits cb42934 and f97a64f), the typical bench at tt lifted the
   extracted comparator's set_b 264 mV above VIN. That is within the project's 300 mV, but the same bench on the
   schematic comparator peaked at 123 mV, at level_up. set_b and reset_b had adjacent spines and tracks, with
   8.8 fF between them in the second layout, and only a rising reset_b can push set_b up. A gnd spine now runs
   between the two spines and set_b takes the last track of each row, which leaves 0.2 fF between them. The typical
   bench then peaked at 124 mV at tt, at level_up again (commit 289152e).
