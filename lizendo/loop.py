import time
from dataclasses import replace

import numpy as np

from . import lock, model, pump, spice, transistor, vco
from .loopgain import Loop

CHANNELS_GHZ = np.round(np.arange(40, 65) * 0.1, 1)
NINT, FRAC, MODULUS = 10, 1, 5
CHANNEL_GHZ = 0.5 * (NINT + FRAC / MODULUS)
STEP_PS = 20.0
# the whole transistor deck runs here; the two-run form for the other corners is not built
FULL_DECK_CORNERS = ("tt",)
EXTRA_RUN = 40e-9
PRE_RUN_STOP = 4.5e-9
PRE_RUN_REF = 2.5e-9
PRE_RUN_ATTEMPTS = 3
START_TOLERANCE = 0.5e-3
START_CHARGE_TOLERANCE = 0.02e-3


def end_gains(vtunes, freqs):
    """Oscillator gain (Hz/V) of each band at both ends of the window.

    freqs holds one row a band (Hz) at the vtunes given, which must span the
    window with its ends first and last. A polynomial of one order less than
    the number of points passes through them, and its slope is taken at the
    two ends, never the chord across the window.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.atleast_2d(np.asarray(freqs, dtype=float))
    if vtunes.ndim != 1 or vtunes.size < 3 or freqs.shape[1] != vtunes.size:
        raise spice.SimulationError("need three or more vtunes and one frequency at each")
    if np.any(np.diff(vtunes) <= 0) or not np.all(np.isfinite(freqs)):
        raise spice.SimulationError("vtunes must rise and every frequency must be finite")
    gains = []
    for row in freqs:
        slope = np.polynomial.polynomial.Polynomial.fit(vtunes, row, vtunes.size - 1).deriv()
        gains.append((slope(vtunes[0]), slope(vtunes[-1])))
    return np.array(gains)


def channel_loops(params, vtunes, table):
    """Loops of every channel in its lowest and highest covering band, at both window ends.

    table holds each band's frequency (GHz) at the vtunes, which span the
    control window. The detector gain is the transistor detector's, and the
    oscillator gain is the band's local slope at each end of the window.
    """
    table = np.asarray(table, dtype=float)
    gains = end_gains(vtunes, table * 1e9)
    low, high = table.min(axis=1), table.max(axis=1)
    loops = []
    for freq in CHANNELS_GHZ:
        covering = np.nonzero((low <= freq) & (freq <= high))[0]
        if covering.size == 0:
            raise spice.SimulationError(f"no band covers {freq:.1f} GHz")
        ratio = freq / (transistor.FREF / 1e9)
        for band in {int(covering[0]), int(covering[-1])}:
            for gain in gains[band]:
                if gain <= 0:
                    raise spice.SimulationError(f"band {band} does not rise with vtune at a window end")
                loops.append(Loop(params.detector_gain, float(gain), ratio,
                                  params.filter.scaled(params.res_scale, params.cap_scale),
                                  0.5 * transistor.TREF))
    return loops


def model_figures(params, vtunes, table, workdir):
    loops = channel_loops(params, vtunes, table)
    bandwidths = [loop.bandwidth() / 1e6 for loop in loops]
    margins = [loop.phase_margin() for loop in loops]
    settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    nominal = model.residue_run(params, workdir / "r1_nominal", nint=NINT, frac=FRAC, modulus=MODULUS)
    uncorrected = model.residue_run(params, workdir / "r1_code0", gain=0.0, nint=NINT, frac=FRAC,
                                    modulus=MODULUS)
    figures = {
        "bw_min_mhz": min(bandwidths),
        "bw_max_mhz": max(bandwidths),
        "pm_min_deg": min(margins),
        "model_settle_ns": settled["settle_ns"],
        "model_tau_ns": settled["tau_ns"],
        "model_cpu_s_per_us": settled["cpu_s_per_us"],
        "r1_nominal_gain_pp_ps": nominal["peak_to_peak_ps"],
        "r1_code0_pp_ps": uncorrected["peak_to_peak_ps"],
    }
    return figures


def prerun(corner, start, cosim, directory):
    """The transistor deck with the reference held back, up to its first reference edge.

    It is the same run as the lock run until then, so it shows the ring's
    frequency in the core, the filter voltages where preset lets go, the
    first divider edge and the delay from the reference source to ref_d.
    """
    text = transistor.deck(corner, start, PRE_RUN_REF, PRE_RUN_STOP, cosim, directory)
    _, _, cpu = spice.run(text, directory, "prerun", expect=["run_done"])
    time_axis, wave = transistor.waves(directory)
    figures = transistor.prerun_figures(time_axis, wave, corner.vdd, PRE_RUN_REF)
    figures["cpu_s"] = cpu
    return figures


def start_state(corner, params, settled, gain_word, workdir):
    """Preset state of the transistor run, and the model it agrees with.

    The model's band comes from the vco bench, whose ring starts cold and
    is timed over a few periods, so its centre frequency is moved to the
    ring's frequency in the core's own pre-run before the model finds the
    lock voltages. Preset pulls the filter towards vmid until the loop
    closes, so the initial voltages are offset by that pull, as the pre-run
    measures it, until the nodes stand at the lock voltages when preset
    lets go.
    """
    cosim = model.COSIM
    bias = pump.operating_point(corner, workdir / "bias_op", params.icp_code, settled["vctrl"])

    def state(voltages, initial):
        return transistor.Start(band=params.band, nint=NINT, frac=FRAC, modulus=MODULUS, acc0=0,
                                gain_word=gain_word, code_limit=params.code_limit,
                                icp_code=params.icp_code, vctrl=initial["vctrl"], vn2=initial["n2"],
                                vtune=initial["vtune"], step_ps=STEP_PS,
                                length=voltages["settle_ns"] * 1e-9 + EXTRA_RUN, bias_nodes=bias)

    nodes = ("vctrl", "n2", "vtune")
    filt = params.filter.scaled(corner.res_scale, corner.cap_scale)
    caps = {"vctrl": filt.c1, "n2": filt.c2, "vtune": filt.c3}
    initial = {node: settled[node] for node in nodes}
    first = prerun(corner, state(settled, initial), cosim, workdir / "prerun0")
    shift = first["ring_hz"] - float(params.frequency(first["ring_vtune"]))
    params = replace(params, f0=params.f0 + shift)
    settled = model.lock_run(params, workdir / "model_lock_core", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    pull = {node: first["at_release"][node] - initial[node] for node in nodes}
    cpu = first["cpu_s"]
    for attempt in range(1, PRE_RUN_ATTEMPTS + 1):
        initial = {node: settled[node] - pull[node] for node in nodes}
        check = prerun(corner, state(settled, initial), cosim, workdir / f"prerun{attempt}")
        cpu += check["cpu_s"]
        residue = {node: check["at_release"][node] - settled[node] for node in nodes}
        # the slow tail follows the total charge, the share between nodes settles within R2 C1
        charge = sum(caps[node] * residue[node] for node in nodes) / sum(caps.values())
        if abs(charge) <= START_CHARGE_TOLERANCE and max(map(abs, residue.values())) <= START_TOLERANCE:
            break
        pull = {node: pull[node] + residue[node] for node in nodes}
    else:
        raise spice.SimulationError("the filter does not stand at the lock voltages when preset lets go: "
                                    + ", ".join(f"{n} {v * 1e3:+.3f} mV" for n, v in residue.items()))
    figures = {
        "ring_core_offset_mhz": shift / 1e6,
        "start_residue_mv": 1e3 * max(residue.values(), key=abs),
        "start_charge_residue_mv": 1e3 * charge,
        "prerun_cpu_s": cpu,
        "ring_check_mhz": (check["ring_hz"] - float(params.frequency(check["ring_vtune"]))) / 1e6,
    }
    return state(settled, initial), params, settled, check, figures


def transistor_figures(corner, params, settled, workdir):
    gain_word = model.gain_register(model.ideal_gain(params, CHANNEL_GHZ * 1e9, MODULUS))
    clock = time.process_time()
    start, params, settled, check, figures = start_state(corner, params, settled, gain_word, workdir)
    ref_delay = check["first_div"] + STEP_PS * 1e-12 - check["source_to_refd"]
    if ref_delay < transistor.START_WRITE + 0.1e-9:
        raise spice.SimulationError(f"the first reference edge ({ref_delay:.3e} s) would come "
                                    "before preset is released")
    stop = ref_delay + start.length
    directory = workdir / "transistors"
    text = transistor.deck(corner, start, ref_delay, stop, model.COSIM, directory)
    _, _, cpu = spice.run(text, directory, "loop", expect=["run_done"], timeout=5400)
    time_axis, wave = transistor.waves(directory)

    caps = (params.filter.c1 * corner.cap_scale, params.filter.c2 * corner.cap_scale,
            params.filter.c3 * corner.cap_scale)
    run, errors, edges = transistor.analyse(time_axis, wave, corner.vdd, start, caps,
                                            settled["tau_ns"] * 1e-9, ref_delay)
    figures.update(run)
    figures.update({"model_settle_ns": settled["settle_ns"], "model_tau_ns": settled["tau_ns"],
                    "model_final_ps": settled["final_ps"]})
    figures["cpu_s"] = cpu + figures["prerun_cpu_s"] + (time.process_time() - clock)
    figures["cpu_s_per_ns"] = cpu / (start.length * 1e9)
    figures["run_ns"] = start.length * 1e9
    figures["source_to_refd_ps"] = check["source_to_refd"] * 1e12
    if errors is None:
        return figures
    response = model.step_response(params, workdir / "model_step", settled, start.length,
                                   step_ps=float(errors[0]), nint=NINT, frac=FRAC, modulus=MODULUS)
    averaged = lock.fractional_average(errors, MODULUS)
    figures["step_agreement_pct"] = lock.step_agreement(lock.fractional_average(response, MODULUS),
                                                        averaged, errors[0])
    np.savetxt(directory / "errors.txt", np.column_stack([edges * 1e9, errors]), fmt="%.5f",
               header="reference edge (ns), divider lead (ps)")
    return figures


def find_band(corner, freq_ghz, workdir):
    """Band whose frequency at vmid lies nearest freq_ghz, by bisection on the band code.

    A larger code adds capacitance, so the frequency falls with the code.
    """
    vmid = corner.vdd / 2
    low, high = 0, 63
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = float(vco.characterise(corner, [band], [vmid],
                                                    workdir=workdir / f"band{band}")[0, 0])
        return measured[band]

    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > freq_ghz:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(frequency(band) - freq_ghz))


def bench(corner, name):
    model.check_build()
    workdir = corner.workdir
    band = find_band(corner, CHANNEL_GHZ, workdir / "band")
    params, detector = model.from_benches(corner, workdir / "blocks", band, CHANNEL_GHZ * 1e9)
    vlock = params.tuning_voltage(CHANNEL_GHZ * 1e9)
    figures = {"band": band, "kvco_lock_ghz_per_v": float(params.gain_at(vlock)) / 1e9,
               "code_limit": params.code_limit, "pd_gain": params.pd_gain, **detector}
    if name == "model":
        vtunes = list(np.linspace(vco.WINDOW_MARGIN, corner.vdd - vco.WINDOW_MARGIN, 4))
        table = np.asarray(vco.characterise(corner, range(64), vtunes, workdir=workdir / "bands"))
        figures.update(model_figures(params, vtunes, table, workdir))
        return figures
    settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    figures.update({"model_settle_ns": settled["settle_ns"], "model_tau_ns": settled["tau_ns"]})
    if corner.name not in FULL_DECK_CORNERS:
        return figures
    figures.update(transistor_figures(corner, params, settled, workdir))
    return figures
