kaytrim_bias design notes
=========================

Circuit
-------

The bias is a beta multiplier with K = 4. MN1 (nfet_01v8 W=4 L=1) is the diode of the loop and the reference of the preamplifier tail, and MN2a to MN2d are four copies of it with RS (9 kohm) in their common source. MP1 and MP2 (pfet_01v8 W=8 L=2) mirror the loop 1:1. RV (880 kohm) is placed across MN1, so the PMOS mirror carries the PTAT current of MN1 plus V_GS/RV. RS and RV were scaled together from 10 kohm and 1 Mohm, which keeps the ratio of the two shares. MP3a and MP3b copy that sum into the trim reference, a diode of 64 separate nfet_01v8 W=1 L=16 instances at ntrim. The unit current is i(MP3a) + i(MP3b) divided by 64.

nbias is taken from the loop diode through RF (100 kohm) with MC1 (nfet_01v8 W=5 L=5) as the filter capacitor.

The start-up branch is MS1, RS2 and MS3. MS1 is a quarter-size copy of MP1, so it holds su near vdd once the loop conducts, against the 0.5 uA of RS2 (4 Mohm). While the loop is off, pg sits at vdd, MS1 is off, RS2 pulls su low and MS3 injects current into nb.

ntrim is precharged by the follower MQC. MQS is a trim unit whose drain qa is loaded by MQL, a pfet copy of the loop carrying about 0.6 of a unit. While ntrim is below the level at which MQS sinks that current, qa is high and MQC charges ntrim. As ntrim passes that level, qa falls to about 0.1 to 0.25 V and MQC is cut off with V_GS near -0.5 V, so the final trim current is set by the reference diode alone. qa can't rise before the loop conducts, because MQL is mirrored from pg.

The schematic is written by xschem/gen_bias.py.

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

At tt, 27 C and 1.8 V (``signoff sim signoff/kaytrim.toml startup --corner tt --at vdd=1.8 --at temp=27``) the tail is 39.65 uA, the trim reference 12.07 uA (188.6 nA a unit) and the supply 63.91 uA, so the bias with its branches takes 24.3 uA. settle_ns is 427.

Trim step, ``signoff sim signoff/kaytrim.toml bias_step --corner C -j 2``:

=========  ========  ========  ========
Corner     step mV   unit nA   gm uS
=========  ========  ========  ========
tt         0.942     188.6     400.6
ss_cold    0.873     133.2     305.3
ff_hot     1.063     270.3     508.6
=========  ========  ========  ========

Start-up, ``signoff sim signoff/kaytrim.toml startup --corner C --at vdd=1.62,1.98 --at temp=-20,85 -j 2``, settling of the tail and of the trim current in ns after the end of the supply ramp:

=========  =======  =====  ==========  =======  =======
Corner     Temp     vdd    settle_ns   tail     trim
=========  =======  =====  ==========  =======  =======
tt         -20      1.62   420         321      420
tt         -20      1.98   436         173      436
tt         85       1.62   383         312      383
tt         85       1.98   423         236      423
ss_cold    -20      1.62   526         351      526
ss_cold    -20      1.98   495         207      495
ss_cold    85       1.62   487         337      487
ss_cold    85       1.98   484         239      484
ff_hot     -20      1.62   332         298      332
ff_hot     -20      1.98   376         201      376
ff_hot     85       1.62   320         285      320
ff_hot     85       1.98   362         221      362
=========  =======  =====  ==========  =======  =======

The precharge current into ntrim at the end of the same tt runs is below 15 fA (precharge_na in the bench).

DC sweep, ``signoff sim signoff/kaytrim.toml bias_dc --corner tt`` at code 0 with the rounding unit off: no dynamic gmin stepping in the 81 points. At code 32 with the rounding unit on, 79 of 81 points still fall back to gmin stepping, and this does not come from the bias (see below).

Start-up with the real loads
----------------------------

benches/startup.sp now loads the bias with kaytrim_preamp (inputs at vcm through 1 kohm), the latch in reset and kaytrim_trimdac at code 32 with the rounding unit on, its lines driven by kit buffers. The tail current is taken in the preamplifier's vss and the trim current in the DAC's vss, so the trim current includes the vsw rail. bias_ua is the current into the bias alone.

