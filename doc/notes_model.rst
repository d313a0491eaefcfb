Comparator model
================

The Python model in model/comparator.py describes the comparator by its input-referred threshold at each trim code, and runs the calibration logic's search on it. Its parameters are measured on the transistors by model/bench.py, the command bench model, at the same corner and mismatch sample, in one paused and resumed transient of the core with the drawn cells extracted. In the same transient the core then runs calibration's own sequence, which is the reference that the model is compared with. The model's population about the nominal die is the command bench population (model/population.py).

Equations
---------

With b_k the bits of the trim code c and r = 1 while the rounding unit is on, the threshold is

   V_th(c, r) = V_32 + sum over k < 5 of b_k w_k - (1 - b_5) w_5 + (1 - r) w_r + s dV_dd

V_32 is the threshold at code 32 with the rounding unit on, w_k the threshold shift of bit k's cell, w_r that of the rounding unit and s the threshold shift per volt of supply. Each cell has its own weight, so the unit mismatch and the mid-code step are in the model. A decision is high when the differential input, plus noise, lies above V_th.

The search is the logic's. The input switches hold both inputs on vcm through the search. From code 32 each bit is tried from trim5 down, eight decisions are taken, five or more high keep the bit, and the next lower bit is set. A trial at code c is high when V_th(c, 1) lies below zero. After bit 0 the rounding unit and the input switches are released together, and the residual, read at the comparator's inputs, is

   V_res = V_th(c, 0)

The charge that the switches leave on the floating inputs when they open does not enter it, because the column DAC's next sampling clears it (doc/notes_residual_offset.rst). Noise is a Gaussian of the .noise estimate added to each decision. The decision time against overdrive is

   t = t_0 + tau ln(dV / (A V_od))

with A the preamplifier's gain and dV half the supply, fitted by least squares to the transistors' decision times at six overdrives.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured as
   * - V_32
     - mean of two bisections at code 32, one with every trial after a low decision and one after a high decision, each 6 halvings of 1.2 mV (9 uV) after a coarse one over 80 mV
   * - w_0 to w_4
     - threshold at code 32 + 2^k less V_32, 6 to 8 halvings (8 to 12 uV), every trial after a low decision
   * - w_5
     - V_32 less the threshold at code 31, plus w_0 to w_4, so that the mid-code step is the measured one
   * - w_r
     - threshold at code 32 with the unit released, less V_32
   * - A
     - difference of the preamplifier outputs 0.3 ns before the clock edge at V_32 plus and minus 2 mV
   * - t_0, tau
     - clock edge to outp at 0.2, 0.5, 1, 2, 5 and 10 mV above the threshold at code 32 after a low decision, each after a decision 20 mV below it
   * - noise
     - the noise bench's .noise estimate, run by the population bench at the nominal die
   * - s
     - V_32 after a 50 mV supply step, at the nominal die, in the population bench
   * - unit sigma
     - spread of the drain currents of the 64 units of one die

Each threshold trial sets the input 12 ns after a rising clock edge, while the SR stage holds the last decision, and reads the decision of the next edge. The latch remembers its last decision. A trial that follows a high decision turns high at a lower input than one that follows a low decision, by 0.02 to 0.04 mV at ff_hot, 0.06 to 0.09 mV at tt and 0.13 to 0.19 mV at ss_cold on the ten dies of each (hysteresis_mv at code 32) on the cells composed without their wiring, and by 0.11 to 0.13, 0.26 to 0.39 and 0.51 to 0.58 mV on the drawn core (section Design failures). Each trial is therefore preceded by one cycle 20 mV below its level. V_32 is also found with the cycle 20 mV above, and every other threshold is moved down by half the difference of the two, so that the weights are differences of thresholds taken alike.

A code change that switches the 16-unit or the 32-unit cell pulls the switch drivers' supply vsw down by about 0.5 V (section Design failures). After such a change the bench waits 8 cycles before the next threshold, after any other change 2 cycles. A bisection that ends at the edge of its window fails the run.

