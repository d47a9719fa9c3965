import math

import numpy as np
import pytest

from ossicle import startup
from ossicle.measure import MeasureError, settling

REFERENCE = "@m.xfilter.xcore.xbias.xmirror_diode.msky130_fd_pr__pfet_01v8[id]"
POINT = {"supply_current": 300e-6, "reference_current": 10e-6, "vbn": 0.636, "vbp": 0.66, "vgn": 0.93, "vgp": 0.47}
VDD = 1.8


def start_table(current_tau=0.5e-6, vcm_tau=0.8e-6, kick=0.0, stop=12e-6, reference=10e-6, vbn=0.636):
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    rise = lambda tau, start: np.where(time >= start, 1 - np.exp(-np.clip(time - start, 0, None) / tau), 0.0)
    line = vbn * rise(0.3e-6, 1e-6)
    if kick:
        line = line - kick * np.where(time >= 9e-6, np.exp(-np.clip(time - 9e-6, 0, None) / 0.2e-6), 0.0)
    ripple = 2e-3 * np.sin(2 * math.pi * 16e6 * time)
    return {
        "time": time,
        "i(vsupply)": -300e-6 * rise(current_tau, 1e-6) * (1 + 0.05 * np.sin(2 * math.pi * 64e6 * time)),
        REFERENCE.lower(): reference * rise(current_tau, 1e-6),
        "v(xfilter.xcore.vbn)": line,
        "v(xfilter.xcore.vbp)": 0.66 + 0.0 * time,
        "v(xfilter.xcore.vgn)": 0.93 + 0.0 * time,
        "v(xfilter.xcore.vgp)": 0.47 + 0.0 * time,
        "v(vcm)": 0.9 * rise(vcm_tau, 1e-6),
        "v(outp)": 0.9 * rise(vcm_tau, 1e-6) + ripple,
        "v(outn)": 0.9 * rise(vcm_tau, 1e-6) + ripple,
    }


def settle(table, final_from=8e-6, final_to=9e-6):
    return startup.start_settling(table["time"], startup.signals(table, [REFERENCE]), 1e-6, final_from, final_to)


def test_known_settling():
    times, finals = settle(start_table())
    # 2 % of the current: 3.9 tau; 1 mV of 0.9 V: 6.8 tau; read late by at most two 250 ns means
    assert 3.9 * 0.5e-6 <= times["supply_current"] <= 3.9 * 0.5e-6 + 0.5e-6
    assert 3.9 * 0.5e-6 <= times["reference_current"] <= 3.9 * 0.5e-6 + 0.5e-6
    assert 6.8 * 0.8e-6 <= times["vcm"] <= 6.8 * 0.8e-6 + 0.5e-6
    assert max(times.values()) == times["vcm"]
    assert finals["supply_current"] == pytest.approx(300e-6, rel=1e-3)
    assert finals["reference_current"] == pytest.approx(10e-6, rel=1e-3)
    assert finals["vbn"] == pytest.approx(0.636, abs=1e-4)


def test_slowest_signal_wins_in_either_order():
    first, _ = settle(start_table(current_tau=1.0e-6, vcm_tau=0.4e-6))
    second, _ = settle(start_table(current_tau=0.4e-6, vcm_tau=1.0e-6))
    assert max(first.values()) == pytest.approx(first["supply_current"], rel=1e-6)
    assert max(second.values()) == pytest.approx(second["vcm"], rel=1e-6)
    assert max(second.values()) > max(first.values())


def test_good_start_passes():
    _, finals = settle(start_table())
    startup.check_operating_point(finals, POINT, VDD)


def test_signal_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError, match="vcm still moves"):
        settle(start_table(vcm_tau=3e-6))


def test_ringing_signal_fails():
    table = start_table()
    table["v(xfilter.xcore.vbn)"] = table["v(xfilter.xcore.vbn)"] + 5e-3 * np.sin(2 * math.pi * 1e6 * table["time"])
    with pytest.raises(MeasureError, match="vbn still moves"):
        settle(table)


