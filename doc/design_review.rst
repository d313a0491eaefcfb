Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case worked by hand through the plan, with its severity, the fix taken and the run that covers it. Rows R1 to R7 come from the first review. Rows S1 to S3 come from a second reading of the plan and the specification, in which nothing was simulated. Rows V1 to V5 come from a review of the first cut, each with the run that shows its fix. Rows W1 to W6 come from a review of the landed macro and a run of the ripple bench on dies trimmed near the ends of the range, rows B1 to B5 from a reading of the plan for the work beyond the specification, in which nothing was simulated, rows X1 to X6 from a review of the drawn bias and trim DAC, checked against a clean-clone sign-off run's logs and the cells' GDS, and row Y1 from reading the residual at the comparator's inputs.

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
     - DAC units of nfet_01v8 W=1 L=16, separate instances on their own reference line. The units were sized for a unit sigma near 0.6 %, but they match to about 1.35 % (W3), so three sigma of the mid-code step error is near 0.3 mV, and the residual budget closes at 1.1 mV instead of 1.0 mV.
     - loop (residual_offset, 10 samples at three corners); the project's own row midcode_step_sigma on the offset bench's 30 samples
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
     - model_agreement (model bench, 10 samples at three corners), doc/notes_model.rst
   * - R5
     - At ff, 85 C, 1.62 V and vcm 1.05 V with full trim, a load drop sized at ss_cold grows with the PTAT current until the pair leaves saturation.
     - serious
     - load drop chosen for that crossing, headroom rule stated there (pair V_DS at least 0.1 V above V_DSsat)
     - trim and decision at the project's corner ff_rhigh (ff, 85 C, 1.62 V, vcm 1.05 V, high resistors) in every sign-off run, the loop bench at that crossing (doc/crossings.rst), and the gain of the preamplifier with its own bias at every corner (preamp_gain_core, W4)
   * - R6
     - With the steering switches in triode each cell's node loads the output it feeds, so a code seven off mid-scale mismatches the output time constants by 15 to 23 %, and a ripple edge leaves 0.5 to 1.0 mV at the input.
     - moderate
     - the switch gates swing to a rail vsw of two diode drops, so the on switch stays saturated and shields its cell node
     - ripple (4 samples at three corners, four clock phases)
   * - R7
     - Planted faults that rerun the loop or the model push CI to 31 to 38 minutes on 8 cores.
     - moderate
     - the start-up fault reruns startup, and the fault that must move a model figure reruns only the model bench's nominal die at three corners, not the 10 samples; one sample run of the model bench keeps to 90 s at tt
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
     - the agreement figure is the magnitude of the signed difference of the two residuals. Every trial code of the transistors' search is also measured to 4 uV, and a trial that the model puts within 0.1 mV of zero takes the transistors' decision.
     - model_agreement; the model's tests in tests/test_model.py include a die of the wrong sign of offset
   * - V1
     - The start-up bench measured settling against the run's own last sample, so a bias that lands in a wrong state and stays there reads as settled. With the start-up sense device MS2's gate on vss, the start-up never releases and the bias settles in 90 to 266 ns at two to five times its design current, which that figure passed.
     - serious
     - settle_ns reads as the whole run after the ramp, not settled, unless the final tail and trim currents lie within 0.55 to 1.6 of 39.7 uA and 14.24 uA at 27 C, the design currents, following absolute temperature. The five corners at both ends of supply and temperature put the currents within 0.73 to 1.28 of them (clean-clone sign-off run at commit 836d2b3), and mismatch adds about 15 %. The planted fault startup_sense_gate puts MS2's gate on pg instead, which leaves the bias without current at every point.
     - startup (bias_startup at five corners, both ends of supply and temperature) and the fault startup_sense_gate in every sign-off run. The MS2-on-vss case, run by hand on a patched copy (``signoff sim signoff/kaytrim.toml startup``), is outside the window at 19 of 20 points and stops with a time step too small at ss_cold, 85 C, 1.98 V, so it is not kept as the planted fault.
   * - V2
     - The loop bench cost 291 s of CPU at tt against its budget of 120 s, most of CI's wall time, before the extracted core, the model and the faults were added.
     - moderate
     - the threshold is found by two interleaved bisections in one transient, paused and resumed, each trial preceded by a 20 mV level of the opposite sign, to 0.05 mV; the test sequence starts right after calibration; the largest time step is 2 ns and reltol is 1e-3, which gave the same code and residual as 1e-4 on ten samples at tt. The trim bench ramps its input in one transient instead of DC sweeps that fell back to gmin stepping.
     - loop at tt, nominal, run side by side on one machine with the drawn cells extracted (design of commit b116fc2): 265.2 s of CPU before, 72.7 s after, with the same code, errors and calibration time and a residual of 0.425 and 0.525 mV (the former ramp read the threshold in 0.1 mV steps); trim at tt 48.9 s before, 5.9 s after
   * - V3
     - The ripple bench put the ripple edges 0, 5, 10 and 15 ns after a rising clock edge, so no edge led a decision by 1 to 4 ns while the preamplifier outputs still move.
     - moderate
     - the lead was swept over one clock period in 1 ns steps at tt (doc/ripple_lead.rst). The worst is a rising ripple edge 2 to 4 ns ahead of the clock, 0.20 mV against 0.15 mV elsewhere, A second sweep at ss_cold put the worst at a 3 ns lead, and samples calibrated far from mid-scale shift most when the falling edge leads by 1 ns. CI's four phases are now 9, 17, 5 and 13 ns after a rising edge, which hold both.
     - ripple (ripple_shift, 4 samples at three corners); the sweeps ``signoff sim signoff/kaytrim.toml ripple --corner tt --samples 0 --at first=0,4,8,12,16 --at spacing=1`` and the same at ss_cold with vdd 1.8 V, extracted core, nominal
   * - V4
     - vcm sat at its level from t = 0 while vdd ramped from 0, and 158 uA flowed from vcm through the input switches' PMOS drain junctions into the n-well on vdd. A vcm line shared by a column array would back-power the column supply.
     - moderate
     - the README states the power sequencing (vcm never more than 0.3 V above vdd), with the current when it is broken (157, 64 and 277 uA at tt, ss_cold and ff_hot with vdd held at 0 V), and every bench that ramps the supply ramps vcm with it
     - the design deck vcm_backfeed at three corners; loop, ripple, offset and startup follow the sequencing
   * - V5
     - trim_range was held at each corner without mismatch only. Thirty samples at ss_cold gave ranges down to 25.27 mV, because the ratio of the trim unit current to the tail current spread by 5.95 % (sigma): the single-device loop diode MN1 mirrored into the tail (3.75 %), the PMOS mirror into the trim reference (2.73 %) and the V_GS/RV share (1.88 %).
     - serious
     - MN1 is four W=4 L=1 units, two in series by two in parallel; RS and RV scaled together by 1.2; 57 trim reference units instead of 64. The smallest range over 30 samples is now 27.32 mV at ss_cold and 26.78 mV at ff_hot with -20 C.
     - the project's own row trim_range_mismatch (10 samples at ss_cold, min 25 mV); the 30-sample runs are recorded in the bias notes
   * - W1
     - The loop bench and the model's deck placed other cells ahead of the core, so mismatch sample k was a different die in each (seed 1 ended on code 36 in the loop and 31 in the model), and no die of the residual row was modelled. The model's reference kept the input switches open, so it never saw the charge that their release leaves on the floating 1 pF plates (at ff_hot samples 8 and 9 ended on code 34 at +0.725 mV, beyond the 0.52 mV that a noiseless search leaves).
     - serious
     - the core is the first instance of the loop bench (the macro first, its core first) and of the model's deck, so sample k is the same die in both. The model's transistors run calibration's own sequence, with the inputs shorted through the search, the switches and the rounding unit released together, and the threshold found at the core's pins as the loop bench finds it (Y1).
     - model_agreement (10 samples at three corners) on the loop's dies: at most 0.082, 0.121 and 0.050 mV at tt, ss_cold and ff_hot (``signoff sim signoff/kaytrim.toml loop model population --corner tt,ss_cold,ff_hot --samples 10`` at commit 44581c1). Seeds 1 and 2 at tt ended on the same codes in the model bench as in the loop (``signoff sim signoff/kaytrim.toml model --corner tt --samples 2`` and the same for loop, at commit 15978f1)
   * - W2
     - trim_range_mismatch ran at ss_cold for the reason that the step is smallest there, but the smallest range over 30 samples was at ff with -20 C, which no corner of CI reached.
     - moderate
     - the row runs at ss_cold and at ff_hot, both at -20 C, and its reason names both
     - trim_range_mismatch (10 samples at each): 27.29 mV at ss_cold and 26.84 mV at ff_hot with -20 C in the clean-clone sign-off run at commit 5854484
   * - W3
     - The DAC units match to about 1.35 %, not the 0.6 to 0.9 % of the documents, so three sigma of the mid-code step error is 0.29 mV, not the 0.2 mV of R1's budget.
     - moderate
     - R1 and the sizing note restated from the offset bench's 30 samples (mid-code step 0.903 mV, sigma 0.097 mV, ``signoff sim signoff/kaytrim.toml offset --corner tt --samples 30`` at commit 15978f1, schematic DAC). The budget closes at 1.1 mV.
     - the project's own row midcode_step_sigma (sigma of the mid-code step over the offset bench's 30 samples at tt, at most 0.12 mV): 0.097 mV with every cell drawn, in the clean-clone sign-off run at commit 5854484
   * - W4
     - The preamplifier's own gain row biases the tail from an ideal 5 uA unit, 40 uA at every corner, and reads 9.0 at ss_cold, where the core with its own bias gives 6.39, while R5 named that row as its coverage.
     - moderate
     - the gain that the noise bench prints, of the preamplifier with its own bias and its real loads, is held to 6 at every corner. The cell's own row stays as a check of the drawn cell alone under a fixed tail.
     - the project's own row preamp_gain_core at all five corners (6.36 at ss_cold and 6.70 at ss_rlow in the clean-clone sign-off run at commit 5854484)
   * - W5
     - The decision bench triggered on the core's clock, after the macro's clkbuf_2, which adds about 0.2 ns that a user timing from the pin would see.
     - minor
     - the bench drives the macro's clock buffer from its own and times from the macro's pin
     - decision_time at all five corners (1.70 ns worst, at ss_cold, in the clean-clone sign-off run at commit 5854484)
   * - W6
     - A die calibrated near an end of the trim range shifts more under the supply ripple (1.30 mV at code 54 at ss_cold on a mismatched die, against 1 mV), while CI's sets calibrate between codes 26 and 41. When a switch gate moves, the cell node follows and its charge flows into the output that the cell feeds, and the charges cancel only at mid-scale. The driver PMOS devices had their n-well on vdd, which carried every supply edge onto the rail vsw and the switch gates.
     - serious
     - the DAC's 14 driver PMOS devices sit in an n-well of their own on vsw, which adds no device and no current. On the nominal die at ss_cold the worst code 20 mV from mid-scale (code 52) shifted 0.90 mV before and 0.55 mV after (``signoff sim signoff/kaytrim.toml ripple_ends --corner ss_cold``, extracted switches, preamplifier and latch, schematic bias and DAC, doc/notes_ripple_ends.rst). The mismatched die of the finding was not rerun.
     - the project's own row ripple_shift_range_ends (the ripple bench at the two codes whose thresholds lie 20 mV either side of mid-scale, no calibration, no mismatch, three corners): 0.50, 0.75 and 0.35 mV at tt, ss_cold and ff_hot with every cell drawn, in the clean-clone sign-off run at commit 5854484
   * - B1
     - Released from power-down with the supply steady, the start-up of the first cut fired only through the 4 Mohm RS2 (2.7 us to charge its sense node at ss_cold), so the bias would start 1.8 to 3 us late, after the logic's 640 ns wait.
     - serious
     - RS2 is replaced by MSU, a pfet W=0.42 L=15 with its gate at vss, which holds the sense node su at vdd whenever the loop carries no current. With nb clamped to vss, pg to vdd and the start-up device MS3's source opened, su rests at the level that fires the start-up, and scratch decks with ideal clamps released at a steady supply settled within 445 ns at every corner's worst point (doc/notes_bias.rst). The power-down devices themselves come with the power-down mode.
     - not yet covered in CI: bias_startup with points released from power-down and wake_ns come with the power-down mode
   * - B2
     - Gating the clock after the macro's clkbuf_2 leaves that buffer switching at 50 MHz (about 1.1 uA), and ngspice sees none of the logic's leakage (about 0.4 uA at ff and 85 C).
     - serious
     - clk gated by pd at the macro's pin, and the logic's leakage added from the routed netlist
     - not yet built: pd_current comes with the power-down mode
   * - B3
     - The area budgets were below the footprints of the devices that the plan kept: the bias without RS2 still had 4,240 um2 of footprint, and the trim DAC's units with a dummy ring 3,680 um2.
     - serious
     - RS2 is replaced by a long-channel pfet (bias footprint 10,152 to 4,147 um2). The reference diode keeps its 57 units, because with 14, 28 or 42 units the trim current settled in 506 to 1,367 ns at ss_cold against 500 ns (doc/notes_bias.rst). The trim DAC was drawn in 5,644.8 um2 against 6,000 as a strip, and in 5,878.4 um2 once reshaped for the core (X1), and the bias in 5,412.5 um2 against 5,000, above its budget by the reference array (2,822 um2) and RV (about 1,017 um2).
     - kaytrim_bias.area_um2 and kaytrim_trimdac.area_um2 in their own configurations, and kaytrim_core.area_um2 in signoff/kaytrim_core.toml: the drawn core is 94.66 by 167.965 um, 15,900 um2 against its 16,000 (clean-clone run at commit f8c65aa)
   * - B4
     - A pd before calibration has finished restarts the 89-cycle search, which a 1 us wake-up can't hold.
     - minor
     - 1 us applies after calibration; a pd before it ends in cal_done within the specification's 2 us
     - not yet built: wake_ns for both cases comes with the power-down mode
   * - B5
     - The tracking rule of background recalibration wraps at the code ends: at code 63 the test of c + 1 reads code 0 and steps to it.
     - serious
     - the test of c + 1 is skipped at 63 and no step down is taken at 0
     - not yet built: the logic bench's end-code cases with blanking come with the blanking mode
   * - X1
     - The trim DAC was drawn as a strip of 216.11 by 26.12 um and the bias is 94.50 by 57.27 um, so the two alone needed 17,789 um2 side by side or 18,022 um2 stacked, and no arrangement of the five cells fitted the core's 16,000 um2. A comparator 216 um wide is also a poor shape for a column.
     - serious
     - the DAC's unit array is 5 places across and 24 down, with the switch block turned beside it, so the cell is 94.66 by 62.10 um (5,878.4 um2) and shares an edge with the bias. The units keep W=1 L=16, each unit is mirrored through the array's centre, and the 32-unit cell takes both diagonals of the inner block. The ring's left column holds dummies of L=2, which keeps the cell inside its budget (doc/notes_layout_trimdac.rst). The core's script (layout/kaytrim_core.tcl) stacks bias, DAC and the bottom row of preamplifier, latch and switches in a box of 94.66 by 167.965 um, 15,899.6 um2 (doc/floorplan_core.rst).
     - kaytrim_trimdac.area_um2 and trimdac_midstep_sigma (0.077, 0.092 and 0.064 of a step at tt, ss_cold and ff_hot, ``signoff run signoff/kaytrim_trimdac.toml`` at commit 98e4e88); midcode_step_sigma 0.085 mV, ripple_shift_range_ends 0.599, 0.798 and 0.400 mV and bias_startup 243 to 431 ns on the reshaped extracted DAC (``signoff sim`` of offset, ripple_ends and startup at commit 98e4e88). The drawn core passes DRC and LVS with the reshaped DAC in it, and its area is kaytrim_core.area_um2 (15,900 um2, clean-clone run at commit f8c65aa).
   * - X2
     - The model bench's transistor search read each die's threshold up to 0.12 mV away from the loop's, because it took one decision a bit with the switches open and the plates driven, and against the loop's thresholds the model was 0.313 and 0.330 mV off on ss_cold samples 2 and 6. The rounding unit's weight at ss_cold split into 0.20 to 0.23 mV on six dies and 0.40 to 0.45 mV on four.
     - serious
     - the split was the measurement's: the threshold with the unit released was taken 80 ns after the code moved from 31 to 32, while the switch drivers' rail vsw, pulled down by 0.5 V when the 16- and 32-unit cells switch, was still recovering (about 150 ns at ss_cold). The bench now waits 8 cycles after such a change and leads every threshold trial with a decision of known sign, and round_mv reads 0.395 to 0.481 mV at ss_cold. The transistors' reference runs calibration's own sequence (one discard, eight votes a bit, the switches' release at the logic's point of the cycle) and finds the threshold at the core's pins as the loop does (doc/notes_model.rst).
     - model_agreement (10 samples at three corners) against that reference, and the table of the 30 dies beside the loop's in doc/notes_model.rst: the model on the bench's code on all 30 dies, the bench on the loop's code on 28 and within 0.052 mV of the loop's threshold there, and agreement_mv at most 0.082, 0.121 and 0.050 mV at tt, ss_cold and ff_hot (``signoff sim`` of loop, model and population at commit 44581c1, drawn core)
   * - X3
     - The ten tt dies ended at a mean threshold of +0.275 mV where a centred search leaves a mean near zero, and sample 1 ended at +0.90 mV, missing the stretch row alone. The logic opened the input switches 0.8 ns after a falling clock edge, while the latch's reset kickback reached the inputs, and after a decision that is high on every die, so a release of -0.145 mV in the mean (sigma 0.147 mV) stayed on the plates.
     - moderate
     - none needed: the charge that the switches leave on the plates stays there only until the column DAC's next sampling, and the residual is now read at the comparator's inputs, where it does not count. The switches stay closed through the search and open with done (Y1).
     - residual_offset at the comparator's inputs (doc/notes_residual_offset.rst)
   * - X4
     - Power-down leaves MVS, MDV1 and MDV2 conducting as three diodes from vdd to vss, 0.36 uA at ff_hot and 1.98 V in a scratch deck of the schematic DAC.
     - moderate
     - the stack is to be cut in power-down and counted in pd_current
     - not yet built: pd_current and wake_ns come with the power-down mode
   * - X5
     - The start-up row's only state check was the window of 0.55 to 1.6 times the design currents, so a precharge follower MQC left on, holding ntrim 10 to 50 % high, passed.
     - moderate
     - the start-up bench (and the bias's own bias_tail bench) reads qa and ntrim at the end, and a run counts as settled only with MQC cut off, its V_GS below -0.3 V. A healthy bias leaves about -0.62 V. On a scratch copy with MQL at L=2 instead of 4, run by hand on the schematic at tt, three of four points had the trim current inside the window with MQC's V_GS at +0.64 to +0.76 V, and all four now read as unsettled (doc/notes_bias.rst).
     - bias_startup at its 20 points, bias_tail_settle at three corners
   * - X6
     - CI took 1644 to 1799 s against the 30-minute aim, with ripple_ends at 298.8 s of CPU against 180 s and each of the model's nominal runs near 240 s of wall time, before the core's extraction and the two modes' benches.
     - moderate
     - ripple_ends runs each side of mid-scale as a run of its own (146 s of CPU each at tt), and the model's population, noise and supply step moved to a command bench of its own, population, with the project's row population_p99_mv, so the nominal model run keeps only what model_worst_residual and the planted DAC fault need (231.4 s before, 80.8 s after, at tt). No row, sample count or corner was dropped.
     - CI wall time, printed by .ci/run, and the CPU table of the README: the clean-clone run at commit 9d9ecd7 took 1650 s with the new row population_p99_mv and the reshaped DAC, against 1644 s for the run of the review, so the wall time did not fall, and the 30-minute aim has no room yet for the core's extraction and the two modes
   * - Y1
     - The search decided on floating inputs, trimming the switches' release charge into the threshold; the model population's largest residual at the inputs read 1.58 mV at ff_hot (commit 4507b03).
     - serious
     - switches closed through the search, opened with done
     - residual_offset, population_max_mv
