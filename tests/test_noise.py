import math

import numpy as np
import pytest

from lizendo import noise
from lizendo.loopgain import Loop, nominal_filter
from lizendo.spice import SimulationError


def test_flat_spectrum_integrates_to_known_jitter():
    freqs = noise.offset_grid(2000)
    expected = math.sqrt(2e-10 * (100e6 - 10e3)) / (2 * math.pi * 5.1e9)
    assert expected == pytest.approx(4.413e-12, rel=1e-3)
    assert noise.integrated_jitter(freqs, np.full(freqs.size, -100.0), 5.1e9) == pytest.approx(expected, rel=1e-3)


def test_power_and_carrier_scale_the_jitter():
    freqs = noise.offset_grid(500)
    base = noise.integrated_jitter(freqs, np.full(freqs.size, -100.0), 5.1e9)
    # 6 dB more is twice the jitter, twice the carrier half of it
    assert noise.integrated_jitter(freqs, np.full(freqs.size, -100.0 + 20 * math.log10(2)), 5.1e9) \
        == pytest.approx(2 * base, rel=1e-6)
    assert noise.integrated_jitter(freqs, np.full(freqs.size, -100.0), 10.2e9) == pytest.approx(base / 2, rel=1e-6)


def test_integration_refuses_bad_input():
    freqs = noise.offset_grid(10)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(freqs, np.full(9, -100.0), 5.1e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(freqs[::-1], np.full(10, -100.0), 5.1e9)
    values = np.full(10, -100.0)
    values[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(freqs, values, 5.1e9)


def synthetic_record(sensitivity, charge, period=200e-12, kicks=20):
    """Edge times of a ring without and with kicks, each kick shifting the phase by sensitivity(x) charge."""
    edges = np.arange(0, 2 * kicks + 6) * period + 37e-12
    spacing = (1 + 1 / kicks) * period
    kick_times = 3 * period + 5e-12 + spacing * np.arange(kicks)
    phases = 2 * math.pi * (((kick_times - 37e-12) / period) % 1)
    falls = edges + period / 2

    def lag(times):
        shift = np.zeros_like(times)
        for moment, phase in zip(kick_times, phases):
            shift[times > moment + 1e-12] -= sensitivity(phase) * charge * period / (2 * math.pi)
        return shift

    reference = {(0, True): edges, (0, False): falls}
    kicked = {(0, True): edges + lag(edges), (0, False): falls + lag(falls)}
    return reference, kicked, kick_times, phases, period


def test_kicks_give_the_sensitivity_with_its_sign():
    def sensitivity(x):
        return 2e13 * (math.sin(x) + 0.3)

    charge = 1e-15
    reference, kicked, kick_times, phases, period = synthetic_record(sensitivity, charge)
    shifts = noise.kick_phase_shifts(reference, kicked, kick_times, period)
    found = noise.kick_phases(kick_times, reference[0, True], period)
    assert found == pytest.approx(phases, abs=1e-9)
    ordered, curve = noise.sensitivity_curve(found, shifts, charge)
    assert curve == pytest.approx([sensitivity(x) for x in ordered], rel=1e-6)
    # an advance is a positive phase shift
    assert shifts[np.argmin(np.abs(phases - math.pi / 2))] > 0


def test_lost_or_extra_edge_fails():
    reference, kicked, kick_times, _, period = synthetic_record(lambda x: 1e13, 1e-15)
    extra = dict(kicked)
    extra[0, True] = np.sort(np.append(kicked[0, True], kicked[0, True][10] + 0.4 * period))
    with pytest.raises(noise.NoiseError):
        noise.kick_phase_shifts(reference, extra, kick_times, period)
    lost = dict(kicked)
    lost[0, False] = np.delete(kicked[0, False], 12)
    with pytest.raises(noise.NoiseError):
        noise.kick_phase_shifts(reference, lost, kick_times, period)


def test_white_and_flicker_parts_of_the_ring():
    freqs = np.array([1e4, 1e6])
    phases = 8
    sensitivity = {"n1": np.full(phases, 3e13)}
    thermal = {"n1": np.full(phases, 4e-24)}
    white, coloured = noise.ring_phase_density(freqs, 5e9, sensitivity, thermal, {})
    assert white == pytest.approx(9e26 * 4e-24 / (2 * math.pi * freqs) ** 2)
    assert np.all(coloured == 0)

    # a device whose flicker meets a sensitivity of opposite signs in its two halves adds nothing
    alternating = {"n1": np.tile([3e13, -3e13], phases // 2)}
    flicker = {"nn": [("n1", np.full(phases, 1e-9))]}
    _, coloured = noise.ring_phase_density(freqs, 5e9, alternating, thermal, flicker)
    assert coloured == pytest.approx([0, 0], abs=1e-30)
    _, coloured = noise.ring_phase_density(freqs, 5e9, sensitivity, thermal, flicker)
    assert coloured == pytest.approx((3e13 * 1e-9) ** 2 / freqs / (2 * math.pi * freqs) ** 2)


def test_flicker_corner():
    freqs = np.logspace(4, 8, 81)
    white = 1e-10 / freqs ** 2
    flicker = 1e-10 * 2e6 / freqs ** 3
    assert noise.flicker_corner(freqs, flicker, white) == pytest.approx(2e6, rel=1e-3)


def nominal_loop():
    return Loop(1.2 * 50e-6, 2.4e9, 10.2, nominal_filter(), 1e-9)


def test_oscillator_noise_is_high_passed_and_detector_noise_low_passed():
    loop = nominal_loop()
    low, high = np.array([10e3]), np.array([100e6])
    assert noise.vco_shaped(loop, low, 1.0)[0] < 1e-4
    assert noise.vco_shaped(loop, high, 1.0)[0] == pytest.approx(1.0, abs=0.1)
    variance = 1e-24
    flat = (2 * math.pi * 5.1e9) ** 2 * 2 * variance / 500e6
    assert noise.edge_shaped(loop, low, variance, 5.1e9)[0] == pytest.approx(flat, rel=0.01)
    assert noise.edge_shaped(loop, high, variance, 5.1e9)[0] < 0.01 * flat
    pump = noise.pump_shaped(loop, low, 1.0)[0]
    assert pump == pytest.approx((2 * math.pi * 10.2 / 60e-6) ** 2, rel=0.01)
    assert noise.pump_shaped(loop, high, 1.0)[0] < 0.01 * pump
    reference = noise.reference_shaped(loop, low)[0]
    assert reference == pytest.approx(2e-15 * 10.2 ** 2, rel=0.01)


def test_worst_corner_in_both_orders():
    first = {"tt": {"jitter_ps": 1.5}, "ss_hot": {"jitter_ps": 2.5}}
    second = {"ss_hot": {"jitter_ps": 2.5}, "tt": {"jitter_ps": 1.5}}
    assert noise.worst_corner(first) == ("ss_hot", 2.5)
    assert noise.worst_corner(second) == ("ss_hot", 2.5)
    assert noise.worst_corner({"tt": {"jitter_ps": 3.0}, "ss_hot": {"jitter_ps": 2.5}}) == ("tt", 3.0)
    with pytest.raises(noise.NoiseError):
        noise.worst_corner({"tt": {"jitter_ps": 1.0}, "ff_cold": {}})


RAW = """Title: noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_nn\tvoltage-density
\t2\tonoise_nn_1overf\tvoltage-density
\t3\tonoise_nn_id\tvoltage-density
\t4\tonoise_nn_id\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t5.0e-10
\t4.0e-10
\t0.0
\t3.0e-10
\t5.0e-10
 1\t1.0e+09
\t3.0e-10
\t1.0e-12
\t0.0
\t3.0e-10
\t3.0e-10
"""


def test_noise_output_is_read_by_device(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    freqs, columns = noise.read_noise_raw(path)
    assert freqs == pytest.approx([1e3, 1e9])
    assert columns["onoise_nn_id"] == pytest.approx([3e-10, 3e-10])
    spectra = noise.device_spectra(columns)
    assert list(spectra) == ["nn"]
    total, flicker = spectra["nn"]
    assert total == pytest.approx([5e-10, 3e-10])
    assert flicker == pytest.approx([4e-10, 1e-12])


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_noise_raw(tmp_path / "absent.raw")
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t3.0e-10\n\t3.0e-10\n", "\t3.0e-10\n", 1))
    with pytest.raises(SimulationError):
        noise.read_noise_raw(path)
    path.write_text(RAW.replace("4.0e-10", "four"))
    with pytest.raises(SimulationError):
        noise.read_noise_raw(path)
    path.write_text("Title: noise\nNo. Points: 2\n")
    with pytest.raises(SimulationError):
        noise.read_noise_raw(path)
    with pytest.raises(SimulationError):
        noise.device_spectra({"onoise_spectrum": np.ones(2)})


OPERATING_POINT = """Title: ring noise at a frozen point of its cycle
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vvco)\tvoltage
\t1\tv(n.xvco.xs1.nps#di)\tvoltage
\t2\tv(s_vbp)\tvoltage
\t3\ti(hs_vbp)\tcurrent
Values:
 0\t7.35e-01
\t7.17e-01
\t-2.5e+00
\t3.0e+02
"""


def test_operating_point_is_read_by_node(tmp_path):
    path = tmp_path / "ring_op.raw"
    path.write_text(OPERATING_POINT)
    voltages = noise.read_operating_point(path)
    assert voltages == pytest.approx({"vvco": 0.735, "n.xvco.xs1.nps#di": 0.717, "s_vbp": -2.5})
    # the meter output and the branch current are not node voltages to judge
    assert noise.check_operating_point(voltages, 0.735) == 3


@pytest.mark.parametrize("value", ["-2.48e+04", "8.5e-01", "-1.2e-01", "nan"])
def test_node_outside_the_rails_fails(tmp_path, value):
    path = tmp_path / "ring_op.raw"
    path.write_text(OPERATING_POINT.replace("7.17e-01", value))
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point(noise.read_operating_point(path), 0.735)


def test_missing_or_garbled_operating_point_fails(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_operating_point(tmp_path / "absent.raw")
    path = tmp_path / "ring_op.raw"
    path.write_text(OPERATING_POINT.replace("\t3.0e+02\n", ""))
    with pytest.raises(SimulationError):
        noise.read_operating_point(path)
    path.write_text(OPERATING_POINT.replace("7.17e-01", "high"))
    with pytest.raises(SimulationError):
        noise.read_operating_point(path)
    path.write_text(OPERATING_POINT.split("Values:")[0])
    with pytest.raises(SimulationError):
        noise.read_operating_point(path)


def test_edge_variance():
    # 1e-22 A^2/Hz on 2 fF driven by 100 uA at 0.7 V: tau 7 ps
    assert noise.edge_variance(1e-22, 100e-6, 2e-15, 0.7) == pytest.approx(1e-22 * 7e-12 / 2e-8)
    with pytest.raises(noise.NoiseError):
        noise.edge_variance(1e-22, 0.0, 2e-15, 0.7)
    with pytest.raises(noise.NoiseError):
        noise.edge_variance(-1e-22, 1e-4, 2e-15, 0.7)


def test_ring_probe_brings_out_the_nodes():
    text = (".subckt lz_vco vdd vss vtune enable out wire=1\nXs1 n3 n1 vdd vss lz_vco_stage\n.ends lz_vco\n"
            ".subckt other a b\n.ends other\n")
    probe = noise.ring_probe(text)
    assert probe.startswith(".subckt lz_vco_probe vdd vss vtune enable out n1 n2 n3 vbp vbn wire=1")
    assert "Xs1 n3 n1" in probe and probe.rstrip().endswith(".ends lz_vco_probe")
    with pytest.raises(SimulationError):
        noise.ring_probe(".subckt other a b\n.ends other\n")


PUMP = """.subckt lz_cp vdd vss nbias up upb dn dnb icp0 icp1 out
Nsrc source pgate vdd vdd pmos_rvt l=40n nfin=96 $ source
Nupd dummy up source vdd pmos_rvt l=20n nfin=24 $ same as the output side
Ndnd dummy dnb sink vss nmos_lvt l=20n nfin=16 $ same as the output side
Cd dummy vss {100f*cap_scale}
.ends lz_cp
.subckt lz_other a b
.ends lz_other
"""


def test_pump_probe_meters_the_dummy_switches():
    probe = noise.pump_probe(PUMP)
    lines = probe.splitlines()
    assert lines[0] == ".subckt lz_cp_probe vdd vss nbias up upb dn dnb icp0 icp1 out steered_up steered_dn pgate dummy"
    assert "Nupd dummy_up up source vdd pmos_rvt l=20n nfin=24 $ same as the output side" in lines
    assert "Ndnd dummy_dn dnb sink vss nmos_lvt l=20n nfin=16 $ same as the output side" in lines
    # the source current enters the dummy node and the sink current leaves it
    assert "Vsteer_up dummy_up dummy 0" in lines and "Vsteer_dn dummy dummy_dn 0" in lines
    assert "Hsteer_up steered_up vss Vsteer_up 1" in lines and "Hsteer_dn steered_dn vss Vsteer_dn 1" in lines
    assert "Cd dummy vss {100f*cap_scale}" in lines and lines[-1] == ".ends lz_cp_probe"


def test_pump_probe_rejects_a_changed_pump():
    with pytest.raises(SimulationError):
        noise.pump_probe(".subckt lz_other a b\n.ends lz_other\n")
    with pytest.raises(SimulationError):
        noise.pump_probe(PUMP.replace("Nupd dummy up", "Nupd out up"))
    with pytest.raises(SimulationError):
        noise.pump_probe(PUMP.replace("Ndnd dummy dnb sink vss nmos_lvt l=20n nfin=16 $ same as the output side\n", ""))


def test_pulse_balance():
    assert noise.pulse_balance(250.0, 50.0) == pytest.approx(0.005)
    assert noise.pulse_balance(-250.0, 50.0) == pytest.approx(-0.005)
    with pytest.raises(noise.NoiseError):
        noise.pulse_balance(600.0, 50.0)
    with pytest.raises(noise.NoiseError):
        noise.pulse_balance(-600.0, 50.0)
    with pytest.raises(noise.NoiseError):
        noise.pulse_balance(100.0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.pulse_balance(float("nan"), 50.0)


def test_gated_density_of_white_and_slow_noise():
    freqs = np.logspace(3, 12, 400)
    width, rate = 20e-12, 500e6
    duty = width * rate
    # white noise reaches the output at the duty, whatever its offset
    white = noise.gated_density(freqs, np.full_like(freqs, 1e-22), width, rate)
    assert white == pytest.approx(np.full_like(freqs, (duty + duty ** 2) * 1e-22), rel=0.02)
    # noise that stops well below the pulse's bandwidth passes at the square of the duty
    slow = 1e-20 * (freqs < 1e6)
    gated = noise.gated_density(freqs, slow, width, rate)
    assert gated[0] == pytest.approx(duty ** 2 * 1e-20, rel=0.02)
    assert gated[-1] < 1e-2 * duty ** 2 * 1e-20
    # a width twice as long lets through twice the white noise
    assert noise.gated_density(freqs, np.full_like(freqs, 1e-22), 2 * width, rate)[0] == pytest.approx(
        2 * white[0], rel=0.03)


def test_gated_density_rejects_garbled_input():
    freqs = np.logspace(3, 9, 10)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(freqs, np.ones(9), 20e-12)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(freqs[::-1], np.ones(10), 20e-12)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(freqs, -np.ones(10), 20e-12)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(freqs, np.ones(10), 0.0)
    with pytest.raises(noise.NoiseError):
        noise.gated_density(freqs, np.ones(10), 3e-9)


def test_kick_linearity_known_answer_in_both_orders():
    small = np.array([1.0, -2.0, 0.5, 0.0])
    large = np.array([1.1, -2.05, 0.5, -0.02])
    # largest difference 0.1 against a largest sensitivity of 2
    assert noise.kick_linearity(small, large) == pytest.approx(0.05)
    assert noise.kick_linearity(large, small) == pytest.approx(0.1 / 2.05)
    assert noise.kick_linearity(small, 2 * small) == pytest.approx(1.0)


@pytest.mark.parametrize("small, large", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([0.0, 0.0], [0.1, 0.0]),
    ([1.0, np.nan], [1.0, 1.0]),
])
def test_kick_linearity_garbled_input_raises(small, large):
    with pytest.raises(noise.NoiseError):
        noise.kick_linearity(small, large)


def test_linearity_run_covers_a_ring_node_and_the_bias():
    assert noise.KICK_NODES[:len(noise.LINEARITY_NODES)] == noise.LINEARITY_NODES
    assert any(node.startswith("n") for node in noise.LINEARITY_NODES)
    assert any(node.startswith("vb") for node in noise.LINEARITY_NODES)


def test_kick_windows_follow_the_deck():
    import re
    from lizendo.spice import BENCH
    windows = {}
    for node, shift, count in re.findall(r"^Ikick_(\w+) 0 \w+ pulse\(\S+ \S+ \{kick_start(\+(\d\*)?kicks\*kick_spacing)?\}",
                                          (BENCH / "ring_isf.sp").read_text(), re.M):
        windows[int(count.rstrip("*")) if count else (1 if shift else 0)] = node
    assert tuple(windows[k] for k in sorted(windows)) == noise.KICK_NODES


def bumpy_clock(bump, at=0.55e-9, period=200e-12, rise=20e-12, step=0.1e-12):
    """Clock from 0 to 0.7 V whose falling edge near at is pushed back up by bump volts for 2 ps."""
    time = np.arange(0, 1e-9, step)
    phase = (time % period) / period
    wave = np.clip(np.where(phase < 0.5, phase * period / rise, (1 - phase) * period / rise), 0, 1) * 0.7
    wave = np.where((time >= at) & (time < at + 2e-12), wave + bump, wave)
    return time, wave


@pytest.mark.parametrize("rising", [True, False])
def test_settled_crossings_known_answer(rising):
    time, wave = bumpy_clock(0.0)
    edges = noise.settled_crossings(time, wave, 0.35, 0.07, rising=rising)
    expected = np.arange(5) * 200e-12 + (10e-12 if rising else 190e-12)
    assert edges == pytest.approx(expected, abs=0.2e-12)


def test_settled_crossings_ignore_a_kick_bump_but_keep_a_glitch():
    # the falling edge passes mid supply at 0.59 ns at 35 mV/ps; a 30 mV bump just after lifts
    # it back across, and it falls through again 0.76 ps later
    time, wave = bumpy_clock(0.03, at=0.5902e-9)
    assert noise.strict_crossings(time, wave, 0.35, rising=False).size == 6
    falls = noise.settled_crossings(time, wave, 0.35, 0.07, rising=False)
    assert falls.size == 5 and falls[2] == pytest.approx(0.59096e-9, abs=0.2e-12)
    time, wave = bumpy_clock(-0.5, at=0.7e-9)
    assert noise.settled_crossings(time, wave, 0.35, 0.07, rising=False).size == 6
    assert noise.settled_crossings(time, wave, 0.35, 0.07, rising=True).size == 6


def test_settled_crossings_refuse_a_bad_band():
    time, wave = bumpy_clock(0.0)
    with pytest.raises(noise.NoiseError):
        noise.settled_crossings(time, wave, 0.35, 0.0)


def test_alternating_kicks_give_one_sensitivity():
    phases = np.linspace(0.1, 6.0, 8)
    signs = noise.kick_signs(8)
    assert list(signs) == [1, -1, 1, -1, 1, -1, 1, -1]
    shifts = 3e13 * np.sin(phases) * 1e-15 * signs
    _, curve = noise.sensitivity_curve(phases, shifts, 1e-15 * signs)
    assert curve == pytest.approx(3e13 * np.sin(phases))
    with pytest.raises(noise.NoiseError):
        noise.sensitivity_curve(phases, shifts, 0.0)


def _fake_runs(monkeypatch, outcomes):
    """run_template stand-in that writes one operating point per attempt, or stops like a failed op."""
    calls = []

    def run_template(template, folder, name, params):
        outcome = outcomes[len(calls)]
        calls.append((folder / "solver.spice").read_text().strip())
        if outcome is None:
            raise SimulationError("ring_noise: Error: The operating point could not be simulated")
        (folder / "ring_op.raw").write_text(OPERATING_POINT.replace("7.17e-01", outcome))
        return {}, "", 2.0

    monkeypatch.setattr(noise.spice, "run_template", run_template)
    return calls


def test_frozen_point_takes_the_first_physical_path(tmp_path, monkeypatch):
    calls = _fake_runs(monkeypatch, ["-2.48e+04", None, "7.17e-01", "7.17e-01"])
    path, cpu = noise.frozen_point(tmp_path, {}, 0.735)
    assert path == 2 and cpu == pytest.approx(4.0)
    assert calls == list(noise.NEWTON_PATHS[:3])


def test_frozen_point_without_a_physical_path_fails(tmp_path, monkeypatch):
    _fake_runs(monkeypatch, ["-2.48e+04", None, "nan", "9.0e-01"])
    with pytest.raises(noise.NoiseError, match="no physical operating point"):
        noise.frozen_point(tmp_path, {}, 0.735)


def test_trapezoid_period_error_known_answer():
    # (2 pi 5.1 GHz 4 ps)^2 / 12 of a 196.1 ps period
    assert noise.trapezoid_period_error(5.1e9, 4e-12) == pytest.approx(0.2685e-12, rel=1e-3)
    assert noise.trapezoid_period_error(5.1e9, 2e-12) == pytest.approx(0.2685e-12 / 4, rel=1e-3)
    assert noise.trapezoid_period_error(5.1e9, noise.KICK_STEP) < noise.KICK_PERIOD_ERROR
    with pytest.raises(noise.NoiseError):
        noise.trapezoid_period_error(5.1e9, 0.0)


def test_kick_run_refuses_the_vco_step(tmp_path):
    from lizendo import vco
    with pytest.raises(noise.NoiseError):
        noise.ring_run(None, 30, 0.367, 1 / 5.1e9, 1.0, tmp_path, "ring_isf", step=vco.STEP)
    assert not any(tmp_path.iterdir())


def test_edge_touched_by_the_next_kick_is_left_out():
    def sensitivity(x):
        return 2e13 * (math.sin(x) + 0.3)

    reference, kicked, kick_times, phases, period = synthetic_record(sensitivity, 1e-15)
    expected = noise.kick_phase_shifts(reference, kicked, kick_times, period)
    # the rising edge 8 ps before the fifth kick, pushed back across mid supply by it
    rising = kicked[0, True].copy()
    index = int(np.argmin(np.abs(rising - (kick_times[4] - 8e-12))))
    assert 0 < kick_times[4] - reference[0, True][index] < noise.KICK_GUARD * period
    rising[index] += 2e-12
    bumped = {**kicked, (0, True): rising}
    assert noise.kick_phase_shifts(reference, bumped, kick_times, period) == pytest.approx(expected, rel=1e-9)


def test_last_kick_reads_the_same_window_as_the_others():
    period, kicks = 200e-12, 8
    spacing = (1 + 1 / kicks) * period
    kick_times = 3 * period + 5e-12 + spacing * np.arange(kicks)
    rises = np.arange(0, 2 * kicks + 8) * period + 37e-12
    edges = np.sort(np.concatenate([rises, rises + period / 2]))

    # each kick lags the edges by 1 ps, settling with a 20 ps time constant
    def lag(times):
        shift = np.zeros_like(times)
        for moment in kick_times:
            after = times > moment
            shift[after] += 1e-12 * (1 - np.exp(-(times[after] - moment) / 20e-12))
        return shift

    reference = {(0, True): edges}
    kicked = {(0, True): edges + lag(edges)}
    whole = noise.kick_phase_shifts(reference, kicked, kick_times, period)
    # the run with fewer windows must give its last kick the shift it has in the longer run
    for count in (2, 5):
        part = noise.kick_phase_shifts(reference, kicked, kick_times[:count], period)
        assert part == pytest.approx(whole[:count], rel=1e-12)
    assert whole == pytest.approx(np.full(kicks, -2 * math.pi * 1e-12 / period), rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.kick_phase_shifts(reference, kicked, kick_times[:1], period)
