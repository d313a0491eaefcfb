Bias layout
===========

The bias is drawn by layout/kaytrim_bias.tcl, which places the kit's device generators and wires them with straight metal2 tracks and metal3 spines, in the manner of the preamplifier's script. Nothing is drawn on metal4 or metal5, so the core can strap the cells together over the whole cell.

Floorplan
---------

The reference diode fills the left half of the cell. Its 57 units MR1 to MR57 stand in three columns of 21 W=1 L=16 devices that share their guard rings. The top row holds dummies with every terminal on vss. The bottom row holds the three sense units MQS1 to MQS3, MQS3 in the right corner, and a metal2 line along that row joins their drains to qa. Each sense unit's gate reaches its column's ntrim line. Each unit's drain strip is bridged to its gate pad in metal1, and a metal2 line over the drain strips of each column carries ntrim to a bus above the array. The sources join the guard ring in local interconnect, and a metal1 strap on every ring bar carries the reference current to vss.

The right half holds, from the bottom edge upwards:

- MQL, the precharge load, beside MQS3 and under the follower MQC, so that qa stays within a few um.
- The loop row: MQC, a dummy, MN2a, MN1a, MN1b, MN2b, MN2c, MN1d, MN1c, MN2d, a dummy, MS2 and MS3. The four MN1 units and the four MN2 copies form a common-centroid group (ABBA ABBA) between the dummies, and each series pair of MN1 is joined over the shared ring in metal1.
- The pmos mirror as one row: a dummy, MP3a, MP1, MP2, MP3b and a dummy, so that MP1 and MP2 sit at the centre and the two trim copies either side. To its right stand MCS and, beside the row, the source resistor RS.
- MC1, the long pull-up MSU and the sense pfet MS1, each in its own well.
- RF and RV, each one snake of the kit's generator, with their heads facing the rows.

Every net rises to a metal3 spine through a metal2 track at its own height in each row. The script checks every pair of metal2 and metal3 shapes of different nets for spacing before it writes the cell, and stops with the count of clashes. The four ports are labelled on their spines at the bottom edge, and pg, nb, su and rs on their spines and qa on its metal2 wire, so the extracted netlist keeps the names that benches/ripple.sp and benches/startup.sp probe. The cells.spice of the start-up run holds them.

=====  ======  ====================
Port   Layer   Label centre (um)
=====  ======  ====================
vdd    metal3  74.39, 0.40
vss    metal3  54.89, 0.40
nbias  metal3  52.84, 0.40
ntrim  metal3  72.39, 0.40
=====  ======  ====================

The cell's origin is the lower left corner of the reference array, and its bottom edge is at -0.27 um.

Area
----

The cell is 5,412.5 um2 (kaytrim_bias.area_um2 of ``signoff run signoff/kaytrim_bias.toml -j 2``), against the plan's budget of 5,000 um2. The array's 63 places (57 units, three sense units and three dummies) take 52.29 by 53.97 um (2,822 um2), from the generator's box of 17.43 by 2.57 um a unit, and RV about 35.5 by 28.6 um (1,017 um2 for bars of 27.5 um in a scratch Magic session), so the two leave under 1,200 um2 of the budget for the loop row, the mirror row, RS, RF, MC1, MCS, MSU, MS1 and MQL, which also need 1.27 um between separate n-wells and a gap between guard rings. The reference diode and RV therefore hold the cell above its budget.

Extracted resistors
-------------------

The generator's snake length parameter is per bar and the extraction counts the bends, so each bar length was set by extraction (``signoff extract signoff/kaytrim_bias.toml kaytrim_bias``) to bring the extracted length near the schematic's:

=========  =========  ============  ===============  ==========
Resistor   Width      Bar, bars     Extracted l      Schematic
=========  =========  ============  ===============  ==========
RS         1.41       12.225, 4     47.78            47.59
RF         0.35       28.3, 4       109.43           109.38
RV         0.35       27.472, 42    1154.91          1155
=========  =========  ============  ===============  ==========

RS is 0.4 % long. Bars of 12.2 and 12.245 um gave 47.21 and 47.86 um, because the generator's bends move on the 5 nm grid.

Results
-------

Figures marked schematic simulate the bias from its schematic, and extracted from this drawing. The preamplifier, latch and input switches are extracted in both, and the trim DAC is schematic in both.

Start-up, ``signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot -j 2``, settle_ns in ns after the supply ramp:

=========  =======  =====  ==========  ==========
Corner     Temp     vdd    schematic   extracted
=========  =======  =====  ==========  ==========
tt         -20      1.62   355         391
tt         -20      1.98   363         396
tt         85       1.62   319         343
tt         85       1.98   356         387
ss_cold    -20      1.62   435         486
ss_cold    -20      1.98   415         454
ss_cold    85       1.62   358         384
ss_cold    85       1.98   409         444
ff_hot     -20      1.62   305         330
ff_hot     -20      1.98   308         338
ff_hot     85       1.62   274         295
ff_hot     85       1.98   298         329
=========  =======  =====  ==========  ==========

Every point is within the 500 ns row, with 14 ns of margin at ss_cold, -20 C and 1.62 V. The tail settles within 391 ns at every point, and the trim current sets the figure. The drawing adds 21 to 51 ns, most of it in the trim current.

Trim, ripple and the whole loop at tt:

====================================================  ==============  ==============
Figure                                                schematic       extracted
====================================================  ==============  ==============
trim_range_mv, nominal                                30.689          30.650
step_mv, nominal                                      0.974           0.973
trim_range_mv at -20 C, 10 samples                    26.57 to 29.60  26.99 to 31.02
threshold_shift_mv under ripple, 4 samples            0.198 to 0.250  0.149 to 0.200
residual_offset_mv, 2 samples                         0.075, 0.625    0.075, 0.275
idd_ua, 2 samples                                     96.9, 97.3      84.9, 85.1
errors, 2 samples                                     0, 0            0, 0
cal_time_ns, 2 samples                                1770.6          1770.6
====================================================  ==============  ==============

The runs are ``signoff sim signoff/kaytrim.toml trim --corner tt -j 2``, ``ripple --corner tt -j 2`` and ``loop --corner tt --samples 2 -j 2``, and for the schematic column the same commands on a copy of signoff/kaytrim.toml without the bias's layout key. The extraction orders the bias's devices differently, so a sample with the same seed is a different die in the two columns, and the mismatch figures can't be compared sample by sample. The nominal figures agree within 0.04 mV. The ripple run's .ic lines on xdut.xbias.pg, nb, su, qa and rs reach the extracted nets, and ngspice reported no unknown node.

The bias's own row, ``signoff run signoff/kaytrim_bias.toml -j 2``, holds the extracted bias on kit devices in place of its loads (eight W=4 L=1 tail units on nbias, 65 W=1 L=16 units on ntrim, drains at vdd) and reads the time to 1 % of the final tail and trim currents after the supply ramp. With three sense units and MQL at L=4 it settles in 387 ns at tt, 451 ns at ss_cold and 288 ns at ff_hot (417, 426 and 355 ns with one sense unit and MQL at L=12), against the 500 ns of the macro's start-up row, and the run passes DRC, LVS and the row (SIGNOFF PASS, 5,412.5 um2, at commit 82dca2a).

The planted fault startup_sense_gate moves MS2's gate from nb to pg in the schematic generator and in the layout script. On a copy with the patch applied and ``make netlists layout`` run, ``signoff extract signoff/kaytrim_bias.toml kaytrim_bias`` matched the patched schematic, and ``signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot -j 2`` read 2800 ns at all 12 points (a dead bias, tail near 0.5 nA) with no simulator error.

Design failures
---------------

==========================================  =============================================  =============================================
What failed                                 Cause                                          Fix
==========================================  =============================================  =============================================
MQS in the array's top corner, qa on a      qa carried 15 fF of wiring, and it is charged  MQS in the bottom corner, MQL under the loop
metal2 bus above the array and a metal3     by tens of nA, so the precharge was cut off    row and MQC at its left end, 2 fF on qa
spine down to MQL and MQC: start-up 346     late and ntrim overshot. The same deck with    (295 to 486 ns)
to 684 ns, 4 of 12 points over 500 ns       the qa capacitors removed gave 449 ns at
                                            ss_cold, -20 C and 1.62 V against 684 ns
MSU and MQL abutted with shared ring bars   Magic refuses a layer that partly overlaps     separate wells 1.85 um apart
of unequal length                           between subcells
MSU's well 1 um above the mirror row's      n-well spacing of 1.27 um between the          1.8 um between the generators' boxes
                                            generators' wells
metal3 spine of rs with both pins at one    metal3 area under 0.24 um2                     every spine at least 0.8 um long
height
via2 at the end of a metal2 track           metal2 enclosure of via2                       metal2 of each via2 0.4 um wide
RS bars of 11.85 um, RF bars of 27.345 um   extracted 45.81 and 105.96 um, the snake's     bar lengths set by extraction
                                            bends shorten the extracted length
==========================================  =============================================  =============================================

The removed probe
-----------------

benches/startup.sp read the current of MQC by its device name, which the extraction renumbers, so that probe (precharge_na and precharge_ppm) was removed when the bias was first simulated from its layout. Its settle_ns, currents and window are unchanged.
