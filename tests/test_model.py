import pytest

from hyalo import model
from hyalo.design import TUNE_LOW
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


def prediction_of(at_vcal, span=200.0):
    """Bands at vcal as given, each spanning span MHz evenly over vtune, as the model predicts them."""
    prediction = {}
    for band, mhz in enumerate(at_vcal):
        for tune in model.TUNES:
            prediction[band, tune] = (mhz + span * (tune - 0.6) / 0.8, 0.9)
    return prediction


def test_candidate_bands_follow_the_search():
    # T - 1 counts are 2132 MHz and T counts 2145 MHz
    at_vcal = [2350, 2300, 2250, 2200, 2150, 2100, 2050, 2000]
    assert model.candidate_bands(dict(enumerate(at_vcal)), prediction_of(at_vcal)) == [4]
    at_vcal[4] = 2133
    assert model.candidate_bands(dict(enumerate(at_vcal)), prediction_of(at_vcal)) == [3, 4]


def test_candidate_bands_fail_on_a_choosable_band_without_spare(capsys):
    # band 3 reaches 2150 to 2250 MHz in the model, so it can never tune down to 2125 MHz
    at_vcal = [2350, 2300, 2250, 2200, 2133, 2100, 2050, 2000]
    prediction = prediction_of(at_vcal)
    for tune, mhz in zip(model.TUNES, (2150.0, 2200.0, 2250.0)):
        prediction[3, tune] = (mhz, 0.9)
    with pytest.raises(MeasurementError, match=r"bands \[3\] can be chosen without 15 MHz spare"):
        model.candidate_bands(dict(enumerate(at_vcal)), prediction)
    assert "band 3 can be chosen but spans 2150.0 to 2250.0 MHz" in capsys.readouterr().out


def test_candidate_bands_ignore_the_spare_of_a_band_never_chosen():
    at_vcal = [2350, 2300, 2250, 2200, 2150, 2100, 2050, 2000]
    prediction = prediction_of(at_vcal)
    prediction[0, TUNE_LOW] = (2300.0, 0.9)
    assert model.candidate_bands(dict(enumerate(at_vcal)), prediction) == [4]


def test_candidate_bands_need_a_choosable_band():
    at_vcal = [2000] * 8
    with pytest.raises(MeasurementError, match="can choose no band"):
        model.candidate_bands(dict(enumerate(at_vcal)), prediction_of(at_vcal))


def test_points_are_placed_on_the_prediction():
    at_vcal = [2350, 2300, 2250, 2200, 2150, 2100, 2050, 2000]
    tunes = model.place(prediction_of(at_vcal), [4])
    # band 4 spans 2050 to 2250 MHz linearly, 250 MHz/V
    for target in (2110, 2140, 2170):
        assert tunes[4, target] == pytest.approx(0.2 + (target - 2050) / 250, abs=1e-9)
    assert sorted(key[1] for key in tunes) == [2110, 2140, 2170]


def test_placement_error_fails_beyond_15_mhz():
    model.check_placement("point", 2154.9, 2140.0)
    with pytest.raises(MeasurementError, match="more than 15 MHz"):
        model.check_placement("point", 2155.1, 2140.0)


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


def test_band_runs_cover_every_point_once(monkeypatch):
    calls = []

    def fake(kind):
        def run(corner, name, band, tune, *rest):
            calls.append(name)
            if kind == "both":
                return {"mhz": tune * 1e3, "tune": tune}, {"pushing": 14e6, "tune": tune}
            return {"kind": kind, "tune": tune}
        return run

    monkeypatch.setattr(model, "point_step_run", fake("both"))
    monkeypatch.setattr(model, "run_point", fake("point"))
    monkeypatch.setattr(model, "transfer_run", fake("transfer"))
    monkeypatch.setattr(model, "noise_run", lambda corner, band, tune, f0: {"f0": f0, "tune": tune})
    tunes = {(band, target): band + target / 1e4 for band in (3, 4) for target in (2110, 2140, 2170)}
    runs = model.band_runs(None, [3, 4], tunes)

    # three steps, three perturbations and two transfers a band, and a noise run
    assert len(calls) == len(set(calls)) == 2 * 8
    for band in (3, 4):
        assert runs[band, "noise"]["f0"] == tunes[band, 2140] * 1e3
        for target in (2110, 2140, 2170):
            assert runs[band, f"point_{target}"]["tune"] == tunes[band, target]
            assert runs[band, f"step_{target}"]["pushing"] == 14e6
        for label, target in [("transfer_2110", 2110), ("transfer_2170", 2170), ("push_vgn", 2140),
                              ("push_tail_gate", 2140), ("push_common", 2140)]:
            assert runs[band, label]["tune"] == tunes[band, target]
    assert len(runs) == 2 * 12
