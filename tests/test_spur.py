import math

import numpy as np
import pytest

from lizendo import spur
from lizendo.measure import MeasurementError

FREF = 500e6
PERIOD = 1 / FREF


def divider(nint, frac, modulus, cycles, phase=None):
    """Divider edges and ratios of a first-order accumulator, with the VCO's phase error (rad) per edge."""
    freq = FREF * (nint + frac / modulus)
    acc, ratios = 0, []
    for _ in range(cycles):
        acc += frac
        carry = acc >= modulus
        acc -= modulus * carry
        ratios.append(nint + carry)
    counts = np.concatenate([[0], np.cumsum(ratios)])
    edges = 1e-6 + counts / freq
    if phase is not None:
        edges = edges - phase(np.arange(edges.size)) / (2 * math.pi * freq)
    return edges, np.array(ratios), freq


def tone(amplitude, harmonic, modulus=5, start=0.3):
    return lambda k: amplitude * np.sin(2 * math.pi * harmonic * k / modulus + start)


# known answers

def test_phase_error_of_a_late_edge_is_negative():
    edges, ratios, freq = divider(10, 1, 5, 20)
    edges[7] += 1e-12
    phase = spur.phase_errors(edges, ratios, freq, PERIOD)
    assert phase[7] == pytest.approx(-2 * math.pi * freq * 1e-12, rel=1e-6)
    assert np.abs(np.delete(phase, 7)).max() < 1e-9


def test_tone_at_a_fifth_of_the_reference():
    edges, ratios, freq = divider(10, 1, 5, 400, tone(0.01, 1))
    result = spur.worst_spur(edges, ratios, freq, PERIOD, 5)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.2)
    assert result["spur_offset_hz"] == pytest.approx(100e6)


def test_double_amplitude_reads_six_db_higher():
    low = spur.worst_spur(*divider(12, 3, 5, 400, tone(0.01, 1)), PERIOD, 5)["spur_dbc"]
    high = spur.worst_spur(*divider(12, 3, 5, 400, tone(0.02, 1)), PERIOD, 5)["spur_dbc"]
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_perfect_divider_has_no_spur():
    for nint, frac in ((10, 1), (12, 3), (8, 4)):
        result = spur.worst_spur(*divider(nint, frac, 5, 400), PERIOD, 5)
        assert result["spur_dbc"] < -100


def test_drift_is_removed_before_the_spectrum():
    ramp = lambda k: 0.5 + 2e-3 * k
    edges, ratios, freq = divider(10, 1, 5, 400, lambda k: tone(0.01, 1)(k) + ramp(k))
    result = spur.worst_spur(edges, ratios, freq, PERIOD, 5)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.2)
    assert result["other_dbc"] < -100


def test_uncorrected_fractional_error_is_large():
    # without a DTC the VCO carries the accumulator's sawtooth of a VCO period
    edges, ratios, freq = divider(10, 1, 5, 400)
    pattern = np.array([0, 1, 2, 3, 4]) / 5
    edges = edges + pattern[np.arange(edges.size) % 5] / freq
    result = spur.worst_spur(edges, ratios, freq, PERIOD, 5)
    assert result["spur_dbc"] > -10


# worst of two

@pytest.mark.parametrize("first, second, harmonic", [(0.02, 0.005, 1), (0.005, 0.02, 2)])
def test_two_tones_give_the_larger(first, second, harmonic):
    both = lambda k: tone(first, 1)(k) + tone(second, 2, start=1.1)(k)
    result = spur.worst_spur(*divider(10, 2, 5, 400, both), PERIOD, 5)
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.2)
    assert result["spur_offset_hz"] == pytest.approx(harmonic * 100e6)
    assert sorted(result["harmonics_dbc"]) == pytest.approx(
        sorted(20 * math.log10(a / 2) for a in (first, second)), abs=0.2)


def test_whole_fractional_periods_only():
    # a record that does not end on a period boundary is trimmed at its start
    edges, ratios, freq = divider(10, 1, 5, 403, tone(0.01, 1))
    result = spur.worst_spur(edges, ratios, freq, PERIOD, 5)
    assert result["periods"] == 80
    assert result["spur_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.2)


# bad records

def test_missing_record_fails():
    with pytest.raises(MeasurementError):
        spur.worst_spur(None, None, 5.1e9, PERIOD, 5)


def test_empty_record_fails():
    with pytest.raises(MeasurementError):
        spur.worst_spur([], [], 5.1e9, PERIOD, 5)


def test_edges_out_of_order_fail():
    edges, ratios, freq = divider(10, 1, 5, 100)
    edges[[40, 41]] = edges[[41, 40]]
    with pytest.raises(MeasurementError):
        spur.worst_spur(edges, ratios, freq, PERIOD, 5)


def test_missing_edge_fails():
    edges, ratios, freq = divider(10, 1, 5, 100)
    with pytest.raises(MeasurementError):
        spur.worst_spur(np.delete(edges, 50), np.delete(ratios, 50), freq, PERIOD, 5)


def test_short_record_fails():
    # one phase sample per edge, so 5 * MIN_PERIODS - 1 ratios are just enough
    spur.worst_spur(*divider(10, 1, 5, 5 * spur.MIN_PERIODS - 1), PERIOD, 5)
    edges, ratios, freq = divider(10, 1, 5, 5 * spur.MIN_PERIODS - 2)
    with pytest.raises(MeasurementError):
        spur.worst_spur(edges, ratios, freq, PERIOD, 5)


def test_ratio_count_must_match():
    edges, ratios, freq = divider(10, 1, 5, 100)
    with pytest.raises(MeasurementError):
        spur.worst_spur(edges, ratios[:-1], freq, PERIOD, 5)


def test_garbled_ratio_fails():
    edges, ratios, freq = divider(10, 1, 5, 100)
    ratios = ratios.astype(float)
    ratios[3] = 10.5
    with pytest.raises(MeasurementError):
        spur.worst_spur(edges, ratios, freq, PERIOD, 5)


def test_channel_off_the_raster_fails():
    edges, ratios, freq = divider(10, 1, 5, 100)
    with pytest.raises(MeasurementError):
        spur.worst_spur(edges, ratios, freq + 7e6, PERIOD, 5)


# model record

VCD = """$timescale 1 fs $end
$var wire 1 ! div_dig $end
$var wire 1 " r2 $end
$var wire 1 # r1 $end
$var wire 1 $ r0 $end
$enddefinitions $end
#0
0!
0"
1#
0$
#1000000
1!
#1001000
1$
#2000000
0!
#3000000
1!
#3001000
0$
#4000000
0!
#5000000
1!
#6000000
0!
#7000000
1!
"""


def test_model_record_reads_each_period_ratio(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(VCD)
    edges, ratios = spur.model_record(path, 0.5e-9)
    assert edges == pytest.approx([1e-9, 3e-9, 5e-9, 7e-9])
    assert list(ratios) == [11, 10, 10]


def test_model_record_with_unknown_ratio_fails(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(VCD.replace("#3001000\n0$", "#3001000\nx$"))
    with pytest.raises(MeasurementError):
        spur.model_record(path, 0.5e-9)


def test_model_record_without_divider_fails(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(VCD.replace("div_dig", "refd_dig"))
    with pytest.raises(MeasurementError):
        spur.model_record(path, 0.5e-9)
