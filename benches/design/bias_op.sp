kaytrim_bias operating point at full supply with the preamplifier, trim dac and latch as loads

vsupply vdd 0 {vdd}
vground vss 0 0
vbias vdd biasvdd 0
xdut biasvdd vss nbias ntrim kaytrim_bias

* preamplifier, tail current through vtail
vcm cmsrc 0 {vcm}
rcmp cmsrc inp 1k
rcmn cmsrc inn 1k
vtail prevss vss 0
xpre vdd prevss inp inn prep pren nbias kaytrim_preamp

* trim dac at code 32 with the rounding unit on
vtrim dacvss vss 0
xdac vdd dacvss prep pren ntrim t0 t1 t2 t3 t4 t5 rnd kaytrim_trimdac
xt0 vss vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 vss vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 vss vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 vss vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 vss vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 vdd vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround vdd vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* latch in reset
xclk vss vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xlatch vdd vss prep pren clk outp outn kaytrim_latch
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1

.control
op
let nbias_v = v(nbias)
let ntrim_v = v(ntrim)
let vsw_v = v(xdac.vsw)
let startup_gate_v = v(xdut.su)
let tail_ua = i(vtail) * 1e6
let trim_ua = i(vtrim) * 1e6
let bias_ua = i(vbias) * 1e6
print nbias_v ntrim_v vsw_v startup_gate_v tail_ua trim_ua bias_ua
.endc
.end
