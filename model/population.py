#!/usr/bin/env python3
"""Population bench: the model's residual over 100,000 dies drawn about the nominal die.

Run by signoff as a command bench, once for each corner, on the nominal die.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import (ROOT, SUPPLY_STEP_V, check_edges, circuit_deck, comparator_from, environment,  # noqa: E402
                         find_units, measure, parameter_checks, parameters, report, report_parameters, unit_currents,
                         unit_sigma)
from model.comparator import BITS, MID_CODE, Population  # noqa: E402
from model.transistors import Program, SimulationError, require, run  # noqa: E402

SEEDS = range(1001, 1017)
DRAWS = 100000


def nominal_program(vdd):
    program = Program(vdd)
    program.start()
    parameters(program)

    # supply coupling, a step of the supply at code 32
    program.set_code(MID_CODE)
    program.emit(f"alter vstep dc = {SUPPLY_STEP_V}")
    program.advance(25)
    measure(program, "th32_supply", "th32_up", 0.6, 9)

    unit_currents(program)
    program.finish()
    return program


def offset_program(vdd):
    program = Program(vdd)
    program.start()
    program.bisect("th32", "0", 40.0, 10)
    unit_currents(program)
    program.finish()
    return program


def noise_deck(header, netlist):
    # the noise bench itself, with this run's models and cells
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def sample_header(header_text, seed):
    text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", header_text)
    text = re.sub(r"(?im)^\.option\s+seed\s*=.*$", "", text)
    return text + f"\n.option seed={seed}\n"


def main():
    setting = environment()
    if not setting.nominal:
        raise SimulationError("the population is drawn about the nominal die, not a mismatch sample")
    find_units(setting.netlist)
    folder, header, netlist, vdd = setting.folder, setting.header, setting.netlist, setting.vdd

    figures = run(folder, "parameters", circuit_deck("model parameters of the nominal die and its supply coupling",
                                                     header, netlist, nominal_program(vdd), vdd))
    check_edges(figures, parameter_checks() + ["th32_supply"])
    comparator = comparator_from(figures)

    # noise and supply coupling of the nominal die
    noise_figures = run(folder, "noise", noise_deck(header, netlist))
    comparator.noise_mv, = require(noise_figures, ["input_noise_estimate_mv"])
    shifted, = require(figures, ["th32_supply"])
    comparator.supply_mv_per_v = (shifted - comparator.offset_mv) / SUPPLY_STEP_V

    # offset and unit spreads from further draws of the core
    offsets, sigmas = [], []
    for seed in SEEDS:
        sample = folder / f"seed{seed}"
        sample.mkdir(exist_ok=True)
        (sample / "header.spice").write_text(sample_header(setting.header_text, seed))
        seed_figures = run(sample, "offset", circuit_deck(f"offset at code 32, mismatch seed {seed}",
                                                          sample / "header.spice", netlist, offset_program(vdd), vdd))
        check_edges(seed_figures, ["th32"])
        offsets.append(require(seed_figures, ["th32"])[0])
        sigmas.append(unit_sigma(seed_figures))
    offset_sigma = float(np.std(offsets, ddof=1))
    unit = float(np.sqrt(np.mean(np.square(sigmas))))

    result = Population(comparator, offset_sigma, unit, DRAWS).run()
    np.savez(folder / "population.npz", before_mv=result.before_mv, after_mv=result.after_mv, codes=result.codes)

    report_parameters(comparator, figures)
    report("noise_mv", comparator.noise_mv)
    report("supply_mv_per_v", comparator.supply_mv_per_v)
    report("population_offset_sigma_mv", offset_sigma)
    report("population_unit_sigma_pct", 100 * unit)
    report("population_p50_mv", result.percentile_mv(50))
    report("population_p99_mv", result.percentile_mv(99))
    report("population_max_mv", result.largest_mv())
    report("population_above_1p2mv", int(np.count_nonzero(np.abs(result.after_mv) > 1.2)))
    report("population_saturated", int(np.count_nonzero((result.codes == 0) | (result.codes == 2 ** BITS - 1))))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"population bench: {error}", file=sys.stderr)
        sys.exit(1)
