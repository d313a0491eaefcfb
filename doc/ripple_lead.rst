Supply ripple and clock phase
=============================

The ripple row holds the threshold shift of the calibrated comparator under 100 mV peak-to-peak square supply ripple at 10 MHz with 1 ns edges, fed through 1 ohm. The ripple bench runs its own trim search, then finds the threshold separately at each of the five clock positions of the 100 ns ripple period, first on a quiet supply and then in four ripple segments. Its figure, threshold_shift_mv, is the largest shift from the quiet threshold at the same trim code. Because the ripple period is exactly five clock periods, a segment whose rising edge comes p ns after a rising clock edge has its falling edge at p + 10 ns, taken modulo the 20 ns clock period.

Phase parameters
----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - first
     - 16
     - phase of segment 0, in ns after a rising clock edge
   * - spacing
     - 11
     - phase step from one segment to the next, in ns

Segment k starts (first + k spacing) modulo 20 ns after the rising clock edge at 770, 1770, 2570 or 3370 ns, the first one past the previous search's last step window. The searches keep their own timing at every phase, and each segment's last pulse ends at least 30 ns before the next segment starts. The figures shift_segment0_mv to shift_segment3_mv give each segment's shift, and phase_segment0_ns to phase_segment3_ns its phase.

The lead of an edge is the time from the start of its 1 ns transition to the next rising edge of the bench's clock source. The latch clock follows through two clkbuf_2 stages, which add a fraction of a nanosecond. A rising edge at phase p leads a decision by (20 - p) mod 20 ns, and the falling edge by (10 - p) mod 20 ns.

Lead sweep
----------

The sweep covers every phase from 0 to 19 ns in 1 ns steps, in five runs of four segments, at tt with nominal devices (no mismatch). The input switches, preamplifier and latch are simulated from their extracted layout, and the bias and trim DAC from the schematic. The design files are those of commit bc6851f, with first and spacing set by the command. The sweep is not part of CI.

``signoff sim signoff/kaytrim.toml ripple --corner tt --samples 0 --at first=0,4,8,12,16 --at spacing=1 -j 3 --out build/signoff/ripple_lead``

The last two columns give the signed shift of the decision that directly follows each edge. Every run calibrated to code 32.

=========  ===============  ===============  ============  ================  ================
Phase ns   Rising lead ns   Falling lead ns  Figure mV     After rising mV   After falling mV
=========  ===============  ===============  ============  ================  ================
0          0                10               0.150         0.000             0.000
1          19               9                0.150         -0.150            0.000
2          18               8                0.150         -0.150            0.000
3          17               7                0.150         -0.150            0.000
4          16               6                0.150         -0.150            0.000
5          15               5                0.150         -0.150            0.000
6          14               4                0.150         -0.150            0.050
7          13               3                0.150         -0.150            0.050
8          12               2                0.150         -0.150            0.050
9          11               1                0.150         -0.150            -0.100
10         10               0                0.150         -0.150            -0.150
11         9                19               0.150         -0.150            0.000
12         8                18               0.150         -0.150            0.000
13         7                17               0.150         -0.150            0.000
14         6                16               0.150         -0.150            0.000
15         5                15               0.150         -0.150            0.000
16         4                14               0.200         -0.200            0.000
17         3                13               0.200         -0.200            0.000
18         2                12               0.200         -0.200            0.000
19         1                11               0.150         -0.050            0.000
=========  ===============  ===============  ============  ================  ================

.. image:: ripple_lead.png
   :alt: threshold shift against the lead of the ripple edge, tt, nominal

The worst lead is 2 to 4 ns of the rising ripple edge, which gives 0.20 mV. The thresholds found fall on a 0.05 mV grid, so these three leads cannot be told apart.

The figure does not fall below 0.15 mV at any phase, because the second and third positions (decided 20 and 40 ns after the clock edge that starts a ripple period) fall in the high half of the ripple at every phase from 1 to 19 ns, and there the threshold sits 0.15 mV below its quiet value. The low half leaves it in place. This part follows the supply level, not the edge. A rising edge 2 to 4 ns ahead adds 0.05 mV, while the preamplifier outputs (time constant near 0.6 ns) are still moving. At a lead of 1 ns the edge has only just finished its transition when the latch decides, and the decision moves by 0.05 mV. The falling edge moves the decision after it by at most 0.10 mV (1 ns ahead), so it never sets the figure.

The curve is drawn by doc/plots/ripple_lead.py from the sweep's run logs.

Sweep at ss_cold
----------------

