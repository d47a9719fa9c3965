"""Start-up of the filter from a fast supply ramp, a slow supply ramp and en, then a kick of the reference."""

import sys
from pathlib import Path

import numpy as np

from . import bench, decks, measure, simulate
from .measure import MeasureError
from .waveform import WaveformError

HOLD_AFTER = 3.5e-6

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

# operating point at the end of a start, at code 8 in the 1 MHz range: supply and reference current
# in A, bias lines in V, from the startup bench on the extracted core of revision 829b24a
OPERATING_POINTS = {
    "tt": {"supply_current": 224e-6, "reference_current": 5.00e-6,
           "vbn": 0.6491, "vbp": 0.6805, "vgn": 0.8018, "vgp": 0.4592},
    "slow_cold": {"supply_current": 192.7e-6, "reference_current": 4.57e-6,
                  "vbn": 0.6930, "vbp": 0.3956, "vgn": 0.7941, "vgp": 0.2170},
    "fast_hot": {"supply_current": 233.1e-6, "reference_current": 5.11e-6,
                 "vbn": 0.6099, "vbp": 0.9575, "vgn": 0.7970, "vgp": 0.7057},
}

# Windows about the operating point. The schematic, which the planted fault runs, sits 8 % below the
# extraction in supply and reference current and 14 mV off in vgn at tt, because Magic counts the MIM
# overlap of Cs_ref as wiring. A reference stuck at zero or in its second state (74 nA) misses them by far.
CURRENT_WINDOW = 0.15
LINE_WINDOW = 30e-3
# vcm is the midpoint of two equal poly legs; the output CM is held to the cm_error limit
VCM_WINDOW = 10e-3
OUTPUT_CM_WINDOW = 40e-3

# The starts must end at one operating point. At trtol 7 the supply current of a run reads up to 3 % off
# its value at trtol 3, and the ramp runs end 1 to 3.4 % above the enable run with the same reference
# current and lines. At slow_cold the output CM still creeps by about 1 mV a microsecond at the end of
# each run.
AGREEMENT = {"supply_current": 0.05, "reference_current": 0.005}
VOLTAGE_AGREEMENT = 2e-3
OUTPUT_CM_AGREEMENT = 10e-3

# a settled reference leaves under 8 % of its kick after 1 us at every corner; one with little phase
# margin rings on
KICK_LEFT_LIMIT_PCT = 20.0
KICK_TRACE = 1e-3

LINES = ["vbn", "vbp", "vgn", "vgp"]
SAVES = ["v(outp)", "v(outn)", "v(vcm)", "v(xfilter.xcore.vbn)", "v(xfilter.xcore.vbp)",
         "v(xfilter.xcore.vgn)", "v(xfilter.xcore.vgp)", "i(vsupply)"]
REFERENCE_PATH = "xfilter.xcore.xbias"
REFERENCE_MODEL = "sky130_fd_pr__pfet_01v8"

# settling of bias lines and supply current, not the filter's gain, so the default truncation
# tolerance serves
TRTOL = 7

