kaytrim_trimdac mid-code step, the change of the differential output current from code 31 to 32 over the mean step

vsupply vdd 0 {vdd}
vground vss 0 0

* unit current from vdd through res_high_po into one diode-connected unit, 0.19 uA at tt
xref vdd ntrim vss sky130_fd_pr__res_high_po w=0.35 l=5820
xdiode ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs at the preamplifier's output common mode through its four load segments a side,
* from the level that the pair's half tail of 20 uA leaves at tt
vload load 0 {vdd - 0.34}
xlp1 lp1 load vss sky130_fd_pr__res_high_po_1p41 l=22.34
xlp2 lp2 lp1 vss sky130_fd_pr__res_high_po_1p41 l=22.34
xlp3 lp3 lp2 vss sky130_fd_pr__res_high_po_1p41 l=22.34
xlp4 sensep lp3 vss sky130_fd_pr__res_high_po_1p41 l=22.34
xln1 ln1 load vss sky130_fd_pr__res_high_po_1p41 l=22.34
xln2 ln2 ln1 vss sky130_fd_pr__res_high_po_1p41 l=22.34
xln3 ln3 ln2 vss sky130_fd_pr__res_high_po_1p41 l=22.34
xln4 sensen ln3 vss sky130_fd_pr__res_high_po_1p41 l=22.34
vsensep sensep outp 0
vsensen sensen outn 0

* code lines through kit buffers, rounding unit on as during the search
vlow low 0 0
vhigh high 0 0
vround rndin 0 {vdd}
xt0 low vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 low vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 low vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 low vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 low vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 high vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround rndin vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

xdac vdd vss outp outn ntrim t0 t1 t2 t3 t4 t5 rnd kaytrim_trimdac

.control
* code 0, then 31, 32 and 63 by moving the two buffer inputs; each op leaves its own plot
op
let supply = v(vdd)
let diff = i(vsensep) - i(vsensen)
alter vlow dc = $&supply
op
let diff = i(vsensep) - i(vsensen)
let supply = v(vdd)
alter vlow dc = 0
alter vhigh dc = $&supply
op
let diff = i(vsensep) - i(vsensen)
let supply = v(vdd)
alter vlow dc = $&supply
op
let diff = i(vsensep) - i(vsensen)

let mean_step = (op4.diff - op1.diff) / 63
let midstep = (op3.diff - op2.diff) / mean_step
let unit_na = 1e9 * mean_step / 2
let out_v = (op3.v(outp) + op3.v(outn)) / 2
let ntrim_v = v(ntrim)
print midstep unit_na out_v ntrim_v
.endc
.end
