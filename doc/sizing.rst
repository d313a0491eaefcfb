Offset and trim sizing
======================

Kaytrim is sized by Pelgrom area budgeting. The offset sigma before trim is designed for 4 mV against the specification's limit of 6 mV, and the trim range and step follow from that sigma. Every figure below is from the schematic with the kit's mismatch models, and names the run that made it.

Input pair
----------

The pair's share of the budget is 3 mV. Its area follows from W L = (A_VT / sigma)^2, with A_VT the sigma of a pair's gate-voltage difference times the square root of one device's area.

A_VT was measured on a pair of nfet_01v8 W=4 L=0.3, each diode-connected at the pair's current density, by ``signoff sim signoff/kaytrim.toml avt --corner tt --samples 30``. The sigma of the difference was 5.62 mV the first time the deck was run, an A_VT of 6.16 mV um, and 7.07 mV (7.74 mV um) once the deck held more devices and so drew other samples. Thirty samples fix a sigma to about 13 %, so the two agree only loosely, and the larger figure sizes nothing here.

With A_VT = 6.16 mV um the pair needs 4.2 um2 a side, so each side is nfet_01v8 W=14 L=0.3, drawn as two separate 7 um halves for the common-centroid layout. L = 0.3 um keeps the kit's short-channel factor to 1.2, and W = 14 um keeps the narrow-width factor near 1. The same avt run draws this pair itself at 20 uA a side, and its gate-voltage difference has a sigma of 2.55 mV, inside the 3 mV share.

Trim units
----------

The 63 DAC units, the rounding unit and the units of the DAC's switch rail are nfet_01v8 W=1 L=16 on one gate line, ntrim. The unit runs near gm/I = 8.6 /V at 0.19 uA, a compromise between matching and the gate capacitance that ntrim must charge at start-up (about 9 pF in all). The avt run above mirrors two units from a third at 190 nA, and one unit's relative sigma is 0.90 %. In the DAC itself the units match less well. The offset bench's 30 samples at tt (``signoff sim signoff/kaytrim.toml offset --corner tt --samples 30``, extracted preamplifier and latch, schematic bias and DAC) give a mid-code step of 0.903 mV with a sigma of 0.097 mV. That step swaps the 32-unit cell against the 31 units of the smaller cells, so its relative sigma is sqrt(63) unit sigmas, and the unit sigma is 1.35 %. The model bench's 16 draws at the nominal die of each corner give 0.89 to 1.39 %. Three sigma of the mid-code step error is therefore 0.29 mV, not the 0.2 mV of the residual budget, and the budget of half a step (0.55 mV), the step error and 0.25 mV of kickback, supply bounce and injection closes at 1.1 mV against the specification's 1.2 mV. Larger units would slow ntrim further, which the start-up row does not allow.

The project's own row midcode_step_sigma holds the sigma of the mid-code step over the offset bench's 30 samples at tt to at most 0.12 mV, where the same budget still closes at 1.16 mV.

Step and range
--------------

One code moves one unit from one preamplifier output to the other, so the step is 2 I_u / g_m. The trim reference sums the bias loop's PTAT current and a V_GS/R current, so the step holds its value across corners better than a plain PTAT reference, whose spread would be 1.55 to 1.7. The design deck ``signoff sim signoff/kaytrim.toml bias_step --corner C`` gives:

=========  =========  =========  =========
Corner     Step (mV)  Unit (nA)  gm (uS)
=========  =========  =========  =========
ss_cold    0.873      133.2      305.3
tt         0.942      188.6      400.6
ff_hot     1.063      270.3      508.6
=========  =========  =========  =========

The spread is 1.22. The range is 63 units on each side of zero net trim current, 31.5 steps, so the smallest range is near 27.5 mV at ss_cold against the specification's 25 mV. The trim bench measures range and step on the whole preamplifier, DAC and latch load at each corner.

That table is from the schematic bias with a single-device MN1 and 64 reference units. Thirty mismatch samples at ss_cold then gave ranges down to 25.27 mV, because the ratio of the unit current to the tail current spread by 5.95 % (sigma). MN1 is now four units and the reference has 57 units, and the trim bench gives a step of 0.974, 0.925 and 1.079 mV at tt, ss_cold and ff_hot, with the smallest range over 30 samples 27.32 mV at ss_cold and 26.78 mV at ff_hot and -20 C (extracted preamplifier and latch, schematic bias and DAC). The runs are in the bias notes, under the trim range under mismatch.
