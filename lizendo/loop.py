import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import drift, lock, mismatch, model, noise, poincare, pump, spice, spur, transistor, vco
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
# the whole transistor deck runs here, and the two-run form at every other corner
FULL_DECK_CORNERS = ("tt",)
TEN_CYCLES = 10
# The settling run ends this long after a reference edge, past the falling edge that sets the next
# code and modsel, so the ten-cycle run boots lz_ctrl before its first reference edge.
END_AFTER_EDGE = 1.3e-9
# divider periods of the free runs: the first times the ring, the second also gives its state
FREE_RING_PERIODS = 3
FREE_RUN_PERIODS = 4
# the decks of the two-run form stopped with a time step too small at ff_cold with 4 ps and
# 10 ps ceilings (doc/failures/loop-two-run-timestep.md)
COLD_STEP = 2.5e-12
COLD_SETTLE_STEP = 3e-12
EXTRA_RUN = 40e-9
PRE_RUN_STOP = 4.5e-9
PRE_RUN_REF = 2.5e-9
PRE_RUN_ATTEMPTS = 5
PRE_RUN_ATTEMPTS_SECANT = 7
START_TOLERANCE = 0.5e-3
START_CHARGE_TOLERANCE = 0.02e-3
# three quarters of the lock row's 2 ps
LOCK_TARGET_PS = 1.5
# the full deck at tt rested 0.6 ps further from its final value than the model at the end of a
# run sized with 1.5 ps (doc/failures/loop-lock-run-margin.md), so it keeps 0.8 ps for the two
FULL_DECK_TARGET_PS = 1.2
# tuning points of each covering band, ends included, and the vtunes searched for its gain extremes
CURVE_POINTS = 5
GAIN_GRID = 601


def band_gain(vtunes, freqs):
    """Local gain (Hz/V) of one band as a function of vtune, from a cubic through its tuning points (Hz).

    Four points give the cubic through them and more a least-squares cubic,
    whose slope is the local gain anywhere in the window, never a chord.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.ndim != 1 or vtunes.size < 4 or freqs.shape != vtunes.shape:
        raise spice.SimulationError("need four or more vtunes and one frequency at each")
    if np.any(np.diff(vtunes) <= 0) or not np.all(np.isfinite(freqs)):
        raise spice.SimulationError("vtunes must rise and every frequency must be finite")
    return np.polynomial.polynomial.Polynomial.fit(vtunes, freqs, 3).deriv()


def gain_extremes(slope, window, detector_gain=None, points=GAIN_GRID):
    """vtunes (V) of the lowest and highest loop gain of one band over the window.

    The loop gain is the oscillator's local gain slope(vtune) times the
    detector gain at the same vtune (a function, or constant where not
    given). The oscillator must rise with vtune everywhere in the window.
    """
    grid = np.linspace(window[0], window[1], points)
    kvco = slope(grid)
    if np.any(kvco <= 0):
        raise spice.SimulationError(f"a band does not rise with vtune at {grid[np.argmax(kvco <= 0)]:.3f} V")
    product = kvco * (1.0 if detector_gain is None else np.array([detector_gain(v) for v in grid]))
    return float(grid[np.argmin(product)]), float(grid[np.argmax(product)])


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


def channel_loops(params, curves, pairs, ends_with=None):
    """Loops of every channel in its lowest and highest covering band, at that band's gain extremes.

    curves maps each band used to its (vtunes, frequencies in GHz) across the
    control window, and pairs maps each channel (GHz) to its two bands. The
    detector gain is the transistor detector's at the same vtune, and the
    loop carries half a reference period of sampling delay. ends_with, a
    vtune, takes the two ends of the window instead with the detector held
    at that vtune, as the rows once did with the lock voltage. Returns one
    case a loop: channel, band, vtune, oscillator gain and the loop.
    """
    used = sorted({band for pair in pairs.values() for band in pair})
    missing = [band for band in used if band not in curves]
    if missing:
        raise spice.SimulationError(f"no tuning curve for band {missing[0]}")
    window = params.window
    filt = params.filter.scaled(params.res_scale, params.cap_scale)
    cases = []
    for band in used:
        vtunes, freqs = curves[band]
        slope = band_gain(vtunes, np.asarray(freqs, dtype=float) * 1e9)
        places = window if ends_with is not None else gain_extremes(slope, window, params.detector_gain_at)
        if any(slope(v) <= 0 for v in places):
            raise spice.SimulationError(f"band {band} does not rise with vtune at a window end")
        for freq, pair in pairs.items():
            if band not in pair:
                continue
            ratio = freq / (transistor.FREF / 1e9)
            for vtune in places:
                detector = params.detector_gain_at(vtune if ends_with is None else ends_with)
                loop = Loop(detector, float(slope(vtune)), ratio, filt, 0.5 * transistor.TREF)
                cases.append({"channel_ghz": freq, "band": band, "vtune_v": float(vtune),
                              "kvco_ghz_per_v": float(slope(vtune)) / 1e9, "loop": loop})
    return cases


def loop_figures(cases, prefix=""):
    """Lowest and highest bandwidth (MHz) and lowest margin (deg), each with its band, channel and vtune."""
    if not cases:
        raise spice.SimulationError("no loop to evaluate")
    for case in cases:
        case["bw_mhz"] = case["loop"].bandwidth() / 1e6
        case["pm_deg"] = case["loop"].phase_margin()
    figures = {}
    for name, key, pick in (("bw_min", "bw_mhz", min), ("bw_max", "bw_mhz", max), ("pm_min", "pm_deg", min)):
        worst = pick(cases, key=lambda case: case[key])
        unit = "mhz" if key == "bw_mhz" else "deg"
        figures.update({f"{prefix}{name}_{unit}": worst[key], f"{prefix}{name}_band": worst["band"],
                        f"{prefix}{name}_channel_ghz": worst["channel_ghz"],
                        f"{prefix}{name}_vtune_v": worst["vtune_v"],
                        f"{prefix}{name}_kvco_ghz_per_v": worst["kvco_ghz_per_v"]})
    return figures


def band_curves(corner, table, workdir, known=None):
    """Covering bands of every channel from the band table, and the tuning curves of those bands.

    Each band's curve holds CURVE_POINTS vtunes in equal steps across the
    window. The band table already holds both ends, so one transient a band
    measures only the inner vtunes. known maps a band whose curve is
    already fitted (the lock band) to its frequency in GHz as a function of
    vtune, and that band's curve is taken from it without a run. Returns
    the curves as channel_loops takes them and the two bands of each
    channel.
    """
    table = np.asarray(table, dtype=float)
    known = known or {}
    pairs = covering_bands(table)
    bands = sorted({band for pair in pairs.values() for band in pair})
    vtunes = np.linspace(model.WINDOW_MARGIN, corner.vdd - model.WINDOW_MARGIN, CURVE_POINTS)
    inner = {}
    runs = [band for band in bands if band not in known]
    if runs:
        _, freqs = vco.tuning_curves(corner, runs, workdir, points=vtunes[1:-1])
        inner = dict(zip(runs, np.asarray(freqs, dtype=float)))
    curves = {}
    for band in bands:
        if band in known:
            freqs = np.array([float(known[band](v)) for v in vtunes])
        else:
            freqs = np.concatenate([[table[band, 0]], inner[band], [table[band, 1]]])
        curves[band] = ([float(v) for v in vtunes], freqs)
    return curves, pairs


def model_figures(params, workdir, corner, ledger, edges=None):
    with ledger.part("model_runs"):
        settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                                 nint=NINT, frac=FRAC, modulus=MODULUS)
        nominal = model.residue_run(params, workdir / "r1_nominal", nint=NINT, frac=FRAC, modulus=MODULUS)
        uncorrected = model.residue_run(params, workdir / "r1_code0", gain=0.0, nint=NINT, frac=FRAC,
                                        modulus=MODULUS)
    figures = {
        "code_limit": params.code_limit,
        "model_settle_ns": settled["settle_ns"],
        "model_tau_ns": settled["tau_ns"],
        "model_cpu_s_per_us": settled["cpu_s_per_us"],
        "r1_nominal_gain_pp_ps": nominal["peak_to_peak_ps"],
        "r1_code0_pp_ps": uncorrected["peak_to_peak_ps"],
    }
    circuit, seed, seeded = seeded_circuit(params, workdir / "cold_start", corner, ledger, edges)
    figures.update(seeded)
    with ledger.part("sweeps"):
        sweep, records = poincare.sweep_figures(corner, circuit, workdir / "poincare",
                                                start_gain_scale=COLD_START_GAIN)
    figures.update(sweep)
    poincare.print_channels(records or {}, sys.stderr)
    if "poincare_gap_mhz" in figures:
        try:
            figures.update(spur_figures(records))
        except (spice.SimulationError, lock.MeasurementError) as error:
            print(f"spur: {error}", file=sys.stderr)
    swept = swept_cold_start(circuit, records)
    figures.update(cold_start_figures(circuit, seed, workdir / "cold_start", ledger, swept))
    return figures


def swept_cold_start(circuit, records):
    """The cold start figures of the forward sweep's first channel, by channel in GHz; empty if it stopped."""
    results = records.get("forward") if records else None
    if not results:
        return {}
    first = results[0]
    freq = first["freq"] / 1e9
    if freq not in COLD_START_CHANNELS:
        return {}
    directory = Path(first.get("directory", ""))
    try:
        # the address moves to the divide register half a cycle before the first write
        result = model.read_cold_start(circuit, directory / "edges.vcd", first["freq"], MODULUS,
                                       first["stop"] - transistor.TREF)
    except lock.MeasurementError as error:
        print(f"cold start {freq:.1f} GHz from the forward sweep failed: {error}", file=sys.stderr)
        return {freq: None}
    result["run_us"] = (first["stop"] - model.T_START) * 1e6
    return {freq: result}


