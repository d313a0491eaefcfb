kaytrim_bias design notes
=========================

Circuit
-------

The bias is a beta multiplier with K = 4. MN1 is the diode of the loop and the reference of the preamplifier tail. It is four nfet_01v8 W=4 L=1 units, two in series by two in parallel, so it has the W/L of one tail unit and four times its area. MN2a to MN2d are four W=4 L=1 copies with RS (10.8 kohm) in their common source. MP1 and MP2 (pfet_01v8 W=8 L=2) mirror the loop 1:1. RV (1.056 Mohm) is placed across MN1, so the PMOS mirror carries the PTAT current of MN1 plus V_GS/RV. RS and RV are always scaled together, which keeps the ratio of the two shares. MP3a and MP3b copy that sum into the trim reference, a diode of 57 separate nfet_01v8 W=1 L=16 instances at ntrim. The unit current is i(MP3a) + i(MP3b) divided by 57.

nbias is taken from the loop diode through RF (100 kohm) with MC1 (nfet_01v8 W=5 L=5) as the filter capacitor.

The start-up branch is MS1, MS2, MSU, MCS and MS3. MS1, a quarter-size copy of MP1, lifts su and MS2, a copy of MN1, pulls it down, so su is low only while MN1 carries more than about a quarter of the loop current. In the wanted state RV takes at most about a fifth of the current of MP2, so su sits near 35 to 50 mV and MS3 is off. In any state where RV takes most of that current, su is high and MS3 pulls pg down, which turns on every mirror of the loop at once. MSU, a pfet of W=0.42 L=15 with its gate at vss, lifts su with under 1 uA while the loop carries no current, so the operating point can't rest at zero. MCS, a MOS capacitor of W=6 L=6 with its gate at vdd, couples su up with the supply ramp so that the loop starts during the ramp. MSU replaced the 4 Mohm resistor RS2, which took 5,900 um2 and charged su in microseconds (section Area).

ntrim is precharged by the follower MQC. MQS1 to MQS3 are three trim units in parallel whose drain qa is loaded by MQL, a pfet copy of the loop (W=0.42 L=4) carrying about 0.6 of a unit for each of them. While ntrim is below the level at which the sense units sink that current, qa is high and MQC charges ntrim. As ntrim passes that level, qa falls to about 0.1 to 0.25 V and MQC is cut off with V_GS near -0.5 V, so the final trim current is set by the reference diode alone. qa can't rise before the loop conducts, because MQL is mirrored from pg. Three sense units with three times the load current pull qa down three times faster than one unit with MQL at L=12, which cut the precharge overshoot at 1.98 V (Trim DAC layout, section Start-up at ss_cold).

The schematic is written by xschem/gen_bias.py.

Area
----

The bias was reworked for area before it is drawn. The device footprint is the sum of (W + 1)(L + 1) over the devices of the netlist, in um2, and the supply current is bias_ua of ``signoff sim signoff/kaytrim.toml bias_op --corner tt`` (schematic, 1.8 V, 27 C, on the real loads).

=======================  ===========  ==========
Part                     Before       After
=======================  ===========  ==========
RS2, 4 Mohm              5,908        removed
MSU, pfet W=0.42 L=15    none         23
MCS                      169 (12/12)  49 (6/6)
reference diode MR       1,938        1,938
RV                       1,561        1,561
rest                     576          576
total footprint          10,152       4,147
bias supply current      23.29 uA     23.62 uA
=======================  ===========  ==========

MSU draws about 0.3 uA more than RS2 did. The 57 reference units stay, because a smaller reference diode did not start within the row's 500 ns (below), so the current saving of a smaller mirror ratio into the reference was not taken. The footprint of 4,147 um2 is above what a 5,000 um2 drawing allows at the ratios of drawn area to footprint seen on the other cells (1.7 to 4.6), so the bias is not drawn yet. The kit's generators give the size of the two largest parts, read from their bounding boxes in a scratch Magic session: one W=1 L=16 reference unit with its guard ring is 17.43 by 2.57 um (44.8 um2, 2,553 um2 for 57 of them, or 2,395 um2 as three devices of 19 fingers), and RV as one snake of 42 bars is 1,017 um2 (section Preparation for the drawing). These two alone take 3,410 to 3,570 um2 before the loop, the start-up, RS, RF, MC1 and the wiring, so the drawing would meet 5,000 um2 only with the reference diode reduced, which needs the faster drive of ntrim described below.

