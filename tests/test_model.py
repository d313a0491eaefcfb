import unittest
from pathlib import Path

import numpy as np

from model import bench, population
from model.comparator import Comparator, DecisionTime, Population, residual_mv, search, worst, worst_residual_mv
from model.transistors import (BITS, LOGIC_UPDATE_NS, LONG_SETTLE_EDGES, SETTLE_EDGES, VOTES, Program, SimulationError,
                               read_figures, require)

CASES = Path(__file__).resolve().parent / "cases" / "model"
BINARY = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)


class KnownAnswer(unittest.TestCase):
    # offset 5.3 mV at code 32 with the rounding unit on, ideal 1 mV steps and a 0.5 mV rounding unit:
    # the search keeps the codes whose threshold, 5.3 + code - 32, is below zero, so it ends on 26,
    # and releasing the rounding unit leaves 5.3 - 6 + 0.5 = -0.2 mV
    def test_ideal_dac(self):
        die = Comparator(5.3, BINARY, 0.5)
        code = search(die)
        self.assertEqual(code, 26)
        self.assertAlmostEqual(residual_mv(die, code), -0.2, places=9)

    # unequal weights: code 32 sits at 5.3, 16 at 5.3 - 31.6 + 16.3 = -10.0, 24 at -2.2, 28 at 2.0,
    # 26 at -2.2 + 1.9 = -0.3 and 27 at 0.8, so the search ends on 26 with -0.3 + 0.55 = 0.25 mV
    def test_unequal_weights(self):
        die = Comparator(5.3, (1.1, 1.9, 4.2, 7.8, 16.3, 31.6), 0.55)
        self.assertEqual(search(die), 26)
        self.assertAlmostEqual(die.threshold(28), 2.0, places=9)
        self.assertAlmostEqual(residual_mv(die, 26), 0.25, places=9)

    def test_sign_of_offset(self):
        # a negative offset needs a higher code: -5.3 + code - 32 < 0 up to code 37
        die = Comparator(-5.3, BINARY, 0.5)
        self.assertEqual(search(die), 37)
        self.assertAlmostEqual(residual_mv(die, 37), 0.2, places=9)

    def test_factor_of_two(self):
        # steps of 2 mV end on code 29 with 5.3 - 6 + 1 = 0.3 mV
        die = Comparator(5.3, tuple(2 * weight for weight in BINARY), 1.0)
        self.assertEqual(search(die), 29)
        self.assertAlmostEqual(residual_mv(die, 29), 0.3, places=9)

    def test_saturation(self):
        self.assertEqual(search(Comparator(40.0, BINARY, 0.5)), 0)
        self.assertEqual(search(Comparator(-40.0, BINARY, 0.5)), 63)

    def test_majority_of_eight(self):
        # threshold -0.3 at code 32 and five of eight draws above it keep the msb, four do not
        die = Comparator(-0.3, BINARY, 0.5, noise_mv=1.0)
        keep = np.array([[0.0] * 5 + [-1.0] * 3] + [[0.0] * 8] * 5)
        drop = np.array([[0.0] * 4 + [-1.0] * 4] + [[0.0] * 8] * 5)
        self.assertEqual(search(die, noise_mv=keep) & 32, 32)
        self.assertEqual(search(die, noise_mv=drop) & 32, 0)

    def test_gap_at_mid_scale(self):
        self.assertAlmostEqual(worst_residual_mv(Comparator(0.0, BINARY, 0.5)), 0.5, delta=0.02)
        self.assertAlmostEqual(worst_residual_mv(Comparator(0.0, (1.0, 2.0, 4.0, 8.0, 15.0, 32.0), 0.5)), 1.5, delta=0.02)

    def test_decision_fit(self):
        truth = DecisionTime(0.4, 0.07, 8.0, 0.9)
        overdrives = [0.2, 1.0, 5.0]
        fitted = DecisionTime.fit(overdrives, [truth.at(value) for value in overdrives], 8.0, 0.9)
        self.assertAlmostEqual(fitted.t0_ns, 0.4, places=9)
        self.assertAlmostEqual(fitted.tau_ns, 0.07, places=9)


