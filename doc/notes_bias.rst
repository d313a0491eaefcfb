kaytrim_bias design notes
=========================

Circuit
-------

The bias is a beta multiplier with K = 4. MN1 (nfet_01v8 W=4 L=1) is the diode of the loop and the reference of the preamplifier tail, and MN2a to MN2d are four copies of it with RS in their common source. MP1 and MP2 (pfet_01v8 W=8 L=2) mirror the loop 1:1. RV (res_high_po W=0.35, about 1 Mohm) is placed across MN1, so the PMOS mirror carries the PTAT current of MN1 plus V_GS/RV. MP3a and MP3b copy that sum into the trim reference, a diode of 64 separate nfet_01v8 W=1 L=16 instances at ntrim. The unit current is i(MP3) divided by the number of MR instances.

nbias is taken from the loop diode through RF (res_high_po, about 100 kohm) with MC1 (nfet_01v8 W=5 L=5) as the filter capacitor. ntrim has no separate filter, because the 9 pF of unit gates and the reference diode already set a pole near 100 ns.

The start-up branch is MS1 (a weak pfet_01v8 W=0.42 L=20 with its gate at vss), MS2 and MS3. While nb is low, MS1 holds su high and MS3 pulls pg to vss. Once the loop conducts, MS2 pulls su to within 30 mV of vss and MS3 is off. An earlier version of MS3 pulled pg to nb, which cannot start the loop at ss_cold and 1.62 V (see below).

Ports
-----

======  ======  ==============================================
Port    Dir     Description
======  ======  ==============================================
vdd     supply  column logic supply
vss     supply  ground
nbias   output  gate of the preamplifier tail (W=4 L=1 units)
ntrim   output  gate of the trim DAC units (W=1 L=16)
======  ======  ==============================================

Results
-------

All figures are from the schematic.

Trim step, ``signoff sim signoff/kaytrim.toml bias_step --corner C -j 2``:

=========  ========  ===========  ========  ========
Corner     step mV   unit nA      side uA   gm uS
=========  ========  ===========  ========  ========
tt         0.925     167          17.6      361
ss_cold    0.859     119          11.7      276
ff_hot     1.041     238          26.4      458
=========  ========  ===========  ========  ========

The spread from ss_cold to ff_hot is 1.21. The step needs a unit near 0.17 uA at tt, because a unit of 0.22 uA would give 1.2 mV against this pair's gm.

Start-up, ``signoff sim signoff/kaytrim.toml startup --corner tt --at vdd=1.8 --at temp=27 -j 2``: tail 35.2 uA, trim 10.7 uA (167 nA a unit), supply 56.2 uA for the bias and its loads, su at 14 mV. settle_ns is 684 (tail 344, trim 684), which misses the limit of 500 ns.

Start-up at the row's tt points, ``signoff sim signoff/kaytrim.toml startup --corner tt -j 2``:

=======  =====  ==========  =========  =========
Temp     vdd    settle_ns   tail ns    trim ns
=======  =====  ==========  =========  =========
-20      1.62   776         391        776
-20      1.98   687         337        687
85       1.62   685         356        685
85       1.98   623         317        623
=======  =====  ==========  =========  =========

The ss_cold and ff_hot points of the row were not run.

Open items
----------

The ntrim settling misses 500 ns at every point run. A plain diode reference cannot meet it, because the W=1 L=16 units of the diode add their own gate capacitance as fast as they add gm, so the time constant cannot fall below about 50 ns however many units are used, and the large-signal charge of 9 pF is slow as well. A start-up precharge of ntrim is needed. The tail is also below its 40 uA target at tt (35.2 uA), and RS must be reduced to about 8.8 kohm, after which the trim step must be checked again.

Failures
--------

==========================================  =============================================  =============================================
What failed                                 Cause                                          Fix
==========================================  =============================================  =============================================
pfet_01v8 W=4 L=4 mirror, pg at 0.33 V      V_SG of 1.47 V at 6.6 uA                       W=8 L=2
V_GS/R across MN1 at 300 to 600 kohm        loop K falls to 4 (1 - V_GS/(R I)) and the     RV of 1 Mohm, a smaller share
                                            loop collapses at ss_cold
MS3 from pg to nb                           V_SG is then vdd - V_GS, below the pfet        MS3 pulls pg to vss
                                            threshold at ss_cold and 1.62 V
MS2 W=1 L=1 against MS1 L=20                su at 0.56 V at -20 C and 1.98 V, MS3          MS2 W=2 L=0.5, MS3 W=1 L=1
                                            partly on
32 MR units, one MP3                        trim settles in 1000 ns                        64 units and two MP3 (still 684 ns at tt)
==========================================  =============================================  =============================================
