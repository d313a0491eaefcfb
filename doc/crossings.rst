Crossings
=========

Before the corners are closed, the shortest bench of each block is run once at the crossings that the specification's ranges allow. The sign-off command moves vdd and temperature at a corner (``--at``), so each process corner was run at both ends of supply and temperature. These runs are outside CI. All figures are from the schematic. The trim runs started just before the trim DAC's switch-rail mirror was made smaller (commit 5d78d2b), a change that moves no DC threshold, and the decision and noise runs may have used either mirror.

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

Not run
-------

Resistors at one extreme with transistors at the other (slow poly with fast devices, and the reverse) were not run, because the sign-off command sets the resistor corner only with the process corner. This stands in signoff/pending.
