import math

import numpy as np
import pytest

from ossicle import decks, steps
from ossicle.measure import MeasureError

GAIN_DB = 24.3


def step_table(cm_shift=None, supply_shift=None, cmstep_gain_db=-1.5, supply_gain_db=0.85, input_step=0.02,
               supply_step=-0.05, stop=steps.STOP):
    """A record of the run with the output common mode set piecewise from the end of each step's edge.

    cm_shift and supply_shift are lists of (delay after the edge, output CM minus vcm).
    """
    cm_shift = [(0.0, -0.19), (0.5e-6, -0.07)] if cm_shift is None else cm_shift
    supply_shift = [(0.0, 0.072)] if supply_shift is None else supply_shift
    time = np.linspace(0, stop, int(round(stop / 2e-9)) + 1)
    edge = steps.STEP_EDGE
    first = (time >= steps.RELEASE_AT) & (time < steps.REHOLD_AT)
    second = time >= steps.SECOND_RELEASE_AT
    since = np.where(first, time - steps.RELEASE_AT, time - steps.SECOND_RELEASE_AT)
    vin = np.where(first | second, steps.TONE_PEAK * np.sin(2 * math.pi * 250e3 * since), 0.0)

    gain = np.full_like(time, GAIN_DB)
    gain[(time >= steps.CM_STEP_AT) & (time < steps.REHOLD_AT)] += cmstep_gain_db
    gain[time >= steps.SUPPLY_STEP_AT] += supply_gain_db
    vout = 10 ** (gain / 20) * steps.TONE_PEAK * np.sin(2 * math.pi * 250e3 * since + 0.4) * (first | second)

    supplied = time >= steps.SUPPLY_STEP_AT + edge
    vdd = np.where(supplied, 1.8 + supply_step, 1.8)
    vcm = vdd / 2
    shift = np.zeros_like(time)
    for step_at, until, pieces in ((steps.CM_STEP_AT, steps.SECOND_RELEASE_AT, cm_shift),
                                   (steps.SUPPLY_STEP_AT, stop + 1, supply_shift)):
        for delay, value in pieces:
            shift[(time >= step_at + edge + delay) & (time < until)] = value
    input_cm = 0.9 + np.where((time >= steps.CM_STEP_AT + edge) & (time < steps.CM_RETURN_AT), input_step, 0.0)
    return {"time": time, "v(inp)": input_cm + vin / 2, "v(inn)": input_cm - vin / 2,
            "v(outp)": vcm + shift + vout / 2, "v(outn)": vcm + shift - vout / 2, "v(vcm)": vcm, "v(vdd)": vdd}


