decision time of the latch at 1 mV overdrive, previous decision opposite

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
xswitch inp inn vcm cal cal_b vdd vss kaytrim_inswitch

* stands in for kaytrim_bias until it lands
ibias vdd nbias 5u
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xpreamp vdd vss inp inn prep pren nbias kaytrim_preamp

vclk clkin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
xclkbuf clkin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xlatch vdd vss prep pren clk outp outn kaytrim_latch

* logic input and its dummy on the other side
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1
cloadp outp 0 10f
cloadn outn 0 10f

.options reltol=1e-5 vntol=1e-7
.save v(clk) v(outp) v(prep) v(pren)
.tran 0.1n 120n

.meas tran latch_input_cm_v avg par('(v(prep)+v(pren))/2') from=75n to=79n
.meas tran latch_input_mv find par('1000*(v(prep)-v(pren))') at=89.5n
.meas tran trise trig v(clk) val={vdd/2} rise=1 td=85n targ v(outp) val={vdd/2} rise=1 td=85n
.meas tran tfall trig v(clk) val={vdd/2} rise=1 td=105n targ v(outp) val={vdd/2} fall=1 td=105n
.meas tran decision_rise_ns param='1e9*trise'
.meas tran decision_fall_ns param='1e9*tfall'
.meas tran decision_ns param='1e9*max(trise,tfall)'
.end