Start-up from a steady supply
-----------------------------

The start-up must also fire when power-down is released with the supply steady, where no ramp couples into su. MSU pulls su to vdd whenever MS2 and MS1 are both off, without a resistor's charging time. In power-down the loop's nmos gates (nb) are clamped to vss and pg to vdd, so MS2 and MS1 are off and MSU holds su at vdd, the level that fires MS3. MS3's source must then be opened by the power-down switch as well, because with su high it would otherwise draw current from the pg clamp. On release MS3 pulls pg down at once, and MS2 takes su low again once MN1 carries the loop.

A scratch copy of the startup deck emulated this at each corner's worst point, with switches (100 ohm on) holding pg at vdd and nb, nbias and ntrim at vss until 1.5 us, and the supply steady from 200 ns. These are design runs outside the repository, with ideal switches standing in for the power-down devices that are not drawn yet.

=========  =======  =====  ===========  ===========
Corner     Temp     vdd    tail ns      trim ns
=========  =======  =====  ===========  ===========
tt         -20      1.62   366          360
tt         85       1.98   322          384
ss_cold    -20      1.62   413          445
ss_cold    -20      1.98   390          420
ss_cold    85       1.62   376          352
ff_hot     -20      1.62   314          309
ff_hot     85       1.98   280          341
=========  =======  =====  ===========  ===========

Times are from the release to the last excursion beyond 1 % of the final current. su rested at vdd before the release at every point. With the clamps alone, MS3 drew 0.8 to 1.25 mA from the pg clamp, which is why the power-down design must open its source too.

Preparation for the drawing
---------------------------

RS, RV and RF use the kit's width-named resistors (res_high_po_1p41 and res_high_po_0p35), because Magic extracts a drawn res_high_po under its width name and Netgen does not match it with the generic res_high_po of the same width. The change left bias_op, bias_step, the start-up at ss_cold and the 30 samples of the trim range at ss_cold unchanged to the last printed digit. RV drawn by the kit's generator as one snake of 42 bars of 0.35 by 27.5 um with its guard ring is 35.51 by 28.63 um (1,017 um2) and extracts as one resistor of l = 1156.17 um. Netgen run by hand with the kit's setup matched it with a schematic res_high_po_0p35 of L = 1155 um, and did not match it with res_high_po of W = 0.35 um. The generator draws no dummy bars, whatever its dummy setting, so the drawn snakes have none (doc/notes_layout_bias.rst).

Start-up against the size of the reference diode
-------------------------------------------------

The unit current is i(MP3a) + i(MP3b) over the number of reference units, and ntrim carries the gates of the 65 trim dac units beside the reference. The trim current settles with the time constant of that capacitance over the transconductance of the reference diode, which falls with the unit count, and the dac's switch rail (vsw) kicks ntrim when it rises. Each run below is ``signoff sim signoff/kaytrim.toml startup --corner ss_cold -j 2`` on the schematic, worst of four points, with MSU and MCS of W=6 L=6 unless given.

===========================================  ===============  ====================
Reference                                    settle_ns        Cause
===========================================  ===============  ====================
14 units, mirror in W=4 L=2 units, one into  1203 to 1355     ntrim overshoot to
the reference, no MCS                                         0.93 V, slow decay
14 units as above, MQC W=1, 2 or 4           665 to 1324
28 units, two W=4 L=2 units into the         506 to 775       decay after the vsw
reference (MQC 1 to 8 um, MQL L=10 to 16)                     kick, tau near 134
                                                              ns