Calibration on the transistors
------------------------------

Mismatch draws follow the order of instances, so the core is the first instance of this deck, and the loop bench places the macro first and the macro places its core first. Sample k of the model bench is then die k of the residual row.

At the end of the transient the core is calibrated as the logic does it. The plates are left floating, the input switches are closed (cal high) and the code is set to 32 with the rounding unit on. For each bit from trim5 down one decision is discarded and eight are counted with the inputs on vcm, five or more high keep the bit, and the code is changed for the next trial. Decisions are read and the code is changed at LOGIC_UPDATE_NS (10.6 ns) after the clock source's rising edge, where the logic's outputs change after its falling clock edge, d_cosim's 300 ps and the output bridge. One cycle after the last change the rounding unit and the input switches are released together at the same point of the cycle. LOGIC_UPDATE_NS in model/transistors.py is the one setting that places the release in the cycle.

The threshold is then found at the core's pins, on the floating plates, as the loop bench finds it. Two bisections of 8 halvings from 6.4 mV at the column DAC take turns, each trial preceded by a cycle at a level 20 mV of the opposite sign, one after a low and one after a high decision. Each trial's bound is the differential input at the pins 0.3 ns before the core's clock falls, and the threshold is the mean of the two (resolution about 0.05 mV). This threshold is the transistors' residual.

The model runs its search without noise on the measured parameters. At a trial where the model's threshold lies within 0.1 mV of zero, it takes the transistors' decision at that code (the majority of eight), so that a tie inside the model's resolution does not move the two searches apart. agreement_mv is the magnitude of the signed difference of the two residuals, so a model with the wrong sign or a fixed half step fails it. The bench fails when a trial's decision does not follow from its count of votes, or when the trials do not lead to the final code.

The logic discards one decision after each code change. After a change of the 16-unit or the 32-unit cell the eight votes are therefore taken while vsw recovers, with the threshold up to 0.25 mV off at ss_cold, and neither the model nor its population includes that. It can move a die's code only where the threshold at that trial code lies within about 0.25 mV of zero.

