Trim DAC layout
===============

The trim DAC is drawn by a Magic script that places the kit's nfet_01v8 and
pfet_01v8 generators and wires them with straight metal. It has three parts,
left to right: the unit array, the rail of the switch drivers, and the slices
of switch pairs with their drivers above them.

Unit array
----------

The array holds 10 by 10 units of W=1 L=16, each in its own guard ring. Abutted
units share their ring bars, and a metal1 vss rail runs on every shared bar.
The 8 by 8 core holds the 63 binary units and the rounding unit MUR, and the
outer ring holds 32 dummies and the four vsw reference units MUV0 to MUV3. The
reference units stand in the right-hand ring column next to the drivers. A
dummy has its gate, drain and source tied to its ring, so LVS drops it.

Every core unit has a partner mirrored through the centre of the array, so
every cell has its centroid at the centre. The 32-unit cell takes both
diagonals. The other 24 mirrored pairs are sorted by their distance from the
centre in um. The nearest pair holds MU0_0 and MUR, and the rest are dealt out
one at a time to the cell furthest behind its share (8, 8, 4, 2 and 1 pairs for
cells 5 to 1). The script computes this assignment, so the layout and its
comment cannot drift apart.

Each unit's source joins its ring in local interconnect, so the vss rails are
the one source line of the array. Each gate has a via to a metal2 ntrim line
over its row, and the ten row lines meet a metal3 spine in the left dummy
column. Each drain has a metal2 stub to a metal3 track of its cell over its
column, at a fixed offset for each cell, and the tracks of a cell meet a metal4
bus that runs on to its switches.

Switches and drivers
--------------------

Each slice holds one switch pair (MSP and MSN, or MSRN and MSRV for the
rounding unit) on the bottom vss rail, and the two driver inverters of that bit
above it. A driver's nmos and pmos stand in one column, so its gate and drain
lines are single metal2 risers. The gate lines between drivers and switches
run on two metal3 tracks, and vsw and vmid on two more tracks between the
driver rows.

The driver inverters, the rail mirror MPREF and MPMIR, the diodes MDV1 and MDV2
and the capacitor MCV are placed by one procedure, switch_drivers, and only
register their terminals. The tracks are packed left-edge first from the
terminals, so that block can be redrawn without touching the array, the
switches or the routing code. The outputs, the cell nodes and the vdd link of
MSRV run on a metal4 band over the switches, with the outputs lowest.

Ports
-----

=========  ==========  =====================================================
Port       Layer       Place
=========  ==========  =====================================================
vdd        metal1      pmos row rail
vss        metal1      bottom rail of the array
outp       metal4      lowest band track
outn       metal4      second band track
ntrim      metal3      spine in the left dummy column
trim0-5    metal2      gate riser of each slice's first inverter
round      metal2      gate riser of the rounding slice's first inverter
=========  ==========  =====================================================

Results
-------

``signoff run signoff/kaytrim_trimdac.toml -j 2`` gives zero DRC errors, an
LVS match of 115 devices and 12 ports, 5605.6 um2 of area against the 6,000 um2
budget, and 0.93 pF of wiring capacitance. ntrim carries 0.66 pF of it, against
about 9 pF of gate.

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

==========  =========================  ========================
Corner      midstep sigma (LSB)        midstep, nominal (LSB)
==========  =========================  ========================
tt          0.076                      1.0046
ss_cold     0.091                      1.0112
ff_hot      0.063                      1.0007
==========  =========================  ========================

The sigmas are from ``signoff run signoff/kaytrim_trimdac.toml -j 2`` and the
nominal steps from ``signoff sim signoff/kaytrim_trimdac.toml trimdac_step
--corner tt,ss_cold,ff_hot --samples 0``, both on the extracted cell. One
nominal run at tt takes 3.65 s of CPU time with the command's own work
(``/usr/bin/time signoff sim signoff/kaytrim_trimdac.toml trimdac_step --corner
tt --samples 0 -j 1``), of which ngspice takes under 1 s.

Whole comparator before and after
---------------------------------

The table compares the macro's benches at tt with the DAC as a schematic with
estimated wire loads (commit 1795092) and with the DAC extracted (the other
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

With the extracted DAC the bias start-up row is missed at ss_cold, -20 C and
1.62 V, where the trim current settles in 517 ns against the row's 500 ns. The
schematic DAC gives 440 ns there on the same bias. The other points of
``signoff sim signoff/kaytrim.toml startup --corner ss_cold,ff_hot --at
vdd=1.62,1.98 --at temp=-20,85 -j 2`` settle in 411 to 462 ns at ss_cold and
330 to 359 ns at ff_hot. The
delay is in the switch rail. vsw rises about 60 ns later, because it must
charge the wiring of the seven gate lines that are high (3 to 5 fF each) and
of vref. Runs by hand on copies of that run's netlist, with groups of the DAC's
wiring capacitors deleted, gave 446 ns without the rail and gate-line wiring,
493 ns without the gate lines alone and 493 ns without vref alone, while the
wiring from the cell nodes to ntrim and from ntrim to vss moved it by less than
10 ns, and scaling the gate-line wiring by 0.6 left it at 518 ns. The figure
moves in steps rather than with the capacitance, so thinner risers would not
close the gap. The remaining cure lies in the rail itself (its mirror current
or its capacitor) or in the bias, and is not part of this layout.

Extracted device names
----------------------

In the netlist that each run simulates (cells.spice in the run's folder), the
extracted DAC's devices are named X0 to X146 in Magic's order, not by their
schematic names. A unit is recognised by its nets instead: its drain is cell0
to cell5 or cellr, its gate ntrim and its source vss, for example
``X1 cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 ... w=1 l=16``, with its
current at ``@m.xcore.xdac.x1.msky130_fd_pr__nfet_01v8[id]``. The model bench
looks its units up by the schematic names (MU<bit>_<index> and MUR) and finds
none in the extracted netlist, so it stops before its first simulation.

With its unit pattern widened by hand to these nets, in a scratch copy, the
nominal model run at tt (``signoff sim signoff/kaytrim.toml model --corner tt
--samples 0``, 242 s of CPU time) gives a worst residual of 0.533 mV on the
extracted DAC, and 1.394 mV with the planted fault trimdac_missing_unit
applied, whose largest step is then 1.879 mV against 1.010 mV.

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
LVS found 13 separate n-wells               the rail's x was overwritten by the slice     own variable for the rail position
                                            loop, so the n-well covered one slice
the bench's code results vanished           each op makes a new plot, and let             results read back as op1.diff to op4.diff
                                            vectors stay in their own plot
==========================================  ============================================  ============================================