42 units, three W=4 L=2 units                456 to 527
57 units, two W=8 L=2 mirror pfets (kept)    358 to 435
===========================================  ===============  ====================

Two of the 28-unit runs printed three of their four points. A smaller reference diode needs a faster drive of ntrim than the present precharge, whose follower stops at about 0.6 of a unit current and leaves the rest to the diode. That is left open.

bias_dc at tt (``signoff sim signoff/kaytrim.toml bias_dc --corner tt``) finds the threshold at code 0 at -30.79 mV over its 81 points, with dynamic gmin stepping started 70 times, a fault that stays with the trim dac (section Open items).

Results of the rework
---------------------

All figures are from the schematic bias and trim dac with the drawn cells extracted. The start-up row, ``signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot -j 2``, settles in 274 to 435 ns over its 12 points, the worst at ss_cold, -20 C and 1.62 V (320 to 446 ns before). The window's design values (39.7 uA of tail, 14.24 uA of trim) were kept, because the currents did not move.

The row, which names no corners, also runs at the crossings ff_rhigh and ss_rlow (``signoff sim signoff/kaytrim.toml startup --corner ff_rhigh,ss_rlow -j 2``), where its eight points settle in 234 to 389 ns, the worst at ff_rhigh, -20 C and 1.98 V. The bias_op deck with a nodeset at the former low state (nb 0.47 V, pg 0.62 V, ntrim 0.56 V) or at zero current (nb, ntrim, nbias and su at 0, pg at vdd) still lands in the full-current state at ss_cold, 1.62 and 1.98 V (24.38 and 26.88 uA of tail, run by hand on the deck written by signoff).

=========  =======  =====  ==========  =======  =======  =======
Corner     Temp     vdd    settle_ns   tail     trim     bias uA
=========  =======  =====  ==========  =======  =======  =======
tt         -20      1.62   355         325      355      19.48
tt         -20      1.98   363         281      363      21.64
tt         85       1.62   319         279      319      26.19
tt         85       1.98   356         243      356      28.07
ss_cold    -20      1.62   435         378      435      16.53
ss_cold    -20      1.98   415         335      415      18.45
ss_cold    85       1.62   358         323      358      22.31
ss_cold    85       1.98   409         286      409      23.94
ff_hot     -20      1.62   305         268      305      23.84
ff_hot     -20      1.98   308         228      308      26.36
ff_hot     85       1.62   274         232      274      32.01
ff_hot     85       1.98   298         199      298      34.24
=========  =======  =====  ==========  =======  =======  =======

The operating point on the real loads (``signoff sim signoff/kaytrim.toml bias_op --corner tt,ss_cold,ff_hot --at vdd=1.62,1.8,1.98 -j 2``) is in the full-current state at all nine points, with su between 34 and 51 mV. At 1.8 V the tail is 38.21, 25.72 and 57.96 uA and the trim dac 13.82, 10.08 and 19.66 uA at tt, ss_cold and ff_hot.

The trim step and range are unchanged, because the loop and the reference are. bias_step gives 0.965, 0.909 and 1.073 mV at tt, ss_cold and ff_hot, and the trim bench (``signoff sim signoff/kaytrim.toml trim --corner tt,ss_cold,ff_hot,ff_rhigh,ss_rlow -j 2``) gives the following.

=========  ========  ========
Corner     range mV  step mV
=========  ========  ========
tt         30.69     0.974
ss_cold    29.14     0.925
ff_hot     34.00     1.079
ff_rhigh   32.71     1.038
ss_rlow    29.92     0.950
=========  ========  ========

The step spread between corners is 1.17. Over 30 mismatch samples the smallest range is 26.88 mV at ss_cold and 26.56 mV at ff_hot with -20 C (``signoff sim signoff/kaytrim.toml trim --corner ss_cold --samples 30 -j 2`` and the same at ``--corner ff_hot --at temp=-20``). Before the rework these were 27.32 and 26.78 mV. The circuit around the trim current did not change, but MSU in place of RS2 moves the order of the mismatch draws, so the samples are other dies.

