"""Passband after trim: trim at 27 C and 1.8 V of the corner's process, then tones at the corner."""

import math
import sys
from pathlib import Path

from . import bench, decks, measure, simulate, trim
from .measure import MeasureError
from .trim import TrimError
from .waveform import WaveformError

ENABLE_AT = 0.1e-6
RELEASE_AT = 4.1e-6
READY_AT = 5.1e-6
PERIODS = 1
STOP = READY_AT + PERIODS / bench.TONE_HZ + 20e-9

# the tones of the 1 MHz run stop at the end of their window, where every one of them completes whole
# periods, and the HD3 tone follows once the pole's transient has died away (about ten time constants)
TONE_START = READY_AT % (1 / bench.TONE_HZ)
SWITCH_AT = READY_AT + PERIODS / bench.TONE_HZ
HD3_AT = SWITCH_AT + 1.5e-6
STOP_1M = HD3_AT + PERIODS / bench.TONE_HZ + 20e-9
# the trim runs at 27 C, where the bias and the sense-capacitor precharge settle within 2.5 us of en at
# tt (4.5 us only at -40 C), so their hold is a microsecond shorter
TRIM_RELEASE_AT = 3.1e-6
TRIM_READY_AT = 4.1e-6
TRIM_STOP = TRIM_READY_AT + PERIODS / bench.TONE_HZ + 20e-9
TRIM_PEAK = 10e-3
TONE_PEAK = 1.5e-3
OUTPUT_PEAK = 0.1
TONES_1M = [250e3, 750e3, 1.0e6, 1.25e6, 1.5e6]
TONES_2M = [250e3, 1.5e6, 2.0e6, 2.5e6, 3.0e6]
SAVES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)"]


def deck(name, code, range_2m, tones, at_trim=False, stop=STOP):
    release = TRIM_RELEASE_AT if at_trim else RELEASE_AT
    return decks.filter_deck(
        f"ossicle-channel passband {name}",
        stop=TRIM_STOP if at_trim else stop, enable_at=ENABLE_AT, hold=[(0, 1), (release, 0)],
        codes=[(0, code)], range_2m=range_2m, tones=tones, saves=SAVES, table=name,
        temp=27 if at_trim else None, vdd=1.8 if at_trim else None)


def tone_gain(table, frequency, start=READY_AT):
    time = table["time"]
    vin = bench.differential(table, "v(inp)", "v(inn)")
    vout = bench.differential(table, "v(outp)", "v(outn)")
    periods = PERIODS * round(frequency / bench.TONE_HZ)
    return measure.gain_db(time, vin, vout, frequency, start, periods)


def hd3_figures(table):
    output = bench.differential(table, "v(outp)", "v(outn)")
    return {
        "hd3_output_mvpp": 2e3 * measure.amplitude(table["time"], output, bench.TONE_HZ, HD3_AT, PERIODS),
        "hd3_dbc": measure.harmonic_dbc(table["time"], output, bench.TONE_HZ, 3, HD3_AT, PERIODS),
    }


def trim_gain(folder, name, code):
    table = simulate.run(deck(name, code, False, [(bench.TONE_HZ, TRIM_PEAK)], at_trim=True), folder, name, SAVES)
    return tone_gain(table, bench.TONE_HZ, start=TRIM_READY_AT)


def vcm_at_release(table):
    time = table["time"]
    window = bench.period_means(time, table["v(vcm)"], READY_AT, STOP - 20e-9)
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
        tones_1m = [(frequency, TONE_PEAK, TONE_START, SWITCH_AT) for frequency in TONES_1M]
        tones_1m.append((bench.TONE_HZ, hd3_peak, SWITCH_AT, None))
        runs = {
            "tones_1m": (False, tones_1m, STOP_1M),
            "tones_2m": (True, [(frequency, TONE_PEAK) for frequency in TONES_2M], STOP),
        }
        # one run at a time, because signoff already runs the corners side by side
        texts = {name: deck(name, code, range_2m, tones, stop=stop) for name, (range_2m, tones, stop) in runs.items()}
        tables = simulate.run_all(texts, folder, 1, required=SAVES)

        for name, label, tones in (("tones_1m", "1m", TONES_1M), ("tones_2m", "2m", TONES_2M)):
            gains = [tone_gain(tables[name], frequency) for frequency in tones]
            figures[f"gain_{label}_db"] = gains[0]
            figures[f"bw_{label}_mhz"] = measure.bandwidth_first_order(tones, gains) / 1e6

        figures.update(hd3_figures(tables["tones_1m"]))

        figures["cm_error_mv"] = 1e3 * max(bench.cm_error(table, READY_AT, table["time"][-1] - 20e-9)
                                           for table in tables.values())
        figures["vcm_release_mv"] = 1e3 * max(vcm_at_release(table) for table in tables.values())
        bench.print_figures(figures)
    except (MeasureError, WaveformError, TrimError, OSError) as error:
        print(f"passband: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