def test_flat_start_fails():
    # a reference stuck at zero: nothing moves, so everything settles at once, at the wrong values
    table = start_table()
    for column in table:
        if column != "time":
            table[column] = 0.0 * table[column]
    times, finals = settle(table)
    assert max(times.values()) == 0.0
    with pytest.raises(MeasureError, match="off its operating point"):
        startup.check_operating_point(finals, POINT, VDD)


@pytest.mark.parametrize("change, named", [({"reference": 74e-9}, "reference_current"),
                                           ({"reference": 12e-6}, "reference_current"),
                                           ({"vbn": 0.60}, "vbn"),
                                           ({"vbn": 0.67}, "vbn")])
def test_start_settled_at_a_wrong_value_fails(change, named):
    _, finals = settle(start_table(**change))
    with pytest.raises(MeasureError, match=named):
        startup.check_operating_point(finals, POINT, VDD)


@pytest.mark.parametrize("shift", [-0.05, 0.05])
def test_output_cm_off_vcm_fails(shift):
    table = start_table()
    table["v(outp)"] = table["v(outp)"] + shift
    table["v(outn)"] = table["v(outn)"] + shift
    _, finals = settle(table)
    with pytest.raises(MeasureError, match="output_cm"):
        startup.check_operating_point(finals, POINT, VDD)
    # inside the cm_error limit
    table["v(outp)"] = table["v(outp)"] - 0.7 * shift
    table["v(outn)"] = table["v(outn)"] - 0.7 * shift
    _, finals = settle(table)
    startup.check_operating_point(finals, POINT, VDD)


def test_vcm_off_half_supply_fails():
    _, finals = settle(start_table())
    with pytest.raises(MeasureError, match="vcm"):
        startup.check_operating_point(finals, POINT, 1.98)


def finals_of(**changes):
    values = {"supply_current": 300e-6, "reference_current": 10e-6, "vbn": 0.636, "vbp": 0.66, "vgn": 0.93,
              "vgp": 0.47, "vcm": 0.9, "output_cm": 0.9}
    values.update(changes)
    return values


def test_starts_that_end_together_pass():
    startup.check_agreement({"ramp_fast": finals_of(), "ramp_slow": finals_of(vbn=0.637, supply_current=301e-6),
                             "enable": finals_of()})


@pytest.mark.parametrize("order", [("ramp_fast", "enable"), ("enable", "ramp_fast")])
def test_starts_that_end_apart_fail_in_either_order(order):
    runs = {order[0]: finals_of(), order[1]: finals_of(reference_current=10.5e-6)}
    with pytest.raises(MeasureError, match=f"reference_current 1e-05 in {order[0]} and 1.05e-05 in {order[1]}"):
        startup.check_agreement(runs)
    runs = {order[0]: finals_of(vgp=0.47), order[1]: finals_of(vgp=0.475)}
    with pytest.raises(MeasureError, match="vgp"):
        startup.check_agreement(runs)


@pytest.mark.parametrize("signal, low, high", [("supply_current", 300e-6, 318e-6), ("output_cm", 0.9, 0.912),
                                               ("vcm", 0.9, 0.9025)])
def test_each_agreement_tolerance(signal, low, high):
    with pytest.raises(MeasureError, match=signal):
        startup.check_agreement({"ramp_slow": finals_of(**{signal: low}), "enable": finals_of(**{signal: high})})
    middle = low + 0.4 * (high - low)
    startup.check_agreement({"ramp_slow": finals_of(**{signal: low}), "enable": finals_of(**{signal: middle})})


def test_kick_decay():
    figures = startup.kick_figures(start_table(kick=0.02), 9e-6, 12e-6)
    assert figures["kick_vbn_peak_mv"] == pytest.approx(20 * (0.2 / 0.0625) * (1 - math.exp(-0.0625 / 0.2)), rel=0.05)
    # after 1 us, exp(-5) of the peak is left
    assert figures["kick_left_after_1us_pct"] < 2.0
    startup.check_kick(figures)


