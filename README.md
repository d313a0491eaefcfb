# Kaytrim

Kaytrim is the self-calibrating comparator macro of a 10-bit column SAR ADC for a CMOS image sensor, built on SKY130 (sky130A) with 1.8 V devices only. A resistively loaded NMOS preamplifier drives a StrongARM latch whose NAND SR stage holds each decision for the SAR logic. A 6-bit binary-weighted current trim DAC at the preamplifier outputs cancels the offset. At start-up the calibration logic shorts both inputs to the common mode and, once the bias has settled, runs a successive-approximation search over the trim code with the inputs held there, keeping a bit when five or more of eight decisions are high. It then releases the rounding unit and the input switches together and stops its own clock. The charge that the switches leave on the column DAC's top plates as they open is cleared by the column DAC's next sampling, so the residual is read at the comparator's own inputs. The macro runs from 1.62 to 1.98 V over -20 to 85 C with a 50 MHz clock, and takes inputs at a common mode of 0.95 to 1.05 V from the column DAC's top plates.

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

Every block is drawn in Magic by the scripts under layout/, which place the kit's device generators and wire them. `make layout` writes each cell's .mag and .gds under build/layout. The core, kaytrim_core, is drawn as one layout by layout/kaytrim_core.tcl, which places the five cells' own layouts and draws the straps between them, and writes the core's LEF beside its GDS (doc/floorplan_core.rst). Its box is 94.66 um wide and 167.965 um tall. The benches simulate the core's flat extraction, the cells and the straps together. spice/kaytrim_core.spice is the core's netlist of the five cells, against which LVS matches the drawing.

| Cell | Area (um2) | Budget (um2) | Matching drawn |
|---|---|---|---|
| kaytrim_inswitch | 105.77 | | the two transmission gates mirrored about vcm, in one n-well |
| kaytrim_preamp | 1723.8 | | pair as a common-centroid cross quad with end dummies, load resistors interdigitated in four segments each with end dummies, tail row with end dummies |
| kaytrim_latch | 351.85 | | inp and inn halves mirrored about the tail and clock |
| kaytrim_bias | 5412.5 | 5,000 | loop diode and its four copies in a common-centroid row between dummies, the PMOS mirror as one row with dummies, the 57 reference units in one array with dummy rows, RS, RF and RV one snake each |
| kaytrim_trimdac | 5878.4 | 6,000 | 5 by 24 places of units, the 63 binary units, the rounding unit and two spare dummies in the inner 3 by 22 with a ring of dummies, each unit mirrored through the centre and the 32-unit cell on both diagonals, one ntrim line and one source line; the ring's left column holds dummies of L=2 to keep the cell within its budget at the bias's width |
| kaytrim_core | 15,900 | 16,000 | the five cells as drawn, bias at the top, trim DAC below it, preamplifier, latch and input switches in the bottom row; prep and pren as one pair of metal4 lines with a vss line on each side, turned so that neither crosses the other and each with an arm of the same length at the latch; nbias and ntrim shielded on each side; clk from below into the latch, away from the preamplifier, nbias and ntrim |

