Whole-circuit notes
===================

These are the design failures met while composing the blocks into kaytrim_core and the macro top, each with its cause and fix. Figures are from the schematic and name the run that made them.

Trim reference too slow for the first trial
-------------------------------------------

The first loop run at tt (``signoff sim signoff/kaytrim.toml loop --corner tt``, first bias) ended one of its samples on code 7, with all sixteen test decisions high. The bias then charged ntrim through a plain diode reference in 0.6 to 0.8 us, so the trials of bits 5 and 4 ran with the trim current nearly off and cleared bits that should have been kept. The bias now precharges ntrim through a follower that cuts itself off below the final level, and the loop bench releases reset 10 ns after the supply ramp, so that it keeps this case in view.

Switch rail of the trim DAC
---------------------------

With the real DAC on the bias, the start-up bench showed the DAC current still moving 3 us after the ramp at several points, and both ss_cold samples of the loop calibrated to wrong codes (60 and 11). The rail vsw that drives the steering switches was charged by 0.75 uA into a 0.9 pF MOS capacitor, near 1.7 us to reach 1.4 V, and no switch conducts before it is up. The rail is now fed through a 1 to 4 mirror (about 3 uA) and holds a 9 um2 capacitor.

That left the trim current settling in 496 ns at ss_cold, -20 C and 1.62 V, 4 ns inside the start-up row. When the precharge lifts ntrim, the rail's four reference units couple vref above the supply, and they must pull it back through the mirror's gates before vsw can rise. The mirror was shrunk from W=1 L=2 and W=4 L=2 to W=0.5 L=1 and W=2 L=1, which brought that point to 419 ns and the 12 points to 301 to 419 ns (``signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,85``).

DC sweeps falling back to gmin stepping
---------------------------------------

The first trim bench, a 1200-point DC sweep a code, took 8 minutes at tt, because every sweep point fell back to dynamic gmin stepping. With nbias and ntrim from ideal sources the sweep converged at once, and the bias start-up branch was found to cause it and was redrawn. A second cause remains where the DAC meets the preamplifier. A sweep of the preamplifier and DAC with ideal nbias and ntrim (benches/design/dac_dc.sp) falls back to gmin stepping at every point, at code 32 and at code 0 alike, while the preamplifier alone and the DAC alone on ideal output sources converge directly. The 3 mV grid that replaced the long sweep still fell back at every point and took 49 s of CPU time at tt.

The fault was narrowed on copies of the dac_dc deck run by hand at tt (extracted preamplifier, schematic DAC):

- The preamplifier is not needed. Two 17 kohm loads with linear transconductors in its place fail at 15 of 21 points.
- With the vsw rail ideal and every steering-switch gate (sel and selb) driven by an ideal source, the sweep converges. The rail's own devices and the first driver stage are not needed for the failure.
- The second driver stage alone, fed by ideal selb lines, fails once five of its outputs hold a switch gate low. Each line alone, or lines 0 to 3, converge. Lines 0 to 4 fail at 9 points, 0 to 5 at 15 and all seven at 16.
- The lines fail only while they carry a switch gate. With the gates of MSP0 to MSP4 moved to an ideal source, the on MDBN devices alone converge. A 1 Mohm resistor from each line to vss restores convergence, and 1 Gohm does not.
- The sweep converges in 10 uV steps and fails in 50 uV steps. Raising itl2 to 1000, loosening reltol to 1e-2, abstol to 1e-6 and vntol to 1e-3, KLU, and the pivot tolerances change nothing.

Newton therefore does not contract even from a neighbouring solution, although the tolerances are loose, which suggests a Jacobian that does not match the device currents at the switch gate lines, whose only DC path is a driver at exactly zero V_DS. The kit's nfet_01v8 runs BSIM4 with rbodymod=1 and internal body nodes, and the model evaluation is the likely seat of the fault, but its exact term was not found.

The trim bench now ramps the input slowly in one transient instead of sweeping it. Each code holds for 300 ns and the input difference is ramped from -51 to +51 mV and back in 500 ns each way. The threshold is the mean of the two crossings, which cancels the lag of the output pole (0.19 mV each way at tt). Only the initial operating point falls back to gmin stepping. At tt it reads a range of 29.908 mV and a step of 0.9495 mV against 29.906 and 0.9494 mV from the sweep, and at ss_cold a settling time of 800 ns or a 2 ns time step move the range by less than 2 uV. The CPU time of one run at tt fell from 48.9 s to 5.9 s (``/usr/bin/time signoff sim signoff/kaytrim.toml trim --corner tt``). All these figures are from the extracted preamplifier and latch with the schematic bias and DAC.

False operating point of the bias
---------------------------------

With the DAC at code 32, a DC operating point at full supply lands the bias in a stable low-current state (nbias 0.48 V, ntrim 0.57 V at tt), in which the tail carries about 2 uA and the latch makes no decision. The decision bench showed it first (``signoff sim signoff/kaytrim.toml decision --corner tt``). A resistor across the loop diode drops the loop gain below one at currents under about 1 uA, and the first start-up branch released as soon as the loop carried a few hundred nA. The start-up now senses the loop diode's share of the loop current and holds the mirrors on until it is the designed share, and the operating point lands in the full-current state at every corner and supply (benches/design/bias_op.sp). The offset, noise and ripple benches still take their operating point from a supply ramp or a transient, which does not depend on it.