def test_kick_that_rings_on_fails():
    table = start_table()
    time = table["time"]
    kicked = time >= 9e-6
    table["v(xfilter.xcore.vbn)"] = table["v(xfilter.xcore.vbn)"] + np.where(
        kicked, 0.02 * np.cos(2 * math.pi * 0.9e6 * (time - 9e-6)) * np.exp(-np.clip(time - 9e-6, 0, None) / 5e-6), 0.0)
    figures = startup.kick_figures(table, 9e-6, 12e-6)
    assert figures["kick_left_after_1us_pct"] > 50
    with pytest.raises(MeasureError, match="not decayed"):
        startup.check_kick(figures)


def test_kick_without_trace_fails():
    with pytest.raises(MeasureError):
        startup.kick_figures(start_table(), 9e-6, 12e-6)


def test_missing_column_fails():
    table = start_table()
    del table[REFERENCE.lower()]
    with pytest.raises(MeasureError, match="no column"):
        startup.signals(table, [REFERENCE])


def test_reference_diodes_of_schematic_and_extraction():
    schematic = "\n".join([
        ".subckt gm_cell a b",
        "xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2",
        ".ends",
        ".subckt replica_bias vdd vss en",
        "xmirror_out gate_ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2",
        "xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2",
        "xclamp_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "xcomp mirror vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=5",
        ".ends replica_bias",
    ])
    assert startup.reference_diodes(schematic) == [REFERENCE]
    # extraction names devices by number and may swap drain and source
    extracted = "\n".join([
        ".subckt replica_bias vdd vss en",
        "X31 vdd mirror mirror vdd sky130_fd_pr__pfet_01v8",
        "+ ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2",
        "X51 gate_ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2",
        "X77 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2",
        ".ends",
    ])
    assert startup.reference_diodes(extracted) == [
        "@m.xfilter.xcore.xbias.x31.msky130_fd_pr__pfet_01v8[id]",
        "@m.xfilter.xcore.xbias.x77.msky130_fd_pr__pfet_01v8[id]"]


def test_netlist_without_reference_diode_fails():
    with pytest.raises(MeasureError, match="no pMOS diode"):
        startup.reference_diodes(".subckt replica_bias vdd vss\nxn mirror mirror vss vss sky130_fd_pr__nfet_01v8\n.ends\n")


def test_settling_of_a_flat_signal_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling(time, np.ones_like(time), 0.0, 0.5e-6, 1e-6, 1e-3) == 0.0


def test_schedule_of_each_start():
    start, release, final_to, kick_at, stop = startup.schedule(10e-6, None, False, hold=3e-6)
    assert (start, kick_at) == (0.0, None)
    assert release == pytest.approx(13e-6)
    assert final_to == pytest.approx(13e-6 + startup.RECOVERY + startup.FINAL)
    assert stop == final_to
    start, release, final_to, kick_at, stop = startup.schedule(None, 1e-6, True, hold=3e-6)
    assert (start, release) == (1e-6, pytest.approx(4e-6))
    assert kick_at == final_to == pytest.approx(4e-6 + startup.RECOVERY + startup.FINAL)
    assert stop - kick_at >= 17 * 4 / 64e6


def test_schedule_needs_exactly_one_start():
    with pytest.raises(MeasureError):
        startup.schedule(1e-6, 1e-6, False)
    with pytest.raises(MeasureError):
        startup.schedule(None, None, False)


def test_starts_are_chosen_by_name():
    assert [start[0] for start in startup.chosen_starts([])] == ["ramp_fast", "ramp_slow", "enable"]
    assert [start[0] for start in startup.chosen_starts(["enable"])] == ["enable"]
    with pytest.raises(MeasureError):
        startup.chosen_starts(["ramp"])
    with pytest.raises(MeasureError):
        startup.chosen_starts(["enable", "enable"])


def test_unknown_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert startup.main([]) == 1
    assert "no operating point" in capsys.readouterr().err
