loop bench with the differential input left by the switch release and the threshold with the inputs driven
* The calibration is the loop bench's, and the floating threshold is found at the column dac's
* sources, as the loop bench's dac_threshold_mv. The plates are then shorted to the column dac
* side, shifted by vcm, and the threshold is found again with the inputs driven through 1 kohm.
* The floating threshold times the plates' share is the driven one less release_mv.

.include $ROOT/spice/kaytrim.spice

* supply ramp, shared 1 ohm feeds, the macro's own lead
vsupply vsrc 0 pwl(0 0 200n {vdd})
rfeed vsrc vdd_shared 1
rreturn vss_shared 0 1
vidd vdd_shared vdd_macro 0
vhalf half 0 {vdd/2}

* the macro, its outputs into 10 fF
* The macro comes first and its core first within it, because mismatch draws follow the order of
* instances, so that the model bench draws the same core for the same seed.
xdut vdd_macro vss_shared inp inn vcm clk rst_n outp outn cal_done trim0 trim1 trim2 trim3 trim4 trim5 kaytrim
cloadp outp vss_shared 10f
cloadn outn vss_shared 10f

* neighbouring logic on the same feeds
xaggressor clk_src vss_shared vss_shared vdd_shared vdd_shared aggressor sky130_fd_sc_hd__clkbuf_16
caggressor aggressor vss_shared 0.5p

* clock and reset through kit cells, reset released right after the ramp
vclock clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclock clk_src vss_shared vss_shared vdd_shared vdd_shared clk sky130_fd_sc_hd__clkbuf_2
vreset rst_src 0 pwl(0 0 210n 0 210.1n {vdd})
xreset rst_src vss_shared vss_shared vdd_shared vdd_shared rst_n sky130_fd_sc_hd__buf_2

* column dac top plates, the test sequence from 2002 ns, then search levels set between stops
vcmsrc cm_src 0 pwl(0 0 200n {vcm})
rcm cm_src vcm 1k
vinp inp_seq 0 pwl(0 0 2002n 0 2002.5n 10m 2022n 10m 2022.5n -1m 2042n -1m 2042.5n -10m 2062n -10m 2062.5n 1m 2082n 1m
+ 2082.5n 10m 2102n 10m 2102.5n -1m 2122n -1m 2122.5n -10m 2142n -10m 2142.5n 1m 2162n 1m 2162.5n 10m 2182n 10m
+ 2182.5n -1m 2202n -1m 2202.5n -10m 2222n -10m 2222.5n 1m 2242n 1m 2242.5n 10m 2262n 10m 2262.5n -1m 2282n -1m
+ 2282.5n -10m 2302n -10m 2302.5n 1m 2322n 1m 2322.5n 0)
vinn inn_seq 0 pwl(0 0 2002n 0 2002.5n -10m 2022n -10m 2022.5n 1m 2042n 1m 2042.5n 10m 2062n 10m 2062.5n -1m 2082n -1m
+ 2082.5n -10m 2102n -10m 2102.5n 1m 2122n 1m 2122.5n 10m 2142n 10m 2142.5n -1m 2162n -1m 2162.5n -10m 2182n -10m
+ 2182.5n 1m 2202n 1m 2202.5n 10m 2222n 10m 2222.5n -1m 2242n -1m 2242.5n -10m 2262n -10m 2262.5n 1m 2282n 1m
+ 2282.5n 10m 2302n 10m 2302.5n -1m 2322n -1m 2322.5n 0)
vsearchp inp_src inp_seq 0
vsearchn inn_src inn_seq 0
rinp inp_src inp_dac 1k
rinn inn_src inn_dac 1k
cinp inp_dac inp 1p
cinn inn_dac inn 1p
rplatep inp_drive inp 1e12
rplaten inn_drive inn 1e12
vplatep inp_drive inp_dac {vcm}
vplaten inn_drive inn_dac {vcm}