The areas are the sign-off's CELL.area_um2 figures from `signoff run signoff/kaytrim_CELL.toml`, in the sign-off runs named under Results; the core's is its bounding box, 94.66 by 167.965 um (15,899.6 um2). The bias is above its budget by its reference array (2,822 um2) and RV (about 1,017 um2): a reference of fewer units let the trim current settle too slowly at start-up (doc/notes_bias.rst, doc/notes_layout_bias.rst). Each drawn cell has its own configuration of kind analog with its DRC, LVS and one row on the extracted cell (the input switches' settling of 1 pF, the preamplifier's gain under a fixed 40 uA tail, the latch's decision time at 8 mV, the bias's start-up into kit loads, the sigma of the trim DAC's mid-code step over 30 samples), and so has the core (DRC, LVS, its LEF, and the decision time at 1 mV through every strap). signoff/kaytrim.toml simulates the core's flat extraction, with wiring capacitance only, in every bench of a row; one bench's run folder (decision, cells.spice) holds the core as one flat subcircuit with the DAC's nets prefixed xdac_, which is how it was checked that the core simulated is the extracted one. The plots doc/layout_kaytrim_*.png are written from the GDS by doc/plots/layout_png.py.

## Results

Every figure below is from `signoff run` of every configuration in signoff/ at commit 44581c1 (signoff/kaytrim.toml, the core's configuration and the five cells' own), run one after another on one machine of 8 cores. The benches simulate the drawn core's flat C-only extraction, the five cells with the straps between them, and the kit's standard cells from the kit's own extracted layout. Mismatch samples are fixed-seed draws of the kit's statistical models: 10 at each of tt, ss_cold and ff_hot for the loop and model rows, 4 for ripple, 30 for the offset sigma and the mid-code step. The core's extraction lists its devices in its own order, so die k of these runs is not die k of runs before the core was drawn. The corners ff_rhigh and ss_rlow are the crossings of fast devices with high resistors and slow devices with low ones (doc/crossings.rst). doc/datasheet.rst gives every row with its worst figure, and the model's population.

| Row | Limit | Result | Source |
|---|---|---|---|
| residual offset after calibration, at the comparator's inputs | at most 1.2 mV (stretch 0.8 mV) | 0.43 mV at tt, 0.45 mV at ss_cold, 0.52 mV at ff_hot (worst of 10 samples each); the stretch aim is met at every corner | extracted core |
| wrong decisions on the test sequence | 0 | 0 in all 30 runs | extracted core |
| calibration time | at most 2000 ns | 1770.6 to 1770.8 ns in all 30 runs | extracted core |
| supply current at tt | at most 120 uA | 82.3 to 94.9 uA over 10 samples | extracted core |
| trim range | at least 25 mV | 30.65 (tt), 29.12 (ss_cold), 33.93 (ff_hot), 32.67 (ff_rhigh), 29.88 (ss_rlow) mV | extracted core |
| trim range over mismatch (the project's own row) | at least 25 mV | 28.33 mV at ss_cold and 27.37 mV at ff_hot with -20 C, worst of 10 samples each | extracted core |
| offset sigma before trim | at most 6 mV | 2.91 mV over 30 samples at tt | extracted core |
| sigma of the mid-code step (the project's own row) | at most 0.12 mV | 0.087 mV over 30 samples at tt | extracted core |
| decision time at 1 mV, from the macro's clock pin | at most 3 ns (stretch 2 ns) | 1.11 (tt), 1.77 (ss_cold), 0.85 (ff_hot), 1.25 (ff_rhigh), 1.78 (ss_rlow) ns | extracted core |
| threshold shift under supply ripple | at most 1 mV | 0.25 mV at tt, 0.40 mV at ss_cold, 0.20 mV at ff_hot (worst of 4 samples each, vdd 1.8 V) | extracted core |
| threshold shift under supply ripple 20 mV either side of mid-scale (the project's own row) | at most 1 mV | 0.55 mV at tt, 0.75 mV at ss_cold, 0.40 mV at ff_hot, the larger of the two sides, nominal die, vdd 1.8 V | extracted core |
| input-referred noise, an estimate from .noise | at most 0.6 mV rms | 0.198 (tt), 0.191 (ss_cold), 0.210 (ff_hot), 0.213 (ff_rhigh), 0.192 (ss_rlow) mV | extracted core |
| preamplifier gain with its own bias (the project's own row) | at least 6 | 7.62 (tt), 6.36 (ss_cold), 8.65 (ff_hot), 7.79 (ff_rhigh), 6.70 (ss_rlow) | extracted core |
| bias start-up, 1 % settling into the designed state with the precharge follower cut off | at most 500 ns | 257 to 446 ns, worst at ss_cold, -20 C, 1.98 V (20 points) | extracted core |
| model against transistors, magnitude of the difference of the signed residuals | at most 0.3 mV | 0.082 (tt), 0.121 (ss_cold), 0.050 (ff_hot) mV, worst of 10 samples each, against calibration's own sequence on the loop's dies, with the same final code in all 30 | model on parameters of the extracted core, against it |
| the model's largest residual over the trim range, no noise (the project's own row) | at most 1.2 mV | 0.497 (tt), 0.465 (ss_cold), 0.543 (ff_hot) mV at the nominal die | model on parameters of the extracted core |
| the model population's 99th percentile residual with noise (the project's own row) | at most 1.2 mV | 0.603 (tt), 0.574 (ss_cold), 0.653 (ff_hot) mV over 100,000 dies | model on parameters of the extracted core |
| the model population's largest residual with noise (the project's own row) | at most 1.2 mV | 0.833 (tt), 0.818 (ss_cold), 0.922 (ff_hot) mV over 100,000 dies | model on parameters of the extracted core |
| the logic's self-checking testbench around the model | 0 failures | 0 of 240 cases | RTL in Icarus |
| unknown outputs after reset | 0 | 0 | RTL in Icarus |
| routing violations of the calibration logic | 0 | 0 | stock OpenROAD flow, sky130hd |
| setup and hold slack, 5 % derate | at least 0 ns | setup 2.132 and hold 0.562 ns at the slow corner, setup 4.167 and hold 0.184 ns at the fast corner | stock OpenROAD flow, routed |
| input switches settling 1 pF (own row) | at most 20 ns | 16.7 (tt), 18.5 (ss_cold), 15.8 (ff_hot) ns | extracted cell, `signoff run signoff/kaytrim_inswitch.toml` |
| preamplifier gain under a fixed 40 uA tail (own row) | at least 6 | 7.76 (tt), 9.00 (ss_cold), 6.38 (ff_hot) | extracted cell, `signoff run signoff/kaytrim_preamp.toml` |
| latch decision time at 8 mV (own row) | at most 2 ns | 0.70 to 1.53 ns, worst at ss_cold | extracted cell, `signoff run signoff/kaytrim_latch.toml` |
| bias start-up into kit loads, precharge follower cut off (own row) | at most 500 ns | 387 (tt), 451 (ss_cold), 288 (ff_hot) ns | extracted cell, `signoff run signoff/kaytrim_bias.toml` |
| sigma of the trim DAC's mid-code current step over 30 samples (own row) | at most 0.12 of a step | 0.077 (tt), 0.092 (ss_cold), 0.064 (ff_hot) | extracted cell, `signoff run signoff/kaytrim_trimdac.toml` |
| the core's decision time at 1 mV through its straps (own row) | at most 3 ns | 1.11 (tt), 1.77 (ss_cold), 0.85 (ff_hot) ns | extracted core, `signoff run signoff/kaytrim_core.toml` |

The runs ended in SIGNOFF PASS for signoff/kaytrim.toml (26 of 26 rows), for the core's configuration and for the five cells' own, with zero DRC errors and an LVS match each, and the core's LEF passing the lef check. All four planted faults were caught; trimdac_missing_unit read 1.364 to 1.549 mV on model_worst_residual. signoff/kaytrim.toml took 2014 s of wall time on 8 cores and the six other configurations 59 s together. signoff/pending holds the power-down and blanking modes, which are not built, and two findings of the model bench that no row misses by. The core's extraction holds 1,842.6 fF of wiring capacitance (kaytrim_core.wiring_fF), the cells' own wiring included.

The noise figure is an estimate from .noise of the preamplifier loaded by the latch input, because ngspice has no periodic noise analysis and its devices are silent in transient. Calibration searches with the inputs shorted to the common mode, so the model's search and its residual are the comparator's own thresholds at the trim codes (doc/notes_model.rst). The loop and model benches find the threshold at the comparator's pins, inp less inn in each trial's evaluation phase, and the loop bench also prints it at the column DAC's sources (dac_threshold_mv), where it carries the switches' release until the next sampling (doc/notes_residual_offset.rst).

### CPU time of one run at tt

Measured with `/usr/bin/time` on `signoff sim signoff/kaytrim.toml BENCH --corner tt --samples 0 -j 1` (user time of the whole command, which includes the extraction of the core, a few seconds), against the plan's budget, at commit 5b223f9 with every bench on the drawn core's extraction, all ten runs started together on one machine of 8 cores (ripple_ends with `--at side=-1`, startup with `--at vdd=1.62 --at temp=-20`, one point). The model's sample figure is the user time of `python3 model/bench.py` alone on the header and cells of the tt sample 1 run of the clean-clone run at commit f8c65aa.

| Bench | CPU time | Budget |
|---|---|---|
| loop | 74.4 s | 120 s |
| ripple | 154.6 s | 180 s |
| ripple_ends, one side of mid-scale | 153.0 s | 180 s |
| trim | 7.3 s | 10 s |
| offset | 19.8 s | 30 s |
| decision | 14.6 s | 20 s |
| noise | 6.3 s | 5 s |
| startup | 12.3 s for one point, 7.1 s of it the bench's own ngspice run | 10 s |
| model, one mismatch sample | 93.2 s | 90 s |
| model, nominal die | 89.8 s | none set |
| population, nominal die | 224.0 s | none set |
| logic | 1.9 s (commit 0d4c1a5) | 10 min with flow |
| flow | 73 s (commit 0d4c1a5) | 10 min with logic |

Three benches are over their budgets as measured here. noise and startup run within theirs in ngspice (3.4 s and 7.1 s, each deck of the clean-clone run at commit f8c65aa run alone), and the extraction in the whole command puts them over. One model sample took 93.2 s against 84.6 s on the composed cells at commit 70dd332, figures of different batches. Run side by side on one machine, two at a time, commit 1dc7742 (the cells composed without their wiring) and commit 40de74e (the drawn core) took 12.70 and 13.30 s for one startup point (tt devices at 1.62 V and -20 C), and 104.3 and 101.4 s for the model bench's nominal die at tt, so the drawn core moved neither by more than 5 %. The same way, commits 1dc7742 and b55f820 took 161.4 and 163.9 s for one side of ripple_ends, and 7.46 and 7.45 s for noise, which stands over its 5 s budget on the composed cells as well. The whole core's extraction did not slow the loop bench, which took 74.4 s against 87.5 s on the composed cells at commit 477310f (those two figures come from different batches of runs, not side by side). ripple_ends runs each side of mid-scale as a run of its own, and the two run side by side. The model's population, noise bench and supply step run in the command bench population, apart from the nominal model run that model_worst_residual and the planted DAC fault need. The model bench runs its deck at reltol 3e-4 instead of 1e-4, because the extracted DAC and bias held the time step down and one sample took 115.9 s against 80.0 s for the former deck, run side by side (doc/notes_model.rst).

The loop bench finds the threshold by two interleaved bisections in one paused and resumed transient instead of two 1 us ramps, and runs with reltol 1e-3. Run side by side on one machine at tt, the ramp bench took 265.2 s of CPU and the present one 72.7 s, with the same code, errors and calibration time (the design as of commit b116fc2, with the kit cells as schematic). Reading each trial at the comparator's pins adds three measures a trial. Run side by side at tt on one machine, six runs at once, commit 0cb4374 (threshold at the sources, search on floating inputs) and commit 44581c1 (threshold at the pins, search on shorted inputs) took 112.1 and 108.6 s of user time for loop, 114.6 and 108.8 s for the model bench's nominal die and 310.0 and 267.5 s for population, so none grew; they come from another batch than the table's and compare only with each other. The trim bench ramps its input in one transient, because DC sweeps of the preamplifier and trim DAC fall back to gmin stepping (doc/notes_integration.rst), and took 48.9 s before. The ripple bench, with its new phases and the vcm ramp, took 112.9 s beside 112.4 s for its former deck, run side by side at tt.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines, together with ngspice (with XSPICE and its Icarus bridge ivlng), Icarus Verilog, xschem, Magic, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME, KLayout, Python 3 with NumPy, and the sky130A kit under $PDK_ROOT. `signoff run signoff/kaytrim.toml` runs every bench at the typical, slow-cold and fast-hot corners, and the rows that name no corners also at the two crossings ff_rhigh and ss_rlow, with fixed-seed mismatch samples where the specification asks for them, and holds each figure to the locked limits in signoff/kaytrim.limits.toml. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its reason.

Run the whole circuit calibrating itself at typical (two mismatch samples; it prints the code, the residual offset, the calibration time and the supply current, among other figures):

    make calibrate

Run the tests, which build the netlists, the logic and the layouts from source, run the scripts' own tests (`make unit`), and run `signoff run` on every configuration in signoff/:

    make test

.ci/run installs what is missing, runs `make test`, prints signoff/pending and its own wall time.

Five benches are commands rather than decks. startup (benches/startup.py) writes the start-up deck with the core's tail and trim DAC units found by their nets in the core's extraction, whose devices are numbered in drawing order, and sums their currents. model (model/bench.py) measures the model's parameters on the core and compares the model with calibration's own sequence run on the transistors (doc/notes_model.rst). population (model/population.py) draws the model's population of 100,000 dies about the nominal die, with the noise and the sigmas measured on the core. logic (benches/logic/run.py) runs the calibration logic's self-checking testbench around the model and its reset test in Icarus (doc/notes_logic.rst). flow (flow/run.py, also `make flow`) takes the calibration logic through the kit's stock OpenROAD flow and times it at a slow and a fast corner with a 5 % derate (doc/notes_flow.rst).

The design decks under benches/design/ are registered in signoff/kaytrim.toml with no row, so `signoff run` does not run them. They are run by hand with `signoff sim signoff/kaytrim.toml DECK --corner tt`.

Each drawn cell, and the core, also has its own configuration of kind analog (signoff/kaytrim_inswitch.toml, kaytrim_preamp.toml, kaytrim_latch.toml, kaytrim_bias.toml, kaytrim_trimdac.toml and kaytrim_core.toml), which `make test` runs after signoff/kaytrim.toml. The planted faults are patches under tests/faults/ that the sign-off applies to a copy of the project:

| Fault | Slip | Must fail |
|---|---|---|
| startup_sense_gate | the bias's start-up sense device with its gate on the pmos mirror line, in the schematic and the layout | bias_startup |
| trimdac_missing_unit | one unit deleted from the trim DAC's 16-unit cell in the schematic and the layout, a gap of two steps at mid-scale | model_worst_residual, a figure of the model |
| logic_majority_four | a majority of four decisions instead of five in the calibration logic | logic_bench |
| preamp_dummy_gate | a dummy of the drawn preamplifier pair with its gate on inp instead of vss (signoff/kaytrim_preamp.toml) | LVS |

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the scripts that type out the regular ones |
| spice/ | kaytrim_core's netlist for its LVS and the macro top kaytrim, with the logic's co-simulation wrapper |
| rtl/ | kaytrim_cal, the calibration logic, and its clock gate kaytrim_clock_gate |
| model/ | the Python model of the comparator and its search, and the model bench |
| benches/ | ngspice testbenches of the specification's rows and of each drawn cell's own row |
| benches/logic/ | the calibration logic's SystemVerilog testbenches and the script that runs them |
| benches/design/ | design decks that hold no row, such as the pair and unit mismatch deck |
| layout/ | Magic scripts of the five analog cells and of the core that places them |
| flow/ | the stock OpenROAD flow's configuration, constraints and script for the calibration logic |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/ | tests of the scripts (model, logic cases, flow reports), with their inputs in tests/cases/ |
| tests/faults/ | planted faults, as patches |
| doc/ | datasheet, design review, sizing, block notes, design failures and plots, with the scripts that draw the plots |
