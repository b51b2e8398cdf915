import math
import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from . import spice
from .lock import MeasurementError, fractional_average, phase_errors, settling_cycle
from .loopgain import Filter, Loop, nominal_filter
from .measure import series

ROOT = spice.ROOT
BUILD = ROOT / "build" / "model"
OSDI = BUILD / "lz_phase.osdi"
COSIM = BUILD / "lz_cosim.so"

FREF = 500e6
TREF = 1 / FREF
GAIN_BITS = 8
SETTLE_PS = 2.0
WINDOW_MARGIN = 0.2


@dataclass
class ModelParameters:
    """Behavioural loop at one corner and band.

    The oscillator is f0 + kvco x + k2 x^2 + k3 x^3 with x = vtune - v0. The
    delay line gives dtc_offset + dtc_step code plus a bow and a skew in
    u = code/511 that carry its nonlinearity. reset_up and reset_dn are the
    widths of the up and dn pulses at zero error, so their difference and
    the current mismatch set the static phase offset. pd_gain is the growth
    of the pulse-width difference per unit of phase error, so the detector
    delivers pd_gain times the pump current per unit of error.
    """
    corner: str = "tt"
    vdd: float = 0.7
    res_scale: float = 1.0
    cap_scale: float = 1.0

    band: int = 32
    f0: float = 5.1e9
    v0: float = 0.35
    kvco: float = 1.8e9
    k2: float = 0.0
    k3: float = 0.0

    icp_code: int = 0
    i_up: float = 50e-6
    i_dn: float = 50e-6
    reset_up: float = 20e-12
    reset_dn: float = 20e-12
    pd_gain: float = 1.0

    dtc_step: float = 1.15e-12
    dtc_offset: float = 30e-12
    dtc_bow: float = 0.0
    dtc_skew: float = 0.0
    code_limit: int = 511

    div_delay: float = 50e-12

    filter: Filter = field(default_factory=nominal_filter)

    def __post_init__(self):
        for name in ("vdd", "res_scale", "cap_scale", "f0", "kvco", "i_up", "i_dn", "dtc_step",
                     "reset_up", "reset_dn", "pd_gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not 0 <= self.code_limit <= 511:
            raise ValueError(f"code_limit {self.code_limit} is outside 0..511")

    def frequency(self, vtune):
        x = np.asarray(vtune, dtype=float) - self.v0
        return self.f0 + x * (self.kvco + x * (self.k2 + x * self.k3))

    def gain_at(self, vtune):
        x = np.asarray(vtune, dtype=float) - self.v0
        return self.kvco + x * (2 * self.k2 + 3 * x * self.k3)

    def tuning_voltage(self, freq):
        """vtune that gives freq, by bisection inside the control window.

        The oscillator is fitted over the window only, and its polynomial
        can fold back outside it.
        """
        low, high = WINDOW_MARGIN, self.vdd - WINDOW_MARGIN
        f_low, f_high = self.frequency(low), self.frequency(high)
        if not min(f_low, f_high) <= freq <= max(f_low, f_high):
            raise ValueError(f"{freq / 1e9:.4f} GHz is outside the band "
                             f"({f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz)")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if (self.frequency(middle) - freq) * (f_low - freq) > 0:
                low, f_low = middle, self.frequency(middle)
            else:
                high = middle
        return 0.5 * (low + high)

    def dtc_delay(self, code):
        code = np.asarray(code, dtype=float)
        u = code / 511
        return self.dtc_offset + self.dtc_step * code + self.dtc_bow * u * (1 - u) \
            + self.dtc_skew * u * (1 - u) * (2 * u - 1)

    @property
    def detector_gain(self):
        """Pump current that the detector delivers per unit of phase error, the Icp of the loop equations."""
        return self.pd_gain * 0.5 * (self.i_up + self.i_dn)

    def loop(self, ratio, vtune=None):
        """Linear loop at this corner for the loop equations."""
        vtune = self.v0 if vtune is None else vtune
        return Loop(self.detector_gain, float(self.gain_at(vtune)), ratio,
                    self.filter.scaled(self.res_scale, self.cap_scale), 0.5 * TREF)


def loop_figures(params, ratios=None, vtunes=None):
    """Lowest and highest closed-loop bandwidth (MHz) and lowest margin (deg) over channels.

    Every divide ratio of the raster is taken at both ends of the control
    window, with the oscillator gain there.
    """
    ratios = np.arange(40, 65) / 5 if ratios is None else np.asarray(ratios, dtype=float)
    vtunes = (0.2, params.vdd - 0.2) if vtunes is None else vtunes
    bandwidths, margins = [], []
    for ratio in ratios:
        for vtune in vtunes:
            loop = params.loop(ratio, vtune)
            bandwidths.append(loop.bandwidth() / 1e6)
            margins.append(loop.phase_margin())
    return {"bw_min_mhz": min(bandwidths), "bw_max_mhz": max(bandwidths), "pm_min_deg": min(margins)}


def ideal_gain(params, freq, modulus):
    """DTC steps per accumulator unit: a VCO period over M, in DTC steps."""
    return 1 / freq / modulus / params.dtc_step


def gain_register(gain):
    value = int(round(gain * 2 ** GAIN_BITS))
    if not 0 <= value < 2 ** 16:
        raise ValueError(f"gain {gain} does not fit the 16-bit register")
    return value


def dtc_code(gain_word, modulus, acc, limit):
    """The code lz_ctrl loads for accumulator value acc (add half, truncate)."""
    code = (gain_word * (modulus - 1 - acc) + 2 ** (GAIN_BITS - 1)) >> GAIN_BITS
    return min(limit, code)


# fitting to the block benches

def fit_oscillator(vtunes, freqs, v0, order=3):
    """Polynomial in vtune - v0 through one band of the oscillator bench (Hz)."""
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.shape != freqs.shape or vtunes.size < order + 1:
        raise ValueError(f"need {order + 1} or more (vtune, frequency) pairs of equal length")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise ValueError("oscillator table holds a non-finite or non-positive value")
    coefficients = np.polynomial.polynomial.polyfit(vtunes - v0, freqs, order)
    coefficients = np.concatenate([coefficients, np.zeros(4 - coefficients.size)])
    return {"f0": coefficients[0], "v0": v0, "kvco": coefficients[1],
            "k2": coefficients[2], "k3": coefficients[3]}


def fit_delay_line(codes, delays):
    """Offset, step, bow and skew of the delay line from the DTC bench (s)."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 4 or np.unique(codes).size < 4:
        raise ValueError("need four or more distinct codes with one delay each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes))):
        raise ValueError("delay table holds a non-finite value")
    u = codes / 511
    basis = np.column_stack([np.ones_like(u), codes, u * (1 - u), u * (1 - u) * (2 * u - 1)])
    (offset, step, bow, skew), *_ = np.linalg.lstsq(basis, delays, rcond=None)
    if step <= 0:
        raise ValueError("the delay line does not increase with code")
    return {"dtc_offset": offset, "dtc_step": step, "dtc_bow": bow, "dtc_skew": skew}


def from_benches(corner, workdir, band, freq=5.1e9, timing=True, sense=True):
    """Parameters at a corner from short block runs at that corner, and the detector's figures.

    The oscillator is fitted in the band used, the delay line over the codes
    it can use at the loop's timing (which also give the code limit), the
    pump currents at the lock voltage, the detector's gain and its charge at
    zero error as lz_core drives it, and the divider delay at freq. Without
    timing the delay line and the divider keep their nominal values, which
    serves the loop equations alone; without sense the detector run takes no
    extra steps for the sense flop.
    """
    from . import dtc, mmd, pump, vco

    workdir = Path(workdir)
    vtunes = np.linspace(WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN, 7)
    params = ModelParameters(corner=corner.name, vdd=corner.vdd, res_scale=corner.res_scale,
                             cap_scale=corner.cap_scale, band=band, v0=corner.vdd / 2)

    table = np.asarray(vco.characterise(corner, [band], vtunes, workdir=workdir / "vco"), dtype=float)
    params = replace(params, **fit_oscillator(vtunes, table.reshape(-1) * 1e9, corner.vdd / 2))

    if timing:
        table, limit = dtc.loop_table(corner, workdir / "dtc")
        codes = np.array(sorted(table))
        params = replace(params, code_limit=limit,
                         **fit_delay_line(codes, np.array([table[c] for c in codes]) * 1e-12))

    vlock = params.tuning_voltage(freq)
    currents = pump.pump_currents(corner, workdir / "pump", params.icp_code, [vlock])
    params = replace(params, i_up=float(currents["up_ua"][0]) * 1e-6,
                     i_dn=float(currents["dn_ua"][0]) * 1e-6)
    # the detector is measured as lz_core drives it, ref_d from lz_dtc and div from lz_mmd; its
    # gain per ps sets pd_gain, and the up width is set so that the model's net charge at zero
    # error equals the transistors', which also holds the pump's charge injection and switch skew
    transfer = pump.core_transfer(corner, workdir / "pfd", params.icp_code, vlock,
                                  **({} if sense else {"sense_ps": ()}))
    icp = 0.5 * (params.i_up + params.i_dn)
    reset_dn = float(transfer["reset_dn_ps"]) * 1e-12
    reset_up = (float(transfer["charge_at_zero_fc"]) * 1e-15 + params.i_dn * reset_dn) / params.i_up
    params = replace(params, reset_up=reset_up, reset_dn=reset_dn,
                     pd_gain=float(transfer["gain_fc_per_ps"]) * 1e-3 / icp)

    if timing:
        params = replace(params, div_delay=float(mmd.clock_to_div_delay(corner, freq / 1e9, workdir / "mmd")))
    detector = {"detector_gain_fc_per_ps": transfer["gain_fc_per_ps"],
                "detector_balance_ps": -transfer["offset_ps"],
                "sense_decision_ps": -transfer["decision_ps"],
                "pump_idle_na": transfer["idle_na"]}
    return params, detector


# the deck

@dataclass
class Run:
    """One model run: channel, start state and length."""
    nint: int = 10
    frac: int = 1
    modulus: int = 5
    gain: float = None
    acc0: int = 0
    step_ps: float = 20.0
    vstart: float = None
    length: float = 600e-9
    lms: bool = False

    @property
    def freq(self):
        return FREF * (self.nint + self.frac / self.modulus)


T_RESET = 2e-9
T_BOOT = 4e-9
BOOT_PERIOD = 2e-9
T_START = 40e-9


def boot_vectors(params, run, gain_word):
    """Register writes on a fast boot clock ahead of the reference, for d_source."""
    control = 1 | 2 | (1 << 2) | (int(run.lms) << 4) | (1 << 5)
    writes = [
        (1, run.nint | (run.frac << 4) | (run.modulus << 8)),
        (2, params.band),
        (3, params.icp_code),
        (8, gain_word),
        (9, params.code_limit),
        (10, run.acc0),
        (0, control),
    ]
    # start is written one reference period ahead of the first reference edge
    first = T_START - BOOT_PERIOD * len(writes)
    if first < T_BOOT:
        raise ValueError("boot writes overlap the reset")

    def line(time, clk, rst_n, addr, data, write, hold):
        bits = [clk, rst_n] + [(addr >> k) & 1 for k in range(3, -1, -1)] \
            + [(data >> k) & 1 for k in range(15, -1, -1)] + [write, hold]
        return f"{time:.6e} " + " ".join(f"{b}s" for b in bits)

    lines = [line(0.0, 0, 0, 0, 0, 0, 1), line(T_RESET, 0, 1, 0, 0, 0, 1)]
    for k, (addr, data) in enumerate(writes):
        t = first + k * BOOT_PERIOD
        lines.append(line(t - 0.5 * BOOT_PERIOD, 0, 1, addr, data, 1, 1))
        lines.append(line(t, 1, 1, addr, data, 1, 1))
        lines.append(line(t + 0.25 * BOOT_PERIOD, 0, 1, addr, data, 1, 1))
    lines.append(line(T_START - 0.6 * BOOT_PERIOD, 0, 1, 0, 0, 0, 1))
    lines.append(line(T_START - 0.1 * BOOT_PERIOD, 0, 1, 0, 0, 0, 0))
    return "\n".join(lines) + "\n"


def start_voltages(params, run):
    """Preset of vctrl, n2 and vtune: the tuning voltage of the channel unless given."""
    if run.vstart is None:
        return (params.tuning_voltage(run.freq),) * 3
    if np.isscalar(run.vstart):
        return (float(run.vstart),) * 3
    values = tuple(float(v) for v in run.vstart)
    if len(values) != 3 or not all(0 <= v <= params.vdd for v in values):
        raise ValueError(f"start voltages {run.vstart} must be three values inside the supply")
    return values


def start_phase(params, run, gain_word, vstart):
    """Divided phase at T_START that puts the first divider edge step_ps ahead of ref_d.

    The divider edge before T_START comes ahead of the falling boot edge that
    loads the first modsel, so the period up to the first compared edge
    divides by nint.
    """
    rate = float(params.frequency(vstart[2])) / run.nint
    code = dtc_code(gain_word, run.modulus, run.acc0, params.code_limit)
    lead = float(params.dtc_delay(code)) - run.step_ps * 1e-12
    return 1 - rate * lead + FREF * params.div_delay


def deck(params, run, directory):
    directory = Path(directory)
    gain = ideal_gain(params, run.freq, run.modulus) if run.gain is None else run.gain
    gain_word = gain_register(gain)
    vstart = start_voltages(params, run)
    (directory / "boot.txt").write_text(boot_vectors(params, run, gain_word))
    filt = params.filter
    stop = T_START + run.length
    code_nodes = " ".join(f"c{k}" for k in range(8, -1, -1))
    modsel_nodes = " ".join(f"m{k}" for k in range(2, -1, -1))
    data_nodes = " ".join(f"w{k}" for k in range(15, -1, -1))
    code_analog = " ".join(f"vc{k}" for k in range(9))
    return f"""lizendo behavioural loop {run.freq / 1e9:.3f} GHz
.param vdd={params.vdd} res_scale={params.res_scale} cap_scale={params.cap_scale}

* register boot, reference and hold
aboot [clk_boot rst_n a3 a2 a1 a0 {data_nodes} write hold] boot
.model boot d_source input_file="boot.txt"
vref ref 0 pulse(0 1 {T_START - 1e-12:.6e} 1p 1p {0.5 * TREF - 1e-12:.6e} {TREF:.6e})
aref [ref] [ref_dig] sense
aclk [clk_boot ref_dig] clk dor

* lz_ctrl
actrl [clk rst_n a3 a2 a1 a0 {data_nodes} write early div_dig]
+ [enable preset b5 b4 b3 b2 b1 b0 {modsel_nodes} {code_nodes} i1 i0] cosim
.model cosim d_cosim simulation="{COSIM}" delay=1e-12

* divider retiming on its own output
aret2 m2 div_dig null null r2 null dff
aret1 m1 div_dig null null r1 null dff
aret0 m0 div_dig null null r0 null dff
adr2 [r2] [vr2] dacfast
adr1 [r1] [vr1] dacfast
adr0 [r0] [vr0] dacfast
{chr(10).join(f"adc{k} [c{k}] [vc{k}] dacfast" for k in range(9))}

* oscillator, divider, delay line, phase detector and pump
Nphase vtune vr0 vr1 vr2 {code_analog} pumpon vctrl div refd freq phase
.model phase lz_phase f0={params.f0:.9e} v0={params.v0}
+ k1={params.kvco:.9e} k2={params.k2:.9e} k3={params.k3:.9e} fref={FREF:.6e} tstart={T_START:.6e}
+ phase0={start_phase(params, run, gain_word, vstart):.12f} div_delay={params.div_delay:.6e}
+ dtc_offset={params.dtc_offset:.6e} dtc_step={params.dtc_step:.6e} dtc_bow={params.dtc_bow:.6e}
+ dtc_skew={params.dtc_skew:.6e} i_up={params.i_up:.6e} i_dn={params.i_dn:.6e}
+ reset_up={params.reset_up:.6e} reset_dn={params.reset_dn:.6e} pd_gain={params.pd_gain:.6f}
Rdiv div 0 1meg
Rrefd refd 0 1meg
Rfreq freq 0 1meg
adiv [div] [div_dig] sense
arefd [refd] [refd_dig] sense

* pump held off by preset and by the boot hold, sense flop
aclear [preset hold] clear dor
apumpon [clear] [pumpon] dacinvert
aearly div_dig refd_dig null null early earlyb dff

* filter
C1 vctrl 0 {{{filt.c1:.6e}*cap_scale}}
R2 vctrl n2 {{{filt.r2:.6e}*res_scale}}
C2 n2 0 {{{filt.c2:.6e}*cap_scale}}
R3 vctrl vtune {{{filt.r3:.6e}*res_scale}}
C3 vtune 0 {{{filt.c3:.6e}*cap_scale}}

* preset holds the filter at the start voltages
vpre1 pre1 0 {vstart[0]:.9f}
vpre2 pre2 0 {vstart[1]:.9f}
vpre3 pre3 0 {vstart[2]:.9f}
apre [preset] [preseta] daclevel
Spre1 vctrl pre1 preseta 0 preswitch
Spre2 n2 pre2 preseta 0 preswitch
Spre3 vtune pre3 preseta 0 preswitch
.model preswitch sw vt=0.5 vh=0 ron=100 roff=1e15
.ic v(vctrl)={vstart[0]:.9f} v(n2)={vstart[1]:.9f} v(vtune)={vstart[2]:.9f}

.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.model dacfast dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
.model daclevel dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
.model dacinvert dac_bridge out_low=1 out_high=0 t_rise=1e-12 t_fall=1e-12
.model dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model dor d_or rise_delay=1e-12 fall_delay=1e-12

.control
tran 50p {stop:.6e} uic
meas tran vctrl_end find v(vctrl) at={stop - 1e-12:.9e}
meas tran n2_end find v(n2) at={stop - 1e-12:.9e}
meas tran vtune_end find v(vtune) at={stop - 1e-12:.9e}
meas tran freq_end find v(freq) at={stop - 1e-12:.9e}
let points = length(time)
print points
eprvcd refd_dig div_dig early > edges.vcd
.endc
.end
"""


# measurements

def read_vcd(path):
    """Rising-edge times (s) of every signal in a VCD file, by signal name."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s*\$end", text)
    if not scale:
        raise MeasurementError(f"{path}: no timescale")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}[scale.group(2)]
    tick = int(scale.group(1)) * unit
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise MeasurementError(f"{path}: no signals")
    if "$enddefinitions" not in text:
        raise MeasurementError(f"{path}: no end of definitions")
    body = text.split("$enddefinitions", 1)[1]
    state = {code: None for code in names}
    edges = {name: [] for name in names.values()}
    time = None
    for token in body.split():
        if token.startswith("#"):
            try:
                time = int(token[1:]) * tick
            except ValueError:
                raise MeasurementError(f"{path}: bad time {token}")
        elif token[0] in "01xzXZ" and token[1:] in names:
            value, code = token[0], token[1:]
            if value == "1" and state[code] == "0" and time is not None:
                edges[names[code]].append(time)
            state[code] = value
    return {name: np.array(times) for name, times in edges.items()}


