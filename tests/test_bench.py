import math

import numpy as np
import pytest

from ossicle import bench
from ossicle.measure import MeasureError


def channel_table(gain_db=24.0, ready_at=10e-6, current=300e-6, cm_offset=0.012, gate_errors=(0.2e-3, -0.5e-3, 0.1e-3, 0.1e-3)):
    time = np.linspace(0, 17e-6, 34001)
    tone = 2.5e-3 * np.sin(2 * math.pi * 250e3 * time)
    out = tone * 2 * 10 ** (gain_db / 20)
    clock_ripple = 2e-3 * np.sin(2 * math.pi * 16e6 * time)
    table = {
        "time": time,
        "v(inp)": 0.9 + tone,
        "v(inn)": 0.9 - tone,
        "v(outp)": 0.9 + cm_offset + clock_ripple + out / 2,
        "v(outn)": 0.9 + cm_offset + clock_ripple - out / 2,
        "v(vcm)": np.full_like(time, 0.9),
        "v(ready)": np.where(time > ready_at, 1.8, 0.0),
        "i(vsupply)": np.full_like(time, -current),
        "gate_error_np": np.full_like(time, gate_errors[0]),
        "gate_error_nn": np.full_like(time, gate_errors[1]),
        "gate_error_pp": np.full_like(time, gate_errors[2]),
        "gate_error_pn": np.full_like(time, gate_errors[3]),
    }
    return table


def test_function_figures_known_answer():
    figures = bench.function_figures(channel_table(), 1.8)
    assert figures["gain_db"] == pytest.approx(24.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(0.54, rel=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(10.0, abs=0.01)


def test_function_negative_cm_error_is_a_magnitude():
    figures = bench.function_figures(channel_table(cm_offset=-0.03), 1.8)
    assert figures["cm_error_mv"] == pytest.approx(30.0, abs=0.1)


def test_gate_error_ignores_the_tone():
    table = channel_table(gate_errors=(0.0, 0.0, 0.0, 0.0))
    tone = 2.3e-3 * np.sin(2 * math.pi * 250e3 * table["time"])
    table["gate_error_np"] = tone + 0.3e-3
    table["gate_error_nn"] = -tone + 0.3e-3
    assert bench.function_figures(table, 1.8)["gate_bias_error_mv"] == pytest.approx(0.3, abs=0.01)


def test_gate_error_splits_common_and_held_parts():
    figures = bench.function_figures(channel_table(gate_errors=(2.4e-3, -2.2e-3, 0.1e-3, 0.1e-3)), 1.8)
    assert figures["gate_bias_error_mv"] == pytest.approx(0.1)
    assert figures["gate_held_input_mv"] == pytest.approx(2.3)


def test_gate_error_worst_in_either_order():
    first = bench.function_figures(channel_table(gate_errors=(0.6e-3, 0.4e-3, 0.1e-3, 0.1e-3)), 1.8)
    second = bench.function_figures(channel_table(gate_errors=(0.1e-3, 0.1e-3, 0.6e-3, 0.4e-3)), 1.8)
    assert first["gate_bias_error_mv"] == pytest.approx(0.5)
    assert second["gate_bias_error_mv"] == pytest.approx(0.5)


def test_gate_error_needs_both_of_a_pair():
    table = channel_table()
    del table["gate_error_nn"]
    with pytest.raises(MeasureError):
        bench.function_figures(table, 1.8)


def test_function_without_ready_fails():
    table = channel_table()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        bench.function_figures(table, 1.8)


def test_function_ready_too_late_fails():
    with pytest.raises(MeasureError):
        bench.function_figures(channel_table(ready_at=15e-6), 1.8)


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["cmstep"]) == 1


def test_main_with_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["cmstep"]) == 1


def cm_table(steps, settle_rates, overshoots):
    time = np.linspace(0, 12e-6, 240001)
    common = np.full_like(time, 0.9)
    for step_at, rate, ring in zip(steps, settle_rates, overshoots):
        tau = np.clip(time - step_at, 0, None)
        response = 0.05 * np.exp(-rate * tau) * (np.cos(2 * math.pi * 2e6 * tau) if ring else 1.0)
        common = common + np.where(time >= step_at, response, 0.0)
    ripple = 1.5e-3 * np.sign(np.sin(2 * math.pi * 16e6 * time))
    return {"time": time, "v(outp)": common + ripple + 0.01, "v(outn)": common + ripple - 0.01}


