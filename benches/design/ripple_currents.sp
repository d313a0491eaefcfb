tail and trim currents of the bias under supply ripple, trim dac at mid or full code
* the supply settles for 3 us, then carries 100 mV square ripple at 10 MHz with 1 ns edges

vsupply vsrc 0 {vdd}
vripple vdd vsrc pulse({-0.05} 0.05 3u 1n 1n 49n 100n)
vground vss 0 0

* preamplifier at the common mode, its tail through vtail
vcmsrc cm 0 {vcm}
rcmp cm inp 1k
rcmn cm inn 1k
xbias vdd vss nbias ntrim kaytrim_bias
vtail prevss vss 0
xpre vdd prevss inp inn prep pren nbias kaytrim_preamp

* trim dac at code 32 or 63, rounding unit released, its current through vtrim
.param full=1
vtrim dacvss vss 0
xdac vdd dacvss prep pren ntrim t0 t1 t2 t3 t4 t5 rnd kaytrim_trimdac
vb0 in0 0 {full*vdd}
xt0 in0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
vb1 in1 0 {full*vdd}
xt1 in1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
vb2 in2 0 {full*vdd}
xt2 in2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
vb3 in3 0 {full*vdd}
xt3 in3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
vb4 in4 0 {full*vdd}
xt4 in4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 vdd vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround vss vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* latch in reset
xclk vss vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xlatch vdd vss prep pren clk outp outn kaytrim_latch

.option method=gear
.save i(vtail) i(vtrim) v(prep) v(pren) v(ntrim) v(nbias) v(xbias.pg) v(vdd)
.control
tran 1n 4u 0 2n
let out = v(prep) - v(pren)
meas tran tail_quiet avg i(vtail) from=2.9u to=3u
meas tran trim_quiet avg i(vtrim) from=2.9u to=3u
meas tran out_quiet avg out from=2.9u to=3u
meas tran tail_high avg i(vtail) from=3.905u to=3.95u
meas tran trim_high avg i(vtrim) from=3.905u to=3.95u
meas tran out_high avg out from=3.905u to=3.95u
meas tran tail_low avg i(vtail) from=3.955u to=4u
meas tran trim_low avg i(vtrim) from=3.955u to=4u
meas tran out_low avg out from=3.955u to=4u
meas tran trim_peak max i(vtrim) from=3.8u to=4u
meas tran trim_dip min i(vtrim) from=3.8u to=4u
let tail_high_pct = 100 * (tail_high / tail_quiet - 1)
let tail_low_pct = 100 * (tail_low / tail_quiet - 1)
let trim_high_pct = 100 * (trim_high / trim_quiet - 1)
let trim_low_pct = 100 * (trim_low / trim_quiet - 1)
let trim_peak_pct = 100 * (trim_peak / trim_quiet - 1)
let trim_dip_pct = 100 * (trim_dip / trim_quiet - 1)
let out_high_mv = 1000 * (out_high - out_quiet)
let out_low_mv = 1000 * (out_low - out_quiet)
print tail_high_pct tail_low_pct trim_high_pct trim_low_pct trim_peak_pct trim_dip_pct out_high_mv out_low_mv
.endc
.end
