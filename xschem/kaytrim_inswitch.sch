v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos side, small, offsets part of the pmos injection} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {low vt pmos at its shortest length, the only side that conducts at ss_cold, 20 um to settle 1 pF within 20 ns there} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=cal_b}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {inn gate, same as M1 so that the injections cancel} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M4 L=0.35 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M2 so that the injections cancel} 340 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=cal_b}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=vdd}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=cal}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=cal_b}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=vss}
