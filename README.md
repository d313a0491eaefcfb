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

## Power sequencing

vcm must never lead vdd by more than 0.3 V, so the common-mode line rises with or after the column supply and falls with or before it. The input switches' PMOS devices sit in an n-well on vdd, and a vcm above an unpowered vdd forward-biases their drain junctions into that well. With vcm driven through 1 kohm and vdd held at 0 V, the macro then draws 157 uA from vcm at tt, 64 uA at ss_cold and 277 uA at ff_hot into the supply, which a vcm line shared by a column array would spread over the whole column supply. The current falls below 1 uA once vdd is within 0.5 V of vcm at every corner (schematic of the bias and trim DAC with the drawn cells extracted, `signoff sim signoff/kaytrim.toml vcm_backfeed --corner tt,ss_cold,ff_hot`). Every bench that ramps the supply ramps vcm with it.

## Layout

The input switches, preamplifier and latch are drawn in Magic by the scripts under layout/, which place the kit's device generators and wire them. `make layout` writes each cell's .mag and .gds under build/layout. The bias and trim DAC stay schematic.

| Cell | Area (um2) | Matching drawn |
|---|---|---|
| kaytrim_inswitch | 105.77 | the two transmission gates mirrored about vcm, in one n-well |
| kaytrim_preamp | 1723.8 | pair as a common-centroid cross quad with end dummies, load resistors interdigitated in four segments each with end dummies, tail row with end dummies |
| kaytrim_latch | 283.43 | inp and inn halves mirrored about the tail and clock |

The areas are the sign-off's CELL.area_um2 figures from `signoff run signoff/kaytrim_CELL.toml`. Each drawn cell has its own configuration of kind analog with its DRC, LVS and one row on the extracted cell (the input switches' settling of 1 pF, the preamplifier's gain, the latch's decision time at 8 mV). signoff/kaytrim.toml simulates the three cells from their extraction, with wiring capacitance only, in every bench. The plots doc/layout_kaytrim_*.png are written from the GDS by doc/plots/layout_png.py.

## Results

Every figure below is from the schematic, simulated by ngspice with the kit's models through `signoff sim` with the design files as of commit 5d78d2b. The core is not drawn yet, so no figure is from an extracted layout, and none is from a model. The runs named here use fewer mismatch samples than the sign-off, which CI runs in full (10 samples at each corner for the loop rows, 4 for ripple, 30 for offset).

| Row | Limit | Result | Run |
|---|---|---|---|
| residual offset after calibration | at most 1.2 mV | 0.22 mV at tt, 0.43 mV at ss_cold, 0.36 mV at ff_hot (worst of 2 samples) | `signoff sim signoff/kaytrim.toml loop --corner tt,ss_cold,ff_hot --samples 2` |
| wrong decisions on the test sequence | 0 | 0 at every corner | the same loop run |
| calibration time | at most 2000 ns | 1770.6 ns at every corner | the same loop run |
| supply current at tt | at most 120 uA | 84.4 and 71.5 uA | the same loop run |
| trim range | at least 25 mV | 29.8 mV at tt, 27.8 mV at ss_cold, 33.5 mV at ff_hot | `signoff sim signoff/kaytrim.toml trim --corner tt,ss_cold,ff_hot` |
| trim step | (0.85 to 1.1 mV planned) | 0.946, 0.883 and 1.064 mV at tt, ss_cold and ff_hot | the same trim run |
| offset sigma before trim | at most 6 mV | 2.74 mV over 30 samples at tt | `signoff sim signoff/kaytrim.toml offset --corner tt --samples 30` |
| decision time at 1 mV | at most 3 ns (stretch 2 ns) | 0.44 ns at tt, 0.68 ns at ss_cold, 0.35 ns at ff_hot | `signoff sim signoff/kaytrim.toml decision --corner tt,ss_cold,ff_hot` |
| threshold shift under supply ripple | at most 1 mV | 0.30 mV at tt, 0.40 mV at ss_cold, 0.20 mV at ff_hot (worst of 2 samples) | `signoff sim signoff/kaytrim.toml ripple --corner tt,ss_cold,ff_hot --samples 2` |
| input-referred noise, an estimate from .noise | at most 0.6 mV rms | 0.27 mV at tt, 0.25 mV at ss_cold, 0.30 mV at ff_hot | `signoff sim signoff/kaytrim.toml noise --corner tt,ss_cold,ff_hot` |
| bias start-up, 1 % settling after the ramp | at most 500 ns | 419 ns worst, at ss_cold, -20 C, 1.62 V (12 points) | `signoff sim signoff/kaytrim.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-20,85` |
| model against transistors | at most 0.3 mV | not built | listed in signoff/pending |
| logic bench, reset test, flow and slack | | not built | listed in signoff/pending |

