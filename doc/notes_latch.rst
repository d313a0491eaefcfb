Latch and input switches
========================

kaytrim_latch is a StrongARM latch followed by a NAND SR stage. The preamplifier
outputs drive the gates of an NMOS input pair on a clocked tail. Cross-coupled
inverters regenerate the difference, and PMOS switches reset the output nodes
(la, lb) and the intermediate nodes (xa, xb) to vdd while clk is low. Each latch
output drives a two-inverter buffer, and the buffers set and reset the NAND SR
stage, which holds the decision for the whole cycle. outp is high when inp is
above inn.

kaytrim_inswitch contains two identical transmission gates from inp and inn to
vcm. They conduct while cal is high, and cal_b must be its complement.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Description
   * - kaytrim_latch
     - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - kaytrim_latch
     - inp, inn
     - input
     - preamplifier outputs
   * - kaytrim_latch
     - clk
     - input
     - evaluates while high, resets while low
   * - kaytrim_latch
     - outp, outn
     - output
     - SR outputs, 10 fF plus one logic input each
   * - kaytrim_inswitch
     - inp, inn
     - inout
     - column DAC top plates
   * - kaytrim_inswitch
     - vcm
     - inout
     - common-mode reference
   * - kaytrim_inswitch
     - cal, cal_b
     - input
     - switches closed while cal is high
   * - kaytrim_inswitch
     - vdd, vss
     - supply
     - wells and substrate

The port order of each subcircuit is the order of the table.

Devices
-------

All lengths and widths are in um. Every device is a separate instance with
nf=1 and mult=1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Model
     - W / L
     - Reason
   * - latch
     - M1 (tail)
     - nfet_01v8
     - 3 / 0.15
     - regeneration current, clock load
   * - latch
     - M2, M3 (input pair)
     - nfet_01v8
     - 4 / 0.3
     - pair sigma near 6 mV from the kit's Pelgrom figures, kept off minimum length, and a strong first integration
   * - latch
     - M4, M5 (cross-coupled)
     - nfet_01v8
     - 2 / 0.3
     - off minimum length, because their mismatch made the offset follow the supply (below)
   * - latch
     - M6, M7 (cross-coupled)
     - pfet_01v8
     - 2 / 0.3
     - restores the high side, matched like the NMOS pair
   * - latch
     - M8 to M11 (reset)
     - pfet_01v8
     - 0.5 / 0.15
     - reset of la, lb, xa, xb within the low half cycle
   * - latch
     - M20 to M27 (buffers)
     - nfet_01v8, pfet_01v8
     - first inverter 0.5 and 1, second 1 and 1, L 0.15
     - keep the SR state off la and lb
   * - latch
     - M12 to M19 (SR NANDs)
     - nfet_01v8, pfet_01v8
     - 1 / 0.15
     - drive 10 fF plus a logic input, fed-back input on top of the stack
   * - inswitch
     - M2, M4
     - pfet_01v8_lvt
     - 20 / 0.35
     - conducts at ss_cold, 0.35 um is the shortest length of the model
   * - inswitch
     - M1, M3
     - nfet_01v8
     - 2 / 0.15
     - conducts at the fast corner and takes up part of the PMOS injection

The schematic has no wire loads, because every bench simulates the drawn latch
from its extraction.

The input switches use the low-threshold PMOS because the regular pfet_01v8 is
nearly off at ss_cold. With its well at vdd, its source at 0.95 V and a
threshold raised by the body effect, a 8 um device measured 44 kohm there, the
same width of pfet_01v8_lvt 2.1 kohm, and the NMOS side 795 kohm (operating
point with 1 mV across each device, ss_cold).

Results
-------

All figures are from the schematic, with the preamplifier as it then was
(17 kohm loads), a 5 uA current into a diode-connected nfet_01v8 (W 4, L 1)
standing in for kaytrim_bias, and no mismatch unless a sample count is given.
The decision bench now runs on the whole core with its own bias and 22 kohm
loads, and its current figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Command
   * - decision_ns (worst polarity)
     - 0.43
     - 0.69
     - 0.33
     - ``signoff sim signoff/kaytrim.toml decision --corner C -j 1``
   * - decision_rise_ns (outp rises, +1 mV)
     - 0.33
     - 0.53
     - 0.25
     - same run
   * - decision_fall_ns (outp falls, -1 mV)
     - 0.43
     - 0.69
     - 0.33
     - same run
   * - latch_input_mv at +1 mV
     - 5.9
     - 6.9
     - 4.8
     - same run
   * - latch_input_cm_v
     - 1.47
     - 1.27
     - 1.68
     - same run
   * - settle_ns, 1 pF to 0.1 % through 1 kohm
     - 16.5
     - 18.3
     - 15.6
     - ``signoff sim signoff/kaytrim.toml latch_inswitch_settle --corner C -j 1``
   * - kickback_diff_mv, peak
     - 9.3
     - 5.5
     - 14.1
     - ``signoff sim signoff/kaytrim.toml latch_kickback --corner C -j 1``
   * - kickback_cm_mv, peak
     - 119
     - 78
     - 162
     - same run
   * - input_cap_ff, reset phase
     - 14.5
     - 15.6
     - 15.2
     - same run