The loop at tt with two samples (``signoff sim signoff/kaytrim.toml loop --corner tt --samples 2 -j 2``) gives a residual of 0.225 and 0.525 mV, no wrong decision, a calibration time of 1770.6 ns and a supply current of 81.0 and 88.8 uA. That run took 106.6 s of user time for both samples.

The planted fault startup_sense_gate puts MS2's gate on pg. Run by hand on a patched copy with ``signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot -j 2``, the bias stays dead at all 12 points, with tail and trim near 1e-5 of their design values and no simulator error, so bias_startup reads 2800 ns at each. The same holds at the eight points of the crossings ff_rhigh and ss_rlow.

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

All figures in this section are from the schematic, with a single-device MN1, RS of 9 kohm, RV of 880 kohm and 64 reference units, before the core was drawn. The section on the trim range under mismatch below gives the figures of the bias as it now is.

At tt, 27 C and 1.8 V (``signoff sim signoff/kaytrim.toml startup --corner tt --at vdd=1.8 --at temp=27``) the tail is 39.69 uA, the trim DAC at code 32 with the rounding unit takes 14.24 uA and the bias with its branches 26.26 uA. settle_ns is 370. One such run takes 7.9 s of CPU time (ngspice run by hand on the deck written by signoff).

Trim step, ``signoff sim signoff/kaytrim.toml bias_step --corner C``:

=========  ========  ========  ========
Corner     step mV   unit nA   gm uS
=========  ========  ========  ========
tt         0.942     188.6     400.6
ss_cold    0.873     133.2     305.3
ff_hot     1.063     270.3     508.6
=========  ========  ========  ========

Operating point on the real loads (preamplifier, latch in reset, trim DAC at code 32 with the rounding unit on), ``signoff sim signoff/kaytrim.toml bias_op --corner C --at vdd=1.62,1.8,1.98``. Every point is in the full-current state, and su is between 34 and 41 mV:

=========  =====  ========  ========  =======  =======  =======
Corner     vdd    nbias V   ntrim V   tail uA  trim uA  bias uA
=========  =====  ========  ========  =======  =======  =======
tt         1.62   0.6700    0.7014    38.12    13.53    25.33
tt         1.8    0.6726    0.7045    39.70    14.24    26.26
tt         1.98   0.6747    0.7072    41.04    14.73    27.06
ss_cold    1.62   0.6925    0.7196    26.12    9.70     18.76
ss_cold    1.8    0.6953    0.7229    27.55    10.39    19.63
ss_cold    1.98   0.6976    0.7257    28.77    10.82    20.37
ff_hot     1.62   0.6526    0.6913    56.34    19.29    35.35
ff_hot     1.8    0.6551    0.6946    58.20    20.15    36.43
ff_hot     1.98   0.6572    0.6974    59.78    20.72    37.35
=========  =====  ========  ========  =======  =======  =======

The same deck with a nodeset at the former low state (nb 0.47 V, pg 0.62 V, ntrim 0.56 V) or at zero current still lands in the full-current state at ss_cold, 1.62 and 1.98 V (run by hand on the deck written by signoff).

Start-up, ``signoff sim signoff/kaytrim.toml startup --corner C --at vdd=1.62,1.98 --at temp=-20,85 -j 2``, in ns after the end of the supply ramp:

=========  =======  =====  ==========  =======  =======  =======  =======
Corner     Temp     vdd    settle_ns   tail     trim     tail uA  bias uA
=========  =======  =====  ==========  =======  =======  =======  =======
tt         -20      1.62   410         199      410      31.64    22.04
tt         -20      1.98   367         263      367      34.71    23.89
tt         85       1.62   366         221      366      45.54    29.07
tt         85       1.98   363         248      363      48.33    30.72
ss_cold    -20      1.62   496         240      496      26.12    18.76
ss_cold    -20      1.98   421         287      421      28.77    20.37
ss_cold    85       1.62   413         224      413      38.23    24.88
ss_cold    85       1.98   408         271      408      40.59    26.30
ff_hot     -20      1.62   343         212      343      39.72    26.91
ff_hot     -20      1.98   314         231      314      43.43    29.11
ff_hot     85       1.62   318         208      318      56.34    35.35
ff_hot     85       1.98   314         220      314      59.78    37.35
=========  =======  =====  ==========  =======  =======  =======  =======

