Residual offset notes
=====================

Calibration holds the input switches closed from reset release until done, so every decision
of the search is taken with both inputs on vcm and the search trims the comparator's own
threshold. The switches open together with the rounding unit's release, one cycle after the
last code change, and cal_done rises 89 cycles after reset release.

Residual at the comparator's inputs
-----------------------------------

The search ends on the highest code c whose decisions are high with the rounding unit on, so
V_th(c, 1) lies within one step below zero. Releasing the rounding unit, worth half a step,
centres it, and the residual is

   V_res = V_th(c, 0)

the threshold at the comparator's own inputs, within half a step of zero (0.48 mV at tt with
the nominal die's step of 0.955 mV, model bench at commit 44581c1).

When the switches open they leave a differential charge V_in on the floating inputs. Seen from
the column DAC's sources through the 1 pF plates, the threshold is then

   V_dac = (V_th(c, 0) - V_in) / g_p

with g_p the share of a step at the column DAC that reaches the inputs (0.914 to 0.922 on the
nominal dies, measured by the model bench of commit 4507b03). The column
DAC's next sampling puts its top plates back on vcm and clears V_in, so every conversion sees
V_res. The loop bench therefore reads the threshold at the pins, as inp less inn, and prints
the threshold at the sources as dac_threshold_mv. Its test sequence runs through the plates
before any sampling, so its decisions at 2 mV see V_dac.

The bisection moves the sources, and each trial's bound is kept as the differential input at
the pins 0.3 ns before the core's clock falls, in the trial's evaluation phase. The threshold
is the mean of a bisection whose trials follow a level 20 mV below and one whose trials follow
a level 20 mV above, 8 halvings each from 6.4 mV, which resolves about 0.05 mV at the pins.
An alter between stops is a step that the integrator is not told of, so the floating inputs
ring from one large time step to the next until the rising clock edge forces small steps, and
read before that edge they can be tenths of a millivolt off.

Results
-------

All figures are from ``signoff sim signoff/kaytrim.toml loop model population --corner
tt,ss_cold,ff_hot --samples 10 -j 8`` at commit 44581c1, on the drawn core's flat extraction.
Each entry gives the code, the threshold at the pins and the threshold at the sources in mV.

.. list-table:: Code and threshold after calibration, 10 dies at each corner
   :header-rows: 1

   * - Sample
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 28, -0.021, -0.525
     - 28, +0.146, -0.325
     - 28, -0.354, -0.925
   * - 2
     - 32, -0.248, -0.775
     - 32, -0.450, -0.975
     - 32, +0.033, -0.500
   * - 3
     - 33, -0.432, -0.900
     - 34, +0.005, -0.425
     - 33, +0.007, -0.450
   * - 4
     - 30, -0.427, -0.725
     - 30, -0.369, -0.675
     - 31, +0.497, +0.275
   * - 5
     - 38, +0.413, +0.225
     - 38, -0.423, -0.700
     - 37, +0.412, +0.225
   * - 6
     - 29, -0.362, -1.075
     - 29, -0.323, -0.975
     - 30, +0.517, -0.175
   * - 7
     - 31, +0.172, -0.025
     - 31, +0.033, -0.200
     - 31, +0.303, +0.100
   * - 8
     - 32, +0.200, -0.425
     - 32, +0.142, -0.450
     - 32, +0.285, -0.375
   * - 9
     - 29, -0.395, -0.975
     - 29, -0.447, -1.000
     - 30, +0.377, -0.175
   * - 10
     - 31, +0.339, +0.000
     - 31, +0.343, +0.000
     - 31, +0.178, -0.200
   * - Mean at the pins
     - -0.076
     - -0.134
     - +0.225
   * - Worst at the pins
     - -0.432
     - -0.450
     - +0.517

The row residual_offset reads 0.432, 0.450 and 0.517 mV at tt, ss_cold and ff_hot, within the
stretch row's 0.8 mV at every corner. Every run had errors = 0 on the test sequence, and the
calibration time was 1770.6 to 1770.8 ns. At the sources the threshold lies 0.19 to 0.71 mV
below the one at the pins, so the release V_in is positive on all 30 dies. Nine of the ten
ff_hot dies end above zero at the pins. The model, whose residual is the driven threshold
V_th(c, 0), agrees with the transistors on each of those dies within 0.05 mV (doc/notes_model.rst),
so the lean is in the dies' thresholds and not in the reading.

The model's population of 100,000 dies about the nominal die, read at the comparator's inputs,
has a 99th percentile of 0.603, 0.574 and 0.653 mV and a largest residual of 0.833, 0.818 and
0.922 mV at tt, ss_cold and ff_hot, in the same run. The project's own rows population_p99_mv
and population_max_mv hold both to the specification's 1.2 mV.
