import math

import numpy as np
import pytest

from ossicle import passband
from ossicle.measure import MeasureError


def tone_table(gains_db, vcm_step=0.0):
    time = np.linspace(0, passband.STOP, int(passband.STOP / 2e-9) + 1)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for frequency, gain in gains_db.items():
        vin += 1.5e-3 * np.sin(2 * math.pi * frequency * time)
        vout += 1.5e-3 * 10 ** (gain / 20) * np.sin(2 * math.pi * frequency * time + 0.3)
    vcm = 0.9 + np.where(time < passband.RELEASE_AT, vcm_step, 0.0)
    return {"time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
            "v(outp)": vcm + vout / 2, "v(outn)": vcm - vout / 2, "v(vcm)": vcm}


def test_tone_gains_of_a_multitone_record():
    pole = 1.0e6
    gains = {f: 24 - 10 * math.log10(1 + (f / pole) ** 2) for f in passband.TONES_1M}
    table = tone_table(gains)
    for frequency, gain in gains.items():
        assert passband.tone_gain(table, frequency) == pytest.approx(gain, abs=0.02)


def test_vcm_step_at_release_is_a_magnitude():
    assert passband.vcm_at_release(tone_table({250e3: 24.0}, vcm_step=0.004)) == pytest.approx(0.004, abs=1e-4)
    assert passband.vcm_at_release(tone_table({250e3: 24.0}, vcm_step=-0.006)) == pytest.approx(0.006, abs=1e-4)


