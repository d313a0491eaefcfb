Crossings
=========

Before the corners are closed, the shortest bench of each block is run once at the crossings that the specification's ranges allow. The sign-off command moves vdd and temperature at a corner (``--at``), so each process corner was run at both ends of supply and temperature. These runs are outside CI. The trim range, decision time and noise tables below are from the schematic, run before the core was drawn. The trim runs started just before the trim DAC's switch-rail mirror was made smaller (commit 5d78d2b), a change that moves no DC threshold, and the decision and noise runs may have used either mirror.

The crossing of the preamplifier headroom case (ff, 85 C, 1.62 V, vcm 1.05 V) is among them: ff_hot sets vcm to 1.05 V.

Trim range
----------

``signoff sim signoff/kaytrim.toml trim --corner ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,85``

=========  =======  =====  ==============
Corner     Temp C   vdd V  trim_range_mv
=========  =======  =====  ==============
ss_cold    -20      1.62   27.82
ss_cold    -20      1.98   27.81
ss_cold    85       1.62   33.55
ss_cold    85       1.98   33.66
ff_hot     -20      1.62   27.20
ff_hot     -20      1.98   27.27
ff_hot     85       1.62   33.46
ff_hot     85       1.98   33.56
=========  =======  =====  ==============

The range follows temperature more than process, because the PTAT share of the unit current sets it. The smallest, 27.20 mV at fast and cold, keeps 2.2 mV above the limit of 25 mV.

Decision time
-------------

``signoff sim signoff/kaytrim.toml decision --corner ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,85``

=========  =======  =====  ============
Corner     Temp C   vdd V  decision_ns
=========  =======  =====  ============
ss_cold    -20      1.62   0.685
ss_cold    -20      1.98   0.412
ss_cold    85       1.62   0.766
ss_cold    85       1.98   0.455
ff_hot     -20      1.62   0.474
ff_hot     -20      1.98   0.305
ff_hot     85       1.62   0.603
ff_hot     85       1.98   0.348
=========  =======  =====  ============

Noise estimate and gain
-----------------------

``signoff sim signoff/kaytrim.toml noise --corner ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,85``

=========  =======  =====  ===========================  ======
Corner     Temp C   vdd V  input_noise_estimate_mv      gain
=========  =======  =====  ===========================  ======
ss_cold    -20      1.62   0.255                        6.96
ss_cold    -20      1.98   0.249                        7.55
ss_cold    85       1.62   0.288                        7.96
ss_cold    85       1.98   0.287                        8.45
ff_hot     -20      1.62   0.266                        7.61
ff_hot     -20      1.98   0.260                        8.22
ff_hot     85       1.62   0.306                        8.33
ff_hot     85       1.98   0.304                        8.95
=========  =======  =====  ===========================  ======

The preamplifier's gain stays above 6 at every crossing, so the latch's offset over gain stays within its share of the budget.

Bias start-up
-------------

The start-up row runs at these points itself, so it needs no separate run here.

Passives against transistors
----------------------------

signoff/kaytrim.toml adds two corners of its own, so that every row that names no corners (trim range, decision time, noise estimate and bias start-up) runs there in CI as well.

=========  =======  =====  =====  =========  ==========================================================
Corner     Process  vdd V  Temp   R and C    Why
=========  =======  =====  =====  =========  ==========================================================
ff_rhigh   ff       1.62   85     high       largest load drop, the preamplifier's headroom case at vcm 1.05 V
ss_rlow    ss       1.62   -20    low        least preamplifier gain and slowest latch, vcm 0.95 V
=========  =======  =====  =====  =========  ==========================================================

The sign-off run of ``.ci/run`` on a clean clone at commit a63c994, with the input switches, preamplifier and latch extracted and the bias and trim DAC as schematic, gave there:

=========  ============  ===========================  ===============  ===========
Corner     decision_ns   input_noise_estimate_mv      trim_range_mv    settle_ns
=========  ============  ===========================  ===============  ===========
ff_rhigh   1.089         0.265                        32.71            406 to 429
ss_rlow    1.505         0.235                        29.92            288 to 350
=========  ============  ===========================  ===============  ===========

The settling times are the bias start-up at both ends of supply and temperature at that corner. ss_rlow has the slowest decision of the five corners, and ff_rhigh the largest noise estimate, both well inside their rows.

Headroom case of the whole circuit
----------------------------------

The loop bench was run once at ff_hot with the supply at 1.62 V (fast devices, 85 C, vcm 1.05 V), with the input switches, preamplifier and latch extracted: ``signoff sim signoff/kaytrim.toml loop --corner ff_hot --at vdd=1.62 --samples 0``. With the design files of commit 59cc33c it calibrated to code 32 in 1770.6 ns, made no wrong decision on the test sequence, and left a residual offset of 0.575 mV with no hysteresis. The macro drew 117.7 uA there, against 84 uA at tt (the specification holds the supply current at typical only). A first run before the bias and latch changes of this issue gave code 32, no wrong decision and 0.525 mV.