The row model_agreement (at most 0.3 mV) runs 10 mismatch samples at each of tt, ss_cold and ff_hot. The table gives the 30 dies, with the loop bench's code and threshold at the pins (threshold_mv), the model bench's transistor code and threshold (transistor_code, transistor_residual_mv), the model's residual (model_residual_mv) and agreement_mv. All figures come from the drawn core's flat extraction, made at commit 44581c1 by ``signoff sim signoff/kaytrim.toml loop model population --corner tt,ss_cold,ff_hot --samples 10 -j 8``. The model ended on the code of the bench's own calibration on all 30 dies, and that calibration ended on the loop's code on 28: on ss_cold samples 2 and 5 the loop ended one code lower, at -0.450 and -0.423 mV, where the bench's calibration read +0.456 and +0.412 mV. Both are trials within a fraction of a step of zero, which the loop resolved the other way; whether its reltol of 1e-3 or its supply feeds and neighbouring logic turn them was not run (signoff/pending, loop_reltol).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Loop code
     - Loop threshold (mV)
     - Bench code
     - Bench threshold (mV)
     - Model residual (mV)
     - Agreement (mV)
   * - tt
     - 1
     - 28
     - -0.021
     - 28
     - 0.003
     - -0.029
     - 0.032
   * - tt
     - 2
     - 32
     - -0.248
     - 32
     - -0.203
     - -0.205
     - 0.002
   * - tt
     - 3
     - 33
     - -0.432
     - 33
     - -0.431
     - -0.450
     - 0.019
   * - tt
     - 4
     - 30
     - -0.427
     - 30
     - -0.382
     - -0.421
     - 0.039
   * - tt
     - 5
     - 38
     - 0.413
     - 38
     - 0.368
     - 0.450
     - 0.082
   * - tt
     - 6
     - 29
     - -0.362
     - 29
     - -0.343
     - -0.408
     - 0.065
   * - tt
     - 7
     - 31
     - 0.172
     - 31
     - 0.196
     - 0.165
     - 0.030
   * - tt
     - 8
     - 32
     - 0.200
     - 32
     - 0.224
     - 0.203
     - 0.021
   * - tt
     - 9
     - 29
     - -0.395
     - 29
     - -0.352
     - -0.411
     - 0.059
   * - tt
     - 10
     - 31
     - 0.339
     - 31
     - 0.312
     - 0.335
     - 0.023
   * - ss_cold
     - 1
     - 28
     - 0.146
     - 28
     - 0.125
     - 0.099
     - 0.026
   * - ss_cold
     - 2
     - 32
     - -0.450
     - 33
     - 0.456
     - 0.440
     - 0.015
   * - ss_cold
     - 3
     - 34
     - 0.005
     - 34
     - -0.012
     - 0.032
     - 0.044
   * - ss_cold
     - 4
     - 30
     - -0.369
     - 30
     - -0.383
     - -0.341
     - 0.042
   * - ss_cold
     - 5
     - 38
     - -0.423
     - 39
     - 0.412
     - 0.343
     - 0.069
   * - ss_cold
     - 6
     - 29
     - -0.323
     - 29
     - -0.295
     - -0.323
     - 0.028
   * - ss_cold
     - 7
     - 31
     - 0.033
     - 31
     - 0.035
     - 0.063
     - 0.028
   * - ss_cold
     - 8
     - 32
     - 0.142
     - 32
     - 0.103
     - 0.115
     - 0.013
   * - ss_cold
     - 9
     - 29
     - -0.447
     - 29
     - -0.395
     - -0.395
     - 0.000
   * - ss_cold
     - 10
     - 31
     - 0.343
     - 31
     - 0.389
     - 0.268
     - 0.121
   * - ff_hot
     - 1
     - 28
     - -0.354
     - 28
     - -0.357
     - -0.395
     - 0.038
   * - ff_hot
     - 2
     - 32
     - 0.033
     - 32
     - 0.055
     - 0.033
     - 0.023
   * - ff_hot
     - 3
     - 33
     - 0.007
     - 33
     - 0.007
     - 0.021
     - 0.015
   * - ff_hot
     - 4
     - 31
     - 0.497
     - 31
     - 0.496
     - 0.495
     - 0.001
   * - ff_hot
     - 5
     - 37
     - 0.412
     - 37
     - 0.413
     - 0.462
     - 0.050
   * - ff_hot
     - 6
     - 30
     - 0.517
     - 30
     - 0.516
     - 0.492
     - 0.025
   * - ff_hot
     - 7
     - 31
     - 0.303
     - 31
     - 0.326
     - 0.310
     - 0.015
   * - ff_hot
     - 8
     - 32
     - 0.285
     - 32
     - 0.282
     - 0.303
     - 0.021
   * - ff_hot
     - 9
     - 30
     - 0.377
     - 30
     - 0.374
     - 0.376
     - 0.002
   * - ff_hot
     - 10
     - 31
     - 0.178
     - 31
     - 0.199
     - 0.185
     - 0.013

On the 28 dies where the two calibrations ended on the same code, the bench's threshold lies within 0.046 mV of the loop's at tt, 0.052 mV at ss_cold and 0.023 mV at ff_hot. agreement_mv is at most 0.082 mV at tt (sample 5), 0.121 mV at ss_cold (sample 10) and 0.050 mV at ff_hot (sample 5). Eleven samples had one trial decided as a tie. The mean threshold of the ten dies in the loop is -0.076 mV at tt, -0.134 mV at ss_cold and +0.225 mV at ff_hot.

