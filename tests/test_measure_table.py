import numpy as np
import pytest

from measure.table import MeasureError, emit, read_table, run, run_folder


def test_reads_columns_by_name(cases):
    table = read_table(cases / "table/good.txt")
    assert table.names == ["vpd", "vpd", "z0", "z15"]
    assert len(table) == 3
    np.testing.assert_array_equal(table.column("z0"), [0, 2, 4])
    np.testing.assert_array_equal(table.column("z15"), [0, -1, -2])
    np.testing.assert_array_equal(table.column("vpd"), table.scale)


def test_complex_pair_is_ambiguous(cases):
    table = read_table(cases / "table/complex.txt")
    with pytest.raises(MeasureError, match="ambiguous"):
        table.column("v(b)")


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header"),
    ("ragged.txt", "line 3 has 2 values"),
    ("nan.txt", "not finite"),
])
def test_bad_files_fail(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(cases / "table" / name)


def test_garbled_value_fails(cases):
    with pytest.raises(MeasureError, match="'4.00000000e-0l' is not a number"):
        read_table(cases / "linearity/garbled/linearity.txt")


def test_missing_column_fails(cases):
    table = read_table(cases / "table/good.txt")
    with pytest.raises(MeasureError, match="no column 'cds'"):
        table.column("cds")


def test_short_file_fails(cases):
    with pytest.raises(MeasureError, match="3 rows"):
        read_table(cases / "table/good.txt", min_rows=4)


def test_run_folder_checks_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="not set"):
        run_folder()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError, match="not a folder"):
        run_folder()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == tmp_path


def test_emit_refuses_non_finite(capsys):
    emit("gain_v_per_v", 0.8)
    assert capsys.readouterr().out == "gain_v_per_v = 0.8\n"
    with pytest.raises(MeasureError):
        emit("gain_v_per_v", float("nan"))


def test_run_turns_error_into_exit_code(capsys):
    def failing():
        raise MeasureError("linearity.txt: file missing")

    assert run(failing) == 1
    assert capsys.readouterr().err == "error: linearity.txt: file missing\n"
    assert run(lambda: None) == 0
