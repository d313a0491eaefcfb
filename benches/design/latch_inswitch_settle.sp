settling of the input switches into 1 pF

vsupply vdd 0 {vdd}
vground vss 0 0

vsrcp srcp 0 pwl(0 0 10n 0 10.2n 0.1)
vsrcn srcn 0 0
cdacp srcp inp 1p
cdacn srcn inn 1p
vcmsrc vcmin 0 {vcm}
rcm vcmin vcm 1k

vcal calin 0 {vdd}
xcalbuf calin vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalinv calin vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xswitch inp inn vcm cal cal_b vdd vss kaytrim_inswitch

* preamplifier gates, estimated
cgatep inp 0 20f
cgaten inn 0 20f

.options reltol=1e-5 vntol=1e-8
.save v(inp) v(inn)
.control
tran 0.02n 100n
meas tran vfinal find v(inp) at=99n
let upper = vfinal + 1e-4
meas tran tsettle when v(inp)=$&upper cross=last
let settle_ns = (tsettle - 10.2e-9)*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
