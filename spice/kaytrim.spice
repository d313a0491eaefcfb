* kaytrim: the comparator macro, its analog core with the calibration logic

* kaytrim_core comes from the sign-off's netlist, the flat extraction of the drawn core
.include kaytrim_logic.spice

.subckt kaytrim vdd vss inp inn vcm clk rst_n outp outn cal_done trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss inp inn vcm clk_core cal cal_b trim0 trim1 trim2 trim3 trim4 trim5 round outp outn kaytrim_core
xclock clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xlogic vdd vss clk_core rst_n outp trim0 trim1 trim2 trim3 trim4 trim5 round cal cal_b cal_done kaytrim_logic
.ends kaytrim
