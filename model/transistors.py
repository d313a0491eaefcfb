"""ngspice decks of the comparator core that measure the model's parameters.

Every threshold is found by bisection in one paused and resumed transient:
the input is set 12 ns after a rising clock edge, while the SR stage holds
the last decision, and the decision of the next edge is read 20 ns later.
"""

import os
import re
import subprocess
from pathlib import Path

BITS = 6
VOTES = 8
MAJORITY = 5
PERIOD_NS = 20.0
READ_NS = 12.0
CLOCK_START_NS = 1000.0
SETTLE_EDGES = 2
# A code change that switches the 16- or 32-unit cell pulls the switch drivers' supply vsw down by
# about 0.5 V, and at ss_cold it takes some 150 ns to recover, with the threshold 0.25 mV off
# meanwhile. A threshold is taken only after this many edges at such a code.
LONG_SETTLE_EDGES = 8
LARGE_CELLS = 0b110000
# The logic's trim, round and cal outputs change this long after the clock source's rising edge:
# the falling edge at 10.1 ns, the clock buffer, then d_cosim's 300 ps and the output bridge, so
# that cal crosses mid-supply where the loop bench puts it. The calibration sequence updates the
# code and releases the switches and the rounding unit at this point of the cycle.
LOGIC_UPDATE_NS = 10.6
# a trial preceded by a decision this far on the other side, as in the loop bench
LEAD_MV = 20.0
# the loop bench's threshold search: 8 halvings each way from 6.4 mV, each trial read at the pins
# this long before the core's clock falls
PINS_WINDOW_MV = 6.4
PINS_HALVINGS = 8
PINS_LEAD_NS = 0.3
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""

CIRCUIT = """
* The core comes first, as in the loop bench, because mismatch draws follow the order of
* instances: mismatch sample k is then the loop's die k.
xcore vdd vss inp inn vcm clk cal cal_b t0 t1 t2 t3 t4 t5 rnd outp outn kaytrim_core
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1
cloadp outp vss 10f
cloadn outn vss 10f

* supply and common mode ramp together, as at power-up, after 10 ns at zero
* The delay is needed because a ramp from the first time point stopped one mismatch draw at
* ff_hot with a time step too small at 16 fs.
vsupply vdd_ramp 0 pwl(0 0 10n 0 210n {{vdd}})
vstep vdd vdd_ramp 0
vground vss 0 0
vcmsrc cm_src 0 pwl(0 0 10n 0 210n {{vcm}})
rcm cm_src vcm 1k

* differential input through 1 kohm and the column dac's 1 pF top plates, moved by alter between trials
* rplate shorts each plate while parameters are measured and is opened for calibration, so that
* the inputs float once the input switches release them, as they do after calibration.
vdiffp inp_src cm_src 0
vdiffn cm_src inn_src 0
rinp inp_src inp_dac 1k
rinn inn_src inn_dac 1k
cinp inp_dac inp 1p
cinn inn_dac inn 1p
rplatep inp_dac inp 1
rplaten inn_dac inn 1

* input switches
vcal cal_src 0 0
xcal cal_src vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalb cal_src vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2

vclock clk_src 0 pulse(0 {{vdd}} {start}n 0.2n 0.2n 9.8n 20n)
xclock clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* trim code and rounding unit
{code_sources}

* reltol 3e-4 moved no threshold by more than 0.01 mV against 1e-4 on one draw, in 0.71 of the CPU time
.options reltol=3e-4 vntol=1e-7
.save v(clk) v(outp) v(outn) v(xcore.prep) v(xcore.pren) v(inp) v(inn)
"""

