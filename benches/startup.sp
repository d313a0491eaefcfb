kaytrim_bias start-up from a supply ramp

* supply ramp
vsupply vsrc 0 pwl(0 0 200n {vdd})
rsupply vsrc vdd 1
vground vss 0 0
xdut vdd vss nbias ntrim kaytrim_bias

* preamplifier tail and pair
vtail tail dtail 0
xt1 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8 dtail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp1 outp inp tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpp2 outp inp tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpn1 outn inn tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpn2 outn inn tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=74.9
xln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=74.9
vcm cmsrc 0 {vcm}
rcmp cmsrc inp 1k
rcmn cmsrc inn 1k

* trim dac units, drains held by the switch stand-in
vhold hold 0 pwl(0 0 200n 1.3)
vtrim hold dtrim 0
xu1 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu6 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu7 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu8 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu9 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu10 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu11 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu12 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu13 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu14 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu15 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu16 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu17 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu18 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu19 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu20 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu21 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu22 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu23 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu24 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu25 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu26 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu27 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu28 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu29 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu30 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu31 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu32 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu33 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu34 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu35 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu36 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu37 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu38 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu39 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu40 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu41 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu42 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu43 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu44 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu45 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu46 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu47 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu48 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu49 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu50 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu51 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu52 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu53 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu54 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu55 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu56 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu57 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu58 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu59 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu60 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu61 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu62 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu63 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu64 dtrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save i(vtail) i(vtrim) i(vsupply) v(xdut.su) @m.xdut.xmqc.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u
linearize i(vtail) i(vtrim) i(vsupply) v(xdut.su) @m.xdut.xmqc.msky130_fd_pr__nfet_01v8[id]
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
let tail_ua = tail_final * 1e6
let trim_ua = trim_final * 1e6
let trim_unit_na = trim_final / 64 * 1e9
let supply_ua = -i(vsupply)[last] * 1e6
let precharge_na = @m.xdut.xmqc.msky130_fd_pr__nfet_01v8[id][last] * 1e9
let precharge_ppm = precharge_na * 1e-3 / trim_ua * 1e6
let startup_gate_v = v(xdut.su)[last]
print settle_ns tail_settle_ns trim_settle_ns tail_ua trim_ua trim_unit_na supply_ua precharge_na precharge_ppm startup_gate_v
.endc
.end
