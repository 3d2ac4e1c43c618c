import pytest

from hyalo import model
from hyalo.measure import MeasurementError


def quadratic_points(a, b, c):
    return {tune: a + b * tune + c * tune**2 for tune in model.TUNES}


def test_crossing_tune_on_a_known_quadratic():
    # f = 2000 + 400 v - 100 v^2 reaches 2140 MHz at v = 2 - sqrt(2.6), the root inside the range
    points = quadratic_points(2000.0, 400.0, -100.0)
    assert model.crossing_tune(points, 2140.0) == pytest.approx(2 - 2.6**0.5, abs=1e-9)


def test_crossing_tune_out_of_range_fails():
    with pytest.raises(MeasurementError, match="no single vtune"):
        model.crossing_tune(quadratic_points(2000.0, 100.0, 0.0), 2140.0)


def table_of(at_vcal, span=200.0):
    """Bands at vcal as given, each spanning span MHz evenly over vtune."""
    table = {}
    for band, mhz in enumerate(at_vcal):
        for tune in model.TUNES:
            table[band, tune] = (mhz + span * (tune - 0.6) / 0.8, 0.0, 0.9)
    return table


def test_candidate_bands_follow_the_search():
    # T - 1 counts are 2132 MHz and T counts 2145 MHz
    at_vcal = [2350, 2300, 2250, 2200, 2150, 2100, 2050, 2000]
    assert model.candidate_bands(table_of(at_vcal)) == [4]
    at_vcal[4] = 2133
    assert model.candidate_bands(table_of(at_vcal)) == [3, 4]


def test_candidate_bands_need_the_spare():
    at_vcal = [2350, 2300, 2250, 2200, 2150, 2100, 2050, 2000]
    with pytest.raises(MeasurementError, match="no band can be calibrated"):
        model.candidate_bands(table_of(at_vcal, span=20.0))


def test_segments_follow_each_other():
    times = [model.segment_times(index) for index in model.BANDS]
    assert times[0] == (0.0, model.START, model.START + model.WINDOW)
    for earlier, later in zip(times, times[1:]):
        assert later[0] == pytest.approx(earlier[2])
        assert later[1] - later[0] == pytest.approx(model.SETTLE)
        assert later[2] - later[1] == pytest.approx(model.WINDOW)


def test_corner_needs_the_sign_off_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        model.Corner()


@pytest.mark.parametrize("tail, nmos, pmos, expected", [
    (1.6e-3, 0.8e-3, 0.8e-3, 0.0),
    (1.6e-3, 0.8e-3, 0.84e-3, 5.0),
    (1.68e-3, 0.8e-3, 0.8e-3, 5.0),
    (1.6e-3, 0.76e-3, 0.8e-3, 5.0),
])
def test_copy_error_picks_the_worst_copy(tail, nmos, pmos, expected):
    values = {"coil_current": 1.6e-3, "id_tail": tail, "id_nmos": nmos, "id_pmos": pmos}
    assert model.copy_error_pct(values) == pytest.approx(expected, abs=1e-9)
