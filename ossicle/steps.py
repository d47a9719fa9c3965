"""Input common-mode step and supply step at code 8 with a 250 kHz tone passing, in one run."""

import sys
from pathlib import Path

import numpy as np

from . import bench, decks, measure, simulate
from .measure import MeasureError
from .waveform import WaveformError

# tone of 100 mVpp at the output for the nominal 24 dB, and the steps
TONE_PEAK = 0.05 / 10 ** (24 / 20)
CM_STEP = 20e-3
SUPPLY_STEP = -50e-3
STEP_EDGE = 1e-9

# first part
ENABLE_AT = 0.1e-6
RELEASE_AT = 4.1e-6
SETTLE = 1.0e-6
WINDOW = 1 / bench.TONE_HZ
READY_AT = RELEASE_AT + SETTLE

# Every read is one tone period. The gain needs whole periods and one is enough, and the slow part of
# each step's error decays with the gate-bias time constant (about 0.6 ms at tt), so a second period
# would read nearly the same level at 40 to 60 CPU seconds a microsecond.
CM_STEP_AT = READY_AT + WINDOW
REHOLD_AT = CM_STEP_AT + WINDOW

# The first step's error outlasts the run, so a second hold clears it. The input returns once the gates
# are tied to their bias lines and the tone restarts at the release, so the supply part starts as the
# first did and the baseline read serves both steps. A 0.5 us hold with the return at its middle left
# the output CM 90 mV below vcm at release at tt.
REHOLD = 2.0e-6
CM_RETURN_AT = REHOLD_AT + 0.25e-6
SECOND_RELEASE_AT = REHOLD_AT + REHOLD
SUPPLY_STEP_AT = SECOND_RELEASE_AT + SETTLE
STOP = SUPPLY_STEP_AT + WINDOW + 20e-9
HOLDS = [(0, 1), (RELEASE_AT, 0), (REHOLD_AT, 1), (SECOND_RELEASE_AT, 0)]

# output common mode just before the supply step, to show that the hold cleared the first step
BEFORE = 4 * 4 / bench.CLOCK_HZ

SAVES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)", "v(vdd)"]
COLUMNS = ["time"] + SAVES


def step_pwl(start, steps):
    """pwl values from a start level and (time, level) steps, each with the step edge."""
    values = [f"0 {start}"]
    level = start
    for time, new in steps:
        values += [f"{time:.6g} {level}", f"{time + STEP_EDGE:.6g} {new}"]
        level = new
    return " ".join(values)


def with_steps(text):
    """Put the input common-mode source under both tone chains and feed the supply through 1 Ohm."""
    supply = step_pwl("{vdd}", [(SUPPLY_STEP_AT, f"{{vdd{SUPPLY_STEP:+.6g}}}")])
    replacements = [
        ("vsupply vdd 0 {vdd}\n", f"vsupply supply_source 0 pwl({supply})\nrsupply supply_source vdd 1\n"),
        ("vtone_p0 tone_p0 0 ", "vtone_p0 tone_p0 input_step "),
        ("vtone_n0 tone_n0 0 ", "vtone_n0 tone_n0 input_step "),
    ]
    for old, new in replacements:
        if text.count(old) != 1:
            raise MeasureError(f"the deck has no single {old.strip()!r}")
        text = text.replace(old, new)
    return text


def deck():
    tones = [(bench.TONE_HZ, TONE_PEAK, RELEASE_AT, REHOLD_AT), (bench.TONE_HZ, TONE_PEAK, SECOND_RELEASE_AT, None)]
    input_step = step_pwl("0", [(CM_STEP_AT, f"{CM_STEP:.6g}"), (CM_RETURN_AT, "0")])
    # the clock and logic sources keep the nominal vdd as their high level, so after the supply step
    # the inputs they drive sit 50 mV above the supply
    text = decks.filter_deck(
        "ossicle-channel steps", stop=STOP, enable_at=ENABLE_AT, hold=HOLDS, codes=[(0, 8)], range_2m=False,
        tones=tones, saves=SAVES, table="steps", extra=f"vinput_step input_step 0 pwl({input_step})")
    return with_steps(text)


def check_columns(table):
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"no column {name}")
        if len(table[name]) != len(table["time"]) or not np.all(np.isfinite(table[name])):
            raise MeasureError(f"column {name} is not finite or does not match the time axis")


def output_common_mode(table):
    return 0.5 * (table["v(outp)"] + table["v(outn)"]) - table["v(vcm)"]


def cm_reads(table, start, stop):
    """Worst distance of the output common mode from vcm and its signed value in the last period."""
    means = bench.period_means(table["time"], output_common_mode(table), start, stop)
    return float(np.max(np.abs(means))), float(means[-1])


def tone_gain(table, start):
    time = table["time"]
    vin = bench.differential(table, "v(inp)", "v(inn)")
    vout = bench.differential(table, "v(outp)", "v(outn)")
    if measure.amplitude(time, vout, bench.TONE_HZ, start, 1) < 1e-6:
        raise MeasureError(f"no tone at the output from {start * 1e6:.4g} us")
    return measure.gain_db(time, vin, vout, bench.TONE_HZ, start, 1)


def step_size(time, value, step_at):
    """Change of the mean over one four-phase period, from the period before the step to the second after it."""
    period = 4 / bench.CLOCK_HZ
    before = np.mean(measure.uniform(time, value, step_at - period, step_at, 64)[1])
    after = np.mean(measure.uniform(time, value, step_at + period, step_at + 2 * period, 64)[1])
    return float(after - before)


def step_figures(table, label, step_at, source, expected, baseline_gain):
    size = step_size(table["time"], source, step_at)
    if not 0.8 < size / expected < 1.2:
        raise MeasureError(f"{label}: a step of {size * 1e3:.3g} mV at {step_at * 1e6:.4g} us "
                           f"where {expected * 1e3:.3g} mV was applied")
    worst, end = cm_reads(table, step_at, step_at + WINDOW)
    return {
        f"{label}_size_mv": size * 1e3,
        f"{label}_cm_error_mv": worst * 1e3,
        f"{label}_cm_end_mv": end * 1e3,
        f"{label}_gain_shift_db": tone_gain(table, step_at) - baseline_gain,
    }


def figures(table):
    check_columns(table)
    time = table["time"]

    # baseline
    gain = tone_gain(table, READY_AT)
    output = bench.differential(table, "v(outp)", "v(outn)")
    result = {
        "baseline_gain_db": gain,
        "baseline_output_mvpp": 2e3 * measure.amplitude(time, output, bench.TONE_HZ, READY_AT, 1),
        "baseline_cm_error_mv": 1e3 * cm_reads(table, READY_AT, CM_STEP_AT)[0],
    }

    # input common-mode step
    input_cm = 0.5 * (table["v(inp)"] + table["v(inn)"])
    result.update(step_figures(table, "cmstep", CM_STEP_AT, input_cm, CM_STEP, gain))

    # supply step
    result["supply_cm_before_mv"] = 1e3 * cm_reads(table, SUPPLY_STEP_AT - BEFORE, SUPPLY_STEP_AT)[0]
    result.update(step_figures(table, "supply", SUPPLY_STEP_AT, table["v(vdd)"], SUPPLY_STEP, gain))
    return result


def main():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        table = simulate.run(deck(), folder, "steps", SAVES)
        bench.print_figures(figures(table))
    except (MeasureError, WaveformError, OSError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
