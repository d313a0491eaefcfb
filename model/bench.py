#!/usr/bin/env python3
"""Model bench: parameters from the transistors, and the model against calibration on the same die.

Run by signoff as a command bench, once for each corner and mismatch sample.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.comparator import (BITS, MID_CODE, Comparator, DecisionTime, residual_mv, search,  # noqa: E402
                              worst_residual_mv)
from model.transistors import CLOCK_START_NS, Program, SimulationError, deck, require, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OVERDRIVES_MV = (0.2, 0.5, 1.0, 2.0, 5.0, 10.0)
SUPPLY_STEP_V = 0.05
GAIN_STEP_MV = 2.0
# a trial whose predicted threshold lies this close to zero takes the transistors' decision
TIE_BAND_MV = 0.1
UNIT_DRAIN = re.compile(r"^xdac_cell(\d|r)$", re.IGNORECASE)
UNITS = []

# thresholds at the codes above 32: window half-width in mV and halvings
CELL_WINDOWS = {0: (1.0, 7), 1: (0.6, 6), 2: (0.6, 6), 3: (0.6, 6), 4: (1.5, 8)}


@dataclass
class Run:
    header: str
    netlist: str
    folder: Path
    vdd: float
    header_text: str
    nominal: bool


def environment():
    header = os.environ["SIGNOFF_HEADER"]
    header_text = Path(header).read_text()
    nominal = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\b", header_text) is not None
    return Run(header, os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
               float(os.environ["SIGNOFF_VDD"]), header_text, nominal)


def core_devices(netlist):
    """Each device of the core's flat extraction as (name, drain, gate, source), in lower case.
    An extracted layout numbers its devices in drawing order, so they are known by their nets."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = [word.lower() for word in line.split()]
        if words[:2] == [".subckt", "kaytrim_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return
        elif inside and len(words) > 4 and words[0][:1] == "x":
            yield tuple(words[:4])


def find_units(netlist):
    """The trim dac's current units, the binary cells' and the rounding unit, found by their nets:
    drain on a cell node and gate on ntrim; the dac's nets carry the prefix xdac_ in the core."""
    UNITS.clear()
    UNITS.extend(name for name, drain, gate, source in core_devices(netlist)
                 if UNIT_DRAIN.match(drain) and gate == "ntrim")
    if not UNITS:
        raise SimulationError(f"no trim dac units found in {netlist}")
    return list(UNITS)


def unit_current(name):
    return f"@m.xcore.{name}.msky130_fd_pr__nfet_01v8[id]"


def measure(program, name, center, half_window_mv, halvings):
    # trial after a low decision, moved by half the memory measured at code 32
    program.bisect(f"{name}_up", center, half_window_mv, halvings, lead="low")
    program.emit(f"let {name} = {name}_up - memory", f"let {name}_edge = {name}_up_edge")
    program.printed += [name, f"{name}_edge"]


def parameters(program):
    """The model's thresholds on the driven inputs, as th<code>, each trial after a decision of
    known sign. The offset is the mean of a search after low and one after high decisions, and
    every other threshold, taken after low decisions only, is moved by the same half difference."""
    program.bisect("th32_coarse", "0", 40.0, 8)
    program.bisect("th32_up", "th32_coarse", 0.6, 6, lead="low")
    program.bisect("th32_down", "th32_coarse", 0.6, 6, lead="high")
    program.emit("let th32 = (th32_up + th32_down) / 2",
                 "let th32_edge = th32_up_edge + th32_down_edge",
                 "let memory = th32_up - th32",
                 "let hysteresis_mv = th32_up - th32_down")
    program.printed += ["th32", "th32_edge", "hysteresis_mv"]

    # each cell's weight from its own code, centred where a binary dac would put it
    program.set_code(MID_CODE + 1)
    half_window, halvings = CELL_WINDOWS[0]
    measure(program, f"th{MID_CODE + 1}", "th32_up + 0.97", half_window, halvings)
    program.emit(f"let w0 = th{MID_CODE + 1} - th32")
    for bit in range(1, BITS - 1):
        code = MID_CODE + (1 << bit)
        program.set_code(code)
        half_window, halvings = CELL_WINDOWS[bit]
        measure(program, f"th{code}", "th32_up + w0" + "".join(f" + w{lower}" for lower in range(bit)),
                half_window, halvings)
        program.emit(f"let w{bit} = th{code} - th32")

    # The msb's weight is taken from code 31 and the lower weights, so that the mid-code step is
    # measured. The weight from code 0 would carry the preamplifier's compression at 31 mV.
    # The window holds a gap of two and a half steps at mid-scale.
    program.set_code(MID_CODE - 1)
    measure(program, f"th{MID_CODE - 1}", "th32_up - w0", 1.5, 7)
    program.set_code(MID_CODE, rounding=False)
    measure(program, "th32_released", "th32_up + w0 / 2", 1.0, 7)


def parameter_checks():
    return ["th32_coarse", "th32", "th31", "th32_released"] + [f"th{MID_CODE + (1 << bit)}" for bit in range(BITS - 1)]


def decision_times(program):
    """Decision time against overdrive and the preamplifier gain. Each timed decision follows one
    20 mV below, so its overdrive is taken from the threshold after a low decision."""
    program.set_code(MID_CODE)
    for index, overdrive in enumerate(OVERDRIVES_MV):
        program.apply("th32_up / 1000 - 0.02")
        program.advance()
        program.apply(f"th32_up / 1000 + {overdrive * 1e-3}")
        program.time_decision(f"decision{index}_ns")
        program.advance()
    program.apply(f"th32 / 1000 + {GAIN_STEP_MV * 1e-3}")
    program.sample_preamp("preamp_high")
    program.advance()
    program.apply(f"th32 / 1000 - {GAIN_STEP_MV * 1e-3}")
    program.sample_preamp("preamp_low")
    program.advance()


def model_program(vdd):
    program = Program(vdd)
    program.start()
    parameters(program)
    decision_times(program)

    # calibration's own sequence on the transistors, then the threshold at the pins
    program.calibrate()
    program.pins_threshold("final_mv")

    unit_currents(program)
    program.finish()
    return program


def unit_currents(program):
    # each unit's drain current once the bias has settled, before the clock starts
    for index, name in enumerate(UNITS):
        program.emit(f"meas tran unit{index} find {unit_current(name)} at={CLOCK_START_NS - 5}n")
    program.printed += [f"unit{index}" for index in range(len(UNITS))]


def unit_saves():
    return ".save " + " ".join(unit_current(name) for name in UNITS)


def circuit_deck(title, header, netlist, program, vdd):
    text = deck(title, header, netlist, program, vdd)
    return text.replace(".control", unit_saves() + "\n.control", 1)


def comparator_from(figures, noise_mv=0.0, supply_mv_per_v=0.0):
    th32, th31 = require(figures, [f"th{MID_CODE}", f"th{MID_CODE - 1}"])
    weights = []
    for bit in range(BITS - 1):
        weights.append(require(figures, [f"th{MID_CODE + (1 << bit)}"])[0] - th32)
    weights.append(th32 - th31 + sum(weights))
    released, = require(figures, ["th32_released"])
    return Comparator(th32, tuple(weights), released - th32, noise_mv, supply_mv_per_v)


def check_edges(figures, names):
    hit = [name for name in names if require(figures, [f"{name}_edge"])[0] > 0]
    if hit:
        raise SimulationError("threshold outside its bisection window: " + ", ".join(hit))


def transistor_search(figures):
    """Each trial code of calibration on the transistors with its majority decision, the final
    code and the threshold at the pins."""
    trials = {}
    for trial in range(BITS):
        code, votes, high = require(figures, [f"search{trial}_code", f"search{trial}_votes", f"search{trial}_high"])
        if not 0 <= votes <= 8 or bool(high) != (votes >= 5):
            raise SimulationError(f"trial {trial} reads {votes:g} votes and decision {high:g}")
        trials[int(round(code))] = bool(high)
    code, final = require(figures, ["final_code", "final_mv"])
    check_edges(figures, ["final_mv"])
    try:
        expected = search(None, lambda trial_code: trials[trial_code])
    except KeyError:
        expected = None
    if expected != int(round(code)):
        raise SimulationError(f"the transistors' trials do not lead to their final code {code:g}")
    return trials, int(round(code)), final


def agreement(comparator, trials):
    """Model's code and residual, taking the transistors' decision at a trial within TIE_BAND_MV of zero."""
    ties = []

    def decide(code):
        level = comparator.threshold(code)
        if abs(level) < TIE_BAND_MV and code in trials:
            ties.append(code)
            return trials[code]
        return level < 0.0

    code = search(comparator, decide)
    return code, residual_mv(comparator, code), ties


def unit_sigma(figures):
    currents = np.array(require(figures, [f"unit{index}" for index in range(len(UNITS))]))
    return float(np.std(currents, ddof=1) / np.mean(currents))


def report(name, value):
    print(f"{name} = {value:.6g}")


def report_parameters(comparator, figures):
    report("offset_mv", comparator.offset_mv)
    for bit, weight in enumerate(comparator.weights_mv):
        report(f"weight{bit}_mv", weight)
    report("round_mv", comparator.round_mv)
    report("hysteresis_mv", require(figures, ["hysteresis_mv"])[0])
    report("step_mv", comparator.step_mv())
    report("largest_step_mv", comparator.largest_step_mv())
    report("unit_sigma_pct", 100 * unit_sigma(figures))


def main():
    setting = environment()
    find_units(setting.netlist)
    program = model_program(setting.vdd)
    figures = run(setting.folder, "parameters",
                  circuit_deck("model parameters and calibration on the comparator core",
                               setting.header, setting.netlist, program, setting.vdd))
    check_edges(figures, parameter_checks())
    comparator = comparator_from(figures)

    # decision time fit
    times = require(figures, [f"decision{index}_ns" for index in range(len(OVERDRIVES_MV))])
    high, low = require(figures, ["preamp_high", "preamp_low"])
    gain = (high - low) / (2 * GAIN_STEP_MV * 1e-3)
    timing = DecisionTime.fit(OVERDRIVES_MV, times, gain, setting.vdd / 2)
    comparator.decision = timing

    # model against calibration on the transistors
    trials, transistor_code, transistor_residual = transistor_search(figures)
    model_code, model_residual, ties = agreement(comparator, trials)

    report_parameters(comparator, figures)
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
    report("transistor_hysteresis_mv", require(figures, ["final_mv_up"])[0] - require(figures, ["final_mv_down"])[0])
    report("model_residual_mv", model_residual)
    report("tie_trials", len(ties))
    report("worst_residual_mv", worst_residual_mv(comparator))
    report("agreement_mv", abs(model_residual - transistor_residual))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
