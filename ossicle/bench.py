"""Figures of the whole-filter benches, read from the tables their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .waveform import WaveformError, read_table

CLOCK_HZ = 64e6
TONE_HZ = 250e3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def differential(table, positive, negative):
    return table[positive] - table[negative]


def period_means(time, value, start, stop, period=4 / CLOCK_HZ):
    """Mean of value over each whole clock period between start and stop."""
    count = int((stop - start) / period)
    if count < 1:
        raise MeasureError("window shorter than one period")
    means = []
    for index in range(count):
        _, samples = measure.uniform(time, value, start + index * period, start + (index + 1) * period, 64)
        means.append(float(np.mean(samples)))
    return np.array(means)


def cm_error(table, start, stop):
    """Largest distance of the period-averaged output common mode from vcm."""
    time = table["time"]
    common = 0.5 * (table["v(outp)"] + table["v(outn)"]) - table["v(vcm)"]
    return float(np.max(np.abs(period_means(time, common, start, stop))))


def function_figures(table, vdd, periods=1):
    time = table["time"]
    ready = measure.crossing(time, table["v(ready)"], vdd / 2, rising=True)
    stop = ready + periods / TONE_HZ
    vin = differential(table, "v(inp)", "v(inn)")
    vout = differential(table, "v(outp)", "v(outn)")
    figures = {
        "ready_us": ready * 1e6,
        "gain_db": measure.gain_db(time, vin, vout, TONE_HZ, ready, periods),
        "power_mw": measure.mean_power(time, table["i(vsupply)"], vdd, ready, stop) * 1e3,
        "cm_error_mv": cm_error(table, ready, stop) * 1e3,
    }
    # the tone rides on every gate, so errors are means over the measured periods. The
    # differential part is the input sample that the coupling capacitors hold at hold release,
    # which decays at the input high-pass corner; the bias error is the common part of each pair.
    pairs = [("gate_error_np", "gate_error_nn"), ("gate_error_pp", "gate_error_pn")]
    if any(name in table for pair in pairs for name in pair):
        bias = []
        held = []
        for first, second in pairs:
            if first not in table or second not in table:
                raise MeasureError(f"gate errors come in pairs: {first} and {second}")
            one = float(np.mean(measure.uniform(time, table[first], ready, stop, 4096)[1]))
            two = float(np.mean(measure.uniform(time, table[second], ready, stop, 4096)[1]))
            bias.append(abs(one + two) / 2)
            held.append(abs(one - two) / 2)
        figures["gate_bias_error_mv"] = max(bias) * 1e3
        figures["gate_held_input_mv"] = max(held) * 1e3
    return figures


def cm_step(table, step_at, stop, tolerance=1e-3):
    """Overshoot in percent and settling time in us of the output common mode after a step at step_at."""
    time = table["time"]
    common = 0.5 * (table["v(outp)"] + table["v(outn)"])
    before = float(np.interp(step_at - 1e-9, time, common))
    after = float(np.interp(step_at + 3e-9, time, common))
    size = after - before
    if abs(size) < 10e-3:
        raise MeasureError(f"no common-mode step at {step_at * 1e6:.3g} us")
    period = 4 / CLOCK_HZ
    start = step_at + 3e-9
    means = period_means(time, common, start, stop, period)
    centres = start + period * (np.arange(len(means)) + 0.5)
    series_time = np.concatenate([[start], centres])
    series = np.concatenate([[after], means])
    overshoot, settle, _ = measure.step_response(series_time, series, start, series_time[-1], tolerance, size)
    return overshoot, (settle + start - step_at) * 1e6, size


def cmstep_figures(table, steps):
    """Worst overshoot and settling over the steps, each given as (name, step time, window end)."""
    figures = {}
    worst_overshoot = 0.0
    worst_settle = 0.0
    for name, step_at, stop in steps:
        overshoot, settle, size = cm_step(table, step_at, stop)
        figures[f"overshoot_{name}_pct"] = overshoot
        figures[f"settle_{name}_us"] = settle
        figures[f"step_{name}_mv"] = abs(size) * 1e3
        worst_overshoot = max(worst_overshoot, overshoot)
        worst_settle = max(worst_settle, settle)
    figures["overshoot_pct"] = worst_overshoot
    figures["settle_us"] = worst_settle
    return figures


def offset_figures(values):
    """Input-referred offset of gm_cell from its output currents at the operating point and at 250 kHz.

    values holds the differential and common-mode output currents at the operating point and the real part
    of the differential output current for 1 V of differential input, each current flowing out of the cell.
    """
    g1 = values["g1"]
    if not g1 > 1e-6:
        raise MeasureError(f"g1 of {g1:.3g} S is not a transconductance; an input or output may be swapped")
    return {
        "offset_mv": values["difference"] / g1 * 1e3,
        "g1_us": g1 * 1e6,
        "cm_current_na": values["common"] * 1e9,
    }


def cm_mismatch_figures(table, start, span=8 * 4 / CLOCK_HZ):
    """Output common mode against vcm, averaged over whole periods from start, signed."""
    time = table["time"]
    common = 0.5 * (table["v(outp)"] + table["v(outn)"]) - table["v(vcm)"]
    return {"cm_error_mv": float(np.mean(period_means(time, common, start, start + span))) * 1e3}


def read_values(path, required):
    """Lines 'name = number' as ngspice prints scalars."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"{path}: not a value in {line!r}") from None
        if not equals or not math.isfinite(value):
            raise MeasureError(f"{path}: not a value in {line!r}")
        values[name.strip().lower()] = value
    for name in required:
        if name not in values:
            raise MeasureError(f"{path}: no value {name}")
    return values


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def cmstep_bench(folder, vdd):
    table = read_table(folder / "cmstep.txt", required=["v(outp)", "v(outn)"])
    return cmstep_figures(table, [("code0", 4e-6, 7e-6), ("code15", 9e-6, 12e-6)])


def offset_bench(folder, vdd):
    return offset_figures(read_values(folder / "offset.txt", ["difference", "common", "g1"]))


def cm_mismatch_bench(folder, vdd):
    table = read_table(folder / "cm_mismatch.txt", required=["v(outp)", "v(outn)", "v(vcm)"])
    return cm_mismatch_figures(table, CM_MISMATCH_START)


# whole periods from 0.5 us after hold release
CM_MISMATCH_START = 3.0e-6
BENCHES = {"cmstep": cmstep_bench, "offset": offset_bench, "cm_mismatch": cm_mismatch_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ossicle.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder = run_folder()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise MeasureError("SIGNOFF_VDD is not set")
        figures = BENCHES[name](folder, vdd)
        print_figures(figures)
    except (MeasureError, WaveformError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
