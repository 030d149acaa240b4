import pytest

from tusmix.waveform import WaveformError, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = read_table(write(tmp_path / "a.txt", " time v(if)\n 0 1.0\n 1e-12 1.5\n"), ["v(if)"])
    assert list(table["v(if)"]) == [1.0, 1.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        read_table(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(WaveformError, match="not a number"):
        read_table(write(tmp_path / "b.txt", " time v(if)\n 0 1.0\n 1e-12 abc\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(WaveformError, match="fields"):
        read_table(write(tmp_path / "c.txt", " time v(if)\n 0 1.0\n 1e-12\n"))


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing columns"):
        read_table(write(tmp_path / "d.txt", " time v(if)\n 0 1.0\n 1e-12 2\n"), ["i(vdd)"])


def test_empty_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path / "e.txt", " time v(if)\n"))