class Agreement(unittest.TestCase):
    def test_tie_takes_the_transistors_decision(self):
        # the model puts code 26 at -0.05 mV, inside the tie band, where the transistors decided low
        die = Comparator(5.95, BINARY, 0.5)
        trials = {32: False, 16: True, 24: True, 28: False, 26: False, 25: True}
        code, residual, ties = bench.agreement(die, trials)
        self.assertEqual(ties, [26])
        self.assertEqual(code, 25)
        self.assertAlmostEqual(residual, 5.95 - 7 + 0.5, places=9)

    def test_outside_the_band_the_model_decides(self):
        die = Comparator(5.3, BINARY, 0.5)
        trials = {26: False}
        code, _, ties = bench.agreement(die, trials)
        self.assertEqual((code, ties), (26, []))


class Calibration(unittest.TestCase):
    def figures(self, name):
        return read_figures((CASES / f"calibration_{name}.txt").read_text())

    # 32 high, 48 low, 40 low, 36 high, 38 low and 37 high end on 37
    def test_trials_read(self):
        trials, code, final = bench.transistor_search(self.figures("good"))
        self.assertEqual(trials, {32: True, 48: False, 40: False, 36: True, 38: False, 37: True})
        self.assertEqual(code, 37)
        self.assertAlmostEqual(final, 0.215, places=9)

    def test_votes_against_the_decision_fail(self):
        # four votes high read as a kept bit
        with self.assertRaises(SimulationError):
            bench.transistor_search(self.figures("votes"))

    def test_final_code_off_the_trials_fails(self):
        with self.assertRaises(SimulationError):
            bench.transistor_search(self.figures("code"))

    def test_window_edge_fails(self):
        with self.assertRaises(SimulationError):
            bench.transistor_search(self.figures("edge"))

    def test_missing_threshold_fails(self):
        with self.assertRaises(SimulationError):
            bench.transistor_search(self.figures("missing"))


class Sequence(unittest.TestCase):
    def stops(self, program):
        return [line for line in program.lines if line.startswith("let stop_time")]

    def test_lead_before_every_trial(self):
        plain, led = Program(1.8), Program(1.8)
        plain.bisect("th", "0", 1.0, 6)
        led.bisect("th", "0", 1.0, 6, lead="low")
        self.assertEqual((plain.edges, led.edges), (6, 12))
        self.assertIn("let half = (middle - 0.02) / 2", led.lines)
        high = Program(1.8)
        high.bisect("th", "0", 1.0, 6, lead="high")
        self.assertIn("let half = (middle + 0.02) / 2", high.lines)

    def test_calibration_cycles(self):
        # settling at code 32, a discarded decision and eight votes a bit, one cycle to the release
        program = Program(1.8)
        program.set_code(32)
        start = program.edges
        program.calibrate()
        self.assertEqual(program.edges - start, SETTLE_EDGES + BITS * (1 + VOTES) + 1 + SETTLE_EDGES)
        self.assertEqual(program.lines.count(f"repeat {VOTES}"), BITS)

    def test_switches_closed_through_the_search(self):
        # closed before the first vote, opened after the last together with the rounding unit
        program = Program(1.8)
        program.calibrate()
        closed = program.lines.index("alter vcal dc = 1.8")
        switches = program.lines.index("alter vcal dc = 0")
        rounding = program.lines.index("alter vround dc = 0")
        votes = [index for index, line in enumerate(program.lines) if line == f"repeat {VOTES}"]
        self.assertLess(closed, votes[0])
        self.assertGreater(switches, votes[-1])
        self.assertEqual(switches, rounding + 1)
        stop = [line for line in program.lines[:switches] if line.startswith("let stop_time")][-1]
        self.assertIn(f"{1000.0 + LOGIC_UPDATE_NS}n", stop)

    def test_long_settle_after_the_large_cells(self):
        # 40 to 48 and 48 to 31 switch the 16- and 32-unit cells, 32 to 33 does not
        program = Program(1.8)
        program.set_code(40)
        steps = []
        for code in (48, 31, 32, 33):
            start = program.edges
            program.set_code(code)
            steps.append(program.edges - start)
        self.assertEqual(steps, [LONG_SETTLE_EDGES, LONG_SETTLE_EDGES, LONG_SETTLE_EDGES, SETTLE_EDGES])

    def test_stops_move_forward(self):
        program = Program(1.8)
        program.advance(1, LOGIC_UPDATE_NS)
        program.advance(0, 12.0)
        with self.assertRaises(ValueError):
            program.advance(0, LOGIC_UPDATE_NS)

    def test_pins_search_both_ways(self):
        # the bounds are kept as read at the pins, 0.3 ns before the clock of each trial falls
        program = Program(1.8)
        program.pins_threshold("final_mv")
        self.assertEqual(program.edges, 32)
        self.assertIn("let final_mv = (final_mv_up + final_mv_down) / 2", program.lines)
        self.assertIn("let final_mv_up = 500 * (up_low_pins + up_high_pins)", program.lines)
        self.assertIn("let sample_at = clock_fall - 0.3n", program.lines)
        self.assertIn("meas tran clock_fall when v(clk)=0.9 fall=1 td=$&trial_start", program.lines)


