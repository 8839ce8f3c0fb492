import numpy as np
import pytest

from presla.wrdata import DataError, read_params, read_wrdata

SAMPLE = """ v-sweep          vin              vout
 -5.00000000e-02 -5.00000000e-02  1.00000000e-01
  0.00000000e+00  0.00000000e+00  2.50000000e-03
  5.00000000e-02  5.00000000e-02 -9.50000000e-02
"""


def write(tmp_path, text, name="table.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# TABLES
def test_columns_by_name(tmp_path):
    table = read_wrdata(write(tmp_path, SAMPLE))
    vout, vin = table.column("vout"), table.column("vin")
    np.testing.assert_array_equal(vin, [-0.05, 0.0, 0.05])
    np.testing.assert_array_equal(vout, [0.1, 0.0025, -0.095])


def test_names_and_length(tmp_path):
    table = read_wrdata(write(tmp_path, SAMPLE))
    assert table.names == ["v-sweep", "vin", "vout"]
    assert len(table) == 3
    np.testing.assert_array_equal(table.column("v-sweep"), [-0.05, 0.0, 0.05])


def test_round_trip_of_fixture(write_table):
    path = write_table("a.dat", ["time", "vout"], [[0.0, 1e-6], [1.25e-3, -2.5e-3]])
    np.testing.assert_array_equal(read_wrdata(path).column("vout"), [1.25e-3, -2.5e-3])


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_column(tmp_path):
    with pytest.raises(DataError, match="no column 'vdiff'"):
        read_wrdata(write(tmp_path, SAMPLE)).column("vdiff")


def test_complex_vector_is_ambiguous(tmp_path):
    text = " frequency v(out) v(out)\n 1.0e+01 1.0e+00 0.0e+00\n"
    with pytest.raises(DataError, match="appears 2 times"):
        read_wrdata(write(tmp_path, text)).column("v(out)")


@pytest.mark.parametrize(
    "row, message",
    [
        (" 1.0e-01 2.0e-01", "2 fields"),
        (" 1.0e-01 2.0e-01 3.0e-01 4.0e-01", "4 fields"),
        (" 1.0e-01 abc 3.0e-01", "not a number"),
        (" 1.0e-01 1_0 3.0e-01", "not a number"),
        (" 1.0e-01 nan 3.0e-01", "not a finite number"),
        (" 1.0e-01 -nan 3.0e-01", "not a finite number"),
        (" 1.0e-01 inf 3.0e-01", "not a finite number"),
        (" 1.0e-01 1.0e+999 3.0e-01", "not a finite number"),
    ],
)
def test_garbled_row(tmp_path, row, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(write(tmp_path, SAMPLE + row + "\n"))


def test_no_header(tmp_path):
    text = "".join(SAMPLE.splitlines(keepends=True)[1:])
    with pytest.raises(DataError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize(
    "text, message", [("", "empty"), ("\n  \n", "empty"), (" time vout\n", "no data")]
)
def test_empty(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(write(tmp_path, text))


# PARAMETER FILES
def test_params(tmp_path):
    text = "# written by the deck\nt_step = 2.0e-05\nt_enable=1e-05  # enable edge\n\n"
    path = write(tmp_path, text)
    assert read_params(path, ["t_enable", "t_step"]) == {"t_enable": 1e-05, "t_step": 2e-05}


def test_params_optional(tmp_path):
    path = write(tmp_path, "a = 1\nb = 2\n")
    assert read_params(path, ["a"], ["b", "c"]) == {"a": 1.0, "b": 2.0}


@pytest.mark.parametrize(
    "text, message",
    [
        ("a = 1\n", "missing keys: b"),
        ("a = 1\nb\n", "expected 'key = value'"),
        ("a = 1\nb =\n", "expected 'key = value'"),
        ("a = 1\nb = 2 3\n", "expected 'key = value'"),
        ("a = 1\nb = two\n", "not a number"),
        ("a = 1\nb = nan\n", "not a finite number"),
        ("a = 1\nb = 2\nc = 3\n", "unknown key 'c'"),
        ("a = 1\nb = 2\na = 3\n", "given twice"),
    ],
)
def test_params_garbled(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_params(write(tmp_path, text, "bench.par"), ["a", "b"])


def test_params_missing_file(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_params(tmp_path / "bench.par", ["a"])