def test_cm_step_known_decay():
    table = cm_table([4e-6], [1 / 0.2e-6], [False])
    overshoot, settle, size = bench.cm_step(table, 4e-6, 7e-6)
    assert size == pytest.approx(0.05, abs=4e-3)
    assert overshoot == pytest.approx(0.0, abs=0.5)
    # exp(-t / 0.2 us) reaches 1 mV of 50 mV after 0.78 us
    assert settle == pytest.approx(0.78, abs=0.08)


def test_cm_step_worst_in_either_order():
    slow_first = bench.cmstep_figures(cm_table([4e-6, 9e-6], [1 / 0.4e-6, 1 / 0.1e-6], [True, False]),
                                      [("code0", 4e-6, 7e-6), ("code15", 9e-6, 12e-6)])
    slow_last = bench.cmstep_figures(cm_table([4e-6, 9e-6], [1 / 0.1e-6, 1 / 0.4e-6], [False, True]),
                                     [("code0", 4e-6, 7e-6), ("code15", 9e-6, 12e-6)])
    assert slow_first["settle_us"] == pytest.approx(slow_last["settle_us"], rel=0.05)
    assert slow_first["overshoot_pct"] == pytest.approx(slow_last["overshoot_pct"], rel=0.05)
    assert slow_first["overshoot_pct"] > 10
    assert slow_first["settle_us"] > 1.0


def test_cm_without_step_fails():
    table = cm_table([], [], [])
    with pytest.raises(MeasureError):
        bench.cm_step(table, 4e-6, 7e-6)


def offset_values(difference, g1, common=-5e-7):
    return {"difference": difference, "common": common, "g1": g1}


@pytest.mark.parametrize("difference, expected", [(80e-9, 0.2), (-120e-9, -0.3)])
def test_offset_keeps_its_sign(difference, expected):
    figures = bench.offset_figures(offset_values(difference, 400e-6))
    assert figures["offset_mv"] == pytest.approx(expected)
    assert figures["g1_us"] == pytest.approx(400.0)
    assert figures["cm_current_na"] == pytest.approx(-500.0)


@pytest.mark.parametrize("g1", [-400e-6, 0.0, 2e-9])
def test_offset_without_transconductance_fails(g1):
    with pytest.raises(MeasureError):
        bench.offset_figures(offset_values(80e-9, g1))


def test_offset_bench_reads_printed_scalars(tmp_path):
    (tmp_path / "offset.txt").write_text(
        "difference = -5.708610000e-08\ncommon = -5.671330000e-07\ng1 = 4.0132826970e-04\n")
    figures = bench.offset_bench(tmp_path, 1.8)
    assert figures["offset_mv"] == pytest.approx(-0.142243, rel=1e-5)
    assert figures["g1_us"] == pytest.approx(401.328, rel=1e-5)


@pytest.mark.parametrize("text", [
    "difference = -5.7e-08\ncommon = -5.6e-07\n",
    "difference = -5.7e-08\ncommon = -5.6e-07\ng1 = nan\n",
    "difference = -5.7e-08\ncommon = -5.6e-07\ng1 = 4.0e-04 4.1e-04\n",
    "difference -5.7e-08\ncommon = -5.6e-07\ng1 = 4.0e-04\n",
])
def test_offset_bench_refuses_a_missing_or_garbled_value(tmp_path, text):
    (tmp_path / "offset.txt").write_text(text)
    with pytest.raises(MeasureError):
        bench.offset_bench(tmp_path, 1.8)


def test_offset_bench_without_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.offset_bench(tmp_path, 1.8)


def common_table(offset):
    time = np.linspace(0, 4e-6, 40001)
    ripple = 3e-3 * np.sin(2 * math.pi * 16e6 * time)
    difference = 0.05 * np.sin(2 * math.pi * 250e3 * time)
    return {"time": time, "v(outp)": 0.9 + offset + ripple + difference / 2,
            "v(outn)": 0.9 + offset + ripple - difference / 2, "v(vcm)": np.full_like(time, 0.9)}


@pytest.mark.parametrize("offset", [7.5e-3, -4e-3])
def test_cm_mismatch_keeps_its_sign(offset):
    figures = bench.cm_mismatch_figures(common_table(offset), 3e-6)
    assert figures["cm_error_mv"] == pytest.approx(offset * 1e3, abs=0.01)


def test_cm_mismatch_window_past_the_end_fails():
    with pytest.raises(MeasureError):
        bench.cm_mismatch_figures(common_table(1e-3), 5e-6)
