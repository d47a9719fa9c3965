"""Whole channel from enable with channel_ctrl in Icarus, and the supply power of channel_ctrl at transistor level."""

import re
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, simulate
from .measure import MeasureError
from .waveform import WaveformError

STOP = 9.6e-6
LOGIC_ENABLE_AT = 100e-9
LOGIC_FROM = 10 / bench.CLOCK_HZ
LOGIC_TO = 26 / bench.CLOCK_HZ
LOGIC_STOP = LOGIC_TO + 4e-9
VVP = simulate.ROOT / "build" / "rtl" / "channel_ctrl.vvp"
LOGIC_NETLIST = simulate.ROOT / "build" / "rtl" / "channel_ctrl.spice"
CHANNEL = simulate.ROOT / "spice" / "channel.spice"
BUFFER = "sky130_fd_sc_hd__buf_1"
INPUTS = ["clk", "en", "range_2m", "trim0", "trim1", "trim2", "trim3"]
OUTPUTS = ["hold", "ready", "range_q", "trim_q0", "trim_q1", "trim_q2", "trim_q3"]
SAVES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)", "v(ready)", "i(vsupply)",
         "v(xfilter.xcore.vgn)", "v(xfilter.xcore.vgp)",
         "v(xfilter.xcore.xgm.nmos_gate_p)", "v(xfilter.xcore.xgm.nmos_gate_n)",
         "v(xfilter.xcore.xgm.pmos_gate_p)", "v(xfilter.xcore.xgm.pmos_gate_n)"]
GATE_ERRORS = [("gate_error_np", "nmos_gate_p", "vgn"), ("gate_error_nn", "nmos_gate_n", "vgn"),
               ("gate_error_pp", "pmos_gate_p", "vgp"), ("gate_error_pn", "pmos_gate_n", "vgp")]
LOGIC_SAVES = ["i(vlogic)", "v(hold_logic)", "v(ready_logic)", "v(xctrl.count_0)"]

SOURCES = """\
vsupply vdd 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} 0 100p 100p 7.7125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 {enable:.6g} 0 {enable_edge:.6g} {{vdd}})
renable enable_source en 1k
rrange range_2m 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 vdd 1k
"""

# The bridges and d_cosim default to 1 ns. 100 ps in, 100 ps through and 150 ps edges out put hold and
# ready about 0.3 ns after clk, near the kit flops' clock-to-output delay, and give the buffers the edges
# of a kit cell's output rather than a slow ramp that would lengthen their crowbar current.
COSIM = """\
alogic_in [{inputs}] [{digital_inputs}] logic_in
alogic [{digital_inputs}] [{digital_outputs}] channel_ctrl_gates
alogic_out [{digital_outputs}] [{logic_outputs}] logic_out
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=100p fall_delay=100p
.model channel_ctrl_gates d_cosim simulation="ivlng" delay=100p sim_args=["./{vvp}"]
.model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise=150p t_fall=150p
"""


