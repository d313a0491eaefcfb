threshold shift of the calibrated comparator under 100 mV square supply ripple at 10 MHz, four clock phases

* kaytrim_core comes from the sign-off's netlist, the flat extraction of the drawn core

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 rnd=1
.param ramp=1 clock=0 search=0 ripple={0.1*search} delta=1.6m
.param ic_pg=0 ic_nb=0 ic_nbias=0 ic_ntrim=0 ic_su=0 ic_qa=0 ic_rs=0

* ripple phases in ns after a rising clock edge, segment k at first + k spacing
* Phase 17 ns puts the rising ripple edge 3 ns ahead of a decision, the worst lead of the nominal
* sweeps, and phase 9 ns the falling edge 1 ns ahead, the worst for samples calibrated far from mid-scale.
.param first=9 spacing=8
.func wrap(t) {t - 20*floor(t/20)}
.csparam phase0={wrap(first)}
.csparam phase1={wrap(first + spacing)}
.csparam phase2={wrap(first + 2*spacing)}
.csparam phase3={wrap(first + 3*spacing)}

* supply with four ripple segments, shared 1 ohm feeds
* Each segment starts at its phase after the first rising clock edge past the previous search's last
* step window, and its last pulse ends before the next segment starts at any phase.
vsupply vsrc 0 pwl(0 {vdd*(1-ramp)} 200n {vdd})
vripple0 r0 vsrc pulse(0 {ripple} {(770 + wrap(first))*1n} 1n 1n 49n 100n 10)
vripple1 r1 r0 pulse(0 {ripple} {(1770 + wrap(first + spacing))*1n} 1n 1n 49n 100n 8)
vripple2 r2 r1 pulse(0 {ripple} {(2570 + wrap(first + 2*spacing))*1n} 1n 1n 49n 100n 8)
vripple3 r3 r2 pulse(0 {ripple} {(3370 + wrap(first + 3*spacing))*1n} 1n 1n 49n 100n 8)
vcentre r_c r3 pwl(0 0 770n 0 771n {-ripple/2})
rfeed r_c vdd_shared 1
rreturn vss_shared 0 1

* neighbouring logic on the same feeds
xaggressor clk_src vss_shared vss_shared vdd_shared vdd_shared aggressor sky130_fd_sc_hd__clkbuf_16
caggressor aggressor vss_shared 0.5p

* clock through the bench buffer and the macro's own
vclock clk_src 0 pulse(0 {vdd*clock} 10n 100p 100p 9.9n 20n)
xclock clk_src vss_shared vss_shared vdd_shared vdd_shared clk sky130_fd_sc_hd__clkbuf_2
xclkcore clk vss_shared vss_shared vdd_shared vdd_shared clk_core sky130_fd_sc_hd__clkbuf_2

* input switches open for each search, just after a falling clock edge
vcal cal_src 0 pwl(0 {vdd} 60.3n {vdd} 60.4n {vdd*(1-search)} 780.3n {vdd*(1-search)} 780.4n {vdd}
+ 1060.3n {vdd} 1060.4n {vdd*(1-search)} 1780.3n {vdd*(1-search)} 1780.4n {vdd}
+ 1860.3n {vdd} 1860.4n {vdd*(1-search)} 2580.3n {vdd*(1-search)} 2580.4n {vdd}
+ 2660.3n {vdd} 2660.4n {vdd*(1-search)} 3380.3n {vdd*(1-search)} 3380.4n {vdd}
+ 3460.3n {vdd} 3460.4n {vdd*(1-search)})
xcal cal_src vss_shared vss_shared vdd_shared vdd_shared cal sky130_fd_sc_hd__buf_2
xcalb cal_src vss_shared vss_shared vdd_shared vdd_shared cal_b sky130_fd_sc_hd__inv_2

* trim code and rounding unit
vround round_src 0 {rnd*vdd}
xround round_src vss_shared vss_shared vdd_shared vdd_shared round sky130_fd_sc_hd__buf_2
vb0 in0 0 {b0*vdd}
vb1 in1 0 {b1*vdd}
vb2 in2 0 {b2*vdd}
vb3 in3 0 {b3*vdd}
vb4 in4 0 {b4*vdd}
vb5 in5 0 {b5*vdd}
xt0 in0 vss_shared vss_shared vdd_shared vdd_shared t0 sky130_fd_sc_hd__buf_2
xt1 in1 vss_shared vss_shared vdd_shared vdd_shared t1 sky130_fd_sc_hd__buf_2
xt2 in2 vss_shared vss_shared vdd_shared vdd_shared t2 sky130_fd_sc_hd__buf_2
xt3 in3 vss_shared vss_shared vdd_shared vdd_shared t3 sky130_fd_sc_hd__buf_2
xt4 in4 vss_shared vss_shared vdd_shared vdd_shared t4 sky130_fd_sc_hd__buf_2
xt5 in5 vss_shared vss_shared vdd_shared vdd_shared t5 sky130_fd_sc_hd__buf_2

