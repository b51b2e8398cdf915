import numpy as np
import pytest

from lizendo import loop, model
from lizendo.spice import SimulationError

VTUNES = np.linspace(0.2, 0.5, 4)
WINDOW = (0.2, 0.5)
# the shape of band 18 at tt: 1.35 and 1.90 GHz/V at the window ends, 2.40 GHz/V at its peak inside
PEAK_V = (0.2 + 0.5 * np.sqrt(2.1)) / (1 + np.sqrt(2.1))
BEND = 1.05e9 / (PEAK_V - 0.2) ** 2


def cubic(vtune):
    x = vtune - PEAK_V
    return 5.1e9 + 2.4e9 * x - BEND * x ** 3 / 3


def gain(vtune):
    return 2.4e9 - BEND * (vtune - PEAK_V) ** 2


def curves_for(channels, shape=cubic):
    # one band per 100 MHz channel, each the cubic shifted onto its channel
    return {k: (VTUNES, (shape(VTUNES) + (freq - 5.1) * 1e9) / 1e9) for k, freq in enumerate(channels)}


def test_band_gain_of_a_known_cubic():
    slope = loop.band_gain(VTUNES, cubic(VTUNES))
    grid = np.linspace(0.2, 0.5, 7)
    assert slope(grid) == pytest.approx(gain(grid), rel=1e-9)
    assert (gain(0.2), gain(0.5)) == (pytest.approx(1.35e9), pytest.approx(1.9e9))


def test_band_gain_least_squares_through_more_points():
    vtunes = np.linspace(0.2, 0.5, 7)
    assert loop.band_gain(vtunes, cubic(vtunes))(0.3) == pytest.approx(gain(0.3), rel=1e-9)


def test_gain_extremes_find_the_peak_inside_the_window():
    low, high = loop.gain_extremes(loop.band_gain(VTUNES, cubic(VTUNES)), WINDOW)
    assert high == pytest.approx(PEAK_V, abs=1e-3)
    assert low == pytest.approx(0.2)
    # a gain that falls to its lowest at the top of the window
    falling = loop.gain_extremes(loop.band_gain(VTUNES, -cubic(0.7 - VTUNES)), WINDOW)
    assert falling == (pytest.approx(0.5), pytest.approx(0.7 - PEAK_V, abs=1e-3))


def test_gain_extremes_take_the_detector_gain_at_the_same_vtune():
    slope = loop.band_gain(VTUNES, cubic(VTUNES))
    detector = lambda v: 1 + 20 * (v - 0.2)  # noqa: E731
    low, high = loop.gain_extremes(slope, WINDOW, detector)
    grid = np.linspace(0.2, 0.5, 300001)
    product = gain(grid) * detector(grid)
    assert high == pytest.approx(grid[np.argmax(product)], abs=1e-3)
    assert high > PEAK_V + 0.01
    assert low == pytest.approx(0.2)


def test_band_gain_and_extremes_reject_garbage():
    with pytest.raises(SimulationError):
        loop.band_gain(VTUNES[:3], cubic(VTUNES[:3]))
    with pytest.raises(SimulationError):
        loop.band_gain(VTUNES[::-1], cubic(VTUNES))
    with pytest.raises(SimulationError):
        loop.band_gain(VTUNES, np.array([5e9, np.nan, 5.2e9, 5.3e9]))
    with pytest.raises(SimulationError):
        loop.gain_extremes(loop.band_gain(VTUNES, -cubic(VTUNES)), WINDOW)


def test_covering_bands_pick_the_lowest_and_highest():
    # bands 300 MHz wide, 100 MHz apart and falling with the code
    centres = 6.5 - 0.1 * np.arange(30)
    ends = np.column_stack([centres - 0.15, centres + 0.15])
    pairs = loop.covering_bands(ends)
    assert pairs[5.1] == (13, 15)
    assert pairs[4.0] == (24, 26)
    # the ends may come in either order
    assert loop.covering_bands(ends[:, ::-1]) == pairs
    with pytest.raises(SimulationError):
        loop.covering_bands(ends[:5])


def test_channel_loops_take_the_gain_extremes_and_the_detector_there():
    curves = curves_for(loop.CHANNELS_GHZ)
    pairs = {float(freq): (k, k) for k, freq in enumerate(loop.CHANNELS_GHZ)}
    point = dict(i_up=50e-6, i_dn=50e-6, reset_up=20e-12, reset_dn=20e-12, sense_offset=0.0)
    detector = [model.Detector(vtune=v, pd_gain=g, **point) for v, g in ((0.2, 1.0), (0.35, 1.2), (0.5, 1.4))]
    params = model.with_detector(model.ModelParameters(), detector)
    cases = loop.channel_loops(params, curves, pairs)
    assert len(cases) == 2 * len(loop.CHANNELS_GHZ)
    for case in cases:
        assert case["loop"].icp == pytest.approx(params.detector_gain_at(case["vtune_v"]))
        assert case["loop"].kvco == pytest.approx(gain(case["vtune_v"]), rel=1e-6)
        assert case["loop"].delay == pytest.approx(1e-9)
        assert case["loop"].ratio == pytest.approx(case["channel_ghz"] / 0.5)
    # the lowest loop gain sits at the bottom end, the highest above the oscillator's own peak
    assert min(case["vtune_v"] for case in cases) == pytest.approx(0.2)
    assert max(case["vtune_v"] for case in cases) > PEAK_V
    ends = loop.channel_loops(params, curves, pairs, ends_with=0.35)
    assert sorted({round(case["vtune_v"], 9) for case in ends}) == [0.2, 0.5]
    assert {round(case["loop"].icp * 1e6, 6) for case in ends} == {60.0}
    with pytest.raises(SimulationError):
        loop.channel_loops(params, {0: curves[0]}, pairs)


