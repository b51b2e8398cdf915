import numpy as np
import pytest

from lizendo import model
from lizendo.lock import MeasurementError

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
    model.build()
    params = model.ModelParameters()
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