* five interleaved searches, one for each clock position in the ripple period
* Position k is decided at the rising clock edge 10 + 20 k ns into each 100 ns period. Its level
* is applied from 2 ns after the falling edge before, and is stepped by 4 ns windows that open
* 3 ns after the next falling edge, once the input carries the following position.
vsel0 s0 0 pulse(0 1 62n 0.5n 0.5n 19.5n 100n)
vsel1 s1 0 pulse(0 1 82n 0.5n 0.5n 19.5n 100n)
vsel2 s2 0 pulse(0 1 102n 0.5n 0.5n 19.5n 100n)
vsel3 s3 0 pulse(0 1 122n 0.5n 0.5n 19.5n 100n)
vsel4 s4 0 pulse(0 1 142n 0.5n 0.5n 19.5n 100n)
vstep0 g0 0 pulse(0 1 83n 0.5n 0.5n 3.5n 100n)
vstep1 g1 0 pulse(0 1 103n 0.5n 0.5n 3.5n 100n)
vstep2 g2 0 pulse(0 1 123n 0.5n 0.5n 3.5n 100n)
vstep3 g3 0 pulse(0 1 143n 0.5n 0.5n 3.5n 100n)
vstep4 g4 0 pulse(0 1 163n 0.5n 0.5n 3.5n 100n)

* search start and binary step, halved every period
vstart start 0 pwl(0 60n 1000n 60n 1001n 1060n 1800n 1060n 1801n 1860n 2600n 1860n 2601n 2660n 3400n 2660n 3401n 3460n)
bsize size 0 v = {delta} * pow(2, -floor((time - v(start) - 10n) / 100n))
bdecision decision 0 v = (v(outp) - v(outn)) / (v(vdd_shared) - v(vss_shared))
bhold hold 0 v = v(cal_src) / {vdd}

* levels held on 1 nF, cleared while the switches are closed
cl0 l0 0 1n
cl1 l1 0 1n
cl2 l2 0 1n
cl3 l3 0 1n
cl4 l4 0 1n
bl0 0 l0 i = -0.25 * v(size) * v(g0) * v(decision) * (1 - v(hold)) - v(l0) * v(hold)
bl1 0 l1 i = -0.25 * v(size) * v(g1) * v(decision) * (1 - v(hold)) - v(l1) * v(hold)
bl2 0 l2 i = -0.25 * v(size) * v(g2) * v(decision) * (1 - v(hold)) - v(l2) * v(hold)
bl3 0 l3 i = -0.25 * v(size) * v(g3) * v(decision) * (1 - v(hold)) - v(l3) * v(hold)
bl4 0 l4 i = -0.25 * v(size) * v(g4) * v(decision) * (1 - v(hold)) - v(l4) * v(hold)

* column dac top plates and common mode
* The common mode ramps with the supply, because vcm ahead of vdd forward-biases the input switches'
* PMOS wells and feeds the supply.
binp inp_src 0 v = 0.5 * (v(s0)*v(l0) + v(s1)*v(l1) + v(s2)*v(l2) + v(s3)*v(l3) + v(s4)*v(l4))
binn inn_src 0 v = -0.5 * (v(s0)*v(l0) + v(s1)*v(l1) + v(s2)*v(l2) + v(s3)*v(l3) + v(s4)*v(l4))
cinp inp_src inp 1p
cinn inn_src inn 1p
vcmsrc cm_src 0 pwl(0 {vcm*(1-ramp)} 200n {vcm})
rcm cm_src vcm 1k

xdut vdd_shared vss_shared inp inn vcm clk_core cal cal_b t0 t1 t2 t3 t4 t5 round outp outn kaytrim_core
cloadp outp vss_shared 10f
cloadn outn vss_shared 10f

