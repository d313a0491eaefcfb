v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=nbias}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ntrim}
T {loop mirror, long for supply rejection} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=vdd}
T {k = 4, same unit as the tail} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2a L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2b L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=rs}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2c L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2d L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=rs}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
T {sets the loop current} 1200 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RS W=1.41 L=44.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 1200 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=vss}
T {vgs/r share of the trim current} 1400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RV W=0.35 L=1093.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 1400 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=vss}
T {start-up, off once nb rises} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l36 lab=su}
C {lab_pin.sym} -20 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=su}
C {lab_pin.sym} 180 300 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 220 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 380 300 0 0 {name=l44 lab=su}
C {lab_pin.sym} 420 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l46 lab=vss}
T {nbias filter, about 50 ns} 600 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RF W=0.35 L=109.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 600 330 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 580 300 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MC1 L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 820 330 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l53 lab=vss}
T {trim reference, iu = i(MP3) / count of MR} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3a L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=ntrim}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 20 600 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP3b L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l59 lab=ntrim}
C {lab_pin.sym} -20 720 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MR1 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l62 lab=ntrim}
C {lab_pin.sym} 180 600 0 0 {name=l63 lab=ntrim}
C {lab_pin.sym} 220 630 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MR2 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l66 lab=ntrim}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=ntrim}
C {lab_pin.sym} 420 630 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MR3 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l70 lab=ntrim}
C {lab_pin.sym} 580 600 0 0 {name=l71 lab=ntrim}
C {lab_pin.sym} 620 630 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MR4 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l74 lab=ntrim}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=ntrim}
C {lab_pin.sym} 820 630 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MR5 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l78 lab=ntrim}
C {lab_pin.sym} 980 600 0 0 {name=l79 lab=ntrim}
C {lab_pin.sym} 1020 630 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MR6 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l82 lab=ntrim}
C {lab_pin.sym} 1180 600 0 0 {name=l83 lab=ntrim}
C {lab_pin.sym} 1220 630 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MR7 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l86 lab=ntrim}
C {lab_pin.sym} 1380 600 0 0 {name=l87 lab=ntrim}
C {lab_pin.sym} 1420 630 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MR8 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l90 lab=ntrim}
C {lab_pin.sym} 1580 600 0 0 {name=l91 lab=ntrim}
C {lab_pin.sym} 1620 630 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MR9 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l94 lab=ntrim}
C {lab_pin.sym} 1780 600 0 0 {name=l95 lab=ntrim}
C {lab_pin.sym} 1820 630 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MR10 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l98 lab=ntrim}
C {lab_pin.sym} 1980 600 0 0 {name=l99 lab=ntrim}
C {lab_pin.sym} 2020 630 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MR11 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l102 lab=ntrim}
C {lab_pin.sym} 2180 600 0 0 {name=l103 lab=ntrim}
C {lab_pin.sym} 2220 630 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MR12 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l106 lab=ntrim}
C {lab_pin.sym} 2380 600 0 0 {name=l107 lab=ntrim}
C {lab_pin.sym} 2420 630 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MR13 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l110 lab=ntrim}
C {lab_pin.sym} 2580 600 0 0 {name=l111 lab=ntrim}
C {lab_pin.sym} 2620 630 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MR14 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l114 lab=ntrim}
C {lab_pin.sym} 2780 600 0 0 {name=l115 lab=ntrim}
C {lab_pin.sym} 2820 630 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MR15 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l118 lab=ntrim}
C {lab_pin.sym} 2980 600 0 0 {name=l119 lab=ntrim}
C {lab_pin.sym} 3020 630 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MR16 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l122 lab=ntrim}
C {lab_pin.sym} 3180 600 0 0 {name=l123 lab=ntrim}
C {lab_pin.sym} 3220 630 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 3220 600 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MR17 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l126 lab=ntrim}
C {lab_pin.sym} 180 720 0 0 {name=l127 lab=ntrim}
C {lab_pin.sym} 220 750 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 220 720 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MR18 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l130 lab=ntrim}
C {lab_pin.sym} 380 720 0 0 {name=l131 lab=ntrim}
C {lab_pin.sym} 420 750 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MR19 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l134 lab=ntrim}
C {lab_pin.sym} 580 720 0 0 {name=l135 lab=ntrim}
C {lab_pin.sym} 620 750 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MR20 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l138 lab=ntrim}
C {lab_pin.sym} 780 720 0 0 {name=l139 lab=ntrim}
C {lab_pin.sym} 820 750 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MR21 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l142 lab=ntrim}
C {lab_pin.sym} 980 720 0 0 {name=l143 lab=ntrim}
C {lab_pin.sym} 1020 750 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 1020 720 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MR22 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l146 lab=ntrim}
C {lab_pin.sym} 1180 720 0 0 {name=l147 lab=ntrim}
C {lab_pin.sym} 1220 750 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=MR23 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 0 {name=l150 lab=ntrim}
C {lab_pin.sym} 1380 720 0 0 {name=l151 lab=ntrim}
C {lab_pin.sym} 1420 750 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1420 720 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MR24 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l154 lab=ntrim}
C {lab_pin.sym} 1580 720 0 0 {name=l155 lab=ntrim}
C {lab_pin.sym} 1620 750 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MR25 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l158 lab=ntrim}
C {lab_pin.sym} 1780 720 0 0 {name=l159 lab=ntrim}
C {lab_pin.sym} 1820 750 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MR26 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l162 lab=ntrim}
C {lab_pin.sym} 1980 720 0 0 {name=l163 lab=ntrim}
C {lab_pin.sym} 2020 750 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MR27 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 0 {name=l166 lab=ntrim}
C {lab_pin.sym} 2180 720 0 0 {name=l167 lab=ntrim}
C {lab_pin.sym} 2220 750 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 2220 720 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=MR28 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=l170 lab=ntrim}
C {lab_pin.sym} 2380 720 0 0 {name=l171 lab=ntrim}
C {lab_pin.sym} 2420 750 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 2420 720 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 720 0 0 {name=MR29 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 690 0 0 {name=l174 lab=ntrim}
C {lab_pin.sym} 2580 720 0 0 {name=l175 lab=ntrim}
C {lab_pin.sym} 2620 750 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 2620 720 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 720 0 0 {name=MR30 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=l178 lab=ntrim}
C {lab_pin.sym} 2780 720 0 0 {name=l179 lab=ntrim}
C {lab_pin.sym} 2820 750 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 2820 720 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 720 0 0 {name=MR31 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l182 lab=ntrim}
C {lab_pin.sym} 2980 720 0 0 {name=l183 lab=ntrim}
C {lab_pin.sym} 3020 750 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 3020 720 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 720 0 0 {name=MR32 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 690 0 0 {name=l186 lab=ntrim}
C {lab_pin.sym} 3180 720 0 0 {name=l187 lab=ntrim}
C {lab_pin.sym} 3220 750 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 3220 720 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=MR33 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l190 lab=ntrim}
C {lab_pin.sym} 180 840 0 0 {name=l191 lab=ntrim}
C {lab_pin.sym} 220 870 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 220 840 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MR34 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l194 lab=ntrim}
C {lab_pin.sym} 380 840 0 0 {name=l195 lab=ntrim}
C {lab_pin.sym} 420 870 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 420 840 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 0 {name=MR35 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l198 lab=ntrim}
C {lab_pin.sym} 580 840 0 0 {name=l199 lab=ntrim}
C {lab_pin.sym} 620 870 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=MR36 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l202 lab=ntrim}
C {lab_pin.sym} 780 840 0 0 {name=l203 lab=ntrim}
C {lab_pin.sym} 820 870 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 820 840 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MR37 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 810 0 0 {name=l206 lab=ntrim}
C {lab_pin.sym} 980 840 0 0 {name=l207 lab=ntrim}
C {lab_pin.sym} 1020 870 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 1020 840 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MR38 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l210 lab=ntrim}
C {lab_pin.sym} 1180 840 0 0 {name=l211 lab=ntrim}
C {lab_pin.sym} 1220 870 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 1220 840 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MR39 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 810 0 0 {name=l214 lab=ntrim}
C {lab_pin.sym} 1380 840 0 0 {name=l215 lab=ntrim}
C {lab_pin.sym} 1420 870 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 1420 840 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 840 0 0 {name=MR40 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l218 lab=ntrim}
C {lab_pin.sym} 1580 840 0 0 {name=l219 lab=ntrim}
C {lab_pin.sym} 1620 870 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1620 840 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=MR41 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l222 lab=ntrim}
C {lab_pin.sym} 1780 840 0 0 {name=l223 lab=ntrim}
C {lab_pin.sym} 1820 870 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 1820 840 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=MR42 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l226 lab=ntrim}
C {lab_pin.sym} 1980 840 0 0 {name=l227 lab=ntrim}
C {lab_pin.sym} 2020 870 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 2020 840 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 840 0 0 {name=MR43 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 810 0 0 {name=l230 lab=ntrim}
C {lab_pin.sym} 2180 840 0 0 {name=l231 lab=ntrim}
C {lab_pin.sym} 2220 870 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 2220 840 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 840 0 0 {name=MR44 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 810 0 0 {name=l234 lab=ntrim}
C {lab_pin.sym} 2380 840 0 0 {name=l235 lab=ntrim}
C {lab_pin.sym} 2420 870 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 2420 840 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 840 0 0 {name=MR45 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 810 0 0 {name=l238 lab=ntrim}
C {lab_pin.sym} 2580 840 0 0 {name=l239 lab=ntrim}
C {lab_pin.sym} 2620 870 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 2620 840 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MR46 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 810 0 0 {name=l242 lab=ntrim}
C {lab_pin.sym} 2780 840 0 0 {name=l243 lab=ntrim}
C {lab_pin.sym} 2820 870 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 2820 840 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 840 0 0 {name=MR47 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 810 0 0 {name=l246 lab=ntrim}
C {lab_pin.sym} 2980 840 0 0 {name=l247 lab=ntrim}
C {lab_pin.sym} 3020 870 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 3020 840 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 840 0 0 {name=MR48 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 810 0 0 {name=l250 lab=ntrim}
C {lab_pin.sym} 3180 840 0 0 {name=l251 lab=ntrim}
C {lab_pin.sym} 3220 870 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 3220 840 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MR49 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l254 lab=ntrim}
C {lab_pin.sym} 180 960 0 0 {name=l255 lab=ntrim}
C {lab_pin.sym} 220 990 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 220 960 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MR50 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l258 lab=ntrim}
C {lab_pin.sym} 380 960 0 0 {name=l259 lab=ntrim}
C {lab_pin.sym} 420 990 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MR51 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l262 lab=ntrim}
C {lab_pin.sym} 580 960 0 0 {name=l263 lab=ntrim}
C {lab_pin.sym} 620 990 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MR52 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l266 lab=ntrim}
C {lab_pin.sym} 780 960 0 0 {name=l267 lab=ntrim}
C {lab_pin.sym} 820 990 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MR53 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l270 lab=ntrim}
C {lab_pin.sym} 980 960 0 0 {name=l271 lab=ntrim}
C {lab_pin.sym} 1020 990 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 1020 960 0 0 {name=l273 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MR54 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l274 lab=ntrim}
C {lab_pin.sym} 1180 960 0 0 {name=l275 lab=ntrim}
C {lab_pin.sym} 1220 990 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l277 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MR55 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l278 lab=ntrim}
C {lab_pin.sym} 1380 960 0 0 {name=l279 lab=ntrim}
C {lab_pin.sym} 1420 990 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MR56 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l282 lab=ntrim}
C {lab_pin.sym} 1580 960 0 0 {name=l283 lab=ntrim}
C {lab_pin.sym} 1620 990 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 1620 960 0 0 {name=l285 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MR57 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l286 lab=ntrim}
C {lab_pin.sym} 1780 960 0 0 {name=l287 lab=ntrim}
C {lab_pin.sym} 1820 990 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 1820 960 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MR58 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l290 lab=ntrim}
C {lab_pin.sym} 1980 960 0 0 {name=l291 lab=ntrim}
C {lab_pin.sym} 2020 990 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 2020 960 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 960 0 0 {name=MR59 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l294 lab=ntrim}
C {lab_pin.sym} 2180 960 0 0 {name=l295 lab=ntrim}
C {lab_pin.sym} 2220 990 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 2220 960 0 0 {name=l297 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MR60 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l298 lab=ntrim}
C {lab_pin.sym} 2380 960 0 0 {name=l299 lab=ntrim}
C {lab_pin.sym} 2420 990 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 2420 960 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=MR61 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 930 0 0 {name=l302 lab=ntrim}
C {lab_pin.sym} 2580 960 0 0 {name=l303 lab=ntrim}
C {lab_pin.sym} 2620 990 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 2620 960 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=MR62 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l306 lab=ntrim}
C {lab_pin.sym} 2780 960 0 0 {name=l307 lab=ntrim}
C {lab_pin.sym} 2820 990 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 2820 960 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MR63 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l310 lab=ntrim}
C {lab_pin.sym} 2980 960 0 0 {name=l311 lab=ntrim}
C {lab_pin.sym} 3020 990 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 3020 960 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 960 0 0 {name=MR64 L=16 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l314 lab=ntrim}
C {lab_pin.sym} 3180 960 0 0 {name=l315 lab=ntrim}
C {lab_pin.sym} 3220 990 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 3220 960 0 0 {name=l317 lab=vss}