def spur_figures(records, modulus=poincare.MODULUS):
    """Worst fractional spur over the calibrated channels of both sweeps, from each channel's recorded tail.

    A channel is calibrated where it locked on a fractional ratio and ended
    with cal_done and without cal_fail (poincare.read_sweep). A fractional
    channel that locked without a calibration fails the figure, because the
    spur is taken over every channel after calibration. A channel that did
    not lock is counted as not measured, and the Poincare rows judge it.
    """
    worst, measured, missed = None, 0, 0
    for direction, results in records.items():
        for result in results:
            if model.channel(result["freq"], modulus)[1] == 0:
                continue
            if result["locked"] and not result["calibrated"]:
                raise spice.SimulationError(f"{result['freq'] / 1e9:.1f} GHz ({direction}) locked without "
                                            "a calibration, so its spur after calibration was not measured")
            if not result["calibrated"]:
                missed += 1
                continue
            spectrum = spur.worst_spur(result["div_edges"], result["ratios"], result["freq"],
                                       transistor.TREF, modulus)
            measured += 1
            if worst is None or spectrum["spur_dbc"] > worst[0]:
                worst = (spectrum["spur_dbc"], result["freq"], spectrum["spur_offset_hz"])
    if worst is None:
        raise spice.SimulationError("no channel calibrated, so no spur was measured")
    return {"spur_dbc": worst[0], "spur_channel_ghz": worst[1] / 1e9, "spur_offset_mhz": worst[2] / 1e6,
            "spur_channels": measured, "spur_channels_uncalibrated": missed}


def band_model(params, table, curves):
    """params with the band table (GHz at both window ends, one row a band), and its worst error in %.

    The inner tuning points of the covering bands other than the one in
    use, which the table does not hold, check the band model.
    """
    params = replace(params, **model.band_table(table))
    checks = {(band, vtune): freq * 1e9 for band, (vtunes, freqs) in curves.items() if band != params.band
              for vtune, freq in list(zip(vtunes, freqs))[1:-1]}
    return params, {"band_model_error_pct": model.band_model_error(params, checks)}


