import numpy as np
import pytest

from lizendo import loop, model
from lizendo.spice import SimulationError

VTUNES = np.linspace(0.2, 0.5, 4)


def cubic(vtune):
    # 5.1 GHz at 0.35 V, 4 GHz/V there, bending so that the ends differ from the chord
    x = vtune - 0.35
    return 5.1e9 + 4e9 * x + 6e9 * x ** 2 - 10e9 * x ** 3


def test_end_gains_of_a_known_cubic():
    gains = loop.end_gains(VTUNES, cubic(VTUNES)[None, :])
    chord = (cubic(0.5) - cubic(0.2)) / 0.3
    low = 4e9 + 2 * 6e9 * (-0.15) - 3 * 10e9 * 0.15 ** 2
    high = 4e9 + 2 * 6e9 * 0.15 - 3 * 10e9 * 0.15 ** 2
    assert gains[0] == pytest.approx([low, high], rel=1e-6)
    assert abs(chord - low) > 0.2 * chord and abs(chord - high) > 0.2 * chord


def test_end_gains_keep_the_band_order():
    table = np.vstack([cubic(VTUNES), 0.9 * cubic(VTUNES)])
    gains = loop.end_gains(VTUNES, table)
    assert gains[1] == pytest.approx(0.9 * gains[0])
    swapped = loop.end_gains(VTUNES, table[::-1])
    assert swapped[0] == pytest.approx(gains[1])


def test_end_gains_reject_garbage():
    with pytest.raises(SimulationError):
        loop.end_gains(VTUNES[:2], cubic(VTUNES[:2])[None, :])
    with pytest.raises(SimulationError):
        loop.end_gains(VTUNES[::-1], cubic(VTUNES)[None, :])
    with pytest.raises(SimulationError):
        loop.end_gains(VTUNES, np.array([[5e9, np.nan, 5.2e9, 5.3e9]]))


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


def test_channel_loops_use_the_detector_gain_and_end_slopes():
    # one band per 100 MHz channel, each the cubic shifted to centre on its channel
    rows = {k: (cubic(VTUNES) + (freq - 5.1) * 1e9) / 1e9 for k, freq in enumerate(loop.CHANNELS_GHZ)}
    pairs = {float(freq): (k, k) for k, freq in enumerate(loop.CHANNELS_GHZ)}
    params = model.ModelParameters(pd_gain=1.2)
    loops = loop.channel_loops(params, VTUNES, rows, pairs)
    assert len(loops) == 2 * len(loop.CHANNELS_GHZ)
    assert {round(item.icp * 1e6, 6) for item in loops} == {60.0}
    gains = sorted({round(item.kvco / 1e6) for item in loops})
    assert gains == sorted({round(g / 1e6) for g in loop.end_gains(VTUNES, cubic(VTUNES)[None, :])[0]})
    with pytest.raises(SimulationError):
        loop.channel_loops(params, VTUNES, {0: rows[0]}, pairs)


class Corner:
    vdd = 0.7


def synthetic_bank(centres):
    def characterise(corner, bands, vtunes, workdir=None):
        return np.array([[centres[b] * (1 + 0.1 * (v - 0.35) / 0.15) for v in vtunes] for b in bands])
    return characterise


def test_band_curves_find_the_bands_of_the_full_table(tmp_path, monkeypatch):
    centres = 10.0 - 0.13 * np.arange(64)
    monkeypatch.setattr(loop.vco, "characterise", synthetic_bank(centres))
    vtunes, rows, pairs = loop.band_curves(Corner(), tmp_path)
    ends = np.array([[c * 0.9, c * 1.1] for c in centres])
    assert pairs == loop.covering_bands(ends)
    assert sorted(rows) == list(range(23, 49))


def test_band_curves_fail_where_no_band_reaches_the_top(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.vco, "characterise", synthetic_bank(5.5 - 0.02 * np.arange(64)))
    with pytest.raises(SimulationError):
        loop.band_curves(Corner(), tmp_path)
