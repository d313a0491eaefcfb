Supply ripple at the ends of the trim range
===========================================

The trim DAC steers each binary cell to prep or pren through a saturated NMOS switch, whose gate is driven to the rail vsw or to vss by two inverters. vsw is fed from vdd by the 1 to 4 mirror MPREF and MPMIR into the diodes MDV1 and MDV2, and sits at 1.42 to 1.58 V over the corners and supplies. The fourteen driver PMOS devices (MDAP0 to MDAP5, MDBP0 to MDBP5, MDRAP and MDRBP) sit in an n-well of their own, tied to vsw, so that a supply edge does not reach the switch gates through the well. Their sources are on vsw, so the bodies add no threshold shift. The drivers and the vsw rail remain one group, apart from the unit array.

Mechanism
---------

When a switch gate moves, the switch's source (the cell node) follows it, because the cell's current is fixed by its units. The charge of the cell node's capacitance then flows through the output that the cell feeds. Each output therefore takes a charge in proportion to the units steered to it. At code 32 the 32-unit cell on prep faces the 31 units of the other cells on pren (the rounding unit is parked on vdd after calibration), and the charges nearly cancel. At code 52 it is 52 units against 11, and the difference enters the preamplifier outputs as an input-referred error that grows with the distance from mid-scale. The worst phase is the falling ripple edge 1 ns ahead of the decision, while the output still carries the edge.

The switch gates moved with vdd for two reasons:

- The driver PMOS bodies were on vdd. The n-well's junctions and the channel of each conducting driver coupled every supply edge into vsw and into the gates that the drivers hold high.
- MPMIR has only 0.23 V across it at ss_cold and 1.8 V (vsw at 1.566 V, vref 1.16 V below vdd), close to triode, and vsw settles about 5 % of each supply step away from its level. Its gate vref lags a 1 ns edge by about 20 mV at the end of the edge and 10 mV 2 ns later.

The ripple_ends bench located the coupling in the following scratch experiments, none of them kept. Each ran ripple_ends at ss_cold and 1.8 V on a copy whose deck searched only the +20 mV side (code 52) and whose named pins were fed from a second supply source at vdd without the ripple. The figure is the worst shift over the four phases. The searches end on a grid of about 0.05 mV, so differences under 0.1 mV are close to the resolution.

.. list-table::
   :header-rows: 1

   * - Change in the scratch copy
     - Shift at code 52, mV
   * - none
     - 0.90
   * - every vdd pin of the DAC on the quiet source
     - 0.40
   * - MPREF and MPMIR (source and body) on the quiet source
     - 0.75
   * - the fourteen driver PMOS bodies on the quiet source
     - 0.50
   * - MSRV's drain (rounding unit parked on vdd) on the quiet source
     - 0.90
   * - driver PMOS bodies on vsw, the fix
     - 0.55
   * - the fix, with MPREF and MPMIR on the quiet source
     - 0.45

The 0.40 mV left with the whole DAC quiet comes from outside the DAC and is nearly the same at every phase.

A supply step of 100 mV with 1 ns edges, clock stopped and code 52 at ss_cold and 1.8 V (a scratch deck, not kept) shows the same picture. Before the fix vsw dipped by 14.8 mV within 4 ns of the falling edge and the differential preamplifier output moved by 3.9 mV within 1.5 ns. With the fix vsw dipped by 10.7 mV, later and slower, and the output moved by 2.0 mV. Before the fix, at code 32, the output moved by 0.9 mV.

Testbench
---------

benches/ripple_ends.sp is the ripple bench without calibration and without mismatch. It settles the bias from a supply ramp, then finds the code by the ripple bench's own search (a majority of three decisions for each bit, rounding unit on) against a fixed input difference of 20 mV times the parameter side, applied 2 ns after the input switches open. With the code found it releases the rounding unit and runs the ripple bench's measuring transient, whose five interleaved threshold searches are centred on the fixed input. Ripple, phases, feeds, aggressor, buffers and loads are those of the ripple bench. The row ripple_shift_range_ends runs the deck at side -1 and +1, each as a run of its own, and holds both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - threshold_shift_mv
     - worst shift over the four ripple segments, held by the row ripple_shift_range_ends
   * - end_input_mv
     - the fixed input difference, -20 or +20 mV
   * - code
     - code found against the fixed input
   * - quiet_mv
     - mean of the five thresholds on the quiet supply

