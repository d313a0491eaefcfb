Residual offset notes
=====================

Calibration opens the input switches on the falling clock edge at which the search starts,
34 edges after reset release, with the code at 32 and the rounding unit on. From then on the
inputs float on the 1 pF plates of the column DAC, and every decision of the search includes
the differential charge that the switches left on them, so the search trims that charge out
together with the die's offset. The rounding unit is released after bit 0 and cal_done rises
89 cycles after reset release, as before.

The column DAC must hold its top plates still from the switch release until cal_done rises,
because the search takes any step that reaches the inputs in that time for offset. The loop
bench holds them at zero until 2002 ns.

Residual at the column DAC
--------------------------

The threshold found through the floating plates after calibration is

   V_res = (V_th(c, 0) - V_in) / g_p

with V_th(c, 0) the threshold at the final code c with the rounding unit released and the
inputs driven, V_in the differential input that the switches leave on the floating inputs,
and g_p (about 0.93) the share of a step at the column DAC that reaches the inputs. The search
ends on the highest code whose decisions are high with the rounding unit on, so
V_th(c, 1) - V_in lies within one step below zero, and the rounding unit, worth half a step,
centres it. A die therefore ends within half a step of zero through the plates (about
0.51 mV at tt).

The design deck loop_release runs the loop bench and also reports V_in, read in the reset
phase at 2001.5 ns (release_mv), and V_th(c, 0), found after the loop's own search with the
plates shorted and the inputs driven through 1 kohm (driven_mv, nine halvings from 2 mV).

Results
-------

All figures are from the loop bench on the extracted cells, composed without the wiring
between them, with 10 mismatch samples at each corner. After is
``signoff sim signoff/kaytrim.toml loop --corner C --samples 10`` at commit bb1b1c7 (tt and
ss_cold) and 07074b4 (ff_hot), which differ only by a design deck. Before is the same
command at commit 66b9e69 at tt, and at ss_cold and ff_hot a scratch copy of the loop deck at
commit bb5a875 whose logic was compiled from the RTL of 66b9e69, on the same cells. Each entry
gives the code and the threshold through the plates in mV, found to 0.05 mV.

.. list-table:: Code and threshold before and after
   :header-rows: 1

   * - Sample
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - 1
     - 29, +0.900
     - 28, 0.000
     - 28, +0.350
     - 28, +0.425
     - 29, +0.425
     - 29, +0.550
   * - 2
     - 33, +0.300
     - 33, +0.275
     - 33, +0.375
     - 33, +0.350
     - 33, +0.350
     - 33, +0.325
   * - 3
     - 29, +0.650
     - 28, -0.275
     - 28, -0.125
     - 28, -0.050
     - 29, +0.400
     - 29, +0.525
   * - 4
     - 27, +0.100
     - 27, +0.225
     - 27, +0.450
     - 26, -0.400
     - 28, +0.650
     - 27, -0.250
   * - 5
     - 26, -0.325
     - 26, -0.125
     - 26, +0.050
     - 26, +0.175
     - 27, +0.050
     - 27, +0.250
   * - 6
     - 36, -0.050
     - 36, -0.150
     - 36, -0.500
     - 37, +0.500
     - 35, -0.550
     - 36, +0.500
   * - 7
     - 30, -0.150
     - 30, -0.075
     - 30, -0.025
     - 30, +0.025
     - 30, -0.325
     - 30, -0.250
   * - 8
     - 37, +0.175
     - 37, +0.025
     - 37, -0.175
     - 37, -0.250
     - 36, -0.300
     - 36, -0.450
   * - 9
     - 33, +0.700
     - 32, -0.350
     - 33, +0.450
     - 33, +0.425
     - 32, -0.175
     - 32, -0.175
   * - 10
     - 29, +0.450
     - 28, -0.450
     - 29, +0.450
     - 28, -0.450
     - 29, +0.300
     - 29, +0.400
   * - Mean (mV)
     - +0.275
     - -0.090
     - +0.130
     - +0.075
     - +0.082
     - +0.143
   * - Worst (mV)
     - +0.900
     - -0.450
     - -0.500
     - +0.500
     - +0.650
     - +0.550

After the change the row residual_offset reads 0.45 mV at tt, 0.50 mV at ss_cold and 0.55 mV
at ff_hot, within the stretch row's 0.8 mV at every corner. Every run had errors = 0 on the
test sequence, and the calibration time stayed at 1770.6 to 1770.8 ns. The step is larger at
ff_hot, so half a step through the plates is about 0.57 mV there.

The mean at tt fell from +0.275 to -0.090 mV. At ss_cold and ff_hot the means lay within
1.4 standard errors of zero before and after (about 0.1 mV for ten dies spread over one
step), so no systematic term shows there. Sample 6 at ss_cold lies on a step boundary and
ends 0.5 mV away on either side of it.

A second draw at tt (the same commands with ``--seed 2``, samples 20001 to 20010, before
again on the scratch copy) gave a mean of +0.113 mV and a worst of 0.625 mV before, and a mean
of -0.133 mV and a worst of 0.500 mV after, with errors = 0. Over both draws the twenty dies
after the change have a mean of -0.111 mV, 1.8 standard errors from zero, so a remaining
term of that size is not ruled out by twenty dies. In the first draw V_th(c, 0) - V_in lay within half a
step of zero on every die (loop_release, below), so no search there ended on a wrong code.

With the trim DAC reshaped for the core, whose extraction lists its devices in another order
and so draws other dies, ``signoff sim signoff/kaytrim.toml loop --corner tt --samples 10``
and the same at ss_cold and ff_hot at commit 70dd332 (extracted cells) ended with a mean
threshold of +0.030, -0.023 and +0.175 mV and a worst of 0.475, 0.400 and 0.475 mV, with
errors = 0 and a calibration time of 1770.6 to 1770.8 ns. Nine of the ten ff_hot dies ended
above zero. The twenty tt dies above, on the earlier DAC, leaned the other way, so the sign
of a remaining term is not settled by these draws.

