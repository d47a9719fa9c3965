import math

import numpy as np
import pytest

from ossicle import ripple
from ossicle.measure import MeasureError
from ossicle.waveform import WaveformError, read_table

# output CM part and steady shift of each ripple part
PARTS = {"1mhz": (3e-3, 1.1, 0.0), "16mhz_0": (0.8e-3, -0.5, 1e-3), "16mhz_90": (1.2e-3, 0.6, -10.6e-3),
         "16mhz_180": (0.9e-3, 0.2, -11e-3)}


def sine(time, amplitude, frequency, phase=0.0, start=0.0, stop=math.inf):
    on = (time >= start) & (time < (math.inf if stop is None else stop))
    return np.where(on, amplitude * np.sin(2 * math.pi * frequency * (time - start) + phase), 0.0)


def record(scale=1.0, supply_peak=ripple.RIPPLE_PEAK, tone_peak=0.05):
    """Outputs, vcm, vdd and vcmc with known parts in each ripple part, on uneven time steps."""
    steps = np.tile([1e-9, 3e-9, 2e-9, 1.5e-9], int(ripple.STOP / 7.5e-9) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= ripple.STOP + 10e-9]

    # the tone and parts locked to it or to the clock are there with or without ripple
    tone = sine(time, tone_peak, 250e3, start=ripple.RELEASE_AT)
    common = (0.9 + 2e-3 * np.sin(2 * math.pi * 250e3 * time) + 1e-3 * np.sin(2 * math.pi * 1e6 * time + 0.7)
              + 1.5e-3 * np.sin(2 * math.pi * 16e6 * time + 0.4))
    differential = tone.copy()
    vdd = np.full_like(time, 1.8)
    vcm = np.full_like(time, 0.9)
    vcmc = np.full_like(time, 1.0)
    for label, frequency, start, stop, _ in ripple.RIPPLES:
        part = dict(start=start, stop=stop)
        amplitude, phase, shift = PARTS[label]
        vdd += sine(time, supply_peak, frequency, **part)
        common += sine(time, scale * amplitude, frequency, phase, **part)
        common += np.where((time >= start) & (time < (math.inf if stop is None else stop)), scale * shift, 0.0)
        differential += sine(time, 7e-6, frequency, **part)
        vcm += sine(time, 1.8e-3, frequency, 0.2, **part)
        vcmc += sine(time, supply_peak, frequency, **part) - sine(time, 1.25e-3, frequency, 2.0, **part)
    return {"time": time, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
            "v(vcm)": vcm, "v(vdd)": vdd, ripple.VCMC: vcmc}


def test_known_parts_at_each_ripple_frequency_beside_the_tone():
    figures = ripple.figures(record())
    assert figures["output_mvpp"] == pytest.approx(100.0, rel=0.01)
    assert figures["cm_1mhz_baseline_mv"] == pytest.approx(1.0, rel=0.02)
    for label, (amplitude, phase, shift) in PARTS.items():
        assert figures[f"supply_{label}_mv"] == pytest.approx(10.0, rel=0.02)
        assert figures[f"cm_{label}_mv"] == pytest.approx(amplitude * 1e3, rel=0.03)
        from_vcm = abs(amplitude * np.exp(1j * phase) - 1.8e-3 * np.exp(0.2j)) * 1e3
        assert figures[f"cm_from_vcm_{label}_mv"] == pytest.approx(from_vcm, rel=0.03)
        assert figures[f"cm_shift_{label}_mv"] == pytest.approx(abs(shift) * 1e3, abs=0.02)
        assert figures[f"differential_{label}_mv"] == pytest.approx(0.007, rel=0.05)
        assert figures[f"vcm_{label}_mv"] == pytest.approx(1.8, rel=0.02)
        assert figures[f"vcmc_gate_source_{label}_mv"] == pytest.approx(1.25, rel=0.02)
    assert figures["cm_16mhz_0_baseline_mv"] == pytest.approx(1.5, rel=0.02)