Every point is within the 500 ns row, the tail within 290 ns. The trim current takes more than 400 ns at ss_cold (all four points, 496 ns at -20 C and 1.62 V) and at tt, -20 C and 1.62 V. The precharge current into ntrim at the end of every run is below 70 fA.

Start-up with the real loads
----------------------------

benches/startup.sp loads the bias with kaytrim_preamp (inputs at vcm through 1 kohm), the latch in reset and kaytrim_trimdac at code 32 with the rounding unit on, its lines driven by kit buffers. The tail current is taken in the preamplifier's vss and the trim current in the DAC's vss, so the trim current includes the vsw rail. bias_ua is the current into the bias alone. The deck integrates with gear, because with the trapezoidal rule the DAC current alternated between 9.10 and 12.64 uA from one time point to the next, and the final value was read from the last point. All earlier start-up tables that show 2799 ns came from that.

Once the core was drawn, the start-up row moved to the core's flat extraction, where the preamplifier and the DAC share vss with the rest of the core and no source can stand in either lead. The bench became the command benches/startup.py, which writes the same deck around the core and finds the core's eight tail units (gate nbias, a side on the tail node) and the DAC's 64 binary and rounding units (gate ntrim, drain on a cell node) by their nets, because the extraction numbers devices in drawing order. The tail current is the sum of the eight, and the trim current the sum of the 64 units, which leaves out the vsw rail and the diode units; at code 32, tt, 1.8 V and 27 C the units carry 11.73 uA on the extracted core (``signoff sim signoff/kaytrim.toml startup --corner tt --at temp=27 --at vdd=1.8`` at commit b55f820), so the trim window is centred on 12.1 uA, 3 % above, as the former centre stood against its own figure (14.24 against 13.8 uA). bias_ua, the current into the bias alone, has no lead of its own in the core and is no longer printed.

A run counts as settled only when the final tail and trim currents lie within 0.55 to 1.6 of the design currents and the precharge follower MQC is cut off, its gate qa at least 0.3 V below its source ntrim at the end of the run. The window alone passed a follower left conducting, which holds ntrim high by 10 to 50 % and stays inside it. The healthy bias leaves MQC's V_GS near -0.62 V at every point of tt (``signoff sim signoff/kaytrim.toml startup --corner tt`` at commit 8c8136a, extracted cells). The bias's own bench bias_tail applies the same check.

