whole comparator calibrating itself from supply ramp and reset, then a test sequence and two threshold ramps
* timing: clk rises at 10 ns + k 20 ns, inputs move 2 ns after each falling edge,
* test decisions are read 1 ns before the falling edge that follows their rising edge

.include ../spice/kaytrim.spice

* supply ramp, shared 1 ohm feeds, the macro's own lead
vsupply vsrc 0 pwl(0 0 200n {vdd})
rfeed vsrc vdd_shared 1
rreturn vss_shared 0 1
vidd vdd_shared vdd_macro 0
vhalf half 0 {vdd/2}

* neighbouring logic on the same feeds
xaggressor clk_src vss_shared vss_shared vdd_shared vdd_shared aggressor sky130_fd_sc_hd__clkbuf_16
caggressor aggressor vss_shared 0.5p

* clock and reset through kit cells, reset released right after the ramp
vclock clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclock clk_src vss_shared vss_shared vdd_shared vdd_shared clk sky130_fd_sc_hd__clkbuf_2
vreset rst_src 0 pwl(0 0 210n 0 210.1n {vdd})
xreset rst_src vss_shared vss_shared vdd_shared vdd_shared rst_n sky130_fd_sc_hd__buf_2

* column dac top plates and common mode
vcmsrc cm_src 0 {vcm}
rcm cm_src vcm 1k
vinp inp_src 0 pwl(0 0 2502n 0 2502.5n 10m 2522n 10m 2522.5n -1m 2542n -1m 2542.5n -10m 2562n -10m 2562.5n 1m 2582n 1m
+ 2582.5n 10m 2602n 10m 2602.5n -1m 2622n -1m 2622.5n -10m 2642n -10m 2642.5n 1m 2662n 1m 2662.5n 10m 2682n 10m
+ 2682.5n -1m 2702n -1m 2702.5n -10m 2722n -10m 2722.5n 1m 2742n 1m 2742.5n 10m 2762n 10m 2762.5n -1m 2782n -1m
+ 2782.5n -10m 2802n -10m 2802.5n 1m 2822n 1m 2822.5n -1.25m 3822n 1.25m 3842n 1.25m 4842n -1.25m)
vinn inn_src 0 pwl(0 0 2502n 0 2502.5n -10m 2522n -10m 2522.5n 1m 2542n 1m 2542.5n 10m 2562n 10m 2562.5n -1m 2582n -1m
+ 2582.5n -10m 2602n -10m 2602.5n 1m 2622n 1m 2622.5n 10m 2642n 10m 2642.5n -1m 2662n -1m 2662.5n -10m 2682n -10m
+ 2682.5n 1m 2702n 1m 2702.5n 10m 2722n 10m 2722.5n -1m 2742n -1m 2742.5n -10m 2762n -10m 2762.5n 1m 2782n 1m
+ 2782.5n 10m 2802n 10m 2802.5n -1m 2822n -1m 2822.5n 1.25m 3822n -1.25m 3842n -1.25m 4842n 1.25m)
cinp inp_src inp 1p
cinn inn_src inn 1p

* the macro, its outputs into 10 fF
xdut vdd_macro vss_shared inp inn vcm clk rst_n outp outn cal_done trim0 trim1 trim2 trim3 trim4 trim5 kaytrim
cloadp outp vss_shared 10f
cloadn outn vss_shared 10f

.options reltol=1e-4 vntol=1e-7
.save v(half) v(rst_n) v(cal_done) v(outp) v(inp) v(inn) i(vidd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

.control
tran 0.2n 4860n
let difference = v(inp) - v(inn)
let h = v(half)[0]

* calibration
meas tran released when v(rst_n)=$&h rise=1
meas tran finished when v(cal_done)=$&h rise=1
let cal_time_ns = (finished - released) * 1e9
meas tran bit0 find v(trim0) at=2450n
meas tran bit1 find v(trim1) at=2450n
meas tran bit2 find v(trim2) at=2450n
meas tran bit3 find v(trim3) at=2450n
meas tran bit4 find v(trim4) at=2450n
meas tran bit5 find v(trim5) at=2450n
let code = (bit0 gt h) + 2 * (bit1 gt h) + 4 * (bit2 gt h) + 8 * (bit3 gt h) + 16 * (bit4 gt h) + 32 * (bit5 gt h)

* test sequence, expected high low low high
meas tran d0 find v(outp) at=2519n
meas tran d1 find v(outp) at=2539n
meas tran d2 find v(outp) at=2559n
meas tran d3 find v(outp) at=2579n
meas tran d4 find v(outp) at=2599n
meas tran d5 find v(outp) at=2619n
meas tran d6 find v(outp) at=2639n
meas tran d7 find v(outp) at=2659n
meas tran d8 find v(outp) at=2679n
meas tran d9 find v(outp) at=2699n
meas tran d10 find v(outp) at=2719n
meas tran d11 find v(outp) at=2739n
meas tran d12 find v(outp) at=2759n
meas tran d13 find v(outp) at=2779n
meas tran d14 find v(outp) at=2799n
meas tran d15 find v(outp) at=2819n
let errors = (d0 lt h) + (d1 gt h) + (d2 gt h) + (d3 lt h) + (d4 lt h) + (d5 gt h) + (d6 gt h) + (d7 lt h)
let errors = errors + (d8 lt h) + (d9 gt h) + (d10 gt h) + (d11 lt h) + (d12 lt h) + (d13 gt h) + (d14 gt h) + (d15 lt h)

* threshold from both directions, ramps of 0.1 mV a cycle over 5 mV,
* read 2 ns before the deciding output edge, when the inputs carry no kickback
meas tran rising when v(outp)=$&h rise=1 td=2830n
meas tran falling when v(outp)=$&h fall=1 td=3850n
let before_rise = rising - 2n
let before_fall = falling - 2n
meas tran up_v find difference at=$&before_rise
meas tran down_v find difference at=$&before_fall
let threshold_mv = 1000 * (up_v + down_v) / 2
let residual_offset_mv = abs(threshold_mv)
let hysteresis_mv = 1000 * (up_v - down_v)

* supply current of the calibrated macro
meas tran idd avg i(vidd) from=2500n to=4840n
let idd_ua = idd * 1e6

print code cal_time_ns errors residual_offset_mv threshold_mv hysteresis_mv idd_ua
.endc
.end