def test_tone_gain_without_input_fails():
    table = tone_table({250e3: 24.0})
    table["v(inp)"] = np.full_like(table["time"], 0.9)
    table["v(inn)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(MeasureError):
        passband.tone_gain(table, 250e3)


def switched_table(hd3_dbc):
    time = np.linspace(0, passband.STOP, int(passband.STOP / 2e-9) + 1)
    tones = np.where(time < passband.HD3_RELEASE_AT, 0.02 * np.sin(2 * math.pi * 750e3 * time), 0.0)
    hd3 = np.where(time >= passband.HD3_RELEASE_AT, 1.0, 0.0) * (
        0.1 * np.sin(2 * math.pi * 250e3 * time) + 0.1 * 10 ** (hd3_dbc / 20) * np.sin(2 * math.pi * 750e3 * time + 1.0))
    vout = tones + hd3
    return {"time": time, "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}


def test_hd3_read_after_the_switch():
    figures = passband.hd3_figures(switched_table(-60.0))
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd3_output_mvpp"] == pytest.approx(200.0, rel=1e-3)


def test_parts_follow_each_other_with_a_hold_between():
    releases = [time for time, level in passband.HOLDS if level == 0]
    holds = [time for time, level in passband.HOLDS[1:] if level == 1]
    assert len(releases) == len(passband.WINDOWS) == 3
    for release, (begin, end) in zip(releases, passband.WINDOWS):
        assert begin - release == pytest.approx(1e-6)
        assert end - begin == pytest.approx(4e-6)
    for (_, end), hold, release in zip(passband.WINDOWS, holds, releases[1:]):
        assert hold == pytest.approx(end)
        assert release - hold == pytest.approx(0.5e-6)
    assert passband.RANGE_AT == pytest.approx(holds[1])
    assert passband.STOP > passband.WINDOWS[-1][1]


def test_gain_of_the_2m_part_is_read_in_its_own_window():
    time = np.linspace(0, passband.STOP, int(passband.STOP / 2e-9) + 1)
    vin = 1.5e-3 * np.sin(2 * math.pi * 250e3 * time)
    gain = np.where(time < passband.RANGE_AT, 10 ** (24.5 / 20), 10 ** (23.5 / 20))
    vout = gain * vin
    table = {"time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
             "v(outp)": 0.9 + vout / 2, "v(outn)": 0.9 - vout / 2}
    assert passband.tone_gain(table, 250e3, passband.READY_AT) == pytest.approx(24.5, abs=0.01)
    assert passband.tone_gain(table, 250e3, passband.TONES_2M_AT) == pytest.approx(23.5, abs=0.01)


def source_sum(text, side, time):
    """Value of one side's chain of sources, as ngspice evaluates SIN(VO VA FREQ TD THETA PHASE) and PWL."""
    total = np.zeros_like(time)
    for line in text.splitlines():
        if not line.startswith(f"vtone_{side}"):
            continue
        kind = line.split()[3][:3]
        fields = line[line.index("(") + 1:line.index(")")].split()
        if kind == "pwl":
            points = [float(field) for field in fields]
            total += np.interp(time, points[0::2], points[1::2])
            continue
        offset = 0.9 if fields[0] == "{vdd/2}" else float(fields[0])
        amplitude, frequency, delay = (float(field) for field in fields[1:4])
        phase = math.radians(float(fields[5])) if len(fields) > 5 else 0.0
        argument = np.where(time < delay, 0.0, 2 * math.pi * frequency * (time - delay))
        total += offset + amplitude * np.sin(argument + phase)
    return total


def test_stopped_tone_is_cancelled_by_an_opposite_source():
    from ossicle import decks
    text = decks.tone_sources([(1e6, 2e-3, 1e-6, 5e-6)])
    assert "sin({vdd/2} 0.001 1e+06 1e-06)" in text
    assert "sin(0 -0.001 1e+06 5e-06)" in text


def test_tone_stopped_off_a_whole_period_cancels_from_its_stop():
    from ossicle import decks
    text = decks.tone_sources([(250e3, 2e-3, 1e-6, 6e-6), (1e6, 1e-3, 2e-6, None)])
    time = np.linspace(0, 10e-6, 5001)
    positive = source_sum(text, "p", time)
    expected = 0.9 + np.where((time >= 1e-6) & (time < 6e-6), 1e-3 * np.sin(2 * math.pi * 250e3 * (time - 1e-6)), 0.0)
    expected += np.where(time >= 2e-6, 0.5e-3 * np.sin(2 * math.pi * 1e6 * (time - 2e-6)), 0.0)
    edge = (time >= 6e-6) & (time < 6e-6 + 1e-9)
    assert np.max(np.abs(positive - expected)[~edge]) < 1e-9
    assert np.max(np.abs(source_sum(text, "n", time) - (1.8 - expected))[~edge]) < 1e-9


def test_tone_stopped_before_its_start_fails():
    from ossicle import decks
    with pytest.raises(MeasureError):
        decks.tone_sources([(250e3, 1e-3, 5e-6, 5e-6)])


def alter_values(script, name):
    """The numbers of one alter line of a script."""
    for line in script.splitlines():
        if line.startswith(f"alter @{name}["):
            return [float(field) for field in line[line.index("[ ") + 2:line.rindex(" ]")].split()]
    raise AssertionError(f"no alter of {name}")


@pytest.mark.parametrize("gain", [24.0, 23.7])
def test_hd3_tone_is_sized_from_the_gain_of_the_1m_part(gain):
    script = passband.hd3_tone_script(tone_table({frequency: gain for frequency in passband.TONES_1M}))
    assert script.startswith("*ng_script\n")
    assert passband.sizing_gain_text(script) == pytest.approx(gain, abs=0.02)
    peak = passband.OUTPUT_PEAK / 10 ** (gain / 20)
    start = alter_values(script, "vtone_p" + str(source_index(passband.HD3_TONE)))
    assert start == pytest.approx([0, peak / 2, 250e3, passband.HD3_RELEASE_AT], rel=2e-3)
    assert 2e3 * passband.OUTPUT_PEAK == pytest.approx(202.0)


def source_index(tone):
    """Position of a tone's first source in the chain of one side."""
    from ossicle import decks
    names = [name for owner, name, *_ in decks.tone_elements(passband.tone_list(0.01)) if owner == tone]
    return int(names[0][len("vtone_p"):])


def test_hd3_alters_reach_every_source_of_the_hd3_tone_and_no_other():
    from ossicle import decks
    script = passband.hd3_tone_script(tone_table({frequency: 24.0 for frequency in passband.TONES_1M}))
    altered = {line.split()[1].split("[")[0][1:] for line in script.splitlines() if line.startswith("alter")}
    owned = {name for owner, name, *_ in decks.tone_elements(passband.tone_list(0.01))
             if owner == passband.HD3_TONE}
    assert altered == owned
    assert len(owned) == 6
    tones = passband.tone_list(0.01)
    assert tones[passband.HD3_TONE][:3] == (250e3, 0.01, passband.HD3_RELEASE_AT)


def test_hd3_tone_script_without_a_1m_part_fails():
    table = tone_table({250e3: 24.0})
    short = table["time"] < passband.READY_AT + 0.5 * passband.WINDOW
    with pytest.raises(MeasureError):
        passband.hd3_tone_script({name: values[short] for name, values in table.items()})


def test_paused_deck_sizes_the_tone_at_the_end_of_the_1m_part(monkeypatch):
    from ossicle import simulate
    for name in ("header", "netlist", "levels"):
        monkeypatch.setattr(simulate, name, lambda **_: "")
    lines = passband.tones_deck(8).splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[0:2] == ["set wr_singlescale", "set wr_vecnames"]
    assert control[2] == "stop when time = 9.1e-06"
    assert control[3] == "run"
    assert control[4].startswith("wrdata tones_part.txt")
    assert control[5].endswith("-m ossicle.passband hd3-tone tones_part.txt tones_hd3.cir")
    assert control[6:] == ["source tones_hd3.cir", "resume", "wrdata tones.txt " + " ".join(passband.SAVES)]
    assert passband.PAUSE_AT == pytest.approx(passband.WINDOWS[0][1])
    assert passband.PAUSE_AT < passband.HD3_RELEASE_AT
    plain = passband.tones_deck(8, hd3_peak=0.007)
    assert "stop when" not in plain and "resume" not in plain


def test_sizing_gain_reads_the_script(tmp_path):
    path = tmp_path / "tones_hd3.cir"
    path.write_text("*ng_script\n* gain_db = 23.71\nalter @vtone_p9[sin] = [ 0 1 2 3 ]\n")
    assert passband.sizing_gain(path) == pytest.approx(23.71)


@pytest.mark.parametrize("text", ["*ng_script\n", "* gain_db = 23.7\n* gain_db = 23.8\n", "* gain_db = nan\n",
                                  "* gain_db = high\n"])
def test_sizing_gain_refuses_a_garbled_script(tmp_path, text):
    path = tmp_path / "tones_hd3.cir"
    path.write_text(text)
    with pytest.raises(MeasureError):
        passband.sizing_gain(path)


def test_sizing_gain_without_a_script_fails(tmp_path):
    with pytest.raises(MeasureError):
        passband.sizing_gain(tmp_path / "tones_hd3.cir")


@pytest.mark.parametrize("swing, passes", [(202.3, True), (200.0, True), (199.9, False), (97.4, False),
                                           (math.nan, False)])
def test_hd3_swing_below_200_mvpp_fails(swing, passes):
    if passes:
        passband.check_hd3_swing({"hd3_output_mvpp": swing})
    else:
        with pytest.raises(MeasureError):
            passband.check_hd3_swing({"hd3_output_mvpp": swing})


def test_hd3_tone_command_writes_no_script_on_a_bad_part(tmp_path):
    part = tmp_path / "tones_part.txt"
    part.write_text("time v(inp)\n0 0.9\n1e-9 0.9\n")
    script = tmp_path / "tones_hd3.cir"
    assert passband.hd3_tone(str(part), str(script)) == 1
    assert not script.exists()
    assert passband.hd3_tone(str(tmp_path / "absent.txt"), str(script)) == 1
    assert not script.exists()


def test_alters_give_the_sources_of_a_deck_built_at_the_new_size():
    from ossicle import decks
    before = [(1e6, 1e-3, 2e-6, None), (250e3, 0.0, 1e-6, 6e-6)]
    after = [(1e6, 1e-3, 2e-6, None), (250e3, 4e-3, 1e-6, 6e-6)]
    built = {line.split()[0]: line[line.index("(") + 1:line.rindex(")")]
             for line in decks.tone_sources(after).splitlines() if line.startswith("vtone")}
    alters = decks.tone_alters(after, 1)
    assert len(alters) == 6
    assert "sin(0 0 250000 1e-06)" in decks.tone_sources(before)
    for line in alters:
        name = line.split()[1][1:line.split()[1].index("[")]
        assert line.split("[ ")[1].rstrip(" ]") == built[name]
    assert "0.002" in built["vtone_p1"] and "-0.002" in built["vtone_n1"]


def test_alter_of_the_biased_first_tone_or_of_no_tone_fails():
    from ossicle import decks
    tones = [(1e6, 1e-3, 2e-6, None), (250e3, 0.0, 1e-6, 6e-6)]
    with pytest.raises(MeasureError):
        decks.tone_alters(tones, 0)
    with pytest.raises(MeasureError):
        decks.tone_alters(tones, 2)


def fake_runs(monkeypatch, gain_at_code8):
    """Tones and trim runs whose 250 kHz gain follows the trim law from gain_at_code8; returns the call log."""
    from ossicle import trim
    calls = []

    def gain(code):
        return gain_at_code8 + trim.LAW_DB[code]

    def tones_run(folder, code, name):
        calls.append(("tones", code, name))
        return tone_table({frequency: gain(code) for frequency in passband.TONES_1M})

    def trim_run(folder):
        predicted = trim.predict(gain(trim.NOMINAL_CODE))
        calls.append(("trim", predicted, "trim"))
        return gain(trim.NOMINAL_CODE), predicted, gain(predicted)

    monkeypatch.setattr(passband, "tones_run", tones_run)
    monkeypatch.setattr(passband, "trim_run", trim_run)
    return calls


@pytest.mark.parametrize("gain, code", [(24.2, 8), (24.6, 6), (23.6, 10)])
def test_the_trim_runs_first_and_the_tones_once(monkeypatch, tmp_path, gain, code):
    calls = fake_runs(monkeypatch, gain)
    figures, _ = passband.trimmed_tones(tmp_path)
    assert calls == [("trim", code, "trim"), ("tones", figures["trim_code"], "tones")]
    assert figures["trim_predicted_code"] == code


def trim_table(gain_code8, gain_second, stop=None):
    """A trim run with code 8's gain in its first window and the second code's after the short hold."""
    stop = passband.TRIM_STOP if stop is None else stop
    time = np.linspace(0, stop, int(stop / 2e-9) + 1)
    vin = 10e-3 * np.sin(2 * math.pi * 250e3 * (time - passband.TRIM_RELEASE_AT))
    vin = np.where(time < passband.TRIM_RELEASE_AT, 0.0, vin)
    gain = np.where(time < passband.TRIM_PAUSE_AT, 10 ** (gain_code8 / 20), 10 ** (gain_second / 20))
    vout = gain * vin
    return {"time": time, "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2, "v(outp)": 0.9 + vout / 2,
            "v(outn)": 0.9 - vout / 2, "v(vcm)": np.full_like(time, 0.9)}


def test_trim_deck_resumes_only_for_a_second_code(monkeypatch):
    from ossicle import simulate
    for name in ("header", "netlist", "levels"):
        monkeypatch.setattr(simulate, name, lambda **_: "")
    lines = passband.trim_deck().splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[2:4] == ["stop when time = 8.1e-06", "run"]
    assert control[4].startswith("wrdata trim_part.txt")
    assert control[5].endswith("-m ossicle.passband trim-code trim_part.txt trim_code.cir")
    assert control[6:] == ["source trim_code.cir", "if second", "resume", "end",
                           "wrdata trim.txt " + " ".join(passband.SAVES)]
    assert "vhold hold_source 0 pwl(0 {vdd} 3.1e-06 {vdd} 3.1001e-06 0 8.1e-06 0 8.1001e-06 {vdd} " \
           "8.6e-06 {vdd} 8.6001e-06 0)" in lines
    assert passband.TRIM_SECOND_AT - passband.TRIM_PAUSE_AT == pytest.approx(1.5e-6)


def alter_levels(line):
    values = [float(value) for value in line.split("= [")[1].rstrip("] ").split()]
    return values[1::2]


@pytest.mark.parametrize("gain, code", [(24.55, 7), (23.7, 9)])
def test_trim_code_script_sets_the_predicted_code_under_the_hold(gain, code):
    text = passband.trim_code_script(trim_table(gain, 0.0))
    lines = text.splitlines()
    assert lines[:3] == ["*ng_script", f"* code = {code}", "let second = 1"]
    for bit, line in enumerate(lines[3:]):
        assert line.startswith(f"alter @vtrim{bit}[pwl] = [ 0 ")
        before = 1.8 * ((8 >> bit) & 1)
        after = 1.8 * ((code >> bit) & 1)
        assert alter_levels(line) == pytest.approx([before, before, after])
        assert f" {passband.TRIM_PAUSE_AT:.6g} " in line
    assert len(lines) == 7


def test_trim_code_script_at_code_8_ends_the_run():
    assert passband.trim_code_script(trim_table(24.1, 0.0)) == "*ng_script\n* code = 8\nlet second = 0\n"


def test_trim_code_script_without_code_8_window_fails():
    table = trim_table(24.1, 0.0)
    short = table["time"] < passband.TRIM_READY_AT + 0.5 * passband.WINDOW
    with pytest.raises(MeasureError):
        passband.trim_code_script({name: values[short] for name, values in table.items()})


def fake_trim_run(monkeypatch, tmp_path, table, script):
    from ossicle import simulate

    def run(deck, folder, name, required=(), pauses=0):
        assert pauses == 1
        if script is not None:
            (folder / f"{name}_code.cir").write_text(script)
        return table

    monkeypatch.setattr(simulate, "run", run)
    monkeypatch.setattr(passband, "trim_deck", lambda name="trim": "")


def test_trim_run_reads_both_codes_in_their_windows(monkeypatch, tmp_path):
    table = trim_table(24.55, 24.25)
    fake_trim_run(monkeypatch, tmp_path, table, passband.trim_code_script(table))
    nominal, predicted, measured = passband.trim_run(tmp_path)
    assert (predicted, nominal, measured) == (7, pytest.approx(24.55, abs=0.01), pytest.approx(24.25, abs=0.01))


def test_trim_run_that_keeps_code_8_ends_at_the_pause(monkeypatch, tmp_path):
    table = trim_table(24.2, 0.0, stop=passband.TRIM_PAUSE_AT)
    fake_trim_run(monkeypatch, tmp_path, table, passband.trim_code_script(table))
    assert passband.trim_run(tmp_path) == (pytest.approx(24.2, abs=0.01), 8, pytest.approx(24.2, abs=0.01))


@pytest.mark.parametrize("script", [None, "*ng_script\n* code = 6\nlet second = 1\n", "* code = seven\n"])
def test_trim_run_fails_on_a_missing_wrong_or_garbled_code(monkeypatch, tmp_path, script):
    fake_trim_run(monkeypatch, tmp_path, trim_table(24.55, 24.25), script)
    with pytest.raises(MeasureError):
        passband.trim_run(tmp_path)


def test_trim_run_without_its_second_window_fails(monkeypatch, tmp_path):
    table = trim_table(24.55, 24.25, stop=passband.TRIM_PAUSE_AT)
    fake_trim_run(monkeypatch, tmp_path, table, passband.trim_code_script(table))
    with pytest.raises(MeasureError):
        passband.trim_run(tmp_path)


def test_trim_code_command_writes_no_script_on_a_bad_part(tmp_path):
    part = tmp_path / "trim_part.txt"
    part.write_text("time v(inp)\n0 0.9\n")
    script = tmp_path / "trim_code.cir"
    assert passband.trim_code(part, script) == 1
    assert not script.exists()


def cold_table(gain, cm_offset):
    time = np.linspace(0, passband.COLD_STOP, int(passband.COLD_STOP / 2e-9) + 1)
    vin = 1.5e-3 * np.sin(2 * math.pi * 250e3 * time)
    vout = 1.5e-3 * 10 ** (gain / 20) * np.sin(2 * math.pi * 250e3 * time + 0.4)
    vcm = np.full_like(time, 0.99)
    common = vcm + np.where(time > passband.RELEASE_AT, cm_offset, 0.3)
    return {"time": time, "v(inp)": 0.99 + vin / 2, "v(inn)": 0.99 - vin / 2,
            "v(outp)": common + vout / 2, "v(outn)": common - vout / 2, "v(vcm)": vcm}


@pytest.mark.parametrize("gain, offset", [(26.2, 0.068), (24.0, -0.0234)])
def test_cold_figures_known_answer(gain, offset):
    figures = passband.cold_figures(cold_table(gain, offset))
    assert figures["gain_cold_db"] == pytest.approx(gain, abs=0.01)
    assert figures["cm_error_cold_mv"] == pytest.approx(abs(offset) * 1e3, rel=1e-3)


def test_cold_figures_without_a_whole_window_fail():
    table = cold_table(24.0, 0.0)
    short = table["time"] < passband.READY_AT + 0.5 * passband.WINDOW
    with pytest.raises(MeasureError):
        passband.cold_figures({name: values[short] for name, values in table.items()})


def test_cold_deck_runs_cold_at_the_top_of_the_supply_in_the_2m_range(monkeypatch):
    from ossicle import simulate
    asked = {}
    monkeypatch.setattr(simulate, "header", lambda **conditions: asked.update(conditions) or "")
    monkeypatch.setattr(simulate, "netlist", lambda: "")
    monkeypatch.setattr(simulate, "levels", lambda: "")
    deck = passband.cold_deck(6)
    assert asked == {"temp": -40, "vdd": 1.98}
    assert "vrange range_source 0 pwl(0 {vdd})" in deck
    assert "vhold hold_source 0 pwl(0 {vdd} 4.1e-06 {vdd} 4.1001e-06 0)" in deck
    assert "vtrim0 trim0_source 0 pwl(0 0)" in deck and "vtrim1 trim1_source 0 pwl(0 {vdd})" in deck
    assert "vtrim2 trim2_source 0 pwl(0 {vdd})" in deck and "vtrim3 trim3_source 0 pwl(0 0)" in deck
    assert f".tran 2n {passband.COLD_STOP:.6g}" in deck


@pytest.mark.parametrize("arguments, runs", [({}, ["tones"]), ({"cold_corners": ["fast_hot"]}, ["tones"]),
                                             ({"cold_corners": ["fast_hot", "tt"]}, ["tones", "cold"])])
def test_cold_run_takes_the_trim_code_only_at_a_listed_corner(monkeypatch, tmp_path, capsys, arguments, runs):
    from ossicle import simulate
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    calls = fake_runs(monkeypatch, 24.6)
    monkeypatch.setattr(passband, "hd3_figures", lambda table: {"hd3_output_mvpp": 201.0, "hd3_dbc": -70.0})
    monkeypatch.setattr(passband.measure, "bandwidth_first_order", lambda tones, gains: 1e6)
    decks = []

    def run(deck, folder, name, required=(), pauses=0):
        decks.append(deck)
        calls.append(("cold", None, name))
        return cold_table(26.2, 0.068)

    monkeypatch.setattr(passband, "cold_deck", lambda code: f"cold at code {code}")
    monkeypatch.setattr(simulate, "run", run)
    assert passband.main(**arguments) == 0
    assert [name for _, _, name in calls if not name.startswith("trim")] == runs
    printed = capsys.readouterr().out
    if "cold" in runs:
        assert decks == ["cold at code 6"]
        assert "gain_cold_db = 26.2" in printed and "cm_error_cold_mv = 68" in printed
    else:
        assert "cold" not in printed
