Kaytrim datasheet
=================

Kaytrim is the self-calibrating comparator of a 10-bit column SAR ADC for a CMOS image sensor, on SKY130 (sky130A) with 1.8 V devices only. A resistively loaded NMOS preamplifier drives a StrongARM latch, whose NAND SR stage holds each decision for the SAR logic. A 6-bit binary current trim DAC at the preamplifier outputs cancels the offset. At start-up the calibration logic shorts both inputs to vcm and, with them held there, searches the trim code by successive approximation, keeping a bit when five or more of eight decisions are high. It then releases the inputs, raises cal_done and stops its own clock, and the threshold stays within 1.2 mV of zero at the supply and temperature at which it calibrated. It moves when the die's temperature changes afterwards, most on dies far from mid-scale.

Every figure below is from ``signoff run`` of every configuration in signoff/ at commit 44581c1, unless another run is named. Each says whether it comes from the model, the schematic or an extracted layout.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - column logic supply, 1.62 to 1.98 V
   * - inp, inn
     - input
     - column DAC top plates
   * - vcm
     - input
     - common-mode reference that calibration shorts the inputs to
   * - clk
     - input
     - comparator clock, 50 MHz, the latch evaluates while clk is high
   * - rst_n
     - input
     - asynchronous reset, active low, whose release starts calibration
   * - outp, outn
     - output
     - SR outputs, outp high when inp is above inn, valid from the rising clock edge plus the decision time until the next rising edge
   * - cal_done
     - output
     - high once calibration has finished and its clock is stopped
   * - trim0 to trim5
     - output
     - the calibrated code, for test read-out

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 85 C
   * - clock
     - 50 MHz
   * - input common mode (vcm)
     - 0.95 to 1.05 V
   * - input source
     - 1 pF on each input (the column DAC's top plate)
   * - output load
     - 10 fF on each output

vcm must never lead vdd by more than 0.3 V, so the common-mode line rises with or after the column supply and falls with or before it. The input switches' PMOS devices sit in an n-well on vdd, and a vcm above an unpowered vdd forward-biases their drain junctions into it. With vcm driven through 1 kohm and vdd held at 0 V, the macro then draws 157 uA from vcm at tt, 64 uA at ss_cold and 277 uA at ff_hot (design deck vcm_backfeed at the three corners, run with `signoff sim`, as the README gives under power sequencing).

Calibration
-----------

While rst_n is low the code is 32 with the rounding unit on and the inputs shorted to vcm. After release a two-stage synchroniser and 32 settling cycles let the bias and the inputs settle. The search then runs with the inputs still shorted to vcm, so that it trims the comparator's own threshold. Each bit from trim5 down is set, the first decision after the code changes is discarded and eight are counted. After bit 0 the rounding unit and the input switches are released together and cal_done rises, 89 cycles after release (1.78 us at 50 MHz). The rounding unit lowers the threshold by half a step during the search, so the residual lies within half a step of zero rather than up to a whole step on one side.

The input switches leave a small differential charge on the column DAC's top plates as they open, which shifts the threshold seen from the column DAC's sources until the column DAC samples again. A conversion begins with that sampling, which puts the top plates back on vcm, so every conversion sees the comparator's own threshold, and the residual rows are read at the comparator's inputs. Before the first sampling the threshold seen from the sources lay 0.19 to 0.71 mV below it on the loop bench's 30 dies (extracted core).

Performance
-----------

The table gives every row of the sign-off with its worst figure over corners and mismatch samples. The whole-circuit benches simulate the drawn core's flat C-only extraction, which holds the five analog cells and the straps between them. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C), ff_hot (ff, 1.98 V, 85 C) and the project's crossings ff_rhigh and ss_rlow (doc/crossings.rst). The noise row is an estimate from .noise, because ngspice has no periodic noise analysis. Stretch rows gate nothing.

.. include:: datasheet_rows.rst

Residual over a large population
--------------------------------

The model (doc/notes_model.rst) takes its parameters from the transistors at each corner's nominal die and its sigmas from 16 further mismatch draws of the core, then calibrates 100,000 dies with noise on every decision. Each die's residual is read at the comparator's inputs after the rounding unit is released. The figures are from the population bench of that run, on the drawn core's extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Unit sigma (%)
     - Noise (mV rms)
     - Median (mV)
     - 99th percentile (mV)
     - Largest (mV)
     - Dies above 1.2 mV
   * - tt
     - 3.19
     - 1.15
     - 0.198
     - 0.239
     - 0.603
     - 0.833
     - 0
   * - ss_cold
     - 3.31
     - 1.42
     - 0.191
     - 0.227
     - 0.574
     - 0.818
     - 0
   * - ff_hot
     - 3.10
     - 0.91
     - 0.210
     - 0.263
     - 0.653
     - 0.922
     - 0

No die of the population ended on code 0 or 63, and none lies beyond 1.2 mV. The largest residuals come where the rounding unit's half step, the step error and the noise of the search add up. The residual magnitudes are from the model, with the transistors' parameters of the extracted core. The population assumes a quiet supply. The threshold shift under supply ripple is held by its own rows on the transistors.

.. image:: datasheet_threshold.png

Decision time
-------------

Decision time is measured from the clock edge to the SR output crossing half the supply into 10 fF, with the previous decision on the other side. The model's line is t = t_0 + tau ln(dV / (A V_od)), fitted to the transistors at six overdrives.

.. image:: datasheet_decision.png

Trim transfer
-------------

The threshold against the code, with the rounding unit on as during the search. The lines are the model on each corner's measured weights, the filled points the transistors' thresholds near mid-scale (model bench), and the open squares the trim bench's thresholds at codes 0 and 63, where the preamplifier outputs cross with the latch in reset, placed about the model's threshold at zero net trim current. The model's weights are measured near mid-scale, where calibration ends, and the ends of the range lay 0.77 to 0.88 mV beyond its lines in the sign-off run at commit 5854484, because the input pair compresses at 30 mV.

.. image:: datasheet_trim.png

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - kaytrim_inswitch
     - 105.77
     - drawn
   * - kaytrim_preamp
     - 1723.8
     - drawn
   * - kaytrim_latch
     - 351.85
     - drawn
   * - kaytrim_bias
     - 5412.5
     - drawn
   * - kaytrim_trimdac
     - 5878.4
     - drawn, reshaped for the core (``signoff run signoff/kaytrim_trimdac.toml`` at commit 98e4e88)
   * - kaytrim_core
     - 15,900
     - drawn, the five cells above with the straps between them in a box of 94.66 by 167.965 um, against a budget of 16,000 um2
   * - kaytrim_cal
     - 1308.8
     - standard cells placed and routed by the stock flow, 107 cells, fill and tap cells left out
   * - macro
     - 17,208.8
     - the core's box and the logic's area added, with the clock buffer and the wiring between core and logic left out

The drawn cells' areas, the core's among them, are the sign-off's CELL.area_um2 figures from their own configurations (kaytrim_core.area_um2 is the core's bounding box, 94.66 by 167.965 um, rounded). The core and the calibration logic are not drawn together, so the macro's area is a sum, not a bounding box. The core's layout (doc/floorplan_core.rst) stacks the bias, the trim DAC and a bottom row of preamplifier, latch and input switches, and its pins are listed there. The core's LEF is written by Magic from the core's script and checked by the sign-off.

.. image:: layout_kaytrim_core.png

.. image:: layout_kaytrim_preamp.png
.. image:: layout_kaytrim_latch.png
.. image:: layout_kaytrim_inswitch.png
.. image:: layout_kaytrim_bias.png
.. image:: layout_kaytrim_trimdac.png

Limits of these figures
-----------------------

Every whole-circuit figure includes the straps between the five cells as capacitance; their resistance is not extracted. The threshold shift under supply ripple grows with the distance of the calibrated code from mid-scale, and its own row holds the codes whose thresholds lie 20 mV either side of mid-scale on the nominal die (doc/notes_ripple_ends.rst). The model's weights are linear and measured near mid-scale, so a die with an offset near the end of the trim range is outside what it was compared on. The residual is the threshold at the comparator's inputs, which a conversion sees once the column DAC has sampled after cal_done.

The plots are drawn by ``python3 doc/plots/datasheet.py build/signoff/kaytrim/spec doc`` from the same run, and the row table is typed out by doc/plots/datasheet_rows.py.