def test_shift_at_the_worst_phase():
    # a fixed -5 mV and 6 mV that follows the phase at three points a quarter period apart
    figures = ripple.phase_figures(-5e-3 + 6e-3 * math.cos(0.3), -5e-3 + 6e-3 * math.cos(0.3 + math.pi / 2),
                                   -5e-3 + 6e-3 * math.cos(0.3 + math.pi))
    assert figures["cm_shift_16mhz_fixed_mv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["cm_shift_16mhz_phase_mv"] == pytest.approx(6.0, rel=1e-6)
    assert figures["cm_shift_16mhz_worst_phase_mv"] == pytest.approx(11.0, rel=1e-6)
    swapped = ripple.phase_figures(-5e-3 + 6e-3 * math.cos(0.3 + math.pi), -5e-3 + 6e-3 * math.cos(0.3 + math.pi / 2),
                                   -5e-3 + 6e-3 * math.cos(0.3))
    assert swapped == pytest.approx(figures)
    figures = ripple.figures(record())
    assert figures["cm_shift_16mhz_fixed_mv"] == pytest.approx(5.0, abs=0.02)
    assert figures["cm_shift_16mhz_phase_mv"] == pytest.approx(math.hypot(6.0, 5.6), abs=0.02)


def test_twice_the_part_reads_twice():
    single = ripple.figures(record(scale=1.0))
    double = ripple.figures(record(scale=2.0))
    for label in PARTS:
        assert double[f"cm_{label}_mv"] / single[f"cm_{label}_mv"] == pytest.approx(2.0, rel=0.02)
    assert double["cm_shift_16mhz_worst_phase_mv"] / single["cm_shift_16mhz_worst_phase_mv"] == pytest.approx(2.0, rel=0.01)


def test_common_and_differential_parts_are_not_swapped():
    # a ripple part of opposite sign on the outputs is differential, and none of it is common mode
    table = record(scale=0.0)
    part = sine(table["time"], 3e-3, 1e6, 0.0, start=ripple.LOW_AT, stop=ripple.HIGH_AT)
    table["v(outp)"] = table["v(outp)"] + part / 2
    table["v(outn)"] = table["v(outn)"] - part / 2
    figures = ripple.figures(table)
    assert figures["differential_1mhz_mv"] == pytest.approx(3.0, rel=0.02)
    assert figures["cm_1mhz_mv"] < 0.01


def test_baseline_is_taken_away_not_added():
    figures = ripple.figures(record(scale=0.0))
    assert figures["cm_1mhz_mv"] < 0.01
    assert figures["cm_16mhz_0_mv"] < 0.01


def test_supply_ripple_of_half_the_size_fails():
    with pytest.raises(MeasureError):
        ripple.figures(record(supply_peak=ripple.RIPPLE_PEAK / 2))


def test_no_tone_fails():
    with pytest.raises(MeasureError):
        ripple.figures(record(tone_peak=0.0))


def test_missing_column_fails():
    table = record()
    del table[ripple.VCMC]
    with pytest.raises(MeasureError):
        ripple.figures(table)


def test_short_record_fails():
    table = {name: values[: len(values) // 2] for name, values in record().items()}
    with pytest.raises(MeasureError):
        ripple.figures(table)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("time v(outp) v(outn)\n0 0.9 0.9\n1e-9 0.9 garbled\n2e-9 0.9 0.9\n")
    with pytest.raises(WaveformError):
        read_table(path, required=ripple.SAVES)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "missing.txt", required=ripple.SAVES)


def test_window_needs_whole_periods():
    time = np.linspace(0, ripple.STOP, 1000)
    with pytest.raises(MeasureError):
        ripple.window_phasor(time, np.zeros_like(time), 1.1e6, ripple.LOW_READ_AT)


def test_parts_follow_each_other():
    assert ripple.BASELINE_AT + ripple.WINDOW <= ripple.LOW_AT
    parts = ripple.RIPPLES
    for (_, _, _, stop, read_at), (_, _, start, _, _) in zip(parts[:-1], parts[1:]):
        assert read_at + ripple.WINDOW <= stop <= start
    assert parts[-1][3] is None and parts[-1][4] + ripple.WINDOW <= ripple.STOP
    # each 16 MHz part lags the one before by a quarter period against the clock
    for index, (_, _, start, _, _) in enumerate(parts[1:]):
        lag = (start - ripple.HIGH_AT) * 16e6
        assert lag - math.floor(lag) == pytest.approx((0.25 * index) % 1, abs=1e-6)


def test_supply_goes_through_ripple_sources_and_one_ohm():
    text = ripple.with_ripple("title\nvsupply vdd 0 {vdd}\n.end\n")
    assert "vsupply supply_source ripple_6 {vdd}" in text
    assert "rsupply supply_source vdd 1" in text
    assert text.count("sin(") == 7
    with pytest.raises(MeasureError):
        ripple.with_ripple("title\nvsupply vdd 0 1.8\n.end\n")
