"""Datasheet plots from the nominal runs of the model and trim benches at tt, ss_cold and ff_hot.

Arguments: the sign-off run's spec folder and the folder for the pictures. Each model run's
command.log has the printed figures, parameters.log the transistors' thresholds, and
population/CORNER/population.npz the model's population. The trim bench's run.log has the threshold excursions
at codes 0 and 63.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.comparator import BITS, Comparator, DecisionTime  # noqa: E402

spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kaytrim/spec")
runs = spec / "model"
out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OVERDRIVES_MV = (0.2, 0.5, 1.0, 2.0, 5.0, 10.0)


def figures(path):
    if not path.exists():
        sys.exit(f"missing {path}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}


printed = {corner: figures(runs / corner / "command.log") for corner in CORNERS}
measured = {corner: figures(runs / corner / "parameters.log") for corner in CORNERS}
ends = {corner: figures(spec / "trim" / corner / "run.log") for corner in CORNERS}


def comparator(corner):
    values = printed[corner]
    return Comparator(values["offset_mv"], tuple(values[f"weight{bit}_mv"] for bit in range(BITS)),
                      values["round_mv"])


# threshold before and after calibration, model population at each corner
figure, (before, after) = plt.subplots(1, 2, figsize=(8, 3.2))
for corner in CORNERS:
    population = np.load(spec / "population" / corner / "population.npz")
    before.hist(population["before_mv"], bins=120, histtype="step", color=COLOURS[corner], label=corner)
    after.hist(population["after_mv"], bins=120, histtype="step", color=COLOURS[corner], label=corner)
before.set_xlabel("threshold before calibration (mV)")
after.set_xlabel("threshold after calibration (mV)")
before.set_ylabel("dies of 100,000")
after.axvline(-1.2, color="grey", linestyle=":")
after.axvline(1.2, color="grey", linestyle=":")
after.legend(fontsize=8)
figure.suptitle("model population with noise, nominal parameters and measured sigmas", fontsize=9)
figure.tight_layout()
figure.savefig(out / "datasheet_threshold.png", dpi=110)
plt.close(figure)

# decision time against overdrive, transistors and model
figure, axes = plt.subplots(figsize=(5, 3.4))
line = np.geomspace(0.1, 20, 100)
for corner in CORNERS:
    values = printed[corner]
    times = [measured[corner][f"decision{index}_ns"] for index in range(len(OVERDRIVES_MV))]
    timing = DecisionTime(values["decision_t0_ns"], values["decision_tau_ns"], values["preamp_gain"],
                          values["decision_swing_v"])
    axes.semilogx(OVERDRIVES_MV, times, "o", color=COLOURS[corner], label=f"{corner} transistors")
    axes.semilogx(line, [timing.at(value) for value in line], "-", color=COLOURS[corner], label=f"{corner} model")
axes.axhline(3.0, color="grey", linestyle=":")
axes.set_xlabel("overdrive (mV)")
axes.set_ylabel("clock edge to SR output (ns)")
axes.legend(fontsize=7, ncol=2)
figure.tight_layout()
figure.savefig(out / "datasheet_decision.png", dpi=110)
plt.close(figure)

# trim transfer, rounding unit on as during the search
figure, axes = plt.subplots(figsize=(5, 3.4))
codes = np.arange(2 ** BITS)
for corner in CORNERS:
    die = comparator(corner)
    axes.plot(codes, [die.threshold(code) for code in codes], "-", color=COLOURS[corner], label=f"{corner} model")
    points = [code for code in (31, 32, 33, 34, 36, 40, 48) if f"th{code}" in measured[corner]]
    axes.plot(points, [measured[corner][f"th{code}"] for code in points], "o", color=COLOURS[corner],
              label=f"{corner} transistors")
    # the trim bench's ends, taken from its own zero of net trim current at code 31.5
    zero = die.threshold(31) + die.weights_mv[0] / 2
    axes.plot([0, 63], [zero - ends[corner]["lower_mv"], zero + ends[corner]["upper_mv"]], "s",
              color=COLOURS[corner], fillstyle="none", label=f"{corner} trim bench")
axes.set_xlabel("trim code")
axes.set_ylabel("threshold (mV)")
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig(out / "datasheet_trim.png", dpi=110)
plt.close(figure)