def test_bandwidth_at_the_peak_exceeds_the_ends():
    curves = curves_for(loop.CHANNELS_GHZ)
    pairs = {float(freq): (k, k) for k, freq in enumerate(loop.CHANNELS_GHZ)}
    params = model.ModelParameters(pd_gain=1.2)
    figures = loop.loop_figures(loop.channel_loops(params, curves, pairs))
    ends = loop.loop_figures(loop.channel_loops(params, curves, pairs, ends_with=0.35), prefix="ends_")
    assert figures["bw_max_vtune_v"] == pytest.approx(PEAK_V, abs=1e-3)
    assert figures["bw_max_kvco_ghz_per_v"] == pytest.approx(2.4, rel=1e-4)
    assert figures["bw_max_mhz"] > 1.1 * ends["ends_bw_max_mhz"]
    assert figures["bw_max_channel_ghz"] == pytest.approx(4.0)
    assert figures["bw_min_channel_ghz"] == pytest.approx(6.4)
    assert figures["bw_min_mhz"] == pytest.approx(ends["ends_bw_min_mhz"])
    # the margin is lowest at the highest loop gain here, with the delay and the ripple pole
    assert (figures["pm_min_channel_ghz"], figures["pm_min_vtune_v"]) == (4.0, pytest.approx(PEAK_V, abs=1e-3))
    expected = model.Loop(60e-6, 2.4e9, 8.0, params.filter, 1e-9).phase_margin()
    assert figures["pm_min_deg"] == pytest.approx(expected, abs=0.01)
    assert figures["pm_min_deg"] < ends["ends_pm_min_deg"] - 2


def test_loop_figures_pick_the_worst_in_either_order():
    params = model.ModelParameters(pd_gain=1.2)
    filt = params.filter
    cases = [{"channel_ghz": 5.1, "band": 18, "vtune_v": 0.3, "kvco_ghz_per_v": 1.0,
              "loop": model.Loop(60e-6, 1.0e9, 10.2, filt, 1e-9)},
             {"channel_ghz": 4.0, "band": 30, "vtune_v": 0.45, "kvco_ghz_per_v": 3.0,
              "loop": model.Loop(60e-6, 3.0e9, 8.0, filt, 1e-9)}]
    forward = loop.loop_figures([dict(case) for case in cases])
    backward = loop.loop_figures([dict(case) for case in cases[::-1]])
    assert forward == backward
    assert (forward["bw_min_band"], forward["bw_max_band"]) == (18, 30)
    assert forward["bw_min_mhz"] < forward["bw_max_mhz"]
    with pytest.raises(SimulationError):
        loop.loop_figures([])


class Corner:
    vdd = 0.7


def synthetic_bank(centres, measured):
    def tuning_curves(corner, bands, workdir, points=11, wire=1):
        measured.extend(bands)
        vtunes = np.asarray(points, dtype=float)
        return vtunes, np.array([[centres[b] * (1 + 0.1 * (v - 0.35) / 0.15) for v in vtunes] for b in bands])
    return tuning_curves


def test_band_curves_run_only_the_covering_bands(tmp_path, monkeypatch):
    centres = 10.0 - 0.13 * np.arange(64)
    measured = []
    monkeypatch.setattr(loop.vco, "tuning_curves", synthetic_bank(centres, measured))
    table = np.array([[c * 0.9, c * 1.1] for c in centres])
    curves, pairs = loop.band_curves(Corner(), table, tmp_path)
    assert pairs == loop.covering_bands(table)
    used = sorted({band for pair in pairs.values() for band in pair})
    assert sorted(curves) == used == sorted(set(measured))
    vtunes, freqs = curves[used[0]]
    assert len(vtunes) == loop.CURVE_POINTS and vtunes[0] == pytest.approx(0.2) and vtunes[-1] == pytest.approx(0.5)
    assert freqs[1] == pytest.approx(centres[used[0]] * (1 + 0.1 * (vtunes[1] - 0.35) / 0.15))
    assert freqs[0] == table[used[0], 0] and freqs[-1] == table[used[0], 1]


def test_band_curves_fail_where_no_band_reaches_the_top(tmp_path, monkeypatch):
    centres = 5.5 - 0.02 * np.arange(64)
    monkeypatch.setattr(loop.vco, "tuning_curves", synthetic_bank(centres, []))
    with pytest.raises(SimulationError):
        loop.band_curves(Corner(), np.array([[c * 0.9, c * 1.1] for c in centres]), tmp_path)