On a scratch copy whose MQL was shortened from L=4 to L=2, so that it holds qa high, ``signoff sim signoff/kaytrim.toml startup --corner tt --schematic`` (the copy's schematic bias and DAC, run by hand, not kept as a planted fault) left qa at 1.34 to 1.48 V and MQC's V_GS at +0.64 to +0.76 V at three of the four points, with the trim current at 0.95 to 1.06 of its design value. The window passed those three points, and the run now reads them as unsettled (2800 ns), so the row fails. With L=1 two points stayed inside the window with the trim current 1.28 times its design value, and both read as unsettled too. The unpatched schematic settles in 231 to 311 ns at the same four points.

After the loop starts, the trim current is held back by the DAC. At tt, -20 C and 1.62 V the precharge carries ntrim to 0.760 V 50 ns after the ramp. Its rise lifts vref above vdd (1.98 V), and its four units pull vref down to 0.55 V 100 ns after the ramp. The brief overshoot of ntrim shortens this, which is why MQC is 4 um wide. vsw then rises from 0.46 to 1.54 V by 250 ns, and the 33 switched cells charge up and lift ntrim from 0.711 to 0.736 V. The reference diode alone brings it back, and the trim current is within 1 % at 410 ns. ss_cold at -20 C and 1.62 V follows the same course about 50 ns later, with the kick reaching 0.749 V. In an earlier run at that point with MQC at W=1, disabling the precharge (gate at vss) left the kick about as large (37 mV against 34 mV) and made vsw rise 200 ns later.

Open items
----------

The trim current left less than 5 ns of margin on the 500 ns row at ss_cold, -20 C and 1.62 V, and took more than 400 ns at five points. The remaining time was the DAC's vref and vsw rail and the charge of its cells coupled into ntrim. The rail's mirror was made smaller afterwards, and the 12 points now settle in 301 to 419 ns (doc/notes_integration.rst, section Switch rail of the trim DAC), so the table above records the state before that change.

bias_dc at tt now finds the threshold (-29.9 mV at code 0, 32 steps), but dynamic gmin stepping starts 65 times in the 81 points. The same deck without the trim DAC (run by hand) starts it once, so the fault stays with the DAC drivers described below. On main the bias was in the low state in this deck and the threshold measure found nothing.

The DAC holds the other DC convergence fault. With nbias and ntrim from ideal sources and no bias at all, code 32 falls back to gmin stepping at 58 of 61 points. Bit 5 alone with its drivers does so at every point, and it converges when trim5 is low or when sel5 is driven by an ideal source in place of MDBN5 and MDBP5, so the second driver stage on the vsw rail was taken as the cause.

With ideal ntrim (0.7045 V) and nbias, and the switch gates set in turn by ideal sources in place of the drivers (``signoff sim`` on a scratch copy of the bias_dc deck, tt), every point converges with all gates ideal, whether the high level is 1.19 V or 1.4157 V, the unloaded vsw. Real drivers on an ideal vsw of 1.15 V still fall back to gmin stepping at 66 of 81 points, while bits 0 to 4 with their drivers alone (trim low) converge. Bit 5 with both driver stages fails at 44 points and the rounding unit with both stages at 55 points, so the fault comes with a driver whose input is high, not from the level or the impedance of the rail. The second stage of bit 5 alone, fed by an ideal selb5, converges on an ideal vsw but fails on the real rail, and a single diode in place of the two (W=0.42, L=8 or 16) does not help. The cause is not yet found.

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
startup bench read 2799 ns at 5 points      trapezoidal ringing of the DAC current,        gear integration in the deck
                                            9.10 and 12.64 uA on alternate points
.op at ntrim 0.570 V, nbias 0.482 V         RV gives the loop a gain below one under       MS2 senses the share of MN1, MS3 pulls pg
                                            about 1 uA, and su rose with the loop, so MS3
                                            fed 0.30 uA against 0.53 uA in RV
su charged through RS2 alone                0.24 pF at su, loop started 500 ns after       MCS couples su to the ramp
                                            the ramp at ss_cold, -20 C, 1.62 V
MS3 nfet W=1 L=1 pulling pg                 pg slewed for 150 ns at ss_cold                W=4 L=0.5
four MQS and MQL pairs                      trim 583 ns against 574 ns at ss_cold,         one pair kept
                                            the kick from vsw dominates
MQC W=1 and W=8 (W=4 kept)                  trim 496 ns at ss_cold, -20 C, 1.62 V with     MQC W=4
                                            W=4, 574 ns with W=1 and 520 ns with W=8
MQL L=8                                     trip above the final level, trim 1544 ns at    MQL L=12 kept
                                            ss_cold, -20 C, 1.98 V, and L=16 554 ns
one MQS with the drawn trim DAC             ntrim overshot by about 120 mV at ss_cold,     three MQS units, MQL L=4 (441 ns in a
                                            -20 C, 1.98 V, 500 ns, because qa stayed       scratch run, 431 ns with MVS in the DAC)
                                            near vdd for 30 ns after the trip
MS3 W=8 L=0.5                               9 ns gained at ss_cold, -20 C, 1.62 V          W=4 L=0.5 kept
14 reference units, one W=4 L=2 mirror      trim settled in 960 to 1367 ns at the 12       57 units kept
pfet                                        points, ntrim overshot to 0.93 V after the
                                            precharge and decayed slowly
28 and 42 reference units                   638 to 765 and 456 to 527 ns at ss_cold        57 units kept
mirror split into W=4 L=2 units             unit current as before, but the smallest       W=8 L=2 devices kept
                                            range over 30 samples fell to 26.07 mV at
                                            ss_cold and 26.04 mV at ff_hot, -20 C
one W=4 mirror pfet against W=8 MP2         unit current 11.6 % high, the two widths sit   equal widths only
                                            in different model bins
MSU W=0.42 L=20                             the ss model fails its parameter check (Pclm   L=15
                                            below zero), which the sign-off's
                                            ng_nomodcheck hides
MSU alone, without MCS                      tail settled in 356 to 452 ns at ss_cold, the  MCS of W=6 L=6 kept
                                            loop started at the end of the ramp
                                            the loop started at the end of the ramp
==========================================  =============================================  =============================================

Trim range under mismatch
-------------------------

The trim range met the specification's 25 mV at every corner without mismatch, but 30 samples of the trim bench at ss_cold (``signoff sim signoff/kaytrim.toml trim --corner ss_cold --samples 30 -j 3``) gave 25.27 to 30.82 mV with a sigma of 1.38 mV. The figures are from the extracted preamplifier and latch with the schematic bias and DAC. The step is 2 I_u / g_m, and the same samples, rerun by hand with the tail and branch currents saved, put the spread in the ratio of the unit current to the tail current (sigma 5.95 %). Its parts were the mirror from MN1 to the eight tail devices (3.75 %), the mirror from MP2 to MP3a and MP3b (2.73 %) and the V_GS/RV share (1.88 %), which moves with the loop current, itself spread by 12.5 % (sigma). MN1 was a single W=4 L=1 device, so its threshold sigma set both the tail mirror and much of the loop current.

MN1 is now four W=4 L=1 units, two in series by two in parallel, with the W/L of one unit and four times its area. That left the tail and trim currents 19 to 27 % above their design values (ff_hot, 85 C, 1.98 V left the start-up window at a tail ratio of 1.61), so RS and RV were scaled together by 1.2, to 10.8 kohm and 1.056 Mohm. The larger MN1 also lowered the step by about 6 %, and the reference diode now has 57 units instead of 64.

===========================  ===========  ==========  ==========  ==========
Run                          Range min    Range max   Sigma       Step
===========================  ===========  ==========  ==========  ==========
ss_cold, 30 samples, before  25.27        30.82       1.38        0.885
ss_cold, 30 samples          27.32        33.63       1.34        0.925
ff_hot at -20 C, 30 samples  26.78        31.15       0.91        0.919
===========================  ===========  ==========  ==========  ==========

Ranges and sigmas are in mV, and the step is that of the nominal run at the same point, in mV. The runs are ``signoff sim signoff/kaytrim.toml trim --corner ss_cold --samples 30 -j 2`` and ``signoff sim signoff/kaytrim.toml trim --corner ff_hot --at temp=-20 --samples 30 -j 2``. Without mismatch the step is 0.974, 0.925 and 1.079 mV at tt, ss_cold and ff_hot (``signoff sim signoff/kaytrim.toml trim --corner tt,ss_cold,ff_hot -j 2``). At tt, 27 C and 1.8 V the tail is 38.2 uA and the trim current at code 32 about 13.8 uA, within 4 % of the design values written beside the start-up check, which were kept. The start-up row holds at all 12 points, 319 to 445 ns, the worst at ss_cold, -20 C and 1.98 V (``signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot -j 2``). The larger MN1 adds about 0.1 pF at nb and took 26 ns of the start-up margin.
