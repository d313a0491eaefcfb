kaytrim_bias start-up from a supply ramp into kit devices standing for the tail and trim lines

* supply ramp
vsupply vsrc 0 pwl(0 0 200n {vdd})
rsupply vsrc vdd 1
vground vss 0 0
xdut vdd vss nbias ntrim kaytrim_bias

* the preamplifier's eight tail units, current through vtail
vtail vdd taild 0
xtail1 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8 taild nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the trim dac's 64 units and rounding unit on ntrim, current through vtrim
vtrim vdd trimd 0
xunit1 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit6 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit7 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit8 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit9 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit10 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit11 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit12 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit13 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit14 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit15 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit16 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit17 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit18 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit19 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit20 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit21 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit22 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit23 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit24 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit25 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit26 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit27 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit28 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit29 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit30 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit31 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit32 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit33 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit34 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit35 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit36 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit37 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit38 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit39 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit40 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit41 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit42 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit43 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit44 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit45 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit46 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit47 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit48 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit49 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit50 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit51 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit52 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit53 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit54 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit55 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit56 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit57 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit58 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit59 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit60 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit61 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit62 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit63 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit64 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit65 trimd ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* absolute temperature, for the design currents
bkelvin kelvin 0 v=temper+273.15

.option method=gear

.control
save i(vtail) i(vtrim) v(kelvin) v(xdut.qa) v(ntrim)
tran 1n 2u
linearize i(vtail) i(vtrim) v(kelvin) v(xdut.qa) v(ntrim)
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

* a dead or low-current bias reads as the whole run after the ramp
* The window is that of the macro's start-up bench, 0.55 to 1.6 of the design currents at 27 C following
* absolute temperature: 39.7 uA of tail, and 12.2 uA for 65 units at the reference's 0.188 uA a unit.
let kelvin_final = v(kelvin)[last]
let tail_ratio = tail_final / (39.7e-6 * kelvin_final / 300.15)
let trim_ratio = trim_final / (12.2e-6 * kelvin_final / 300.15)
let in_window = (tail_ratio ge 0.55) * (tail_ratio le 1.6) * (trim_ratio ge 0.55) * (trim_ratio le 1.6)

* the precharge follower MQC must be cut off, as in the macro's start-up bench
let qa_v = v(xdut.qa)[last]
let mqc_vgs_v = qa_v - v(ntrim)[last]
let precharge_off = mqc_vgs_v lt -0.3
if in_window * precharge_off < 0.5
  let settle_ns = (time[last] - 200e-9) * 1e9
end
let tail_ua = tail_final * 1e6
let trim_ua = trim_final * 1e6
print settle_ns in_window precharge_off tail_ratio trim_ratio tail_settle_ns trim_settle_ns tail_ua trim_ua qa_v mqc_vgs_v
.endc
.end
