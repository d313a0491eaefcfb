"""Threshold shift of the ripple bench's lead sweep against the lead of the ripple edge.

The figures are read from each run's run.log, because --samples 0 leaves the ripple row, and with it
every figure, out of spec/values.csv. Arguments: the sweep's --out folder and the picture to write.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ripple_lead")
picture = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/ripple_lead.png")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def thresholds(text):
    table = text[text.index("time            thresholds"):]
    return [float(value) for value in re.findall(r"(?m)^\d+\t\S+\t(\S+)", table)[:25]]


# position j is decided 20 j ns after the segment's clock edge, the rising ripple edge comes p ns after it
rows = []
logs = sorted(run.glob("spec/ripple/*/run.log"))
if not logs:
    sys.exit(f"no run.log under {run}/spec/ripple")
for log in logs:
    text = log.read_text()
    values, levels = figures(text), thresholds(text)
    if len(levels) != 25:
        sys.exit(f"{log}: no thresholds printed")
    for segment in range(4):
        phase = round(values[f"phase_segment{segment}_ns"])
        shifts = [levels[5 * (segment + 1) + position] - levels[position] for position in range(5)]
        after_rise = 0 if phase == 0 else 1
        after_fall = 3 if phase <= 10 else 4
        rows.append((phase, (20 - phase) % 20, (10 - phase) % 20, values[f"shift_segment{segment}_mv"],
                     shifts[after_rise], shifts[after_fall]))
rows.sort()
if [row[0] for row in rows] != list(range(20)):
    sys.exit(f"phases {[row[0] for row in rows]} do not cover 0 to 19 ns once each")

print("phase_ns rise_lead_ns fall_lead_ns shift_mv after_rise_mv after_fall_mv")
for row in rows:
    print("%8d %12d %12d %8.3f %13.3f %13.3f" % (*row[:3], *(round(value, 3) + 0.0 for value in row[3:])))

by_rise = sorted(rows, key=lambda row: row[1])
by_fall = sorted(rows, key=lambda row: row[2])
figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
axes.plot([row[1] for row in by_rise], [row[3] for row in by_rise], "o-", color="black", label="figure, at the rising edge's lead")
axes.plot([row[1] for row in by_rise], [abs(row[4]) for row in by_rise], "s--", color="tab:red", label="decision after the rising edge")
axes.plot([row[2] for row in by_fall], [abs(row[5]) for row in by_fall], "^--", color="tab:blue", label="decision after the falling edge")
axes.set_xlabel("lead of the ripple edge on the rising clock edge (ns)")
axes.set_ylabel("threshold shift (mV)")
axes.set_xticks(range(0, 20, 2))
axes.set_ylim(0, 0.25)
axes.grid(alpha=0.3)
axes.legend(fontsize=7, loc="lower right")
axes.set_title("ripple bench, tt, nominal, extracted core", fontsize=9)
figure.tight_layout()
figure.savefig(picture)