class Population_(unittest.TestCase):
    def test_sample_header(self):
        text = population.sample_header(".param MC_MM_SWITCH=0\n.option seed=3\n.temp 27\n", 1004)
        self.assertIn(".param MC_MM_SWITCH=1", text)
        self.assertNotIn("seed=3", text)
        self.assertTrue(text.rstrip().endswith(".option seed=1004"))

    def test_noiseless_population_is_within_half_a_step(self):
        result = Population(Comparator(0.0, BINARY, 0.5), 3.0, 0.0, draws=2000).run()
        self.assertLessEqual(result.largest_mv(), 0.5 + 1e-9)

    def test_fixed_seed(self):
        first = Population(Comparator(0.0, BINARY, 0.5, noise_mv=0.25), 3.0, 0.01, draws=1000, seed=7).run()
        second = Population(Comparator(0.0, BINARY, 0.5, noise_mv=0.25), 3.0, 0.01, draws=1000, seed=7).run()
        self.assertTrue(np.array_equal(first.after_mv, second.after_mv))


class WorstPick(unittest.TestCase):
    def test_unequal_values_in_both_orders(self):
        values = [0.1, -0.7, 0.3, 0.65]
        self.assertEqual(worst(values), -0.7)
        self.assertEqual(worst(list(reversed(values))), -0.7)
        self.assertEqual(worst([0.2, 0.9]), 0.9)
        self.assertEqual(worst([0.9, 0.2]), 0.9)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(ValueError):
            worst([])


class SimulationOutput(unittest.TestCase):
    def test_figures_read(self):
        figures = read_figures((CASES / "parameters_good.txt").read_text())
        self.assertAlmostEqual(require(figures, ["th32"])[0], -0.02197265625)
        die = bench.comparator_from(figures)
        self.assertAlmostEqual(die.weights_mv[0], 0.9280078125 + 0.02197265625, places=9)
        self.assertAlmostEqual(die.weights_mv[5], -0.02197265625 + 0.9549609375 + sum(die.weights_mv[:5]), places=9)
        self.assertAlmostEqual(die.round_mv, 0.45262695312 + 0.02197265625, places=9)

    def test_missing_figure_fails(self):
        figures = read_figures((CASES / "parameters_missing.txt").read_text())
        with self.assertRaises(SimulationError):
            bench.comparator_from(figures)

    def test_garbled_figure_fails(self):
        with self.assertRaises(SimulationError):
            read_figures((CASES / "parameters_garbled.txt").read_text())

    def test_not_a_number_fails(self):
        with self.assertRaises(SimulationError):
            require({"th32": float("nan")}, ["th32"])

    def test_units_by_nets_in_the_core(self):
        self.assertEqual(bench.find_units(CASES / "core_extracted.spice"), ["x1", "x2", "x4"])

    def test_no_units_fails(self):
        with self.assertRaises(SimulationError):
            bench.find_units(CASES / "core_none.spice")

    def test_window_edge_fails(self):
        figures = read_figures((CASES / "parameters_good.txt").read_text())
        figures["th33_edge"] = 1.0
        with self.assertRaises(SimulationError):
            bench.check_edges(figures, ["th33"])


if __name__ == "__main__":
    unittest.main()