def sample_errors(refd_edges, div_edges, start, stop):
    """Divider lead at each ref_d rising edge in (start, stop - half a period), in ps."""
    refd_edges = np.asarray(refd_edges, dtype=float)
    refd_edges = refd_edges[(refd_edges > start) & (refd_edges < stop - 0.5 * TREF)]
    if refd_edges.size < 2:
        raise MeasurementError("fewer than two reference edges after the start")
    periods = np.diff(refd_edges)
    if np.any(np.abs(periods - TREF) > 0.25 * TREF):
        raise MeasurementError("ref_d edges are not one reference period apart")
    return phase_errors(refd_edges, div_edges, TREF)


@dataclass
class Tail:
    final: float
    amplitude: float
    tau: float
    drifting: bool


def fit_exponential(times, values, tolerance=0.5, tau_min=None, tau_max=None):
    """a + b exp(-t/tau) by least squares, with tau found by a bounded search.

    The tail is flagged as drifting when it still lies more than tolerance
    from its fitted final value at the end of the window, or when the window
    is shorter than one time constant, because the final value is then an
    extrapolation.
    """
    times, values = series(times, values, strict=True)
    if times.size < 6:
        raise MeasurementError("need six or more points to fit a tail")
    span = times[-1] - times[0]
    tau_min = span / 200 if tau_min is None else tau_min
    tau_max = span * 50 if tau_max is None else tau_max
    shifted = times - times[0]

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(shifted), np.exp(-shifted / math.exp(log_tau))])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - values) ** 2))

    grid = np.linspace(math.log(tau_min), math.log(tau_max), 121)
    costs = [solve(g)[1] for g in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    result = minimize_scalar(lambda g: solve(g)[1], bounds=(low, high), method="bounded",
                             options={"xatol": 1e-6})
    tau = math.exp(result.x)
    (final, amplitude), _ = solve(result.x)
    remaining = abs(amplitude) * math.exp(-span / tau)
    return Tail(float(final), float(amplitude), tau, bool(span < tau or remaining > tolerance))


def settling_time(errors, tolerance=SETTLE_PS, final=0.0, period=TREF):
    """Time from the first sample after which every error stays within tolerance of final."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no errors, or a non-finite error")
    return float(settling_cycle(errors, tolerance, final) * period)


# runs

def check_build():
    missing = [str(path) for path in (OSDI, COSIM) if not path.exists()]
    if missing:
        raise spice.SimulationError(f"model not built ({', '.join(missing)}); run make model")


def build():
    """make model from the repository root; raises with make's output on failure."""
    result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"make model failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    check_build()


def simulate(params, run, directory, name="model"):
    """Run the model deck; returns its figures, the error per reference cycle (ps) and cpu seconds."""
    check_build()
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    text = deck(params, run, directory)
    figures, _, cpu = spice.run(text, directory, name,
                                expect=["vctrl_end", "n2_end", "vtune_end", "freq_end", "points"],
                                extra_osdi=[OSDI])
    edges = read_vcd(directory / "edges.vcd")
    errors = sample_errors(edges["refd_dig"], edges["div_dig"], T_START, T_START + run.length)
    expected = int(run.length / TREF) - 1
    if errors.size < expected:
        raise MeasurementError(f"{name}: {errors.size} reference cycles compared, expected {expected}")
    return figures, errors, cpu


def lock_run(params, directory, step_ps=20.0, length=800e-9, tail_start=150e-9, **channel):
    """Closed loop from preset filter voltages with a phase step, LMS off, nominal gain.

    Settling and the tail are judged on the error averaged over each
    fractional period, as the lock row is.
    """
    run = Run(step_ps=step_ps, length=length, **channel)
    figures, errors, cpu = simulate(params, run, directory, "lock")
    averaged = fractional_average(errors, run.modulus)
    times = np.arange(averaged.size) * TREF
    window = times >= tail_start
    tail = fit_exponential(times[window], averaged[window])
    return {
        "errors_ps": errors,
        "averaged_ps": averaged,
        "vctrl": figures["vctrl_end"],
        "n2": figures["n2_end"],
        "vtune": figures["vtune_end"],
        "freq_ghz": figures["freq_end"],
        "settle_ns": settling_time(averaged, SETTLE_PS, tail.final) * 1e9,
        "tau_ns": tail.tau * 1e9,
        "final_ps": tail.final,
        "drifting": tail.drifting,
        "cpu_s": cpu,
        "cpu_s_per_us": cpu / ((run.length + T_START) * 1e6),
    }


def step_response(params, directory, start, length, step_ps=20.0, **channel):
    """The transistor deck's run on the model: filter preset to start (vctrl, n2, vtune), the same step.

    The transistor deck runs for the settling time of the lock run plus
    40 ns, so length is that. Returns the error per reference cycle (ps).
    """
    run = Run(step_ps=step_ps, length=length, vstart=(start["vctrl"], start["n2"], start["vtune"]),
              **channel)
    _, errors, _ = simulate(params, run, directory, "step")
    return errors


def residue_run(params, directory, gain=None, step_ps=0.0, length=400e-9, settle=200e-9, **channel):
    """Error per cycle after settling, at nominal gain or a forced one (0 holds the code at 0)."""
    run = Run(step_ps=step_ps, length=length, gain=gain, **channel)
    _, errors, cpu = simulate(params, run, directory, "residue")
    settled = errors[int(settle / TREF):]
    if settled.size < 4 * run.modulus:
        raise MeasurementError("too few settled cycles for the residue")
    pattern = np.array([np.mean(settled[k::run.modulus]) for k in range(run.modulus)])
    return {"errors_ps": settled, "pattern_ps": pattern, "peak_to_peak_ps": float(np.ptp(settled)),
            "cpu_s": cpu}


def nominal(corner="tt"):
    """Nominal block parameters at a corner (a spice.Corner or a name of spice.CORNERS)."""
    if isinstance(corner, str):
        if corner not in spice.CORNERS:
            raise ValueError(f"unknown corner {corner}")
        _, vdd, _, res_scale, cap_scale = spice.CORNERS[corner]
        name = corner
    else:
        name, vdd, res_scale, cap_scale = corner.name, corner.vdd, corner.res_scale, corner.cap_scale
    # the bias holds Icp R2 constant
    icp = 50e-6 / res_scale
    return ModelParameters(corner=name, vdd=vdd, res_scale=res_scale, cap_scale=cap_scale,
                           v0=vdd / 2, i_up=icp, i_dn=icp)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.model")
    parser.add_argument("what", choices=["lock", "r1", "filter"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", type=float, default=20.0, help="phase step in ps")
    args = parser.parse_args(argv)
    params = nominal(args.corner)
    workdir = BUILD / "runs" / args.corner

    if args.what == "filter":
        for key, value in params.filter.as_params().items():
            print(f"{key} = {value:.4g}")
        loop = params.loop(10.2)
        for key, value in loop.figures().items():
            print(f"{key} = {value:.4g}")
        print(f"slow_tau_ns = {loop.slow_time_constant() * 1e9:.4g}")
        for key, value in loop_figures(params).items():
            print(f"{key} = {value:.4g}")
        return 0

    build()
    if args.what == "lock":
        result = lock_run(params, workdir / "lock", step_ps=args.step)
        for key in ("vctrl", "n2", "vtune", "freq_ghz", "settle_ns", "tau_ns", "final_ps",
                    "cpu_s", "cpu_s_per_us"):
            print(f"{key} = {result[key]:.6g}")
        print(f"drifting = {int(result['drifting'])}")
        print("error_ps = " + " ".join(f"{e:.2f}" for e in result["errors_ps"][:40]))
        return 0

    nominal_gain = residue_run(params, workdir / "r1_nominal")
    no_code = residue_run(params, workdir / "r1_code0", gain=0.0,
                          step_ps=-0.5 * (1 - 1 / 5) / 5.1e9 * 1e12)
    for label, result in (("nominal_gain", nominal_gain), ("code_0", no_code)):
        print(f"{label}_pp_ps = {result['peak_to_peak_ps']:.4g}")
        pattern = result["pattern_ps"] - np.min(result["pattern_ps"])
        pattern = np.roll(pattern, -int(np.argmin(pattern)))
        print(f"{label}_pattern_ps = " + " ".join(f"{value:.2f}" for value in pattern))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
