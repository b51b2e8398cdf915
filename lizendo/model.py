import math
import os
import re
import resource
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from . import spice
from .lock import MeasurementError, fractional_average, phase_errors, residue_peak_to_peak, settling_cycle
from .loopgain import Filter, Loop, nominal_filter
from .measure import series

ROOT = spice.ROOT
# a designer's own build folder, for a model or logic change that must not disturb other runs
BUILD = Path(os.environ.get("LIZENDO_MODEL_BUILD") or ROOT / "build" / "model")
OSDI = BUILD / "lz_phase.osdi"
COSIM = BUILD / "lz_cosim.so"

FREF = 500e6
TREF = 1 / FREF
GAIN_BITS = 8
SETTLE_PS = 2.0
WINDOW_MARGIN = 0.2

BAND_BITS = 6
BANDS = 2 ** BAND_BITS
DTC_FINE_BITS = 6
DTC_SEGMENTS = 8
# nominal step per trim code, replaced by the measured one in from_benches
TRIM_STEP = 0.5e-12

# sequencer states on the state output of lz_cosim
STATES = {0: "reset", 1: "bias", 2: "band", 3: "acquire", 4: "calibrate", 5: "locked", 6: "trim", 7: "hold"}
LOCKED = 5
GAIN_TOLERANCE = 0.02

# Cold start lengths from the sequence of lz_ctrl (its localparams, in reference cycles): bias, a
# band search of five short and two long counts, four lock windows in acquire and a trim of five
# bits; a fractional channel then calibrates for up to three windows of 2048 cycles and trims again.
# The code table gets TABLE_CYCLES after locked before the residue is read over RESIDUE_CYCLES.
SEQUENCE_CYCLES = 512 + 5 * (64 + 128) + 2 * (64 + 512) + 4 * 256 + 5 * (64 + 256)
CALIBRATE_CYCLES = 3 * 2048 + 5 * (64 + 256)
TABLE_CYCLES = 2048
RESIDUE_CYCLES = 500
COLD_START_INTEGER = (SEQUENCE_CYCLES + 2 * 256 + RESIDUE_CYCLES) * TREF
COLD_START_FRACTIONAL = (SEQUENCE_CYCLES + CALIBRATE_CYCLES + TABLE_CYCLES + RESIDUE_CYCLES) * TREF

# nominal table: each band about 2 % below the one before, band 0 near 9.5 GHz
NOMINAL_BAND_RATIO = (5.1 / 9.5) ** (1 / 32)


