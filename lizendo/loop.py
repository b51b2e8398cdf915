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


def channel_loops(params, ends, window):
    """Loops of every channel in its lowest and highest covering band.

    ends holds each band's frequency (GHz) at the two ends of the window, and
    the oscillator gain is the band's slope across the window, the same at
    both ends.
    """
    loops = []
    gains = (ends[:, 1] - ends[:, 0]) * 1e9 / (window[1] - window[0])
    low, high = ends.min(axis=1), ends.max(axis=1)
    for freq in CHANNELS_GHZ:
        covering = np.nonzero((low <= freq) & (freq <= high))[0]
        if covering.size == 0:
            raise spice.SimulationError(f"no band covers {freq:.1f} GHz")
        ratio = freq / (transistor.FREF / 1e9)
        for band in {int(covering[0]), int(covering[-1])}:
            loops.append(Loop(0.5 * (params.i_up + params.i_dn), float(abs(gains[band])), ratio,
                              params.filter.scaled(params.res_scale, params.cap_scale),
                              0.5 * transistor.TREF))
    return loops


def model_figures(params, ends, window, workdir):
    loops = channel_loops(params, ends, window)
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


def first_divider_edge(corner, start, cosim, directory):
    """Short run with the reference held back.

    Returns the first divider edge after preset is released and the delay
    from the reference source to ref_d at the first code. The run is the
    transistor deck itself, so it is the same up to the first reference edge.
    """
    text = transistor.deck(corner, start, PRE_RUN_REF, PRE_RUN_STOP, cosim, directory)
    spice.run(text, directory, "prerun", expect=["run_done"])
    time_axis, wave = transistor.waves(directory)
    half = corner.vdd / 2
    div_edges = lock.crossings(time_axis, wave["div"], half)
    refd_edges = lock.crossings(time_axis, wave["xcore.ref_d"], half)
    before = div_edges[(div_edges > transistor.BOOT_START) & (div_edges < transistor.START_WRITE)]
    after = div_edges[div_edges > transistor.START_WRITE]
    refd_edges = refd_edges[refd_edges > PRE_RUN_REF]
    if before.size == 0:
        raise spice.SimulationError("the divider gives no edge between boot and preset release")
    if after.size == 0 or refd_edges.size == 0:
        raise spice.SimulationError("the pre-run shows no divider edge or no ref_d edge after preset")
    if after[0] > refd_edges[0]:
        raise spice.SimulationError("the first divider edge after preset comes after ref_d")
    return float(after[0]), float(refd_edges[0] - PRE_RUN_REF)


def transistor_figures(corner, params, settled, workdir):
    cosim = model.COSIM
    gain_word = model.gain_register(model.ideal_gain(params, CHANNEL_GHZ * 1e9, MODULUS))
    length = settled["settle_ns"] * 1e-9 + EXTRA_RUN
    start = transistor.Start(band=params.band, nint=NINT, frac=FRAC, modulus=MODULUS, acc0=0,
                             gain_word=gain_word, code_limit=params.code_limit,
                             icp_code=params.icp_code, vctrl=settled["vctrl"], vn2=settled["n2"],
                             vtune=settled["vtune"], step_ps=STEP_PS, length=length,
                             bias_nodes=pump.operating_point(corner, workdir / "bias_op",
                                                             params.icp_code, settled["vctrl"]))
    clock = time.process_time()
    t_div, source_to_refd = first_divider_edge(corner, start, cosim, workdir / "prerun")
    ref_delay = t_div + STEP_PS * 1e-12 - source_to_refd
    if ref_delay < transistor.START_WRITE + 0.1e-9:
        raise spice.SimulationError(f"the first reference edge ({ref_delay:.3e} s) would come "
                                    "before preset is released")
    stop = ref_delay + length
    directory = workdir / "transistors"
    text = transistor.deck(corner, start, ref_delay, stop, cosim, directory)
    _, _, cpu = spice.run(text, directory, "loop", expect=["run_done"], timeout=5400)
    time_axis, wave = transistor.waves(directory)

    caps = (params.filter.c1 * corner.cap_scale, params.filter.c2 * corner.cap_scale,
            params.filter.c3 * corner.cap_scale)
    figures, errors, edges = transistor.analyse(time_axis, wave, corner.vdd, start, caps,
                                                           settled["tau_ns"] * 1e-9, ref_delay)
    response = model.step_response(params, workdir / "model_step", settled, length,
                                   step_ps=float(errors[0]), nint=NINT, frac=FRAC, modulus=MODULUS)
    averaged = lock.fractional_average(errors, MODULUS)
    figures["step_agreement_pct"] = lock.step_agreement(lock.fractional_average(response, MODULUS),
                                                        averaged, errors[0])
    figures["cpu_s"] = cpu + (time.process_time() - clock)
    figures["cpu_s_per_ns"] = cpu / (length * 1e9)
    figures["run_ns"] = length * 1e9
    figures["source_to_refd_ps"] = source_to_refd * 1e12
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


def code_limit(table, limit_ps=850.0):
    """Largest code whose edge leaves the delay line within limit_ps, from {code: ps}."""
    codes = np.array(sorted(table))
    delays = np.array([table[code] for code in codes])
    if np.any(np.diff(delays) <= 0):
        raise spice.SimulationError("the delay line is not monotonic over the codes run")
    if delays[0] > limit_ps:
        raise spice.SimulationError(f"code {codes[0]} already takes {delays[0]:.1f} ps")
    every = np.arange(codes[0], codes[-1] + 1)
    inside = every[np.interp(every, codes, delays) <= limit_ps]
    return int(inside[-1])


def bench(corner, name):
    model.check_build()
    workdir = corner.workdir
    band = find_band(corner, CHANNEL_GHZ, workdir / "band")
    params, dtc_table = model.from_benches(corner, workdir / "blocks", band, CHANNEL_GHZ * 1e9)
    params = replace(params, code_limit=code_limit(dtc_table))
    figures = {"band": band, "kvco_ghz_per_v": params.kvco / 1e9, "code_limit": params.code_limit}
    if name == "model":
        window = (0.2, corner.vdd - 0.2)
        ends = np.asarray(vco.characterise(corner, range(64), list(window), workdir=workdir / "bands"))
        figures.update(model_figures(params, ends, window, workdir))
        return figures
    settled = model.lock_run(params, workdir / "model_lock", step_ps=STEP_PS,
                             nint=NINT, frac=FRAC, modulus=MODULUS)
    figures.update({"model_settle_ns": settled["settle_ns"], "model_tau_ns": settled["tau_ns"]})
    if corner.name not in FULL_DECK_CORNERS:
        return figures
    figures.update(transistor_figures(corner, params, settled, workdir))
    return figures
