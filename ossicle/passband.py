"""Passband after trim: trim at 27 C and 1.8 V of the corner's process, then tones at the corner."""

import math
import re
import sys
from pathlib import Path

from . import bench, decks, measure, simulate, trim
from .measure import MeasureError
from .trim import TrimError
from .waveform import WaveformError, read_table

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

# The trim runs at 27 C, where the bias and the sense-capacitor precharge settle within 2.5 us of en at
# tt (4.5 us only at -40 C), so its hold is a microsecond shorter. It pauses after reading code 8, sets the
# code that the law predicts on the filter's trim lines under a short hold and reads it, and ends at the
# pause when the law keeps code 8. At the channel's pins a new code needs a new enable (design notes).
TRIM_RELEASE_AT = 3.1e-6
TRIM_READY_AT = TRIM_RELEASE_AT + SETTLE
TRIM_PAUSE_AT = TRIM_READY_AT + WINDOW
TRIM_SECOND_RELEASE_AT = TRIM_PAUSE_AT + REHOLD
TRIM_SECOND_AT = TRIM_SECOND_RELEASE_AT + SETTLE
TRIM_STOP = TRIM_SECOND_AT + WINDOW + 20e-9
TRIM_TEMP = 27
TRIM_VDD = 1.8
TRIM_PEAK = 10e-3
CODE_LINE = re.compile(r"^\* code = (.*)$", re.MULTILINE)

# cold end of the temperature range at the top of the supply range, held at the corner's trim code: the
# 250 kHz gain and output CM of the 2 MHz range after the hold of the tones run
COLD_TEMP = -40
COLD_VDD = 1.98
COLD_STOP = READY_AT + WINDOW + 20e-9

TONE_PEAK = 1.5e-3
TONES_1M = [250e3, 750e3, 1.0e6, 1.25e6, 1.5e6]
TONES_2M = [250e3, 1.5e6, 2.0e6, 2.5e6, 3.0e6]
SAVES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)"]

# the run pauses at the end of the 1 MHz part, reads the 250 kHz gain there and sizes the HD3 tone from it.
# The tone aims 1 % above 200 mVpp, because the gain of the HD3 part differs a little from the 1 MHz part's.
PAUSE_AT = READY_AT + WINDOW
HD3_TONE = len(TONES_1M)
HD3_MIN_MVPP = 200.0
OUTPUT_PEAK = 0.101
GAIN_LINE = re.compile(r"^\* gain_db = (.*)$", re.MULTILINE)
SHELL_UNSAFE = re.compile(r"[^\w./+-]")


def shell_python(name):
    """The interpreter for an ngspice shell line, which strips quotes and takes & as its own."""
    python = sys.executable
    if not python or SHELL_UNSAFE.search(python) or SHELL_UNSAFE.search(name):
        raise MeasureError(f"{python!r} or {name!r} can't be passed on an ngspice shell line")
    return python


def trim_deck(name="trim"):
    """The trim run; its pause writes the script that sets the predicted code and says whether to go on."""
    python = shell_python(name)
    pause = (TRIM_PAUSE_AT, [f"wrdata {name}_part.txt " + " ".join(SAVES),
                             f"shell {python} -m ossicle.passband trim-code {name}_part.txt {name}_code.cir",
                             f"source {name}_code.cir"], "second")
    hold = [(0, 1), (TRIM_RELEASE_AT, 0), (TRIM_PAUSE_AT, 1), (TRIM_SECOND_RELEASE_AT, 0)]
    tones = [(bench.TONE_HZ, TRIM_PEAK, TRIM_RELEASE_AT, TRIM_PAUSE_AT),
             (bench.TONE_HZ, TRIM_PEAK, TRIM_SECOND_RELEASE_AT, None)]
    return decks.filter_deck(
        f"ossicle-channel passband {name}", stop=TRIM_STOP, enable_at=ENABLE_AT, hold=hold,
        codes=[(0, trim.NOMINAL_CODE)], range_2m=False, tones=tones, saves=SAVES, table=name, temp=TRIM_TEMP,
        vdd=TRIM_VDD, pause=pause)


def trim_code_script(table):
    """ngspice script that sets the code the law predicts from code 8's gain, and whether the run goes on."""
    predicted = trim.predict(tone_gain(table, bench.TONE_HZ, TRIM_READY_AT))
    second = int(predicted != trim.NOMINAL_CODE)
    lines = ["*ng_script", f"* code = {predicted}", f"let second = {second}"]
    if second:
        segments = [(0, trim.NOMINAL_CODE), (TRIM_PAUSE_AT, predicted)]
        lines += decks.code_alters(segments, TRIM_VDD)
    return "\n".join(lines) + "\n"