At ss_cold the threshold moves with the simulator's tolerance by more than the loop's resolution. With the search on floating inputs and the threshold read through the plates, the calibration sequence and the plate search alone, written by model/transistors.py at commit b16941b into scratch decks on the model runs' headers and cells, gave these thresholds on two ss_cold dies of the DAC before its reshape. The present sequence and reading were not run at other tolerances.

.. list-table::
   :header-rows: 1

   * - Sample
     - reltol 1e-3 (mV)
     - reltol 3e-4 (mV)
     - reltol 1e-4 (mV)
     - Loop bench, reltol 1e-3 (mV)
   * - 3
     - -0.075
     - -0.175
     - -0.150
     - -0.125
   * - 8
     - -0.250
     - -0.250
     - -0.150
     - -0.175

The loop's ss_cold thresholds thus carried some 0.05 to 0.1 mV of its own tolerance, and the model bench, at 3e-4, can't be held closer to them than that.

The weights are linear and measured near mid-scale, where calibration ends. Far from it the input pair compresses, and the trim bench's thresholds at codes 0 and 63 lie 0.77 to 0.88 mV beyond the model's (sign-off run at commit 5854484), so the model is not meant for a die whose offset lies near the end of the trim range.

Population
----------

The command bench population runs at the nominal die of each corner. It measures the model's parameters as the model bench does, the supply step and the noise bench, and 16 further mismatch draws of its own (seeds 1001 to 1016) that measure only V_32 and the units' currents. Their spread gives the offset sigma and the unit sigma of the population. The model then draws 100,000 dies at fixed seed, each with its offset, cell weights and rounding unit, runs the noisy search, and prints the median, the 99th percentile and the largest residual magnitude at the comparator's inputs, and the count of dies that end on code 0 or 63. The supply term is in the model but not in the population, which assumes a quiet supply. The bench writes population.npz, the datasheet's histogram of the dies.

The project's own rows population_p99_mv and population_max_mv hold the 99th percentile and the largest residual to the specification's 1.2 mV at tt, ss_cold and ff_hot. The largest is held too because a term that reaches only a few dies in a thousand, such as a charge on the inputs that the search trims into the threshold, moves it and leaves the 99th percentile within the limit. The row model_worst_residual holds the largest noiseless residual that the model gives for any offset within the trim range, on the nominal die's weights, to the same 1.2 mV at the three corners. A gap in the DAC's transfer shows there, and the planted fault trimdac_missing_unit (one unit deleted from the 16-unit cell, a gap of two steps at mid-scale) must fail it. On a copy of commit 70dd332 with the fault's patch applied, ``signoff sim signoff/kaytrim.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1`` read 1.426 to 1.663 mV (worst at ff_hot), its bisection windows holding the gap, against 0.521 to 0.606 mV without it. The nominal model run keeps what that row needs, and the population runs side by side with the other benches.

The table gives the population's figures from the population bench of ``signoff sim signoff/kaytrim.toml loop model population --corner tt,ss_cold,ff_hot --samples 10 -j 8`` at commit 44581c1 (model, parameters from the drawn core's extraction). No die ended on code 0 or 63. The supply step's threshold is read in steps of 2.3 uV, 0.047 mV/V of coupling. On the drawn core the supply coupling at the nominal die is 0.73 to 0.96 mV/V, against 0.117 mV/V at tt on the cells composed without their wiring (commit 9599134). The extraction is capacitance only, so the rise comes from the straps' capacitance; the metal5 vdd spur and plate that cross the preamplifier and the pair are the likely path, not checked by a run. The population assumes a quiet supply, and the ripple rows hold the coupling on the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Unit sigma (%)
     - Noise (mV rms)
     - Supply (mV/V)
     - Median (mV)
     - 99th percentile (mV)
     - Largest (mV)
     - Dies above 1.2 mV
   * - tt
     - 3.188
     - 1.15
     - 0.198
     - 0.961
     - 0.239
     - 0.603
     - 0.833
     - 0
   * - ss_cold
     - 3.311
     - 1.42
     - 0.191
     - 0.727
     - 0.227
     - 0.574
     - 0.818
     - 0
   * - ff_hot
     - 3.102
     - 0.91
     - 0.210
     - 0.867
     - 0.263
     - 0.653
     - 0.922
     - 0

