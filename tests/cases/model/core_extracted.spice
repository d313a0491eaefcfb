* devices numbered in drawing order, as an extraction writes them, with a dummy unit on vss
.subckt kaytrim_trimdac vdd vss outp outn ntrim trim0 trim1 trim2 trim3 trim4 trim5 round
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X1 cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X2 cellr ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X3 outn selb5 cell5 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X4 cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
.ends