The run log also carries the 25 thresholds and four segment shifts.

Both sides ran in one deck at first, and took 298.8 s of CPU at tt with every cell drawn, against the aim of 180 s. Each side is now a run of its own. ``signoff sim signoff/kaytrim.toml ripple_ends --corner tt --at vdd=1.8 --at side=-1,1 -j 2`` at commit 89f4a27 took 292 s of CPU for the two runs together (146 s each) and 151 s of wall time, with codes 12 and 51 and shifts of 0.499 mV on each side, as before (extracted cells). A measuring transient takes about 85 s, as in the ripple bench, a code search 9 s, and the bias settling and model loading the rest. A vntol of 1e-6 in place of 1e-7 gave the same thresholds and saved only 2 %, so it was not taken.

Results
-------

All figures are from ``signoff sim signoff/kaytrim.toml BENCH --corner C`` with the input switches, preamplifier and latch from their extraction and the bias and trim DAC from the schematic. The row's supply of 1.8 V is set with ``--at vdd=1.8`` at ss_cold and ff_hot. Before is the design of commit 1458f5f, after that of commit e762128.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes at +20 and -20 mV
     - Quiet thresholds, mV
     - Shifts before, mV
     - Shifts after, mV
     - threshold_shift_mv before, after
   * - tt
     - 51, 12
     - 19.975, -19.995
     - 0.750, 0.449
     - 0.500, 0.349
     - 0.750, 0.500
   * - ss_cold
     - 52, 11
     - 19.826, -19.976
     - 0.900, 0.600
     - 0.550, 0.448
     - 0.900, 0.550
   * - ff_hot
     - 49, 14
     - 19.826, -19.776
     - 0.550, 0.300
     - 0.400, 0.249
     - 0.550, 0.400

The other rows, before and after the fix, with the same commands. The ripple row's samples calibrated to the same codes before and after: 35, 32, 41 and 31 at ss_cold, 35, 32, 40 and 31 at tt, 34, 32, 39 and 31 at ff_hot.

.. list-table::
   :header-rows: 1

   * - Bench and command
     - Before
     - After
   * - ripple, ``--corner ss_cold --at vdd=1.8 --samples 4``, threshold_shift_mv of samples 1 to 4
     - 0.298, 0.249, 0.501, 0.199
     - 0.249, 0.200, 0.350, 0.199
   * - ripple, ``--corner tt --at vdd=1.8 --samples 4``, threshold_shift_mv of samples 1 to 4
     - 0.300, 0.200, 0.399, 0.200
     - 0.250, 0.200, 0.300, 0.200
   * - ripple, ``--corner ff_hot --at vdd=1.8 --samples 4``, threshold_shift_mv of samples 1 to 4
     - 0.199, 0.200, 0.350, 0.200
     - 0.199, 0.200, 0.300, 0.200
   * - trim, ``--corner tt,ss_cold,ff_hot --samples 0``, trim_range_mv
     - 30.689, 29.142, 33.995
     - 30.689, 29.142, 33.994
   * - startup, ``--corner tt,ss_cold,ff_hot``, settle_ns over the 12 points
     - 320 to 446, 440 at ss_cold, -20 C, 1.62 V
     - 320 to 446, 441 at ss_cold, -20 C, 1.62 V
   * - loop, ``--corner tt --samples 2``, residual_offset_mv, errors, idd_ua
     - 0.325 and 0.025, 0 and 0, 87.55 and 81.07
     - 0.325 and 0.025, 0 and 0, 87.55 and 81.07

No start-up point moved by more than 3 ns. Both loop samples calibrated to the same codes (36 and 29) before and after.

The fix adds no device and no current. The drivers' n-well is tied to vsw instead of vdd, and the DAC's layout draws it as a well of its own, with its own tap rail on vsw, 1.3 um from the vdd well of MPREF and MPMIR (Trim DAC layout, section Switches and drivers).