The logic's own bench is in the Calibration logic notes. ``python3 flow/run.py`` at commit
bb5a875 routed the logic with route_violations = 0, a setup and hold slack of 2.255 and
0.572 ns at the slow corner and 4.180 and 0.186 ns at the fast corner.

Systematic shift of the former sequence
---------------------------------------

Up to commit 66b9e69 the switches opened together with the rounding unit after bit 0. The
ten tt dies then ended at a mean threshold of +0.275 mV, where a centred search leaves a
mean near zero, and sample 1 ended at +0.90 mV on code 29.

The terms were separated on a scratch copy of the loop deck at that commit. It drove cal,
cal_b and round from a source through the same kit buffers at the logic's own time (cal
crossing half supply at 1980.81 ns, as from the logic), read V_in in the reset phase at
2001.5 ns, and after the loop's search found V_th(c, 0) and V_th(c, 1) with the plates
shorted and the inputs driven. It gave the loop's code on every die and the loop's threshold
within 0.025 mV.

.. list-table:: Terms of the former sequence at tt, scratch copy of the loop deck at 66b9e69, extracted cells
   :header-rows: 1

   * - Sample
     - Code
     - Threshold (mV)
     - V_in (mV)
     - V_th(c, 0) (mV)
     - V_th(c, 1) (mV)
     - Rounding weight (mV)
   * - 1
     - 29
     - +0.900
     - -0.377
     - +0.457
     - -0.035
     - 0.492
   * - 2
     - 33
     - +0.300
     - +0.081
     - +0.387
     - -0.113
     - 0.500
   * - 3
     - 29
     - +0.650
     - -0.348
     - +0.238
     - -0.242
     - 0.481
   * - 4
     - 27
     - +0.100
     - -0.126
     - -0.055
     - -0.527
     - 0.473
   * - 5
     - 26
     - -0.325
     - -0.058
     - -0.387
     - -0.840
     - 0.453
   * - 6
     - 36
     - -0.075
     - +0.023
     - -0.008
     - -0.527
     - 0.519
   * - 7
     - 30
     - -0.150
     - -0.081
     - -0.234
     - -0.699
     - 0.465
   * - 8
     - 37
     - +0.175
     - -0.168
     - +0.016
     - -0.469
     - 0.484
   * - 9
     - 33
     - +0.700
     - -0.236
     - +0.414
     - -0.051
     - 0.465
   * - 10
     - 29
     - +0.450
     - -0.158
     - +0.254
     - -0.219
     - 0.473

The release is the systematic term. V_in had a mean of -0.145 mV (sigma 0.147 mV), which
puts +0.156 mV into the mean threshold through the plates. V_th(c, 0) had a mean of
+0.108 mV. The rounding weight, V_th(c, 0) less V_th(c, 1), lay between 0.453 and
0.519 mV with a mean of 0.481 mV, against half of the 0.95 mV step, so it adds about
0.005 mV. The rest of the mean of V_th(c, 0) is where ten dies happen to fall within one
step, whose uniform spread gives the mean of ten dies a standard error of 0.087 mV.

The last decision's memory did not move the search. V_th(c, 1) lay between -0.840 and
-0.035 mV, within one step below zero on every die, and the driven thresholds found from
either side differed by 0.016 to 0.078 mV.

The release charge depends on when the switches open. The logic opened them 0.8 ns after a
falling clock edge (cal at 1980.81 ns, cal_b at 1980.92 ns), while the latch resets and its
reset kickback reaches the inputs through the preamplifier. The decision before it was high
on every die, because the logic takes one more decision at the final code before done rises,
and that code's decisions with the rounding unit on are high. The same scratch copy with the
switches and the rounding unit opened 5 ns later, in the quiet part of the reset phase, moved
V_in by +0.094 to +0.126 mV on the ten dies (mean +0.110 mV), so the kickback trapped at the
logic's release was nearly the same on every die. V_in then had a mean of -0.034 mV, and the
mean threshold fell to +0.158 mV, but sample 1 still ended at 0.80 mV, because a release at a
quiet point still leaves each die's own charge in the residual.

Sample 1 shows both terms at their largest. V_th(29, 1) was -0.035 mV, so the die lay at the
top of its step with V_th(29, 0) at +0.457 mV, and the release added 0.377 mV to that, which
gave 0.90 mV through the plates.

Opening the switches only before bit 0 (at 1780.6 ns, in the same scratch copy) moved sample 1
to code 28 at -0.075 mV and left sample 2 on code 33 at 0.325 mV. Bit 0 absorbs the release
only where bits 5 to 1 left room for it, and V_in reached -0.484 mV on sample 1 when the
switches opened at the start of the search, half a step. Opening them at the start of the
search absorbs the release on every die within the trim range and takes no extra cycle.

With the present sequence the switches open right after the decision at code 32, whose sign
differs from die to die. In ``signoff sim signoff/kaytrim.toml loop_release --corner tt
--samples 10`` at commit bb5a875 (extracted cells), V_in lay between -0.484 and +0.121 mV
(mean -0.188 mV), and the search absorbed it: driven_mv less release_mv lay between -0.437
and +0.276 mV on the ten dies, and each die ended on the loop's code and threshold.

Model
-----

The model's search (Comparator model, Equations) still decides with the inputs shorted and
adds the release once the search has ended, which is the former sequence. Its residual and
its population therefore hold the release spread that the present search trims out.