CPU time
--------

One sample run of the model bench must stay within 90 s of CPU at tt. The table compares the benches of commit 66b9e69 (before) and commit b16941b (after), each run as ``python3 model/bench.py`` under /usr/bin/time with the header and cells of one sign-off run at tt, the former from a scratch copy of its model folder, the two side by side. The population bench was run by ``signoff sim signoff/kaytrim.toml population --corner tt`` at commit 5e030b5, whose user and system time includes signoff's own work.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - model bench, tt sample 1
     - 75.5
     - 78.8
   * - model bench, tt nominal die
     - 231.4
     - 80.8
   * - population bench, tt
     - none
     - 232.7

The sample runs of ``signoff sim signoff/kaytrim.toml model --corner CORNER --samples 10`` at commit b16941b took 84.8 s each at tt and 83.8 s at ff_hot with two runs side by side, and 93.6 s at ss_cold alone, each averaged with the nominal die's run over the eleven.

With the search on shorted inputs the bench no longer measures the release, the plates' share and the share that they follow. Run side by side on one machine with ``signoff sim signoff/kaytrim.toml BENCH --corner tt --samples 0 -j 1`` under /usr/bin/time, six runs at once, commit 0cb4374 and commit 44581c1 took 114.6 and 108.8 s of user time for the model bench's nominal die and 310.0 and 267.5 s for the population bench.

Design failures
---------------

Latch hysteresis raised on the drawn core
   The drawn core raised the latch's hysteresis at code 32: 0.26 to 0.39 mV at tt, 0.51 to 0.58 mV at ss_cold and 0.11 to 0.13 mV at ff_hot on the 30 dies, against 0.06 to 0.09, 0.13 to 0.19 and 0.02 to 0.04 mV on the cells composed without their wiring. The pair's shields and straps add about 15 fF to vss on each of prep and pren (doc/floorplan_core.rst); that they slow the preamplifier's outputs in settling from the latch's kickback is the likely cause, not checked by a run. No row misses by it: the loop bench's test sequence, whose decisions at 1 mV follow decisions 10 mV the other way, had no wrong decision on the drawn core in any of its 30 runs at tt, ss_cold and ff_hot (clean-clone run at commit f8c65aa).

Rounding unit's weight in two groups at ss_cold
   The model bench took the threshold with the rounding unit released (th32_released) 80 ns after the code moved from 31 to 32, a change that switches every cell's driver. The switch drivers' supply vsw then falls from 1.53 V to 0.97 V and takes about 150 ns to recover at ss_cold, and the threshold lies about 0.25 mV low meanwhile. A bisection whose first trials fell inside that drift ended low, so round_mv was 0.20 to 0.23 mV on six dies and 0.40 to 0.45 mV on four. The latch's memory of the last decision, the first suspect, is 0.13 to 0.19 mV at ss_cold and did not cause the split. With 40 more cycles at code 32 before the same bisection, its trials still following one another, round_mv read 0.488 and 0.490 mV on samples 2 and 6 and 0.457 mV on sample 1. The bench now waits 8 cycles after a change of the 16-unit or the 32-unit cell, and leads every trial with a decision of known sign. The former parameter sequence, written by the model/transistors.py of commit 66b9e69 into scratch decks on the ss_cold runs' headers and cells, gives the split again, and the bench now gives none:

   .. list-table::
      :header-rows: 1

      * - Sample
        - Former sequence (mV)
        - Bench at commit b16941b (mV)
      * - 1
        - 0.450
        - 0.465
      * - 2
        - 0.234
        - 0.481
      * - 3
        - 0.204
        - 0.403
      * - 4
        - 0.203
        - 0.434
      * - 5
        - 0.403
        - 0.395
      * - 6
        - 0.232
        - 0.473
      * - 7
        - 0.427
        - 0.442
      * - 8
        - 0.231
        - 0.473
      * - 9
        - 0.439
        - 0.419
      * - 10
        - 0.202
        - 0.434

   On sample 2, the threshold at code 32 taken 80 ns after a change from code 31 read -1.264 mV against -1.007 mV 40 cycles later, while vsw read 1.53 V before the change, 0.97 V 5 ns after it, 1.22 V after 60 ns, 1.40 V after 100 ns and 1.53 V after 200 ns.

