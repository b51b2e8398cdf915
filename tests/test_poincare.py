import numpy as np
import pytest

from lizendo import model, poincare
from lizendo.lock import MeasurementError

TREF = model.TREF
START = model.T_START
DWELL = 2000
STOP = START + DWELL * TREF
DELAY = 0.3e-9


def edges(errors_ps, first=0):
    """ref_d edges one period apart and divider edges leading them by errors_ps."""
    cycles = np.arange(first, first + len(errors_ps))
    refd = START + cycles * TREF + DELAY
    return refd, refd - np.asarray(errors_ps) * 1e-12


def channel(errors_ps, states=None, status=None, ratio=10):
    refd, div = edges(errors_ps)
    states = [(0.0, 0), (START + 100 * TREF, 2), (START + 600 * TREF, 3), (START + 900 * TREF, 5)] \
        if states is None else states
    status = [(0.0, 0), (START + 900 * TREF, 1)] if status is None else status
    return poincare.judge_channel(START, STOP, states, status, refd, div, [(0.0, ratio - 8)])


def test_a_settled_channel_with_a_residue_pattern_locks():
    # a 40 ps sawtooth over the fractional period averages to 0.5 ps
    pattern = np.tile([-19.5, -9.5, 0.5, 10.5, 20.5], DWELL // 5)
    result = channel(pattern)
    assert result["locked"], result["reasons"]
    assert result["final_ps"] == pytest.approx(0.5, abs=1e-6)
    assert result["deviation_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["locked_us"] == pytest.approx(900 * TREF * 1e6)
    assert result["errors_ps"].size == poincare.RECORD_CYCLES


def test_the_error_is_sampled_once_per_reference_period_from_the_last_cycles():
    errors = np.arange(DWELL) * 1e-3
    result = channel(errors)
    assert result["errors_ps"] == pytest.approx(errors[-poincare.RECORD_CYCLES:], abs=1e-6)
    # a divider edge after ref_d gives a negative error
    result = channel(np.full(DWELL, -1.25))
    assert result["final_ps"] == pytest.approx(-1.25, abs=1e-6)


@pytest.mark.parametrize("drift, locked", [(1.5, True), (2.5, False), (-2.5, False)])
def test_a_drifting_average_fails(drift, locked):
    errors = np.zeros(DWELL)
    errors[-poincare.RECORD_CYCLES:] = np.linspace(drift, 0.0, poincare.RECORD_CYCLES)
    assert channel(errors)["locked"] is locked


def test_a_channel_that_never_locks_or_leaves_locked_fails():
    steady = np.zeros(DWELL)
    result = channel(steady, states=[(0.0, 0), (START + 100 * TREF, 2), (START + 600 * TREF, 3)])
    assert not result["locked"] and "never locked" in result["reasons"]
    result = channel(steady, states=[(0.0, 0), (START + 100 * TREF, 5), (START + 1500 * TREF, 2),
                                     (START + 1600 * TREF, 5)])
    assert not result["locked"]
    # locked with fewer than the recorded cycles left
    result = channel(steady, states=[(0.0, 2), (START + 1900 * TREF, 5)])
    assert not result["locked"]


def test_lock_fail_and_a_new_loss_of_lock_fail_but_an_old_one_does_not():
    steady = np.zeros(DWELL)
    assert not channel(steady, status=[(0.0, 0), (START + 700 * TREF, 1 << 4), (START + 900 * TREF, 1)])["locked"]
    assert not channel(steady, status=[(0.0, 0), (START + 1000 * TREF, 3)])["locked"]
    assert channel(steady, status=[(0.0, 2), (START + 900 * TREF, 3)])["locked"]
    # the divide register read in the cycle of the next write is not status
    assert channel(steady, status=[(0.0, 0), (STOP - 0.5 * TREF, 0x51a)])["locked"]


def test_a_missing_divider_edge_or_unknown_state_fails():
    refd, div = edges(np.zeros(DWELL))
    div = np.delete(div, DWELL - 10)
    result = poincare.judge_channel(START, STOP, [(0.0, 5)], [(0.0, 1)], refd, div, [(0.0, 2)])
    assert not result["locked"]
    with pytest.raises(MeasurementError):
        channel(np.zeros(DWELL), states=[(0.0, 0), (START + 900 * TREF, None)])
    with pytest.raises(MeasurementError):
        channel(np.zeros(DWELL), status=[(0.0, 0), (START + 900 * TREF, None)])


def test_divide_ratios_from_the_retimed_bits():
    div = START + np.arange(6) * TREF
    # the bits change just after the edge that opens the period they divide
    values = [(0.0, 2), (div[2] + 1e-12, 3), (div[3] + 1e-12, 2)]
    assert list(poincare.divide_ratios(div, values)) == [10, 10, 11, 10, 10]
    with pytest.raises(MeasurementError):
        poincare.divide_ratios(div, [(div[1], 2)])
    with pytest.raises(MeasurementError):
        poincare.divide_ratios(div[:1], values)


def test_calibration_flags_come_from_the_last_status_word():
    steady = np.zeros(DWELL)
    done = channel(steady, status=[(0.0, 0), (START + 900 * TREF, 1 | 1 << 2)])
    assert done["cal_done"] and not done["cal_fail"]
    failed = channel(steady, status=[(0.0, 0), (START + 900 * TREF, 1 | 1 << 2 | 1 << 3)])
    assert failed["cal_fail"] and failed["locked"]
    refd, div = edges(steady)
    unread = poincare.judge_channel(START, STOP, [(0.0, 2), (START + 900 * TREF, 5)], None, refd, div,
                                    [(0.0, 2)])
    assert unread["locked"] and not unread["cal_done"] and not unread["status_read"]
    assert unread["held_cycles"] == pytest.approx(DWELL - 900)


def test_recorded_cycles_carry_the_ratios():
    result = channel(np.zeros(DWELL), ratio=11)
    assert result["div_edges"].size == poincare.RECORD_CYCLES + 1
    assert set(result["ratios"]) == {11}


GHZ = 1e9


@pytest.mark.parametrize("forward, backward, expected", [
    ([], [], 0.0),
    ([5.1], [], 100.0),
    ([], [5.1], 100.0),
    ([5.1], [5.2, 5.3], 300.0),
    ([5.2, 5.3], [5.1], 300.0),
    ([4.0], [], 50.0),
    ([4.0, 4.1], [6.4], 150.0),
    ([6.4], [4.0, 4.1], 150.0),
    ([4.5, 6.0, 6.1, 6.2], [], 300.0),
    ([], [4.5, 6.0, 6.1, 6.2], 300.0),
])
def test_gap_is_the_widest_run_of_channels_failed_either_way(forward, backward, expected):
    freqs = [round(f * 1e8) for f in np.arange(40, 65)]
    failed_forward = [round(f * GHZ) for f in forward]
    failed_backward = [round(f * GHZ) for f in backward]
    assert poincare.gap(freqs, failed_forward, freqs[::-1], failed_backward) / 1e6 == pytest.approx(expected)


def test_gap_counts_a_channel_swept_one_way_only_and_refuses_unknown_failures():
    freqs = [5.0e9, 5.1e9, 5.2e9]
    assert poincare.gap(freqs, [], freqs[:2][::-1], []) / 1e6 == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        poincare.gap(freqs, [6.0e9], freqs, [])
    with pytest.raises(MeasurementError):
        poincare.gap([], [], [], [])


def test_sweep_run_writes_each_channel_a_dwell_apart_after_a_whole_cold_start():
    params = model.ModelParameters()
    run = poincare.sweep_run(params, [4.0e9, 4.1e9, 6.4e9], dwell=1000)
    assert (run.nint, run.frac, run.modulus, run.cold, run.lms) == (8, 0, 5, True, True)
    # the integer cold start lasts 6,260 cycles, and 4.1 GHz calibrates G for the first time
    assert run.writes == ((6260, 1, 8 | 1 << 4 | 5 << 8), (9308, 1, 12 | 4 << 4 | 5 << 8))
    assert run.length == pytest.approx(10308 * TREF)
    lines = [line.split() for line in model.boot_vectors(params, run, 100).splitlines()]
    late = [line for line in lines if float(line[0]) > START]
    # boot clock low once the reference runs, writes set and cleared at falling reference edges
    assert all(line[1] == "0s" for line in late)
    writes = [float(line[0]) for line in late if line[-2] == "1s"]
    assert writes == pytest.approx([START + 6259.5 * TREF, START + 9307.5 * TREF])
    address = [int("".join(bit[0] for bit in line[3:7]), 2) for line in late]
    assert address[-1] == model.STATUS_ADDRESS and 1 in address


def test_a_fractional_first_channel_runs_the_longer_cold_start():
    assert poincare.first_cycles(6.4e9) == 15540
    assert poincare.first_cycles(4.0e9) == 6260
    # no extra window when the run starts fractional, one before the first fractional channel otherwise
    assert poincare.channel_cycles([6.4e9, 6.3e9, 6.0e9, 5.9e9], 1000) == [15540, 1000, 1000, 1000]
    assert poincare.channel_cycles([4.0e9, 4.5e9, 4.6e9, 4.7e9], 1000) == [6260, 1000, 3048, 1000]
    # an integer target gets the shorter dwell, a fractional one the whole dwell
    integer = poincare.INTEGER_DWELL_CYCLES
    assert poincare.channel_cycles([6.1e9, 6.0e9, 5.9e9], 9216) == [15540, integer, 9216]
    assert poincare.channel_cycles([5.9e9, 6.0e9, 6.1e9], 9216) == [15540, integer, 9216]
    spans = poincare.channel_spans([6.4e9, 6.3e9, 6.2e9], 1000)
    assert spans[0] == pytest.approx((START - TREF, START + 15540 * TREF))
    assert spans[2] == pytest.approx((START + 16540 * TREF, START + 17540 * TREF))


def test_gain_first_reads_g_until_the_first_write_then_status():
    params = model.ModelParameters()
    run = poincare.sweep_run(params, [4.0e9, 4.1e9], dwell=1000, gain_first=True, start_gain=30.0)
    assert run.gain == 30.0
    lines = [line.split() for line in model.boot_vectors(params, run, 100).splitlines()]
    address = [(float(line[0]), int("".join(bit[0] for bit in line[3:7]), 2)) for line in lines]
    before = [value for time, value in address if START - 0.7 * TREF < time < START + 6259 * TREF]
    after = [value for time, value in address if time > START + 6260 * TREF]
    assert after
    assert set(before) == {model.GAIN_ADDRESS} and set(after) == {model.STATUS_ADDRESS}


def test_timed_writes_too_close_or_out_of_order_are_refused():
    params = model.ModelParameters()
    for writes in (((5, 1, 0), (6, 1, 0)), ((9, 1, 0), (5, 1, 0)), ((0, 1, 0),)):
        with pytest.raises(ValueError):
            model.boot_vectors(params, model.Run(cold=True, writes=writes), 100)


def test_a_missing_or_garbled_vcd_fails(tmp_path):
    with pytest.raises(MeasurementError):
        poincare.read_sweep(tmp_path, [5.0e9], DWELL)
    (tmp_path / "edges.vcd").write_text("$timescale 1 fs $end\n$var wire 1 ! refd_dig $end\n#12 1!\n")
    with pytest.raises(MeasurementError):
        poincare.read_sweep(tmp_path, [5.0e9], DWELL)
    (tmp_path / "edges.vcd").write_text("$timescale 1 fs $end\n$var wire 1 ! refd_dig $end\n"
                                        "$enddefinitions $end\n#12 1!\n")
    with pytest.raises(MeasurementError):
        poincare.read_sweep(tmp_path, [5.0e9], DWELL)


def test_records_keep_edges_and_ratios_by_direction(tmp_path):
    result = {"freq": 5.1e9, **channel(np.zeros(DWELL), ratio=11)}
    poincare.save_records(tmp_path / "poincare.npz", {"forward": [result], "backward": []})
    saved = np.load(tmp_path / "poincare.npz")
    assert saved["forward_5100mhz_div_edges"] == pytest.approx(result["div_edges"], abs=0)
    assert set(saved["forward_5100mhz_ratios"]) == {11}
    assert bool(saved["forward_5100mhz_locked"])


def write_vcd(path, signals):
    """One-bit signals as {name: [(time in fs, value), ...]}."""
    codes = {name: chr(33 + k) for k, name in enumerate(signals)}
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {codes[n]} {n} $end" for n in signals]
    lines += ["$enddefinitions $end"]
    for t, name, v in sorted((t, n, v) for n, changes in signals.items() for t, v in changes):
        lines += [f"#{t}", f"{v}{codes[name]}"]
    path.write_text("\n".join(lines) + "\n")


def test_the_map_keeps_the_closed_loop_cycles_only(tmp_path):
    fs = 1e15
    refd, div = edges(np.r_[np.full(4, 300.0), np.full(6, -3.0)])
    pulses = {"refd_dig": refd, "div_dig": div}
    signals = {name: [(round(t * fs), v) for t in times for v, t in ((1, t), (0, t + 0.5e-9))]
               for name, times in pulses.items()}
    # band (2) until the fifth cycle, then acquire (3, binary 011)
    switch = round((START + 4 * TREF) * fs)
    signals.update({"s2": [(0, 0)], "s1": [(0, 1)], "s0": [(0, 0), (switch, 1)]})
    write_vcd(tmp_path / "edges.vcd", signals)
    cycles, errors = poincare.map_errors(tmp_path)
    assert list(cycles) == list(range(4, 10))
    assert errors == pytest.approx(np.full(6, -3.0), abs=1e-3)


def test_a_stopped_run_leaves_out_the_rows_of_both_directions(tmp_path, monkeypatch):
    from lizendo import spice

    def fake(params, freqs, directory, dwell, start_gain=None, gain_first=False):
        if freqs[0] > freqs[-1]:
            raise spice.SimulationError("backward: ngspice exit 1")
        spans = poincare.channel_spans(freqs, dwell)
        return [{"freq": f, "start": a, "stop": b, "locked": True, "locked_us": 1.0, "held_cycles": 500.0,
                 "deviation_ps": 0.01, "cal_fail": False, "cal_done": True, "calibrated": True,
                 "reasons": []} for f, (a, b) in zip(freqs, spans)], 10.0

    monkeypatch.setattr(poincare, "sweep", fake)
    corner = spice.Corner.local("tt", tmp_path)
    figures, records = poincare.sweep_figures(corner, model.ModelParameters(), tmp_path, [4.0e9, 4.1e9], 1000)
    assert records is None
    assert "poincare_gap_mhz" not in figures and "poincare_channels" not in figures
    assert figures["poincare_forward_failed"] == 0 and "poincare_backward_failed" not in figures
    poincare.print_channels(records or {})
