"""Stimulus of the filter benches: supply, clock, enable, hold, code, range and tones."""

import math

from . import simulate
from .measure import MeasureError

CLOCK_PERIOD = 15.625e-9
EDGE = 100e-12


def pwl(name, node, points):
    """A logic source through 1 kOhm stepping to each (time, level) with real edges; level 1 is vdd."""
    def level(value):
        return "{vdd}" if value else "0"

    values = [f"0 {level(points[0][1])}"]
    for (time, new), (_, old) in zip(points[1:], points[:-1]):
        values.append(f"{time:.6g} {level(old)}")
        values.append(f"{time + EDGE:.6g} {level(new)}")
    return f"v{name} {name}_source 0 pwl({' '.join(values)})\nr{name} {name}_source {node} 1k\n"


def code_sources(segments):
    """Trim bits from (time, code) segments."""
    lines = []
    for bit in range(4):
        points = [(time, (code >> bit) & 1) for time, code in segments]
        lines.append(pwl(f"trim{bit}", f"trim{bit}", points))
    return "".join(lines)


def code_alters(segments, vdd):
    """ngspice alter commands that give the trim bit sources the levels of (time, code) segments."""
    lines = []
    for bit in range(4):
        values = [0.0, vdd * ((segments[0][1] >> bit) & 1)]
        for (time, new), (_, old) in zip(segments[1:], segments[:-1]):
            values += [time, vdd * ((old >> bit) & 1), time + EDGE, vdd * ((new >> bit) & 1)]
        lines.append(f"alter @vtrim{bit}[pwl] = [ {_numbers(values)} ]")
    return lines


def tone_elements(tones):
    """Sources of the differential tones, as (tone index, name, nodes, kind, values) a side.

    Each tone is (frequency, differential peak) or (frequency, differential peak, start, stop), with stop
    None for a tone that runs to the end. A tone stops by a second source of opposite sign that starts at
    stop with the tone's own phase there, so the two cancel exactly from stop on. Before its delay
    ngspice holds a sine at its starting value, so a stop off a whole period also takes a pwl source
    that removes that value until stop.
    """
    elements = []
    for side, sign in (("p", 1), ("n", -1)):
        previous = "0"
        count = 0

        def add(index, kind, values):
            nonlocal previous, count
            node = f"tone_{side}{count}"
            elements.append((index, f"vtone_{side}{count}", node, previous, kind, values))
            previous = node
            count += 1

        for index, tone in enumerate(tones):
            frequency, peak = tone[0], tone[1]
            start, stop = (tone[2], tone[3]) if len(tone) == 4 else (0.0, None)
            offset = "{vdd/2}" if count == 0 else 0.0
            add(index, "sin", [offset, sign * peak / 2, frequency, start])
            if stop is None:
                continue
            if stop <= start:
                raise MeasureError(f"a tone of {frequency:.6g} Hz must stop after it starts")
            periods = (stop - start) * frequency
            if abs(periods - round(periods)) < 1e-6:
                add(index, "sin", [0.0, -sign * peak / 2, frequency, stop])
                continue
            phase = 360.0 * (periods % 1.0)
            held = -sign * peak / 2 * math.sin(math.radians(phase))
            add(index, "sin", [0.0, -sign * peak / 2, frequency, stop, 0.0, phase])
            add(index, "pwl", [0.0, -held, stop, -held, stop + EDGE, 0.0])
        elements.append((None, f"rsource_{side}", f"in{side}", previous, "resistor", [500]))
    return elements


def _numbers(values):
    return " ".join(value if isinstance(value, str) else f"{value:.6g}" for value in values)


def tone_sources(tones):
    """Differential tones through 500 Ohm a side (see tone_elements)."""
    lines = []
    for _, name, node, previous, kind, values in tone_elements(tones):
        if kind == "resistor":
            lines.append(f"{name} {previous} {node} {values[0]}\n")
        else:
            lines.append(f"{name} {node} {previous} {kind}({_numbers(values)})\n")
    return "".join(lines)


def tone_alters(tones, index):
    """ngspice alter commands that give every source of tone index the values in tones."""
    lines = []
    for owner, name, _, _, kind, values in tone_elements(tones):
        if owner != index:
            continue
        if any(isinstance(value, str) for value in values):
            raise MeasureError(f"{name} carries the input bias and can't be altered")
        lines.append(f"alter @{name}[{kind}] = [ {_numbers(values)} ]")
    if not lines:
        raise MeasureError(f"there is no tone {index}")
    return lines


def pause_commands(pause):
    """Commands of a pause (time, commands), or (time, commands, vector) where the run resumes only while
    the vector the commands set is non-zero."""
    if pause is None:
        return []
    time, commands, *condition = pause
    resume = [f"if {condition[0]}", "resume", "end"] if condition else ["resume"]
    return [f"stop when time = {time:.6g}", "run", *commands, *resume]


def filter_deck(title, *, stop, enable_at, hold, codes, range_2m, tones, saves, table, extra="", nodeset="",
                temp=None, vdd=None, ramp=None, trtol=3, pause=None):
    """The filter with its stimulus; pause is (time, commands) to run at that time before the run resumes."""
    if ramp is None:
        supply = "vsupply vdd 0 {vdd}"
        enable = pwl("enable", "en", [(0, 0), (enable_at, 1)])
    else:
        # supply ramp through 1 Ohm, and en tied to the supply as a board would tie it
        supply = f"vsupply supply_source 0 pwl(0 0 {ramp:.6g} {{vdd}})\nrsupply supply_source vdd 1"
        enable = "renable vdd en 1k"
    body = [
        title,
        simulate.header(temp=temp, vdd=vdd),
        simulate.netlist(),
        simulate.levels(),
        # trtol 3 reads the gain within 0.01 dB of trtol 0.5, where the default of 7 reads it 0.19 dB low;
        # klu pays for the extra time points
        f".option num_threads=1 klu trtol={trtol:g}",
        supply,
        f"vclock clock_source 0 pulse(0 {{vdd}} {0 if ramp is None else ramp:.6g} 100p 100p 7.7125n 15.625n)",
        "rclock clock_source clk 50",
        enable,
        pwl("hold", "hold", hold),
        pwl("range", "range_q", [(0, int(range_2m))] if isinstance(range_2m, bool) else range_2m),
        code_sources(codes),
        tone_sources(tones),
        "xfilter vdd 0 inp inn outp outn vcm clk en hold range_q trim0 trim1 trim2 trim3 filter",
        "cload_p outp 0 400f",
        "cload_n outn 0 400f",
        extra,
        nodeset,
        ".save " + " ".join(saves),
        f".tran 2n {stop:.6g}",
        ".control",
        *([] if pause else ["run"]),
        "set wr_singlescale",
        "set wr_vecnames",
        *pause_commands(pause),
        f"wrdata {table}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"