* The first transient ramps the supply with the clock stopped, so the bias reaches its state as at
* power-up, and the later ones hold these nodes at its final values while their operating point is solved.
.ic v(xdut.xbias_pg)={ic_pg} v(xdut.xbias_nb)={ic_nb} v(xdut.nbias)={ic_nbias} v(xdut.ntrim)={ic_ntrim}
+ v(xdut.xbias_su)={ic_su} v(xdut.xbias_qa)={ic_qa} v(xdut.xbias_rs)={ic_rs}

.options reltol=1e-4 vntol=1e-7
.save v(outp) v(outn) v(l0) v(l1) v(l2) v(l3) v(l4) v(xdut.xbias_pg) v(xdut.xbias_nb) v(xdut.nbias) v(xdut.ntrim)
+ v(xdut.xbias_su) v(xdut.xbias_qa) v(xdut.xbias_rs)

.control
* bias settled from a supply ramp with the clock stopped
option reltol=1e-3
tran 10n 3u 0 100n
option reltol=1e-4
let last = length(time) - 1
let pg = v(xdut.xbias_pg)[last]
let nb = v(xdut.xbias_nb)[last]
let nbias = v(xdut.nbias)[last]
let ntrim = v(xdut.ntrim)[last]
let su = v(xdut.xbias_su)[last]
let qa = v(xdut.xbias_qa)[last]
let rs = v(xdut.xbias_rs)[last]
meas tran ntrim_before find v(xdut.ntrim) at=2.5u
let settle_drift_uv = 1e6 * (ntrim - ntrim_before)
print settle_drift_uv
alterparam ic_pg=$&pg
alterparam ic_nb=$&nb
alterparam ic_nbias=$&nbias
alterparam ic_ntrim=$&ntrim
alterparam ic_su=$&su
alterparam ic_qa=$&qa
alterparam ic_rs=$&rs
alterparam ramp=0
alterparam clock=1

* trim search with the rounding unit on, a majority of three decisions at each bit
set code = 0
set weight = 64
foreach bit 5 4 3 2 1 0
  let next = $weight / 2
  set weight = "$&next"
  alterparam b$bit=1
  reset
  tran 0.1n 60n 0 5n
  let difference = v(outp) - v(outn)
  meas tran vote0 find difference at=19n
  meas tran vote1 find difference at=39n
  meas tran vote2 find difference at=59n
  let votes = (vote0 gt 0) + (vote1 gt 0) + (vote2 gt 0)
  if votes ge 2
    let next = $code + $weight
    set code = "$&next"
  else
    alterparam b$bit=0
  end
end

* searches on a quiet supply, then in the four ripple segments
alterparam rnd=0
alterparam search=1
reset
tran 0.1n 4180n 0 5n
let thresholds = vector(25)
let segment = 0
foreach read 768n 1768n 2568n 3368n 4168n
  meas tran level0 find v(l0) at=$read
  meas tran level1 find v(l1) at=$read
  meas tran level2 find v(l2) at=$read
  meas tran level3 find v(l3) at=$read
  meas tran level4 find v(l4) at=$read
  let thresholds[5*segment] = 1000 * level0
  let thresholds[5*segment+1] = 1000 * level1
  let thresholds[5*segment+2] = 1000 * level2
  let thresholds[5*segment+3] = 1000 * level3
  let thresholds[5*segment+4] = 1000 * level4
  let segment = segment + 1
end
let quiet = thresholds[0,4]
let shift0 = thresholds[5,9] - quiet
let shift1 = thresholds[10,14] - quiet
let shift2 = thresholds[15,19] - quiet
let shift3 = thresholds[20,24] - quiet
print thresholds
let phase_segment0_ns = phase0
let phase_segment1_ns = phase1
let phase_segment2_ns = phase2
let phase_segment3_ns = phase3
let shift_segment0_mv = vecmax(abs(shift0))
let shift_segment1_mv = vecmax(abs(shift1))
let shift_segment2_mv = vecmax(abs(shift2))
let shift_segment3_mv = vecmax(abs(shift3))
let threshold_shift_mv = max(max(shift_segment0_mv, shift_segment1_mv), max(shift_segment2_mv, shift_segment3_mv))
let code = $code
print code phase_segment0_ns phase_segment1_ns phase_segment2_ns phase_segment3_ns
print threshold_shift_mv shift_segment0_mv shift_segment1_mv shift_segment2_mv shift_segment3_mv
.endc
.end