* reltol 1e-3 gave the same code and residual as 1e-4 on ten mismatch samples at tt, in less than half the time
.options reltol=1e-3 vntol=1e-6
.save v(half) v(rst_n) v(cal_done) v(outp) v(inp) v(inn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

.control
* tran takes its print step as the largest step unless told, so the largest step is given as 2 ns
* and the error control sets the rest
let stop_time = 2342n
stop when time > $&stop_time
tran 0.2n 3780n 0 2n

* threshold from both directions, previous decision opposite
* Each trial is two cycles, a 20 mV level of the opposite sign and then the trial level, read 2 ns
* after the falling edge that ends the trial's cycle. Eight halvings from 6.4 mV give 0.05 mV.
let up_low = -0.0064
let up_high = 0.0064
let down_low = -0.0064
let down_high = 0.0064
let trial = 0
repeat 16
  let direction = trial - 2 * floor(trial / 2)
  if direction = 0
    let level = (up_low + up_high) / 2
    let before = -0.02
  else
    let level = (down_low + down_high) / 2
    let before = 0.02
  end
  let half_before = before / 2
  let half_level = level / 2
  alter vsearchp dc = $&half_before
  alter vsearchn dc = -$&half_before
  let stop_time = stop_time + 20n
  delete all
  stop when time > $&stop_time
  resume
  alter vsearchp dc = $&half_level
  alter vsearchn dc = -$&half_level
  let stop_time = stop_time + 20n
  delete all
  stop when time > $&stop_time
  resume
  let last = length(time) - 1
  let high = v(outp)[last] gt v(half)[last]
  if direction = 0
    if high
      let up_high = level
    else
      let up_low = level
    end
  else
    if high
      let down_high = level
    else
      let down_low = level
    end
  end
  let trial = trial + 1
end
let up_mv = 1000 * (up_low + up_high) / 2
let down_mv = 1000 * (down_low + down_high) / 2

* inputs driven, same search on a finer grid, nine halvings from 2 mV
let stop_time = 3040n
delete all
alter vsearchp dc = 0
alter vsearchn dc = 0
stop when time > $&stop_time
resume
alter rplatep = 1
alter rplaten = 1
let up_low = -0.002
let up_high = 0.002
let down_low = -0.002
let down_high = 0.002
let stop_time = 3060n
let trial = 0
repeat 18
  let direction = trial - 2 * floor(trial / 2)
  if direction = 0
    let level = (up_low + up_high) / 2
    let before = -0.02
  else
    let level = (down_low + down_high) / 2
    let before = 0.02
  end
  let half_before = before / 2
  let half_level = level / 2
  alter vsearchp dc = $&half_before
  alter vsearchn dc = -$&half_before
  let stop_time = stop_time + 20n
  delete all
  stop when time > $&stop_time
  resume
  alter vsearchp dc = $&half_level
  alter vsearchn dc = -$&half_level
  let stop_time = stop_time + 20n
  delete all
  stop when time > $&stop_time
  resume
  let last = length(time) - 1
  let high = v(outp)[last] gt v(half)[last]
  if direction = 0
    if high
      let up_high = level
    else
      let up_low = level
    end
  else
    if high
      let down_high = level
    else
      let down_low = level
    end
  end
  let trial = trial + 1
end
let driven_mv = 1000 * (up_low + up_high + down_low + down_high) / 4
delete all
alter vsearchp dc = 0
alter vsearchn dc = 0
resume

let h = v(half)[0]

* calibration
meas tran released when v(rst_n)=$&h rise=1
meas tran finished when v(cal_done)=$&h rise=1
let cal_time_ns = (finished - released) * 1e9
meas tran bit0 find v(trim0) at=1990n
meas tran bit1 find v(trim1) at=1990n
meas tran bit2 find v(trim2) at=1990n
meas tran bit3 find v(trim3) at=1990n
meas tran bit4 find v(trim4) at=1990n
meas tran bit5 find v(trim5) at=1990n
let code = (bit0 gt h) + 2 * (bit1 gt h) + 4 * (bit2 gt h) + 8 * (bit3 gt h) + 16 * (bit4 gt h) + 32 * (bit5 gt h)

* test sequence, expected high low low high
meas tran d0 find v(outp) at=2019n
meas tran d1 find v(outp) at=2039n
meas tran d2 find v(outp) at=2059n
meas tran d3 find v(outp) at=2079n
meas tran d4 find v(outp) at=2099n
meas tran d5 find v(outp) at=2119n
meas tran d6 find v(outp) at=2139n
meas tran d7 find v(outp) at=2159n
meas tran d8 find v(outp) at=2179n
meas tran d9 find v(outp) at=2199n
meas tran d10 find v(outp) at=2219n
meas tran d11 find v(outp) at=2239n
meas tran d12 find v(outp) at=2259n
meas tran d13 find v(outp) at=2279n
meas tran d14 find v(outp) at=2299n
meas tran d15 find v(outp) at=2319n
let errors = (d0 lt h) + (d1 gt h) + (d2 gt h) + (d3 lt h) + (d4 lt h) + (d5 gt h) + (d6 gt h) + (d7 lt h)
let errors = errors + (d8 lt h) + (d9 gt h) + (d10 gt h) + (d11 lt h) + (d12 lt h) + (d13 gt h) + (d14 gt h) + (d15 lt h)

* thresholds where the output turns high, from below and from above
let threshold_mv = (up_mv + down_mv) / 2

* differential input after calibration, in the reset phase before the test sequence
let input_mv = 1000 * (v(inp) - v(inn))
meas tran release_mv find input_mv at=2001.5n

print code cal_time_ns errors threshold_mv driven_mv release_mv
.endc
.end
