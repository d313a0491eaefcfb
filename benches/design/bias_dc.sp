kaytrim_bias dc convergence with the preamplifier and trim dac

.param code5=0
vsupply vdd 0 {vdd}
vground vss 0 0

* inputs around the common mode
vcmsrc cm 0 {vcm}
vinp inp cm 0
vinn inn cm 0

xbias vdd vss nbias ntrim kaytrim_bias
xpre vdd vss inp inn prep pren nbias kaytrim_preamp
xdac vdd vss prep pren ntrim t0 t1 t2 t3 t4 t5 rnd kaytrim_trimdac

* code 0, rounding unit off
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {code5*vdd}
vrnd rnd 0 {code5*vdd}

.save v(prep) v(pren) v(nbias) v(ntrim)

.control
dc vinp -0.08 0.08 0.002
let out = v(prep) - v(pren)
meas dc threshold_v when out=0
let threshold_mv = threshold_v * 1e3
let points = length(out)
print threshold_mv points
.endc
.end
