kaytrim_bias start-up from a supply ramp with the preamplifier and trim dac as loads

* supply ramp
vsupply vsrc 0 pwl(0 0 200n {vdd})
rsupply vsrc vdd 1
vground vss 0 0
vbias vdd biasvdd 0
xdut biasvdd vss nbias ntrim kaytrim_bias

* preamplifier, tail current through vtail
vcm cmsrc 0 pwl(0 0 200n {vcm})
rcmp cmsrc inp 1k
rcmn cmsrc inn 1k
vtail prevss vss 0
xpre vdd prevss inp inn prep pren nbias kaytrim_preamp

* trim dac at code 32 with the rounding unit on, its current through vtrim
vtrim dacvss vss 0
xdac vdd dacvss prep pren ntrim t0 t1 t2 t3 t4 t5 rnd kaytrim_trimdac
xt0 vss vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 vss vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 vss vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 vss vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 vss vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 vdd vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround vdd vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* absolute temperature, for the design currents
bkelvin kelvin 0 v=temper+273.15

* latch in reset
xclk vss vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xlatch vdd vss prep pren clk outp outn kaytrim_latch
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1

* the trapezoidal rule leaves the dac current alternating by a third between time points,
* which made the last sample, taken as the final value, read anywhere in that band
.option method=gear

.control
save i(vtail) i(vtrim) i(vsupply) i(vbias) v(kelvin) v(xdut.su) v(xdut.qa) v(ntrim)
tran 1n 3u
linearize i(vtail) i(vtrim) i(vsupply) i(vbias) v(kelvin) v(xdut.su) v(xdut.qa) v(ntrim)
let itail = i(vtail)
let itrim = i(vtrim)
let last = length(itail) - 1
let tail_final = itail[last]
let trim_final = itrim[last]

let k = last
while k > 0
  if abs(itail[k] - tail_final) > 0.01 * abs(tail_final)
    break
  end
  let k = k - 1
end
let tail_settle_ns = (time[k] - 200e-9) * 1e9
if tail_settle_ns < 0
  let tail_settle_ns = 0
end

let k = last
while k > 0
  if abs(itrim[k] - trim_final) > 0.01 * abs(trim_final)
    break
  end
  let k = k - 1
end
let trim_settle_ns = (time[k] - 200e-9) * 1e9
if trim_settle_ns < 0
  let trim_settle_ns = 0
end

let settle_ns = tail_settle_ns
if trim_settle_ns > tail_settle_ns
  let settle_ns = trim_settle_ns
end

* settled into the designed state only
* The window is centred on 39.7 uA of tail and 14.24 uA of trim at code 32 at 27 C, following absolute
* temperature (the present bias gives 38.2 and 13.8 uA there). The five corners at both ends of supply
* and temperature put the currents within 0.73 to 1.28 of those values, and mismatch adds about 15 %,
* so the window is 0.55 to 1.6. The low-current state (tail near 2 uA) and a dead bias fall outside it,
* and then the figure reads as the whole run after the ramp, not settled.
let kelvin_final = v(kelvin)[last]
let tail_design = 39.7e-6 * kelvin_final / 300.15
let trim_design = 14.24e-6 * kelvin_final / 300.15
let tail_ratio = tail_final / tail_design
let trim_ratio = trim_final / trim_design
let in_window = (tail_ratio ge 0.55) * (tail_ratio le 1.6) * (trim_ratio ge 0.55) * (trim_ratio le 1.6)

* precharge follower cut off
* A follower MQC left conducting holds ntrim 10 to 50 % high, inside the window, so the run is
* read as settled only with MQC's gate at least 0.3 V below its source. A healthy bias leaves about -0.6 V.
let qa_v = v(xdut.qa)[last]
let mqc_vgs_v = qa_v - v(ntrim)[last]
let precharge_off = mqc_vgs_v lt -0.3
if in_window * precharge_off < 0.5
  let settle_ns = (time[last] - 200e-9) * 1e9
end
let tail_ua = tail_final * 1e6
let trim_ua = trim_final * 1e6
let supply_ua = -i(vsupply)[last] * 1e6
let bias_ua = i(vbias)[last] * 1e6
let startup_gate_v = v(xdut.su)[last]
print settle_ns in_window precharge_off tail_ratio trim_ratio tail_settle_ns trim_settle_ns tail_ua trim_ua bias_ua supply_ua startup_gate_v qa_v mqc_vgs_v
.endc
.end