def control_loads(text):
    """The wire loads (name, node, value) that the channel subcircuit puts on the control lines."""
    match = re.search(r"^\.subckt\s+channel\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError("no channel subcircuit")
    loads = re.findall(r"^(c\w+)\s+(\w+)\s+vss\s+(\S+)\s*$", match.group(0), re.MULTILINE | re.IGNORECASE)
    loaded = {node for _, node, _ in loads}
    if missing := [name for name in OUTPUTS if name != "ready" and name not in loaded]:
        raise MeasureError(f"the channel puts no wire load on {', '.join(missing)}")
    return loads


def used_cells(text):
    """Kit cells that a gate netlist instantiates."""
    return sorted(set(re.findall(r"^x\S+\s.*\s(sky130_fd_sc_\w+)\s*$", text, re.MULTILINE | re.IGNORECASE)))


def check_cells(netlist, cells):
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
    if missing := [cell for cell in cells if cell.lower() not in defined]:
        raise MeasureError(f"the sign-off netlist lacks {', '.join(missing)}: list them in the bench's cell")


def buffers():
    """Kit buffers from the logic outputs to the lines of the filter, with the channel's wire loads."""
    lines = [f"xbuffer_{name} {name}_logic 0 0 vdd vdd {name} {BUFFER}" for name in OUTPUTS]
    lines += [f"{name} {node} 0 {value}" for name, node, value in control_loads(CHANNEL.read_text())]
    return "\n".join(lines) + "\n"


def cosim():
    return COSIM.format(inputs=" ".join(INPUTS), digital_inputs=" ".join(f"{name}_d" for name in INPUTS),
                        digital_outputs=" ".join(f"{name}_d" for name in OUTPUTS),
                        logic_outputs=" ".join(f"{name}_logic" for name in OUTPUTS), vvp=VVP.name)


def main_deck():
    netlist = simulate.netlist()
    check_cells(netlist, [BUFFER])
    gate_errors = [f"let {name} = v(xfilter.xcore.xgm.{gate}) - v(xfilter.xcore.{bias})" for name, gate, bias in GATE_ERRORS]
    body = [
        "ossicle-channel function: whole channel from enable, code 8, 1 MHz range, 250 kHz tone read after ready",
        simulate.header(),
        netlist,
        simulate.levels(),
        ".option num_threads=1 klu trtol=3",
        SOURCES.format(enable=200e-9, enable_edge=200.1e-9),
        "vsource_p source_p 0 sin({vdd/2} 2.5m 250k)",
        "vsource_n source_n 0 sin({vdd/2} -2.5m 250k)",
        "rsource_p source_p inp 500",
        "rsource_n source_n inn 500",
        "xfilter vdd 0 inp inn outp outn vcm clk en hold range_q trim_q0 trim_q1 trim_q2 trim_q3 filter",
        cosim(),
        buffers(),
        "cload_p outp 0 400f",
        "cload_n outn 0 400f",
        ".save " + " ".join(SAVES),
        f".tran 2n {STOP:.6g}",
        ".control",
        # any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which multiplies the
        # filter's time points; the bridges put breakpoints at every logic edge, so the filter keeps the
        # truncation tolerance of the other benches
        "set xtrtol=3",
        "run",
        "rusage trantime",
        *gate_errors,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata function.txt " + " ".join(SAVES[:7] + [name for name, _, _ in GATE_ERRORS]),
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def logic_deck():
    netlist = simulate.netlist()
    gates = LOGIC_NETLIST.read_text()
    check_cells(netlist, [BUFFER, *used_cells(gates)])
    body = [
        "ossicle-channel function logic: channel_ctrl at transistor level on its own supply, clocked at 64 MHz",
        simulate.header(),
        netlist,
        gates,
        ".option num_threads=1",
        SOURCES.format(enable=LOGIC_ENABLE_AT, enable_edge=LOGIC_ENABLE_AT + 100e-12),
        "vlogic logic_supply 0 {vdd}",
        "xctrl logic_supply 0 " + " ".join(INPUTS + [f"{name}_logic" for name in OUTPUTS]) + " channel_ctrl",
        buffers(),
        ".save " + " ".join(LOGIC_SAVES),
        f".tran 2n {LOGIC_STOP:.6g}",
        ".control",
        "run",
        "rusage trantime",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata logic.txt " + " ".join(LOGIC_SAVES),
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def logic_power(table, vdd, start=LOGIC_FROM, stop=LOGIC_TO):
    """Mean power that the logic supply delivers while the counter runs, in W.

    After ready the counter stands, so the part of the power that it switches is absent there and
    this figure bounds the logic's share from above.
    """
    if missing := [name for name in ["time", *LOGIC_SAVES] if name not in table]:
        raise MeasureError(f"the logic run lacks {', '.join(missing)}")
    time = table["time"]
    _, samples = measure.uniform(time, table["i(vlogic)"], start, stop, 20000)
    power = -float(np.mean(samples)) * vdd
    if power <= 0:
        raise MeasureError(f"the logic supply takes in {-power * 1e6:.3g} uW")
    if float(np.min(measure.uniform(time, table["v(hold_logic)"], start, stop, 2000)[1])) < vdd / 2:
        raise MeasureError("hold fell in the logic power window")
    periods = round((stop - start) * bench.CLOCK_HZ)
    inside = (time >= start) & (time <= stop)
    high = table["v(xctrl.count_0)"][inside] > vdd / 2
    edges = int(np.count_nonzero(high[1:] & ~high[:-1]))
    if edges < periods // 2 - 1:
        raise MeasureError(f"the counter's lowest bit rose {edges} times in {periods} clocks")
    return power


def run_bench(folder, vdd):
    if not VVP.is_file():
        raise MeasureError(f"{VVP} is missing: run make rtl")
    link = folder / VVP.name
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)

    # one ngspice at a time, the short logic run first
    logic_table = simulate.run(logic_deck(), folder, "logic", LOGIC_SAVES)
    logic = logic_power(logic_table, vdd)
    table = simulate.run(main_deck(), folder, "function", SAVES[:7])

    figures = bench.function_figures(table, vdd)
    figures["logic_power_mw"] = logic * 1e3
    figures["power_mw"] += logic * 1e3
    return figures


def main():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        vdd = float(simulate.environment("SIGNOFF_VDD"))
        bench.print_figures(run_bench(folder, vdd))
    except (MeasureError, WaveformError, OSError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
