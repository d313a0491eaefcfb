Latch layout
============

The latch is drawn by a Magic script that places the kit's transistor
generators with their own guard rings. The NMOS devices stand in one row on the
vss rail and the PMOS devices hang in a second row from the vdd rail, under one
n-well. The inp half is on the left and the inn half mirrors it on the right,
with the tail device M1 and the clock on the axis. Every terminal rises on
metal2 to a horizontal metal3 track of its net, and mirrored nets (xa and xb,
ra and rb, ta and tb, na and nb, inp and inn) share a track. la and lb both
cross the axis, so they run on adjacent tracks between two clk tracks.

The cell covers 351.85 um2 and passes DRC and LVS in the sign-off run. The mirror is not exact in three places: the tail M1 has its tail terminal on one side and vss on the other, outp and outn run on separate tracks, and the la and lb tracks sit at different heights.

.. list-table::
   :header-rows: 1

   * - Figure, extracted layout
     - tt
     - ss_cold
     - ff_hot
   * - decision_ns at 8 mV, worse polarity
     - 0.90
     - 1.50
     - 0.68
   * - offset_mv, nominal
     - 0.20
     -
     -
   * - hysteresis_mv, nominal
     - 1.30
     -
     -

These figures are from the first drawing, with the input pair at 2 / 0.3 and the cross-coupled devices at 1 / 0.15. With the present 4 / 0.3 and 2 / 0.3 (doc/notes_latch.rst) the decision time is 0.70 to 1.53 ns, worst at ss_cold, and the cell grew from 283.43 um2. The decision times come from ``signoff run signoff/kaytrim_latch.toml -j 2``.
The schematic gives 0.40 ns at tt on the same bench, so the wiring adds about
0.5 ns. The offset and hysteresis come from the latch offset ramp deck at a
common mode of vdd minus 0.5 V, run by hand with ngspice on the netlist that
``signoff extract`` writes, because the configuration that holds that deck
simulates the schematic. Mismatch was not sampled.

Design failures
---------------

The first track order put the tail track beside la and the inp and inn track
beside lb. The extracted netlist then had 0.54 fF from la to tail and 0.33 fF
from lb to inp, with nothing matching either on the other side, and the
nominal latch offset was -25.7 mV at tt. The decision bench saw the same
decision at -8 mV and at +8 mV and measured nothing. With la and lb moved
between the two clk tracks, clk couples 2.09 and 2.12 fF into them, and the
offset fell to 0.20 mV.
