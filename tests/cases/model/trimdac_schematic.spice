* units named as in the schematic, with a switch pair and a vsw reference unit that are not counted
.subckt kaytrim_trimdac vdd vss outp outn ntrim trim0 trim1 trim2 trim3 trim4 trim5 round
XMU0_0 cell0 ntrim vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
XMU1_0 cell1 ntrim vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
XMU1_1 cell1 ntrim vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
XMUR cellr ntrim vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
XMSP0 outp sel0 cell0 vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1
XMUV0 vref ntrim vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
.ends
* a unit of another cell, outside the dac
.subckt other a b
XMU5_0 cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
.ends
