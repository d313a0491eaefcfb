decision time of the comparator at 1 mV overdrive, previous decision opposite

* kaytrim_core comes from the sign-off's netlist, the flat extraction of the drawn core

vsupply vdd 0 {vdd}
vground vss 0 0

* column dac top plates, steps of -1, +1 and -1 mV after the switches open
vsrcp srcp 0 pwl(0 0 62n 0 62.5n -0.5m 81n -0.5m 81.5n 0.5m 101n 0.5m 101.5n -0.5m)
vsrcn srcn 0 pwl(0 0 62n 0 62.5n 0.5m 81n 0.5m 81.5n -0.5m 101n -0.5m 101.5n 0.5m)
cdacp srcp inp 1p
cdacn srcn inn 1p
vcmsrc vcmin 0 {vcm}
rcm vcmin vcm 1k

* input switches closed until 61 ns
vcal calin 0 pwl(0 {vdd} 61n {vdd} 61.2n 0)
xcalbuf calin vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalinv calin vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2

* code 32 with the rounding unit on, no net trim current
vhigh high 0 {vdd}
xtrim5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xtrim4 vss vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xround high vss vss vdd vdd round sky130_fd_sc_hd__buf_2

* bench clock buffer into the macro's pin, then the macro's own clock buffer
vclk clkin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
xclkbuf clkin vss vss vdd vdd clk_pin sky130_fd_sc_hd__clkbuf_2
xclkmacro clk_pin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

xcore vdd vss inp inn vcm clk cal cal_b trim0 trim1 trim2 trim3 trim4 trim5 round outp outn kaytrim_core

* logic input and its dummy on the other side
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1
cloadp outp 0 10f
cloadn outn 0 10f

.options reltol=1e-5 vntol=1e-7
.save v(clk_pin) v(outp) v(xcore.prep) v(xcore.pren) v(xcore.ntrim) v(xcore.nbias)
.tran 0.1n 120n

.meas tran latch_input_cm_v avg par('(v(xcore.prep)+v(xcore.pren))/2') from=75n to=79n
.meas tran latch_input_mv find par('1000*(v(xcore.prep)-v(xcore.pren))') at=89.5n
.meas tran trise trig v(clk_pin) val={vdd/2} rise=1 td=85n targ v(outp) val={vdd/2} rise=1 td=85n
.meas tran tfall trig v(clk_pin) val={vdd/2} rise=1 td=105n targ v(outp) val={vdd/2} fall=1 td=105n
.meas tran decision_rise_ns param='1e9*trise'
.meas tran decision_fall_ns param='1e9*tfall'
* bias lines, to catch a false operating point
.meas tran nbias_v find v(xcore.nbias) at=60n
.meas tran ntrim_v find v(xcore.ntrim) at=60n
.meas tran decision_ns param='1e9*max(trise,tfall)'
.end
