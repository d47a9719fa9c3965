import json
import math
from pathlib import Path

import pytest

from ossicle import cm_mismatch
from ossicle.cm_mismatch import SummaryError


def write_samples(folder, values):
    for index, value in enumerate(values, start=1):
        run = folder / "spec" / "cm_mismatch" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"cm_error_mv = {value}\n")


def test_summary_known_answer():
    figures = cm_mismatch.summary([1.0, 3.0], 9.1, 40.0)
    assert figures["mean_mv"] == pytest.approx(2.0)
    assert figures["sigma_mv"] == pytest.approx(math.sqrt(2))
    assert figures["three_sigma_mv"] == pytest.approx(3 * math.sqrt(2))
    assert figures["total_mv"] == pytest.approx(2.0 + 3 * math.sqrt(2) + 9.1)
    assert figures["within"]


def test_summary_takes_a_negative_mean_as_a_distance():
    positive = cm_mismatch.summary([1.0, 3.0], 9.1, 40.0)
    negative = cm_mismatch.summary([-1.0, -3.0], 9.1, 40.0)
    assert negative["mean_mv"] == pytest.approx(-2.0)
    assert negative["total_mv"] == pytest.approx(positive["total_mv"])


@pytest.mark.parametrize("values", [[-12.0, 4.0, 1.0], [1.0, 4.0, -12.0]])
def test_worst_sample_in_either_order(values):
    assert cm_mismatch.summary(values, 9.1, 40.0)["worst_sample_mv"] == -12.0


def test_summary_over_the_limit():
    assert not cm_mismatch.summary([20.0, 30.0], 9.1, 40.0)["within"]


@pytest.mark.parametrize("values, corner", [([5.0], 9.1), ([1.0, 2.0], -9.1), ([1.0, 2.0], math.nan)])
def test_summary_refuses_bad_input(values, corner):
    with pytest.raises(SummaryError):
        cm_mismatch.summary(values, corner, 40.0)


def test_sample_values_reads_every_log(tmp_path):
    write_samples(tmp_path, [-5.2, 0.4, 2.0])
    assert sorted(cm_mismatch.sample_values(tmp_path, 3)) == [-5.2, 0.4, 2.0]


def test_sample_values_needs_every_sample(tmp_path):
    write_samples(tmp_path, [-5.2, 0.4])
    with pytest.raises(SummaryError):
        cm_mismatch.sample_values(tmp_path, 3)


@pytest.mark.parametrize("text", ["", "cm_error_mv = none\n", "cm_error_mv = 1.0\ncm_error_mv = 2.0\n", "cm_error_mv = inf\n"])
def test_sample_values_refuses_a_garbled_log(tmp_path, text):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "cm_mismatch" / "tt_sample_2" / "post.log").write_text(text)
    with pytest.raises(SummaryError):
        cm_mismatch.sample_values(tmp_path, 2)


def test_limit_comes_from_the_locked_file():
    assert cm_mismatch.limit_of(Path(__file__).parents[1] / "signoff" / "channel.limits.toml") == 40.0


def test_limit_without_the_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "offset"\nmax = 4\n')
    with pytest.raises(SummaryError):
        cm_mismatch.limit_of(limits)


def test_main_writes_the_record_and_fails_over_the_limit(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 3.0])
    assert cm_mismatch.main([str(tmp_path), "--samples", "2", "--corner-mv", "9.1"]) == 0
    assert "total_mv = 15.34" in capsys.readouterr().out
    assert cm_mismatch.main([str(tmp_path), "--samples", "2", "--corner-mv", "35"]) == 1
    assert cm_mismatch.main([str(tmp_path), "--samples", "3", "--corner-mv", "9.1"]) == 1


LIMITS = Path(__file__).parents[1] / "signoff" / "channel.limits.toml"


def write_report(path, figures, verdict="OPEN"):
    path.write_text(json.dumps({"name": "channel", "verdict": verdict, "figures": figures, "checks": {}}))
    return path


def test_corner_comes_from_the_report(tmp_path):
    report = write_report(tmp_path / "report.json", {"spec.gain_1m": 24.23, "spec.cm_error": 1.9})
    value, source = cm_mismatch.corner_from_report(report)
    assert value == 1.9
    assert "spec.cm_error" in source and "OPEN" in source


def test_corner_of_a_row_run_on_the_schematic(tmp_path):
    report = write_report(tmp_path / "report.json", {"spec.cm_error.schematic": 2.4})
    assert cm_mismatch.corner_from_report(report)[0] == 2.4


@pytest.mark.parametrize("figures", [{}, {"spec.gain_1m": 24.2}, {"spec.cm_error": -1.2},
                                     {"spec.cm_error": "1.9"}, {"spec.cm_error": None}, {"spec.cm_error": True},
                                     {"spec.cm_error": 1.9, "spec.cm_error.schematic": 2.4}])
def test_report_without_one_good_figure_fails(tmp_path, figures):
    with pytest.raises(SummaryError):
        cm_mismatch.corner_from_report(write_report(tmp_path / "report.json", figures))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"figures": [1]}', '{"figures": {"spec.cm_error": NaN}}'])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(SummaryError):
        cm_mismatch.corner_from_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SummaryError):
        cm_mismatch.corner_from_report(tmp_path / "report.json")


def test_main_takes_the_corner_from_the_report_or_the_command_line(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 3.0])
    report = write_report(tmp_path / "report.json", {"spec.cm_error": 9.1})
    assert cm_mismatch.main([str(tmp_path), "--samples", "2", "--report", str(report)]) == 0
    out = capsys.readouterr().out
    assert "total_mv = 15.34" in out and "corner_source = worst corner of spec.cm_error" in out
    assert cm_mismatch.main([str(tmp_path), "--samples", "2", "--report", str(report), "--corner-mv", "35"]) == 1
    assert "corner_source = given on the command line" in capsys.readouterr().out


def test_main_without_a_corner_figure_fails(tmp_path, capsys):
    write_samples(tmp_path, [1.0, 3.0])
    absent = str(tmp_path / "report.json")
    assert cm_mismatch.main([str(tmp_path), "--samples", "2", "--report", absent]) == 1
    assert cm_mismatch.main(["--corner-only", "--report", absent]) == 1
    assert "no sign-off report" in capsys.readouterr().err


def test_corner_only_prints_the_figure(tmp_path, capsys):
    report = write_report(tmp_path / "report.json", {"spec.cm_error": 1.9})
    assert cm_mismatch.main(["--corner-only", "--report", str(report), "--limits", str(LIMITS)]) == 0
    assert "corner_cm_error_mv = 1.9\n" in capsys.readouterr().out


def test_report_is_read_only_for_the_passband_row(tmp_path):
    report = write_report(tmp_path / "report.json", {"spec.cm_error": 1.9})
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "cm_error"\nfigure = "function.cm_error_mv"\nmax = 40\n')
    assert cm_mismatch.main(["--corner-only", "--report", str(report), "--limits", str(limits)]) == 1