def nominal_detector(params, vtune):
    """Gain (fC/ps), balance and sense decision (ps, divider behind ref_d positive) of params at vtune."""
    values = params.detector_at(vtune)
    gain = params.detector_gain_at(vtune) * 1e3
    charge = (values["reset_up"] * values["i_up"] - values["reset_dn"] * values["i_dn"]) * 1e15
    return {"gain_fc_per_ps": gain, "offset_ps": -charge / gain, "decision_ps": -values["sense_offset"] * 1e12,
            "charge_at_zero_fc": charge, "reset_dn_ps": values["reset_dn"] * 1e12}


def seeded_params(params, seed, vtune):
    """The model moved onto one seed measured at vtune.

    The seed's net charge at zero error, dn reset width and sense decision
    differ from the nominal detector's at vtune, and every point of the
    detector moves by those differences.
    """
    nominal = nominal_detector(params, vtune)
    charge = (float(seed["charge_at_zero_fc"]) - nominal["charge_at_zero_fc"]) * 1e-15
    reset = (float(seed["reset_dn_ps"]) - nominal["reset_dn_ps"]) * 1e-12
    decision = (float(seed["decision_ps"]) - nominal["decision_ps"]) * 1e-12

    def moved(point):
        reset_dn = point.reset_dn + reset
        held = point.reset_up * point.i_up - point.reset_dn * point.i_dn + charge
        return replace(point, reset_dn=reset_dn, reset_up=(held + point.i_dn * reset_dn) / point.i_up,
                       sense_offset=point.sense_offset - decision)

    if params.detector is not None:
        return model.with_detector(params, [moved(point) for point in params.detector])
    point = moved(params.window_detector()[1])
    return replace(params, **{name: getattr(point, name) for name in model.DETECTOR_FIELDS})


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


def seeded_circuit(params, workdir, corner, ledger, edges=None):
    """The model on the worst DTC and detector mismatch seeds of the corner, with the seed and its figures.

    The delay line is the segmented fit of the lz_dtc seed with the largest
    INL. The detector seeds replay edges, the core edges that the detector
    runs recorded, and record their own where none are given. They move
    the model onto each seed's detector, and the seed whose offset from the
    balance point to the sense decision is largest stands in for the
    nominal circuit in the cold starts and the sweeps.
    """
    workdir = Path(workdir)
    figures = {}
    with ledger.part("dtc_seeds"):
        dtc = mismatch.dtc_seeds(corner, workdir / "dtc_mismatch", params.code_limit)
    worst = dtc["seeds"][dtc["worst"]]
    params = replace(params, **worst["fit"])
    figures.update({"dtc_seed": dtc["worst"], "dtc_seed_inl_ps": worst["inl_ps"],
                    "dtc_seed_misfit_ps": worst["misfit_ps"], "dtc_seed_step_ps": params.dtc_step * 1e12})

    vlock = params.tuning_voltage(CHANNEL_GHZ * 1e9)
    with ledger.part("detector_seeds"):
        seeds = pump.mismatch_offsets(corner, workdir / "mismatch", COLD_START_SEEDS, vout=vlock,
                                      nominal=nominal_detector(params, vlock), edges=edges)
    seed, offset = worst_seed(seeds["seeds"], seeds["offsets_ps"])
    index = seeds["seeds"].index(seed)
    picked = {key: seeds[key][index] for key in ("charge_at_zero_fc", "reset_up_ps", "reset_dn_ps")}
    picked["decision_ps"] = seeds["decisions_ps"][index]
    circuit = seeded_params(params, picked, vlock)
    figures.update({"mismatch_sigma_ps": seeds["offset_sigma_ps"], "mismatch_mean_ps": seeds["offset_mean_ps"],
                    "mismatch_worst_seed": seed, "mismatch_worst_offset_ps": offset,
                    "mismatch_seeds": len(seeds["seeds"]), "mismatch_sigma_mv": seeds["sigma_v"] * 1e3})
    for name, value in zip(seeds["seeds"], seeds["offsets_ps"]):
        print(f"mismatch seed {name}: offset {value:+.3f} ps", file=sys.stderr)
    return circuit, seed, figures