Transistor search off the loop's threshold
   The model bench's own trim search took one decision a bit at zero input with the switches open and the plates driven through 1 kohm, and read the final threshold with one bisection whose trials followed one another. It ended on the loop's code for all 30 dies but read the threshold up to 0.12 mV from the loop's, and against the loop's thresholds the model was 0.313 and 0.330 mV off on ss_cold samples 2 and 6. The bench now runs calibration's own sequence and the loop's threshold search (section Calibration on the transistors).

Sample k was another die than the loop's
   Seed 1 ended on code 36 in the loop and on code 31 in the model bench, so no die of the residual row was modelled. The model's deck first took the loop's kit cells ahead of the core in the loop's order (aggressor, clock, reset and the logic's ten output buffers), and seeds 1 and 2 at tt then ended on codes 36 and 29 in both, but a sample run took 1.49 times the CPU time of the former deck, run side by side, against the 90 s budget. The core now comes first in both decks instead.

Sample run over its CPU budget
   With the bias and the trim DAC drawn and extracted, one sample run at tt took 115.9 s of CPU against 80.0 s for the deck before this change, run side by side, and against the 90 s budget. The extraction's small wiring capacitors held the time step down at reltol 1e-4. On the same draw (seed 1 at tt), reltol 3e-4 moved the thresholds by at most 0.01 mV and the decision time at 1 mV by 0.01 ns, and took 82.8 s. reltol 1e-3 took 64.4 s but moved the thresholds by up to 0.04 mV and that decision time by 0.036 ns, so the deck runs at 3e-4.

Superposition from code 0
   The first bench took w_5 as V_32 less the threshold at code 0. On one mismatch draw at tt (the sign-off header with mismatch on and seed 1, run by hand with model/bench.py), the model then ended on the same code as the transistors but 0.53 mV from their residual, because the threshold at code 0 lies 31 mV from zero, where the input pair compresses (the trim current over the tail current is about tanh of V_in over 2 n U_T, about 6 % below linear at 31 mV). w_5 is now taken from code 31, and the same draw agreed within 1 uV.

Transient stopped at its first step
   At ff_hot one population draw stopped with a time step too small at 0.3 ps, with the code sources at the supply while the supply was still at zero, and another at 16 fs on the node vcm. The code sources now start low and the code is set when the clock starts, and the supply and common mode ramp from 10 ns instead of from the first time point. The bench fails on any such message in an ngspice log, so a stopped transient can never read as a threshold.

Decision-time fit at ss_cold
   At tt and ff_hot the fit lies within 11 ps of the transistors at every overdrive. At ss_cold the decision time falls faster than a single time constant at small overdrive (1.83 ns at 0.2 mV, 1.17 ns at 1 mV, 0.81 ns at 10 mV), so the fitted line misses by up to 0.13 ns (nominal dies, ``signoff sim signoff/kaytrim.toml model --corner CORNER --samples 0 -j 1`` at commit d413fed). The previous decision lies 20 mV on the other side, and its memory in the preamplifier and latch inputs adds to the small overdrives. While the overdrive was taken from V_32, the mean of the thresholds after low and after high decisions, the small overdrives were short by half the hysteresis and the fit missed by 0.19 ns at ss_cold, so the overdrive is now taken from the threshold after a low decision. The datasheet plot shows both.
