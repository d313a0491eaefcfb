vcm back-feed into the supply of a macro powered after its common-mode line
* vcm is up from the start, and the supply is held at 0 V for 1 us and then ramps to vdd over 1 us

.include ../../spice/kaytrim_core.spice

* late supply, shared 1 ohm feeds
vsupply vsrc 0 pwl(0 0 1u 0 2u {vdd})
rfeed vsrc vdd 1
vground vss 0 0

* common mode up first
vcmsrc cm_src 0 pwl(0 0 100n {vcm})
rcm cm_src vcm 1k

* column dac top plates, unpowered logic lines
cinp inp 0 1p
cinn inn 0 1p
xcore vdd vss inp inn vcm vss vss vss vss vss vss vss vss vss vss outp outn kaytrim_core

.save i(vcmsrc) v(vsrc) v(vcm)
.tran 1n 2u uic
.meas tran backfeed_ua find par('-1e6*i(vcmsrc)') at=0.9u
.meas tran vcm_pin_v find v(vcm) at=0.9u
.meas tran at_vcm_less_600mv_ua find par('-1e6*i(vcmsrc)') when v(vsrc)={vcm-0.6}
.meas tran at_vcm_less_500mv_ua find par('-1e6*i(vcmsrc)') when v(vsrc)={vcm-0.5}
.meas tran at_vcm_less_400mv_ua find par('-1e6*i(vcmsrc)') when v(vsrc)={vcm-0.4}
.meas tran at_vcm_less_300mv_ua find par('-1e6*i(vcmsrc)') when v(vsrc)={vcm-0.3}
.meas tran at_vcm_less_200mv_ua find par('-1e6*i(vcmsrc)') when v(vsrc)={vcm-0.2}
.meas tran at_vcm_ua find par('-1e6*i(vcmsrc)') when v(vsrc)={vcm}
.end
