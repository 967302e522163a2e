from pathlib import Path

import numpy as np
import pytest

from hoop import MeasurementError, wrdata

CASES = Path(__file__).parent / "cases"


def write(folder, text, name="data.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_complex_pairs_from_ngspice():
    data = wrdata.read(CASES / "ngspice_ac.txt")
    assert list(data) == ["frequency", "v(in)", "v(a)"]
    assert np.allclose(wrdata.scale(data), [1e9, 2e9, 3e9])
    assert np.iscomplexobj(data["v(a)"])
    assert data["v(a)"][1] == pytest.approx(7.16956800e-01 - 4.50477243e-01j)
    assert np.allclose(data["v(in)"], 1)


def test_real_columns_and_case_insensitive_lookup():
    data = wrdata.read(CASES / "ngspice_noise.txt", require=["INOISE_SPECTRUM"])
    assert not np.iscomplexobj(data["onoise_spectrum"])
    assert wrdata.vector(data, "ONoise_Spectrum")[2] == pytest.approx(6.62512894e-10)


def test_upper_case_header_is_lowered(tmp_path):
    path = write(tmp_path, " time V(XDUT.OUT) I(VDD)\n 0 1 2\n 1e-9 3 4\n")
    data = wrdata.read(path, require=["v(xdut.out)"])
    assert data["i(vdd)"][1] == 4


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (" 0 1\n 1 2\n", "no header"),
    (" time v(a)\n", "no data"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "columns"),
    (" time v(a)\n 0 1\n 1e-9\n", "columns"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "not numeric"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "NaN"),
    (" time v(a)\n 0 1\n 1e-9 inf\n", "NaN"),
    (" time v(a)\n 0 1\n 0 2\n", "not increasing"),
    (" time v(a)\n 1e-9 1\n 0 2\n", "not increasing"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "twice"),
])
def test_garbled_files_raise(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        wrdata.read(tmp_path / "absent.txt")


def test_absent_vector_raises():
    with pytest.raises(MeasurementError, match="v\\(rfin\\) absent"):
        wrdata.read(CASES / "ngspice_ac.txt", require=["v(a)", "v(rfin)"])


def test_log_scalars():
    values = wrdata.read_scalars(
        CASES / "run.log", ["out_alone", "OUT_TOP", "i2_alone", "i2_top", "t_enable"])
    assert values["out_alone"] == pytest.approx(0.6012)
    assert values["OUT_TOP"] == pytest.approx(0.6104)
    assert values["i2_top"] == pytest.approx(1.27e-4)
    assert values["t_enable"] == pytest.approx(5e-9)


def test_log_scalar_last_value_wins(tmp_path):
    path = write(tmp_path, "x = 1\nx = 2.5e-3\n", "run.log")
    assert wrdata.read_scalars(path, ["x"])["x"] == pytest.approx(2.5e-3)


def test_log_scalar_absent_or_bad(tmp_path):
    with pytest.raises(MeasurementError, match="i3_top not found"):
        wrdata.read_scalars(CASES / "run.log", ["out_alone", "i3_top"])
    with pytest.raises(MeasurementError, match="not a number"):
        wrdata.read_scalars(write(tmp_path, "x = nan\n", "run.log"), ["x"])
    with pytest.raises(MeasurementError, match="not found"):
        wrdata.read_scalars(tmp_path / "absent.log", ["x"])
