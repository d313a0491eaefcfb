* a dac unit's nets in a subcircuit other than the core, and a core with no units
.subckt other a b
X0 xdac_cell5 ntrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=16
.ends
.subckt kaytrim_core vdd vss
X0 vss nbias xpre_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
