"""Supply ripple at 1 MHz and then 16 MHz at code 8 with a 250 kHz tone passing, in one run."""

import math
import sys
from pathlib import Path

import numpy as np

from . import bench, decks, measure, simulate
from .measure import MeasureError
from .waveform import WaveformError

# tone of 100 mVpp at the output for the nominal 24 dB, as in the steps record
TONE_PEAK = 0.05 / 10 ** (24 / 20)
RIPPLE_PEAK = 10e-3

ENABLE_AT = 0.1e-6
RELEASE_AT = 4.1e-6
SETTLE = 1.0e-6
READY_AT = RELEASE_AT + SETTLE

# One tone period holds whole periods of both ripples, so every read is one tone period long. The
# baseline read comes first, without ripple, because 1 MHz is the tone's fourth harmonic and 16 MHz is
# the rotation rate of the charge-sharing capacitors, and both are on the outputs without any ripple.
WINDOW = 1 / bench.TONE_HZ
BASELINE_AT = READY_AT
LOW_AT = BASELINE_AT + WINDOW
LOW_READ_AT = LOW_AT + SETTLE
HIGH_AT = LOW_READ_AT + WINDOW

# Ripple at the rotation rate is sampled by the refresh at the same phase every cycle, so it moves the
# output common mode by a steady amount that depends on that phase. Three parts, each a quarter period
# later against the clock than the one before, give the part of the shift that follows the phase and the
# part that does not. The shift settles with the refresh, so each part waits 1 us before its read.
HIGH_PERIOD = 1 / 16e6
HIGH_WAIT = 1.0e-6
LAGS = [0, 90, 180]


def high_parts():
    parts = []
    start = HIGH_AT
    for index, lag in enumerate(LAGS):
        stop = start + HIGH_WAIT + WINDOW
        last = index == len(LAGS) - 1
        parts.append((f"16mhz_{lag}", 16e6, start, None if last else stop, start + HIGH_WAIT))
        start = stop + 0.25 * HIGH_PERIOD
    return parts


# label, frequency, start, stop (None to the end), read start
RIPPLES = [("1mhz", 1e6, LOW_AT, HIGH_AT, LOW_READ_AT)] + high_parts()
STOP = RIPPLES[-1][4] + WINDOW + 20e-9
HOLDS = [(0, 1), (RELEASE_AT, 0)]

VCMC = "v(xfilter.xcore.vcmc)"
SAVES = ["v(outp)", "v(outn)", "v(vcm)", "v(vdd)", VCMC]
COLUMNS = ["time"] + SAVES


def ripple_sources():
    """Ripple sources in series under the supply source, each stopped by one of opposite sign."""
    lines = []
    node = "0"
    count = 0
    for _, frequency, start, stop, _ in RIPPLES:
        shapes = [f"sin(0 {RIPPLE_PEAK:.6g} {frequency:.6g} {start:.9g})"]
        if stop is not None:
            periods = (stop - start) * frequency
            if abs(periods - round(periods)) > 1e-6:
                raise MeasureError(f"the {frequency:.6g} Hz ripple must stop after whole periods")
            shapes.append(f"sin(0 {-RIPPLE_PEAK:.6g} {frequency:.6g} {stop:.9g})")
        for shape in shapes:
            top = f"ripple_{count}"
            lines.append(f"vripple_{count} {top} {node} {shape}")
            node = top
            count += 1
    return "\n".join(lines), node


def with_ripple(text):
    """Feed the supply through 1 Ohm from the nominal source on top of the ripple sources."""
    sources, bottom = ripple_sources()
    old = "vsupply vdd 0 {vdd}\n"
    new = f"{sources}\nvsupply supply_source {bottom} {{vdd}}\nrsupply supply_source vdd 1\n"
    if text.count(old) != 1:
        raise MeasureError(f"the deck has no single {old.strip()!r}")
    return text.replace(old, new)


def deck():
    tones = [(bench.TONE_HZ, TONE_PEAK, RELEASE_AT, None)]
    # the clock and logic sources keep the nominal vdd, without ripple, as a quiet board supply would
    text = decks.filter_deck(
        "ossicle-channel ripple", stop=STOP, enable_at=ENABLE_AT, hold=HOLDS, codes=[(0, 8)], range_2m=False,
        tones=tones, saves=SAVES, table="ripple")
    return with_ripple(text)


