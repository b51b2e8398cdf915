import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import lock, mismatch, model, noise, poincare, pump, spice, spur, transistor, vco
from .loopgain import Loop

CHANNELS_GHZ = np.round(np.arange(40, 65) * 0.1, 1)
NINT, FRAC, MODULUS = 10, 1, 5
CHANNEL_GHZ = 0.5 * (NINT + FRAC / MODULUS)
STEP_PS = 20.0
COLD_START_GAIN = 0.9
COLD_START_CHANNELS = (4.0, 5.1, 6.3)
COLD_START_SEEDS = (1, 2, 3, 4, 5)
WORKERS = 2
# lz_ctrl loads the start gain when it leaves reset and stays in bias for 512 reference cycles
BIAS_US = 1.0
# the whole transistor deck runs here; the two-run form for the other corners is not built
FULL_DECK_CORNERS = ("tt",)
EXTRA_RUN = 40e-9
PRE_RUN_STOP = 4.5e-9
PRE_RUN_REF = 2.5e-9
PRE_RUN_ATTEMPTS = 5
START_TOLERANCE = 0.5e-3
START_CHARGE_TOLERANCE = 0.02e-3
# three quarters of the lock row's 2 ps
LOCK_TARGET_PS = 1.5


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


def covering_bands(ends):
    """Lowest and highest band covering each channel, from each band's frequency (GHz) at the window ends."""
    ends = np.asarray(ends, dtype=float)
    low, high = ends.min(axis=1), ends.max(axis=1)
    pairs = {}
    for freq in CHANNELS_GHZ:
        covering = np.nonzero((low <= freq) & (freq <= high))[0]
        if covering.size == 0:
            raise spice.SimulationError(f"no band covers {freq:.1f} GHz")
        pairs[float(freq)] = (int(covering[0]), int(covering[-1]))
    return pairs


def channel_loops(params, vtunes, rows, pairs):
    """Loops of every channel in its lowest and highest covering band, at both window ends.

    rows maps each band used to its frequencies (GHz) at the vtunes, which
    span the control window, and pairs maps each channel to its two bands.
    The detector gain is the transistor detector's, and the oscillator gain
    is the band's local slope at each end of the window.
    """
    used = sorted({band for pair in pairs.values() for band in pair})
    missing = [band for band in used if band not in rows]
    if missing:
        raise spice.SimulationError(f"no tuning curve for band {missing[0]}")
    gains = dict(zip(used, end_gains(vtunes, np.array([rows[band] for band in used]) * 1e9)))
    loops = []
    for freq, pair in pairs.items():
        ratio = freq / (transistor.FREF / 1e9)
        for band in set(pair):
            for gain in gains[band]:
                if gain <= 0:
                    raise spice.SimulationError(f"band {band} does not rise with vtune at a window end")
                loops.append(Loop(params.detector_gain, float(gain), ratio,
                                  params.filter.scaled(params.res_scale, params.cap_scale),
                                  0.5 * transistor.TREF))
    return loops


def band_curves(corner, workdir, table=None):
    """Tuning curves at four points of the window for every band that serves a channel.

    The frequency falls with the band code, so the lowest band that still
    reaches down to the top channel and the highest band that still reaches
    up to the bottom channel bound the bands that can cover a channel. With
    table, every band's frequencies (GHz) at the two window ends, they are
    read from it and only the two inner points are run; otherwise they are
    found by bisection at the window ends. Returns the vtunes, the curves of
    the bands between them, and the two bands of each channel.
    """
    vtunes = list(np.linspace(vco.WINDOW_MARGIN, corner.vdd - vco.WINDOW_MARGIN, 4))
    top, bottom = float(CHANNELS_GHZ[-1]), float(CHANNELS_GHZ[0])
    measured = {}

    def frequency(band, vtune):
        if (band, vtune) not in measured:
            if table is not None:
                measured[band, vtune] = float(table[band][0 if vtune == vtunes[0] else 1])
            else:
                folder = workdir / f"search{band}_{len(measured)}"
                measured[band, vtune] = float(vco.characterise(corner, [band], [vtune], workdir=folder)[0, 0])
        return measured[band, vtune]

    def first(condition):
        """Smallest band code for which condition holds, given that it holds for every larger code; 64 if none."""
        low, high = 0, 64
        while low < high:
            middle = (low + high) // 2
            if condition(middle):
                high = middle
            else:
                low = middle + 1
        return low

    lowest = first(lambda band: frequency(band, vtunes[0]) <= top)
    highest = first(lambda band: frequency(band, vtunes[-1]) < bottom) - 1
    if lowest == 64 or highest < lowest:
        raise spice.SimulationError(f"bands {lowest} to {highest} leave no band for the channels")
    bands = list(range(lowest, highest + 1))
    if table is None:
        curves = np.asarray(vco.characterise(corner, bands, vtunes, workdir=workdir / "curves"))
    else:
        inner = np.asarray(vco.characterise(corner, bands, vtunes[1:-1], workdir=workdir / "curves"))
        ends = np.asarray(table, dtype=float)[bands]
        curves = np.column_stack([ends[:, 0], inner, ends[:, 1]])
    rows = dict(zip(bands, curves))
    pairs = covering_bands(curves[:, [0, -1]])
    pairs = {freq: (lowest + pair[0], lowest + pair[1]) for freq, pair in pairs.items()}
    return vtunes, rows, pairs


