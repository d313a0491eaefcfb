# Kaytrim

Kaytrim is the self-calibrating comparator macro of a 10-bit column SAR ADC for a CMOS image sensor, built on SKY130 (sky130A) with 1.8 V devices only. A resistively loaded NMOS preamplifier drives a StrongARM latch whose NAND SR stage holds each decision for the SAR logic. A 6-bit binary-weighted current trim DAC at the preamplifier outputs cancels the offset. At start-up the calibration logic shorts both inputs to the common mode and runs a successive-approximation search over the trim code, keeping a bit when five or more of eight decisions are high, then opens the inputs and stops its own clock. The macro runs from 1.62 to 1.98 V over -20 to 85 C with a 50 MHz clock, and takes inputs at a common mode of 0.95 to 1.05 V from the column DAC's top plates.

The input pair and the trim DAC are sized by Pelgrom area budgeting, as doc/sizing.rst sets out.

```
   column DAC (1 pF)         kaytrim_core
   inp ──┬───────────────► preamp ──prep/pren──► latch + SR ──► outp, outn ──► SAR logic
   inn ──┤                  ▲   ▲                   ▲                 │
   vcm ──┴─ inswitch ◄─cal  │   └── trimdac ◄─ trim[5:0], round       │
                            │          ▲                               ▼
                          bias ────────┘ (nbias, ntrim)          kaytrim_cal (SystemVerilog)
   clk ─────────────────────────────────────────────────────────► latch, kaytrim_cal
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | column logic supply, 1.62 to 1.98 V |
| inp, inn | input | column DAC top plates, common mode 0.95 to 1.05 V |
| vcm | input | common-mode reference that calibration shorts the inputs to |
| clk | input | 50 MHz, the latch evaluates while clk is high |
| rst_n | input | asynchronous reset, active low, whose release starts calibration |
| outp, outn | output | SR outputs, outp high when inp is above inn, 10 fF each |
| cal_done | output | high once calibration has finished and its clock is gated |
| trim0 to trim5 | output | the calibrated code, for test read-out |

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines, together with ngspice (with XSPICE and its Icarus bridge ivlng), Icarus Verilog, xschem and the sky130A kit under $PDK_ROOT. `signoff run signoff/kaytrim.toml` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where the specification asks for them, and holds each figure to the locked limits in signoff/kaytrim.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its reason.

Run the whole circuit calibrating itself at typical (two mismatch samples; it prints the code, the residual offset, the calibration time and the supply current, among other figures):

    make calibrate

Run the tests, which build the netlists and the logic from source and run `signoff run` on every configuration in signoff/:

    make test

.ci/run installs what is missing, runs `make test` and prints its own wall time.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the scripts that type out the regular ones |
| spice/ | kaytrim_core and the macro top kaytrim, with the logic's co-simulation wrapper |
| rtl/ | kaytrim_cal, the calibration logic |
| benches/ | ngspice testbenches of the specification's rows, and the pair and unit mismatch deck |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/cases/ | design decks of single blocks, written here |
| doc/ | design review, sizing, block notes and design failures |
