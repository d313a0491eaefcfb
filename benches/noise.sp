input-referred noise estimate of the preamplifier from .noise, latch held in reset
* this is an estimate, because ngspice has no periodic noise analysis and its devices make no noise
* in a transient: the output noise v(xcore.prep, xcore.pren) from 1 kHz to 10 GHz is divided by the gain at 1 kHz
* the operating point is taken from a transient of 5 us (optran), the state that the bias reaches from power-up

vsupply vdd 0 {vdd}
vground vss 0 0

* differential input around the common mode
vcmsrc cm 0 {vcm}
vin diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* the drawn core, from the sign-off's netlist, with its input switches open
xcal vss vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalb vdd vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_2
xcore vdd vss inp inn cm clk cal cal_b t0 t1 t2 t3 t4 t5 rnd outp outn kaytrim_core
cloadp outp vss 10f
cloadn outn vss 10f

* clock low
vclock clk_src 0 0
xclock clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* code 32, rounding unit on
vlow low_src 0 0
vhigh high_src 0 {vdd}
xt0 low_src vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 low_src vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 low_src vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 low_src vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 low_src vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 high_src vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround high_src vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

.options reltol=1e-4 vntol=1e-7

.control
optran 0 0 0 20n 5u 0
noise v(xcore.prep, xcore.pren) vin dec 20 1k 10g

* gain from the two spectra at 1 kHz
setplot noise1
let low_gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let gain = noise1.low_gain
let input_noise_estimate_mv = 1000 * onoise_total / gain
print input_noise_estimate_mv gain
.endc
.end
