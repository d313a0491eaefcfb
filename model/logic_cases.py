"""Cases for the calibration logic's testbench: dies, noise draws and the model's final code.

Run as python3 -m model.logic_cases FILE from the project's root.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from model.comparator import BITS, MID_CODE, VOTES, Comparator, search

# step, .noise estimate and unit sigma of the model bench at the nominal die, tt, in the clean-clone
# sign-off run at c811951 (extracted drawn cells, schematic bias and trim dac)
STEP_MV, NOISE_MV = 0.95, 0.244
UNIT_SIGMA = 0.011

# protocol, in falling clock edges after reset release
SYNC_EDGES = 2
SETTLE_EDGES = 32
TRIAL_EDGES = 1 + VOTES
DONE_EDGE = SYNC_EDGES + SETTLE_EDGES + BITS * TRIAL_EDGES + 1
LISTED_EDGES = 128
COUNTED = BITS * VOTES
UNCOUNTED = LISTED_EDGES - COUNTED

CASES = 240
RESET_SHARE = 0.2
TIE_SHARE = 0.4
TIE_SIGMAS = 0.5
OFFSET_SPAN = 1.3
SATURATION_MARGIN = 6.0
HEADER = "kaytrim_logic_cases"

# one stream each, so that a change to one leaves the others alone
DIE_SEED = 7101
COUNTED_SEED = 7102
UNCOUNTED_SEED = 7103
RESET_SEED = 7104


class CaseFileError(ValueError):
    pass


@dataclass
class Case:
    offset_mv: float
    weights_mv: tuple
    round_mv: float
    counted_mv: np.ndarray
    uncounted_mv: np.ndarray
    reset_edge: int = 0
    reset_phase_ps: int = 0
    reset_hold: int = 0
    saturation: int = -1
    code: int = MID_CODE

    def comparator(self):
        return Comparator(self.offset_mv, self.weights_mv, self.round_mv, NOISE_MV)


def counted_edge(trial, vote):
    """Falling edge, counted from reset release, that samples a counted decision."""
    return SYNC_EDGES + SETTLE_EDGES + trial * TRIAL_EDGES + 2 + vote


def saturation(case):
    """0 or 63 when the offset lies beyond that end of the trim range by the margin, else -1.

    The margin is taken at the trial nearest a tie on the way to that end
    (code 1 or code 63), so every trial on the way is decided by more than
    SATURATION_MARGIN noise sigmas.
    """
    weights = case.weights_mv
    margin = SATURATION_MARGIN * NOISE_MV
    if case.offset_mv - weights[BITS - 1] + weights[0] > margin:
        return 0
    if case.offset_mv + sum(weights[:BITS - 1]) < -margin:
        return 2 ** BITS - 1
    return -1


def make_cases(count=CASES):
    dies = np.random.default_rng(DIE_SEED)
    counted = np.random.default_rng(COUNTED_SEED)
    uncounted = np.random.default_rng(UNCOUNTED_SEED)
    resets = np.random.default_rng(RESET_SEED)
    units = np.array([1 << bit for bit in range(BITS)], dtype=float)

    cases = []
    for _ in range(count):
        # die
        weights = units * STEP_MV * (1.0 + dies.normal(0.0, 1.0, BITS) * UNIT_SIGMA / np.sqrt(units))
        # one unit moved off the pair, against the two units that bit 0 moves across it
        rounding = 0.5 * STEP_MV * (1.0 + dies.normal(0.0, UNIT_SIGMA))

        # offsets across and beyond the trim range, or near a tie at one trial code, where the
        # noise draws decide the bit and a vote taken from the wrong clock edge shows
        if dies.random() < TIE_SHARE:
            code = int(dies.integers(1, 2 ** BITS))
            trimmed = Comparator(0.0, tuple(weights), rounding).threshold(code)
            offset = float(dies.normal(0.0, TIE_SIGMAS * NOISE_MV)) - trimmed
        else:
            span = OFFSET_SPAN * MID_CODE * STEP_MV
            offset = float(dies.uniform(-span, span))

        case = Case(offset, tuple(float(weight) for weight in weights), float(rounding),
                    counted.normal(0.0, NOISE_MV, (BITS, VOTES)),
                    uncounted.normal(0.0, NOISE_MV, UNCOUNTED))

        # mid-search reset, clear of the clock edges by 0.5 ns
        if resets.random() < RESET_SHARE:
            case.reset_edge = int(resets.integers(1, DONE_EDGE))
            phase = int(resets.integers(500, 18500))
            case.reset_phase_ps = phase if phase < 9500 else phase + 1000
            case.reset_hold = int(resets.integers(1, 5))

        case.code = int(search(case.comparator(), noise_mv=case.counted_mv))
        case.saturation = saturation(case)
        if case.saturation >= 0 and case.code != case.saturation:
            raise RuntimeError(f"offset {offset} mV beyond the trim range ends on code {case.code}")
        cases.append(case)
    return cases


def write_cases(path, cases):
    def numbers(values):
        return " ".join(repr(float(value)) for value in values)

    lines = [f"{HEADER} {len(cases)} {COUNTED} {UNCOUNTED}"]
    for index, case in enumerate(cases):
        lines.append(f"case {index} saturation {case.saturation} reset {case.reset_edge} "
                     f"{case.reset_phase_ps} {case.reset_hold} code {case.code}")
        lines.append(f"die {numbers((case.offset_mv, *case.weights_mv, case.round_mv))}")
        lines.append(f"counted {numbers(np.ravel(case.counted_mv))}")
        lines.append(f"uncounted {numbers(case.uncounted_mv)}")
    lines.append(f"end {len(cases)}")
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


class _Tokens:
    def __init__(self, path, text):
        self.path = path
        self.words = text.split()
        self.position = 0

    def next(self, what):
        if self.position >= len(self.words):
            raise CaseFileError(f"{self.path}: ends where {what} was expected")
        word = self.words[self.position]
        self.position += 1
        return word

    def keyword(self, word):
        found = self.next(repr(word))
        if found != word:
            raise CaseFileError(f"{self.path}: {found!r} where {word!r} was expected")

    def integer(self, what, low, high):
        word = self.next(what)
        try:
            value = int(word)
        except ValueError:
            raise CaseFileError(f"{self.path}: {what} is {word!r}, not an integer") from None
        if not low <= value <= high:
            raise CaseFileError(f"{self.path}: {what} {value} outside {low} to {high}")
        return value

    def real(self, what):
        word = self.next(what)
        try:
            value = float(word)
        except ValueError:
            raise CaseFileError(f"{self.path}: {what} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise CaseFileError(f"{self.path}: {what} is {word!r}")
        return value


def read_cases(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise CaseFileError(f"{path}: {error.strerror}") from None
    tokens = _Tokens(path, text)

    tokens.keyword(HEADER)
    count = tokens.integer("case count", 1, 100000)
    tokens.integer("counted draws", COUNTED, COUNTED)
    tokens.integer("uncounted draws", UNCOUNTED, UNCOUNTED)

    cases = []
    for index in range(count):
        tokens.keyword("case")
        tokens.integer("case index", index, index)
        tokens.keyword("saturation")
        end = tokens.integer(f"saturation of case {index}", -1, 2 ** BITS - 1)
        if end not in (-1, 0, 2 ** BITS - 1):
            raise CaseFileError(f"{path}: saturation of case {index} is {end}")
        tokens.keyword("reset")
        reset_edge = tokens.integer(f"reset edge of case {index}", 0, DONE_EDGE)
        reset_phase = tokens.integer(f"reset phase of case {index}", 0, 19999)
        reset_hold = tokens.integer(f"reset hold of case {index}", 0, 100)
        tokens.keyword("code")
        code = tokens.integer(f"code of case {index}", 0, 2 ** BITS - 1)

        tokens.keyword("die")
        die = [tokens.real(f"die value of case {index}") for _ in range(BITS + 2)]
        tokens.keyword("counted")
        counted = [tokens.real(f"counted draw of case {index}") for _ in range(COUNTED)]
        tokens.keyword("uncounted")
        uncounted = [tokens.real(f"uncounted draw of case {index}") for _ in range(UNCOUNTED)]

        cases.append(Case(die[0], tuple(die[1:BITS + 1]), die[BITS + 1],
                          np.array(counted).reshape(BITS, VOTES), np.array(uncounted),
                          reset_edge, reset_phase, reset_hold, end, code))

    tokens.keyword("end")
    tokens.integer("closing case count", count, count)
    if tokens.position != len(tokens.words):
        raise CaseFileError(f"{path}: {tokens.words[tokens.position]!r} after the closing line")
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path")
    parser.add_argument("--count", type=int, default=CASES)
    arguments = parser.parse_args(argv)

    cases = make_cases(arguments.count)
    write_cases(arguments.path, cases)
    low = sum(case.saturation == 0 for case in cases)
    high = sum(case.saturation == 2 ** BITS - 1 for case in cases)
    resets = sum(case.reset_edge > 0 for case in cases)
    print(f"{len(cases)} cases in {arguments.path}: {resets} with a mid-search reset, "
          f"{low} beyond the end at code 0, {high} beyond the end at code 63")
    return 0


if __name__ == "__main__":
    sys.exit(main())
