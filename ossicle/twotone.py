"""Two-tone intermodulation at code 8, released once with the input at zero and once with the tones on."""

import math
import sys
from pathlib import Path

from . import bench, decks, measure, simulate
from .measure import MeasureError
from .waveform import WaveformError

# 375 kHz and 500 kHz on a 125 kHz grid: third-order products at 250 kHz and 625 kHz, second-order
# products at 125 kHz and 875 kHz, and no harmonic up to the third on any of them
LOW_HZ = 375e3
HIGH_HZ = 500e3
GRID_HZ = 125e3
WINDOW = 1 / GRID_HZ

# each tone 100 mVpp at the output for the nominal 24 dB, 200 mVpp together
TONE_PEAK = 0.05 / 10 ** (24 / 20)

ENABLE_AT = 0.1e-6
RELEASE_AT = 4.1e-6
SETTLE = 1.0e-6
REHOLD = 0.5e-6
QUIET_AT = RELEASE_AT + SETTLE
# the tones run on through the second hold, so the gates are released with them at 202.5 and 270 degrees
SECOND_RELEASE_AT = QUIET_AT + WINDOW + REHOLD
PRESENT_AT = SECOND_RELEASE_AT + SETTLE
STOP = PRESENT_AT + WINDOW + 20e-9
HOLDS = [(0, 1), (RELEASE_AT, 0), (QUIET_AT + WINDOW, 1), (SECOND_RELEASE_AT, 0)]
SAVES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)"]


def deck():
    tones = [(LOW_HZ, TONE_PEAK, RELEASE_AT, None), (HIGH_HZ, TONE_PEAK, RELEASE_AT, None)]
    return decks.filter_deck(
        "ossicle-channel twotone", stop=STOP, enable_at=ENABLE_AT, hold=HOLDS, codes=[(0, 8)],
        range_2m=False, tones=tones, saves=SAVES, table="twotone")


def products(table, start):
    """Tone levels at the output and the intermodulation products against the mean tone, in dBc."""
    time = table["time"]
    output = bench.differential(table, "v(outp)", "v(outn)")

    def level(frequency):
        return measure.amplitude(time, output, frequency, start, round(frequency / GRID_HZ))

    tones = [level(LOW_HZ), level(HIGH_HZ)]
    if min(tones) <= 0:
        raise MeasureError("no tone at the output")
    reference = 0.5 * (tones[0] + tones[1])

    def dbc(frequency):
        return 20 * math.log10(level(frequency) / reference)

    return {
        "output_mvpp": 2e3 * (tones[0] + tones[1]),
        "im3_dbc": max(dbc(2 * LOW_HZ - HIGH_HZ), dbc(2 * HIGH_HZ - LOW_HZ)),
        "im2_dbc": max(dbc(HIGH_HZ - LOW_HZ), dbc(HIGH_HZ + LOW_HZ)),
        "offset_mv": 1e3 * float(bench.period_means(time, output, start, start + WINDOW).mean()),
    }


def main():
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        table = simulate.run(deck(), folder, "twotone", SAVES)
        figures = {}
        for label, start in (("quiet", QUIET_AT), ("present", PRESENT_AT)):
            figures.update({f"{label}_{name}": value for name, value in products(table, start).items()})
        bench.print_figures(figures)
    except (MeasureError, WaveformError, OSError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
