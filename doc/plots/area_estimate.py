"""Area estimate of the cells that stay schematic, from their device areas.

Each device's footprint is (W + 1) (L + 1) um2, its gate or body with contacts and spacing,
from the netlists in build/netlists. The drawn cells' sign-off areas over their own summed
footprints give layout factors, whose smallest and largest bound the schematic cells' areas. Arguments: the drawn cells' areas in um2,
as NAME=AREA.
"""

import re
import sys
from pathlib import Path

NETLISTS = Path("build/netlists")
SCHEMATIC = ("kaytrim_bias", "kaytrim_trimdac")


def device_area(cell):
    total = 0.0
    for line in (NETLISTS / f"{cell}.spice").read_text().replace("\n+", " ").splitlines():
        if not line.upper().startswith("X"):
            continue
        values = dict(re.findall(r"\b(W|L|mult|m)=([0-9.eE+-]+)", line, re.IGNORECASE))
        values = {key.lower(): float(value) for key, value in values.items()}
        width = re.search(r"res_\w+_po_(\d+)p(\d+)", line)
        if width and "w" not in values:
            values["w"] = float(f"{width.group(1)}.{width.group(2)}")
        if "w" in values and "l" in values:
            total += (values["w"] + 1.0) * (values["l"] + 1.0) * values.get("mult", 1.0) * values.get("m", 1.0)
    if total == 0.0:
        sys.exit(f"no device sizes read from {cell}")
    return total


drawn = dict(argument.split("=") for argument in sys.argv[1:])
if not drawn:
    sys.exit("give the drawn cells' areas as NAME=AREA")
factors = {cell: float(area) / device_area(cell) for cell, area in drawn.items()}
low, high = min(factors.values()), max(factors.values())
for cell, value in factors.items():
    print(f"{cell}: drawn {float(drawn[cell]):.1f} um2, footprints {device_area(cell):.1f} um2, factor {value:.2f}")
for cell in SCHEMATIC:
    print(f"{cell}: footprints {device_area(cell):.1f} um2, estimate {low * device_area(cell):.0f} to "
          f"{high * device_area(cell):.0f} um2 at factors {low:.2f} to {high:.2f}")
