kaytrim_preamp differential gain at the input common mode, loaded by the latch input

vsupply vdd 0 {vdd}
vground vss 0 0

* bias unit stand-in: 5 uA with 10 Mohm of output resistance into a diode-connected 4 x 1
ibias vdd nbias 5u
rbias vdd nbias 10meg
xunit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input around the common mode, 1 kohm a side
vcmsrc cm 0 {vcm}
vinp inp_src cm dc 0 ac 0.5
vinn inn_src cm dc 0 ac -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdd vss inp inn outp outn nbias kaytrim_preamp

* latch input
cloadp outp vss 30f
cloadn outn vss 30f

.control
save outp outn
ac dec 10 1k 10g
let gain = mag(v(outp)[0] - v(outn)[0])
print gain
.endc
.end
