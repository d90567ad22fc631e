import numpy as np
import pytest

from conftest import truncate, write_raw
from elerin import MeasurementError
from elerin.rawfile import RawFileError, read


def source_a(t):
    return np.interp(t, [0, 1e-9, 2e-9, 5e-9, 6e-9, 10e-9], [0, 0, 1, 1, -0.5, -0.5])


def copy(cases, tmp_path, name):
    target = tmp_path / name
    target.write_bytes((cases / name).read_bytes())
    return target


def test_error_classes():
    assert issubclass(RawFileError, MeasurementError)
    assert issubclass(MeasurementError, ValueError)


@pytest.mark.parametrize("name", ["rawfile_binary.raw", "rawfile_ascii.raw"])
def test_ngspice_file(cases, name):
    record = read(cases / name)
    assert list(record) == ["time", "v(a)", "v(b)", "v(c)", "i(va)"]

    t = record["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(10e-9)
    np.testing.assert_allclose(record["v(a)"], source_a(t), atol=1e-12)
    np.testing.assert_allclose(record["v(c)"], 2 * record["v(a)"], atol=1e-12)

    # a source's current counts positive into its + node
    np.testing.assert_allclose(record["i(va)"], (record["v(b)"] - record["v(a)"]) / 1e3, atol=1e-15)

    # ramp of 1 ns into 1 ns, then 3 ns of settling
    assert t[np.searchsorted(t, 5e-9)] == pytest.approx(5e-9)
    expected = 1 - (1 - np.exp(-1)) * np.exp(-3)
    assert record["v(b)"][np.searchsorted(t, 5e-9)] == pytest.approx(expected, abs=1e-3)


def test_ascii_equals_binary(cases):
    binary, ascii = read(cases / "rawfile_binary.raw"), read(cases / "rawfile_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-300)


def test_several_plots_give_the_last(cases):
    record = read(cases / "rawfile_multi.raw")
    assert list(record) == ["time", "v(b)", "v(c)"]
    assert record["time"][-1] == pytest.approx(8e-9)
    np.testing.assert_allclose(record["v(c)"], 2 * source_a(record["time"]), atol=1e-12)


def test_complex_file_raises(cases):
    with pytest.raises(RawFileError, match="complex"):
        read(cases / "rawfile_ac.raw")


@pytest.mark.parametrize("ascii", [False, True])
def test_writer_matches_ngspice(cases, tmp_path, ascii):
    name = "rawfile_ascii.raw" if ascii else "rawfile_binary.raw"
    original = (cases / name).read_bytes()
    written = write_raw(tmp_path / name, read(cases / name), ascii=ascii).read_bytes()
    marker = b"Values:\n" if ascii else b"Binary:\n"
    assert written.split(marker)[1] == original.split(marker)[1]


@pytest.mark.parametrize("ascii", [False, True])
def test_names_in_lower_case(tmp_path, ascii):
    t = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "case.raw", {"time": t, "V(OUTP)": t * 2, "I(Vdd)": -t}, ascii=ascii)
    record = read(path)
    assert list(record) == ["time", "v(outp)", "i(vdd)"]
    np.testing.assert_allclose(record["v(outp)"], 2 * t, rtol=1e-14)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="No such file"):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")


@pytest.mark.parametrize("text", [
    b"this is not a raw file\n",
    b"\x00\x17\xff\x10" * 64,
    b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\n",
    b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n",
])
def test_garbled_header(tmp_path, text):
    (tmp_path / "garbled.raw").write_bytes(text)
    with pytest.raises(RawFileError):
        read(tmp_path / "garbled.raw")


@pytest.mark.parametrize("name", ["rawfile_binary.raw", "rawfile_ascii.raw"])
@pytest.mark.parametrize("keep", [0.97, 0.6])
def test_truncated_file(cases, tmp_path, name, keep):
    path = truncate(copy(cases, tmp_path, name), keep)
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


@pytest.mark.parametrize("name", ["rawfile_binary.raw", "rawfile_ascii.raw"])
@pytest.mark.parametrize("field, value", [
    ("No. Points: 71", "No. Points: 72"),
    ("No. Points: 71", "No. Points: 70"),
    ("No. Variables: 5", "No. Variables: 6"),
    ("No. Variables: 5", "No. Variables: 4"),
])
def test_counts_disagree_with_data(cases, tmp_path, name, field, value):
    path = copy(cases, tmp_path, name)
    data = path.read_bytes()
    assert field.encode() in data
    path.write_bytes(data.replace(field.encode(), value.encode()))
    with pytest.raises(RawFileError):
        read(path)


@pytest.mark.parametrize("ascii", [False, True])
def test_nan_in_data(tmp_path, ascii):
    t = np.linspace(0, 1e-9, 11)
    v = np.ones_like(t)
    v[4] = np.nan
    with pytest.raises(RawFileError, match="NaN"):
        read(write_raw(tmp_path / "nan.raw", {"time": t, "v(a)": v}, ascii=ascii))


@pytest.mark.parametrize("ascii", [False, True])
def test_time_not_increasing(tmp_path, ascii):
    t = np.linspace(0, 1e-9, 11)
    t[[5, 6]] = t[[6, 5]]
    with pytest.raises(RawFileError, match="time"):
        read(write_raw(tmp_path / "time.raw", {"time": t, "v(a)": t}, ascii=ascii))


def test_repeated_time_point(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    t[6] = t[5]
    with pytest.raises(RawFileError, match="time"):
        read(write_raw(tmp_path / "time.raw", {"time": t, "v(a)": t}))
