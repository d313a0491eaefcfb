Calibration logic through the stock flow
========================================

The calibration logic (kaytrim_cal) is synthesized, placed and routed by the kit's stock
OpenROAD-flow-scripts flow on the sky130hd platform at 50 MHz. The script flow/run.py
(also ``make flow``, and the sign-off bench flow) runs the flow in build/flow with two
cores, times the routed block at a slow and a fast corner, and prints five figures read
from the final reports. It exits non-zero when the flow fails or when a figure, report
section or line cannot be read. TMPDIR is set to /tmp for abc.

The registers clock on the falling edge of a gated clock. Twenty-two are dfrtn_1 cells.
The two that reset to 1 (probe[5] and trim[5]) are mapped by synthesis to dfstp_1, a
rising-edge cell, behind a clock inverter.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Note
   * - SYNTH_HDL_FRONTEND
     - slang
     - rtl/kaytrim_cal.sv with the flow view of the clock gate
   * - CORNERS
     - slow fast
     -
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60
     - nearest ss view to ss_cold (1.62 V, -20 C), a little slower
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_100C_1v95
     - nearest ff view to ff_hot (1.98 V, 85 C)
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30, 0.60
     - 37 % utilization after the flow, taps included
   * - BUFFER_PORTS_ARGS
     - -buffer_cell sky130_fd_sc_hd__buf_2
     - see the traps below
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     -
   * - SKIP_CTS_REPAIR_TIMING
     - 1
     - repair runs in POST_CTS_TCL instead
   * - POST_CTS_TCL
     - flow/post_cts.tcl
     - sets ::clock_tree_built, sources the SDC, repairs and legalizes
   * - NUM_CORES
     - 2
     -

The SDC (flow/kaytrim_cal.sdc) sets a 20 ns clock on clk, a derate of 0.95 early and
1.05 late on every cell and net delay, and propagated clocks once ::clock_tree_built is
set. SDC_FILE is unset when POST_CTS_TCL runs, so the hook reads the path from
KAYTRIM_SDC.

.. list-table::
   :header-rows: 1

   * - Port
     - Delay against the rising edge of clk
     - Reason
   * - rst_n
     - 0 to 2 ns, driven by buf_2
     - asserted asynchronously, released by the ADC's controller on the same clock (at a rising edge in the loop testbench)
   * - cmp
     - 0 to 3 ns, driven by buf_2
     - the comparator decides at the rising edge within 3 ns and holds until the next one
   * - trim[5:0], round, cal, done
     - 5 ns (max), 0 ns (min), 20 fF load
     - leave the falling edge and must settle 5 ns before the next decision

No port needs an exception. The release of rst_n is checked for recovery and removal
at the falling edges like any input.

Clock gate
----------

The clock gate is a module of its own, rtl/kaytrim_clock_gate.sv, which keeps the
latch on !clk and the AND gate of the former kaytrim_cal. The Makefile's rtl rule
compiles both files with ``-s kaytrim_cal``, so build/rtl/kaytrim_cal.vvp keeps its top
and ports. A testbench run in Icarus (not kept in the repository) of 600 cycles with
random cmp and two resets printed the same outputs at every change before and after the
move, and the design deck logic_cosim gave codes 37, 12, 0 and 63 with no errors on the
new .vvp.

The flow reads flow/kaytrim_clock_gate.v in place of the RTL module. It holds one
sky130_fd_sc_hd__dlclkp_1 with GATE = ~stop. The cell latches its enable while CLK is
low, so it behaves as the RTL gate, which latches stop and inverts it after the latch.
Read directly, the RTL gate is synthesized to a dlxtn_1 latch and a nand2b_1 gate.

run.py counts the cells of the final netlist (6_final.v) and fails unless exactly one
dlclkp is present and no latch cell (dlx, dlr, sdlclkp, lpflow_inputisolatch) is left.
The clock tree is built behind the gate. One clkbuf_16 drives two clkbuf_16 leaves,
which clock the 24 registers, and the tree builder added a bufinv_16 as a dummy load to
balance the leaves.

Figures
-------

Each corner is timed by flow/corner_slack.tcl in its own OpenROAD session on
6_final.odb with the flow's extraction (6_final.spef) and the SDC, because the flow's
own reports give one worst slack over both corners. The flow's final worst setup slack
must agree with the smaller of the two setup figures to within 10 ps, and the count of
detailed-routing violations in the router's DRC report must equal the last count in its
log.

The figures below came from ``signoff sim signoff/kaytrim.toml flow --corner tt`` at
commit fb04737. The run took 68 s of wall time, of which the flow's stages took 42 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - route_violations
     - 0
     -
   * - setup_slack_slow_ns
     - 2.132
     - trim[5] register to its output port
   * - hold_slack_slow_ns
     - 0.562
     - sync[0] to sync[1]
   * - setup_slack_fast_ns
     - 4.167
     - trim[5] register to its output port
   * - hold_slack_fast_ns
     - 0.184
     - sync[0] to sync[1]

Timing repair after the tree found no setup or hold violation. On the same database, a
separate session with the ff_n40C_1v95 view, about 3 % faster than ff_100C_1v95, gave
a hold slack of 0.170 ns. It is not part of the bench.

The cell type report of the final stage gives the following for the logic, with 351
fill cells and 48 tap cells (60.06 um²) left out. The design area, taps included, is
1369 um².

.. list-table::
   :header-rows: 1

   * - Cell type
     - Count
     - Area (um²)
   * - Sequential cell
     - 24
     - 603.08
   * - Multi-input combinational cell
     - 57
     - 486.72
   * - Clock buffer
     - 3
     - 75.07
   * - Timing repair buffer
     - 12
     - 62.56
   * - Clock inverter
     - 3
     - 37.54
   * - Inverter
     - 7
     - 26.28
   * - Clock gate cell
     - 1
     - 17.52
   * - Total
     - 107
     - 1308.77

Report reader
-------------

flow/reports.py reads the DRC report and route log, the per-corner slack report, the
final report's worst slack, the final netlist and the cell type report. Any line it does
not recognize raises an error, and so does a report that ends inside an entry or a
section. tests/test_flow_reports.py holds one known answer and at least one truncated or
garbled case for each reader. The cases in tests/cases/flow were cut from the reports
and logs of the run above. The two DRC entries were typed in the shape of an entry from
a detailed_route run stopped after its first iteration, and the violation table of
route_log.txt was edited to match them. final_netlist_latch.v is final_netlist.v with
the gate as synthesis maps the RTL module.

Traps
-----

The repair hook and the corner settings follow the sign-off tool's help page closing
(sections Every kit and sky130hd). The following were met while the flow was brought up.

- report_worst_slack in this OpenROAD has no -corner option (STA-0562). Per-corner
  slack is read from ``report_checks -scenes CORNER -format slack_only`` instead.
- A script given to the flow's ``make run`` target must source util.tcl before the
  flow's read_liberty.tcl, which otherwise stops on env_var_exists_and_non_empty.
- buffer_ports picked clkdlybuf4s15_1, a delay cell, for the nine output ports, which
  cost 0.27 ns of setup slack at the slow corner. BUFFER_PORTS_ARGS now asks for buf_2.
- The flow's logs hold lines such as "Total wire length = 1934 um.", which a reader of
  "name = number" figures would take for figures. run.py writes all tool output to
  build/flow/flow.log and build/flow/corner_slack.log and prints only its own lines.
- An empty DRC report is what a clean route leaves, but also what a router that never
  wrote the report would leave. The count in the router's log is compared with it.
