kaytrim_bias trim step against one side of the preamplifier pair

* supply ramp, so the loop starts as in the macro
vsupply vsrc 0 pwl(0 0 200n {vdd})
rsupply vsrc vdd 1
vground vss 0 0
xdut vdd vss nbias ntrim kaytrim_bias

* tail, half of it for each side
xt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair, drains held at the output common mode
vcm cmsrc 0 {vcm}
rcm cmsrc cm 1k
vdiffp inp cm pwl(0 0 2.5u 0 2.51u 0.5m)
vdiffn cm inn pwl(0 0 2.5u 0 2.51u 0.5m)
vdp dp 0 {vdd-0.47}
vdn dn 0 {vdd-0.47}
xpa1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpa2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpb1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpb2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* one trim unit
vunit du 0 {vdd-0.5}
xu1 du ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save i(vdp) i(vdn) i(vunit) v(tail)
tran 2n 4u
meas tran ip0 find i(vdp) at=2.4u
meas tran in0 find i(vdn) at=2.4u
meas tran ip1 find i(vdp) at=4u
meas tran in1 find i(vdn) at=4u
meas tran iunit find i(vunit) at=2.4u
meas tran vtail find v(tail) at=2.4u
let gm_us = ((ip0 - ip1) - (in0 - in1)) / 1e-3 * 1e6
let unit_na = -iunit * 1e9
let side_ua = -ip0 * 1e6
let step_mv = 2 * unit_na / gm_us
print step_mv unit_na side_ua gm_us vtail
.endc
.end