FAILURES = ("Timestep too small", "simulation(s) aborted", "Error:")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def code_sources():
    # all low while the supply ramps, because a high input on an unpowered buffer can stop the
    # transient at its first step; the code is set when the clock starts
    lines = []
    for bit in range(BITS):
        lines.append(f"vbit{bit} bit{bit}_src 0 0")
        lines.append(f"xbit{bit} bit{bit}_src vss vss vdd vdd t{bit} sky130_fd_sc_hd__buf_2")
    lines.append("vround round_src 0 0")
    lines.append("xround round_src vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


class Program:
    """Control lines of one paused transient, written one step at a time."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.lines = []
        self.printed = []
        self.timed = []
        self.edges = 0
        self.phase_ns = READ_NS
        # the code that the sources hold, None while it is held in a control variable
        self.code = 0

    def emit(self, *lines):
        self.lines.extend(lines)

    def start(self):
        first = CLOCK_START_NS + READ_NS
        self.emit("let edge = 0",
                  f"let stop_time = {first}n",
                  "stop when time > $&stop_time",
                  "tran")
        self.tran_line = len(self.lines) - 1
        self.set_code(1 << (BITS - 1))

    def advance(self, edges=1, phase_ns=READ_NS):
        """Runs past this many rising clock edges and stops phase_ns after the last."""
        if edges < 1 and phase_ns <= self.phase_ns:
            raise ValueError("a stop must lie after the last one")
        self.edges += edges
        self.phase_ns = phase_ns
        self.emit(f"let edge = edge + {edges}",
                  f"let stop_time = {CLOCK_START_NS + phase_ns}n + edge * {PERIOD_NS}n",
                  "delete all",
                  "stop when time > $&stop_time",
                  "resume")

    def apply(self, volts):
        # half of the difference on each side, about the common mode
        self.emit(f"let half = ({volts}) / 2",
                  "alter vdiffp dc = $&half",
                  "alter vdiffn dc = $&half")

    def read(self, name):
        self.emit("let last = length(time) - 1",
                  f"let {name} = v(outp)[last] gt v(outn)[last]")

    def set_code(self, code, rounding=True):
        for bit in range(BITS):
            level = self.vdd if code >> bit & 1 else 0.0
            self.emit(f"alter vbit{bit} dc = {level}")
        self.emit(f"alter vround dc = {self.vdd if rounding else 0.0}")
        large = self.code is None or (self.code ^ code) & LARGE_CELLS
        self.code = code
        self.advance(LONG_SETTLE_EDGES if large else SETTLE_EDGES)

    def set_code_from(self, variable, rounding=True, settle=SETTLE_EDGES):
        # code held in a control variable, for the transistors' own search
        self.code = None
        for bit in range(BITS):
            self.emit(f"let level = {self.vdd} * (floor({variable} / {1 << bit}) - 2 * floor({variable} / {2 << bit}))",
                      f"alter vbit{bit} dc = $&level")
        self.emit(f"alter vround dc = {self.vdd if rounding else 0.0}")
        if settle:
            self.advance(settle)

    def short_inputs(self):
        # plates floating, inputs shorted to vcm by the switches
        self.apply("0")
        self.emit("alter rplatep = 1e12", "alter rplaten = 1e12", f"alter vcal dc = {self.vdd}")

    def release(self):
        # the rounding unit and the input switches together, one cycle after the last code change,
        # as the logic releases them with done
        self.advance(1, LOGIC_UPDATE_NS)
        self.emit("alter vround dc = 0", "alter vcal dc = 0")
        self.advance(SETTLE_EDGES)

    def read_pins(self, name):
        # Differential input in V at the core's pins, in the evaluation phase of the decision just
        # read. Before the rising edge the floating inputs still ring from the alter's step.
        self.emit(f"let trial_start = stop_time - {PERIOD_NS}n",
                  f"meas tran clock_fall when v(clk)={self.vdd / 2} fall=1 td=$&trial_start",
                  f"let sample_at = clock_fall - {PINS_LEAD_NS}n",
                  "meas tran pin_p find v(inp) at=$&sample_at",
                  "meas tran pin_n find v(inn) at=$&sample_at",
                  f"let {name} = pin_p - pin_n")

    def bisect(self, name, center, half_window_mv, halvings, lead=None):
        """Threshold in mV into name, with name_edge set when it hits the window's edge.

        With lead "low" or "high" every trial follows a decision LEAD_MV below or above it, so that
        the latch's memory of the last decision is the same at every trial. Without it a trial
        follows the previous one, whose decision leads the search once the window is narrower
        than the memory."""
        self.emit(f"let low = ({center}) / 1000 - {half_window_mv * 1e-3}",
                  f"let high = ({center}) / 1000 + {half_window_mv * 1e-3}",
                  "let low_start = low",
                  "let high_start = high",
                  f"repeat {halvings}",
                  "let middle = (low + high) / 2")
        cycles = 1
        if lead is not None:
            sign = {"low": "-", "high": "+"}[lead]
            self.apply(f"middle {sign} {LEAD_MV * 1e-3}")
            self.advance()
            cycles = 2
        self.apply("middle")
        self.advance()
        self.edges += cycles * (halvings - 1)
        self.read("above")
        self.emit("if above",
                  "let high = middle",
                  "else",
                  "let low = middle",
                  "end",
                  "end",
                  f"let {name} = 1000 * (low + high) / 2",
                  f"let {name}_edge = ((high_start - high) lt 1e-12) + ((low - low_start) lt 1e-12)")
        self.printed += [name, f"{name}_edge"]

    def calibrate(self):
        """Calibration as the logic runs it, from code 32 with the input switches closed.

        The switches hold both inputs on the common mode through the search, with the plates
        floating. Each bit is set, one decision is discarded and eight are counted, and five or
        more high keep it. The code changes LOGIC_UPDATE_NS after a rising edge, and one cycle
        after the last change the rounding unit and the switches are released. The code ends in
        the control variable code, each trial in search<k>_code, search<k>_votes and
        search<k>_high."""
        self.short_inputs()
        self.set_code(1 << (BITS - 1))
        self.emit(f"let code = {1 << (BITS - 1)}")
        for trial, bit in enumerate(reversed(range(BITS))):
            self.emit(f"let search{trial}_code = code", "let votes = 0")
            self.advance(1, LOGIC_UPDATE_NS)
            self.emit(f"repeat {VOTES}")
            self.advance(1, LOGIC_UPDATE_NS)
            self.edges += VOTES - 1
            self.read("vote")
            self.emit("let votes = votes + vote",
                      "end",
                      f"let search{trial}_votes = votes",
                      f"let search{trial}_high = votes ge {MAJORITY}",
                      f"let code = code - {1 << bit} * (1 - search{trial}_high)")
            if bit:
                self.emit(f"let code = code + {1 << (bit - 1)}")
            self.set_code_from("code", settle=0)
            self.printed += [f"search{trial}_code", f"search{trial}_votes", f"search{trial}_high"]
        self.emit("let final_code = code")
        self.printed.append("final_code")
        self.release()

    def pins_threshold(self, name):
        """Threshold at the core's pins on the floating plates as the loop bench finds it, in mV
        into name.

        Two bisections of the level at the column dac take turns, one whose trials follow a level
        LEAD_MV below zero and one whose trials follow a level LEAD_MV above. Each trial's bound
        is kept as the differential input at the pins in its evaluation phase, and the threshold
        is the mean of the two. name_up and name_down hold the two, name_edge is set when either
        hits its window's edge."""
        window = PINS_WINDOW_MV * 1e-3
        self.emit(f"let up_low = {-window}", f"let up_high = {window}",
                  f"let down_low = {-window}", f"let down_high = {window}",
                  "let up_low_pins = up_low", "let up_high_pins = up_high",
                  "let down_low_pins = down_low", "let down_high_pins = down_high",
                  "let trial = 0",
                  f"repeat {2 * PINS_HALVINGS}",
                  "let direction = trial - 2 * floor(trial / 2)",
                  "if direction = 0",
                  "let level = (up_low + up_high) / 2",
                  f"let before = {-LEAD_MV * 1e-3}",
                  "else",
                  "let level = (down_low + down_high) / 2",
                  f"let before = {LEAD_MV * 1e-3}",
                  "end")
        self.apply("before")
        self.advance()
        self.apply("level")
        self.advance()
        self.edges += 2 * (2 * PINS_HALVINGS - 1)
        self.read("above")
        self.read_pins("pins")
        self.emit("if direction = 0",
                  "if above", "let up_high = level", "let up_high_pins = pins",
                  "else", "let up_low = level", "let up_low_pins = pins", "end",
                  "else",
                  "if above", "let down_high = level", "let down_high_pins = pins",
                  "else", "let down_low = level", "let down_low_pins = pins", "end",
                  "end",
                  "let trial = trial + 1",
                  "end",
                  f"let {name}_up = 500 * (up_low_pins + up_high_pins)",
                  f"let {name}_down = 500 * (down_low_pins + down_high_pins)",
                  f"let {name} = ({name}_up + {name}_down) / 2",
                  f"let {name}_edge = (up_high gt {window * 0.999}) + (up_low lt {-window * 0.999})"
                  f" + (down_high gt {window * 0.999}) + (down_low lt {-window * 0.999})")
        self.apply("0")
        self.printed += [name, f"{name}_up", f"{name}_down", f"{name}_edge"]

    def decide(self, name, volts=0.0):
        self.apply(volts)
        self.advance()
        self.read(name)

    def time_decision(self, name):
        """Clock edge to outp rising at the edge being read next, measured at the end."""
        self.emit(f"let {name}_at = {CLOCK_START_NS - 1.0}n + (edge + 1) * {PERIOD_NS}n")
        self.timed.append(name)

    def sample_preamp(self, name):
        # preamplifier outputs 0.3 ns before the edge being read next
        self.emit(f"let {name}_at = {CLOCK_START_NS - 0.3}n + (edge + 1) * {PERIOD_NS}n")
        self.timed.append("preamp:" + name)

    def finish(self):
        # the run ends 2 ns after the last read
        end = CLOCK_START_NS + self.phase_ns + self.edges * PERIOD_NS + 2.0
        self.lines[self.tran_line] = f"tran 0.1n {end}n 0 1n"
        self.emit("delete all", "resume")
        half = self.vdd / 2
        for entry in self.timed:
            if entry.startswith("preamp:"):
                name = entry.split(":", 1)[1]
                self.emit("let preamp_out = v(xcore.prep) - v(xcore.pren)",
                          f"meas tran {name}_v find preamp_out at=$&{name}_at",
                          f"let {name} = {name}_v")
            else:
                self.emit(f"meas tran {entry}_s trig v(clk) val={half} rise=1 td=$&{entry}_at"
                          f" targ v(outp) val={half} rise=1 td=$&{entry}_at",
                          f"let {entry} = {entry}_s * 1e9")
            self.printed.append(entry.split(":")[-1])
        for name in self.printed:
            self.emit(f"print {name}")


def deck(title, header, netlist, program, vdd):
    body = CIRCUIT.format(start=CLOCK_START_NS, code_sources=code_sources())
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body,
        ".control",
        *program.lines,
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text):
    """Runs one deck in folder and returns its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    for trouble in FAILURES:
        if trouble in output:
            raise SimulationError(f"ngspice reports '{trouble}' in {log}")
    return read_figures(output)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure line: {line.strip()}")
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("missing from the simulation output: " + ", ".join(missing))
    bad = [name for name in names if figures[name] != figures[name]]
    if bad:
        raise SimulationError("not a number in the simulation output: " + ", ".join(bad))
    return [figures[name] for name in names]
