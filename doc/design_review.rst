Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case worked by hand through the plan, with its severity, the fix taken and the run that covers it. Rows R1 to R7 come from the first review. Rows S1 to S3 come from a second reading of the plan and the specification, in which nothing was simulated. A run named here as still to come is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 31 to 32 transition of the trim DAC swaps the 32-unit cell against the five smaller ones, so its step error is sqrt(63) unit sigmas. With units matched to 2 % it is 0.9 of a step in sigma, and one set of ten samples in three to eight misses the residual row.
     - serious
     - DAC units of nfet_01v8 W=1 L=16 (unit sigma near 0.6 %), separate instances on their own reference line
     - loop (residual_offset, 10 samples at three corners); offset prints the mid-code step of each of its 30 samples
   * - R2
     - The supply current read on the shared feed includes the neighbouring-logic aggressor (45 uA at 50 MHz), so the row reads at least 123 uA with the macro inside its budget.
     - serious
     - idd_ua is read in a 0 V source in the macro's own vdd lead, after the shared 1 ohm, with the aggressor and the bench's driver cells outside it
     - loop (supply_current at tt)
   * - R3
     - With the tail and the trim drawn from one PTAT current the trim step follows 1/(gm/I_D) of the pair and spreads by 1.55 to 1.72 between corners, so the residual budget reaches 1.18 to 1.22 mV.
     - serious
     - the trim reference sums the loop's PTAT current and a V_GS/R current (RV across the loop diode), and the pair runs near weak inversion. The step is 0.873, 0.942 and 1.063 mV at ss_cold, tt and ff_hot (bias_step design deck, schematic), a spread of 1.22.
     - trim (step and range at three corners); loop at every corner
   * - R4
     - A model run with noise against a noiseless transistor search ends one code away in about 7 % of samples, a whole step apart.
     - serious
     - the agreement row runs the model without noise on each sample's own parameters, taken in the same ngspice session
     - model (not built yet)
   * - R5
     - At ff, 85 C, 1.62 V and vcm 1.05 V with full trim, a load drop sized at ss_cold grows with the PTAT current until the pair leaves saturation.
     - serious
     - load drop chosen for that crossing, headroom rule stated there (pair V_DS at least 0.1 V above V_DSsat)
     - trim and decision at the crossings, before the corners close (still to come)
   * - R6
     - With the steering switches in triode each cell's node loads the output it feeds, so a code seven off mid-scale mismatches the output time constants by 15 to 23 %, and a ripple edge leaves 0.5 to 1.0 mV at the input.
     - moderate
     - the switch gates swing to a rail vsw of two diode drops, so the on switch stays saturated and shields its cell node
     - ripple (4 samples at three corners, four clock phases)
   * - R7
     - Planted faults that rerun the loop or the model push CI to 31 to 38 minutes on 8 cores.
     - moderate
     - the circuit faults aim at trim, decision or startup, the model bench keeps to 90 s
     - CI wall time, printed by .ci/run
   * - S1
     - The trim reference line carries the gates of every DAC unit. A plain diode reference charges them in 0.6 to 0.8 us, so the trial of bit 4 starts with the trim current nearly off, the bit is cleared wrongly and the threshold settles far from zero. A start-up bench that times only nbias, and a loop bench that releases reset late, would both pass.
     - serious, held: the first loop run at tt ended one sample on code 7
     - a precharge follower charges ntrim and cuts itself off just below the final level, so ntrim settles in under 500 ns
     - startup times the trim current with the DAC connected; loop releases reset 10 ns after the supply ramp
   * - S2
     - The ripple period holds five clock periods, so a threshold search with one decision per clock mixes five ripple positions and can average a 1.5 mV shift at one of them down to 0.2 mV.
     - serious, held for the plan's wording
     - at each clock phase the ripple bench finds the threshold separately at each of the five positions, from every fifth decision, and reports the largest shift from the quiet threshold at the same code
     - ripple
   * - S3
     - Comparing residual magnitudes lets a model with the wrong sign, or one that always returns half a step, pass the agreement row.
     - serious, held for the plan's wording
     - the agreement figure will be the magnitude of the signed difference of the two residuals, with trials near a tie measured finely
     - model (not built yet; the rule stands in signoff/pending)
