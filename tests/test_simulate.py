import shutil

import numpy as np
import pytest

from ossicle import decks, simulate
from ossicle.measure import MeasureError


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the simulation tests can't run"


def rc_deck(name, resistance):
    return "\n".join([
        f"rc {name}",
        "vstep in 0 pwl(0 0 1n 1)",
        f"r1 in out {resistance}",
        "c1 out 0 1n",
        ".tran 10n 2u",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("parallel", [1, 2])
def test_every_deck_returns_its_own_table(tmp_path, parallel):
    decks = {"slow": rc_deck("slow", "1k"), "fast": rc_deck("fast", "100"), "mid": rc_deck("mid", "300")}
    tables = simulate.run_all(decks, tmp_path, parallel, required=["v(out)"])
    assert set(tables) == {"slow", "fast", "mid"}
    at_one_tau = {name: float(table["v(out)"][abs(table["time"] - 1e-6).argmin()]) for name, table in tables.items()}
    # 1 us is one tau of the 1 kOhm run and ten of the 100 Ohm run
    assert at_one_tau["slow"] == pytest.approx(0.63, abs=0.02)
    assert at_one_tau["fast"] > 0.99
    assert at_one_tau["slow"] < at_one_tau["mid"] < at_one_tau["fast"]


def test_a_failing_deck_fails(tmp_path):
    decks = {"good": rc_deck("good", "1k"), "bad": "broken\nr1 a\n.tran 1n 1u\n.end\n"}
    with pytest.raises(MeasureError):
        simulate.run_all(decks, tmp_path, 2, required=["v(out)"])


def test_no_slot_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulate.run_all({"good": rc_deck("good", "1k")}, tmp_path, 0)


def tone_deck(name, tones, pause=None):
    """Two tones into an RC load, as the filter benches send them, with an optional pause."""
    lines = [
        f"tones {name}",
        decks.tone_sources(tones),
        "c_p inp 0 1n",
        "c_n inn 0 1n",
        "r_load inp inn 20k",
        ".param vdd=1.8",
        ".tran 10n 24u",
        ".control",
        *([] if pause else ["run"]),
        "set wr_singlescale",
        "set wr_vecnames",
        *decks.pause_commands(pause),
        f"wrdata {name}.txt v(inp) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_altered_tone_after_a_pause_matches_an_uninterrupted_run(tmp_path):
    def tones(peak):
        return [(250e3, 2e-3, 1e-6, 8e-6), (250e3, peak, 10e-6, 15e-6), (1e6, 1e-3, 16e-6, None)]

    script = tmp_path / "sized.cir"
    script.write_text("*ng_script\n" + "\n".join(decks.tone_alters(tones(6e-3), 1)) + "\n")
    paused = simulate.run(tone_deck("paused", tones(0.0), (8e-6, ["source sized.cir"])), tmp_path, "paused",
                          ["v(inp)"], pauses=1)
    plain = simulate.run(tone_deck("plain", tones(6e-3)), tmp_path, "plain", ["v(inp)"])
    assert np.array_equal(paused["time"], plain["time"])
    assert np.max(np.abs(paused["v(inp)"] - plain["v(inp)"])) < 1e-12

    # the altered tone is there at its new size, 0.763 of the source across the load at 250 kHz
    late = (plain["time"] > 13e-6) & (plain["time"] < 15e-6)
    swing = paused["v(inp)"][late] - paused["v(inn)"][late]
    assert np.max(np.abs(swing)) == pytest.approx(6e-3 * 0.763, rel=0.02)


def test_a_pause_that_was_not_set_fails(tmp_path):
    tones = [(250e3, 2e-3, 1e-6, None)]
    with pytest.raises(MeasureError):
        simulate.run(tone_deck("paused", tones, (8e-6, [])), tmp_path, "paused", ["v(inp)"])
    with pytest.raises(MeasureError):
        simulate.run(tone_deck("plain", tones), tmp_path, "plain", ["v(inp)"], pauses=1)


def test_a_missing_script_at_the_pause_fails(tmp_path):
    tones = [(250e3, 2e-3, 1e-6, None)]
    with pytest.raises(MeasureError):
        simulate.run(tone_deck("paused", tones, (8e-6, ["source absent.cir"])), tmp_path, "paused", ["v(inp)"],
                     pauses=1)


PAUSED_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

1 : condition met: stop  when time = 9.1e-06
doAnalyses: pause requested

run simulation interrupted
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def test_check_log_counts_the_pauses():
    simulate.check_log(PAUSED_LOG, "tones", "tones.log", pauses=1)
    stale = PAUSED_LOG.replace("pause requested", "Too many iterations without convergence")
    simulate.check_log(stale, "tones", "tones.log", pauses=1)
    with pytest.raises(MeasureError):
        simulate.check_log(PAUSED_LOG, "tones", "tones.log", pauses=0)
    with pytest.raises(MeasureError):
        simulate.check_log(PAUSED_LOG + PAUSED_LOG, "tones", "tones.log", pauses=1)


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small",
                                  "run simulation interrupted"])
def test_check_log_still_fails_on_errors_beside_a_pause(line):
    with pytest.raises(MeasureError):
        simulate.check_log(PAUSED_LOG + line + "\n", "tones", "tones.log", pauses=1)
