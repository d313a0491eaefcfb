pelgrom coefficient of nfet_01v8 at the pair length
* one pair, each device diode connected at the pair's current density
.param wpair=4 lpair=0.3 idev=6.67u
ia vdd da {idev}
ib vdd db {idev}
xma da da vss vss sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} nf=1 ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xmb db db vss vss sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} nf=1 ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
vsupply vdd 0 {vdd}
vground vss 0 0
.op
.control
run
let dvgs_mv = 1000*(v(da)-v(db))
let avt_mvum = dvgs_mv*sqrt(4*0.3)
print dvgs_mv avt_mvum
.endc
.end