The latch offset is the mean of the flip points of a rising and a falling
differential ramp at the latch inputs, fed through 17 kohm at a common mode of
vdd minus 0.47 V. With ``signoff sim signoff/kaytrim.toml latch_offset --corner
tt --samples 30 -j 2`` the sigma of offset_mv over the 30 samples is 10.3 mV
(mean 0.09 mV, extremes -22.9 and 18.9 mV). The ramp moves 0.8 mV a cycle, which
bounds the resolution of each flip point. The nominal run gives a latch current
of 2.9 uA and 1.1 uA in the clock buffer at 50 MHz (tt).

The decision bench takes 3.6 s of CPU at tt. At the crossings, decision_ns is
0.67 ns at ss_cold with 85 C, 0.46 ns at ff_hot with 1.62 V, 0.41 ns at ss_cold
with 1.98 V and 0.31 ns at ff_hot with -20 C (``--at`` on the same command). The
settling deck gives 17.7 ns at ss_cold with 85 C and 15.9 ns at ff_hot with
1.62 V. Offset samples were run at tt only, and the kickback and settling decks
have no mismatch run.

Kickback
--------

The peak kickback is large in common mode because the tail pulls the pair's
sources down at the clock edge, and it decays with the 17 kohm preamplifier
outputs. The kickback deck loads each input with 20 fF to stand for the
preamplifier and trim DAC, and the difference at the next clock edge is below
1 nV. Differential kickback follows the decision, so it only matters as memory,
and none is left at 50 MHz.

Design failures
---------------

The first SR stage connected the NAND gates straight to la and lb. The
threshold then depended on the previous decision by 3.6 mV (hysteresis_mv of
latch_offset at tt, nominal, reltol 1e-5), because the gate capacitance of each
NAND seen from la and lb changes with the state that it holds. A two-inverter
buffer now sits between each latch output and its NAND. The buffers are reset
to the same state every cycle, and the hysteresis fell to 0.46 mV, within the
ramp resolution.

The first latch_offset runs used the default tolerances and gave a hysteresis
of about 2 mV with either SR stage, of opposite sign after the buffers were
added. The time step error of a default reltol is comparable to a millivolt
near balance. The threshold decks (latch_offset, latch_kickback, decision) now
set reltol to 1e-5 and vntol to 1e-7.

The first input switch used pfet_01v8 of 8 um beside an nfet_01v8 of 4 um. At
ss_cold it left 7 mV of a 100 mV step after 89 ns, a time constant near 33 ns.
It is now the pfet_01v8_lvt described above. A width of 16 um settled in
19.5 ns at ss_cold, and 20 um gives the margin in the table. Most of the
remaining time constant is the 1 kohm vcm source charging both capacitors.

Integration
-----------

Only outp feeds the calibration logic. The block that places the latch must give
outn a dummy load equal to the logic input on outp, as the decision bench does
with a kit buf_1 on each output, to keep the SR stage symmetric.

Offset that follows the supply
------------------------------

With the ripple bench's phases moved to the worst edge lead, the first sign-off
run gave a threshold shift of 1.000085 mV at ss_cold (sample 3 of 4, vdd 1.8 V),
against the specification's 1 mV, with the latch's cross-coupled devices at
1 / 0.15 and its input pair at 2 / 0.3. Over the 12 runs the shift grew with the
distance of the calibrated code from mid-scale, by 0.05 to 0.07 mV a code, and
that sample had calibrated to code 46. The figures are from the extracted input
switches, preamplifier and latch with the bias and trim DAC as schematic.

The trim current is not the cause. At ss_cold the trim bench's threshold at full
code moved by 0.03 mV between 1.75 and 1.85 V
(``signoff sim signoff/kaytrim.toml trim --corner ss_cold --at vdd=1.75,1.85 --samples 0``),
and the design deck ripple_currents shows the tail and trim currents moving
together, by 2.2 % in the high half of the ripple. Copies of the ripple bench
that fed one block at a time from a quiet supply, run on the same mismatch
sample and not kept, gave 0.55 mV with the preamplifier's loads quiet, 1.40 mV
with the latch quiet and 0.38 mV with both quiet, so the shift came from the
latch seeing its input common mode and its supply move. The offset bench without
calibration showed it directly, because its offset moved by up to 0.31 mV
between 1.75 and 1.85 V at ss_cold over ten samples (schematic, ``signoff sim signoff/kaytrim.toml offset
--corner ss_cold --at vdd=1.75,1.85 --samples 10 --schematic``). The minimum-length
cross-coupled devices have a threshold sigma near 15 mV each, and the share of
their mismatch that reaches the input depends on the supply and the common mode
at which the latch regenerates.

On the same ten samples, cross-coupled devices of 2 / 0.3 cut the largest offset
movement to 0.094 mV, and an input pair of 4 / 0.3 with them also lowered the
offset sigma from 4.24 to 3.27 mV, while the schematic decision time at ss_cold
rose from 0.63 to 0.80 ns. The latch now has both. The drawn latch passes its
own row at 1.53 ns at ss_cold (``signoff run signoff/kaytrim_latch.toml``), and
the whole sign-off run gave a largest ripple shift of 0.55 mV over four
samples at each corner, with a residual offset of at most 0.725 mV over
the loop's 30 runs.

