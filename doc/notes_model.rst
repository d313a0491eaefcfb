Comparator model
================

The Python model in model/comparator.py describes the comparator by its input-referred threshold at each trim code, and runs the calibration logic's search on it. Its parameters are measured on the transistors by model/bench.py, the command bench model, at the same corner and mismatch sample, in one paused and resumed transient of the core with the drawn cells extracted and the bias and trim DAC as schematic.

Equations
---------

With b_k the bits of the trim code c and r = 1 while the rounding unit is on, the threshold is

   V_th(c, r) = V_32 + sum over k < 5 of b_k w_k - (1 - b_5) w_5 + (1 - r) w_r + s dV_dd

V_32 is the threshold at code 32 with the rounding unit on, w_k the threshold shift of bit k's cell, w_r that of the rounding unit and s the threshold shift per volt of supply. Each cell has its own weight, so the unit mismatch and the mid-code step are in the model. A decision is high when the differential input, plus noise, lies above V_th.

The search is the logic's. From code 32 each bit is tried from trim5 down, eight decisions are taken with the inputs shorted, five or more high keep the bit, and the next lower bit is set. After bit 0 the rounding unit and the input switches are released together. The switches leave a differential charge on the floating inputs, and a step at the column DAC reaches the inputs through the 1 pF plates divided by the inputs' own capacitance, so the residual at the column DAC is

   V_res = (V_th(c, 0) - V_rel) / g_p

with V_rel the differential input that the release leaves and g_p the share of a step that the plates pass. Noise is a Gaussian of the .noise estimate added to each decision. The decision time against overdrive is

   t = t_0 + tau ln(dV / (A V_od))

with A the preamplifier's gain and dV half the supply, fitted by least squares to the transistors' decision times at six overdrives.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured as
   * - V_32
     - threshold at code 32, rounding unit on, bisection of 14 trials over 80 mV (5 uV)
   * - w_0 to w_4
     - threshold at code 32 + 2^k less V_32, 10 or 11 trials each (2 uV)
   * - w_5
     - V_32 less the threshold at code 31, plus w_0 to w_4, so that the mid-code step is the measured one
   * - w_r
     - threshold at code 32 with the unit released, less V_32
   * - A
     - difference of the preamplifier outputs 0.3 ns before the clock edge at V_32 plus and minus 2 mV
   * - t_0, tau
     - clock edge to outp at 0.2, 0.5, 1, 2, 5 and 10 mV above V_32, each after a decision 20 mV below it
   * - noise
     - the noise bench's .noise estimate, run by the model bench at the nominal die
   * - s
     - V_32 after a 50 mV supply step, at the nominal die
   * - V_rel
     - differential input four cycles after the switches and the rounding unit are released at code 32, the plates floating, read in the reset phase
   * - g_p
     - change of the differential input for a 2 mV step at the column DAC, right after V_rel is read
   * - unit sigma
     - spread of the drain currents of the 64 units of one die

Each threshold trial sets the input 12 ns after a rising clock edge, while the SR stage holds the last decision, and reads the decision of the next edge. A bisection that ends at the edge of its window fails the run.

Agreement with the transistors
------------------------------

In the same transient the transistors run their own search. At each bit the code is set, the decision at zero input is read, and the threshold at that trial code is also measured to 4 uV. At the final code the inputs are then shorted to vcm with the rounding unit on, and the switches and the unit are released together, as at the end of calibration. The threshold found through the floating 1 pF plates is the transistors' residual.

Mismatch draws follow the order of instances, so the core is the first instance of this deck, and the loop bench places the macro first and the macro places its core first. Sample k of the model bench is then die k of the residual row. While parameters are measured the plates are shorted by 1 ohm, so the inputs are driven through 1 kohm as before. The model then runs its search without noise on the measured parameters. At a trial where the model's threshold lies within 0.1 mV of zero, it takes the transistors' decision at that code, so that a tie inside the model's resolution does not move the two searches apart. agreement_mv is the magnitude of the signed difference of the two residuals, so a model with the wrong sign or a fixed half step fails it.

The row model_agreement (at most 0.3 mV) runs 10 mismatch samples at each of tt, ss_cold and ff_hot. The bench also prints both codes, the number of trials decided as ties, and the largest difference between the model's threshold and the measured one over the trial codes (trial_error_mv). In the clean-clone sign-off run at commit 5854484, on the loop's dies and after the release, the two searches ended on the same code in all 30 samples, trial_error_mv was at most 0.158 mV, and 9 samples had one trial decided as a tie. agreement_mv was at most 0.033 mV at tt and 0.026 mV at ff_hot, but up to 0.286 mV at ss_cold (sample 6), where six of the ten samples differ by 0.17 to 0.29 mV with the same code. At ss_cold the release read at code 32 as the differential input in the reset phase does not predict the threshold that the transistors show through the floating plates at the final code, and the cause is not yet found. The row holds there with 0.014 mV to spare, so the release term is the model's weakest part.

