input-referred offset of the comparator before trim, and the mid-code step of the trim dac
* the bias is started from a supply ramp, as at power-up, and every trial of the two bisections runs
* in the same transient, paused with stop and resumed after alter
* the inputs are driven through 1 kohm rather than floating on 1 pF, so they settle within the reset phase
* and the charge injection of the input switches, which calibration never sees, stays out of the offset

* kaytrim_core comes from the sign-off's netlist, the flat extraction of the drawn core

* supply ramp
vsupply vdd 0 pwl(0 0 200n {vdd})
vground vss 0 0

* inputs around the common mode, moved by alter between trials
vcmsrc cm_src 0 pwl(0 0 200n {vcm})
vdiffp inp_src cm_src 0
vdiffn cm_src inn_src 0
rinp inp_src inp 1k
rinn inn_src inn 1k
rcm cm_src vcm 1k

* input switches open
vcal cal_src 0 0
xcal cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalb cal_src vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2

* clock from 1.5 us, after the bias has settled
vclock clk_src 0 pulse(0 {vdd} 1.5u 0.2n 0.2n 9.8n 20n)
xclock clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* code 32 until 1.714 us, then code 31, rounding unit on
vlow low_src 0 pwl(0 0 1.714u 0 1.7142u {vdd})
vhigh high_src 0 pwl(0 {vdd} 1.714u {vdd} 1.7142u 0)
vround rnd_src 0 {vdd}
xt0 low_src vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 low_src vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 low_src vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 low_src vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 low_src vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 high_src vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround rnd_src vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* comparator, SR outputs into 10 fF
xcore vdd vss inp inn vcm clk cal cal_b t0 t1 t2 t3 t4 t5 rnd outp outn kaytrim_core
cloadp outp vss 10f
cloadn outn vss 10f

.options reltol=1e-4 vntol=1e-7
.save v(outp) v(outn)

.control
* each decision is read 12 ns after its rising edge, while the SR stage holds it,
* and the inputs then have 8 ns of reset phase to settle before the next edge
let lo = -0.032
let hi = 0.032
let mid = 0
let half = 0
let edge = 0
let stop_time = 1.512u

* code 32, 11 trials over 64 mV
stop when time > $&stop_time
tran 1n 2.032u
repeat 11
  let last = length(time) - 1
  let high = v(outp)[last] gt v(outn)[last]
  if high
    let hi = mid
  else
    let lo = mid
  end
  let mid = (lo + hi) / 2
  let half = mid / 2
  alter vdiffp dc = $&half
  alter vdiffn dc = $&half
  let edge = edge + 1
  let stop_time = 1.512u + edge * 20n
  delete all
  stop when time > $&stop_time
  resume
end
let th32 = mid

* code 31 from 1.714 us, five edges to settle, then 9 trials from 6 mV below to 2 mV above
let lo = th32 - 0.006
let hi = th32 + 0.002
let mid = (lo + hi) / 2
let half = mid / 2
alter vdiffp dc = $&half
alter vdiffn dc = $&half
let edge = edge + 5
let stop_time = 1.512u + edge * 20n
delete all
stop when time > $&stop_time
resume
repeat 9
  let last = length(time) - 1
  let high = v(outp)[last] gt v(outn)[last]
  if high
    let hi = mid
  else
    let lo = mid
  end
  let mid = (lo + hi) / 2
  let half = mid / 2
  alter vdiffp dc = $&half
  alter vdiffn dc = $&half
  let edge = edge + 1
  let stop_time = 1.512u + edge * 20n
  delete all
  stop when time > $&stop_time
  resume
end
let th31 = mid

let offset_mv = 1000 * th32
let midstep_mv = 1000 * (th32 - th31)
print offset_mv midstep_mv
.endc
.end
