latch input-referred offset from slow differential ramps

.param vicm={vdd-0.47} span=0.05 tramp=2.5u

vsupply vdd 0 {vdd}
vground vss 0 0
vlatch vdd vdd_latch 0
vclock vdd vdd_clock 0

* preamplifier outputs as 17 kohm sources, ramped up and then down
vrampp srcp 0 pwl(0 {vicm-span/2} 20n {vicm-span/2} {20n+tramp} {vicm+span/2} {40n+2*tramp} {vicm-span/2})
vrampn srcn 0 pwl(0 {vicm+span/2} 20n {vicm+span/2} {20n+tramp} {vicm-span/2} {40n+2*tramp} {vicm+span/2})
rsrcp srcp inp 17k
rsrcn srcn inn 17k

vclk clkin 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
xclkbuf clkin vss vss vdd_clock vdd_clock clk sky130_fd_sc_hd__clkbuf_2

xlatch vdd_latch vss inp inn clk outp outn kaytrim_latch
cloadp outp 0 10f
cloadn outn 0 10f

.options reltol=1e-5 vntol=1e-7
.save v(srcp) v(srcn) v(outp) i(vlatch) i(vclock)
.tran 0.1n {60n+2*tramp}

* the previous decisions are low on the way up and high on the way down
.meas tran uppos find v(srcp) when v(outp)={vdd/2} rise=1 td=60n
.meas tran upneg find v(srcn) when v(outp)={vdd/2} rise=1 td=60n
.meas tran downpos find v(srcp) when v(outp)={vdd/2} fall=1 td={40n+tramp}
.meas tran downneg find v(srcn) when v(outp)={vdd/2} fall=1 td={40n+tramp}
.meas tran offset_mv param='500*(uppos-upneg+downpos-downneg)'
.meas tran hysteresis_mv param='1000*(uppos-upneg-downpos+downneg)'

.meas tran ilatch avg i(vlatch) from=100n to=500n
.meas tran iclock avg i(vclock) from=100n to=500n
.meas tran latch_current_ua param='1e6*ilatch'
.meas tran clock_buffer_current_ua param='1e6*iclock'
.end