def check_columns(table):
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"no column {name}")
        if len(table[name]) != len(table["time"]) or not np.all(np.isfinite(table[name])):
            raise MeasureError(f"column {name} is not finite or does not match the time axis")


def window_phasor(time, value, frequency, start):
    """Complex peak amplitude at frequency over one window, which must hold whole periods of it and of the tone."""
    periods = WINDOW * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window does not hold whole periods of {frequency:.6g} Hz")
    return measure.phasor(time, value, frequency, start, round(periods))


def ripple_amplitude(time, value, frequency, start, baseline_at=BASELINE_AT):
    """Peak amplitude at frequency from start, less what the same signal held there before any ripple.

    Both are phasors against absolute time, so a part locked to the clock or the tone cancels in the
    difference whatever its phase."""
    rippled = window_phasor(time, value, frequency, start)
    without = window_phasor(time, value, frequency, baseline_at)
    return abs(rippled - without), abs(without)


def window_mean(time, value, start):
    return float(np.mean(measure.uniform(time, value, start, start + WINDOW, 8192)[1]))


def figures(table):
    check_columns(table)
    time = table["time"]
    output_cm = 0.5 * (table["v(outp)"] + table["v(outn)"])
    output = bench.differential(table, "v(outp)", "v(outn)")
    gate_source = table["v(vdd)"] - table[VCMC]

    tone = measure.amplitude(time, output, bench.TONE_HZ, BASELINE_AT, 1)
    if tone < 10e-3:
        raise MeasureError(f"a tone of {2e3 * tone:.3g} mVpp at the output, where about 100 mVpp was sent")
    result = {"output_mvpp": 2e3 * tone}

    baseline_cm = window_mean(time, output_cm - table["v(vcm)"], BASELINE_AT)
    shifts = {}
    for label, frequency, _, _, read_at in RIPPLES:
        ripple, _ = ripple_amplitude(time, table["v(vdd)"], frequency, read_at)
        if not 0.8 < ripple / RIPPLE_PEAK < 1.2:
            raise MeasureError(f"{ripple * 1e3:.3g} mV of {frequency:.6g} Hz on vdd where "
                               f"{RIPPLE_PEAK * 1e3:.3g} mV was applied")
        cm, cm_baseline = ripple_amplitude(time, output_cm, frequency, read_at)
        shift = window_mean(time, output_cm - table["v(vcm)"], read_at) - baseline_cm
        shifts[label] = shift
        distance, _ = ripple_amplitude(time, output_cm - table["v(vcm)"], frequency, read_at)
        result.update({
            f"supply_{label}_mv": ripple * 1e3,
            f"cm_{label}_mv": cm * 1e3,
            f"cm_{label}_baseline_mv": cm_baseline * 1e3,
            f"cm_from_vcm_{label}_mv": distance * 1e3,
            f"cm_shift_{label}_mv": abs(shift) * 1e3,
            f"differential_{label}_mv": ripple_amplitude(time, output, frequency, read_at)[0] * 1e3,
            f"vcm_{label}_mv": ripple_amplitude(time, table["v(vcm)"], frequency, read_at)[0] * 1e3,
            f"vcmc_gate_source_{label}_mv": ripple_amplitude(time, gate_source, frequency, read_at)[0] * 1e3,
        })
    result.update(phase_figures(*(shifts[f"16mhz_{lag}"] for lag in LAGS)))
    return result


def phase_figures(lag_0, lag_90, lag_180):
    """Steady shifts at three phases a quarter period apart, split into a part that follows the phase and
    one that does not; the worst phase adds the two."""
    fixed = 0.5 * (lag_0 + lag_180)
    following = math.hypot(0.5 * (lag_0 - lag_180), lag_90 - fixed)
    return {
        "cm_shift_16mhz_fixed_mv": abs(fixed) * 1e3,
        "cm_shift_16mhz_phase_mv": following * 1e3,
        "cm_shift_16mhz_worst_phase_mv": (abs(fixed) + following) * 1e3,
    }


def main():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        table = simulate.run(deck(), folder, "ripple", SAVES)
        bench.print_figures(figures(table))
    except (MeasureError, WaveformError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
