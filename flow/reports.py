import re


class ReportError(Exception):
    pass


NUMBER = r"-?\d+(?:\.\d+)?"

DRC_ENTRY = re.compile(r"violation type: \S.*$")
DRC_DETAIL = re.compile(r"\s+(?:srcs|comment):.*$")
DRC_BBOX = re.compile(
    rf"\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\)"
    r" on Layer \S+$"
)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
DRC_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.$")

SLACK_SECTION = re.compile(r"corner (\w+) (max|min)$")
SLACK_HEADER = re.compile(r"Group\s+Slack$")
SLACK_RULE = re.compile(r"-+$")
SLACK_ROW = re.compile(rf"(\S+)\s+({NUMBER})$")

FINISH_TITLE = "finish report_worst_slack"
FINISH_WORST = re.compile(rf"worst slack max ({NUMBER})$")

INSTANCE = re.compile(r"\s*(sky130_fd_sc_hd__\w+)\s+(?:\\\S+|\w+)\s*\(")
CLOCK_GATE = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+$")
LATCH = re.compile(
    r"sky130_fd_sc_hd__(?:dlx[tb][pn]|dlr[tb][pn]|sdlclkp|lpflow_inputisolatch)_\d+$"
)

USAGE_TITLE = re.compile(r"Cell type report:\s+Count\s+Area$")
USAGE_ROW = re.compile(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})$")
PHYSICAL_ONLY = ("Fill cell", "Tap cell")


def route_violations(drc_text, route_log_text):
    # entries of the router's last drc report
    entries = 0
    open_entry = False
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            if open_entry:
                raise ReportError(f"drc report line {number}: entry before the last one ended")
            entries += 1
            open_entry = True
        elif open_entry and DRC_DETAIL.match(line):
            pass
        elif open_entry and DRC_BBOX.match(line):
            open_entry = False
        else:
            raise ReportError(f"drc report line {number}: not understood: {line!r}")
    if open_entry:
        raise ReportError("drc report ends inside an entry")

    # An empty report is also what a router that never wrote one leaves, so the
    # count must match the last one in the router's log.
    lines = [line.strip() for line in route_log_text.splitlines()]
    counts = [match.group(1) for match in map(DRC_COUNT.match, lines) if match]
    if not counts:
        raise ReportError("route log gives no violation count")
    if not any(DRC_DONE.match(line) for line in lines):
        raise ReportError("route log does not show detailed routing complete")
    if int(counts[-1]) != entries:
        raise ReportError(
            f"drc report lists {entries} violations, the route log's last count is {counts[-1]}"
        )
    return entries


def corner_slack(text, corners):
    tables = {}
    section = None
    state = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ended:
            raise ReportError(f"slack report line {number}: text after the end")
        section_match = SLACK_SECTION.match(line)
        row_match = SLACK_ROW.match(line)
        if line == "end":
            ended = True
        elif section_match:
            section = (section_match.group(1), section_match.group(2))
            if section in tables:
                raise ReportError(f"slack report line {number}: {section} given twice")
            tables[section] = []
            state = "header"
        elif state == "header" and SLACK_HEADER.match(line):
            state = "rule"
        elif state == "rule" and SLACK_RULE.match(line):
            state = "rows"
        elif state == "rows" and row_match:
            tables[section].append(float(row_match.group(2)))
        else:
            raise ReportError(f"slack report line {number}: not understood: {line!r}")
    if not ended:
        raise ReportError("slack report has no end line, so it may be cut short")

    # worst path group of each corner and check
    worst = {}
    for corner in corners:
        for delay in ("max", "min"):
            rows = tables.get((corner, delay))
            if not rows:
                raise ReportError(f"slack report has no {delay} paths at corner {corner}")
            worst[(corner, delay)] = min(rows)
    extra = set(tables) - set(worst)
    if extra:
        raise ReportError(f"slack report has sections not asked for: {sorted(extra)}")
    return worst


def finish_worst_setup(text):
    lines = [line.strip() for line in text.splitlines()]
    if FINISH_TITLE not in lines:
        raise ReportError("final report has no worst slack section")
    slack = None
    for line in lines[lines.index(FINISH_TITLE) + 1:]:
        match = FINISH_WORST.match(line)
        if match and slack is None:
            slack = float(match.group(1))
        elif line.startswith("====="):
            if slack is None:
                raise ReportError("final report's worst slack section has no max slack")
            return slack
        elif line and not line.startswith("-----"):
            raise ReportError(f"final report's worst slack section not understood: {line!r}")
    raise ReportError("final report ends inside the worst slack section")


def netlist_cells(text):
    if not re.search(r"^module \w+", text, re.MULTILINE):
        raise ReportError("netlist has no module")
    if not re.search(r"^endmodule\s*$", text, re.MULTILINE):
        raise ReportError("netlist has no endmodule, so it may be cut short")
    counts = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if not counts:
        raise ReportError("netlist instantiates no kit cell")
    return counts


def check_clock_gate(counts):
    gates = sum(count for cell, count in counts.items() if CLOCK_GATE.match(cell))
    if gates != 1:
        raise ReportError(f"netlist has {gates} dlclkp cells, not exactly one")
    latches = sorted(cell for cell in counts if LATCH.match(cell))
    if latches:
        raise ReportError(f"netlist has latch cells: {', '.join(latches)}")


def cell_usage(text):
    lines = text.splitlines()
    titles = [index for index, line in enumerate(lines) if USAGE_TITLE.match(line.strip())]
    if not titles:
        raise ReportError("log has no cell type report")

    # logic only, fill and tap cells left out
    count = 0
    area = 0.0
    rows = []
    for line in lines[titles[-1] + 1:]:
        match = USAGE_ROW.match(line)
        if not match:
            raise ReportError(f"cell type report row not understood: {line!r}")
        name, number, size = match.group(1), int(match.group(2)), float(match.group(3))
        if name == "Total":
            if sum(rows) != number:
                raise ReportError(f"cell type report rows add up to {sum(rows)}, not {number}")
            return count, area
        rows.append(number)
        if name not in PHYSICAL_ONLY:
            count += number
            area += size
    raise ReportError("cell type report has no total row")
