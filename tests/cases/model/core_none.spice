* a dac with no unit on a cell node
.subckt kaytrim_trimdac vdd vss outp outn ntrim
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=16
.ends
