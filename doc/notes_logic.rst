Calibration logic notes
=======================

The calibration logic (kaytrim_cal) runs in ngspice through d_cosim and Icarus, inside the
wrapper kaytrim_logic. Its clock, reset and comparator input pass through adc_bridge models,
and its outputs through dac_bridge models and kit buffers.

Double clocking through the input bridges
-----------------------------------------

A first wrapper set the adc_bridge thresholds to 0.3 vdd and 0.7 vdd. With a clock of 1 ns
edges the search finished 890 ns after reset release instead of 1770 ns, at half the number
of clock cycles. The bridge reports an input between its thresholds as unknown, ivlng passes
that to Verilog as x, and a falling clock then makes two negative edges (1 to x and x to 0),
so every flip-flop was clocked twice. Clock edges of 100 ps from a kit buffer hid the fault,
because the solver stepped over the band.

Both thresholds are now vdd/2, so the bridge has no unknown band. The smoke deck logic_cosim
counts any search that does not take 88 to 89 clock cycles as an error, and the old thresholds
with 1 ns clock edges and the clock buffer bypassed give 4 errors there.

Limits of the co-simulation
---------------------------

Icarus runs as one library in the ngspice process, so a deck can hold one instance of
kaytrim_logic and run one transient. A second instance, or a second tran after reset,
stops with "This VVP simulation has already run and can not be reused". Recalibrations
are therefore made by pulsing rst_n within one transient.

The operating point is solved before Icarus has applied reset, with every logic output low.
The reset values (trim 32, round, cal and cal_b high) reach the outputs 0.42 ns into the
transient at tt.
