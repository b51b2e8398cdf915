import math

import pytest

from lizendo import loop, spice
from lizendo.measure import MeasurementError
from test_spur import divider, tone


def record(freq_word, amplitude, locked=True, calibrated=None):
    nint, frac = freq_word
    edges, ratios, freq = divider(nint, frac, 5, 400, tone(amplitude, 1) if amplitude else None)
    return {"freq": freq, "div_edges": edges, "ratios": ratios, "locked": locked,
            "calibrated": locked if calibrated is None else calibrated}


def test_worst_spur_is_the_loudest_locked_channel_in_either_order():
    quiet, loud = record((10, 1), 0.001), record((12, 3), 0.01)
    for records in ({"forward": [quiet, loud], "backward": []}, {"forward": [loud], "backward": [quiet]}):
        figures = loop.spur_figures(records)
        assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.2)
        assert figures["spur_channel_ghz"] == pytest.approx(6.3)
        assert figures["spur_channels"] == 2


def test_unlocked_channel_is_counted_and_not_measured():
    figures = loop.spur_figures({"forward": [record((10, 1), 0.001), record((12, 3), 0.05, locked=False),
                                             record((11, 2), 0.05, locked=False)]})
    assert figures["spur_channels"] == 1 and figures["spur_channels_uncalibrated"] == 2
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.0005), abs=0.2)


def test_a_locked_channel_without_calibration_fails_in_either_direction():
    for direction in ("forward", "backward"):
        records = {"forward": [record((10, 1), 0.001)], "backward": [record((10, 2), 0.001)]}
        records[direction].append(record((11, 2), 0.0001, calibrated=False))
        with pytest.raises(spice.SimulationError):
            loop.spur_figures(records)


def test_integer_channels_are_neither_measured_nor_counted():
    figures = loop.spur_figures({"forward": [record((10, 0), 0.05), record((10, 1), 0.001)]})
    assert figures["spur_channels"] == 1 and figures["spur_channels_uncalibrated"] == 0
    assert figures["spur_channel_ghz"] == pytest.approx(5.1)


def test_no_calibrated_channel_fails():
    with pytest.raises(spice.SimulationError):
        loop.spur_figures({"forward": [record((10, 1), 0.01, locked=False)], "backward": []})
    with pytest.raises(spice.SimulationError):
        loop.spur_figures({"forward": [record((10, 0), 0.01)], "backward": []})


def test_garbled_record_fails():
    bad = record((10, 1), 0.001)
    bad["div_edges"] = bad["div_edges"][::-1]
    with pytest.raises(MeasurementError):
        loop.spur_figures({"forward": [bad]})