def cold_start_figures(circuit, seed, workdir, ledger, swept=None):
    """Cold starts on COLD_START_CHANNELS of the seeded circuit (seeded_circuit).

    G is judged against the gain that fits the seed's delay line at each
    channel (model.fitted_gain). Every start gain is 10 % below the ideal
    gain, so the LMS has to find G itself. swept maps a channel (GHz) to the
    cold start that a sweep's first channel already made, read as if the
    run had ended at its first write, or to None where that read failed;
    those channels are not run again. coldstart_us is printed only when
    every run locked with G judged good, so a run that never locks leaves
    the row without a figure. residue_pp_ps is the worst residue after the
    code table has settled over the fractional channels.
    """
    workdir = Path(workdir)
    figures = {}
    swept = swept or {}

    def one(freq):
        start_gain = COLD_START_GAIN * model.ideal_gain(circuit, freq * 1e9, MODULUS)
        try:
            result = model.cold_start(circuit, workdir / f"seed{seed}_{freq:.1f}", freq * 1e9,
                                      modulus=MODULUS, start_gain=start_gain)
        except (lock.MeasurementError, spice.SimulationError) as error:
            print(f"cold start {freq:.1f} GHz failed: {error}", file=sys.stderr)
            return None, None
        _, frac = model.channel(freq * 1e9, MODULUS)
        return result, channel_time(result, model.gain_register(start_gain), frac == 0)

    def taken(freq):
        result = swept[freq]
        if result is None:
            return None, None
        _, frac = model.channel(freq * 1e9, MODULUS)
        start_word = model.gain_register(COLD_START_GAIN * model.ideal_gain(circuit, freq * 1e9, MODULUS))
        return result, channel_time(result, start_word, frac == 0)

    runs = [freq for freq in COLD_START_CHANNELS if freq not in swept]
    with ledger.part("cold_starts"):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            made = dict(zip(runs, pool.map(one, runs)))
    outcomes = [taken(freq) if freq in swept else made[freq] for freq in COLD_START_CHANNELS]

    times, residues = {}, {"residue_calibrated_pp_ps": [], "residue_pp_ps": []}
    for freq, (result, value) in zip(COLD_START_CHANNELS, outcomes):
        label = f"seed{seed}_{freq * 10:.0f}"
        times[label] = value
        if result is None:
            figures[f"coldstart_locked_{label}"] = 0
            continue
        figures.update({f"coldstart_locked_{label}": 1, f"coldstart_{label}_locked_us": result["locked_us"],
                        f"coldstart_{label}_gain_error_pct": result["gain_error_pct"],
                        f"coldstart_{label}_line_gain_error_pct": result["line_gain_error_pct"],
                        f"coldstart_{label}_band": result["band"], f"coldstart_{label}_trim": result["trim"],
                        f"coldstart_{label}_run_us": result["run_us"]})
        if freq in swept:
            figures[f"coldstart_{label}_from_sweep"] = 1
        else:
            figures[f"coldstart_{label}_cpu_s"] = result["cpu_s"]
        shown = "none" if value is None else f"{value:.3f} us"
        print(f"cold start {freq:.1f} GHz: {shown}, locked {result['locked_us']:.3f} us, "
              f"G {result['gain_error_pct']:+.2f} %, band {result['band']}, trim {result['trim']}", file=sys.stderr)
        if value is not None:
            figures[f"coldstart_{label}_us"] = value
        if result["residue_missing"]:
            print(f"cold start {freq:.1f} GHz: no residue, {result['residue_missing']}", file=sys.stderr)
        if result["residue_table_pp_ps"] is not None:
            figures[f"coldstart_{label}_residue_calibrated_pp_ps"] = result["residue_calibrated_pp_ps"]
            figures[f"coldstart_{label}_residue_pp_ps"] = result["residue_table_pp_ps"]
            residues["residue_calibrated_pp_ps"].append(result["residue_calibrated_pp_ps"])
            residues["residue_pp_ps"].append(result["residue_table_pp_ps"])

    figures["coldstart_start_gain_pct"] = (COLD_START_GAIN - 1) * 100
    # a fractional channel without a residue leaves the row without a figure
    fractional = [freq for freq in COLD_START_CHANNELS if model.channel(freq * 1e9, MODULUS)[1] != 0]
    for key, values in residues.items():
        if len(values) == len(fractional):
            figures[key] = max(values)
    try:
        label, worst = worst_cold_start(times)
    except lock.MeasurementError as error:
        print(f"cold start: {error}", file=sys.stderr)
        return figures
    figures["coldstart_us"] = worst
    print(f"cold start: worst {label} at {worst:.3f} us", file=sys.stderr)
    return figures


def prerun(corner, start, cosim, directory, core=None, step=transistor.MAX_STEP):
    """The loop deck with the reference held back, up to its first reference edge.

    It is the same run as the lock run until then, so it shows the ring's
    frequency in the core, the filter voltages where preset lets go, the
    first divider edge and the delay from the reference source to ref_d.
    """
    text = transistor.deck(corner, start, PRE_RUN_REF, PRE_RUN_STOP, cosim, directory, core=core, step=step)
    _, _, cpu = spice.run(text, directory, "prerun", expect=["run_done"], extra_osdi=extra_osdi(core))
    time_axis, wave = transistor.waves(directory, core)
    figures = transistor.prerun_figures(time_axis, wave, corner.vdd, PRE_RUN_REF)
    figures["cpu_s"] = cpu
    return figures


def extra_osdi(core):
    return [] if core is None else [model.BUILD / "lz_ring.osdi"]


def release_gains(before, after, gains, smallest=0.2):
    """Change of each node's voltage at release per volt of its initial value, from two pre-runs.

    before and after hold (initial voltages, voltages at release). A node
    whose initial value moved by less than 10 uV keeps its gain in gains,
    and every gain is held between smallest and 1.
    """
    moved = {}
    for node, gain in gains.items():
        step = after[0][node] - before[0][node]
        moved[node] = gain if abs(step) < 1e-5 else min(max((after[1][node] - before[1][node]) / step, smallest), 1.0)
    return moved


