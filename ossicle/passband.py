"""Passband after trim: trim at 27 C and 1.8 V of the corner's process, then tones at the corner."""

import sys
from pathlib import Path

from . import bench, decks, measure, simulate, trim
from .measure import MeasureError
from .trim import TrimError
from .waveform import WaveformError

ENABLE_AT = 0.1e-6
RELEASE_AT = 4.1e-6
SETTLE = 1.0e-6
REHOLD = 0.5e-6
WINDOW = 1 / bench.TONE_HZ
READY_AT = RELEASE_AT + SETTLE

# one run at the corner in three parts: the 1 MHz tones, the HD3 tone and the 2 MHz tones. Each part's
# tones start at its hold release, so the gates are released with the input at zero, and stop during
# the short hold that starts the next part, which clears the gates and the history capacitor.
HD3_RELEASE_AT = READY_AT + WINDOW + REHOLD
HD3_AT = HD3_RELEASE_AT + SETTLE
RANGE_AT = HD3_AT + WINDOW
TONES_2M_RELEASE_AT = RANGE_AT + REHOLD
TONES_2M_AT = TONES_2M_RELEASE_AT + SETTLE
STOP = TONES_2M_AT + WINDOW + 20e-9
HOLDS = [(0, 1), (RELEASE_AT, 0), (READY_AT + WINDOW, 1), (HD3_RELEASE_AT, 0), (RANGE_AT, 1),
         (TONES_2M_RELEASE_AT, 0)]
WINDOWS = [(READY_AT, READY_AT + WINDOW), (HD3_AT, HD3_AT + WINDOW), (TONES_2M_AT, TONES_2M_AT + WINDOW)]

# the trim runs at 27 C, where the bias and the sense-capacitor precharge settle within 2.5 us of en at
# tt (4.5 us only at -40 C), so their hold is a microsecond shorter
TRIM_RELEASE_AT = 3.1e-6
TRIM_READY_AT = TRIM_RELEASE_AT + SETTLE
TRIM_STOP = TRIM_READY_AT + WINDOW + 20e-9
TRIM_PEAK = 10e-3
TONE_PEAK = 1.5e-3
OUTPUT_PEAK = 0.1
TONES_1M = [250e3, 750e3, 1.0e6, 1.25e6, 1.5e6]
TONES_2M = [250e3, 1.5e6, 2.0e6, 2.5e6, 3.0e6]
SAVES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)"]


def trim_deck(name, code):
    return decks.filter_deck(
        f"ossicle-channel passband {name}",
        stop=TRIM_STOP, enable_at=ENABLE_AT, hold=[(0, 1), (TRIM_RELEASE_AT, 0)], codes=[(0, code)],
        range_2m=False, tones=[(bench.TONE_HZ, TRIM_PEAK, TRIM_RELEASE_AT, None)], saves=SAVES, table=name,
        temp=27, vdd=1.8)


def tones_deck(code, hd3_peak):
    tones = [(frequency, TONE_PEAK, RELEASE_AT, READY_AT + WINDOW) for frequency in TONES_1M]
    tones.append((bench.TONE_HZ, hd3_peak, HD3_RELEASE_AT, RANGE_AT))
    tones += [(frequency, TONE_PEAK, TONES_2M_RELEASE_AT, None) for frequency in TONES_2M]
    return decks.filter_deck(
        "ossicle-channel passband tones", stop=STOP, enable_at=ENABLE_AT, hold=HOLDS, codes=[(0, code)],
        range_2m=[(0, 0), (RANGE_AT, 1)], tones=tones, saves=SAVES, table="tones")


def tone_gain(table, frequency, start=READY_AT):
    time = table["time"]
    vin = bench.differential(table, "v(inp)", "v(inn)")
    vout = bench.differential(table, "v(outp)", "v(outn)")
    periods = round(frequency / bench.TONE_HZ)
    return measure.gain_db(time, vin, vout, frequency, start, periods)


def hd3_figures(table):
    output = bench.differential(table, "v(outp)", "v(outn)")
    return {
        "hd3_output_mvpp": 2e3 * measure.amplitude(table["time"], output, bench.TONE_HZ, HD3_AT, 1),
        "hd3_dbc": measure.harmonic_dbc(table["time"], output, bench.TONE_HZ, 3, HD3_AT, 1),
    }


def trim_gain(folder, name, code):
    table = simulate.run(trim_deck(name, code), folder, name, SAVES)
    return tone_gain(table, bench.TONE_HZ, start=TRIM_READY_AT)


def vcm_at_release(table):
    time = table["time"]
    window = bench.period_means(time, table["v(vcm)"], READY_AT, READY_AT + WINDOW)
    released = float(measure.uniform(time, table["v(vcm)"], RELEASE_AT - 4 / bench.CLOCK_HZ, RELEASE_AT, 64)[1].mean())
    return abs(released - float(window.mean()))


def main():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        figures = {}

        # production trim
        nominal = trim_gain(folder, "trim_code8", trim.NOMINAL_CODE)
        predicted = trim.predict(nominal)
        measured = nominal if predicted == trim.NOMINAL_CODE else trim_gain(folder, f"trim_code{predicted}", predicted)
        code, expected = trim.choose(predicted, measured)
        figures.update({"trim_gain_code8_db": nominal, "trim_predicted_code": predicted,
                        "trim_gain_predicted_db": measured, "trim_code": code, "trim_expected_db": expected})

        # tones at the corner
        hd3_peak = OUTPUT_PEAK / 10 ** (expected / 20)
        table = simulate.run(tones_deck(code, hd3_peak), folder, "tones", SAVES)
        for label, tones, start in (("1m", TONES_1M, READY_AT), ("2m", TONES_2M, TONES_2M_AT)):
            gains = [tone_gain(table, frequency, start) for frequency in tones]
            figures[f"gain_{label}_db"] = gains[0]
            figures[f"bw_{label}_mhz"] = measure.bandwidth_first_order(tones, gains) / 1e6
        figures.update(hd3_figures(table))
        figures["cm_error_mv"] = 1e3 * max(bench.cm_error(table, begin, end) for begin, end in WINDOWS)
        figures["vcm_release_mv"] = 1e3 * vcm_at_release(table)
        bench.print_figures(figures)
    except (MeasureError, WaveformError, TrimError, OSError) as error:
        print(f"passband: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
