v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair, W L = (A_VT / 3 mV)^2 a side, two halves for the cross quad} -420 -420 0 0 0.25 0.25 {}
T {loads near 22 kohm for a gain near 8, 0.6 V drop at tt with the trim current} -420 -390 0 0 0.25 0.25 {}
T {tail, eight separate mirrors of the bias unit, 40 uA} -420 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -560 -200 0 0 {name=RLP1 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -230 0 0 {name=lrlp1a lab=vdd}
C {lab_pin.sym} -560 -170 0 0 {name=lrlp1b lab=loadp1}
C {lab_pin.sym} -580 -200 0 0 {name=lrlp1c lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -480 -200 0 0 {name=RLP2 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -480 -230 0 0 {name=lrlp2a lab=loadp1}
C {lab_pin.sym} -480 -170 0 0 {name=lrlp2b lab=loadp2}
C {lab_pin.sym} -500 -200 0 0 {name=lrlp2c lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -400 -200 0 0 {name=RLP3 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -230 0 0 {name=lrlp3a lab=loadp2}
C {lab_pin.sym} -400 -170 0 0 {name=lrlp3b lab=loadp3}
C {lab_pin.sym} -420 -200 0 0 {name=lrlp3c lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -320 -200 0 0 {name=RLP4 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -230 0 0 {name=lrlp4a lab=loadp3}
C {lab_pin.sym} -320 -170 0 0 {name=lrlp4b lab=outp}
C {lab_pin.sym} -340 -200 0 0 {name=lrlp4c lab=vss}
T {four segments of 1.41 x 22.34 in series, 22.6 kohm as one 96 um bar, interdigitated with the other side} -560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 40 -200 0 0 {name=RLN1 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -230 0 0 {name=lrln1a lab=vdd}
C {lab_pin.sym} 40 -170 0 0 {name=lrln1b lab=loadn1}
C {lab_pin.sym} 20 -200 0 0 {name=lrln1c lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -200 0 0 {name=RLN2 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -230 0 0 {name=lrln2a lab=loadn1}
C {lab_pin.sym} 120 -170 0 0 {name=lrln2b lab=loadn2}
C {lab_pin.sym} 100 -200 0 0 {name=lrln2c lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -200 0 0 {name=RLN3 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=lrln3a lab=loadn2}
C {lab_pin.sym} 200 -170 0 0 {name=lrln3b lab=loadn3}
C {lab_pin.sym} 180 -200 0 0 {name=lrln3c lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 280 -200 0 0 {name=RLN4 L=22.34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -230 0 0 {name=lrln4a lab=loadn3}
C {lab_pin.sym} 280 -170 0 0 {name=lrln4b lab=outn}
C {lab_pin.sym} 260 -200 0 0 {name=lrln4c lab=vss}
T {matched to the outp segments} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MINN1 L=0.3 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of 14 x 0.3, gm/I near 20} -280 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} -320 0 0 0 {name=l8 lab=inn}
C {lab_pin.sym} -280 30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -280 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 0 0 0 {name=MINN2 L=0.3 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {other half} -130 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -130 -30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} -170 0 0 0 {name=l12 lab=inn}
C {lab_pin.sym} -130 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -130 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=MINP1 L=0.3 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of 14 x 0.3} 170 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 -30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 130 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 170 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 170 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINP2 L=0.3 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {other half} 320 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -310 200 0 0 {name=MTAIL1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -290 170 0 0 {name=l104 lab=tail}
C {lab_pin.sym} -330 200 0 0 {name=l105 lab=nbias}
C {lab_pin.sym} -290 230 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -290 200 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 200 0 0 {name=MTAIL2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l108 lab=tail}
C {lab_pin.sym} -240 200 0 0 {name=l109 lab=nbias}
C {lab_pin.sym} -200 230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} -200 200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -130 200 0 0 {name=MTAIL3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 170 0 0 {name=l112 lab=tail}
C {lab_pin.sym} -150 200 0 0 {name=l113 lab=nbias}
C {lab_pin.sym} -110 230 0 0 {name=l114 lab=vss}
C {lab_pin.sym} -110 200 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -40 200 0 0 {name=MTAIL4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l116 lab=tail}
C {lab_pin.sym} -60 200 0 0 {name=l117 lab=nbias}
C {lab_pin.sym} -20 230 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 50 200 0 0 {name=MTAIL5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 170 0 0 {name=l120 lab=tail}
C {lab_pin.sym} 30 200 0 0 {name=l121 lab=nbias}
C {lab_pin.sym} 70 230 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 70 200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=MTAIL6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l124 lab=tail}
C {lab_pin.sym} 120 200 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 160 230 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 160 200 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 230 200 0 0 {name=MTAIL7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 170 0 0 {name=l128 lab=tail}
C {lab_pin.sym} 210 200 0 0 {name=l129 lab=nbias}
C {lab_pin.sym} 250 230 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 250 200 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MTAIL8 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l132 lab=tail}
C {lab_pin.sym} 300 200 0 0 {name=l133 lab=nbias}
C {lab_pin.sym} 340 230 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l135 lab=vss}
T {4 x 1 as the bias unit, 5 uA each} -300 250 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=nbias}