def test_known_shifts_and_gain_changes():
    figures = steps.figures(step_table())
    assert figures["baseline_gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["baseline_output_mvpp"] == pytest.approx(2e3 * steps.TONE_PEAK * 10 ** (GAIN_DB / 20), rel=1e-3)
    assert figures["baseline_output_mvpp"] == pytest.approx(100, abs=5)
    assert figures["baseline_cm_error_mv"] == pytest.approx(0, abs=0.01)
    assert figures["cmstep_size_mv"] == pytest.approx(20, abs=0.1)
    assert figures["cmstep_cm_error_mv"] == pytest.approx(190, abs=0.5)
    assert figures["cmstep_cm_end_mv"] == pytest.approx(-70, abs=0.5)
    assert figures["cmstep_gain_shift_db"] == pytest.approx(-1.5, abs=0.01)
    assert figures["supply_cm_before_mv"] == pytest.approx(0, abs=0.01)
    assert figures["supply_size_mv"] == pytest.approx(-50, abs=0.1)
    assert figures["supply_cm_error_mv"] == pytest.approx(72, abs=0.5)
    assert figures["supply_cm_end_mv"] == pytest.approx(72, abs=0.5)
    assert figures["supply_gain_shift_db"] == pytest.approx(0.85, abs=0.01)


def test_output_cm_is_read_against_vcm_after_the_supply_step():
    # vcm falls by half the supply step; an output CM that follows it has no error
    figures = steps.figures(step_table(supply_shift=[(0.0, 0.0)]))
    assert figures["supply_cm_error_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("early, late", [(0.05, -0.03), (-0.03, 0.05), (-0.05, 0.03), (0.03, -0.05)])
def test_worst_cm_error_in_either_order_and_sign(early, late):
    pieces = [(0.0, early), (1e-6, late)]
    figures = steps.figures(step_table(cm_shift=pieces, supply_shift=pieces))
    for label in ("cmstep", "supply"):
        assert figures[f"{label}_cm_error_mv"] == pytest.approx(50, abs=0.5)
        assert figures[f"{label}_cm_end_mv"] == pytest.approx(1e3 * late, abs=0.5)


def test_cm_step_left_in_place_shows_before_the_supply_step():
    table = step_table()
    late = table["time"] >= steps.CM_STEP_AT
    for name in ("v(outp)", "v(outn)"):
        table[name] = np.where(late & (table["time"] < steps.SUPPLY_STEP_AT), table[name] - 0.07, table[name])
    assert steps.figures(table)["supply_cm_before_mv"] == pytest.approx(70, abs=0.5)


def test_schedule():
    assert steps.CM_STEP_AT - steps.READY_AT == pytest.approx(4e-6)
    assert steps.REHOLD_AT - steps.CM_STEP_AT == pytest.approx(4e-6)
    assert steps.REHOLD_AT < steps.CM_RETURN_AT < steps.SECOND_RELEASE_AT
    assert steps.SUPPLY_STEP_AT - steps.SECOND_RELEASE_AT == pytest.approx(steps.READY_AT - steps.RELEASE_AT)
    assert steps.STOP > steps.SUPPLY_STEP_AT + 4e-6
    assert steps.HOLDS == [(0, 1), (steps.RELEASE_AT, 0), (steps.REHOLD_AT, 1), (steps.SECOND_RELEASE_AT, 0)]


def test_step_pwl_has_one_nanosecond_edges():
    assert steps.step_pwl("0", [(1e-6, "0.02"), (2e-6, "0")]) == "0 0 1e-06 0 1.001e-06 0.02 2e-06 0.02 2.001e-06 0"


def test_steps_are_wired_under_both_tone_chains_and_the_supply():
    text = "vsupply vdd 0 {vdd}\n" + decks.tone_sources([(250e3, 1e-3, 4.1e-6, None)])
    wired = steps.with_steps(text)
    assert "vtone_p0 tone_p0 input_step sin(" in wired
    assert "vtone_n0 tone_n0 input_step sin(" in wired
    assert "rsupply supply_source vdd 1\n" in wired
    assert "vsupply supply_source 0 pwl(0 {vdd} 1.61e-05 {vdd} 1.6101e-05 {vdd-0.05})" in wired


def test_whole_deck(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("".join(f".subckt {block} a\n.ends\n" for block in steps.simulate.BLOCKS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = steps.deck()
    assert "vinput_step input_step 0 pwl(0 0 9.1e-06 0 9.101e-06 0.02 1.335e-05 0.02 1.3351e-05 0)" in text
    assert "vsupply vdd 0" not in text
    assert ".save v(inp) v(inn) v(outp) v(outn) v(vcm) v(vdd)" in text


def test_deck_without_a_fixed_supply_fails():
    with pytest.raises(MeasureError):
        steps.with_steps(decks.tone_sources([(250e3, 1e-3, 4.1e-6, None)]))


@pytest.mark.parametrize("options", [{"input_step": 0.0}, {"input_step": -0.02}, {"input_step": 0.04},
                                     {"supply_step": 0.05}, {"supply_step": 0.0}])
def test_missing_or_wrong_step_fails(options):
    with pytest.raises(MeasureError):
        steps.figures(step_table(**options))


def test_missing_column_fails():
    table = step_table()
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        steps.figures(table)


def test_garbled_column_fails():
    table = step_table()
    table["v(vcm)"] = table["v(vcm)"].copy()
    table["v(vcm)"][100] = math.nan
    with pytest.raises(MeasureError):
        steps.figures(table)
    table = step_table()
    table["v(outp)"] = table["v(outp)"][:-10]
    with pytest.raises(MeasureError):
        steps.figures(table)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        steps.figures(step_table(stop=steps.SUPPLY_STEP_AT + 2e-6))


def test_no_tone_fails():
    table = step_table()
    for name in ("v(outp)", "v(outn)"):
        table[name] = table["v(vcm)"].copy()
    with pytest.raises(MeasureError):
        steps.figures(table)


def test_without_the_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steps.main() == 1
