import numpy as np
import pytest

from hoop import MeasurementError, headroom


def columns(**pairs):
    return {name: np.array([value]) for name, value in pairs.items()}


def test_margins_known():
    data = columns(m3_vds=0.30, m3_vdss=0.22, m6_vds=0.25, m6_vdss=0.28)
    found = headroom.margins(data, ("m3", "m6"))
    assert found["m3"] == pytest.approx(0.08)
    assert found["m6"] == pytest.approx(-0.03)
    assert headroom.smallest(found) == ("m6", pytest.approx(-0.03))


def test_margins_read_complex_columns():
    data = {"m3_vds": np.array([0.3 + 0j]), "m3_vdss": np.array([0.2 + 0j])}
    assert headroom.margins(data, ("m3",))["m3"] == pytest.approx(0.1)


def test_margins_missing_column():
    with pytest.raises(MeasurementError, match="m6_vdss absent"):
        headroom.margins(columns(m6_vds=0.3), ("m6",), "x.txt")


def test_margins_bad_saturation_voltage():
    with pytest.raises(MeasurementError, match="not positive"):
        headroom.margins(columns(m3_vds=0.3, m3_vdss=0.0), ("m3",))


def test_margins_more_than_one_value():
    data = {"m3_vds": np.array([0.3, 0.3]), "m3_vdss": np.array([0.2, 0.2])}
    with pytest.raises(MeasurementError, match="2 values"):
        headroom.margins(data, ("m3",))


def test_smallest_of_nothing():
    with pytest.raises(MeasurementError):
        headroom.smallest({})


def test_supply_response_at_20_mhz():
    freq = np.array([20e6])
    assert headroom.supply_response(freq, np.array([0.06 + 0.08j])) == pytest.approx(0.1)


def test_supply_response_wrong_frequency():
    with pytest.raises(MeasurementError):
        headroom.supply_response(np.array([50e6]), np.array([0.1]))


def test_reference_drop():
    assert headroom.reference(columns(reference=0.105)) == pytest.approx(0.105)


@pytest.mark.parametrize("data, text", [({}, "reference absent"),
                                        ({"reference": np.array([0.0])}, "not one positive"),
                                        ({"reference": np.array([0.1, 0.1])}, "not one positive")])
def test_reference_drop_unreadable(data, text):
    with pytest.raises(MeasurementError, match=text):
        headroom.reference(data, "x.txt")
