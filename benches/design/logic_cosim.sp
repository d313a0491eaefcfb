Kaytrim calibration logic in d_cosim against a comparator stand-in with a known threshold

.include $ROOT/spice/kaytrim_logic.spice

vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}

* clock at 50 MHz
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* reset, released four times at different clock phases
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd}
+ 2.4u {vdd} 2.4001u 0 2.507u 0 2.5071u {vdd}
+ 4.8u {vdd} 4.8001u 0 4.911u 0 4.9111u {vdd}
+ 7.2u {vdd} 7.2001u 0 7.315u 0 7.3151u {vdd})
xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* target code of each calibration
* The stand-in decides high while the code is at or below the target, so the search must
* end on the target itself. A target of -1 keeps the decision low at every code.
vtarget target 0 pwl(0 37 2.45u 37 2.46u 12 4.85u 12 4.86u -1 7.25u -1 7.26u 63)

* comparator stand-in
* The decision is taken at the rising clock edge 1 ns late and held for the cycle, as the
* latch and its SR stage do.
bcode code 0 v = u(v(trim0)-{vdd/2}) + 2*u(v(trim1)-{vdd/2}) + 4*u(v(trim2)-{vdd/2})
+ + 8*u(v(trim3)-{vdd/2}) + 16*u(v(trim4)-{vdd/2}) + 32*u(v(trim5)-{vdd/2})
bdecide decide 0 v = {vdd}*u(v(target) + 0.5 - v(code))
.model cmp_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cmp_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=10p fall_delay=10p
.model cmp_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
acmp_in [decide clk] [decide_d clk_d] cmp_in
aflop decide_d clk_d NULL NULL cmp_d NULL cmp_flop
acmp_out [cmp_d] [cmp_a] cmp_out
xcmp cmp_a 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

xlogic vdd 0 clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 round cal cal_b done kaytrim_logic

.control
save rst_n done round cal cal_b code half
tran 0.1n 9.6u

* reset release to done
meas tran release_a when v(rst_n)=v(half) rise=1
meas tran release_b when v(rst_n)=v(half) rise=2
meas tran release_c when v(rst_n)=v(half) rise=3
meas tran release_d when v(rst_n)=v(half) rise=4
meas tran done_a when v(done)=v(half) rise=1
meas tran done_b when v(done)=v(half) rise=2
meas tran done_c when v(done)=v(half) rise=3
meas tran done_d when v(done)=v(half) rise=4
let time_a = (done_a - release_a)*1e9
let time_b = (done_b - release_b)*1e9
let time_c = (done_c - release_c)*1e9
let time_d = (done_d - release_d)*1e9
let cal_time_ns = max(max(time_a, time_b), max(time_c, time_d))

* outputs held by reset
meas tran reset_code find v(code) at=2.45u
meas tran reset_round find v(round) at=2.45u
meas tran reset_cal find v(cal) at=2.45u
meas tran reset_done find v(done) at=2.45u

* final codes and outputs
meas tran code_37 find v(code) at=2.35u
meas tran code_12 find v(code) at=4.75u
meas tran code_0 find v(code) at=7.15u
meas tran code_63 find v(code) at=9.55u
meas tran final_round find v(round) at=9.55u
meas tran final_cal find v(cal) at=9.55u
meas tran final_cal_b find v(cal_b) at=9.55u
meas tran final_done find v(done) at=9.55u

meas tran high find v(half) at=1u
let errors = (code_37 ne 37) + (code_12 ne 12) + (code_0 ne 0) + (code_63 ne 63)
let errors = errors + (reset_code ne 32) + (reset_round lt high) + (reset_cal lt high) + (reset_done gt high)
let errors = errors + (final_round gt high) + (final_cal gt high) + (final_cal_b lt high) + (final_done lt high)
* a search of 89 falling edges, started at any clock phase, takes 1760 to 1780 ns
let errors = errors + (time_a lt 1758) + (time_b lt 1758) + (time_c lt 1758) + (time_d lt 1758)
let errors = errors + (time_a gt 1785) + (time_b gt 1785) + (time_c gt 1785) + (time_d gt 1785)

print cal_time_ns time_a time_b time_c time_d
print errors
.endc

.end
