"""Start-up of the filter from a fast supply ramp, a slow supply ramp and en, then a kick of the reference."""

import os
import sys
from pathlib import Path

import numpy as np

from . import bench, decks, measure, simulate
from .measure import MeasureError
from .waveform import WaveformError

HOLD_AFTER = 4.5e-6

# Settling is judged on 250 ns means, beside which the steady-state wander of 62.5 ns means
# (2 mV of output CM and 3 % of supply current at fast_hot) is simulator noise at reltol 1e-3.
AVERAGE = 16 / bench.CLOCK_HZ
CURRENT_TOLERANCE = 0.02
BIAS_TOLERANCE = 1e-3
OUTPUT_CM_TOLERANCE = 2e-3

# each run ends one final window after the recovery from hold release, and the enable run then
# takes the kick, whose figures need 17 clock periods of four phases
RECOVERY = 1.5e-6
FINAL = 0.5e-6
KICK_RECORD = 1.25e-6
KICK = "ikick xfilter.xcore.xbias.mirror 0 pulse(0 6u {at:.6g} 100p 100p 10n 1)"
SAVES = ["v(outp)", "v(outn)", "v(vcm)", "v(xfilter.xcore.vbn)", "v(xfilter.xcore.vbp)",
         "v(xfilter.xcore.vgn)", "v(xfilter.xcore.vgp)", "i(vsupply)"]
# one run at a time, because signoff already runs the corners side by side and a loaded machine
# costs more CPU per run
PARALLEL = 1

# settling of bias lines and supply current, not the filter's gain, so the default truncation
# tolerance serves
TRTOL = 7

# name, supply ramp, enable time, kicked
STARTS = [
    ("ramp_slow", 10e-6, None, False),
    ("ramp_fast", 1e-6, None, False),
    ("enable", None, 0.25e-6, True),
]


def schedule(ramp, enable_at, kicked, hold=HOLD_AFTER):
    """Start, hold release, end of the final window, kick time (or None) and stop of one run.

    hold is released as channel_ctrl would release it after en rising with the supply up; en
    tied to a slowly ramping supply would start the count before the bias can settle.
    """
    if (ramp is None) == (enable_at is None):
        raise MeasureError("a run starts from either a supply ramp or en")
    start = 0.0 if enable_at is None else enable_at
    release = (enable_at if ramp is None else ramp) + hold
    final_to = release + RECOVERY + FINAL
    if not kicked:
        return start, release, final_to, None, final_to
    return start, release, final_to, final_to, final_to + KICK_RECORD


def start_settling(table, start, final_from, final_to, span=AVERAGE):
    """Latest settling time of the supply current, bias lines, vcm and output common mode.

    Each signal is averaged over windows of span (whole clock periods), stamped at their ends.
    """
    time = table["time"]
    count = int((final_to - start) / span)
    grid = start + span * (np.arange(count) + 1.0)

    def averaged(values):
        return bench.period_means(time, values, start, start + count * span, span)

    common = 0.5 * (table["v(outp)"] + table["v(outn)"])
    current = averaged(table["i(vsupply)"])
    final_current = float(np.mean(current[grid >= final_from]))
    times = {"supply_current": measure.settling(grid, current, start, final_from, final_to,
                                                CURRENT_TOLERANCE * abs(final_current))}
    for name, values, tolerance in (("vbn", table["v(xfilter.xcore.vbn)"], BIAS_TOLERANCE),
                                    ("vbp", table["v(xfilter.xcore.vbp)"], BIAS_TOLERANCE),
                                    ("vgn", table["v(xfilter.xcore.vgn)"], BIAS_TOLERANCE),
                                    ("vgp", table["v(xfilter.xcore.vgp)"], BIAS_TOLERANCE),
                                    ("vcm", table["v(vcm)"], BIAS_TOLERANCE),
                                    ("output_cm", common, OUTPUT_CM_TOLERANCE)):
        times[name] = measure.settling(grid, averaged(values), start, final_from, final_to, tolerance)
    return times


def kick_figures(table, at, stop):
    """Peak of the vbn excursion after the kick, and the share of it left 1 us later."""
    time = table["time"]
    vbn = table["v(xfilter.xcore.vbn)"]
    period = 4 / bench.CLOCK_HZ
    before = float(np.mean(bench.period_means(time, vbn, at - 8 * period, at, period)))
    count = int((stop - at) / period)
    means = bench.period_means(time, vbn, at, at + count * period, period) - before
    peak = float(np.max(np.abs(means)))
    if peak <= 0:
        raise MeasureError("the kick left no trace on vbn")
    later = abs(float(means[int(1e-6 / period)]))
    return {"kick_vbn_peak_mv": peak * 1e3, "kick_left_after_1us_pct": 100 * later / peak}


def deck(name, ramp, enable_at, kicked):
    _, release, _, kick_at, stop = schedule(ramp, enable_at, kicked)
    extra = KICK.format(at=kick_at) if kicked else ""
    return decks.filter_deck(
        f"ossicle-channel startup {name}",
        stop=stop, enable_at=enable_at or 0.0, hold=[(0, 1), (release, 0)],
        codes=[(0, 8)], range_2m=False, tones=[(250e3, 0.0)], saves=SAVES, table=name,
        extra=extra, ramp=ramp, trtol=TRTOL)


def main():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        runs = {name: deck(name, ramp, enable_at, kicked) for name, ramp, enable_at, kicked in STARTS}
        tables = simulate.run_all(runs, folder, PARALLEL, required=SAVES)
        figures = {}
        worst = 0.0
        unsettled = 0
        for name, ramp, enable_at, kicked in STARTS:
            table = tables[name]
            start, _, final_to, kick_at, stop = schedule(ramp, enable_at, kicked)
            try:
                times = start_settling(table, start, final_to - FINAL, final_to)
                settle = max(times.values())
            except MeasureError:
                # still moving at the end of the record: the record length is a lower bound
                times = {}
                settle = final_to - start
                unsettled += 1
            figures[f"settle_{name}_us"] = settle * 1e6
            for part, value in times.items():
                figures[f"settle_{name}_{part}_us"] = value * 1e6
            worst = max(worst, settle)
            if kicked:
                figures.update(kick_figures(table, kick_at, stop))
        figures["settle_us"] = worst * 1e6
        figures["unsettled_runs"] = unsettled
        bench.print_figures(figures)
    except (MeasureError, WaveformError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