The whole sign-off on a clean clone (.ci/run at commit 0283684, whose design files are those of 5d78d2b) ended in SIGNOFF OPEN, with every built row met on the schematic and only the rows listed in signoff/pending open. Over its full sample sets it gave a worst residual offset of 0.474 mV (ss_cold, sample 4 of 10 at each of three corners), a worst supply current at tt of 92.1 uA (10 samples), 0 wrong decisions and at most 1770.6 ns of calibration in all 30 loop runs, a ripple shift of 0.40 mV (4 samples at each corner), an offset sigma of 2.74 mV (30 samples), and a start-up of 419 ns. It took 1258 s of wall time on 8 cores.

The noise figure is an estimate from .noise of the preamplifier loaded by the latch input, because ngspice has no periodic noise analysis and its devices are silent in transient. doc/crossings.rst holds the shortest benches at both ends of supply and temperature at each process corner.

### CPU time of one run at tt

Measured with `/usr/bin/time` on `signoff sim` at tt (user time of one ngspice run), against the plan's budget.

| Bench | CPU time | Budget |
|---|---|---|
| loop | 291 s | 120 s |
| ripple | 152 s | 180 s |
| trim | 57 s | 10 s |
| offset | 11 s | 30 s |
| decision | 7.8 s | 20 s |
| noise | 2.8 s | 5 s |
| startup | 6.7 s | 10 s |

The loop bench holds the whole macro with its co-simulated logic for 4.86 us of transient at tight tolerances, which costs more than its budget. The trim bench's DC sweeps fall back to gmin stepping at most points, a convergence fault of the preamplifier and trim DAC together that doc/notes_integration.rst describes, so it runs over its budget too.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines, together with ngspice (with XSPICE and its Icarus bridge ivlng), Icarus Verilog, xschem and the sky130A kit under $PDK_ROOT. `signoff run signoff/kaytrim.toml` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch samples where the specification asks for them, and holds each figure to the locked limits in signoff/kaytrim.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its reason.

Run the whole circuit calibrating itself at typical (two mismatch samples; it prints the code, the residual offset, the calibration time and the supply current, among other figures):

    make calibrate

Run the tests, which build the netlists and the logic from source and run `signoff run` on every configuration in signoff/:

    make test

.ci/run installs what is missing, runs `make test` and prints its own wall time.

The design decks under benches/design/ are registered in signoff/kaytrim.toml with no row, so `signoff run` does not run them. They are run by hand with `signoff sim signoff/kaytrim.toml DECK --corner tt`.

Each drawn cell also has its own configuration of kind analog (signoff/kaytrim_inswitch.toml, kaytrim_preamp.toml and kaytrim_latch.toml), which `make test` runs after signoff/kaytrim.toml. The planted faults are patches under tests/faults/ that the sign-off applies to a copy of the project: startup_sense_gate in signoff/kaytrim.toml must fail the start-up row, and preamp_dummy_gate in signoff/kaytrim_preamp.toml must fail LVS.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the scripts that type out the regular ones |
| spice/ | kaytrim_core and the macro top kaytrim, with the logic's co-simulation wrapper |
| rtl/ | kaytrim_cal, the calibration logic |
| benches/ | ngspice testbenches of the specification's rows and of each drawn cell's own row |
| benches/design/ | design decks that hold no row, such as the pair and unit mismatch deck |
| layout/ | Magic scripts of the input switches, preamplifier and latch |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/faults/ | planted faults, as patches |
| doc/ | design review, sizing, block notes, design failures and plots, with the scripts that draw the plots |
