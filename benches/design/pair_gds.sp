output conductance and transconductance of one pair half at its operating point
* one half carries a quarter of the 40 uA tail, with its drain near vdd - 0.5 V and its source near vcm - 0.45 V

vsupply vdd 0 {vdd}
vground vss 0 0
vdrain d 0 {vdd - 0.5}
vsource s 0 {vcm - 0.45}

.param wh=7 lh=0.3
* gate set by a dc loop: a 10 uA sink pulls the source node current to the target
vgate g 0 0.9
xhalf d g s vss sky130_fd_pr__nfet_01v8 w={wh} l={lh} nf=1 ad={wh*0.29} as={wh*0.29} pd={2*(wh+0.29)} ps={2*(wh+0.29)}

.control
* vectors live in the plot of each op, so values are carried in variables
set lo = 0.2
set hi = 1.6
repeat 40
  let mid = ($lo + $hi) / 2
  set vg = "$&mid"
  alter vgate dc = $vg
  op
  let current = -i(vdrain)
  if current > 10e-6
    set hi = "$vg"
  else
    set lo = "$vg"
  end
end
let drain = v(d)
set vd = "$&drain"
let shifted = $vd - 0.05
alter vdrain dc = $&shifted
op
let current = -i(vdrain)
set i_low = "$&current"
let shifted = $vd + 0.05
alter vdrain dc = $&shifted
op
let current = -i(vdrain)
set i_high = "$&current"
alter vdrain dc = $vd
let shifted = $vg + 0.001
alter vgate dc = $&shifted
op
let current = -i(vdrain)
set i_up = "$&current"
let shifted = $vg - 0.001
alter vgate dc = $&shifted
op
let current = -i(vdrain)
let lambda_per_v = ($i_high - $i_low) / 0.1 / 10e-6
let gm_over_id = ($i_up - current) / 0.002 / 10e-6
print lambda_per_v gm_over_id
.endc
.end