@dataclass(frozen=True)
class Detector:
    """Phase detector and pump at one vtune: currents (A), reset widths (s), gain and sense decision (s)."""
    vtune: float
    i_up: float
    i_dn: float
    reset_up: float
    reset_dn: float
    pd_gain: float
    sense_offset: float

    def __post_init__(self):
        for name in ("i_up", "i_dn", "reset_up", "reset_dn", "pd_gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not (math.isfinite(self.vtune) and math.isfinite(self.sense_offset)):
            raise ValueError("vtune and sense_offset must be finite")


DETECTOR_FIELDS = ("i_up", "i_dn", "reset_up", "reset_dn", "pd_gain", "sense_offset")


def interpolate(points, vtune):
    """Quadratic through three (vtune, value) points, held at the end values outside them.

    lz_phase evaluates the same expression, so the loop equations and the
    model see one detector.
    """
    (v0, a0), (v1, a1), (v2, a2) = points
    if not v0 < v1 < v2:
        raise ValueError("the three vtunes must rise")
    v = np.clip(np.asarray(vtune, dtype=float), v0, v2)
    return (a0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2))
            + a1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
            + a2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1)))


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

    The cubic belongs to band. Every other band runs from band_low at the
    bottom of the control window to band_high at its top (Hz, one value a
    band), along the shape of the cubic between the two ends. Without a
    measured table, every band is the cubic scaled by NOMINAL_BAND_RATIO per
    code away from band. The sense flop decides at a divider
    lead of sense_offset at trim code 16, and trim_step earlier per code
    above it.

    The pump's balance moves with vctrl, so detector may hold the detector
    at the bottom, middle and top of the control window, between which the
    model interpolates with vtune. The scalar fields i_up to sense_offset
    then hold the middle point; without it they hold everywhere.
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
    dtc_segments: tuple = (0.0,) * DTC_SEGMENTS
    dtc_bits: tuple = (0.0,) * DTC_FINE_BITS
    code_limit: int = 511

    div_delay: float = 50e-12

    band_low: tuple = None
    band_high: tuple = None

    sense_offset: float = 0.0
    trim_step: float = TRIM_STEP

    filter: Filter = field(default_factory=nominal_filter)
    detector: tuple = None

    # the slow input and its drift sets (drift.SlowInput), none held still
    slow: object = None

    def __post_init__(self):
        for name in ("vdd", "res_scale", "cap_scale", "f0", "kvco", "i_up", "i_dn", "dtc_step",
                     "reset_up", "reset_dn", "pd_gain", "trim_step"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not 0 <= self.code_limit <= 511:
            raise ValueError(f"code_limit {self.code_limit} is outside 0..511")
        if not 0 <= self.band < 2 ** BAND_BITS:
            raise ValueError(f"band {self.band} is outside 0..63")
        if not math.isfinite(self.sense_offset):
            raise ValueError("sense_offset must be finite")
        if self.detector is not None:
            points = tuple(self.detector)
            if len(points) != 3 or not all(isinstance(point, Detector) for point in points):
                raise ValueError("detector must hold three Detector points")
            if not points[0].vtune < points[1].vtune < points[2].vtune:
                raise ValueError("the detector points must rise in vtune")
            middle = points[1]
            if any(getattr(self, name) != getattr(middle, name) for name in DETECTOR_FIELDS):
                raise ValueError("with a detector window the scalar detector fields must hold its middle point")
            self.detector = points
        low, high = self.window
        if (self.band_low is None) != (self.band_high is None):
            raise ValueError("band_low and band_high must be given together")
        if self.band_low is None:
            scale = NOMINAL_BAND_RATIO ** (np.arange(BANDS) - self.band)
            self.band_low = tuple(float(self.frequency(low)) * scale)
            self.band_high = tuple(float(self.frequency(high)) * scale)
        ends = np.array([self.band_low, self.band_high], dtype=float)
        if ends.shape != (2, BANDS) or not np.all(np.isfinite(ends)) or np.any(ends <= 0):
            raise ValueError("band_low and band_high must hold 64 positive frequencies each")
        if np.any(ends[1] <= ends[0]):
            raise ValueError(f"band {int(np.argmax(ends[1] <= ends[0]))} does not rise with vtune")
        self.band_low, self.band_high = tuple(map(float, ends[0])), tuple(map(float, ends[1]))
        for name, size in (("dtc_segments", DTC_SEGMENTS), ("dtc_bits", DTC_FINE_BITS)):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (size,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} must be {size} finite numbers, got {getattr(self, name)!r}")
            setattr(self, name, tuple(float(value) for value in values))

    @property
    def window(self):
        """Ends of the control window (V), where the band table is measured."""
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN

    def band_frequency(self, band, vtune):
        """Frequency (Hz) of any band, the cubic itself in the band in use."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0..63")
        if band == self.band:
            return self.frequency(vtune)
        low, high = (self.frequency(end) for end in self.window)
        shape = (self.frequency(vtune) - low) / (high - low)
        return self.band_low[band] + (self.band_high[band] - self.band_low[band]) * shape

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
            + self.dtc_skew * u * (1 - u) * (2 * u - 1) \
            + delay_line_corrections(code, self.dtc_segments, self.dtc_bits)

    @property
    def detector_gain(self):
        """Pump current that the detector delivers per unit of phase error, the Icp of the loop equations."""
        return self.pd_gain * 0.5 * (self.i_up + self.i_dn)

    def window_detector(self):
        """The three detector points the model interpolates, the scalar fields repeated without a window."""
        if self.detector is not None:
            return self.detector
        low, high = self.window
        values = {name: getattr(self, name) for name in DETECTOR_FIELDS}
        return tuple(Detector(vtune=v, **values) for v in (low, 0.5 * (low + high), high))

    def detector_at(self, vtune):
        """The detector's fields interpolated at vtune, as lz_phase interpolates them."""
        points = self.window_detector()
        return {name: float(interpolate([(p.vtune, getattr(p, name)) for p in points], vtune))
                for name in DETECTOR_FIELDS}

    def detector_gain_at(self, vtune):
        values = self.detector_at(vtune)
        return values["pd_gain"] * 0.5 * (values["i_up"] + values["i_dn"])

    def loop(self, ratio, vtune=None):
        """Linear loop at this corner for the loop equations, with the detector and oscillator gain at vtune."""
        vtune = self.v0 if vtune is None else vtune
        return Loop(self.detector_gain_at(vtune), float(self.gain_at(vtune)), ratio,
                    self.filter.scaled(self.res_scale, self.cap_scale), 0.5 * TREF)


def with_detector(params, points):
    """params with the detector at three vtunes, the scalar fields set to the middle point."""
    points = tuple(points)
    if len(points) != 3:
        raise ValueError("a detector window has three points")
    return replace(params, detector=points, **{name: getattr(points[1], name) for name in DETECTOR_FIELDS})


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


def fitted_gain(params, freq, modulus, frac):
    """The gain that fits the delay line at the channel, as lz_ctrl calibrates it (logic.fitted_gain)."""
    from . import logic

    return logic.fitted_gain(params.dtc_delay, 1 / freq, modulus, frac, params.code_limit)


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


def delay_line_corrections(codes, segments, bits):
    """Segment offset of each code's coarse segment plus the weight errors of its fine bits (s)."""
    codes = np.asarray(codes, dtype=float).astype(int)
    segments = np.asarray(segments, dtype=float)
    total = segments[codes >> DTC_FINE_BITS]
    for bit, error in enumerate(bits):
        total = total + error * ((codes >> bit) & 1)
    return total


def fit_segmented_delay_line(codes, delays):
    """Terms of fit_delay_line plus one offset per coarse segment and one weight error per fine bit (s).

    All terms are fitted together. The corrections alone could carry any
    straight line, so they are held to no mean and no slope over the codes
    from 0 to the highest measured, which leaves offset and step to the
    line. A segment above the highest measured code keeps a zero offset,
    because the code limit keeps the loop out of it. misfit is the largest
    distance of the fit from a measured point.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape:
        raise ValueError("codes and delays must be 1-d and of the same length")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise ValueError("delay table holds a non-finite value")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 511:
        raise ValueError("codes must be whole numbers in 0..511")
    if np.unique(codes).size != codes.size:
        raise ValueError("a code is listed twice")
    codes = codes.astype(int)

    def columns(values):
        u = values / 511
        smooth = [np.ones_like(u), u, u * (1 - u), u * (1 - u) * (2 * u - 1)]
        segments = [(values >> DTC_FINE_BITS) == segment for segment in used]
        bits = [(values >> bit) & 1 for bit in range(DTC_FINE_BITS)]
        return np.column_stack(smooth + segments + bits).astype(float)

    used = list(range(int(codes.max()) // 64 + 1))
    basis = columns(codes)
    span = np.arange(int(codes.max()) + 1)
    every = columns(span)
    constraints = np.vstack([every.sum(axis=0), (every * span[:, None]).sum(axis=0)])
    constraints[:, :4] = 0
    size = basis.shape[1]
    if np.linalg.matrix_rank(np.vstack([basis, constraints])) < size or codes.size <= size - 2:
        raise ValueError("the codes do not pin every segment up to the highest and every fine bit, "
                         "with points to spare")

    # solved in ps, so the normal equations stay well scaled
    target = delays * 1e12
    system = np.block([[2 * basis.T @ basis, constraints.T], [constraints, np.zeros((2, 2))]])
    solution = np.linalg.solve(system, np.concatenate([2 * basis.T @ target, np.zeros(2)]))[:size]
    misfit = np.max(np.abs(basis @ solution - target))

    offset, slope, bow, skew = solution[:4] * 1e-12
    if slope <= 0:
        raise ValueError("the delay line does not increase with code")
    segments = np.zeros(DTC_SEGMENTS)
    segments[used] = solution[4:4 + len(used)] * 1e-12
    bits = solution[4 + len(used):] * 1e-12
    return {"dtc_offset": float(offset), "dtc_step": float(slope / 511), "dtc_bow": float(bow),
            "dtc_skew": float(skew), "dtc_segments": tuple(float(v) for v in segments),
            "dtc_bits": tuple(float(v) for v in bits), "misfit": float(misfit) * 1e-12}


def band_table(table):
    """band_low and band_high (Hz) from the vco sweep, one row a band: GHz at the two window ends.

    A larger code adds capacitance, so the frequency must fall with the code
    at both ends; a table out of that order has its rows mixed up.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, 2):
        raise ValueError(f"the band table must have 64 rows of two frequencies, got shape {table.shape}")
    if not (np.all(np.isfinite(table)) and np.all(table > 0)):
        raise ValueError("band table holds a non-finite or non-positive frequency")
    if np.any(table[:, 1] <= table[:, 0]):
        raise ValueError(f"band {int(np.argmax(table[:, 1] <= table[:, 0]))} does not rise with vtune")
    if np.any(np.diff(table, axis=0) >= 0):
        raise ValueError(f"band {int(np.argmax(np.any(np.diff(table, axis=0) >= 0, axis=1))) + 1} "
                         "is not slower than the band below it")
    return {"band_low": tuple(table[:, 0] * 1e9), "band_high": tuple(table[:, 1] * 1e9)}


