#!/usr/bin/env python3
"""Model bench: parameters from the transistors, the model against them, and the population.

Run by signoff as a command bench, once for each corner and mismatch sample.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.comparator import (BITS, MID_CODE, Comparator, DecisionTime, Population,  # noqa: E402
                              residual_mv, search, worst_residual_mv)
from model.transistors import CLOCK_START_NS, Program, SimulationError, deck, require, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OVERDRIVES_MV = (0.2, 0.5, 1.0, 2.0, 5.0, 10.0)
SUPPLY_STEP_V = 0.05
GAIN_STEP_MV = 2.0
PLATE_STEP_MV = 2.0
# a trial whose predicted threshold lies this close to zero takes the transistors' decision
TIE_BAND_MV = 0.1
POPULATION_SEEDS = range(1001, 1017)
POPULATION_DRAWS = 100000
UNIT_DRAIN = re.compile(r"^cell(\d|r)$", re.IGNORECASE)
UNITS = []


def find_units(netlist):
    """The trim dac's current units, the binary cells' and the rounding unit, found by their nets:
    drain on a cell node and gate on ntrim. An extracted dac numbers its devices in drawing order."""
    UNITS.clear()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", "kaytrim_trimdac"]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            break
        elif inside and len(words) > 2 and words[0][:1] in "xX" and UNIT_DRAIN.match(words[1]) \
                and words[2].lower() == "ntrim":
            UNITS.append(words[0].lower())
    if not UNITS:
        raise SimulationError(f"no trim dac units found in {netlist}")
    return list(UNITS)


def unit_current(name):
    return f"@m.xcore.xdac.{name}.msky130_fd_pr__nfet_01v8[id]"


def predicted(program, code_variable, name, rounding=True):
    # the model's threshold, only to centre a bisection window
    lines = [f"let {name} = th32 - w5 * (1 - (floor({code_variable} / 32) - 2 * floor({code_variable} / 64)))"]
    for bit in range(BITS - 1):
        lines.append(f"let {name} = {name} + w{bit} * (floor({code_variable} / {1 << bit})"
                     f" - 2 * floor({code_variable} / {2 << bit}))")
    if not rounding:
        lines.append(f"let {name} = {name} + wround")
    program.emit(*lines)


def parameter_program(vdd, nominal):
    program = Program(vdd)
    program.start()

    # offset at code 32 with the rounding unit on, and the weight of each cell
    # The msb's weight is taken from code 31 and the lower weights, so that the mid-code step is
    # measured. The weight from code 0 would carry the preamplifier's compression at 31 mV.
    program.bisect("th32", "0", 40.0, 14)
    program.set_code(MID_CODE + 1)
    program.bisect(f"th{MID_CODE + 1}", "th32 + 0.97", 1.0, 10)
    program.emit(f"let w0 = th{MID_CODE + 1} - th32")
    for bit in range(1, BITS - 1):
        code = MID_CODE + (1 << bit)
        program.set_code(code)
        program.bisect(f"th{code}", f"th32 + {1 << bit} * w0", 1.0 + 0.1 * (1 << bit), 11)
        program.emit(f"let w{bit} = th{code} - th32")
    program.set_code(MID_CODE - 1)
    # wide enough for a gap of three steps at mid-scale
    program.bisect(f"th{MID_CODE - 1}", "th32 - w0", 3.0, 12)
    program.emit(f"let w5 = th32 - th{MID_CODE - 1}" + "".join(f" + w{bit}" for bit in range(BITS - 1)))
    program.set_code(MID_CODE, rounding=False)
    program.bisect("th32_released", "th32 + w0 / 2", 1.0, 11)
    program.emit("let wround = th32_released - th32")

    # charge left on the floating inputs by calibration's end, and the plates' share of a step
    program.release(code=MID_CODE)
    program.read_input("release_input")
    program.apply(f"{PLATE_STEP_MV * 1e-3}")
    program.advance()
    program.read_input("plate_input")
    program.emit(f"let plate_gain = (plate_input - release_input) / {PLATE_STEP_MV}")
    program.drive()

    # decision time against overdrive, previous decision opposite, and the preamplifier gain
    program.set_code(MID_CODE)
    for index, overdrive in enumerate(OVERDRIVES_MV):
        program.apply("th32 / 1000 - 0.02")
        program.advance()
        program.apply(f"th32 / 1000 + {overdrive * 1e-3}")
        program.time_decision(f"decision{index}_ns")
        program.advance()
    program.apply(f"th32 / 1000 + {GAIN_STEP_MV * 1e-3}")
    program.sample_preamp("preamp_high")
    program.advance()
    program.apply(f"th32 / 1000 - {GAIN_STEP_MV * 1e-3}")
    program.sample_preamp("preamp_low")
    program.advance()

    # the transistors' own search, one decision at zero input a bit, each trial also measured finely
    program.emit("let code = 32")
    for trial, bit in enumerate(reversed(range(BITS))):
        program.set_code_from("code")
        program.emit(f"let search{trial}_code = code")
        program.decide(f"search{trial}_high", 0.0)
        predicted(program, "code", "guess")
        program.bisect(f"search{trial}_mv", "guess", 1.0, 9)
        program.emit(f"let code = code - {1 << bit} * (1 - search{trial}_high)")
        if bit:
            program.emit(f"let code = code + {1 << (bit - 1)}")
        program.printed += [f"search{trial}_code", f"search{trial}_high"]
    program.emit("let final_code = code")
    program.printed.append("final_code")
    program.release(code_variable="code")
    predicted(program, "code", "guess", rounding=False)
    program.bisect("final_mv", "(guess - release_input) / plate_gain", 3.0, 12)
    program.drive()

    # supply coupling, a step of the supply at code 32
    if nominal:
        program.set_code(MID_CODE)
        program.emit(f"alter vstep dc = {SUPPLY_STEP_V}")
        program.advance(25)
        program.bisect("th32_supply", "th32", 2.0, 10)

    unit_currents(program)
    program.finish()
    return program


def unit_currents(program):
    # each unit's drain current once the bias has settled, before the clock starts
    for index, name in enumerate(UNITS):
        program.emit(f"meas tran unit{index} find {unit_current(name)} at={CLOCK_START_NS - 5}n")
    program.printed += [f"unit{index}" for index in range(len(UNITS))]


def offset_program(vdd):
    program = Program(vdd)
    program.start()
    program.bisect("th32", "0", 40.0, 10)
    program.release(code=MID_CODE)
    program.read_input("release_input")
    unit_currents(program)
    program.finish()
    return program


def unit_saves():
    return ".save " + " ".join(unit_current(name) for name in UNITS)


def circuit_deck(title, header, netlist, program, vdd):
    text = deck(title, header, netlist, program, vdd)
    return text.replace(".control", unit_saves() + "\n.control", 1)


def noise_deck(header, netlist):
    # the noise bench itself, with this run's models and cells
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def sample_header(header_text, seed):
    text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", header_text)
    text = re.sub(r"(?im)^\.option\s+seed\s*=.*$", "", text)
    return text + f"\n.option seed={seed}\n"


def comparator_from(figures, noise_mv=0.0, supply_mv_per_v=0.0):
    th32, th31 = require(figures, [f"th{MID_CODE}", f"th{MID_CODE - 1}"])
    weights = []
    for bit in range(BITS - 1):
        weights.append(require(figures, [f"th{MID_CODE + (1 << bit)}"])[0] - th32)
    weights.append(th32 - th31 + sum(weights))
    released, stored, stepped = require(figures, ["th32_released", "release_input", "plate_input"])
    plate_gain = (stepped - stored) / PLATE_STEP_MV
    if not 0.5 < plate_gain <= 1.0:
        raise SimulationError(f"the plates pass {plate_gain:.4g} of a step, outside 0.5 to 1")
    return Comparator(th32, tuple(weights), released - th32, noise_mv, supply_mv_per_v,
                      release_mv=-stored, plate_gain=plate_gain)


def check_edges(figures, names):
    hit = [name for name in names if require(figures, [f"{name}_edge"])[0] > 0]
    if hit:
        raise SimulationError("threshold outside its bisection window: " + ", ".join(hit))


def transistor_search(figures):
    trials = {}
    for trial in range(BITS):
        code, high, level = require(figures, [f"search{trial}_code", f"search{trial}_high", f"search{trial}_mv"])
        edge, = require(figures, [f"search{trial}_mv_edge"])
        trials[int(round(code))] = (bool(high), None if edge else level)
    code, final = require(figures, ["final_code", "final_mv"])
    check_edges(figures, ["final_mv"])
    return trials, int(round(code)), final


def agreement(comparator, trials):
    """Model's code and residual, taking the transistors' decision at a trial within TIE_BAND_MV of zero."""
    ties = []

    def decide(code):
        level = comparator.threshold(code)
        if abs(level) < TIE_BAND_MV and code in trials:
            ties.append(code)
            return trials[code][0]
        return level < 0.0

    code = search(comparator, decide)
    return code, residual_mv(comparator, code), ties


def unit_sigma(figures):
    currents = np.array(require(figures, [f"unit{index}" for index in range(len(UNITS))]))
    return float(np.std(currents, ddof=1) / np.mean(currents))


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = Path(header).read_text()
    find_units(netlist)
    nominal = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\b", header_text) is not None

    program = parameter_program(vdd, nominal)
    figures = run(folder, "parameters", circuit_deck("model parameters from the comparator core",
                                                      header, netlist, program, vdd))
    check_edges(figures, ["th32", "th31", "th32_released"] + [f"th{MID_CODE + (1 << bit)}" for bit in range(BITS - 1)])
    comparator = comparator_from(figures)

    # decision time fit
    times = require(figures, [f"decision{index}_ns" for index in range(len(OVERDRIVES_MV))])
    high, low = require(figures, ["preamp_high", "preamp_low"])
    gain = (high - low) / (2 * GAIN_STEP_MV * 1e-3)
    timing = DecisionTime.fit(OVERDRIVES_MV, times, gain, vdd / 2)
    comparator.decision = timing

    # model against the transistors' search
    trials, transistor_code, transistor_residual = transistor_search(figures)
    model_code, model_residual, ties = agreement(comparator, trials)
    errors = [abs(comparator.threshold(code) - level) for code, (_, level) in trials.items() if level is not None]

    report("offset_mv", comparator.offset_mv)
    for bit, weight in enumerate(comparator.weights_mv):
        report(f"weight{bit}_mv", weight)
    report("round_mv", comparator.round_mv)
    report("release_mv", comparator.release_mv)
    report("plate_gain", comparator.plate_gain)
    report("step_mv", comparator.step_mv())
    report("largest_step_mv", comparator.largest_step_mv())
    report("unit_sigma_pct", 100 * unit_sigma(figures))
    report("preamp_gain", gain)
    report("decision_t0_ns", timing.t0_ns)
    report("decision_tau_ns", timing.tau_ns)
    report("decision_swing_v", timing.swing_v)
    for overdrive, measured in zip(OVERDRIVES_MV, times):
        report(f"decision_{str(overdrive).replace('.', 'p')}mv_ns", measured)
        report(f"decision_{str(overdrive).replace('.', 'p')}mv_model_ns", timing.at(overdrive))
    report("transistor_code", transistor_code)
    report("model_code", model_code)
    report("transistor_residual_mv", transistor_residual)
    report("model_residual_mv", model_residual)
    report("tie_trials", len(ties))
    report("trial_error_mv", max(errors) if errors else float("nan"))
    report("worst_residual_mv", worst_residual_mv(comparator))
    report("agreement_mv", abs(model_residual - transistor_residual))

    if nominal:
        population(folder, header, header_text, netlist, vdd, comparator, figures)


def population(folder, header, header_text, netlist, vdd, comparator, figures):
    # noise, supply coupling and the population's sigmas, from this corner's own runs
    noise_figures = run(folder, "noise", noise_deck(header, netlist))
    noise_mv, = require(noise_figures, ["input_noise_estimate_mv"])
    shifted, = require(figures, ["th32_supply"])
    check_edges(figures, ["th32_supply"])
    comparator.noise_mv = noise_mv
    comparator.supply_mv_per_v = (shifted - comparator.offset_mv) / SUPPLY_STEP_V

    offsets, sigmas, releases = [], [], []
    for seed in POPULATION_SEEDS:
        sample = folder / f"seed{seed}"
        sample.mkdir(exist_ok=True)
        (sample / "header.spice").write_text(sample_header(header_text, seed))
        seed_figures = run(sample, "offset", circuit_deck(f"offset at code 32, mismatch seed {seed}",
                                                          sample / "header.spice", netlist, offset_program(vdd), vdd))
        check_edges(seed_figures, ["th32"])
        offsets.append(require(seed_figures, ["th32"])[0])
        sigmas.append(unit_sigma(seed_figures))
        releases.append(-require(seed_figures, ["release_input"])[0])
    offset_sigma = float(np.std(offsets, ddof=1))
    unit = float(np.sqrt(np.mean(np.square(sigmas))))
    release_sigma = float(np.std(releases, ddof=1))

    result = Population(comparator, offset_sigma, unit, POPULATION_DRAWS, release_sigma_mv=release_sigma).run()
    np.savez(folder / "population.npz", before_mv=result.before_mv, after_mv=result.after_mv, codes=result.codes)

    report("noise_mv", noise_mv)
    report("supply_mv_per_v", comparator.supply_mv_per_v)
    report("population_offset_sigma_mv", offset_sigma)
    report("population_unit_sigma_pct", 100 * unit)
    report("population_release_sigma_mv", release_sigma)
    report("population_p50_mv", result.percentile_mv(50))
    report("population_p99_mv", result.percentile_mv(99))
    report("population_max_mv", result.largest_mv())
    report("population_above_1p2mv", int(np.count_nonzero(np.abs(result.after_mv) > 1.2)))
    report("population_saturated", int(np.count_nonzero((result.codes == 0) | (result.codes == 2 ** BITS - 1))))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
