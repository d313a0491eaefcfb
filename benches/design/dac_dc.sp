dc convergence of the preamplifier and trim dac at code 32 with round on, which falls back to gmin stepping at every point
vsupply vdd 0 {vdd}
vground vss 0 0
vntrim ntrim 0 0.70
vnbias nbias 0 0.665
vcmsrc cm 0 {vcm}
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
xpre vdd vss inp inn outp outn nbias kaytrim_preamp
vt5 t5 0 {vdd}
vrnd rnd 0 {vdd}
xdac vdd vss outp outn ntrim vss vss vss vss vss t5 rnd kaytrim_trimdac

.control
dc vdiff -0.01 0.01 0.001
print v(xdac.vsw) v(xdac.sel5) v(outp) v(outn) v(xdac.cell5)
* one plain figure; the log holds the gmin stepping notes
let points = length(v(outp))
print points
.endc
.end