def model_figures(params, vtunes, rows, pairs, workdir, timing, corner=None):
    loops = channel_loops(params, vtunes, rows, pairs)
    bandwidths = [loop.bandwidth() / 1e6 for loop in loops]
    margins = [loop.phase_margin() for loop in loops]
    figures = {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths), "pm_min_deg": min(margins),
               "bands_used": len(rows)}
    if not timing:
        return figures
    settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    nominal = model.residue_run(params, workdir / "r1_nominal", nint=NINT, frac=FRAC, modulus=MODULUS)
    uncorrected = model.residue_run(params, workdir / "r1_code0", gain=0.0, nint=NINT, frac=FRAC,
                                    modulus=MODULUS)
    figures.update(cold_start_figures(params, workdir / "cold_start", corner))
    figures.update({
        "code_limit": params.code_limit,
        "model_settle_ns": settled["settle_ns"],
        "model_tau_ns": settled["tau_ns"],
        "model_cpu_s_per_us": settled["cpu_s_per_us"],
        "r1_nominal_gain_pp_ps": nominal["peak_to_peak_ps"],
        "r1_code0_pp_ps": uncorrected["peak_to_peak_ps"],
    })
    return figures


def spur_figures(records, modulus=poincare.MODULUS):
    """Worst fractional spur over the locked channels of both sweeps, from each channel's recorded tail.

    A channel that did not lock has no calibrated tail; the Poincare rows
    judge it, and it is counted here as not measured.
    """
    worst, measured, missed = None, 0, 0
    for direction, results in records.items():
        for result in results:
            if not result["locked"]:
                missed += 1
                continue
            spectrum = spur.worst_spur(result["div_edges"], result["ratios"], result["freq"],
                                       transistor.TREF, modulus)
            measured += 1
            if worst is None or spectrum["spur_dbc"] > worst[0]:
                worst = (spectrum["spur_dbc"], result["freq"], spectrum["spur_offset_hz"])
    if worst is None:
        raise spice.SimulationError("no channel locked, so no spur was measured")
    return {"spur_dbc": worst[0], "spur_channel_ghz": worst[1] / 1e9, "spur_offset_mhz": worst[2] / 1e6,
            "spur_channels": measured, "spur_channels_unlocked": missed}


def band_model(corner, params, vmid_ghz, workdir):
    """Band table of the model from the vco sweep of every band at both window ends.

    The bands other than the one in use that find_band measured at vmid,
    which the table does not hold, check it. Returns the parameters with the table, the figures and
    the table (GHz) for band_curves.
    """
    table = model.measure_band_table(corner, workdir)
    params = replace(params, **model.band_table(table))
    checks = {band: freq * 1e9 for band, freq in vmid_ghz.items() if band != params.band}
    figures = {"band_model_error_pct": model.band_model_error(params, checks)}
    return params, figures, table


def nominal_detector(params):
    """Gain (fC/ps), balance and sense decision (ps) of the detector that params was fitted to."""
    icp = 0.5 * (params.i_up + params.i_dn)
    gain = params.pd_gain * icp * 1e3
    charge = (params.reset_up * params.i_up - params.reset_dn * params.i_dn) * 1e15
    return {"gain_fc_per_ps": gain, "offset_ps": -charge / gain, "decision_ps": -params.sense_offset * 1e12}