def stated_code(path):
    """The code that a trim run's pause set, as its script states it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the trim run set no code")
    found = CODE_LINE.findall(path.read_text())
    if len(found) != 1 or not found[0].isdigit():
        raise MeasureError(f"{path}: {found!r} where one code was written")
    return int(found[0])


def cold_deck(code):
    return decks.filter_deck(
        "ossicle-channel passband cold", stop=COLD_STOP, enable_at=ENABLE_AT, hold=[(0, 1), (RELEASE_AT, 0)],
        codes=[(0, code)], range_2m=True, tones=[(bench.TONE_HZ, TONE_PEAK, RELEASE_AT, None)], saves=SAVES,
        table="cold", temp=COLD_TEMP, vdd=COLD_VDD)


def cold_figures(table):
    return {"gain_cold_db": tone_gain(table, bench.TONE_HZ, READY_AT),
            "cm_error_cold_mv": 1e3 * bench.cm_error(table, READY_AT, READY_AT + WINDOW)}


def tone_list(hd3_peak):
    tones = [(frequency, TONE_PEAK, RELEASE_AT, READY_AT + WINDOW) for frequency in TONES_1M]
    tones.append((bench.TONE_HZ, hd3_peak, HD3_RELEASE_AT, RANGE_AT))
    tones += [(frequency, TONE_PEAK, TONES_2M_RELEASE_AT, None) for frequency in TONES_2M]
    return tones


def tones_deck(code, name="tones", hd3_peak=None):
    """The tones at the corner; without hd3_peak the HD3 tone starts at zero and is sized at the pause."""
    pause = None
    if hd3_peak is None:
        python = shell_python(name)
        pause = (PAUSE_AT, [f"wrdata {name}_part.txt " + " ".join(SAVES),
                            f"shell {python} -m ossicle.passband hd3-tone {name}_part.txt {name}_hd3.cir",
                            f"source {name}_hd3.cir"])
    return decks.filter_deck(
        f"ossicle-channel passband {name}", stop=STOP, enable_at=ENABLE_AT, hold=HOLDS, codes=[(0, code)],
        range_2m=[(0, 0), (RANGE_AT, 1)], tones=tone_list(hd3_peak or 0.0), saves=SAVES, table=name,
        pause=pause)


def hd3_tone_script(table):
    """ngspice script that sizes the HD3 tone from the 250 kHz gain of the 1 MHz part."""
    gain = tone_gain(table, bench.TONE_HZ, READY_AT)
    peak = OUTPUT_PEAK / 10 ** (gain / 20)
    lines = ["*ng_script", f"* gain_db = {gain!r}", *decks.tone_alters(tone_list(peak), HD3_TONE)]
    return "\n".join(lines) + "\n"


def sizing_gain_text(text, where="the script"):
    """The gain that the HD3 tone of a run was sized from, as its script states it."""
    found = GAIN_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} gain lines where one was written")
    try:
        gain = float(found[0])
    except ValueError:
        raise MeasureError(f"{where}: gain {found[0]!r} is not a number") from None
    if not math.isfinite(gain):
        raise MeasureError(f"{where}: gain is not finite")
    return gain


def sizing_gain(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the HD3 tone was not sized")
    return sizing_gain_text(path.read_text(), path)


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


def check_hd3_swing(figures):
    if not figures["hd3_output_mvpp"] >= HD3_MIN_MVPP:
        raise MeasureError(f"HD3 read at {figures['hd3_output_mvpp']:.4g} mVpp, below {HD3_MIN_MVPP:g} mVpp")


def trim_run(folder, name="trim"):
    """Gain at code 8, the predicted code and its gain, from one trim run."""
    for stale in (folder / f"{name}_part.txt", folder / f"{name}_code.cir"):
        stale.unlink(missing_ok=True)
    table = simulate.run(trim_deck(name), folder, name, SAVES, pauses=1)
    nominal = tone_gain(table, bench.TONE_HZ, TRIM_READY_AT)
    predicted = trim.predict(nominal)
    stated = stated_code(folder / f"{name}_code.cir")
    if stated != predicted:
        raise MeasureError(f"{name}: the pause set code {stated} where the run predicts {predicted}")
    if predicted == trim.NOMINAL_CODE:
        return nominal, predicted, nominal
    return nominal, predicted, tone_gain(table, bench.TONE_HZ, TRIM_SECOND_AT)


def tones_run(folder, code, name):
    """The tones run, checked to have sized its HD3 tone from its own 1 MHz part."""
    for stale in (folder / f"{name}_part.txt", folder / f"{name}_hd3.cir"):
        stale.unlink(missing_ok=True)
    table = simulate.run(tones_deck(code, name), folder, name, SAVES, pauses=1)
    sized = sizing_gain(folder / f"{name}_hd3.cir")
    read = tone_gain(table, bench.TONE_HZ, READY_AT)
    if abs(sized - read) > 1e-6:
        raise MeasureError(f"{name}: HD3 tone sized from {sized:.6g} dB where the run reads {read:.6g} dB")
    return table


def vcm_at_release(table):
    time = table["time"]
    window = bench.period_means(time, table["v(vcm)"], READY_AT, READY_AT + WINDOW)
    released = float(measure.uniform(time, table["v(vcm)"], RELEASE_AT - 4 / bench.CLOCK_HZ, RELEASE_AT, 64)[1].mean())
    return abs(released - float(window.mean()))


def trimmed_tones(folder):
    """Production trim, then the tones run at the chosen code: (trim figures, table of that run)."""
    nominal, predicted, measured = trim_run(folder)
    code, expected = trim.choose(predicted, measured)
    figures = {"trim_gain_code8_db": nominal, "trim_predicted_code": predicted, "trim_gain_predicted_db": measured,
               "trim_code": code, "trim_expected_db": expected}
    return figures, tones_run(folder, code, "tones")


def main(cold_corners=()):
    """The passband at the corner, and the trimmed channel at -40 C and 1.98 V where the corner is listed."""
    try:
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        cold = simulate.environment("SIGNOFF_CORNER") in cold_corners
        figures, table = trimmed_tones(folder)

        # tones at the corner
        for label, tones, start in (("1m", TONES_1M, READY_AT), ("2m", TONES_2M, TONES_2M_AT)):
            gains = [tone_gain(table, frequency, start) for frequency in tones]
            figures[f"gain_{label}_db"] = gains[0]
            figures[f"bw_{label}_mhz"] = measure.bandwidth_first_order(tones, gains) / 1e6
        figures.update(hd3_figures(table))
        figures["cm_error_mv"] = 1e3 * max(bench.cm_error(table, begin, end) for begin, end in WINDOWS)
        figures["vcm_release_mv"] = 1e3 * vcm_at_release(table)
        bench.print_figures(figures)
        check_hd3_swing(figures)

        if cold:
            table = simulate.run(cold_deck(figures["trim_code"]), folder, "cold", SAVES)
            bench.print_figures(cold_figures(table))
    except (MeasureError, WaveformError, TrimError, OSError) as error:
        print(f"passband: {error}", file=sys.stderr)
        return 1
    return 0


def trim_code(part, script):
    """Called by a paused trim run: writes the script that sets the predicted code; no script on failure."""
    try:
        text = trim_code_script(read_table(part, required=SAVES))
    except (MeasureError, WaveformError, TrimError, OSError) as error:
        print(f"passband trim-code: {error}", file=sys.stderr)
        return 1
    Path(script).write_text(text)
    return 0


def hd3_tone(part, script):
    """Called by a paused tones run: writes the script that sizes its HD3 tone; no script on failure."""
    try:
        text = hd3_tone_script(read_table(part, required=SAVES))
    except (MeasureError, WaveformError, OSError) as error:
        print(f"passband hd3-tone: {error}", file=sys.stderr)
        return 1
    Path(script).write_text(text)
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["hd3-tone"] and len(sys.argv) == 4:
        sys.exit(hd3_tone(*sys.argv[2:]))
    if sys.argv[1:2] == ["trim-code"] and len(sys.argv) == 4:
        sys.exit(trim_code(*sys.argv[2:]))
    if sys.argv[1:2] not in ([], ["--cold"]):
        print("usage: python3 -m ossicle.passband [--cold CORNER ... | hd3-tone PART SCRIPT | trim-code PART SCRIPT]",
              file=sys.stderr)
        sys.exit(2)
    sys.exit(main(cold_corners=sys.argv[2:]))