def read_band_table(path):
    """band_low and band_high from a vco_bands.txt that the vco bench saved (band, two GHz columns)."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape != (BANDS, 3) or not np.array_equal(rows[:, 0], np.arange(BANDS)):
        raise ValueError(f"{path} does not hold bands 0 to 63 in order with two frequencies each")
    return band_table(rows[:, 1:])


def band_model_error(params, freqs):
    """Worst error (%) of the band model against measured frequencies (Hz), keyed by (band, vtune)."""
    if not freqs:
        raise ValueError("no measured band to check the band model against")
    errors = []
    for (band, vtune), freq in freqs.items():
        if not (math.isfinite(freq) and freq > 0):
            raise ValueError(f"band {band} has no valid frequency at {vtune:.3f} V")
        errors.append(100 * (float(params.band_frequency(band, vtune)) / freq - 1))
    return max(errors, key=abs)


def measure_band_table(corner, workdir):
    """Every band at both window ends (GHz), from one transient a window end."""
    from . import vco

    return np.asarray(vco.band_table(corner, Path(workdir)), dtype=float)


class Ledger:
    """Processor seconds of a bench by part, its own and those of every simulator run it waited for."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def now():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    @contextmanager
    def part(self, name):
        start = self.now()
        try:
            yield
        finally:
            self.parts[name] = self.parts.get(name, 0.0) + self.now() - start

    def figures(self):
        return {f"cpu_{name}_s": value for name, value in self.parts.items()}


def window_points(corner):
    """Bottom, middle and top of the control window (V), where the detector is measured."""
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    return low, 0.5 * (low + high), high


def detector_points(vtunes, currents, transfers):
    """Detector at each vtune from the pump currents (uA lists) and the core transfers at the same vtunes.

    pd_gain is the transfer's gain per ps over the mean pump current, and
    the up width is set so that the model's net charge at zero error equals
    the transistors', which also holds the pump's charge injection and
    switch skew. A transfer without a sense decision gives a decision of 0.
    """
    if not (len(vtunes) == len(currents["up_ua"]) == len(currents["dn_ua"]) == len(transfers)):
        raise ValueError("one pump current pair and one transfer are needed at every vtune")
    points = []
    for vtune, up, down, transfer in zip(vtunes, currents["up_ua"], currents["dn_ua"], transfers):
        i_up, i_dn = float(up) * 1e-6, float(down) * 1e-6
        reset_dn = float(transfer["reset_dn_ps"]) * 1e-12
        reset_up = (float(transfer["charge_at_zero_fc"]) * 1e-15 + i_dn * reset_dn) / i_up
        points.append(Detector(vtune=float(vtune), i_up=i_up, i_dn=i_dn, reset_up=reset_up, reset_dn=reset_dn,
                               pd_gain=float(transfer["gain_fc_per_ps"]) * 1e-3 / (0.5 * (i_up + i_dn)),
                               sense_offset=-float(transfer.get("decision_ps", 0.0)) * 1e-12))
    return points


def detector_transfers(corner, workdir, icp_code, vouts, sense=True):
    """core_transfer at every vout from one recording of the core edges.

    Returns one dict a vout in their order, and the recorded edges.
    """
    from . import pump

    window = pump.detector_window(corner, Path(workdir), icp_code, list(vouts), **({} if sense else {"sense_ps": ()}))
    keys = [key for key in window if key not in ("vouts", "edges")]
    return [{key: window[key][k] for key in keys} for k in range(len(vouts))], window["edges"]


