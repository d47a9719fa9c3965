import pytest

from ossicle.waveform import WaveformError, read_table


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(outp) v(outn)\n 0 0.9 0.9\n 1e-9 0.95 0.85\n 2e-9 1.0 0.8\n")
    table = read_table(path, required=["v(outp)"])
    assert list(table["v(outn)"]) == [0.9, 0.85, 0.8]
    assert table["time"][-1] == 2e-9


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "time v(outp)\n0 1\n1 2\n")
    with pytest.raises(WaveformError):
        read_table(path, required=["v(outn)"])


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, "time v(outp)\n0 1\n1 2x\n")
    with pytest.raises(WaveformError):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path, "time v(outp)\n0 1\n1\n")
    with pytest.raises(WaveformError):
        read_table(path)


def test_nan_fails(tmp_path):
    path = write(tmp_path, "time v(outp)\n0 1\n1 nan\n")
    with pytest.raises(WaveformError):
        read_table(path)
