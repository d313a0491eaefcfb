#!/usr/bin/env python3
"""Start-up bench: the drawn core's bias from a supply ramp, into the core's own loads.

Run by signoff as a command bench, once for each corner and condition. The core comes from the
sign-off's netlist, its flat extraction with the straps, where the preamplifier and the trim dac
share vss with the rest of the core, so their currents are read from their devices: the tail is
the sum of the eight tail units (gate nbias, a side on the tail node), the trim current the sum of
the dac's 64 binary and rounding units (gate ntrim, drain on a cell node). The devices are found by
their nets, because an extracted layout numbers its devices in drawing order.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import UNIT_DRAIN, core_devices  # noqa: E402
from model.transistors import SimulationError, require, run  # noqa: E402

TAIL_UNITS = 8
TRIM_UNITS = 64
TAIL_NODE = "xpre_tail"

# The trapezoidal rule leaves the dac current alternating by a third between time points, which
# made the last sample, taken as the final value, read anywhere in that band; hence gear.
DECK = """kaytrim_core bias start-up from a supply ramp, the core's own loads
.include {header}
.include {netlist}

* supply ramp
vsupply vsrc 0 pwl(0 0 200n {{vdd}})
rsupply vsrc vdd 1
vground vss 0 0

* column dac plates at the common mode through the closed input switches
vcmsrc cmsrc 0 pwl(0 0 200n {{vcm}})
rcm cmsrc vcm 1k
cdacp inp vss 1p
cdacn inn vss 1p
xcal vdd vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xcalb vss vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_2

* trim dac at code 32 with the rounding unit on
xt0 vss vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt1 vss vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt2 vss vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt3 vss vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt4 vss vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt5 vdd vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xround vdd vss vss vdd vdd rnd sky130_fd_sc_hd__buf_2

* latch in reset, clock held low through the macro's clock buffer
xclk vss vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2

xcore vdd vss inp inn vcm clk cal cal_b t0 t1 t2 t3 t4 t5 rnd outp outn kaytrim_core
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__buf_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__buf_1

* absolute temperature, for the design currents
bkelvin kelvin 0 v=temper+273.15

.option method=gear

.control
save {saves} i(vsupply) v(kelvin) v(xcore.xbias_su) v(xcore.xbias_qa) v(xcore.ntrim)
tran 1n 3u
linearize {saves} i(vsupply) v(kelvin) v(xcore.xbias_su) v(xcore.xbias_qa) v(xcore.ntrim)
let itail = {tail_sum}
let itrim = {trim_sum}
let last = length(itail) - 1
let tail_final = itail[last]
let trim_final = itrim[last]

let k = last
while k > 0
  if abs(itail[k] - tail_final) > 0.01 * abs(tail_final)
    break
  end
  let k = k - 1
end
let tail_settle_ns = (time[k] - 200e-9) * 1e9
if tail_settle_ns < 0
  let tail_settle_ns = 0
end

let k = last
while k > 0
  if abs(itrim[k] - trim_final) > 0.01 * abs(trim_final)
    break
  end
  let k = k - 1
end
let trim_settle_ns = (time[k] - 200e-9) * 1e9
if trim_settle_ns < 0
  let trim_settle_ns = 0
end

let settle_ns = tail_settle_ns
if trim_settle_ns > tail_settle_ns
  let settle_ns = trim_settle_ns
end

* settled into the designed state only
* The window is centred on 39.7 uA of tail and {trim_design_ua} uA in the dac's 64 units at 27 C,
* following absolute temperature. The corners at both ends of supply and temperature put the
* currents within 0.73 to 1.28 of those values, and mismatch adds about 15 %, so the window is
* 0.55 to 1.6. The low-current state (tail near 2 uA) and a dead bias fall outside it, and then the
* figure reads as the whole run after the ramp, not settled.
let kelvin_final = v(kelvin)[last]
let tail_design = 39.7e-6 * kelvin_final / 300.15
let trim_design = {trim_design_ua}e-6 * kelvin_final / 300.15
let tail_ratio = tail_final / tail_design
let trim_ratio = trim_final / trim_design
let in_window = (tail_ratio ge 0.55) * (tail_ratio le 1.6) * (trim_ratio ge 0.55) * (trim_ratio le 1.6)

* precharge follower cut off
* A follower MQC left conducting holds ntrim 10 to 50 % high, inside the window, so the run is
* read as settled only with MQC's gate at least 0.3 V below its source. A healthy bias leaves about -0.6 V.
let qa_v = v(xcore.xbias_qa)[last]
let mqc_vgs_v = qa_v - v(xcore.ntrim)[last]
let precharge_off = mqc_vgs_v lt -0.3
if in_window * precharge_off < 0.5
  let settle_ns = (time[last] - 200e-9) * 1e9
end
let tail_ua = tail_final * 1e6
let trim_ua = trim_final * 1e6
let supply_ua = -i(vsupply)[last] * 1e6
let startup_gate_v = v(xcore.xbias_su)[last]
{prints}
.endc
.end
"""

FIGURES = ["settle_ns", "in_window", "precharge_off", "tail_ratio", "trim_ratio", "tail_settle_ns",
           "trim_settle_ns", "tail_ua", "trim_ua", "supply_ua", "startup_gate_v", "qa_v", "mqc_vgs_v"]

# The 64 units carry 11.73 uA at code 32, tt, 1.8 V and 27 C on the extracted core (this bench by
# `signoff sim signoff/kaytrim.toml startup --corner tt --at temp=27 --at vdd=1.8` at commit b55f820). The centre stands 3 % above, where the former bench's centre stood
# against its own figure for the whole dac (14.24 against 13.8 uA).
TRIM_DESIGN_UA = 12.1


def devices(netlist):
    """The tail units and the dac's binary and rounding units of the core's flat extraction."""
    tail, trim = [], []
    for name, drain, gate, source in core_devices(netlist):
        if gate == "nbias" and TAIL_NODE in (drain, source):
            tail.append(name)
        elif gate == "ntrim" and UNIT_DRAIN.match(drain):
            trim.append(name)
    if len(tail) != TAIL_UNITS or len(trim) != TRIM_UNITS:
        raise SimulationError(f"found {len(tail)} tail units and {len(trim)} dac units in {netlist}, "
                              f"not {TAIL_UNITS} and {TRIM_UNITS}")
    return tail, trim


def current(name):
    return f"@m.xcore.{name}.msky130_fd_pr__nfet_01v8[id]"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    tail, trim = devices(netlist)
    names = [current(name) for name in tail + trim]
    text = DECK.format(header=header, netlist=netlist, saves=" ".join(names),
                       tail_sum=" + ".join(current(name) for name in tail),
                       trim_sum=" + ".join(current(name) for name in trim),
                       trim_design_ua=TRIM_DESIGN_UA,
                       prints="\n".join(f"print {name}" for name in FIGURES))
    figures = require(run(folder, "startup", text), FIGURES)
    for name, value in zip(FIGURES, figures):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"startup: {error}")
