from dataclasses import replace

import numpy as np
import pytest

from lizendo import loop, model, spice
from lizendo.lock import MeasurementError
from lizendo.spice import SimulationError

TREF = model.TREF


def vcd_text(signals, timescale="1 fs"):
    """A VCD of one-bit signals given as {name: [(time in ticks, value), ...]}."""
    codes = {name: chr(33 + k) for k, name in enumerate(signals)}
    lines = ["$date today $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{codes[name]}" for name in signals]
    lines.append("$end")
    events = sorted((t, name, v) for name, changes in signals.items() for t, v in changes)
    for t, name, v in events:
        lines.append(f"#{t}")
        lines.append(f"{v}{codes[name]}")
    return "\n".join(lines) + "\n"


def clock(first, count, period, high):
    changes = []
    for k in range(count):
        changes += [(first + k * period, 1), (first + k * period + high, 0)]
    return changes


# edges and errors

def test_read_vcd_finds_rising_edges_only(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(vcd_text({"refd_dig": clock(1000, 3, 2_000_000, 1_000_000),
                              "div_dig": clock(500, 2, 2_000_000, 900_000)}))
    edges = model.read_vcd(path)
    assert edges["refd_dig"] == pytest.approx([1e-12, 2.001e-9, 4.001e-9], abs=1e-18)
    assert edges["div_dig"] == pytest.approx([0.5e-12, 2.0005e-9], abs=1e-18)


def test_read_vcd_timescale_in_ps(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(vcd_text({"a": [(7, 1), (9, 0)]}, timescale="1 ps"))
    assert model.read_vcd(path)["a"] == pytest.approx([7e-12], abs=1e-18)


def test_read_vcd_garbled_raises(tmp_path):
    path = tmp_path / "bad.vcd"
    path.write_text("$var wire 1 ! a $end\n$enddefinitions $end\n#10\n1!\n")
    with pytest.raises(MeasurementError):
        model.read_vcd(path)
    path.write_text(vcd_text({"a": [(10, 1)]}).replace("#10", "#ten"))
    with pytest.raises(MeasurementError):
        model.read_vcd(path)
    with pytest.raises(MeasurementError):
        model.read_vcd(tmp_path / "missing.vcd")


def test_sample_errors_sign_and_size():
    refd = 40e-9 + np.arange(20) * TREF
    lead = np.linspace(20e-12, -5e-12, 20)
    errors = model.sample_errors(refd, refd - lead, 39e-9, 40e-9 + 21 * TREF)
    assert errors == pytest.approx(lead * 1e12, abs=1e-6)
    assert errors[0] > 0


def test_sample_errors_window():
    refd = 30e-9 + np.arange(30) * TREF
    errors = model.sample_errors(refd, refd - 3e-12, 40e-9, 30e-9 + 20 * TREF)
    # edges after the start and at least half a period before the stop
    assert errors.size == 14


def test_sample_errors_missing_edges_raise():
    refd = 40e-9 + np.arange(10) * TREF
    with pytest.raises(MeasurementError):
        model.sample_errors(refd, [], 39e-9, 80e-9)
    with pytest.raises(MeasurementError):
        model.sample_errors(refd[:1], refd, 39e-9, 80e-9)
    gapped = np.delete(refd, 4)
    with pytest.raises(MeasurementError):
        model.sample_errors(gapped, refd, 39e-9, 80e-9)


# settling and the tail

def test_settling_time_known():
    errors = np.concatenate([np.linspace(20, 3, 30), np.full(40, 1.5), np.full(30, 0.2)])
    assert model.settling_time(errors, 2.0) == pytest.approx(30 * TREF)
    assert model.settling_time(errors, 1.0) == pytest.approx(70 * TREF)
    assert model.settling_time(errors, 1.0, final=1.2) == pytest.approx(30 * TREF)


def test_settling_time_not_settled_raises():
    with pytest.raises(MeasurementError):
        model.settling_time(np.linspace(20, 3, 30), 2.0)
    with pytest.raises(MeasurementError):
        model.settling_time([], 2.0)
    with pytest.raises(MeasurementError):
        model.settling_time([1.0, float("nan")], 2.0)


def test_tail_fit_returns_known_tau():
    rng = np.random.default_rng(7)
    times = np.arange(300) * TREF
    for tau in (60e-9, 140e-9, 250e-9):
        values = 0.3 - 3.0 * np.exp(-times / tau) + rng.normal(0, 0.02, times.size)
        tail = model.fit_exponential(times, values)
        assert tail.tau == pytest.approx(tau, rel=0.03)
        assert tail.final == pytest.approx(0.3, abs=0.05)
        assert tail.amplitude == pytest.approx(-3.0, rel=0.05)
        assert not tail.drifting


def test_tail_cut_off_while_drifting_is_flagged():
    times = np.arange(60) * TREF
    values = 0.3 - 3.0 * np.exp(-times / 140e-9)
    tail = model.fit_exponential(times, values)
    assert tail.drifting
    # the same tail run long enough is not
    times = np.arange(400) * TREF
    assert not model.fit_exponential(times, 0.3 - 3.0 * np.exp(-times / 140e-9)).drifting


def test_tail_garbled_raises():
    times = np.arange(20) * TREF
    with pytest.raises(MeasurementError):
        model.fit_exponential(times[:4], np.zeros(4))
    with pytest.raises(MeasurementError):
        model.fit_exponential(times, np.zeros(19))
    values = np.exp(-times / 1e-8)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_exponential(times, values)
    with pytest.raises(MeasurementError):
        model.fit_exponential(times[::-1], np.zeros(20))


# parameters, fits and the register boot

def test_ideal_gain_and_codes_at_5_1_ghz():
    params = model.ModelParameters(dtc_step=0.8e-12)
    gain = model.ideal_gain(params, 5.1e9, 5)
    assert gain == pytest.approx(1 / 5.1e9 / 5 / 0.8e-12)
    word = model.gain_register(gain)
    codes = [model.dtc_code(word, 5, acc, 511) for acc in range(5)]
    assert codes == [196, 147, 98, 49, 0]
    assert model.dtc_code(word, 5, 0, 150) == 150


def test_gain_register_out_of_range_raises():
    with pytest.raises(ValueError):
        model.gain_register(300.0)
    with pytest.raises(ValueError):
        model.gain_register(-1.0)


def test_tuning_voltage_inverts_the_oscillator():
    params = model.ModelParameters(k2=-0.2e9, k3=0.1e9)
    v = params.tuning_voltage(5.2e9)
    assert params.frequency(v) == pytest.approx(5.2e9, rel=1e-9)
    with pytest.raises(ValueError):
        params.tuning_voltage(7e9)


def test_fit_oscillator_recovers_polynomial():
    vtunes = np.linspace(0.2, 0.5, 7)
    x = vtunes - 0.35
    freqs = 5.1e9 + 0.6e9 * x - 0.4e9 * x ** 2 + 0.2e9 * x ** 3
    fit = model.fit_oscillator(vtunes, freqs, 0.35)
    assert fit["kvco"] == pytest.approx(0.6e9, rel=1e-6)
    assert fit["k2"] == pytest.approx(-0.4e9, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_oscillator(vtunes[:3], freqs[:3], 0.35)
    with pytest.raises(ValueError):
        model.fit_oscillator(vtunes, -freqs, 0.35)


def test_fit_delay_line_recovers_step_and_bow():
    codes = np.arange(0, 512, 16)
    u = codes / 511
    delays = 30e-12 + 0.8e-12 * codes + 2e-12 * u * (1 - u)
    fit = model.fit_delay_line(codes, delays)
    assert fit["dtc_step"] == pytest.approx(0.8e-12, rel=1e-6)
    assert fit["dtc_offset"] == pytest.approx(30e-12, rel=1e-6)
    assert fit["dtc_bow"] == pytest.approx(2e-12, rel=1e-4)
    with pytest.raises(ValueError):
        model.fit_delay_line(codes, delays[::-1])
    with pytest.raises(ValueError):
        model.fit_delay_line(codes[:3], delays[:3])


def test_parameters_reject_garbage():
    with pytest.raises(ValueError):
        model.ModelParameters(kvco=-0.6e9)
    with pytest.raises(ValueError):
        model.ModelParameters(dtc_step=float("nan"))
    with pytest.raises(ValueError):
        model.nominal("nokit")


def test_boot_vectors_are_monotonic_and_start_last():
    text = model.boot_vectors(model.ModelParameters(), model.Run(), 12549)
    rows = [line.split() for line in text.splitlines()]
    times = [float(row[0]) for row in rows]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[-1] < model.T_START
    # the last write is the control register with start in acquire
    write_rows = [row for row in rows if row[1] == "1s"]
    addr = int("".join(bit[0] for bit in write_rows[-1][3:7]), 2)
    data = int("".join(bit[0] for bit in write_rows[-1][7:23]), 2)
    assert addr == 0 and data & 0b1111 == 0b0111


def test_start_voltages():
    params = model.ModelParameters()
    assert model.start_voltages(params, model.Run(vstart=0.3)) == (0.3, 0.3, 0.3)
    assert model.start_voltages(params, model.Run(vstart=(0.3, 0.31, 0.32))) == (0.3, 0.31, 0.32)
    with pytest.raises(ValueError):
        model.start_voltages(params, model.Run(vstart=(0.3, 0.31)))
    with pytest.raises(ValueError):
        model.start_voltages(params, model.Run(vstart=(0.3, 0.31, 0.9)))


# the deck itself

def test_delay_line_cancels_the_fractional_error(tmp_path):
    model.build()
    params = model.ModelParameters()
    nominal = model.residue_run(params, tmp_path / "nominal", length=300e-9, settle=150e-9)
    assert nominal["peak_to_peak_ps"] < 2.0
    period = 1e12 / 5.1e9
    silent = model.residue_run(params, tmp_path / "code0", gain=0.0, length=300e-9, settle=150e-9,
                               step_ps=-0.4 * period)
    pattern = np.sort(silent["pattern_ps"] - np.min(silent["pattern_ps"]))
    assert pattern == pytest.approx(np.arange(5) * period / 5, abs=3.0)


def test_lock_run_tail_matches_the_loop_equations(tmp_path):
    # at the circuit's nominal gains the two slowest poles lie five times apart, so the tail is one exponential
    model.build()
    params = model.nominal("tt")
    result = model.lock_run(params, tmp_path / "lock")
    assert result["errors_ps"][0] == pytest.approx(20.0, abs=0.2)
    assert not result["drifting"]
    assert result["settle_ns"] < 300
    expected = params.loop(10.2).slow_time_constant() * 1e9
    assert result["tau_ns"] == pytest.approx(expected, rel=0.1)
    assert result["vtune"] == pytest.approx(params.tuning_voltage(5.1e9), abs=1e-3)


def test_loop_equations_take_the_detector_gain():
    params = model.ModelParameters(pd_gain=1.2, i_up=48e-6, i_dn=52e-6)
    assert params.detector_gain == pytest.approx(60e-6)
    assert params.loop(10.2).icp == pytest.approx(60e-6)
    with pytest.raises(ValueError):
        model.ModelParameters(pd_gain=0.0)


@pytest.mark.parametrize("change, offset", [({"reset_up": 25e-12}, 5.0), ({"reset_dn": 25e-12}, -5.0),
                                            ({"i_up": 52.5e-6}, 1.0), ({"i_dn": 52.5e-6}, -1.0),
                                            ({"reset_up": 25e-12, "pd_gain": 1.25}, 4.0),
                                            ({"reset_dn": 25e-12, "pd_gain": 1.25}, -4.0)])
def test_static_offset_from_reset_skew_and_mismatch(tmp_path, change, offset):
    # the loop settles where up and dn charges balance: a 5 ps longer up pulse leads by 5 ps,
    # or by 4 ps where the leading pulse grows 1.25 ps for every ps of error
    model.build()
    params = model.ModelParameters(**change)
    result = model.residue_run(params, tmp_path / "offset", length=900e-9, settle=700e-9)
    assert np.mean(result["errors_ps"]) == pytest.approx(offset, abs=0.1)


# band model

def known_table(bands=range(64)):
    """GHz at the two window ends of a bank whose bands slow unevenly with the code."""
    return np.array([[9.0 - 0.08 * b - 0.0004 * b * b, 9.9 - 0.085 * b - 0.00045 * b * b] for b in bands])


def test_band_table_takes_every_band_in_hz():
    fit = model.band_table(known_table())
    assert fit["band_low"][0] == pytest.approx(9.0e9)
    assert fit["band_high"][63] == pytest.approx((9.9 - 0.085 * 63 - 0.00045 * 63 ** 2) * 1e9)
    assert len(fit["band_low"]) == len(fit["band_high"]) == 64


def test_band_frequency_follows_the_cubic_shape_between_the_table_ends():
    params = model.ModelParameters(band=18, f0=5.1e9, kvco=2e9, k2=-1e9, k3=4e9, **model.band_table(known_table()))
    assert params.band_frequency(18, 0.27) == params.frequency(0.27)
    low, high = params.window
    for band in (1, 2, 34):
        assert params.band_frequency(band, low) == pytest.approx(known_table()[band, 0] * 1e9, rel=1e-12)
        assert params.band_frequency(band, high) == pytest.approx(known_table()[band, 1] * 1e9, rel=1e-12)
    # the same share of the band's span as the cubic covers of its own at every vtune
    share = (params.frequency(0.27) - params.frequency(low)) / (params.frequency(high) - params.frequency(low))
    expected = (known_table()[40, 0] + share * (known_table()[40, 1] - known_table()[40, 0])) * 1e9
    assert params.band_frequency(40, 0.27) == pytest.approx(expected, rel=1e-12)
    assert share != pytest.approx(0.5, abs=0.02)


def test_band_table_missing_or_garbled_raises():
    table = known_table()
    with pytest.raises(ValueError):
        model.band_table(table[:63])
    with pytest.raises(ValueError):
        model.band_table(np.where(np.arange(64)[:, None] == 4, np.nan, table))
    with pytest.raises(ValueError):
        model.band_table(table[:, ::-1])
    # two rows swapped, or the code order reversed
    swapped = table.copy()
    swapped[[8, 9]] = swapped[[9, 8]]
    with pytest.raises(ValueError):
        model.band_table(swapped)
    with pytest.raises(ValueError):
        model.band_table(table[::-1])


def test_read_band_table_of_a_vco_run(tmp_path):
    path = tmp_path / "vco_bands.txt"
    np.savetxt(path, np.column_stack([np.arange(64), known_table()]), fmt=["%d", "%.5f", "%.5f"],
               header="band  f_ghz at vtune 0.200 and 0.500")
    assert model.read_band_table(path)["band_low"][10] == pytest.approx(8.16e9)
    np.savetxt(path, np.column_stack([np.arange(63), known_table(range(63))]), fmt=["%d", "%.5f", "%.5f"])
    with pytest.raises(ValueError):
        model.read_band_table(path)
    with pytest.raises(ValueError):
        model.read_band_table(tmp_path / "missing.txt")


def test_band_model_error_picks_the_worst_in_either_order():
    params = model.ModelParameters(band=0, **model.band_table(known_table()))
    places = [(5, 0.3), (9, 0.4)]
    exact = {place: float(params.band_frequency(*place)) for place in places}
    off = {places[0]: exact[places[0]] / 1.01, places[1]: exact[places[1]] / 0.97}
    assert model.band_model_error(params, off) == pytest.approx(-3.0, rel=1e-6)
    assert model.band_model_error(params, dict(reversed(list(off.items())))) == pytest.approx(-3.0, rel=1e-6)
    off = {places[0]: exact[places[0]] / 1.03, places[1]: exact[places[1]] / 0.99}
    assert model.band_model_error(params, off) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(ValueError):
        model.band_model_error(params, {})
    with pytest.raises(ValueError):
        model.band_model_error(params, {(5, 0.3): float("nan")})


def test_band_model_checks_the_inner_points_of_other_bands():
    params = model.ModelParameters(band=0)
    table = known_table()
    vtunes = [0.2, 0.3, 0.4, 0.5]
    exact = model.ModelParameters(band=0, **model.band_table(table))
    curves = {band: (vtunes, [float(exact.band_frequency(band, v)) / 1e9 for v in vtunes]) for band in (0, 5, 9)}
    curves[5][1][2] *= 1.02
    curves[0][1][1] *= 1.5
    moved, figures = loop.band_model(params, table, curves)
    assert moved.band_low[5] == pytest.approx(table[5, 0] * 1e9)
    # band 0 is the cubic itself, so its points are no check of the table
    assert figures["band_model_error_pct"] == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-6)


def test_parameters_reject_a_garbled_band_table():
    fit = model.band_table(known_table())
    with pytest.raises(ValueError):
        model.ModelParameters(band_low=fit["band_low"][:63], band_high=fit["band_high"][:63])
    with pytest.raises(ValueError):
        model.ModelParameters(band_low=fit["band_high"], band_high=fit["band_low"])
    with pytest.raises(ValueError):
        model.ModelParameters(band_low=fit["band_low"])
    with pytest.raises(ValueError):
        model.ModelParameters(band=64)
    with pytest.raises(ValueError):
        model.ModelParameters(trim_step=0.0)


# cold start measurements

COLD = [(None, None), (0.0, 0), (38e-9, 1), (1.062e-6, 2), (5.286e-6, 3), (7.846e-6, 6),
        (11.046e-6, 4), (15.142e-6, 5)]


def test_state_timeline_of_a_known_sequence():
    states = [(0.0 if t is None else t, code) for t, code in COLD]
    timeline = model.state_timeline(states, 40e-6)
    assert timeline["start"] == pytest.approx(38e-9)
    assert timeline["locked"] == pytest.approx(15.104e-6)
    expected = {"bias": 1.024e-6, "band": 4.224e-6, "acquire": 2.56e-6, "trim": 3.2e-6, "calibrate": 4.096e-6}
    assert timeline["durations"] == pytest.approx(expected)
    assert [name for _, name in timeline["changes"]] == ["bias", "band", "acquire", "trim", "calibrate", "locked"]
    assert timeline["changes"][-1][0] == pytest.approx(15.104e-6)


def test_state_timeline_adds_repeated_states():
    states = [(0.0, 0), (1e-6, 1), (2e-6, 2), (3e-6, 3), (4e-6, 2), (6e-6, 3), (9e-6, 5)]
    timeline = model.state_timeline(states, 20e-6)
    assert timeline["durations"]["band"] == pytest.approx(3e-6)
    assert timeline["durations"]["acquire"] == pytest.approx(4e-6)
    assert timeline["locked"] == pytest.approx(8e-6)


@pytest.mark.parametrize("states", [
    [(0.0, 0), (1e-6, 1), (2e-6, 2), (3e-6, 3)],
    [(0.0, 0), (1e-6, 1), (2e-6, 3), (3e-6, 7)],
    [(0.0, 0), (1e-6, 5), (2e-6, 2)],
    [(0.0, 0)],
    [(0.0, 1), (1e-6, 5)],
    [(0.0, 0), (1e-6, None), (2e-6, 5)],
    [(0.0, 0), (2e-6, 1), (1e-6, 5)],
    [(0.0, 0), (1e-6, 1), (50e-6, 5)],
    [],
])
def test_state_timeline_without_a_held_lock_raises(states):
    with pytest.raises(MeasurementError):
        model.state_timeline(states, 40e-6)


def test_gain_settling_from_the_last_value_outside():
    ideal = 34.0
    gains = [(0.0, 0), (1e-6, 30 * 256), (2e-6, int(33.5 * 256)), (3e-6, 35 * 256), (4e-6, int(34.2 * 256))]
    assert model.gain_settling(gains, ideal, 40e-6) == pytest.approx(4e-6)
    assert model.gain_settling(gains[:3], ideal, 40e-6) == pytest.approx(2e-6)
    assert model.gain_settling(gains[:4], ideal, 40e-6) is None
    assert model.gain_settling(gains, 2 * ideal, 40e-6) is None
    with pytest.raises(MeasurementError):
        model.gain_settling([], ideal, 40e-6)
    with pytest.raises(MeasurementError):
        model.gain_settling(gains + [(5e-6, None)], ideal, 40e-6)


def test_bus_values_combine_bits_of_one_time(tmp_path):
    path = tmp_path / "bus.vcd"
    path.write_text(vcd_text({"s2": [(1000, 1), (3000, 0)], "s1": [(1000, 1)], "s0": [(2000, 1), (3000, 0)]}))
    values = model.bus_values(model.read_changes(path), ["s2", "s1", "s0"])
    assert values == [(0.0, 0), (1e-12, 6), (2e-12, 7), (3e-12, 2)]
    # the order of the names is the bit order
    values = model.bus_values(model.read_changes(path), ["s0", "s1", "s2"])
    assert [value for _, value in values] == [0, 3, 7, 2]
    with pytest.raises(MeasurementError):
        model.bus_values(model.read_changes(path), ["s2", "s3"])


def test_bus_values_unknown_bit_and_backwards_time(tmp_path):
    path = tmp_path / "bus.vcd"
    path.write_text(vcd_text({"a": [(1000, "x"), (2000, 1)], "b": [(1000, 1)]}))
    values = model.bus_values(model.read_changes(path), ["a", "b"])
    assert values == [(0.0, 0), (1e-12, None), (2e-12, 3)]
    path.write_text(vcd_text({"a": [(1000, 1)]}) + "#500\n0!\n")
    with pytest.raises(MeasurementError):
        model.read_changes(path)


def test_channel_on_the_raster():
    assert model.channel(5.1e9) == (10, 1)
    assert model.channel(6.4e9) == (12, 4)
    assert model.channel(4.0e9) == (8, 0)
    with pytest.raises(ValueError):
        model.channel(5.13e9)


def boot_rows(run):
    text = model.boot_vectors(model.ModelParameters(code_limit=300), run, 8730)
    rows = [line.split() for line in text.splitlines()]
    return [(float(row[0]), int(row[2][0]), int("".join(bit[0] for bit in row[3:7]), 2),
             int("".join(bit[0] for bit in row[7:23]), 2), int(row[23][0]), row[1] == "1s") for row in rows]


def test_cold_boot_writes_what_a_user_writes():
    rows = boot_rows(model.Run(cold=True, lms=True, mu=3, nint=12, frac=4))
    writes = [(addr, data) for _, _, addr, data, write, clock in rows if write and clock]
    assert writes == [(1, 12 | 4 << 4 | 5 << 8), (3, 0), (4, 3), (8, 8730), (9, 300), (0, 0b10001)]
    # reset runs on a falling rst_n, and the address then stays at the gain register
    assert [rst for _, rst, *_ in rows[:3]] == [1, 0, 1]
    assert rows[-1][2] == 6 and rows[-2][2] == 6 and rows[-1][4] == 0


def test_direct_boot_loads_band_and_trim():
    rows = boot_rows(model.Run(band=34, trim=18))
    writes = dict((addr, data) for _, _, addr, data, write, clock in rows if write and clock)
    assert writes[2] == 34 and writes[11] == 18 and writes[0] & 0b1111 == 0b0111


def outputs_header(folder, ports):
    header = folder / "cosim" / "lz_cosim_obj_dir" / "outputs.h"
    header.parent.mkdir(parents=True)
    header.write_text("/* Generated code: do not edit. */\n"
                      + "".join(f"VL_DATA({size},{name},{msb},0)\n" for size, name, msb in ports))


def test_cosim_outputs_follow_the_library(tmp_path):
    outputs_header(tmp_path / "two", [(16, "rdata", 15), ("", "dout", 30)])
    nodes = model.cosim_outputs(tmp_path / "two")
    assert nodes == model.RDATA_NODES + model.CONTROL_NODES
    outputs_header(tmp_path / "swapped", [("", "dout", 30), (16, "rdata", 15)])
    nodes = model.cosim_outputs(tmp_path / "swapped")
    assert nodes[0] == "track_dig" and nodes[1] == "s2" and nodes[-1] == "rd0"
    # one wide port, whose upper bits d_cosim reads wrong
    outputs_header(tmp_path / "wide", [(64, "dout", 45)])
    with pytest.raises(SimulationError):
        model.cosim_outputs(tmp_path / "wide")
    outputs_header(tmp_path / "old", [("", "dout", 29)])
    with pytest.raises(SimulationError):
        model.cosim_outputs(tmp_path / "old")
    with pytest.raises(SimulationError):
        model.cosim_outputs(tmp_path / "missing")


# band inputs and the sense clock in the deck

@pytest.mark.parametrize("band", [34, 40])
def test_deck_oscillator_follows_the_band_code(tmp_path, band):
    # the cubic belongs to band 32; 34 and 40 are not palindromes, so a reversed or swapped band bus
    # gives another frequency
    model.build()
    ends = np.array([[4.8 * 0.95 ** (b - 32), 5.4 * 0.95 ** (b - 32)] for b in range(64)])
    params = model.ModelParameters(k2=2e9, **model.band_table(ends))
    run = model.Run(band=band, length=60e-9)
    directory = tmp_path / f"band{band}"
    directory.mkdir()
    # the divider slips against the reference in another band, so the run is read without its errors
    figures, _, _ = spice.run(model.deck(params, run, directory), directory, "band",
                              expect=["freq_end", "vtune_end"], extra_osdi=[model.OSDI])
    expected = params.band_frequency(band, figures["vtune_end"]) / 1e9
    assert figures["freq_end"] == pytest.approx(expected, rel=1e-5)
    assert abs(figures["freq_end"] * 1e9 / params.frequency(figures["vtune_end"]) - 1) > 0.02


def early_share(directory, cycles=100):
    """Share of the last reference cycles whose early was high half a period after ref_d."""
    changes = model.read_changes(directory / "edges.vcd")
    refd = model.read_vcd(directory / "edges.vcd")["refd_dig"][-cycles - 1:-1]
    values = model.bus_values(changes, ["early"])
    times = np.array([time for time, _ in values])
    levels = np.array([value for _, value in values])
    return float(np.mean(levels[np.searchsorted(times, refd + 0.5 * TREF) - 1]))


@pytest.mark.parametrize("trim, high", [(17, 0.0), (18, 1.0)])
def test_sense_clock_decides_at_its_offset_and_trim(tmp_path, trim, high):
    # an integer channel rests 5 ps early with a 5 ps longer up pulse; at 5.75 ps and 0.5 ps a
    # code the flop decides at 5.25 ps for code 17 and at 4.75 ps for code 18
    model.build()
    params = model.ModelParameters(reset_up=25e-12, sense_offset=5.75e-12, trim_step=0.5e-12)
    result = model.residue_run(params, tmp_path / f"trim{trim}", step_ps=5.0, length=300e-9, settle=150e-9,
                               frac=0, trim=trim)
    assert np.mean(result["errors_ps"]) == pytest.approx(5.0, abs=0.1)
    assert early_share(tmp_path / f"trim{trim}") == high


def test_band_curves_run_one_tuning_curve_a_covering_band(tmp_path, monkeypatch):
    class Corner:
        vdd = 0.7

    table = np.array([[10.0 - 0.13 * b - 0.15, 11.0 - 0.13 * b + 0.15] for b in range(64)])
    runs = []

    def tuning_curves(corner, bands, workdir, points=11, wire=1):
        runs.append((list(bands), np.asarray(points, dtype=float)))
        return points, np.array([[10.5 - 0.13 * b + (v - 0.35) for v in points] for b in bands])

    monkeypatch.setattr(loop.vco, "tuning_curves", tuning_curves)
    curves, pairs = loop.band_curves(Corner(), table, tmp_path)
    vtunes, row = curves[30]
    assert len(runs) == 1 and runs[0][1] == pytest.approx([0.275, 0.35, 0.425])
    assert vtunes == pytest.approx([0.2, 0.275, 0.35, 0.425, 0.5])
    assert sorted(curves) == sorted({band for pair in pairs.values() for band in pair}) == runs[0][0]
    # the ends come from the band table, the inner points from the run
    assert row == pytest.approx([6.1 - 0.15, 6.525, 6.6, 6.675, 7.1 + 0.15])
    assert pairs == loop.covering_bands(table)


def test_band_curves_take_a_known_band_without_a_run(tmp_path, monkeypatch):
    class Corner:
        vdd = 0.7

    table = np.array([[10.0 - 0.13 * b, 11.0 - 0.13 * b] for b in range(64)])
    runs = []

    def tuning_curves(corner, bands, workdir, points=11, wire=1):
        runs.append(list(bands))
        return points, np.array([[10.5 - 0.13 * b + (v - 0.35) for v in points] for b in bands])

    monkeypatch.setattr(loop.vco, "tuning_curves", tuning_curves)
    bands = sorted({band for pair in loop.covering_bands(table).values() for band in pair})
    known = bands[3]
    curves, _ = loop.band_curves(Corner(), table, tmp_path, known={known: lambda v: 2.0 * v})
    assert known not in runs[0] and sorted(runs[0] + [known]) == bands
    assert curves[known][1] == pytest.approx([0.4, 0.55, 0.7, 0.85, 1.0])


def test_find_band_picks_the_table_band_from_a_few_runs(tmp_path, monkeypatch):
    class Corner:
        vdd = 0.7

    # centres fall 0.1 GHz a code from 9.0 GHz, with the window ends 0.8 GHz either side
    ends, runs = [], []

    def tuning_curves(corner, bands, workdir, points=11, wire=1):
        runs.append(bands[0])
        ends.append(list(points))
        centre = 9.0 - 0.1 * bands[0]
        return points, np.array([[centre - 0.8, centre + 0.8]])

    monkeypatch.setattr(loop.vco, "tuning_curves", tuning_curves)
    table = np.array([[9.0 - 0.1 * b - 0.8, 9.0 - 0.1 * b + 0.8] for b in range(64)])
    for target in (5.1, 5.13, 5.17, 9.5, 2.0):
        runs.clear()
        band, measured = loop.find_band(Corner(), target, tmp_path)
        assert band == loop.vco.nearest_band(table[:, 0], table[:, 1], target)
        assert len(runs) <= 8 and len(set(runs)) == len(runs)
        assert measured[band] == pytest.approx(tuple(table[band]))
    assert ends[0] == pytest.approx([0.2, 0.5])


def test_find_band_fails_without_both_ends(tmp_path, monkeypatch):
    class Corner:
        vdd = 0.7

    def tuning_curves(corner, bands, workdir, points=11, wire=1):
        return points, np.array([[5.0, np.nan]])

    monkeypatch.setattr(loop.vco, "tuning_curves", tuning_curves)
    with pytest.raises(SimulationError):
        loop.find_band(Corner(), 5.1, tmp_path)


@pytest.mark.parametrize("stop", [0.84e-6, 40.04e-6, 98.344e-6, 819.24e-6])
def test_end_probe_lies_before_stop_when_printed_to_six_digits(stop):
    probe = model.end_probe(stop)
    assert float(f"{probe:.5e}") < stop
    assert stop - probe < max(2e-12, 1e-5 * stop)


# time steps

def test_errors_do_not_depend_on_the_step_ceiling(tmp_path):
    # a ceiling four times lower moves every time point between edges; a pump pulse or an edge
    # that followed the steps would move the sampled errors by far more than the 0.05 ps a
    # landing dmin after each edge allows
    model.build()
    params = model.ModelParameters()
    run = model.Run(step_ps=20.0, length=160e-9)
    errors, points = {}, {}
    ceilings = (model.STEP_CEILING, model.STEP_CEILING / 4)
    for ceiling in ceilings:
        directory = tmp_path / f"ceiling{ceiling * 1e12:g}"
        directory.mkdir()
        text = model.deck(params, run, directory).replace(".model phase lz_phase",
                                                          f".model phase lz_phase dmax={ceiling:.4e}")
        text = text.replace(f"tran {model.STEP_CEILING * 1e12:g}p", f"tran {ceiling * 1e12:g}p")
        figures, _, _ = spice.run(text, directory, "lock", expect=["points"], extra_osdi=[model.OSDI])
        edges = model.read_vcd(directory / "edges.vcd")
        errors[ceiling] = model.sample_errors(edges["refd_dig"], edges["div_dig"], model.T_START,
                                              model.T_START + run.length)
        points[ceiling] = figures["points"]
    coarse, fine = errors[ceilings[0]], errors[ceilings[1]]
    assert coarse.size == fine.size > 70
    assert coarse[0] == pytest.approx(20.0, abs=0.5)
    assert np.max(np.abs(coarse - fine)) < 0.1
    assert points[ceilings[0]] < 0.9 * points[ceilings[1]]


# cold start set

def test_worst_seed_in_either_order():
    assert loop.worst_seed([1, 2, 3], [0.3, -0.8, 0.5]) == (2, pytest.approx(-0.8))
    assert loop.worst_seed([3, 2, 1], [0.5, -0.8, 0.3]) == (2, pytest.approx(-0.8))
    assert loop.worst_seed([1, 2], [0.9, -0.8]) == (1, pytest.approx(0.9))
    assert loop.worst_seed([2, 1], [-0.8, 0.9]) == (1, pytest.approx(0.9))


def test_worst_seed_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        loop.worst_seed([], [])
    with pytest.raises(MeasurementError):
        loop.worst_seed([1, 2], [0.1])
    with pytest.raises(MeasurementError):
        loop.worst_seed([1, 2], [0.1, float("nan")])


def test_worst_cold_start_in_either_order():
    times = {"nominal_40": 12.0, "nominal_51": 21.9, "seed2_63": 24.5}
    assert loop.worst_cold_start(times) == ("seed2_63", pytest.approx(24.5))
    assert loop.worst_cold_start(dict(reversed(list(times.items())))) == ("seed2_63", pytest.approx(24.5))
    assert loop.worst_cold_start({"a": 3.0, "b": 2.0}) == ("a", 3.0)
    assert loop.worst_cold_start({"b": 2.0, "a": 3.0}) == ("a", 3.0)


def test_worst_cold_start_fails_on_a_missing_run():
    with pytest.raises(MeasurementError):
        loop.worst_cold_start({"nominal_51": 21.9, "seed2_51": None})
    with pytest.raises(MeasurementError):
        loop.worst_cold_start({"nominal_51": float("nan")})
    with pytest.raises(MeasurementError):
        loop.worst_cold_start({})


def test_channel_time_fractional_and_integer():
    fractional = {"coldstart_us": 22.5, "locked_us": 21.0, "gain": 31.0}
    assert loop.channel_time(fractional, 0, False) == pytest.approx(22.5)
    assert loop.channel_time(dict(fractional, coldstart_us=None), 0, False) is None

    # on an integer channel G must keep its start word exactly, however far from the ideal gain
    word = model.gain_register(28.3)
    gains = [(-0.1, 0), (0.002, word)]
    integer = {"coldstart_us": None, "locked_us": 11.0, "gain": word / 256, "gains_us": gains}
    assert loop.channel_time(integer, word, True) == pytest.approx(11.0)
    assert loop.channel_time(dict(integer, gains_us=gains + [(12.0, word + 4)]), word, True) is None
    assert loop.channel_time(dict(integer, gains_us=gains + [(9.0, word - 4), (12.0, word)]), word, True) is None
    assert loop.channel_time(dict(integer, gains_us=[(-0.1, 0)]), word, True) is None
    assert loop.channel_time(dict(integer, gains_us=[]), word, True) is None


def test_nominal_detector_and_seeded_params_round_trip():
    params = model.ModelParameters(i_up=50e-6, i_dn=52e-6, reset_up=21e-12, reset_dn=20e-12, pd_gain=1.2,
                                   sense_offset=-0.5e-12)
    detector = loop.nominal_detector(params, 0.3)
    assert detector["gain_fc_per_ps"] == pytest.approx(1.2 * 51e-6 * 1e3)
    charge = (21e-12 * 50e-6 - 20e-12 * 52e-6) * 1e15
    assert charge == pytest.approx(0.01)
    assert detector["offset_ps"] == pytest.approx(-0.01 / 0.0612)
    assert detector["decision_ps"] == pytest.approx(0.5)

    seed = {"charge_at_zero_fc": -0.05, "reset_up_ps": 19.0, "reset_dn_ps": 22.0, "decision_ps": -0.7}
    moved = loop.seeded_params(params, seed, 0.3)
    assert moved.reset_dn == pytest.approx(22e-12)
    assert (moved.reset_up * moved.i_up - moved.reset_dn * moved.i_dn) * 1e15 == pytest.approx(-0.05)
    assert moved.sense_offset == pytest.approx(0.7e-12)
    assert loop.nominal_detector(moved, 0.3)["offset_ps"] == pytest.approx(0.05 / 0.0612)
    assert moved.pd_gain == params.pd_gain and moved.dtc_step == params.dtc_step


def window_detector(reset_ups=(20e-12, 25e-12, 30e-12), decisions=(0.0, 0.0, 0.0)):
    return [model.Detector(vtune=v, i_up=50e-6, i_dn=50e-6, reset_up=r, reset_dn=20e-12, pd_gain=1.0,
                           sense_offset=d) for v, r, d in zip((0.2, 0.35, 0.5), reset_ups, decisions)]


def test_detector_interpolates_between_three_points_and_holds_outside():
    params = model.with_detector(model.ModelParameters(), window_detector(reset_ups=(20e-12, 22e-12, 30e-12)))
    assert params.reset_up == pytest.approx(22e-12)
    # a quadratic through the three points, held at the end values outside the window
    assert params.detector_at(0.2)["reset_up"] == pytest.approx(20e-12)
    assert params.detector_at(0.425)["reset_up"] == pytest.approx(25.5e-12)
    assert params.detector_at(0.275)["reset_up"] == pytest.approx(20.5e-12)
    assert params.detector_at(0.6)["reset_up"] == pytest.approx(30e-12)
    assert params.detector_at(0.1)["reset_up"] == pytest.approx(20e-12)
    assert params.detector_gain_at(0.3) == pytest.approx(50e-6)
    with pytest.raises(ValueError):
        replace(params, reset_up=25e-12)
    with pytest.raises(ValueError):
        model.with_detector(model.ModelParameters(), window_detector()[::-1])
    with pytest.raises(ValueError):
        model.with_detector(model.ModelParameters(), window_detector()[:2])


def test_seed_moves_every_point_of_the_window():
    params = model.with_detector(model.ModelParameters(), window_detector(decisions=(1e-12, 0.0, -1e-12)))
    nominal = loop.nominal_detector(params, 0.35)
    seed = {"charge_at_zero_fc": nominal["charge_at_zero_fc"] + 0.1, "reset_dn_ps": 21.0,
            "decision_ps": nominal["decision_ps"] + 0.4}
    moved = loop.seeded_params(params, seed, 0.35)
    for before, after in zip(params.detector, moved.detector):
        charge = lambda p: (p.reset_up * p.i_up - p.reset_dn * p.i_dn) * 1e15  # noqa: E731
        assert charge(after) - charge(before) == pytest.approx(0.1)
        assert after.reset_dn == pytest.approx(21e-12)
        assert after.sense_offset - before.sense_offset == pytest.approx(-0.4e-12)


@pytest.mark.parametrize("f0, offset", [(5.1e9, 5.0), (5.1e9 - 0.075 * 1.8e9, 7.5)])
def test_model_rests_where_the_interpolated_detector_balances(tmp_path, f0, offset):
    # reset_up grows 5 ps from the bottom to the middle and the top of the window; the lock at
    # 0.35 V leads by 5 ps, and a ring 135 MHz slower locks at 0.425 V where it leads by 7.5 ps
    model.build()
    params = model.with_detector(model.ModelParameters(f0=f0), window_detector())
    assert params.tuning_voltage(5.1e9) == pytest.approx(0.35 if f0 == 5.1e9 else 0.425, abs=1e-6)
    result = model.residue_run(params, tmp_path / "offset", length=900e-9, settle=700e-9)
    assert np.mean(result["errors_ps"]) == pytest.approx(offset, abs=0.1)


def timeline(calibrate_us=(12.0, 16.1), locked_us=21.9, start=40e-9):
    changes = [(1.0e-6, "band"), (5.2e-6, "acquire"), (7.2e-6, "trim"), (calibrate_us[0] * 1e-6, "calibrate"),
               (calibrate_us[1] * 1e-6, "trim"), (locked_us * 1e-6, "locked")]
    return {"start": start, "locked": locked_us * 1e-6, "changes": changes}


def test_residue_windows_end_calibration_and_run():
    stop = 40e-9 + model.COLD_START_FRACTIONAL
    calibrated, settled = model.residue_windows(timeline(), stop)
    span = model.RESIDUE_CYCLES * model.TREF
    assert calibrated == (pytest.approx(40e-9 + 16.1e-6 - span), pytest.approx(40e-9 + 16.1e-6))
    assert settled == (pytest.approx(stop - span), pytest.approx(stop))


def test_residue_windows_fail_without_calibration_or_settled_table():
    stop = 40e-9 + model.COLD_START_FRACTIONAL
    changes = [change for change in timeline()["changes"] if change[1] != "calibrate"]
    with pytest.raises(MeasurementError):
        model.residue_windows({**timeline(), "changes": changes}, stop)
    with pytest.raises(MeasurementError):
        model.residue_windows(timeline(locked_us=26.0), stop)
    with pytest.raises(MeasurementError):
        model.residue_windows(timeline(calibrate_us=(15.8, 16.1)), stop)


def test_cold_start_runs_as_long_as_the_sequence():
    assert model.COLD_START_INTEGER == pytest.approx(12.52e-6)
    assert model.COLD_START_FRACTIONAL == pytest.approx(31.08e-6)
    # the fractional run holds the sequence seen at every corner (locked after 10944 cycles) with a
    # calibration window to spare before the code table and the residue
    spare = model.COLD_START_FRACTIONAL / model.TREF - 10944
    assert spare == pytest.approx(2048 + model.TABLE_CYCLES + model.RESIDUE_CYCLES)


def test_ledger_books_each_part_with_its_simulator_runs():
    import subprocess
    import sys

    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]
    ledger = model.Ledger()
    with ledger.part("child"):
        subprocess.run(busy, check=True)
    with ledger.part("idle"):
        pass
    with pytest.raises(RuntimeError):
        with ledger.part("child"):
            subprocess.run(busy, check=True)
            raise RuntimeError("a failed run still books its time")
    figures = ledger.figures()
    assert sorted(figures) == ["cpu_child_s", "cpu_idle_s"]
    assert 0.55 < figures["cpu_child_s"] < 1.5
    assert figures["cpu_idle_s"] < 0.05


def test_detector_points_from_currents_and_transfers():
    currents = {"up_ua": [48.0, 50.0, 53.0], "dn_ua": [52.0, 50.0, 47.0]}
    transfers = [{"reset_dn_ps": 21.0, "charge_at_zero_fc": charge, "gain_fc_per_ps": 0.06, "decision_ps": decision}
                 for charge, decision in ((0.1, -0.5), (0.0, 0.0), (-0.2, 0.75))]
    points = model.detector_points((0.2, 0.35, 0.5), currents, transfers)
    assert [p.vtune for p in points] == [0.2, 0.35, 0.5]
    for point, transfer in zip(points, transfers):
        charge = (point.reset_up * point.i_up - point.reset_dn * point.i_dn) * 1e15
        assert charge == pytest.approx(transfer["charge_at_zero_fc"])
        assert point.pd_gain * 0.5 * (point.i_up + point.i_dn) * 1e3 == pytest.approx(0.06)
        assert point.sense_offset == pytest.approx(-transfer["decision_ps"] * 1e-12)
    assert points[0].i_up == pytest.approx(48e-6) and points[2].i_dn == pytest.approx(47e-6)
    with pytest.raises(ValueError):
        model.detector_points((0.2, 0.35), currents, transfers)


def test_fitted_gain_on_a_straight_and_a_steep_line():
    line = model.ModelParameters(dtc_step=1.15e-12, dtc_offset=30e-12)
    freq = 1 / (12 * 5 * 1.15e-12)
    assert model.ideal_gain(line, freq, 5) == pytest.approx(12.0)
    assert model.fitted_gain(line, freq, 5, 1) == pytest.approx(12.0, abs=1 / 256)
    # every fine bit 5 % heavy: the codes below 64 that this channel uses are 5 % steep
    steep = replace(line, dtc_bits=tuple(0.05 * 1.15e-12 * 2 ** bit for bit in range(6)))
    assert model.fitted_gain(steep, freq, 5, 1) == pytest.approx(12.0 / 1.05, abs=0.1)
    shallow = replace(line, dtc_bits=tuple(-0.05 * 1.15e-12 * 2 ** bit for bit in range(6)))
    assert model.fitted_gain(shallow, freq, 5, 1) == pytest.approx(12.0 / 0.95, abs=0.1)
    with pytest.raises(ValueError):
        model.fitted_gain(line, freq, 1, 0)


# digital reference clock

def test_reference_clock_edges_fall_on_the_reference_grid():
    lines = model.reference_vectors(model.T_START + 10 * TREF).splitlines()
    assert lines[0] == "0.0 0s"
    times = np.array([float(line.split()[0]) for line in lines[1:]])
    levels = [line.split()[1] for line in lines[1:]]
    assert levels[:4] == ["1s", "0s", "1s", "0s"]
    rising, falling = times[0::2], times[1::2]
    assert rising == pytest.approx(model.T_START + model.REFERENCE_DELAY + np.arange(rising.size) * TREF,
                                   abs=1e-18)
    assert falling - rising == pytest.approx(np.full(falling.size, 0.5 * TREF), abs=1e-18)
    assert rising[-1] >= model.T_START + 10 * TREF
    # a long run keeps its edges to the femtosecond
    last = float(model.reference_vectors(model.T_START + 1e-3).splitlines()[-2].split()[0])
    assert last == pytest.approx(model.T_START + model.REFERENCE_DELAY + 500000 * TREF, abs=1e-18)


def test_deck_clocks_the_logic_without_an_analog_reference(tmp_path):
    text = model.deck(model.nominal("tt"), model.Run(length=20e-9), tmp_path)
    assert "pulse(" not in text
    assert 'd_source input_file="reference.txt"' in text
    assert (tmp_path / "reference.txt").read_text().count("\n") > 20


# processor time of one simulator among parallel ones

RC_DECK = """rc {points}
V1 in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1n
.control
tran 1n {stop}
let points = length(time)
print points
.endc
.end
"""


def test_each_run_reports_its_own_processor_time_when_runs_overlap(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    import resource

    def usage():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return children.ru_utime + children.ru_stime

    def one(label, stop):
        _, _, cpu = spice.run(RC_DECK.format(points=label, stop=stop), tmp_path / label, "rc", expect=["points"])
        return cpu

    before = usage()
    # the short run ends while the long one is still running
    with ThreadPoolExecutor(max_workers=2) as pool:
        long_run = pool.submit(one, "long", "400u")
        short_run = pool.submit(one, "short", "40u")
        long_cpu, short_cpu = long_run.result(), short_run.result()
    total = usage() - before
    assert long_cpu > 4 * short_cpu
    assert long_cpu + short_cpu == pytest.approx(total, rel=0.02, abs=0.02)


def test_a_run_that_does_not_finish_in_time_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run(RC_DECK.format(points="slow", stop="40m"), tmp_path, "rc", expect=["points"], timeout=0.2)
