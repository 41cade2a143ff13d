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
