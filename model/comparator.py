"""Behavioural model of the Kaytrim comparator and its calibration search.

Thresholds are input-referred, in mV, and a decision is high when the
differential input lies above the threshold. All parameters come from block
simulations of the same corner and mismatch sample (model/bench.py).
"""

import math
from dataclasses import dataclass, field

import numpy as np

BITS = 6
MID_CODE = 1 << (BITS - 1)
VOTES = 8
MAJORITY = 5


@dataclass
class Comparator:
    offset_mv: float
    weights_mv: tuple
    round_mv: float
    noise_mv: float = 0.0
    supply_mv_per_v: float = 0.0
    decision: "DecisionTime" = None

    def threshold(self, code, rounding=True, supply_step_v=0.0):
        # the offset is taken at code 32 with the rounding unit on, so the
        # msb counts when it is clear and the lower bits when they are set
        level = self.offset_mv
        for bit in range(BITS - 1):
            if code >> bit & 1:
                level += self.weights_mv[bit]
        if not code >> (BITS - 1) & 1:
            level -= self.weights_mv[BITS - 1]
        if not rounding:
            level += self.round_mv
        return level + self.supply_mv_per_v * supply_step_v

    def step_mv(self):
        return (self.weights_mv[BITS - 1] + sum(self.weights_mv[:BITS - 1])) / (2 ** BITS - 1)

    def largest_step_mv(self):
        levels = [self.threshold(code) for code in range(2 ** BITS)]
        return max(b - a for a, b in zip(levels, levels[1:]))


def search(comparator, decide=None, noise_mv=None):
    """Successive approximation over the trim code, as kaytrim_cal runs it.

    The input switches hold both inputs on the common mode through the
    search, so every trial decides on the comparator's own threshold with
    the rounding unit on. decide(code) returns True for a high decision of
    the noiseless comparator; by default it is the model's own level against
    zero. noise_mv, an array of BITS rows (msb trial first) of VOTES draws,
    adds noise to each of the eight decisions of a bit, which then keep the
    bit when five or more are high.
    """
    if decide is None:
        def decide(code):
            return comparator.threshold(code) < 0.0

    code = MID_CODE
    for trial, bit in enumerate(reversed(range(BITS))):
        if noise_mv is None:
            keep = decide(code)
        else:
            level = comparator.threshold(code)
            keep = np.count_nonzero(np.asarray(noise_mv[trial]) > level) >= MAJORITY
        if not keep:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def residual_mv(comparator, code):
    # the threshold at the comparator's inputs once the rounding unit is released
    return comparator.threshold(code, rounding=False)


def worst_residual_mv(comparator, points=4001):
    """Largest residual magnitude, noiseless, over offsets across the trim range.

    The offset at code 32 is swept from where code 63 just cancels it to where
    code 0 does, with each die's own weights.
    """
    low = sum(comparator.weights_mv[:BITS - 1]) - comparator.round_mv
    high = comparator.weights_mv[BITS - 1] - comparator.round_mv
    residuals = []
    for offset in np.linspace(-low, high, points):
        die = Comparator(offset, comparator.weights_mv, comparator.round_mv)
        residuals.append(residual_mv(die, search(die)))
    return abs(worst(residuals))


def worst(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise ValueError("no values to pick the worst of")
    return max(values, key=abs)


@dataclass
class DecisionTime:
    """Clock edge to SR output: t = t0 + tau ln(swing / (gain overdrive))."""
    t0_ns: float
    tau_ns: float
    gain: float
    swing_v: float

    def at(self, overdrive_mv):
        return self.t0_ns + self.tau_ns * math.log(self.swing_v / (self.gain * overdrive_mv * 1e-3))

    @classmethod
    def fit(cls, overdrives_mv, times_ns, gain, swing_v):
        x = np.log(swing_v / (gain * np.asarray(overdrives_mv) * 1e-3))
        tau, t0 = np.polyfit(x, np.asarray(times_ns), 1)
        return cls(float(t0), float(tau), gain, swing_v)


@dataclass
class Population:
    """Residual after calibration with noise, over dies drawn from measured sigmas."""
    nominal: Comparator
    offset_sigma_mv: float
    unit_sigma: float
    draws: int = 100000
    seed: int = 1
    codes: np.ndarray = field(init=False, default=None)
    before_mv: np.ndarray = field(init=False, default=None)
    after_mv: np.ndarray = field(init=False, default=None)

    def run(self):
        rng = np.random.default_rng(self.seed)
        count = self.draws
        units = np.array([1 << bit for bit in range(BITS)], dtype=float)

        # die: offset, cell weights with unit mismatch, rounding unit
        offsets = self.nominal.offset_mv + rng.normal(0.0, self.offset_sigma_mv, count)
        weights = np.asarray(self.nominal.weights_mv) * (
            1.0 + rng.normal(0.0, 1.0, (count, BITS)) * self.unit_sigma / np.sqrt(units))
        rounding = self.nominal.round_mv * (1.0 + rng.normal(0.0, self.unit_sigma, count))

        def threshold(codes, with_round):
            bits = (codes[:, None] >> np.arange(BITS)) & 1
            level = offsets + np.sum(weights[:, :BITS - 1] * bits[:, :BITS - 1], axis=1)
            level -= weights[:, BITS - 1] * (1 - bits[:, BITS - 1])
            return level if with_round else level + rounding

        # search, eight noisy decisions a bit
        codes = np.full(count, MID_CODE, dtype=np.int64)
        for bit in reversed(range(BITS)):
            level = threshold(codes, True)
            noise = rng.normal(0.0, self.nominal.noise_mv, (count, VOTES))
            keep = np.count_nonzero(noise > level[:, None], axis=1) >= MAJORITY
            codes = np.where(keep, codes, codes & ~(1 << bit))
            if bit:
                codes |= 1 << (bit - 1)

        self.codes = codes
        self.before_mv = threshold(np.full(count, MID_CODE, dtype=np.int64), False)
        self.after_mv = threshold(codes, False)
        return self

    def percentile_mv(self, share):
        return float(np.percentile(np.abs(self.after_mv), share))

    def largest_mv(self):
        return float(np.max(np.abs(self.after_mv)))
