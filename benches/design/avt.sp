pelgrom coefficient of nfet_01v8 at the pair length, and the trim unit's current mismatch
* a pair, each device diode connected at the pair's current density
ia vdd da 6.67u
ib vdd db 6.67u
xma da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the preamplifier pair itself, each side two 7 um halves at 20 uA
ic vdd dc 20u
id vdd dd 20u
xmc1 dc dc vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmc2 dc dc vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd1 dd dd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmd2 dd dd vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* two trim units mirrored from a third at the unit current, drains at a switch's source level
iref vdd dref 190n
xmref dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vunit dunit 0 0.6
vsense1 dunit d1 0
vsense2 dunit d2 0
xmu1 d1 dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2 d2 dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

vsupply vdd 0 {vdd}
vground vss 0 0
.op
.control
run
let dvgs_mv = 1000*(v(da)-v(db))
* 4 x 0.3 um of gate
let avt_mvum = dvgs_mv*sqrt(1.2)
let pair_mv = 1000*(v(dc)-v(dd))
* one unit's relative sigma is the pair's over sqrt(2)
let unit_mismatch_pct = 100*(i(vsense1)-i(vsense2))/(i(vsense1)+i(vsense2))*2/sqrt(2)
print dvgs_mv avt_mvum pair_mv unit_mismatch_pct
.endc
.end
