trim range and step from dc sweeps of the preamplifier and trim dac
* the latch is the preamplifier's load and is held in reset with clk low
* each code is set through kit buffers, and the threshold is the input difference where the preamplifier outputs cross
* a 3 mV grid interpolates the crossing to within a few uV, because the transfer curve is nearly straight over one step

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* inputs around the common mode
vcmsrc cm 0 {vcm}
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* comparator without the input switches
xbias vdd vss nbias ntrim kaytrim_bias
xpre vdd vss inp inn prep pren nbias kaytrim_preamp
xdac vdd vss prep pren ntrim t0 t1 t2 t3 t4 t5 rnd kaytrim_trimdac
xlatch vdd vss prep pren clk outp outn kaytrim_latch
cloadp outp vss 10f
cloadn outn vss 10f

* clock low, rounding unit released
vclk clkin 0 0
xclk clkin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
vround rndin 0 0
xround rndin vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* code lines
vb0 in0 0 {b0*vdd}
vb1 in1 0 {b1*vdd}
vb2 in2 0 {b2*vdd}
vb3 in3 0 {b3*vdd}
vb4 in4 0 {b4*vdd}
vb5 in5 0 {b5*vdd}
xt0 in0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 in1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 in2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 in3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 in4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 in5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2

.save v(prep) v(pren)

.control
dc vdiff -0.051 0.051 0.003
let out = v(prep) - v(pren)
meas dc th0 when out=0
set th0_v = "$&th0"

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
dc vdiff -0.051 0.051 0.003
let out = v(prep) - v(pren)
meas dc th31 when out=0
set th31_v = "$&th31"

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=1
reset
dc vdiff -0.051 0.051 0.003
let out = v(prep) - v(pren)
meas dc th32 when out=0
set th32_v = "$&th32"

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
dc vdiff -0.051 0.051 0.003
let out = v(prep) - v(pren)
meas dc th63 when out=0
set th63_v = "$&th63"

let zero = ($th31_v + $th32_v) / 2
let upper_mv = 1000 * ($th63_v - zero)
let lower_mv = 1000 * (zero - $th0_v)
* the smaller excursion
let trim_range_mv = (upper_mv + lower_mv) / 2 - abs(upper_mv - lower_mv) / 2
let step_mv = 1000 * ($th63_v - $th0_v) / 63
let midstep_mv = 1000 * ($th32_v - $th31_v)
let offset_zero_mv = 1000 * zero
print trim_range_mv upper_mv lower_mv step_mv midstep_mv offset_zero_mv
.endc
.end
