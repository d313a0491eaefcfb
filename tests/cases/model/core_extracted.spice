* the core's flat extraction, devices numbered in drawing order, with the dac's nets prefixed
* xdac_, a dummy unit on vss, a diode unit on ntrim and a tail unit of the preamplifier
.subckt kaytrim_core vdd vss inp inn vcm clk cal cal_b trim0 trim1 trim2 trim3 trim4 trim5 round outp outn
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X1 xdac_cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X2 xdac_cellr ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X3 outn xdac_selb5 xdac_cell5 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.3
X4 xdac_cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X5 ntrim ntrim vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=16
X6 vss nbias xpre_tail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
.ends