def seeded_params(params, seed):
    """The model moved onto one seed: its net charge at zero error, reset widths and sense decision."""
    reset_dn = float(seed["reset_dn_ps"]) * 1e-12
    reset_up = (float(seed["charge_at_zero_fc"]) * 1e-15 + params.i_dn * reset_dn) / params.i_up
    return replace(params, reset_up=reset_up, reset_dn=reset_dn,
                   sense_offset=-float(seed["decision_ps"]) * 1e-12)


def worst_seed(seeds, offsets_ps):
    """Seed whose offset from the balance point to the sense decision is largest in magnitude."""
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.size != len(seeds):
        raise lock.MeasurementError("need one offset for every seed")
    if not np.all(np.isfinite(offsets)):
        raise lock.MeasurementError("non-finite seed offset")
    worst = int(np.argmax(np.abs(offsets)))
    return seeds[worst], float(offsets[worst])


def channel_time(result, start_word, integer):
    """Cold start time (us) of one run, or None where G fails its check.

    A fractional channel takes the later of locked and G settled within 2 %
    of the ideal gain. On an integer channel acc never changes, so the DTC
    code is a constant delay that the loop absorbs and the LMS does not
    run. G must then hold exactly its start word from the end of bias on,
    and the time is the time to locked. gains_us holds (time from the
    start in us, word) at every change of G.
    """
    if not integer:
        return result["coldstart_us"]
    gains = result["gains_us"]
    held = [word for time, word in gains if time >= BIAS_US]
    before = [word for time, word in gains if time < BIAS_US]
    if before:
        held.insert(0, before[-1])
    if not held or any(word != start_word for word in held):
        return None
    return result["locked_us"]


def worst_cold_start(times):
    """Label and time (us) of the slowest cold start; raises if a run has no time or none was made."""
    if not times:
        raise lock.MeasurementError("no cold start was run")
    failed = [label for label, value in times.items() if value is None or not np.isfinite(value)]
    if failed:
        raise lock.MeasurementError(f"no cold start time for {', '.join(failed)}")
    label = max(times, key=lambda key: times[key])
    return label, float(times[label])


