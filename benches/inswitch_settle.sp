input switches settling a 1 pF column DAC top plate onto vcm

vsupply vdd 0 {vdd}
vground vss 0 0

* column DAC top plates, inp steps at 10 ns and inn at 110 ns
vsrcp srcp 0 pwl(0 0 10n 0 10.2n 0.1)
vsrcn srcn 0 pwl(0 0 110n 0 110.2n 0.1)
cdacp srcp inp 1p
cdacn srcn inn 1p

vcmsrc vcmin 0 {vcm}
rcm vcmin vcm 1k

vcal calin 0 {vdd}
xcalbuf calin vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalinv calin vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xswitch inp inn vcm cal cal_b vdd vss kaytrim_inswitch

* preamplifier gates
cgatep inp 0 20f
cgaten inn 0 20f

.options reltol=1e-5 vntol=1e-8
.save v(inp) v(inn)
.control
tran 0.02n 200n

meas tran finalp find v(inp) at=99n
let upperp = finalp + 1e-4
meas tran crossp when v(inp)=$&upperp to=109n cross=last
let settle_inp_ns = (crossp - 10.2e-9) * 1e9

meas tran finaln find v(inn) at=199n
let uppern = finaln + 1e-4
meas tran crossn when v(inn)=$&uppern from=110n cross=last
let settle_inn_ns = (crossn - 110.2e-9) * 1e9

let settle_ns = settle_inp_ns
if settle_inn_ns > settle_ns
  let settle_ns = settle_inn_ns
end

echo "settle_inp_ns = $&settle_inp_ns"
echo "settle_inn_ns = $&settle_inn_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