All figures are from the schematic, ``signoff sim signoff/kaytrim.toml startup --corner C -j 2`` (the row's four crossings):

=========  =======  =====  ==========  =======  =======  =======  =======
Corner     Temp     vdd    settle_ns   tail     trim     tail uA  bias uA
=========  =======  =====  ==========  =======  =======  =======  =======
tt         -20      1.62   1267        337      1267     31.64
tt         -20      1.98   1004        177      1004     34.71
tt         85       1.62   1138        312      1138     45.54    26.93
tt         85       1.98   2799        234      2799     48.31    28.48
ss_cold    -20      1.62   1566        1314     1566     26.12    17.27
ss_cold    -20      1.98   1201        974      1201     28.76    18.80
ss_cold    85       1.62   1276        337      1276     38.23    23.05
ss_cold    85       1.98   924         239      924      40.59    24.40
ff_hot     -20      1.62   1037        313      1037     39.72    24.79
ff_hot     -20      1.98   2799        195      2799     43.36    26.85
ff_hot     85       1.62   901         284      901      56.34    32.75
ff_hot     85       1.98   2799        217      2799     59.74    34.62
=========  =======  =====  ==========  =======  =======  =======  =======

Every point misses the 500 ns row. A trim figure of 2799 ns means the DAC current was still moving by more than 1 % at the end of the 3 us run. The stand-in units of the previous bench held their drains at a fixed voltage, so they hid the DAC's own start-up, which is not yet separated from that of ntrim.

Open items
----------

ss_cold at -20 C and 1.62 V misses the 500 ns row (526 ns), and the tt points leave less margin than the 400 ns aimed at. The trim current overshoots by 15 to 25 mV on ntrim at high supply, because qa is lifted above vdd through the gate of MQC while ntrim rises and must be discharged by MQS before the follower stops. At low supply and cold the loop conducts late (ntrim is still near 0 V 100 ns after the ramp), so the start-up kick of MS3 and the size of MQC still need work.

The DAC holds the other DC convergence fault. With nbias and ntrim from ideal sources and no bias at all, code 32 falls back to gmin stepping at 58 of 61 points. Bit 5 alone with its drivers does so at every point, and it converges when trim5 is low or when sel5 is driven by an ideal source in place of MDBN5 and MDBP5, so the second driver stage on the vsw rail was taken as the cause.

With ideal ntrim (0.7045 V) and nbias, and the switch gates set in turn by ideal sources in place of the drivers (``signoff sim`` on a scratch copy of the bias_dc deck, tt), every point converges with all gates ideal, whether the high level is 1.19 V or 1.4157 V, the unloaded vsw. Real drivers on an ideal vsw of 1.15 V still fall back to gmin stepping at 66 of 81 points, while bits 0 to 4 with their drivers alone (trim low) converge. Bit 5 with both driver stages fails at 44 points and the rounding unit with both stages at 55 points, so the fault comes with a driver whose input is high, not from the level or the impedance of the rail. The second stage of bit 5 alone, fed by an ideal selb5, converges on an ideal vsw but fails on the real rail, and a single diode in place of the two (W=0.42, L=8 or 16) does not help. The cause is not yet found.

With the real bias and code 32 the DC solution sits at ntrim 0.570 V and vsw 1.19 V instead of 0.7045 V and 1.4157 V. The decision bench with kaytrim_bias in place of its stand-in, started from the operating point, showed the same state at tt (ntrim 0.570 V, nbias 0.482 V), and the latch made no decision, so the bias has a low-current state that the start-up branch does not leave when it starts from .op.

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
plain diode reference, 64 units             ntrim charged by about 10 uA into 18 pF,       precharge follower MQC with sense unit MQS
                                            776 ns at tt, -20 C, 1.62 V
start-up with MS1 pfet W=0.42 L=20 gate     bias_dc at code 0 fell back to gmin stepping   MS1 mirrored from pg against RS2, MS3
at vss, MS2 and MS3 pulling pg              at 61 of 61 points (none without the branch)   kicks nb
sink nfet W=0.42 L=20 gate at vdd for su    sinks 3 uA or more, su at 0.44 V, MS3 on       RS2 of 4 Mohm
inverter and pfet precharge, MQL L=5        trip at the final level, ntrim oscillated      follower MQC, MQL L=12
                                            and trim read 40 uA at tt, 85 C, 1.98 V
RS 9 kohm with 72 reference units           pair gm rose with the 40 uA tail, step         64 reference units, 188.6 nA a unit
                                            0.838 and 0.777 mV at tt and ss_cold
==========================================  =============================================  =============================================
