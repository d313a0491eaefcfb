.subckt kaytrim_logic vdd vss clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 round cal cal_b done

* bridge models
* The input thresholds are equal on purpose. ivlng hands the bridge's unknown band to
* Verilog as x, and 1 to x to 0 is two falling edges, so a band would clock the logic twice.
.model kaytrim_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model kaytrim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model kaytrim_cal_ivl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kaytrim_cal.vvp"] delay=300p

* inputs
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] kaytrim_logic_in

* logic, vector ports listed msb first
acal [clk_d rst_n_d cmp_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d round_d cal_d done_d] kaytrim_cal_ivl

* outputs
aout [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d round_d cal_d done_d]
+ [trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a round_a cal_a done_a] kaytrim_logic_out

xtrim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim5 trim5_a vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xround round_a vss vss vdd vdd round sky130_fd_sc_hd__buf_2
xcal cal_a vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcal_b cal_a vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends kaytrim_logic
