trim range and step from slow input ramps of the preamplifier and trim dac
* the latch is the preamplifier's load and is held in reset with clk low
* each code is set through kit buffers, and the threshold is the input difference where the preamplifier outputs cross
* a dc sweep of this circuit falls back to gmin stepping at nearly every point (doc/notes_integration.rst), so the
* input is ramped in a transient instead, up and then down at each code, and the two crossings are averaged to
* cancel the lag of the output pole

* segment of one code: settle, ramp up, ramp down
.param settle=300n ramp=500n span=0.051
.param segment={settle + 2 * ramp}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* inputs around the common mode
vcmsrc cm 0 {vcm}
vdiff diff 0 pwl(
+ 0 {-span} {settle} {-span} {settle + ramp} {span} {segment} {-span}
+ {segment + settle} {-span} {segment + settle + ramp} {span} {2 * segment} {-span}
+ {2 * segment + settle} {-span} {2 * segment + settle + ramp} {span} {3 * segment} {-span}
+ {3 * segment + settle} {-span} {3 * segment + settle + ramp} {span} {4 * segment} {-span})
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* the drawn core, from the sign-off's netlist, with its input switches held open
xcal vss vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalb vdd vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_2
xcore vdd vss inp inn cm clk cal cal_b t0 t1 t2 t3 t4 t5 rnd outp outn kaytrim_core
cloadp outp vss 10f
cloadn outn vss 10f

* clock low, rounding unit released
vclk clkin 0 0
xclk clkin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
vround rndin 0 0
xround rndin vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* codes 0, 31, 32 and 63, one a segment
vlow lowin 0 pwl(0 0 {segment} 0 {segment + 1n} {vdd} {2 * segment} {vdd} {2 * segment + 1n} 0
+ {3 * segment} 0 {3 * segment + 1n} {vdd})
vhigh highin 0 pwl(0 0 {2 * segment} 0 {2 * segment + 1n} {vdd})
xt0 lowin vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 lowin vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 lowin vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 lowin vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 lowin vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 highin vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2

.save v(xcore.prep) v(xcore.pren) v(diff)

.control
let segment = 1.3u
let settle = 300n
tran 10n 5.2u
let out = v(xcore.prep) - v(xcore.pren)

let start = 0
foreach code 0 31 32 63
  let td = start + settle
  let tend = start + segment
  meas tran up$code find v(diff) when out=0 rise=1 td=$&td to=$&tend
  meas tran down$code find v(diff) when out=0 fall=1 td=$&td to=$&tend
  let start = start + segment
end

let th0 = (up0 + down0) / 2
let th31 = (up31 + down31) / 2
let th32 = (up32 + down32) / 2
let th63 = (up63 + down63) / 2
let lag_mv = 1000 * (up32 - down32) / 2

let zero = (th31 + th32) / 2
let upper_mv = 1000 * (th63 - zero)
let lower_mv = 1000 * (zero - th0)
* the smaller excursion
let trim_range_mv = (upper_mv + lower_mv) / 2 - abs(upper_mv - lower_mv) / 2
let step_mv = 1000 * (th63 - th0) / 63
let midstep_mv = 1000 * (th32 - th31)
let offset_zero_mv = 1000 * zero
print trim_range_mv upper_mv lower_mv step_mv midstep_mv offset_zero_mv lag_mv
.endc
.end
