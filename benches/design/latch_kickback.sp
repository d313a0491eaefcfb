kickback of the latch onto 17 kohm preamplifier outputs

.param vicm={vdd-0.47}

vsupply vdd 0 {vdd}
vground vss 0 0

* preamplifier outputs at plus 8 mV, then a 10 mV step in reset for the input capacitance
vsrcp srcp 0 pwl(0 {vicm+0.004} 81n {vicm+0.004} 81.2n {vicm+0.014})
vsrcn srcn 0 {vicm-0.004}
rsrcp srcp pa 17k
rsrcn srcn pn 17k
cpa pa 0 20f
cpn pn 0 20f
vinp pa inp 0
vinn pn inn 0

vclk clkin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
xclkbuf clkin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xlatch vdd vss inp inn clk outp outn kaytrim_latch
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1
cloadp outp 0 10f
cloadn outn 0 10f

.options reltol=1e-5 vntol=1e-7
.save v(pa) v(pn) i(vinp)
.tran 0.01n 100n

.meas tran diffbefore find par('v(pa)-v(pn)') at=49.5n
.meas tran diffmax max par('v(pa)-v(pn)') from=50n to=69n
.meas tran diffmin min par('v(pa)-v(pn)') from=50n to=69n
.meas tran diffafter find par('v(pa)-v(pn)') at=69.5n
.meas tran cmbefore find par('(v(pa)+v(pn))/2') at=49.5n
.meas tran cmmin min par('(v(pa)+v(pn))/2') from=50n to=69n
.meas tran cmmax max par('(v(pa)+v(pn))/2') from=50n to=69n
.meas tran kickback_diff_mv param='1000*max(diffmax-diffbefore,diffbefore-diffmin)'
.meas tran kickback_cm_mv param='1000*max(cmmax-cmbefore,cmbefore-cmmin)'
.meas tran kickback_residual_mv param='1000*abs(diffafter-diffbefore)'
.meas tran qstep integ i(vinp) from=81n to=89n
.meas tran input_cap_ff param='1e15*abs(qstep)/0.01'
.end