The weights are linear and measured near mid-scale, where calibration ends. Far from it the input pair compresses, and the trim bench's thresholds at codes 0 and 63 lie 0.77 to 0.88 mV beyond the model's (same run), so the model is not meant for a die whose offset lies near the end of the trim range.

Population
----------

At the nominal die of each corner the bench also runs the noise bench, the supply step, and 16 further mismatch draws of its own (seeds 1001 to 1016) that measure only V_32, the units' currents and V_rel. Their spread gives the offset sigma, the unit sigma and the release sigma of the population. The model then draws 100,000 dies at fixed seed, each with its offset, cell weights, rounding unit and release, runs the noisy search, and prints the median, the 99th percentile and the largest residual magnitude at the column DAC, and the count of dies that end on code 0 or 63. The release is centred on the nominal die's V_rel and read through its g_p. The supply term is in the model but not in the population, which assumes a quiet supply.

The project's own row model_worst_residual holds the largest noiseless residual that the model gives for any offset within the trim range, on the nominal die's weights, to the specification's 1.2 mV at the three corners. A gap in the DAC's transfer shows there, and the planted fault trimdac_missing_unit (one unit deleted from the 16-unit cell, a gap of two steps at mid-scale) must fail it.

Design failures
---------------

Sample k was another die than the loop's
   Seed 1 ended on code 36 in the loop and on code 31 in the model bench, so no die of the residual row was modelled. The model's deck first took the loop's kit cells ahead of the core in the loop's order (aggressor, clock, reset and the logic's ten output buffers), and seeds 1 and 2 at tt then ended on codes 36 and 29 in both, but a sample run took 1.49 times the CPU time of the former deck, run side by side, against the 90 s budget. The core now comes first in both decks instead.

Sample run over its CPU budget
   With the bias and the trim DAC drawn and extracted, one sample run at tt took 115.9 s of CPU against 80.0 s for the deck before this change, run side by side, and against the 90 s budget. The extraction's small wiring capacitors held the time step down at reltol 1e-4. On the same draw (seed 1 at tt), reltol 3e-4 moved the thresholds by at most 0.01 mV and the decision time at 1 mV by 0.01 ns, and took 82.8 s. reltol 1e-3 took 64.4 s but moved the thresholds by up to 0.04 mV and that decision time by 0.036 ns, so the deck runs at 3e-4.

Release measured as a threshold at code 32
   The release was first taken as the threshold at code 32 through the floating plates less the driven one. The plates pass only about 0.93 of a step, so the figure held 7 % of the die's offset at code 32 as well: -0.41 mV on seed 1 at tt, whose offset is -3.86 mV, against -0.13 mV at its final code. The model now reads the charge and the plates' share separately, and the same seed agrees within 0.013 mV.

Superposition from code 0
   The first bench took w_5 as V_32 less the threshold at code 0. On one mismatch draw at tt (the sign-off header with mismatch on and seed 1, run by hand with model/bench.py), the model then ended on the same code as the transistors but 0.53 mV from their residual, because the threshold at code 0 lies 31 mV from zero, where the input pair compresses (the trim current over the tail current is about tanh of V_in over 2 n U_T, about 6 % below linear at 31 mV). w_5 is now taken from code 31, and the same draw agreed within 1 uV.

Transient stopped at its first step
   At ff_hot one population draw stopped with a time step too small at 0.3 ps, with the code sources at the supply while the supply was still at zero, and another at 16 fs on the node vcm. The code sources now start low and the code is set when the clock starts, and the supply and common mode ramp from 10 ns instead of from the first time point. The bench fails on any such message in an ngspice log, so a stopped transient can never read as a threshold.

Decision-time fit at ss_cold
   At tt and ff_hot the fit lies within 10 ps of the transistors at every overdrive. At ss_cold the decision time falls faster than a single time constant at small overdrive (1.85 ns at 0.2 mV, 1.19 ns at 1 mV, 0.82 ns at 10 mV), so the fitted line misses by up to 0.14 ns. The previous decision lies 20 mV on the other side, and its memory in the preamplifier and latch inputs adds to the small overdrives. The datasheet plot shows both.