Drawn wells
-----------

With the two wells drawn, and with the start-up mend of the follower MVS in the DAC and three sense units in the bias (Trim DAC layout, section Start-up at ss_cold), the extracted DAC gives the following at ss_cold and 1.8 V. Every figure is from the extracted bias, DAC, input switches, preamplifier and latch, at commit 8397600.

.. list-table::
   :header-rows: 1

   * - Bench and command
     - Figure
   * - ripple_ends, ``signoff sim signoff/kaytrim.toml ripple_ends --corner ss_cold -j 1``
     - threshold_shift_mv 0.748 (codes 52 and 11, shifts 0.550 and 0.748 mV, quiet thresholds 19.926 and -19.876 mV)
   * - ripple, ``signoff sim signoff/kaytrim.toml ripple --corner ss_cold --samples 4 -j 2``, threshold_shift_mv of samples 1 to 4
     - 0.350, 0.100, 0.199, 0.199 (codes 29 to 33), against 0.249, 0.200, 0.350, 0.199 with the schematic DAC on other dies, because the extracted netlists order the devices differently

The row's 1 mV holds, but the drawn DAC shifts more than the schematic's 0.55 mV. Before MVS, eight reference units were tried in its place. The command gave 1.85 mV with them and the DAC's vdd link drawn over the vsw tap rail, where it put 2.6 fF from vdd on vsw, and 1.80 mV with the link moved 2 um above the rail. Reruns of that deck by hand, on copies of its netlist, gave 1.65 mV with the diodes at W=1 L=0.5 and 0.95 mV with four reference units. The extraction now holds 1.9 fF of wiring from vdd to vsw, besides the overlap of MVS. The rest of the difference from the schematic was not located.

Attempts that failed
--------------------

Each line is a scratch run at ss_cold and 1.8 V on code 52, on top of the driver wells on vsw (0.55 mV), with ``signoff sim ... startup --corner tt,ss_cold,ff_hot`` for the start-up.

- A PMOS capacitor from vref to vdd (W=2 L=2) held the mirror's gate during the edge and gave 0.50 mV, but the trim current settled in 504 ns at ss_cold, -20 C and 1.62 V, over the 500 ns row, because the extra charge on vref delays the rail's start. At W=1 L=1 it gave 0.55 mV, no gain.
- Shorter mirror devices to cut vref's lag (MPREF and MPMIR at L=0.5, W 0.42 and 1.68, or at L=0.25) gave 0.60 and 0.65 mV, worse. The shorter mirror's lower output resistance is the likely cause.
- One diode of W=0.42 L=8 in place of the two lowered vsw to 1.0 to 1.12 V, so that MPMIR would stay saturated. It gave 1.05 mV, worse than before the fix, because the driver PMOS devices then barely conduct at ss_cold and the switch gates follow the edges on their own. In the supply-step deck sel5 left vsw by 2.4 mV, against 0.4 mV with the two diodes, and the output moved by 6.3 mV. The two diodes were kept.
- An LVT diode for MDV1 lowered vsw by only 0.12 V, not enough for MPMIR to saturate at ss_cold and 1.62 V, and was not run further.
- MCV at W=4 L=4 gave 0.45 mV with a start-up of 477 ns at ss_cold, -20 C and 1.62 V (441 ns with the driver wells on vsw alone), the only ss_cold point run. At W=6 L=6 it gave 0.35 mV with 582 ns, over the row. The rail's 3 uA charges MCV at start-up, so a larger MCV needs more rail current. Neither was kept, because start-up must not get worse.

Open points
-----------

The bench holds nominal devices only. The review's die at ss_cold calibrated to code 54 shifted 1.30 mV with mismatch, and a quiet DAC supply brought it to 0.45 mV, so its DAC share was larger than the nominal die's. That die was not found again and the fix was not run on it.

At ff_hot and 1.62 V with code 52 the bit-5 switch has 0.15 V between drain and source with about 0.7 V on its gate (prep 0.838 V, cell5 0.685 V, vsw 1.420 V, scratch operating point), so it is near triode and no longer fully shields its cell node. The ripple row runs at 1.8 V, where the same switch has 0.29 V.