def cold_start_figures(params, workdir, corner=None):
    """Cold starts on COLD_START_CHANNELS with the worst mismatch seed, or the nominal detector without a corner.

    Every start gain is 10 % below the ideal gain of the measured delay
    line, so the LMS has to find G itself. The seeds move the model onto
    each seed's detector, and the seed whose offset from the balance point
    to the sense decision is largest runs every channel. coldstart_us is
    printed only when every run locked with G judged good, so a run that
    never locks leaves the row without a figure.
    """
    workdir = Path(workdir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    circuits = {"nominal": params}
    if corner is not None:
        vlock = params.tuning_voltage(CHANNEL_GHZ * 1e9)
        seeds = pump.mismatch_offsets(corner, workdir / "mismatch", COLD_START_SEEDS, vout=vlock,
                                      nominal=nominal_detector(params))
        seed, offset = worst_seed(seeds["seeds"], seeds["offsets_ps"])
        index = seeds["seeds"].index(seed)
        picked = {key: seeds[key][index] for key in ("charge_at_zero_fc", "reset_up_ps", "reset_dn_ps",
                                                     "decisions_ps")}
        picked["decision_ps"] = picked.pop("decisions_ps")
        # the worst seed stands in for the nominal circuit, whose cold start it brackets
        circuits = {f"seed{seed}": seeded_params(params, picked)}
        figures.update({"mismatch_sigma_ps": seeds["offset_sigma_ps"], "mismatch_mean_ps": seeds["offset_mean_ps"],
                        "mismatch_worst_seed": seed, "mismatch_worst_offset_ps": offset,
                        "mismatch_seeds": len(seeds["seeds"]), "mismatch_sigma_mv": seeds["sigma_v"] * 1e3})
        for name, value in zip(seeds["seeds"], seeds["offsets_ps"]):
            print(f"mismatch seed {name}: offset {value:+.3f} ps", file=sys.stderr)

    runs = [(circuit, freq) for circuit in circuits for freq in COLD_START_CHANNELS]

    def one(job):
        circuit, freq = job
        start_gain = COLD_START_GAIN * model.ideal_gain(circuits[circuit], freq * 1e9, MODULUS)
        try:
            result = model.cold_start(circuits[circuit], workdir / f"{circuit}_{freq:.1f}", freq * 1e9,
                                      modulus=MODULUS, start_gain=start_gain)
        except (lock.MeasurementError, spice.SimulationError) as error:
            print(f"cold start {circuit} {freq:.1f} GHz failed: {error}", file=sys.stderr)
            return None, None
        _, frac = model.channel(freq * 1e9, MODULUS)
        return result, channel_time(result, model.gain_register(start_gain), frac == 0)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(one, runs))

    times = {}
    for (circuit, freq), (result, value) in zip(runs, outcomes):
        label = f"{circuit}_{freq * 10:.0f}"
        times[label] = value
        if result is None:
            figures[f"coldstart_locked_{label}"] = 0
            continue
        figures.update({f"coldstart_locked_{label}": 1, f"coldstart_{label}_locked_us": result["locked_us"],
                        f"coldstart_{label}_gain_error_pct": result["gain_error_pct"],
                        f"coldstart_{label}_band": result["band"], f"coldstart_{label}_trim": result["trim"]})
        shown = "none" if value is None else f"{value:.3f} us"
        print(f"cold start {circuit} {freq:.1f} GHz: {shown}, locked {result['locked_us']:.3f} us, "
              f"G {result['gain_error_pct']:+.2f} %, band {result['band']}, trim {result['trim']}", file=sys.stderr)
        if value is not None:
            figures[f"coldstart_{label}_us"] = value

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["coldstart_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["coldstart_start_gain_pct"] = (COLD_START_GAIN - 1) * 100
    try:
        label, worst = worst_cold_start(times)
    except lock.MeasurementError as error:
        print(f"cold start: {error}", file=sys.stderr)
        return figures
    figures["coldstart_us"] = worst
    print(f"cold start: worst {label} at {worst:.3f} us", file=sys.stderr)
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
    lock voltages. Until the logic is booted, enable is low and preset
    high: lz_bias parks its pass device and preset pulls the filter towards
    vmid, and the replica loop of lz_cp recovers from such a disturbance
    only over microseconds. The initial voltages of the filter and of the
    slow nodes of lz_bias and lz_cp are therefore offset by what the
    pre-run shows, until they stand at the lock voltages and the bias and
    pump operating point when preset lets go.
    """
    cosim = model.COSIM
    filters, slow = list(transistor.FILTER_NODES), list(transistor.SLOW_BIAS_NODES)

    def operating_point(vctrl, folder):
        return pump.operating_point(corner, workdir / folder, params.icp_code, vctrl)

    def state(length, bias, initial):
        nodes = {**bias, **{node: initial[node] for node in slow}}
        return transistor.Start(band=params.band, nint=NINT, frac=FRAC, modulus=MODULUS, acc0=0,
                                gain_word=gain_word, code_limit=params.code_limit,
                                icp_code=params.icp_code, vctrl=initial["vctrl"], vn2=initial["n2"],
                                vtune=initial["vtune"], step_ps=STEP_PS, length=length,
                                bias_nodes=nodes)

    bias = operating_point(settled["vctrl"], "bias_op0")
    targets = {**{node: settled[node] for node in filters}, **{node: bias[node] for node in slow}}
    initial = dict(targets)
    first = prerun(corner, state(PRE_RUN_STOP, bias, initial), cosim, workdir / "prerun0")
    shift = first["ring_hz"] - float(params.frequency(first["ring_vtune"]))
    params = replace(params, f0=params.f0 + shift)
    settled = model.lock_run(params, workdir / "model_lock_core", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    pull = {node: first["at_release"][node] - initial[node] for node in targets}
    bias = operating_point(settled["vctrl"], "bias_op")
    targets = {**{node: settled[node] for node in filters}, **{node: bias[node] for node in slow}}

    # the run lasts until the model, started the same way, meets the lock row with margin
    cycles = lock.shortest_run(settled["errors_ps"], MODULUS, transistor.TREF, settled["tau_ns"] * 1e-9,
                               LOCK_TARGET_PS)
    length = max(settled["settle_ns"] * 1e-9 + EXTRA_RUN, cycles * transistor.TREF)

    filt = params.filter.scaled(corner.res_scale, corner.cap_scale)
    caps = {"vctrl": filt.c1, "n2": filt.c2, "vtune": filt.c3}
    cpu = first["cpu_s"]
    for attempt in range(1, PRE_RUN_ATTEMPTS + 1):
        initial = {node: targets[node] - pull[node] for node in targets}
        check = prerun(corner, state(length, bias, initial), cosim, workdir / f"prerun{attempt}")
        cpu += check["cpu_s"]
        residue = {node: check["at_release"][node] - targets[node] for node in targets}
        # the slow tail follows the total charge, the share between nodes settles within R2 C1
        charge = sum(caps[node] * residue[node] for node in filters) / sum(caps.values())
        if abs(charge) <= START_CHARGE_TOLERANCE and max(map(abs, residue.values())) <= START_TOLERANCE:
            break
        pull = {node: pull[node] + residue[node] for node in targets}
    else:
        raise spice.SimulationError("the loop does not close at its lock and bias point: "
                                    + ", ".join(f"{n} {v * 1e3:+.3f} mV" for n, v in residue.items()))
    figures = {
        "ring_core_offset_mhz": shift / 1e6,
        "start_residue_mv": 1e3 * max((residue[node] for node in filters), key=abs),
        "start_charge_residue_mv": 1e3 * charge,
        "start_bias_residue_mv": 1e3 * max((residue[node] for node in slow), key=abs),
        "start_attempts": attempt,
        "prerun_cpu_s": cpu,
        "ring_check_mhz": (check["ring_hz"] - float(params.frequency(check["ring_vtune"]))) / 1e6,
    }
    return state(length, bias, initial), params, settled, check, figures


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
    Returns the band and the frequencies (GHz) of the bands it measured.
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
    return min((low, high), key=lambda band: abs(frequency(band) - freq_ghz)), measured


def bench(corner, name):
    model.check_build()
    workdir = corner.workdir
    if name == "loop" and corner.name not in FULL_DECK_CORNERS:
        # the two-run form is not built, so no loop figure is measured at this corner
        return {"transistor_deck": 0}
    band, vmid_ghz = find_band(corner, CHANNEL_GHZ, workdir / "band")
    timing = name in ("model", "sweep") or corner.name in FULL_DECK_CORNERS
    params, detector = model.from_benches(corner, workdir / "blocks", band, CHANNEL_GHZ * 1e9,
                                          timing=timing, sense=name == "loop" or timing)
    vlock = params.tuning_voltage(CHANNEL_GHZ * 1e9)
    figures = {"band": band, "kvco_lock_ghz_per_v": float(params.gain_at(vlock)) / 1e9,
               "pd_gain": params.pd_gain, **detector}
    if name == "sweep":
        params, bank, _ = band_model(corner, params, vmid_ghz, workdir / "band_table")
        figures.update(bank)
        # the delay line of the seed with the largest INL carries the DTC's nonlinearity
        seeds = mismatch.dtc_seeds(corner, workdir / "dtc_mismatch", params.code_limit)
        worst = seeds["seeds"][seeds["worst"]]
        params = replace(params, **worst["fit"])
        figures.update({"dtc_seed": seeds["worst"], "dtc_seed_inl_ps": worst["inl_ps"],
                        "dtc_seed_misfit_ps": worst["misfit_ps"]})
        sweep, records = poincare.sweep_figures(corner, params, workdir / "poincare")
        figures.update(sweep)
        figures.update(spur_figures(records))
        return figures
    if name == "model":
        params, bank, table = band_model(corner, params, vmid_ghz, workdir / "band_table")
        figures.update(bank)
        vtunes, rows, pairs = band_curves(corner, workdir / "bands", table)
        figures.update(model_figures(params, vtunes, rows, pairs, workdir, timing, corner))
        figures.update(noise.jitter_figures(corner, params, workdir / "noise"))
        return figures
    settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    figures.update({"code_limit": params.code_limit, "transistor_deck": 1})
    figures.update(transistor_figures(corner, params, settled, workdir))
    return figures
