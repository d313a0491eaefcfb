#!/usr/bin/env python3
"""Calibration logic's self-checking bench and reset test in Icarus, with fresh cases from the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT))

from model import logic_cases  # noqa: E402

BENCHES = Path(__file__).absolute().parent
RTL = [ROOT / "rtl" / "kaytrim_cal.sv", ROOT / "rtl" / "kaytrim_clock_gate.sv"]
TIMEOUT_S = 600
ICARUS_ERROR = re.compile(r"error|fatal|syntax|unable|cannot|not found|sorry", re.IGNORECASE)


class BenchError(Exception):
    pass


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{what}: exit status {result.returncode}\n{output}")
    return output


def compile_bench(source, image):
    output = run(["iverilog", "-g2012", "-o", str(image), str(source), *map(str, RTL)], f"iverilog {source.name}")
    if ICARUS_ERROR.search(output):
        raise BenchError(f"iverilog {source.name}:\n{output}")
    if output.strip():
        print(output.rstrip())


def simulate(image, figure, plusargs=()):
    output = run(["vvp", "-n", str(image), *plusargs], f"vvp {image.name}")
    lines = output.splitlines()
    # the bench's own figure lines are taken out and printed once at the end
    values = [line for line in lines if re.fullmatch(rf"{figure} = \d+", line.strip())]
    for line in lines:
        if ICARUS_ERROR.search(line) and not line.startswith("case "):
            raise BenchError(f"vvp {image.name}: {line}")
    if len(values) != 1:
        raise BenchError(f"vvp {image.name}: {len(values)} lines '{figure} = N' in its output\n{output}")
    if not any("$finish called" in line for line in lines):
        raise BenchError(f"vvp {image.name}: did not reach $finish\n{output}")
    for line in lines:
        if line not in values and "$finish called" not in line:
            print(line)
    return int(values[0].split("=")[1]), lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    case_file = folder / "logic_cases.txt"

    # cases, read back before use
    if case_file.exists():
        case_file.unlink()
    cases = logic_cases.make_cases()
    logic_cases.write_cases(case_file, cases)
    if len(logic_cases.read_cases(case_file)) != len(cases):
        raise BenchError(f"{case_file}: case count differs on reading back")
    print(f"{len(cases)} cases written to {case_file}")

    # self-checking bench
    image = folder / "logic_bench.vvp"
    compile_bench(BENCHES / "logic_bench.sv", image)
    failures, lines = simulate(image, "failures", [f"+cases={case_file}"])
    run_count = [line for line in lines if line.startswith(f"cases: {len(cases)},")]
    if len(run_count) != 1:
        raise BenchError(f"vvp {image.name}: no line 'cases: {len(cases)}, ...', so not every case ran")

    # reset test
    image = folder / "reset_bench.vvp"
    compile_bench(BENCHES / "reset_bench.sv", image)
    unknown, _ = simulate(image, "unknown_outputs")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, logic_cases.CaseFileError, OSError, RuntimeError) as error:
        print(f"logic bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
