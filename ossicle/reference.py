"""Settling of the reference and its bias lines from en, read from the table of the reference bench."""

import sys

import numpy as np

from . import bench, measure
from .measure import MeasureError
from .waveform import WaveformError, read_table

ENABLE_AT = 250e-9
AVERAGE = 16 / bench.CLOCK_HZ
FINAL = 0.5e-6
CURRENT_TOLERANCE = 0.02
VOLTAGE_TOLERANCE = 1e-3

# column, figure name, tolerance relative to the final value or absolute
SIGNALS = [
    ("i(vreference)", "current", CURRENT_TOLERANCE, True),
    ("v(vbn)", "vbn", VOLTAGE_TOLERANCE, False),
    ("v(vbp)", "vbp", VOLTAGE_TOLERANCE, False),
    ("v(vgn)", "vgn", VOLTAGE_TOLERANCE, False),
    ("v(vgp)", "vgp", VOLTAGE_TOLERANCE, False),
    ("v(vcmc_nom)", "vcmc_nom", VOLTAGE_TOLERANCE, False),
    ("v(vcm)", "vcm", VOLTAGE_TOLERANCE, False),
]
START = "v(xbias.start)"


def settling_times(table, start, stop, final=FINAL, span=AVERAGE):
    """Settling time after start of each signal, judged on means over span against its mean over the last final seconds.

    A signal still outside its tolerance in the final window raises MeasureError naming it.
    """
    time = table["time"]
    count = int((stop - start) / span)
    if count * span < final + span:
        raise MeasureError("the record is too short for its final window")
    grid = start + span * (np.arange(count) + 1.0)
    final_from = start + count * span - final
    final_to = start + count * span
    times = {}
    for column, name, tolerance, relative in SIGNALS:
        if column not in table:
            raise MeasureError(f"no column {column}")
        means = bench.period_means(time, table[column], start, final_to, span)
        if relative:
            tolerance *= abs(float(np.mean(means[grid > final_from])))
        try:
            times[name] = measure.settling(grid, means, start, final_from, final_to, tolerance)
        except MeasureError:
            raise MeasureError(f"the reference did not settle: {name} still moves in the last "
                               f"{final * 1e6:.3g} us") from None
    return times


def start_node(table, stop, final=FINAL):
    """Mean of the start-up node over the final window, which is near zero once the kick is off."""
    if START not in table:
        raise MeasureError(f"no column {START}")
    return float(np.mean(measure.uniform(table["time"], table[START], stop - final, stop, 256)[1]))


def main():
    try:
        folder = bench.run_folder()
        table = read_table(folder / "reference.txt", required=["time", START] + [column for column, *_ in SIGNALS])
        stop = float(table["time"][-1])
        times = settling_times(table, ENABLE_AT, stop)
        figures = {f"settle_{name}_us": value * 1e6 for name, value in times.items()}
        figures["settle_us"] = max(times.values()) * 1e6
        figures["start_mv"] = start_node(table, stop) * 1e3
        bench.print_figures(figures)
    except (MeasureError, WaveformError) as error:
        print(f"reference: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
