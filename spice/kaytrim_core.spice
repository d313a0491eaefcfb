* kaytrim_core: the analog blocks of the comparator, composed by hand

.subckt kaytrim_core vdd vss inp inn vcm clk cal cal_b trim0 trim1 trim2 trim3 trim4 trim5 round outp outn
xbias vdd vss nbias ntrim kaytrim_bias
xswitch inp inn vcm cal cal_b vdd vss kaytrim_inswitch
xpre vdd vss inp inn prep pren nbias kaytrim_preamp
xdac vdd vss prep pren ntrim trim0 trim1 trim2 trim3 trim4 trim5 round kaytrim_trimdac
xlatch vdd vss prep pren clk outp outn kaytrim_latch
.ends kaytrim_core
