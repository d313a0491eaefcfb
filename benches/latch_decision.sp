latch decision time at 8 mV input difference, previous decision opposite

.param vicm={vdd-0.5} vstep=8m

vsupply vdd 0 {vdd}
vground vss 0 0

* preamplifier outputs as 22 kohm sources with their wiring and trim dac load
* difference of -8, +8 and -8 mV, switched while the latch resets
vsrcp srcp 0 pwl(0 {vicm-vstep/2} 41n {vicm-vstep/2} 41.5n {vicm+vstep/2} 61n {vicm+vstep/2} 61.5n {vicm-vstep/2})
vsrcn srcn 0 pwl(0 {vicm+vstep/2} 41n {vicm+vstep/2} 41.5n {vicm-vstep/2} 61n {vicm-vstep/2} 61.5n {vicm+vstep/2})
rsrcp srcp inp 22k
rsrcn srcn inn 22k
cinp inp 0 20f
cinn inn 0 20f

vclk clkin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
xclkbuf clkin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

xlatch vdd vss inp inn clk outp outn kaytrim_latch

* logic input and its dummy on the other side
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1
cloadp outp 0 10f
cloadn outn 0 10f

.options reltol=1e-5 vntol=1e-7
.save v(clk) v(outp) v(outn)
.tran 0.1n 80n

* outp rises on the edge at 50 ns and falls on the edge at 70 ns
.meas tran tprise trig v(clk) val={vdd/2} rise=1 td=45n targ v(outp) val={vdd/2} rise=1 td=45n
.meas tran tnfall trig v(clk) val={vdd/2} rise=1 td=45n targ v(outn) val={vdd/2} fall=1 td=45n
.meas tran tpfall trig v(clk) val={vdd/2} rise=1 td=65n targ v(outp) val={vdd/2} fall=1 td=65n
.meas tran tnrise trig v(clk) val={vdd/2} rise=1 td=65n targ v(outn) val={vdd/2} rise=1 td=65n
.meas tran decision_rise_ns param='1e9*max(tprise,tnfall)'
.meas tran decision_fall_ns param='1e9*max(tpfall,tnrise)'
.meas tran decision_ns param='1e9*max(max(tprise,tnfall),max(tpfall,tnrise))'
.end
