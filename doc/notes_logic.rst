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

Self-checking bench in Icarus
-----------------------------

The logic is also simulated alone in Icarus, against a comparator stand-in driven by the
Python model. ``python3 benches/logic/run.py`` writes a fresh case file, compiles both
testbenches under benches/logic with ``iverilog -g2012`` and runs them, and it is registered
as the bench logic of signoff/kaytrim.toml for the rows logic_bench and logic_reset. The
script stops with a non-zero exit when a step fails, when Icarus reports an error, when a
figure line is missing or when the testbench did not run every case. A missing, truncated or
garbled case file stops both the Python reader and the testbench.

The case file is written by model/logic_cases.py from fixed-seed draws. Each case holds a
die (offset, the six bit weights and the rounding weight), the 48 counted decisions of the
search as noise draws, 80 further draws for the decisions that the logic does not count, and
the final code that the model's search returns on exactly those counted draws. The weights
are 2^k steps of 0.95 mV with a unit mismatch of 1.1 %, the rounding unit is half a step,
and the noise sigma is 0.244 mV, the model bench's figures of the nominal die at tt.

.. list-table::
   :header-rows: 1

   * - Share of the 240 cases
     - Offset
   * - about 60 %
     - uniform within 1.3 times the trim range, so 25 cases lie beyond one end by more than
       six noise sigmas and must end on code 0 (14) or 63 (11)
   * - about 40 %
     - within half a noise sigma of the threshold at one trial code, so the noise draws
       decide that trial

The stand-in decides 1 ns after every rising clock edge, from the model's threshold at the
present trim and round outputs, with the sums taken in the model's order so that a near tie
is decided as in the model. The decision is mapped to the falling edge that samples it,
counted from reset release: edges 1 and 2 for the synchroniser, 3 to 34 for settling, then
nine edges a bit from trim5 down, the first discarded and the next eight counted. 53 cases
receive a second reset at a seeded edge and phase of the search, held for one to four
cycles.

Every case is checked for the following, and each miss is counted in failures:

- the reset values (trim 32, round and cal high, done low) right after each reset and while
  it is held,
- the final code against the model's,
- cal falling together with done, so that the input switches hold the inputs on vcm
  through every trial of the search,
- done within 100 clock cycles of the last release, and round and cal low after it,
- no edge of dut.gated_clk after done has risen,
- no unknown trim or round at a decision,
- code 0 or 63 with done high for an offset beyond the trim range.

The reset test runs four instances side by side. Two are reset at time zero with the clock
low and high, and two a few nanoseconds later, before their first clock edge. Each then
takes eight resets at seeded times in the middle of a search, of 0.3 to 60 ns, and one
after its clock has stopped. Every output (trim as a whole, round, cal, done) is sampled
1 ps after every clock edge and after each reset assertion and release, and every sample
that is x or z is counted in unknown_outputs.

``signoff sim signoff/kaytrim.toml logic --corner tt`` at commit 1a04c1b gave
failures = 0 and unknown_outputs = 0, in 1.3 s of wall time. The planted fault
logic_majority_four (a majority of four decisions instead of five) was applied to a copy of
that commit, where the same script gave failures = 23, all of them final codes one above the
model's. After the clock gate moved into its own module and the case set took the model bench's
step and unit sigma, the same script on a patched copy of the working tree gave failures = 25.
The bench also counted failures on other edits of scratch copies of the RTL: 136
with a settle phase one cycle short, and 240 with the clock gate removed or its latch open on
the wrong clock phase.

With the input switches opened together with done, ``signoff run signoff/kaytrim.toml`` at
commit 44581c1 gave failures = 0 and unknown_outputs = 0 on this bench. The logic of commit
0cb4374, which opened them where the search starts, gives failures = 240, one for every case
(a copy of that commit with the present logic_bench.sv, run by ``python3 benches/logic/run.py``).

Note that ``$isunknown`` of a concatenation returns 1 for known bits in Icarus 13, so the
testbenches test unknown values by the parity of the bits instead.