def start_state(corner, params, settled, gain_word, workdir, core=None, step=transistor.MAX_STEP, secant=False):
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
    pump operating point when preset lets go. With secant the filter nodes
    and the dummy node of lz_cp take the residue divided by the share of a
    change in their initial value that reaches them at release, as the last
    two pre-runs show it, because at ff_cold the preset switches pull the
    filter so hard that the plain update closes only a third of the residue
    an attempt. gate and pgate then keep their first correction, because the
    dummy node moves by about 15 mV for every millivolt of pgate and would
    not show its own share otherwise.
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
    first = prerun(corner, state(PRE_RUN_STOP, bias, initial), cosim, workdir / "prerun0", core, step)
    shift = first["ring_hz"] - float(params.frequency(first["ring_vtune"]))
    params = replace(params, f0=params.f0 + shift)
    settled = model.lock_run(params, workdir / "model_lock_core", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    pull = {node: first["at_release"][node] - initial[node] for node in targets}
    bias = operating_point(settled["vctrl"], "bias_op")
    targets = {**{node: settled[node] for node in filters}, **{node: bias[node] for node in slow}}

    # the run lasts until the model, started the same way, meets the lock row with margin
    cycles = lock.shortest_run(settled["errors_ps"], MODULUS, transistor.TREF, settled["tau_ns"] * 1e-9,
                               LOCK_TARGET_PS if core is not None else FULL_DECK_TARGET_PS)
    length = max(settled["settle_ns"] * 1e-9 + EXTRA_RUN, cycles * transistor.TREF)

    filt = params.filter.scaled(corner.res_scale, corner.cap_scale)
    caps = {"vctrl": filt.c1, "n2": filt.c2, "vtune": filt.c3}
    cpu = first["cpu_s"]
    adjusted = filters + ["xcp.dummy"]
    gains, previous = {node: 1.0 for node in adjusted}, None
    for attempt in range(1, (PRE_RUN_ATTEMPTS_SECANT if secant else PRE_RUN_ATTEMPTS) + 1):
        initial = {node: targets[node] - pull[node] for node in targets}
        check = prerun(corner, state(length, bias, initial), cosim, workdir / f"prerun{attempt}", core, step)
        cpu += check["cpu_s"]
        residue = {node: check["at_release"][node] - targets[node] for node in targets}
        # the slow tail follows the total charge, the share between nodes settles within R2 C1
        charge = sum(caps[node] * residue[node] for node in filters) / sum(caps.values())
        if abs(charge) <= START_CHARGE_TOLERANCE and max(map(abs, residue.values())) <= START_TOLERANCE:
            break
        if not secant:
            pull = {node: pull[node] + residue[node] for node in targets}
            continue
        if previous is not None:
            gains = release_gains(previous, (initial, check["at_release"]), gains)
        previous = (initial, check["at_release"])
        pull.update({node: pull[node] + residue[node] / gains[node] for node in adjusted})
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


def carries(cycle, start):
    """Whether the reference cycle (0 at the first edge) divides by nint + 1."""
    acc = (start.acc0 + cycle * start.frac) % start.modulus
    return acc + start.frac >= start.modulus


def settling_end(ref_delay, start):
    """Last cycle of the settling run and its end, END_AFTER_EDGE after that cycle's reference edge.

    The run lasts start.length or a little more, up to the first cycle k
    where the divider period that k opens and the next one divide by nint,
    so the divider's cells at the end hold the count state of a free run at
    a fixed modsel.
    """
    cycle = int(np.ceil(start.length / transistor.TREF))
    while carries(cycle, start) or carries(cycle + 1, start):
        cycle += 1
    return cycle, ref_delay + cycle * transistor.TREF + END_AFTER_EDGE


def held_levels(nodes, vdd, start, gain_word):
    """Logic level of every core input in a saved state, checked against the code and modsel of the next cycle.

    start carries the accumulator of the next reference cycle in acc0.
    """
    names = (["enable", "preset"] + [f"band{k}" for k in range(6)] + [f"modsel{k}" for k in range(3)]
             + [f"dtc{k}" for k in range(9)] + ["icp0", "icp1"] + [f"trim{k}" for k in range(5)])
    missing = [name for name in names if name not in nodes]
    if missing:
        raise spice.SimulationError(f"the saved state has no {', '.join(missing)}")
    unsettled = [name for name in names if abs(nodes[name] - vdd / 2) < 0.4 * vdd]
    if unsettled:
        raise spice.SimulationError(f"{', '.join(unsettled)} stand between logic levels at the end of the run")
    levels = {name: int(nodes[name] > vdd / 2) for name in names}

    def word(prefix, bits):
        return sum(levels[f"{prefix}{k}"] << k for k in range(bits))

    code = model.dtc_code(gain_word, start.modulus, start.acc0, start.code_limit)
    expected = {"enable": 1, "preset": 0, "band": start.band, "modsel": start.nint - 8, "dtc": code,
                "icp": start.icp_code}
    found = {"enable": levels["enable"], "preset": levels["preset"], "band": word("band", 6),
             "modsel": word("modsel", 3), "dtc": word("dtc", 9), "icp": word("icp", 2)}
    wrong = [f"{key} {found[key]} against {value}" for key, value in expected.items() if found[key] != value]
    if wrong:
        raise spice.SimulationError("the logic at the end of the settling run is not where the next cycle "
                                    "puts it: " + ", ".join(wrong))
    return levels


def two_run_figures(corner, params, settled, workdir, ledger):
    """The settling run with lz_ring for the ring and divider, then ten cycles of the whole transistor deck.

    lz_ring runs the cubic of the model, moved to the frequency of the
    transistor ring and divider running free at the model's lock vtune. The
    settling run starts as the full deck does and gives lock_error and the
    model agreement. The ten-cycle run starts from every node of the
    settling run at its end, except the ring, the divider and the output
    buffer, which come from a free run at the settled vtune at the instant
    whose next divider edge lies as far ahead as the settling run's.
    """
    gain_word = model.gain_register(model.ideal_gain(params, CHANNEL_GHZ * 1e9, MODULUS))
    filt = params.filter.scaled(corner.res_scale, corner.cap_scale)
    period = NINT / (CHANNEL_GHZ * 1e9)
    clock = time.process_time()

    step = two_run_step(corner, ring=False)
    with ledger.part("free_run"):
        free_time, free_nodes, free_cpu = transistor.free_run(corner, settled["vtune"], params.band, NINT - 8,
                                                              filt, workdir / "free_lock",
                                                              (FREE_RING_PERIODS + 0.5) * period,
                                                              two_run_step(corner))
    _, ring_hz, _ = transistor.matching_instant(free_time, free_nodes, corner.vdd, 0.0, NINT)
    vtune_free = float(np.mean(free_nodes["xcore.vtune"][free_time > transistor.RING_SETTLE]))
    shift = ring_hz - float(params.frequency(vtune_free))
    params = replace(params, f0=params.f0 + shift)
    with ledger.part("model_runs"):
        settled = model.lock_run(params, workdir / "model_lock_free", step_ps=STEP_PS,
                                 nint=NINT, frac=FRAC, modulus=MODULUS)
    # lz_ring drives lz_mmd's output inverter with the edge of the last cell in the free run, because
    # the edge of div sets where lz_pfd sees it
    edge = transistor.falling_edge(free_time, free_nodes["xcore.xmmd.q1b2"], corner.vdd)
    core = transistor.SettleCore(vdd=corner.vdd, f0=params.f0, v0=params.v0, k1=params.kvco, k2=params.k2,
                                 k3=params.k3, nint=NINT, edge=edge)

    with ledger.part("prerun"):
        start, params, settled, check, figures = start_state(corner, params, settled, gain_word, workdir, core, step,
                                                                 secant=True)
    figures["ring_free_offset_mhz"] = shift / 1e6
    ref_delay = check["first_div"] + STEP_PS * 1e-12 - check["source_to_refd"]
    if ref_delay < transistor.START_WRITE + 0.1e-9:
        raise spice.SimulationError(f"the first reference edge ({ref_delay:.3e} s) would come "
                                    "before preset is released")
    last, stop = settling_end(ref_delay, start)
    directory = workdir / "settling"
    text = transistor.deck(corner, start, ref_delay, stop, model.COSIM, directory, core=core, step=step)
    with ledger.part("settling_run"):
        _, _, settle_cpu = spice.run(text, directory, "settling", expect=["run_done"], timeout=5400,
                                     extra_osdi=extra_osdi(core))
    time_axis, wave = transistor.waves(directory, core)
    caps = (filt.c1, filt.c2, filt.c3)
    run, errors, edges = transistor.analyse(time_axis, wave, corner.vdd, start, caps,
                                            settled["tau_ns"] * 1e-9, ref_delay)
    figures.update(run)
    run_ns = (stop - ref_delay) * 1e9
    figures.update({"lock_run": 2, "model_settle_ns": settled["settle_ns"], "model_tau_ns": settled["tau_ns"],
                    "model_final_ps": settled["final_ps"], "run_ns": run_ns,
                    "settling_cpu_s": settle_cpu, "settling_cpu_s_per_ns": settle_cpu / run_ns,
                    "source_to_refd_ps": check["source_to_refd"] * 1e12})
    if errors is None:
        figures["cpu_s"] = settle_cpu + figures["prerun_cpu_s"] + free_cpu + (time.process_time() - clock)
        return figures
    with ledger.part("model_runs"):
        response = model.step_response(params, workdir / "model_step", settled, start.length,
                                       step_ps=float(errors[0]), nint=NINT, frac=FRAC, modulus=MODULUS)
    figures["step_agreement_pct"] = lock.step_agreement(lock.fractional_average(response, MODULUS),
                                                        lock.fractional_average(errors, MODULUS), errors[0])
    np.savetxt(directory / "errors.txt", np.column_stack([edges * 1e9, errors]), fmt="%.5f",
               header="reference edge (ns), divider lead (ps)")

    ten = ten_cycle_run(corner, params, core, following_start(start, last), gain_word, directory,
                        workdir, figures["charge_slope_fc_per_ps"], ledger)
    figures["divider_edge_ps"] = edge * 1e12
    figures.update(ten)
    figures["cpu_s"] = (settle_cpu + ten["ten_cycle_cpu_s"] + free_cpu + ten["free_run_cpu_s"]
                        + figures["prerun_cpu_s"] + (time.process_time() - clock))
    figures["free_run_cpu_s"] += free_cpu
    return figures


def following_start(start, last):
    """start with the accumulator of the reference cycle after last."""
    return replace(start, acc0=(start.acc0 + (last + 1) * start.frac) % start.modulus)


def ten_cycle_run(corner, params, core, following, gain_word, settling, workdir, slope, ledger):
    """Ten reference cycles of the whole transistor deck from the end of the settling run in settling.

    The ring, divider and output buffer come from a free run at the
    settled vtune, at the instant whose next divider edge lies as far ahead
    as the settling run's, and every other node from the settling run's
    end. following holds the accumulator of the first of the ten cycles.
    """
    step = two_run_step(corner)
    filt = params.filter.scaled(corner.res_scale, corner.cap_scale)
    time_axis, wave = transistor.waves(settling, core)
    ahead, delay, ratio = transistor.next_edge(time_axis, wave, corner.vdd, core)
    if ratio != NINT:
        raise spice.SimulationError(f"the settling run ends in a period of {ratio:g}, not {NINT}")
    last_cycle = time_axis > time_axis[-1] - transistor.TREF
    vtune_end = float(np.trapezoid(wave["xcore.vtune"][last_cycle], time_axis[last_cycle])
                      / np.ptp(time_axis[last_cycle]))
    free_stop = (FREE_RUN_PERIODS + 0.5) * NINT / (CHANNEL_GHZ * 1e9)
    with ledger.part("free_run"):
        free_time, free_nodes, free_cpu = transistor.free_run(corner, vtune_end, params.band, NINT - 8, filt,
                                                              workdir / "free_end", free_stop, step)
    instant, ring_end_hz, _ = transistor.matching_instant(free_time, free_nodes, corner.vdd, ahead, NINT)
    saved = transistor.read_state(Path(settling) / "state.ic")
    nodes = transistor.resumed_nodes(saved, transistor.state_at(free_time, free_nodes, instant))
    held = held_levels(saved, corner.vdd, following, gain_word)

    first_ref = transistor.TREF - END_AFTER_EDGE
    ten_stop = first_ref + TEN_CYCLES * transistor.TREF + 0.5 * transistor.TREF
    directory = workdir / "ten_cycles"
    text = transistor.deck(corner, following, first_ref, ten_stop, model.COSIM, directory,
                           resume=transistor.Resume(nodes, held), step=step)
    with ledger.part("ten_cycle_run"):
        _, _, ten_cpu = spice.run(text, directory, "ten_cycles", expect=["run_done"], timeout=3600)
    time_axis, wave = transistor.waves(directory)
    figures = ten_cycle_figures(time_axis, wave, corner.vdd, first_ref, ahead, slope,
                                (filt.c1, filt.c2, filt.c3))
    figures.update({"ten_cycle_cpu_s": ten_cpu, "free_run_cpu_s": free_cpu,
                    "ring_free_end_offset_mhz": (ring_end_hz - float(params.frequency(vtune_end))) / 1e6,
                    "divider_output_delay_ps": delay * 1e12})
    return figures


def two_run_step(corner, ring=True):
    """Step ceiling of a deck of the two-run form, that of the tt deck except below 0 C.

    There a deck with lz_vco and lz_mmd takes COLD_STEP and one with
    lz_ring in their place COLD_SETTLE_STEP.
    """
    if corner.temp >= 0:
        return transistor.MAX_STEP
    return COLD_STEP if ring else COLD_SETTLE_STEP


def ten_cycle_figures(time_axis, wave, vdd, first_ref, ahead, slope, caps):
    """The ten-cycle check of a run resumed from the settling run's end.

    ahead is the time from the start to the divider edge that the settling
    run had due, and slope its filter charge per ps of error.
    """
    half = vdd / 2
    ref_edges = lock.crossings(time_axis, wave["xcore.ref_d"], half)
    ref_edges = ref_edges[ref_edges > first_ref]
    div_edges = lock.crossings(time_axis, wave["div"], half)
    _, false_edges = lock.drop_false_edges(ref_edges, transistor.TREF)
    if false_edges or ref_edges.size < TEN_CYCLES + 1 or div_edges.size < TEN_CYCLES + 1:
        raise lock.MeasurementError(f"the ten-cycle run gives {ref_edges.size} ref_d edges with {false_edges} "
                                    f"false, and {div_edges.size} divider edges")
    errors = lock.phase_errors(ref_edges[:TEN_CYCLES], div_edges, transistor.TREF)
    charge = transistor.filter_charge(wave, caps)
    charges = lock.cycle_charges(ref_edges[:TEN_CYCLES + 1], time_axis, charge, transistor.TREF)
    figures = transistor.ten_cycles(time_axis, wave, vdd, div_edges[:TEN_CYCLES + 1], errors, charges,
                                    slope=slope)
    figures.update({"ten_cycle_first_div_offset_ps": (div_edges[0] - ahead) * 1e12,
                    "ten_cycle_first_error_ps": float(errors[0]), "ten_cycle_last_error_ps": float(errors[-1]),
                    "ten_cycle_false_refd_edges": false_edges})
    return figures


def transistor_figures(corner, params, settled, workdir, ledger):
    gain_word = model.gain_register(model.ideal_gain(params, CHANNEL_GHZ * 1e9, MODULUS))
    clock = time.process_time()
    with ledger.part("prerun"):
        start, params, settled, check, figures = start_state(corner, params, settled, gain_word, workdir)
    ref_delay = check["first_div"] + STEP_PS * 1e-12 - check["source_to_refd"]
    if ref_delay < transistor.START_WRITE + 0.1e-9:
        raise spice.SimulationError(f"the first reference edge ({ref_delay:.3e} s) would come "
                                    "before preset is released")
    stop = ref_delay + start.length
    directory = workdir / "transistors"
    text = transistor.deck(corner, start, ref_delay, stop, model.COSIM, directory)
    with ledger.part("transistor_deck"):
        _, _, cpu = spice.run(text, directory, "loop", expect=["run_done"], timeout=5400)
    time_axis, wave = transistor.waves(directory)

    caps = (params.filter.c1 * corner.cap_scale, params.filter.c2 * corner.cap_scale,
            params.filter.c3 * corner.cap_scale)
    run, errors, edges = transistor.analyse(time_axis, wave, corner.vdd, start, caps,
                                            settled["tau_ns"] * 1e-9, ref_delay)
    figures.update(run)
    figures.update({"lock_run": 1, "model_settle_ns": settled["settle_ns"], "model_tau_ns": settled["tau_ns"],
                    "model_final_ps": settled["final_ps"]})
    figures["cpu_s"] = cpu + figures["prerun_cpu_s"] + (time.process_time() - clock)
    figures["cpu_s_per_ns"] = cpu / (start.length * 1e9)
    figures["run_ns"] = start.length * 1e9
    figures["source_to_refd_ps"] = check["source_to_refd"] * 1e12
    if errors is None:
        return figures
    with ledger.part("model_runs"):
        response = model.step_response(params, workdir / "model_step", settled, start.length,
                                       step_ps=float(errors[0]), nint=NINT, frac=FRAC, modulus=MODULUS)
    averaged = lock.fractional_average(errors, MODULUS)
    figures["step_agreement_pct"] = lock.step_agreement(lock.fractional_average(response, MODULUS),
                                                        averaged, errors[0])
    np.savetxt(directory / "errors.txt", np.column_stack([edges * 1e9, errors]), fmt="%.5f",
               header="reference edge (ns), divider lead (ps)")
    return figures


def find_band(corner, freq_ghz, workdir):
    """Band whose window centre lies nearest freq_ghz, by bisection on the band code.

    It picks the band that vco.nearest_band picks from the whole band
    table, from a few bands measured at both window ends. A larger code
    adds capacitance, so the frequency falls with the code. Returns the
    band and the frequencies (GHz) at the window ends of the bands it
    measured.
    """
    ends = np.array([model.WINDOW_MARGIN, corner.vdd - model.WINDOW_MARGIN])
    measured = {}

    def centre(band):
        if band not in measured:
            _, freqs = vco.tuning_curves(corner, [band], Path(workdir) / f"band{band}", points=ends)
            measured[band] = tuple(float(freq) for freq in np.asarray(freqs, dtype=float).reshape(-1))
            if len(measured[band]) != 2 or not all(np.isfinite(measured[band])):
                raise spice.SimulationError(f"band {band} has no frequency at both window ends")
        return 0.5 * sum(measured[band])

    low, high = 0, vco.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if centre(middle) > freq_ghz:
            low = middle
        else:
            high = middle
    # ties go to the lower code, as in vco.nearest_band
    band = min((low, high), key=lambda band: abs(centre(band) - freq_ghz))
    return band, measured


def blocks(corner, ledger, sense=True):
    """Band table, the lock band nearest 5.1 GHz in it, and every block fitted at the corner."""
    workdir = corner.workdir
    with ledger.part("band_table"):
        table = model.measure_band_table(corner, workdir / "band_table")
    band = vco.nearest_band(table[:, 0], table[:, 1], CHANNEL_GHZ)
    params, detector, edges = model.from_benches(corner, workdir / "blocks", band, CHANNEL_GHZ * 1e9,
                                                 sense=sense, ledger=ledger)
    vlock = params.tuning_voltage(CHANNEL_GHZ * 1e9)
    figures = {"band": band, "kvco_lock_ghz_per_v": float(params.gain_at(vlock)) / 1e9,
               "pd_gain": params.detector_at(vlock)["pd_gain"], "vtune_lock_v": vlock, **detector}
    return params, table, figures, edges


def loop_equations(corner, ledger, sense=True):
    """The blocks, the tuning curves of every covering band and the loop figures over the channels.

    The figures prefixed ends_ take the same loops at the two window ends
    alone with the detector of the lock voltage, as the rows once did.
    Without sense the detector runs leave out the sense steps and the trim,
    which the loop figures do not use.
    """
    params, table, figures, edges = blocks(corner, ledger, sense)
    with ledger.part("band_curves"):
        curves, pairs = band_curves(corner, table, corner.workdir / "bands",
                                    known={params.band: lambda vtune: params.frequency(vtune) / 1e9})
    params, bank = band_model(params, table, curves)
    figures.update(bank)
    with ledger.part("loop_equations"):
        figures.update(loop_figures(channel_loops(params, curves, pairs)))
        lock_vtune = params.tuning_voltage(CHANNEL_GHZ * 1e9)
        figures.update(loop_figures(channel_loops(params, curves, pairs, ends_with=lock_vtune), prefix="ends_"))
    figures["bands_used"] = len(curves)
    return params, figures, edges


def model_bench(corner, name, ledger):
    """The model bench: the loop equations, the model runs, the sweeps, the cold starts and the jitter estimate.

    The sweep bench (make poincare) takes the same blocks, band table and
    seeded circuit, and runs the sweeps alone with the longer dwell.
    """
    workdir = corner.workdir
    if name == "sweep":
        params, table, figures, edges = blocks(corner, ledger)
        params = replace(params, **model.band_table(table))
        circuit, _, seeded = seeded_circuit(params, workdir / "cold_start", corner, ledger, edges)
        figures.update(seeded)
        with ledger.part("sweeps"):
            sweep, records = poincare.sweep_figures(corner, circuit, workdir / "poincare",
                                                    dwell=poincare.LONG_DWELL_CYCLES,
                                                    start_gain_scale=COLD_START_GAIN)
        figures.update(sweep)
        poincare.print_channels(records or {}, sys.stderr)
        if "poincare_gap_mhz" in figures:
            figures.update(spur_figures(records))
        return figures

    params, figures, edges = loop_equations(corner, ledger)
    figures.update(model_figures(params, workdir, corner, ledger, edges))
    # the drift runs gate no row yet, so a failure leaves their own figures out
    if corner.name in drift.CORNERS:
        try:
            figures.update(drift.drift_figures(corner, params, params.band, workdir / "drift", ledger))
        except (spice.SimulationError, lock.MeasurementError, ValueError) as error:
            print(f"drift runs failed: {error}", file=sys.stderr)
    # a jitter estimate that stops leaves its own figures out, not those of the loop
    with ledger.part("jitter"):
        try:
            figures.update(noise.jitter_figures(corner, params, workdir / "noise"))
        except (spice.SimulationError, lock.MeasurementError, noise.NoiseError) as error:
            print(f"jitter estimate failed: {error}", file=sys.stderr)
    return figures


def loop_bench(corner, ledger):
    """The transistor deck at 5.1 GHz with what its start and the model comparison need.

    Those are the lock band and its curve, the delay line and code limit,
    the pump and detector at the lock voltage and the divider delay.
    """
    workdir = corner.workdir
    with ledger.part("band_search"):
        band, _ = find_band(corner, CHANNEL_GHZ, workdir / "band_search")
    params, detector, _ = model.from_benches(corner, workdir / "blocks", band, CHANNEL_GHZ * 1e9,
                                             window=False, ledger=ledger)
    vlock = params.tuning_voltage(CHANNEL_GHZ * 1e9)
    figures = {"band": band, "kvco_lock_ghz_per_v": float(params.gain_at(vlock)) / 1e9,
               "pd_gain": params.pd_gain, **detector}
    with ledger.part("model_runs"):
        settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                                 nint=NINT, frac=FRAC, modulus=MODULUS)
    figures["code_limit"] = params.code_limit
    if corner.name in FULL_DECK_CORNERS:
        figures["transistor_deck"] = 1
        figures.update(transistor_figures(corner, params, settled, workdir, ledger))
    else:
        figures["transistor_deck"] = 0
        figures.update(two_run_figures(corner, params, settled, workdir, ledger))
    return figures


def bench(corner, name):
    model.check_build()
    if name == "loop" and not (model.BUILD / "lz_ring.osdi").exists():
        raise spice.SimulationError(f"{model.BUILD / 'lz_ring.osdi'} is not built; run make model")
    ledger = model.Ledger()
    figures = loop_bench(corner, ledger) if name == "loop" else model_bench(corner, name, ledger)
    figures.update(ledger.figures())
    return figures


def main(argv):
    """The loop equations of the model bench alone at one corner, outside signoff."""
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python3 -m lizendo.loop")
    parser.add_argument("what", choices=["equations"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-sense", action="store_true", help="leave out the sense steps and the trim")
    args = parser.parse_args(argv)
    base = Path(os.environ.get("LIZENDO_LOCAL") or spice.ROOT / "build" / "local")
    corner = spice.Corner.local(args.corner, base / "equations" / args.corner)
    model.check_build()
    ledger = model.Ledger()
    _, figures, _ = loop_equations(corner, ledger, sense=not args.no_sense)
    figures.update(ledger.figures())
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