The same sweep was run at ss_cold with the supply at 1.8 V, the sign-off row's supply, nominal, with the design files of commit 59cc33c (latch input pair 4 / 0.3 and cross-coupled devices 2 / 0.3, kit cells from their extracted layout): ``signoff sim signoff/kaytrim.toml ripple --corner ss_cold --at vdd=1.8 --samples 0 --at first=0,4,8,12,16 --at spacing=1 -j 5``. Every run calibrated to code 32.

=========  ===============  ===============  ============
Phase ns   Rising lead ns   Falling lead ns  Shift mV
=========  ===============  ===============  ============
0 to 13    20 - p           (10 - p) mod 20  0.150
14         6                16               0.200
15         5                15               0.200
16         4                14               0.200
17         3                13               0.250
18         2                12               0.200
19         1                11               0.150
=========  ===============  ===============  ============

The worst lead at ss_cold is 3 ns of the rising edge, between the 2 and 4 ns leads that CI held before, and the edge's effect reaches back to a 6 ns lead. The falling edge moves the decision after it by at most 0.15 mV (0 and 1 ns ahead), below the level shift, so it never sets the figure here either.

Phases in CI
------------

The defaults are first = 9 and spacing = 8, phases of 9, 17, 5 and 13 ns. At 17 ns the rising edge leads a decision by 3 ns, the worst lead of both nominal sweeps, and at 9 ns the falling edge leads by 1 ns.

The 9 ns phase was kept for samples calibrated far from mid-scale. With phases of 16, 7, 18 and 9 ns, the sign-off run's sample 3 at ss_cold (code 41) shifted by 0.35 mV at 16, 7 and 18 ns and by 0.55 mV at 9 ns, and the same sample at tt and ff_hot had its largest shift at 9 ns too. Phases of 15 to 18 ns, the nominal sweeps' worst rising-edge leads, then gave that sample only 0.25 mV in the clean-clone sign-off run at commit 79d2a05, so they hid its worst phase. With 9 ns as the first segment, the earliest in time, the run ``signoff sim signoff/kaytrim.toml ripple --corner tt,ss_cold,ff_hot --at vdd=1.8 --at first=9 --at spacing=8 --samples 4`` still gave its largest shift there (0.50 mV at ss_cold, 0.40 mV at tt, 0.35 mV at ff_hot, sample 3), so it follows the phase, not the time into the run. Nominal sweeps alone do not show it, because at mid-scale the falling edge moves nothing.

The first choice was first = 16 and spacing = 11, phases of 16, 7, 18 and 9 ns, which held the leads of 4 and 2 ns of the rising edge and 3 and 1 ns of the falling edge. With those defaults the bench gave the following figures, nominal, on the same extracted core with the schematic bias and trim DAC, with the design files of commit 5811924.

=========  =====  =====================  ======================================
Corner     vdd V  threshold_shift_mv     Segment figures mV (16, 7, 18, 9 ns)
=========  =====  =====================  ======================================
tt         1.8    0.200                  0.200, 0.150, 0.200, 0.150
ss_cold    1.8    0.200                  0.200, 0.150, 0.150, 0.150
ff_hot     1.8    0.200                  0.200, 0.150, 0.200, 0.150
ss_cold    1.62   0.250                  0.250, 0.150, 0.200, 0.150
ff_hot     1.98   0.200                  0.150, 0.150, 0.200, 0.150
=========  =====  =====================  ======================================

The rows at 1.8 V are those of the sign-off row's supply, from ``signoff sim signoff/kaytrim.toml ripple --corner tt,ss_cold,ff_hot --samples 0 -j 3`` for tt and ``signoff sim signoff/kaytrim.toml ripple --corner ss_cold,ff_hot --samples 0 --at vdd=1.8 -j 2`` for the other two. The rows at 1.62 and 1.98 V are from the first of these runs, at each corner's own supply. Every run calibrated to code 32. The largest figure, 0.25 mV at ss_cold and 1.62 V, comes from the 16 ns phase, whose rising edge leads by 4 ns. At ss_cold the 4 ns lead gave more than the 2 ns lead at both supplies, so the worst lead moves later at the slow corner, where no sweep has been run.

Power sequencing
----------------

vcm must not rise ahead of vdd, because the PMOS devices of the input switches then forward-bias their wells and feed the supply from the common-mode input. The bench's first transient ramps the supply over 200 ns with the clock stopped to set up the bias as at power-up, and the common-mode source follows the same ramp (as in the loop bench), so vcm stays below vdd throughout. The later transients hold both at their final values.