def from_benches(corner, workdir, band, freq=5.1e9, window=True, sense=True, ledger=None):
    """Parameters at a corner from short block runs at that corner, and the detector's figures.

    The oscillator is fitted in the band used, the delay line over the codes
    it can use at the loop's timing (which also give the code limit), the
    pump currents and the detector as lz_core drives it, and the divider
    delay at freq. With window the detector is measured at the bottom,
    middle and top of the control window, otherwise at the lock voltage
    alone, which serves the transistor deck's start. With sense and window
    the detector runs take the sense steps and the sense trim is measured
    at the lock voltage; without, the sense decision is only the coarse one
    between the charge steps. The core edges that the detector runs
    recorded come back with them, so the mismatch seeds need not record
    them again.
    """
    from . import dtc, mmd, pump, vco

    ledger = ledger or Ledger()
    workdir = Path(workdir)
    vtunes = np.linspace(WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN, 7)
    params = ModelParameters(corner=corner.name, vdd=corner.vdd, res_scale=corner.res_scale,
                             cap_scale=corner.cap_scale, band=band, v0=corner.vdd / 2)

    with ledger.part("lock_band_curve"):
        table = np.asarray(vco.characterise(corner, [band], vtunes, workdir=workdir / "vco"), dtype=float)
    params = replace(params, **fit_oscillator(vtunes, table.reshape(-1) * 1e9, corner.vdd / 2))

    with ledger.part("delay_line"):
        table, limit = dtc.loop_table(corner, workdir / "dtc")
    codes = np.array(sorted(table))
    params = replace(params, code_limit=limit, **fit_delay_line(codes, np.array([table[c] for c in codes]) * 1e-12))

    vlock = params.tuning_voltage(freq)
    vouts = window_points(corner) if window else (vlock,)
    with ledger.part("detector"):
        currents = pump.pump_currents(corner, workdir / "pump", params.icp_code, vouts)
        transfers, edges = detector_transfers(corner, workdir / "pfd", params.icp_code, vouts,
                                              sense=window and sense)
    points = detector_points(vouts, currents, transfers)
    if window:
        params = with_detector(params, points)
    else:
        params = replace(params, **{name: getattr(points[0], name) for name in DETECTOR_FIELDS})

    with ledger.part("divider_delay"):
        params = replace(params, div_delay=float(mmd.clock_to_div_delay(corner, freq / 1e9, workdir / "mmd")))

    at_lock = params.detector_at(vlock)
    gain = params.detector_gain_at(vlock) * 1e3
    charge = (at_lock["reset_up"] * at_lock["i_up"] - at_lock["reset_dn"] * at_lock["i_dn"]) * 1e15
    # core_transfer's errors are positive with div behind ref_d, the model's with div ahead
    detector = {"detector_gain_fc_per_ps": gain, "detector_balance_ps": charge / gain,
                "pump_idle_na": float(transfers[len(transfers) // 2]["idle_na"])}
    if not window:
        return params, detector, edges

    names = ("bottom", "middle", "top")
    for name, point, transfer in zip(names, points, transfers):
        detector.update({f"detector_gain_{name}_fc_per_ps": transfer["gain_fc_per_ps"],
                         f"detector_balance_{name}_ps": -transfer["offset_ps"],
                         f"detector_vtune_{name}_v": point.vtune})
        if sense:
            detector[f"sense_decision_{name}_ps"] = -transfer["decision_ps"]
    if not sense:
        return params, detector, edges

    # the sense flop decides at code 16 where core_transfer found it, and moves by the mean step
    # of the trim's skew per code
    with ledger.part("sense_trim"):
        skews = pump.trim_skews(corner, workdir / "trim", params.icp_code, vlock)
    decision = at_lock["sense_offset"] * 1e12
    trim = pump.trim_figures(-decision, -charge / gain, skews["skews_ps"])
    step = (trim["range_below_ps"] + trim["range_above_ps"]) / ((1 << pump.TRIM_BITS) - 1)
    params = replace(params, trim_step=step * 1e-12)
    detector.update({"trim_step_max_ps": trim["largest_step_ps"], "trim_step_min_ps": trim["smallest_step_ps"],
                     "trim_range_below_ps": trim["range_below_ps"], "trim_range_above_ps": trim["range_above_ps"],
                     "trim_glitch_v": skews["glitch_v"], "sense_decision_ps": decision,
                     "trim_untrimmed_ps": trim["untrimmed_ps"], "trim_best_code": trim["best_code"],
                     "trim_residual_ps": trim["trimmed_ps"]})
    return params, detector, edges


# the deck

@dataclass
class Run:
    """One model run: channel, start state and length.

    A cold run boots the registers a user writes and sets enable alone, so
    lz_ctrl runs its whole sequence from reset with the filter preset at
    vstart. Otherwise the start field enters acquire with band (params.band
    unless given), acc0, the gain and the trim code loaded from registers.
    writes holds (reference cycle, address, data) of register writes while
    the loop runs, cycle 0 being the first reference edge, and the address
    then returns to read_address, or to read_after once the first timed
    write has been made where that is given.
    """
    nint: int = 10
    frac: int = 1
    modulus: int = 5
    gain: float = None
    acc0: int = 0
    step_ps: float = 20.0
    vstart: float = None
    length: float = 600e-9
    lms: bool = False
    cold: bool = False
    mu: int = 2
    band: int = None
    trim: int = None
    writes: tuple = ()
    read_address: int = None
    # drift.Drift: slow integrator, drift ramps and their records; start_locked enters locked from registers
    drift: object = None
    start_locked: bool = False
    read_after: int = None

    @property
    def freq(self):
        return FREF * (self.nint + self.frac / self.modulus)


# the step ceiling of the transient, which lz_phase's dmax must equal (the tran step caps it)
STEP_CEILING = 200e-12
T_RESET = 2e-9
T_BOOT = 4e-9
BOOT_PERIOD = 2e-9
T_START = 40e-9
GAIN_ADDRESS = 6
REFERENCE_DELAY = 0.7e-12
STATUS_ADDRESS = 5


def register_writes(params, run, gain_word):
    """(address, data) of the boot, the control register last."""
    divide = run.nint | (run.frac << 4) | (run.modulus << 8)
    if run.cold:
        return [(1, divide), (3, params.icp_code), (4, run.mu), (8, gain_word), (9, params.code_limit),
                (0, 1 | (int(run.lms) << 4))]
    band = params.band if run.band is None else run.band
    writes = [(1, divide), (2, band), (3, params.icp_code), (8, gain_word), (9, params.code_limit),
              (10, run.acc0)]
    if run.trim is not None:
        writes.append((11, run.trim))
    state = 2 if run.start_locked else 1
    return writes + [(0, 1 | 2 | (state << 2) | (int(run.lms) << 4) | (1 << 5))]


def boot_vectors(params, run, gain_word):
    """Register writes on a fast boot clock ahead of the reference, for d_source.

    The address then stays at the gain register, so rdata carries G for the
    rest of the run, unless the run reads another. Writes while the loop
    runs are clocked by the reference alone: each holds its address, data
    and write from the falling reference edge before its rising edge to the
    falling edge after it, and the boot clock stays low.
    """
    writes = register_writes(params, run, gain_word)
    read = GAIN_ADDRESS if run.read_address is None else run.read_address
    # the control write comes one reference period ahead of the first reference edge
    first = T_START - BOOT_PERIOD * len(writes)
    if first < T_BOOT:
        raise ValueError("boot writes overlap the reset")

    def line(time, clk, rst_n, addr, data, write, hold):
        bits = [clk, rst_n] + [(addr >> k) & 1 for k in range(3, -1, -1)] \
            + [(data >> k) & 1 for k in range(15, -1, -1)] + [write, hold]
        return f"{time:.6e} " + " ".join(f"{b}s" for b in bits)

    # Verilator runs the asynchronous reset on a falling edge of rst_n only, so rst_n starts high
    lines = [line(0.0, 0, 1, 0, 0, 0, 1), line(0.25 * T_RESET, 0, 0, 0, 0, 0, 1),
             line(T_RESET, 0, 1, 0, 0, 0, 1)]
    for k, (addr, data) in enumerate(writes):
        t = first + k * BOOT_PERIOD
        lines.append(line(t - 0.5 * BOOT_PERIOD, 0, 1, addr, data, 1, 1))
        lines.append(line(t, 1, 1, addr, data, 1, 1))
        lines.append(line(t + 0.25 * BOOT_PERIOD, 0, 1, addr, data, 1, 1))
    lines.append(line(T_START - 0.6 * BOOT_PERIOD, 0, 1, read, 0, 0, 1))
    lines.append(line(T_START - 0.1 * BOOT_PERIOD, 0, 1, read, 0, 0, 0))

    # timed writes
    cycles = [cycle for cycle, _, _ in run.writes]
    if any(not isinstance(cycle, int) or cycle < 1 for cycle in cycles) \
            or any(later - cycle < 2 for cycle, later in zip(cycles, cycles[1:])):
        raise ValueError("timed writes need reference cycles from 1 up, in order and two or more apart")
    after = read if run.read_after is None else run.read_after
    for cycle, addr, data in run.writes:
        edge = T_START + cycle * TREF
        lines.append(line(edge - 0.5 * TREF, 0, 1, addr, data, 1, 0))
        lines.append(line(edge + 0.5 * TREF, 0, 1, after, 0, 0, 0))
    return "\n".join(lines) + "\n"


def reference_vectors(stop):
    """Edges of the reference clock that runs lz_ctrl, for d_source, up to stop.

    A pulse source would put four breakpoints into every reference period,
    after each of which ngspice regrows the step from a tenth of the last
    one. The clock is digital instead, because lz_phase times ref_d from
    the time itself and needs no reference input. Each edge comes
    REFERENCE_DELAY after the ideal one, where the 1 ps edge of the
    former source crossed half the supply and adc_bridge added its 1 ps.
    """
    cycles = np.arange(int(math.ceil((stop - T_START) / TREF)) + 1)
    rising = T_START + cycles * TREF + REFERENCE_DELAY
    times = np.column_stack([rising, rising + 0.5 * TREF]).reshape(-1)
    lines = ["0.0 0s"] + [f"{time:.15e} {'1s' if k % 2 == 0 else '0s'}" for k, time in enumerate(times)]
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
    band = params.band if run.band is None else run.band
    rate = float(params.band_frequency(band, vstart[2])) / run.nint
    code = dtc_code(gain_word, run.modulus, run.acc0, params.code_limit)
    lead = float(params.dtc_delay(code)) - run.step_ps * 1e-12
    return 1 - rate * lead + FREF * params.div_delay


def end_probe(stop):
    """Time of the end measurements, 1 ps before stop and rounded down to six significant digits.

    ngspice reads the time of a meas in .control to six digits, so a run
    longer than about 10 us would put 1 ps before stop onto stop itself,
    which can lie past the last time point.
    """
    step = 10.0 ** (math.floor(math.log10(stop)) - 5)
    return math.floor((stop - 1e-12) / step) * step


def detector_line(params):
    """The three detector points as lz_phase parameters."""
    points = params.window_detector()
    values = [f"det_v{k}={point.vtune:.6f}" for k, point in enumerate(points)]
    for name in DETECTOR_FIELDS:
        values += [f"{name}{k}={getattr(point, name):.9e}" for k, point in enumerate(points)]
    return "\n+ ".join(" ".join(values[k:k + 6]) for k in range(0, len(values), 6))


def deck(params, run, directory):
    directory = Path(directory)
    gain = ideal_gain(params, run.freq, run.modulus) if run.gain is None else run.gain
    gain_word = gain_register(gain)
    vstart = start_voltages(params, run)
    (directory / "boot.txt").write_text(boot_vectors(params, run, gain_word))
    (directory / "reference.txt").write_text(reference_vectors(T_START + run.length))
    filt = params.filter
    stop = T_START + run.length
    data_nodes = " ".join(f"w{k}" for k in range(15, -1, -1))
    code_analog = " ".join(f"vc{k}" for k in range(9))
    band_analog = " ".join(f"vb{k}" for k in range(BAND_BITS))
    trim_analog = " ".join(f"vt{k}" for k in range(5))
    table = [f"f_low{k}={low:.9e} f_high{k}={high:.9e}"
             for k, (low, high) in enumerate(zip(params.band_low, params.band_high))]
    table = "\n".join("+ " + " ".join(table[k:k + 4]) for k in range(0, BANDS, 4))
    recorded = ["refd_dig", "div_dig", "early", "r2", "r1", "r0"]
    dtc_corrections = " ".join([f"dtc_seg{k}={value:.6e}" for k, value in enumerate(params.dtc_segments)]
                               + [f"dtc_bit{k}={value:.6e}" for k, value in enumerate(params.dtc_bits)])
    if run.cold:
        recorded += [node for node in CONTROL_NODES if node[0] in "sbt"] + RDATA_NODES
    elif run.drift is not None:
        recorded += ["s2", "s1", "s0"]
    if run.drift is None:
        slow = f"vslow vslow 0 {params.vdd / 2:.6f}\nvtdrift tdrift 0 0\nvsdrift sdrift 0 0"
        slow_control = ""
    else:
        slow, slow_control = run.drift.netlist(params, stop), run.drift.control(stop)
    slow_line = "" if params.slow is None else "\n+ " + params.slow.model_line()
    return f"""lizendo behavioural loop {run.freq / 1e9:.3f} GHz
.param vdd={params.vdd} res_scale={params.res_scale} cap_scale={params.cap_scale}

* register boot, reference and hold
aboot [clk_boot rst_n a3 a2 a1 a0 {data_nodes} write hold] boot
.model boot d_source input_file="boot.txt"
aref [ref_dig] reference
.model reference d_source input_file="reference.txt"
aclk [clk_boot ref_dig] clk dor

* lz_ctrl
actrl [clk rst_n a3 a2 a1 a0 {data_nodes} write early div_dig]
+ [{" ".join(cosim_outputs())}] cosim
.model cosim d_cosim simulation="{COSIM}" delay=1e-12

* divider retiming on its own output
aret2 m2 div_dig null null r2 null dff
aret1 m1 div_dig null null r1 null dff
aret0 m0 div_dig null null r0 null dff
adr2 [r2] [vr2] dacfast
adr1 [r1] [vr1] dacfast
adr0 [r0] [vr0] dacfast
{chr(10).join(f"adc{k} [c{k}] [vc{k}] dacfast" for k in range(9))}
{chr(10).join(f"adb{k} [b{k}] [vb{k}] dacfast" for k in range(BAND_BITS))}
{chr(10).join(f"adt{k} [t{k}] [vt{k}] dacfast" for k in range(5))}

* oscillator, band table, divider, delay line, phase detector, pump and sense clock
Nphase vtune vr0 vr1 vr2 {code_analog} {band_analog} {trim_analog} pumpon vctrl div refd sclk freq
+ vslow tdrift sdrift phase
.model phase lz_phase f0={params.f0:.9e} v0={params.v0}
+ k1={params.kvco:.9e} k2={params.k2:.9e} k3={params.k3:.9e} fref={FREF:.6e} tstart={T_START:.6e}
+ band0={params.band} window_low={params.window[0]:.6f} window_high={params.window[1]:.6f}
{table}
+ {detector_line(params)} trim_step={params.trim_step:.6e}
+ phase0={start_phase(params, run, gain_word, vstart):.12f} div_delay={params.div_delay:.6e}
+ dtc_offset={params.dtc_offset:.6e} dtc_step={params.dtc_step:.6e} dtc_bow={params.dtc_bow:.6e}
+ dtc_skew={params.dtc_skew:.6e} {dtc_corrections}{slow_line}
Rdiv div 0 1meg
Rrefd refd 0 1meg
Rsclk sclk 0 1meg
Rfreq freq 0 1meg
adiv [div] [div_dig] sense
arefd [refd] [refd_dig] sense
asclk [sclk] [sclk_dig] sense

* pump held off by preset and by the boot hold, sense flop
aclear [preset hold] clear dor
apumpon [clear] [pumpon] dacinvert
aearly div_dig sclk_dig null null early earlyb dff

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

* slow input and drift
{slow}

.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.model dacfast dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
.model daclevel dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
.model dacinvert dac_bridge out_low=1 out_high=0 t_rise=1e-12 t_fall=1e-12
.model dff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model dor d_or rise_delay=1e-12 fall_delay=1e-12

.control
save vctrl n2 vtune freq{"" if run.drift is None else " vslow tdrift sdrift"}
tran {STEP_CEILING * 1e12:g}p {stop:.6e} uic
meas tran vctrl_end find v(vctrl) at={end_probe(stop):.9e}
meas tran n2_end find v(n2) at={end_probe(stop):.9e}
meas tran vtune_end find v(vtune) at={end_probe(stop):.9e}
meas tran freq_end find v(freq) at={end_probe(stop):.9e}
let points = length(time)
print points
{slow_control}eprvcd {" ".join(recorded)} > edges.vcd
.endc
.end
"""


# measurements

def read_changes(path):
    """Value changes of every one-bit signal in a VCD file: {name: [(time in s, value), ...]}.

    Values are the characters 0, 1, x or z. Those given before the first
    time stamp carry the time None.
    """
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
    changes = {name: [] for name in names.values()}
    time = None
    for token in body.split():
        if token.startswith("#"):
            try:
                stamp = int(token[1:]) * tick
            except ValueError:
                raise MeasurementError(f"{path}: bad time {token}")
            if time is not None and stamp < time:
                raise MeasurementError(f"{path}: time {token} runs backwards")
            time = stamp
        elif token[0] in "01xzXZ" and token[1:] in names:
            changes[names[token[1:]]].append((time, token[0].lower()))
    return changes


def read_vcd(path):
    """Rising-edge times (s) of every signal in a VCD file, by signal name."""
    return rising_edges(read_changes(path))


def rising_edges(changes):
    """Rising-edge times (s) of every signal of read_changes, by signal name."""
    edges = {}
    for name, changes in changes.items():
        times, previous = [], None
        for time, value in changes:
            if value == "1" and previous == "0" and time is not None:
                times.append(time)
            previous = value
        edges[name] = np.array(times)
    return edges


def bus_values(changes, names):
    """(time, value) of the bus whose bits are names, msb first, at every time any bit changes.

    Bits changing at one time stamp give one value. A value with a bit that
    is neither 0 nor 1 is None. Times before the first stamp count as 0.
    """
    missing = [name for name in names if name not in changes]
    if missing:
        raise MeasurementError(f"no signal {', '.join(missing)}")
    events = sorted({0.0 if time is None else time for name in names for time, _ in changes[name]})
    bits = {name: None for name in names}
    pending = {name: iter(changes[name]) for name in names}
    heads = {name: next(pending[name], None) for name in names}
    values = []
    for when in events:
        for name in names:
            while heads[name] is not None and (0.0 if heads[name][0] is None else heads[name][0]) <= when:
                bits[name] = heads[name][1]
                heads[name] = next(pending[name], None)
        if all(bits[name] in ("0", "1") for name in names):
            value = int("".join(bits[name] for name in names), 2)
        else:
            value = None
        if not values or values[-1][1] != value:
            values.append((when, value))
    return values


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


def state_timeline(states, stop):
    """Time to locked and the time spent in each state on the way there.

    states holds (time, code) of the sequencer state in time order, as
    bus_values gives it, and must begin in reset. The cold start begins
    where the state first leaves reset. Raises unless the state reaches
    locked and stays there until stop.
    """
    if not states:
        raise MeasurementError("no state values")
    times = [time for time, _ in states]
    if not all(math.isfinite(t) for t in times) or any(b < a for a, b in zip(times, times[1:])):
        raise MeasurementError("state times are not finite and in order")
    if times[-1] > stop:
        raise MeasurementError(f"a state change at {times[-1]:.4g} s lies after the stop at {stop:.4g} s")
    known = [k for k, (_, code) in enumerate(states) if code is not None]
    if not known:
        raise MeasurementError("the state is never known")
    states = states[known[0]:]
    if any(code is None for _, code in states):
        raise MeasurementError("the state turns unknown after reset")
    if any(not 0 <= code < len(STATES) for _, code in states):
        raise MeasurementError("a state code is outside 0..7")
    if states[0][1] != 0:
        raise MeasurementError(f"the first known state is {STATES[states[0][1]]}, not reset")
    if len(states) == 1:
        raise MeasurementError("the state never leaves reset")

    start = states[1][0]
    visited = " > ".join(STATES[code] for _, code in states)
    arrivals = [k for k, (_, code) in enumerate(states) if code == LOCKED]
    if not arrivals:
        raise MeasurementError(f"the state never reached locked: {visited}")
    arrival = arrivals[0]
    if arrival != len(states) - 1:
        raise MeasurementError(f"the state left locked at {states[arrival + 1][0] * 1e6:.3f} us: {visited}")
    durations = {}
    for (begin, code), (end, _) in zip(states[1:arrival], states[2:arrival + 1]):
        durations[STATES[code]] = durations.get(STATES[code], 0.0) + end - begin
    return {"start": start, "locked": states[arrival][0] - start, "durations": durations,
            "changes": [(time - start, STATES[code]) for time, code in states[1:]]}


def gain_settling(gains, ideal, stop, tolerance=GAIN_TOLERANCE):
    """Time from which G stays within tolerance of ideal until stop, or None if it ends outside.

    gains holds (time, register word) in time order; the word has GAIN_BITS
    fractional bits.
    """
    if not gains or not ideal > 0:
        raise MeasurementError("no gain values, or no ideal gain")
    if any(word is None for _, word in gains[1:]) or gains[-1][1] is None:
        raise MeasurementError("the gain register turns unknown")
    if gains[-1][0] > stop:
        raise MeasurementError("a gain value lies after the stop")
    inside = [word is not None and abs(word / 2 ** GAIN_BITS / ideal - 1) <= tolerance for _, word in gains]
    if not inside[-1]:
        return None
    outside = [k for k, good in enumerate(inside) if not good]
    return gains[outside[-1] + 1][0] if outside else gains[0][0]


def channel(freq, modulus=5):
    """nint and frac of a channel on the raster of FREF/modulus."""
    ratio = freq / FREF
    nint = int(math.floor(ratio + 1e-9))
    frac = int(round((ratio - nint) * modulus))
    if frac == modulus:
        nint, frac = nint + 1, 0
    if abs(FREF * (nint + frac / modulus) - freq) > 1e3:
        raise ValueError(f"{freq / 1e9:.6g} GHz is not on the {FREF / modulus / 1e6:g} MHz raster")
    return nint, frac


# runs

RDATA_NODES = [f"rd{k}" for k in range(15, -1, -1)]
CONTROL_NODES = ["track_dig", "s2", "s1", "s0", "enable", "preset"] + [f"b{k}" for k in range(5, -1, -1)] \
    + [f"m{k}" for k in range(2, -1, -1)] + [f"c{k}" for k in range(8, -1, -1)] + ["i1", "i0"] \
    + [f"t{k}" for k in range(4, -1, -1)]
COSIM_PORTS = {("dout", 31): CONTROL_NODES, ("rdata", 16): RDATA_NODES}


def cosim_outputs(build=None):
    """Output nodes of lz_cosim in the port order of the library.

    vlnggen orders the ports its own way, so the order is taken from the
    outputs.h it generates. Its shim tests output bit i with a 32-bit
    (1 << i), so a port wider than 32 bits is refused.
    """
    header = Path(build or BUILD) / "cosim" / "lz_cosim_obj_dir" / "outputs.h"
    if not header.exists():
        raise spice.SimulationError(f"{header} was not written; run make model")
    ports = re.findall(r"VL_DATA\(\s*(\d*)\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)", header.read_text())
    nodes = []
    for size, name, msb, lsb in ports:
        width = int(msb) - int(lsb) + 1
        if (name, width) not in COSIM_PORTS:
            raise spice.SimulationError(f"lz_cosim output {name}[{msb}:{lsb}] is not one the deck knows")
        nodes += COSIM_PORTS[name, width]
    if sorted(nodes) != sorted(RDATA_NODES + CONTROL_NODES):
        raise spice.SimulationError(f"lz_cosim outputs in {header} do not carry every lz_ctrl output once")
    return nodes


def check_build():
    missing = [str(path) for path in (OSDI, COSIM) if not path.exists()]
    if missing:
        raise spice.SimulationError(f"model not built ({', '.join(missing)}); run make model")


def build():
    """make model from the repository root; raises with make's output on failure."""
    result = subprocess.run(["make", "-C", str(ROOT), "model", f"BUILD={BUILD}"],
                            capture_output=True, text=True)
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


def residue_windows(timeline, stop):
    """Spans (s) over which the residue is read: the end of the last calibration and the end of the run.

    The first holds the RESIDUE_CYCLES before calibrate last ends, with the
    codes that G gives. The second holds the last RESIDUE_CYCLES of the
    run, which must come TABLE_CYCLES or more after locked so that the
    code table has settled.
    """
    span = RESIDUE_CYCLES * TREF
    start, changes = timeline["start"], timeline["changes"]
    stays = [k for k, (_, name) in enumerate(changes[:-1]) if name == "calibrate"]
    if not stays:
        raise MeasurementError("the sequence never calibrated")
    begin, end = changes[stays[-1]][0], changes[stays[-1] + 1][0]
    if end - begin < span:
        raise MeasurementError("the last calibration is shorter than the residue window")
    held = (stop - start - timeline["locked"]) / TREF
    if held < TABLE_CYCLES + RESIDUE_CYCLES:
        raise MeasurementError(f"locked {held:.0f} cycles before the stop, the code table and the residue "
                               f"need {TABLE_CYCLES + RESIDUE_CYCLES}")
    return (start + end - span, start + end), (stop - span, stop)


def cold_start(params, directory, freq, modulus=5, start_gain=None, mu=2, length=None):
    """lz_ctrl's whole sequence from reset, booted as a user boots it, LMS on.

    The filter is preset at vmid. start_gain is the gain register's start
    value (DTC steps per accumulator unit), the ideal gain unless given.
    Times are from the clock edge at which enable is written; the cold
    start time is the later of reaching locked and G settling within 2 %
    of the gain that fits the delay line at the channel (fitted_gain), and
    None where G ends outside. Raises unless the state reaches locked and holds it. A
    fractional channel also gives the residue at the phase detector after
    calibration and after the code table has settled (residue_windows), or
    residue_missing says why it could not be read. The run lasts as long
    as the sequence needs unless length is given.
    """
    check_build()
    nint, frac = channel(freq, modulus)
    if length is None:
        length = COLD_START_INTEGER if frac == 0 else COLD_START_FRACTIONAL
    ideal = ideal_gain(params, freq, modulus) if frac == 0 else fitted_gain(params, freq, modulus, frac)
    run = Run(nint=nint, frac=frac, modulus=modulus, gain=ideal if start_gain is None else start_gain,
              vstart=params.vdd / 2, length=length, lms=True, cold=True, mu=mu)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    stop = T_START + length
    _, _, cpu = spice.run(deck(params, run, directory), directory, "cold_start",
                          expect=["vctrl_end", "points"], extra_osdi=[OSDI])
    result = read_cold_start(params, directory / "edges.vcd", freq, modulus, stop)
    result.update({"cpu_s": cpu, "cpu_s_per_us": cpu / (stop * 1e6), "run_us": length * 1e6})
    return result


def read_cold_start(params, path, freq, modulus, stop):
    """The figures of cold_start from the edges.vcd of a cold run with G on rdata, up to stop.

    A longer run, such as a sweep whose first channel is a cold start, is
    read as if it had ended at stop.
    """
    nint, frac = channel(freq, modulus)
    ideal = ideal_gain(params, freq, modulus) if frac == 0 else fitted_gain(params, freq, modulus, frac)
    whole = read_changes(path)
    changes = {name: [(time, value) for time, value in values if time is None or time < stop]
               for name, values in whole.items()}
    timeline = state_timeline(bus_values(changes, ["s2", "s1", "s0"]), stop)
    gains = bus_values(changes, RDATA_NODES)
    band = bus_values(changes, [f"b{k}" for k in range(BAND_BITS - 1, -1, -1)])[-1][1]
    trim = bus_values(changes, [f"t{k}" for k in range(4, -1, -1)])[-1][1]
    settled = gain_settling(gains, ideal, stop)
    start, locked = timeline["start"], timeline["locked"]
    gain = gains[-1][1] / 2 ** GAIN_BITS
    # a residue that cannot be read leaves its figure out, and the cold start keeps its own
    residues = {"residue_calibrated_pp_ps": None, "residue_table_pp_ps": None, "residue_missing": None}
    if frac != 0:
        try:
            windows = residue_windows(timeline, stop)
            edges = rising_edges(whole)
            for key, (begin, end) in zip(residues, windows):
                errors = sample_errors(edges["refd_dig"], edges["div_dig"], begin, end)
                residues[key] = residue_peak_to_peak(errors, modulus)
        except MeasurementError as error:
            residues = {"residue_calibrated_pp_ps": None, "residue_table_pp_ps": None, "residue_missing": str(error)}
    return {
        **residues,
        "locked_us": locked * 1e6,
        "coldstart_us": None if settled is None else max(locked, settled - start) * 1e6,
        "state_us": {name: value * 1e6 for name, value in timeline["durations"].items()},
        "changes_us": [(time * 1e6, name) for time, name in timeline["changes"]],
        "gain": gain,
        "gains_us": [((time - start) * 1e6, word) for time, word in gains],
        "ideal_gain": ideal,
        "gain_error_pct": 100 * (gain / ideal - 1),
        "line_gain_error_pct": 100 * (gain / ideal_gain(params, freq, modulus) - 1),
        "band": band,
        "trim": trim,
    }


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
    # lock band and detector gain as the tt blocks give them at 5.1 GHz, for which lz_lf is sized
    return ModelParameters(corner=name, vdd=vdd, res_scale=res_scale, cap_scale=cap_scale,
                           v0=vdd / 2, kvco=2.09e9, i_up=icp, i_dn=icp, pd_gain=1.22)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m lizendo.model")
    parser.add_argument("what", choices=["lock", "r1", "filter", "coldstart"])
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
    if args.what == "coldstart":
        result = cold_start(params, workdir / "cold_start", 5.1e9)
        for time, name in result["changes_us"]:
            print(f"{name} at {time:.3f} us")
        for key in ("locked_us", "coldstart_us", "gain", "ideal_gain", "gain_error_pct", "band", "trim",
                    "cpu_s", "cpu_s_per_us"):
            value = result[key]
            print(f"{key} = {'none' if value is None else format(value, '.6g')}")
        return 0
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