# name, supply ramp, enable time, kicked; the fast ramp goes first because it is the shortest run
STARTS = [
    ("ramp_fast", 1e-6, None, False),
    ("ramp_slow", 10e-6, None, False),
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


def reference_diodes(netlist):
    """Saved drain currents of the pMOS diodes that carry the reference current (mirror to vdd in replica_bias)."""
    lines = netlist.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    found = []
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "replica_bias"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(words) < 6:
            continue
        drain, gate, source, body, model = (word.lower() for word in words[1:6])
        if model == REFERENCE_MODEL and gate == "mirror" and {drain, source} == {"mirror", "vdd"}:
            found.append(f"@m.{REFERENCE_PATH}.{keyword}.m{REFERENCE_MODEL}[id]")
    if not found:
        raise MeasureError("the netlist has no pMOS diode on the reference mirror of replica_bias")
    return found


def signals(table, references):
    """Supply current, reference current, bias lines, vcm and output common mode of one run."""
    missing = [column for column in SAVES + references if column.lower() not in table]
    if missing:
        raise MeasureError(f"no column {missing[0]}")
    return {
        "supply_current": -table["i(vsupply)"],
        "reference_current": np.abs(sum(table[column.lower()] for column in references)),
        **{line: table[f"v(xfilter.xcore.{line})"] for line in LINES},
        "vcm": table["v(vcm)"],
        "output_cm": 0.5 * (table["v(outp)"] + table["v(outn)"]),
    }


def tolerance(name, final):
    if name.endswith("current"):
        return CURRENT_TOLERANCE * abs(final)
    return OUTPUT_CM_TOLERANCE if name == "output_cm" else BIAS_TOLERANCE


def start_settling(time, waves, start, final_from, final_to, span=AVERAGE):
    """Settling time after start and final mean of every signal, on means over span (whole clock periods).

    A signal still outside its tolerance in the final window raises MeasureError naming it.
    """
    count = int((final_to - start) / span)
    grid = start + span * (np.arange(count) + 1.0)
    times = {}
    finals = {}
    for name, values in waves.items():
        means = bench.period_means(time, values, start, start + count * span, span)
        finals[name] = float(np.mean(means[grid > final_from]))
        try:
            times[name] = measure.settling(grid, means, start, final_from, final_to, tolerance(name, finals[name]))
        except MeasureError:
            raise MeasureError(f"{name} still moves in the last {(final_to - final_from) * 1e6:.3g} us") from None
    return times, finals


def check_operating_point(finals, point, vdd):
    """Raise MeasureError for each final value outside its window about the operating point."""
    misses = []
    for name in ("supply_current", "reference_current"):
        if abs(finals[name] - point[name]) > CURRENT_WINDOW * abs(point[name]):
            misses.append(f"{name} {finals[name] * 1e6:.4g} uA against {point[name] * 1e6:.4g} uA")
    for name in LINES:
        if abs(finals[name] - point[name]) > LINE_WINDOW:
            misses.append(f"{name} {finals[name]:.4g} V against {point[name]:.4g} V")
    if abs(finals["vcm"] - vdd / 2) > VCM_WINDOW:
        misses.append(f"vcm {finals['vcm']:.4g} V against {vdd / 2:.4g} V")
    if abs(finals["output_cm"] - finals["vcm"]) > OUTPUT_CM_WINDOW:
        misses.append(f"output_cm {finals['output_cm']:.4g} V against vcm {finals['vcm']:.4g} V")
    if misses:
        raise MeasureError("ends off its operating point: " + ", ".join(misses))


def check_agreement(finals_by_run):
    """Raise MeasureError where two starts end further apart than the agreement allows."""
    names = list(finals_by_run)
    misses = []
    for signal in finals_by_run[names[0]]:
        values = [finals_by_run[name][signal] for name in names]
        spread = max(values) - min(values)
        if signal in AGREEMENT:
            limit = AGREEMENT[signal] * max(abs(value) for value in values)
        else:
            limit = OUTPUT_CM_AGREEMENT if signal == "output_cm" else VOLTAGE_AGREEMENT
        if spread > limit:
            low = names[int(np.argmin(values))]
            high = names[int(np.argmax(values))]
            misses.append(f"{signal} {values[names.index(low)]:.5g} in {low} and {values[names.index(high)]:.5g} in {high}")
    if misses:
        raise MeasureError("the starts end apart: " + ", ".join(misses))


def kick_figures(table, at, stop):
    """Peak of the vbn excursion after the kick, and the share of it left 1 us later."""
    time = table["time"]
    vbn = table["v(xfilter.xcore.vbn)"]
    period = 4 / bench.CLOCK_HZ
    before = float(np.mean(bench.period_means(time, vbn, at - 8 * period, at, period)))
    count = int((stop - at) / period)
    means = bench.period_means(time, vbn, at, at + count * period, period) - before
    peak = float(np.max(np.abs(means)))
    if peak < KICK_TRACE:
        raise MeasureError(f"the kick left no trace on vbn: {peak * 1e3:.3g} mV")
    later = abs(float(means[int(1e-6 / period)]))
    return {"kick_vbn_peak_mv": peak * 1e3, "kick_left_after_1us_pct": 100 * later / peak}


def check_kick(figures):
    if figures["kick_left_after_1us_pct"] > KICK_LEFT_LIMIT_PCT:
        raise MeasureError(f"the kick has not decayed: {figures['kick_left_after_1us_pct']:.3g} % of its peak "
                           f"left after 1 us, against {KICK_LEFT_LIMIT_PCT:g} %")


def deck(name, ramp, enable_at, kicked, references):
    _, release, _, kick_at, stop = schedule(ramp, enable_at, kicked)
    extra = KICK.format(at=kick_at) if kicked else ""
    return decks.filter_deck(
        f"ossicle-channel startup {name}",
        stop=stop, enable_at=enable_at or 0.0, hold=[(0, 1), (release, 0)],
        codes=[(0, 8)], range_2m=False, tones=[(250e3, 0.0)], saves=SAVES + references, table=name,
        extra=extra, ramp=ramp, trtol=TRTOL)


def judge(name, table, references, point, vdd, ramp, enable_at, kicked):
    """Figures of one start; MeasureError with its reason where it fails."""
    start, _, final_to, kick_at, stop = schedule(ramp, enable_at, kicked)
    waves = signals(table, references)
    times, finals = start_settling(table["time"], waves, start, final_to - FINAL, final_to)
    check_operating_point(finals, point, vdd)
    figures = {f"settle_{name}_us": max(times.values()) * 1e6}
    figures.update({f"settle_{name}_{part}_us": value * 1e6 for part, value in times.items()})
    if kicked:
        kick = kick_figures(table, kick_at, stop)
        check_kick(kick)
        figures.update(kick)
    return figures, finals


def chosen_starts(argv):
    known = {start[0]: start for start in STARTS}
    if not argv:
        return STARTS
    unknown = [name for name in argv if name not in known]
    if unknown or len(set(argv)) != len(argv):
        raise MeasureError(f"starts are chosen from {', '.join(known)}, each once")
    return [known[name] for name in argv]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = "startup"
    try:
        starts = chosen_starts(argv)
        folder = Path(simulate.environment("SIGNOFF_DIR"))
        corner = simulate.environment("SIGNOFF_CORNER")
        vdd = float(simulate.environment("SIGNOFF_VDD"))
        if corner not in OPERATING_POINTS:
            raise MeasureError(f"no operating point is stated for corner {corner}")
        references = reference_diodes(simulate.netlist())
        figures = {}
        finals_by_run = {}
        for name, ramp, enable_at, kicked in starts:
            table = simulate.run(deck(name, ramp, enable_at, kicked, references), folder, name, SAVES)
            run_figures, finals_by_run[name] = judge(name, table, references, OPERATING_POINTS[corner], vdd,
                                                     ramp, enable_at, kicked)
            figures.update(run_figures)
        name = "startup"
        if len(finals_by_run) > 1:
            check_agreement(finals_by_run)
        last = finals_by_run[starts[-1][0]]
        figures["settle_us"] = max(figures[f"settle_{start[0]}_us"] for start in starts)
        figures["supply_current_ua"] = last["supply_current"] * 1e6
        figures["reference_current_ua"] = last["reference_current"] * 1e6
        figures.update({f"{line}_v": last[line] for line in LINES})
        bench.print_figures(figures)
    except (MeasureError, WaveformError, OSError, ValueError) as error:
        print(f"startup {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
