Trim DAC layout
===============

The trim DAC is drawn by a Magic script that places the kit's nfet_01v8 and
pfet_01v8 generators and wires them with straight metal. The unit array fills
the left of the cell, and the switch block (the rail devices, the switch pairs
and their drivers) stands on its right. The cell is 94.66 by 62.10 um, within
0.2 um of the bias's width, so that the two share an edge in the core.

Unit array
----------

The array holds 5 by 24 places of W=1 units, each in its own guard ring.
Abutted units share their ring bars, and a metal1 vss rail runs on every
shared bar. The inner 3 by 22 places hold the 63 binary units, the rounding
unit MUR and one mirrored pair of dummies. The outer ring holds 50 dummies and
the four vsw reference units MUV0 to MUV3. A dummy has its gate, drain and
source tied to its ring, so LVS drops it. A ring around 5 by 20 places would
leave 54 inner places for the 64 units, so the array is 24 places high.

The ring's top row, bottom row and right column are L=16 like the units. The
left column holds dummies of L=2 (3.43 um wide instead of 17.43 um), which
keeps the cell near the bias's width and inside its area budget. Their frames,
ring bars, contacts and diffusion edges face the left column of units as a
unit's would. The right column stays at L=16 because it holds the reference
units.

Every inner unit has a partner mirrored through the centre of the inner block,
so every cell has its centroid at the centre. The 32-unit cell takes the two
diagonals of the inner block, one place a row on each, which meet in the
middle column over the central ten rows. The pair nearest the centre, where
the diagonals cross, holds MU0_0 and MUR instead. The other mirrored pairs are
sorted by their distance from the centre in um, the furthest pair (the middle
column's end places) is left as dummies, and the rest are dealt out one at a
time to the cell furthest behind its share (8, 4, 2 and 1 pairs for cells 4
to 1). The script computes this assignment and stops if a cell does not get
its 2^bit units, so the layout and its description cannot drift apart. The
inner block, top row first, with s for the spare dummies:

::

    21   5  s  5        10   4  0  2
    20   5  4  5         9   4  5  3
    19   5  3  5         8   4  5  1
    18   5  4  5         7   3  5  4
    17   5  3  5         6   2  5  4
    16   5  4  5         5   5  4  5
    15   4  5  2         4   5  3  5
    14   4  5  3         3   5  4  5
    13   1  5  4         2   5  3  5
    12   3  5  4         1   5  4  5
    11   2  r  4         0   5  s  5

Each unit's source joins its ring in local interconnect, so the vss rails are
the one source line of the array. Each gate has a via to a metal2 ntrim line
over its row, and the 22 row lines meet a metal3 spine in the left dummy
column. Each drain has a metal2 stub to a metal3 track of its cell over its
column, at a fixed offset for each cell. The tracks of a cell run up to the
cell's own height above the switch block, 1 um above the last, where a metal4
bus collects them and runs right to the cell's line in the band.

Switch block
------------

The block is drawn in a frame of its own (u along the slices, v up from the
switches) and placed turned a quarter clockwise (Magic's orientation 90) 0.6
um right of the array, with its far end level with the array's bottom. The
rail devices therefore sit at its top, 41 um up, and the slices follow
downwards from bit 0 to the rounding slice. Each slice holds one switch pair
(MSP and MSN, or MSRN and MSRV for the rounding unit) on the block's vss rail,
and the two driver inverters of that bit beside it. A driver's nmos and pmos
stand in one row, so its gate and drain lines are single metal2 risers. The
gate lines between drivers and switches run on metal3 tracks, and vsw and
vmid on two more tracks between the nmos and pmos drivers.

The driver pfets stand in an n-well of their own, tied to vsw by a metal1 tap
rail along the pmos row, which is joined to the first driver's source riser.
MPREF and MPMIR stand in a second n-well on vdd, 1.3 um away, whose rail takes
vdd from the block's far end over a metal3 link 2 um outside the pmos row. The
link is kept clear of the vsw rail, because drawn over it it put 2.6 fF from
vdd on vsw. The follower MVS stands in the nmos row between the diodes and the
first slice, and its drain and gate go to the vdd line of the band.

The outputs, the cell nodes and vdd run on a metal4 band over the switches,
with the outputs nearest the array. Each cell's line runs on past the rail
devices to its own step, where its bus from the array meets it. A bus crosses
only the ends of the lines that stop below it, so no metal4 crosses another
net. vref runs on metal4 outside the pmos row, so that it never runs beside
vsw, and goes down to metal3 past the rail devices. A metal3 line takes it
across the band to the MUV track. The reference units stand in the right ring
column in the four rows nearest that line (rows 14 to 17, counted from 0 at
the bottom). The block's vss rail is joined to the array's row rails by a
metal1 strap at every row boundary below the block's top.

The driver inverters, the rail mirror MPREF and MPMIR, the diodes MDV1 and
MDV2, the follower MVS and the capacitor MCV are placed by one procedure,
switch_drivers, and only register their terminals. The tracks are packed
left-edge first from the terminals, so that block can be redrawn without
touching the array, the switches or the routing code. Every drawing call of
the block goes through one transform, and each device is placed by the
generator, measured and placed again turned.

Ports
-----

=========  ==========  ====================  =====================================
Port       Layer       Label centre (um)     Place
=========  ==========  ====================  =====================================
vdd        metal1      92.25, 38.09          rail over MPREF and MPMIR
vss        metal1      1.00, 0.00            bottom rail of the array
outp       metal4      74.75, 29.19          band line nearest the array
outn       metal4      75.55, 27.19          second band line
ntrim      metal3      1.72, 30.84           spine in the left dummy column
trim0-5    metal2      88.90, 30.19 to 8.19  gate riser of each slice's first
                                             inverter, bit 0 at the top
round      metal2      88.90, 3.79           gate riser of the rounding slice's
                                             first inverter
=========  ==========  ====================  =====================================

The cell's origin is the lower left corner of the array, and its bounding box
runs from -0.21, -0.21 to 94.45, 61.89.

Results
-------

``signoff run signoff/kaytrim_trimdac.toml -j 2`` at commit 98e4e88 ends in
SIGNOFF PASS with zero DRC errors, an LVS match and 5,878.4 um2 of area against
the 6,000 um2 budget (extracted DAC). The strip before it, 216.11 by 26.12 um,
was 5,644.8 um2 at commit 8397600. The extraction holds 0.864 pF of wiring
capacitance (0.930 pF in the strip), of which ntrim carries 0.638 pF (0.662
pF) and vref 9.7 fF (6.8 fF), against about 9 pF of gate. The figures for the
strip are from ``signoff extract signoff/kaytrim_trimdac.toml
kaytrim_trimdac`` at commit 66b9e69.

The cell's own row is the sigma over 30 mismatch samples of the mid-code step
of the extracted DAC (benches/trimdac_step.sp). The step is the change of the
differential output current from code 31 to code 32 over the mean step from
code 0 to code 63. ntrim comes from one diode-connected unit fed from vdd
through res_high_po, which gives 189 nA at tt, 143 nA at ss_cold and 245 nA at
ff_hot. The outputs are held through the preamplifier's four load segments a
side from vdd - 0.34 V, which puts them near 1.33 V at tt.

The limit of 0.12 LSB follows from the residual budget. The specification's
1.2 mV holds half a step at the largest step of 1.1 mV, 0.25 mV of kickback,
supply bounce and switch injection, and three sigma of the mid-code step error,
which leaves 0.133 mV of sigma, 0.12 of a 1.1 mV step.

==========  =============  =============  =============  ==================
Corner      sigma, strip,  sigma, strip,  sigma,         midstep, nominal,
            single well    two wells      reshaped       reshaped (LSB)
==========  =============  =============  =============  ==================
tt          0.076          0.091          0.077          1.0047
ss_cold     0.091          0.109          0.092          1.0112
ff_hot      0.063          0.076          0.064          1.0007
==========  =============  =============  =============  ==================

The sigmas (in LSB) are from ``signoff run signoff/kaytrim_trimdac.toml -j 2``,
at commit 8397600 for the two wells and at commit 98e4e88 for the reshaped
array, and the nominal steps from ``signoff sim signoff/kaytrim_trimdac.toml
trimdac_step --corner tt,ss_cold,ff_hot --samples 0`` at commit 98e4e88, all
on the extracted cell. The strip's nominal steps were the same to the fourth
decimal. Each layout lists its devices in its own order, so the same seeds draw
other dies, and the three sigma columns compare three sets of dies. One
nominal run at tt takes 3.65 s of CPU time with the command's own work
(``/usr/bin/time signoff sim signoff/kaytrim_trimdac.toml trimdac_step --corner
tt --samples 0 -j 1``, strip), of which ngspice takes under 1 s.

Each operating point of the bench starts dynamic gmin stepping, which completes, in every
run of the clean-clone sign-off at commit 5854484 and in the reshaped array's run at
commit 98e4e88. This is the DAC drivers' known DC convergence fault (doc/notes_bias.rst,
open items), whose cause is not found, so the row rests on operating points that ngspice
reached only through gmin stepping.

Reshaped array in the comparator
--------------------------------

The rows that the DAC's shape can move were run once each on the reshaped
extracted DAC, with every other cell extracted as in the sign-off, and compared
with the strip's figures from the clean-clone sign-off run at commit 5854484.
Each command is ``signoff sim signoff/kaytrim.toml`` followed by the bench and
options given, run at commit 98e4e88, each with its own ``--out`` folder.

================================  ============================  ===========================  =========================================================
Row (figure)                      strip, extracted DAC,         reshaped, extracted DAC,     Command
                                  commit 5854484                commit 98e4e88
================================  ============================  ===========================  =========================================================
midcode_step_sigma (mV)           0.097                         0.085                        ``offset --corner tt --samples 30 -j 2``
ripple_shift_range_ends, tt       0.50                          0.599 (code 12)              ``ripple_ends --corner tt --at vdd=1.8 -j 1``
ripple_shift_range_ends, ss_cold  0.75                          0.798 (code 11)              ``ripple_ends --corner ss_cold --at vdd=1.8 -j 1``
ripple_shift_range_ends, ff_hot   0.35                          0.400 (code 49)              ``ripple_ends --corner ff_hot --at vdd=1.8 -j 1``
bias_startup (ns)                 243 to 431                    243 to 431                   ``startup -j 2``, all 20 points of the row
trim range at tt (mV)             30.65                         30.645                       ``trim --corner tt -j 1``
model_worst_residual at tt (mV)   0.571                         0.574                        ``model --corner tt -j 1``
model_agreement at tt (mV)        0.033                         0.033                        ``model --corner tt -j 1``, 10 samples
================================  ============================  ===========================  =========================================================

Every row is met. The worst start-up point is still ss_cold, -20 C, 1.98 V at
431 ns, and no point moved by more than 6 ns from the strip's table in the
section on start-up below (commit 8397600), although vref carries 2.9 fF more
wire. The ripple shift at the range ends grew by 0.10, 0.05 and 0.05 mV at tt,
ss_cold and ff_hot, on the side given in brackets, and keeps 0.2 mV to the row
at ss_cold. The offset run also gives an offset sigma of 3.30 mV (3.15 mV with
the strip, on other dies), and the trim run's ten samples at tt and -20 C a
smallest range of 26.92 mV. The model run took 1,135 s of user time for its
ten samples and the nominal die, and every sample ended on the same code in
the model and the transistors. ``signoff run signoff/kaytrim.toml --only
spec:bias_startup`` is refused, because --only takes whole groups, so the
start-up row was run with ``signoff sim`` at its own corners and points.

Whole comparator before and after
---------------------------------

This section and the next describe the strip. The table compares the macro's
benches at tt with the DAC as a schematic with estimated wire loads (commit
1795092) and with the DAC extracted (the other
cells extracted in both, the bias a schematic in both). Each was run with
``signoff sim signoff/kaytrim.toml BENCH --corner tt`` and the options listed.
The extracted DAC's devices come in a different order and with 32 dummies, so
every mismatch sample draws a different die for the latch, which follows the
DAC in the core. The mismatch figures therefore compare two sets of dies, not
the same dies.

==================================  ================  ================  ==============================
Figure at tt                        schematic DAC     extracted DAC     run options
==================================  ================  ================  ==============================
trim range, nominal (mV)            30.689            30.684
step, nominal (mV)                  0.974             0.974
mid-code step, nominal (mV)         0.953             0.953
ramp lag (mV)                       0.201             0.256
trim range, worst of 10 (mV)        29.22             29.13             (the trim bench's own samples)
offset sigma (mV)                   2.86              3.15              ``--samples 30 -j 2``
mid-code step sigma (mV)            0.097             0.082             ``--samples 30 -j 2``
start-up settling, worst (ns)       388               429               ``--at vdd=1.62,1.98 --at temp=-20,85 -j 2``
residual offset (mV)                0.025, 0.325      0.3, 0.4          ``--samples 2 -j 2``
final code                          29 to 36          30 to 34          ``--samples 2 -j 2``
supply current (uA)                 81.1 to 87.6      81.3 to 87.6      ``--samples 2 -j 2``
wrong decisions                     0                 0                 ``--samples 2 -j 2``
calibration time (ns)               1770.6            1770.6            ``--samples 2 -j 2``
==================================  ================  ================  ==============================

Start-up at ss_cold
-------------------

The trim current is the last to settle in the start-up row. The precharge
follower of the bias lifts ntrim to near its level within about 100 ns of the
end of the supply ramp. vsw then follows through the mirror MPREF and MPMIR,
fed by the four MUV units, so it can rise only after ntrim. As vsw lifts the
switch gates, the cell nodes rise from vss and the units leave triode, which
gives up gate charge and kicks ntrim up by some 25 mV. The 57-unit reference
diode brings it back with a time constant near 100 ns. With the drawn DAC the
rail's wiring and now the driver well delay vsw further. At 1.98 V the
precharge itself overshoots, because qa stays near vdd for about 30 ns after
ntrim passes the trip level.

Two changes bring every point of the row under 500 ns:

- MVS, an nfet of W=0.42 L=1 with drain and gate on vdd and source on vsw,
  holds vsw near vdd less a body-raised threshold during the ramp, so the
  switch gates and cell nodes are partly up before ntrim settles. Above that
  level it is off. At the 20 points of the row it moved the final trim current
  by at most 10 nA against the same design without MVS.
- In the bias, three sense units MQS1 to MQS3 and MQL at L=4 in place of one
  unit and L=12 keep the trip ratio of 0.6 of a unit for each sense unit and
  pull qa down three times faster, so the precharge stops sooner
  (Kaytrim bias design notes, section Circuit).

Start-up after the changes, ``signoff sim signoff/kaytrim.toml startup
--corner tt,ss_cold,ff_hot,ff_rhigh,ss_rlow -j 2`` at commit 8397600, with the
bias and the DAC extracted, in ns after the supply ramp (the worst of tail and
trim, which is the trim current at every point but ff_hot, 85 C, 1.62 V):

=========  ==========  ==========  ==========  ==========
Corner     -20 C 1.62  -20 C 1.98  85 C 1.62   85 C 1.98
=========  ==========  ==========  ==========  ==========
tt         363         366         317         323
ss_cold    405         431         388         396
ff_hot     310         297         243         243
ff_rhigh   408         392         342         346
ss_rlow    297         337         256         291
=========  ==========  ==========  ==========  ==========

The worst point is ss_cold, -20 C, 1.98 V at 431 ns, 69 ns inside the row.
The same command gave 615 ns at ss_cold, -20 C, 1.62 V with the two wells
drawn and before the changes (``--at vdd=1.62 --at temp=-20``), and 540 ns
before the wells were split.

Attempts
~~~~~~~~

The scratch runs below are ngspice runs by hand on copies of the netlists that
the start-up command wrote (cells.spice in the run's folder), with devices
added or changed in the extracted bias or DAC. The figures are settle times in
ns at ss_cold, -20 C, at 1.62 and 1.98 V. The ripple figures are
threshold_shift_mv of ``signoff sim signoff/kaytrim.toml ripple_ends --corner
ss_cold -j 1`` or of that run's deck rerun by hand with the change.

=============================================  ============  ============  ===================================
Change                                         1.62 V        1.98 V        Outcome
=============================================  ============  ============  ===================================
none (two wells drawn)                         615           483
MCV removed                                    524                         not kept, MCV filters the ripple
MPMIR doubled (1:8)                            526
six MUV units                                  485
eight MUV units (drawn at 1.62 V: 416)         400           500           committed, then dropped: ripple_ends
                                                                           1.85 mV, 1.80 mV with the vdd link
                                                                           moved (row at most 1 mV)
eight MUV units, MPREF and MPMIR doubled       485
twelve MUV units                               352
eight MUV units, MDV1 and MDV2 W=2 L=1         406           503
eight MUV units, diodes W=1 L=0.5                                          ripple_ends 1.65 mV
eight MUV units, MQC W=1, 1.5, 2, 3            477, 407,     448, 462,     MQC is drawn in the loop row at
                                               377, 387      471, 489      W=4, whose tracks W=2 can't reach
eight MUV units, MQL L=16, 20                                537, 579      slower precharge
eight MUV units, MQL L=8                                     1558          precharge never stops, trip above
                                                                           the final level
eight MUV units, two MQS with MQL L=6          399           463
eight MUV units, three MQS with MQL L=4        402           441           all 20 points 441 worst, then
                                                                           drawn: 459 worst extracted
four MUV units, three MQS with MQL L=4         475           440           ripple_ends 0.95 mV
four MUV units, three MQS, MQL L=4, MVS        408           432           20 points 432 worst
W=1 L=1
the same with MVS W=0.42 L=2 or W=2 L=0.5      416, 410      433, 432
the same with MVS W=0.42 L=1, drawn            405           431           kept, from the start-up command
=============================================  ============  ============  ===================================

The other rows with the mend, all from the extracted cells at commit 8397600:

==============================================================  ==========================================================
Command                                                         Result
==============================================================  ==========================================================
``trim --corner tt,ss_cold,ff_hot -j 2``                        range 30.645, 29.119 and 33.928 mV, and 26.844 mV worst
                                                                over mismatch (ff_hot, -20 C, sample 5)
``loop --corner tt --samples 2 -j 2``                           residual 0.9 and 0.3 mV, no wrong decision, idd 85.60
                                                                and 85.10 uA, calibration 1770.6 ns
``ripple_ends --corner ss_cold -j 1``                           0.748 mV
``ripple --corner ss_cold --samples 4 -j 2``                    0.350, 0.100, 0.199 and 0.199 mV
==============================================================  ==========================================================

Each command is ``signoff sim signoff/kaytrim.toml`` followed by the bench and
options given. The loop's first sample misses the stretch aim of 0.8 mV (row
residual_offset_stretch), while the limit of 1.2 mV holds. The row's own ten
samples at tt (``loop --corner tt -j 1``, 703 s of user time) give residuals of
0.05 to 0.9 mV, no wrong decision and 80.2 to 95.8 uA of supply current. One start-up run at
tt (``signoff sim signoff/kaytrim.toml startup --corner tt -j 1``, four points)
takes 29.5 s of user time.

The eight MUV units doubled the rail current, which raised vsw by 36 mV at 1.62
V and 125 mV at 1.98 V and left MPMIR with less headroom, so vsw followed the
supply ripple further. MVS adds no current in operation, and only its overlap
capacitance from vdd to vsw.

Extracted device names
----------------------

In the netlist that each run simulates (cells.spice in the run's folder), the
extracted DAC's devices are named X0 to X167 in Magic's order (X0 to X146 in
the strip), not by their schematic names. A unit is recognised by its nets
instead: its drain is cell0 to cell5 or cellr, its gate ntrim and its source
vss, for example ``X1 cell4 ntrim vss vss sky130_fd_pr__nfet_01v8 ... w=1
l=16``, with its current at ``@m.xcore.xdac.x1.msky130_fd_pr__nfet_01v8[id]``.
The model bench finds its units in this way.

Planted fault
-------------

The planted fault trimdac_missing_unit (tests/faults/trimdac_missing_unit.patch)
deletes MU4_15 from the 16-unit cell in the schematic generator, the schematic
and the layout script, where its place is left as a dummy. Its layout hunk was
written again for the reshaped script, and it now changes the generator as
well, because ``make all`` types the schematic out again from the generator.
The patch applies with ``patch -p1 --dry-run`` to a clean checkout of commit
98e4e88. On a copy of that commit with the patch applied and ``make all`` run,
the nominal model runs (``signoff sim signoff/kaytrim.toml model --corner
CORNER --samples 0 -j 1``) give these figures of the extracted DAC:

==========  ==========================  ==========================  ====================
Corner      worst_residual_mv, strip    worst_residual_mv,          largest_step_mv,
                                        reshaped                    reshaped
==========  ==========================  ==========================  ====================
tt          1.39                        1.477                       1.878
ss_cold     1.34                        1.402                       1.794
ff_hot      1.51                        1.635                       2.046
==========  ==========================  ==========================  ====================

Every corner is above the row's 1.2 mV, so the fault fails model_worst_residual.
One run takes about 270 s of user time.

Design failures
---------------

==========================================  ============================================  ============================================
What failed                                 Cause                                         Fix
==========================================  ============================================  ============================================
LVS split outn in two nets                  the outn label stood off the outn band        label placed on the track
DRC m4.3 at the vref bus end                the metal4 bus ended at its via3              bus carried 0.3 um past the via
outputs coupled 0.5 fF to every gate line   drain risers of the switches ran beside       outputs moved to the lowest band tracks
                                            the gate risers up to the band
bias start-up at ss_cold, -20 C, 1.62 V     vref crossed the whole array from the         reference units beside the drivers, rail
550 ns                                      ring's corners, and the driver rows were      devices left of the slices, pmos row
                                            14 um apart                                   lowered: 517 ns, still open
DRC via2.4a and via2.5 at the vdd link      metal2 of via1 and the metal3 line too        metal2 and metal3 0.4 um wide at the via
                                            narrow for via2
ripple_ends 1.85 mV with eight MUV units    vdd link over the vsw rail (2.6 fF) and the   link 2 um above the rail, four MUV units
                                            doubled rail current                          and MVS: 0.75 mV
DRC diff/tap.3 beside MVS                   guard rings 0.2 um apart                      slices moved 0.3 um right
LVS found 13 separate n-wells               the rail's x was overwritten by the slice     own variable for the rail position
                                            loop, so the n-well covered one slice
the bench's code results vanished           each op makes a new plot, and let             results read back as op1.diff to op4.diff
                                            vectors stay in their own plot
==========================================  ============================================  ============================================
