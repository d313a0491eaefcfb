v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked tail, sets the regeneration current} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l4 lab=vss}
T {input pair, 4 x 0.3, area for offset and a strong first integration} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=xa}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M3 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 380 400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l12 lab=vss}
T {cross-coupled nmos, 2 x 0.3, off minimum length because its mismatch moved the offset with the supply} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=la}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=lb}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=xa}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=lb}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=la}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=xb}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
T {cross-coupled pmos, 2 x 0.3, matched like the nmos pair} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l22 lab=la}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=lb}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=lb}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=la}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
T {output reset, small, ends reset in 1 ns} -260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -180 30 0 0 {name=l30 lab=la}
C {lab_pin.sym} -220 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} -180 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=lb}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
T {intermediate reset, small like the output reset, clears memory at xa, xb} -260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 250 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -180 280 0 0 {name=l38 lab=xa}
C {lab_pin.sym} -220 250 0 0 {name=l39 lab=clk}
C {lab_pin.sym} -180 250 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 580 250 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=vdd}
T {sr nand, outp side, drives 10 fF plus logic} 940 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l47 lab=ta}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdd}
T {late input on top of the stack} 1060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=na}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=na}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=ta}
C {lab_pin.sym} 1020 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=vss}
T {sr nand, outn side, mirror of the outp side} 1340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1380 0 0 0 {name=l63 lab=tb}
C {lab_pin.sym} 1420 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 1420 230 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 1420 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 1380 400 0 0 {name=l74 lab=tb}
C {lab_pin.sym} 1420 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l76 lab=vss}
T {buffers keep the sr state off la and lb, to avoid hysteresis, first inverter small to load la and lb lightly} 640 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 720 630 0 0 {name=l88 lab=ra}
C {lab_pin.sym} 680 600 0 0 {name=l89 lab=la}
C {lab_pin.sym} 720 600 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l91 lab=ra}
C {lab_pin.sym} 680 800 0 0 {name=l92 lab=la}
C {lab_pin.sym} 720 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l96 lab=ta}
C {lab_pin.sym} 880 600 0 0 {name=l97 lab=ra}
C {lab_pin.sym} 920 600 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l99 lab=ta}
C {lab_pin.sym} 880 800 0 0 {name=l100 lab=ra}
C {lab_pin.sym} 920 830 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1120 630 0 0 {name=l104 lab=rb}
C {lab_pin.sym} 1080 600 0 0 {name=l105 lab=lb}
C {lab_pin.sym} 1120 600 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l107 lab=rb}
C {lab_pin.sym} 1080 800 0 0 {name=l108 lab=lb}
C {lab_pin.sym} 1120 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l112 lab=tb}
C {lab_pin.sym} 1280 600 0 0 {name=l113 lab=rb}
C {lab_pin.sym} 1320 600 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l115 lab=tb}
C {lab_pin.sym} 1280 800 0 0 {name=l116 lab=rb}
C {lab_pin.sym} 1320 830 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l118 lab=vss}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -140 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 -120 0 0 {name=p5 lab=clk}
C {opin.sym} -600 -100 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -80 0 0 {name=p7 lab=outn}
