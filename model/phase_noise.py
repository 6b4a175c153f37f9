"""Phase noise and random jitter of the locked ring, every source as a one-sided timing PSD (s^2/Hz)."""

import dataclasses

import numpy as np
from scipy.optimize import nnls

BAND = (1e4, 2e8)
SKIP_EVERY = 256


class PhaseNoiseError(ValueError):
    """A spectrum or a parameter is missing, garbled or out of range."""


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PhaseNoiseError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise PhaseNoiseError(f"{name} must be positive and finite, not {value}")
    return number


def _not_negative(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise PhaseNoiseError(f"{name} must be finite and not negative")
    return array


def spectrum(frequency, psd, name="spectrum"):
    """A frequency grid rising strictly above zero and a PSD on it, finite and not negative."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        psd = np.asarray(psd, dtype=float)
    except (TypeError, ValueError):
        raise PhaseNoiseError(f"{name} is not numeric") from None
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape != frequency.shape:
        raise PhaseNoiseError(f"{name}: {frequency.shape} frequencies against {psd.shape} values")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PhaseNoiseError(f"{name}: frequencies must be positive and rise strictly")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise PhaseNoiseError(f"{name}: PSD must be finite and not negative")
    return frequency, psd


def grid(band=BAND, points=400):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


# device noise over the cycle

def white_and_flicker(frequency, psd):
    """W and K of S(f) = W + K / f, fitted for the least relative error, both not negative."""
    frequency, psd = spectrum(frequency, psd)
    if np.any(psd <= 0):
        raise PhaseNoiseError("a PSD of zero cannot be fitted on a relative scale")
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), _ = nnls(design, np.ones_like(frequency))
    return float(white), float(flicker)


def cyclostationary(white, flicker):
    """Effective W and K of a noise whose W and K change over the cycle, sampled uniformly in phase.

    White noise adds in power at every instant, so its mean over the cycle counts. Flicker is slow, and
    each device's share is its cycle average in amplitude. Devices are not told apart here, so we take
    the mean amplitude of the sum, (mean sqrt K)^2, which is at least the sum over devices and so a bound.
    """
    white = _not_negative("white PSD", white)
    flicker = _not_negative("flicker coefficient", flicker)
    if white.ndim != 1 or white.size < 1 or white.shape != flicker.shape:
        raise PhaseNoiseError("white and flicker need one value per bias point each")
    return float(white.mean()), float(np.sqrt(flicker).mean() ** 2)


def free_running(frequency, white, flicker):
    """Timing PSD of the free ring from the PSD of its timing drift rate, W + K / f."""
    frequency = np.asarray(frequency, dtype=float)
    return (_not_negative("white", white) + _not_negative("flicker", flicker) / frequency) / (2 * np.pi * frequency) ** 2


def white_fm_dbc(frequency, white, carrier):
    """L(f) of a free oscillator whose timing drifts as white noise of one-sided PSD W: f0^2 W / (2 f^2)."""
    return 10 * np.log10(carrier ** 2 * white / (2 * np.asarray(frequency, dtype=float) ** 2))


# injection, tracking and the skip

def realignment(error, correction):
    """Slope of the correction at the lock point, where it crosses zero rising, nearest zero error.

    error and correction are in one unit, and the pulse leaves error - correction.
    """
    error, correction = np.asarray(error, dtype=float), np.asarray(correction, dtype=float)
    if error.ndim != 1 or error.size < 2 or correction.shape != error.shape:
        raise PhaseNoiseError("error and correction need equal lengths of at least two")
    if not np.all(np.isfinite(error)) or not np.all(np.isfinite(correction)) or np.any(np.diff(error) <= 0):
        raise PhaseNoiseError("error must rise strictly and both must be finite")
    rising = np.nonzero((correction[:-1] <= 0) & (correction[1:] > 0))[0]
    if not rising.size:
        raise PhaseNoiseError("the correction never crosses zero rising, so there is no lock point")
    crossing = error[rising] - correction[rising] * (error[rising + 1] - error[rising]) / (correction[rising + 1] - correction[rising])
    k = rising[np.argmin(np.abs(crossing))]
    slope = (correction[k + 1] - correction[k]) / (error[k + 1] - error[k])
    if not 0 < slope < 2:
        raise PhaseNoiseError(f"realignment factor {slope:.4g} lies outside (0, 2), so the lock point is unstable")
    return float(slope)


def fitted_realignment(phase, correction, period, spread=0.1):
    """Realignment factor from pulses near the lock point, minus the slope of a line through their
    correction against the ring's phase at the pulse (a later ring edge is a slower ring).

    Phases are wrapped about their median first, so a lock point near a period boundary fits as well.
    The line must leave residuals within spread of the corrections' range, since a slip or a pulse
    outside the linear part does not fit a line.
    """
    period = _positive("ring period", period)
    try:
        phase, correction = np.asarray(phase, dtype=float), np.asarray(correction, dtype=float)
    except (TypeError, ValueError):
        raise PhaseNoiseError("phase and correction must be numeric") from None
    if phase.ndim != 1 or phase.size < 3 or correction.shape != phase.shape:
        raise PhaseNoiseError("phase and correction need equal lengths of at least three")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(correction)):
        raise PhaseNoiseError("phase and correction must be finite")
    middle = np.median(phase)
    phase = (phase - middle + period / 2) % period - period / 2
    if np.ptp(phase) < 0.01 * period:
        raise PhaseNoiseError(f"the pulses span {np.ptp(phase) / period:.3g} periods of phase, too little for a slope")
    slope, intercept = np.polyfit(phase, correction, 1)
    residual = correction - (slope * phase + intercept)
    if np.max(np.abs(residual)) > spread * np.ptp(correction):
        raise PhaseNoiseError(f"correction against phase is not a line, a pulse is {np.max(np.abs(residual)) / period:.3g} "
                              "periods off it")
    rho = -float(slope)
    if not 0 < rho < 2:
        raise PhaseNoiseError(f"realignment factor {rho:.4g} lies outside (0, 2), so the lock point is unstable")
    return rho


def _delay(frequency, t_ref):
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * _positive("reference period", t_ref))


def ring_transfer(frequency, rho, t_ref):
    """|H|^2 from the free ring's timing to the locked ring's, (1 - z^-1) / (1 - (1 - rho) z^-1)."""
    z_inverse = _delay(frequency, t_ref)
    return np.abs((1 - z_inverse) / (1 - (1 - rho) * z_inverse)) ** 2


def reference_transfer(frequency, rho, t_ref):
    """|H|^2 from the pulse's timing to the ring's, rho / (1 - (1 - rho) z^-1)."""
    z_inverse = _delay(frequency, t_ref)
    return np.abs(rho / (1 - (1 - rho) * z_inverse)) ** 2


def first_order(frequency, bandwidth):
    """|T|^2 of a closed loop with one pole at its bandwidth."""
    return 1 / (1 + (np.asarray(frequency, dtype=float) / _positive("bandwidth", bandwidth)) ** 2)


def ramp_weight(rho, n):
    """Mean square of the held drift's share over the n ring edges of one reference period.

    Edge j of the period is (1 - rho) e + (j / n) rho e late for a pre-pulse error e.
    """
    share = (1 - rho) + rho * np.arange(1, int(n) + 1) / n
    return float(np.mean(share ** 2))


def sampled_white(frequency, variance, rate):
    """One-sided PSD of independent timing errors, one per sample at the given rate."""
    return np.full(np.shape(frequency), 2 * _not_negative("variance", variance) / _positive("rate", rate))


def period_variance(white, flicker, period, lowest=1.0):
    """Timing variance the free ring gathers over one period, white part exactly, flicker from lowest up."""
    period = _positive("period", period)
    frequency = np.logspace(np.log10(lowest), np.log10(100 / period), 4000)
    flicker_part = np.trapezoid(flicker / frequency / (2 * np.pi * frequency) ** 2 * 4 * np.sin(np.pi * frequency * period) ** 2,
                                frequency)
    return white * period / 2 + float(flicker_part)


# edges of a driven chain

def edge_white(white, window, current):
    """Timing variance of one edge from white current noise on its node over the edge's window.

    The driver's current I charges the node through the edge, so a charge q moves the crossing by q / I.
    """
    return _not_negative("white", white) * _positive("window", window) / (2 * _positive("current", current) ** 2)


def edge_flicker(flicker, window, current):
    """Flicker coefficient of the edge's delay, (window / I)^2 K."""
    return _not_negative("flicker", flicker) * (_positive("window", window) / _positive("current", current)) ** 2


# result

def integrated(frequency, timing_psd, band=BAND):
    """rms jitter (s) of a timing PSD over the band, log-log interpolated onto a fine grid."""
    frequency, timing_psd = spectrum(frequency, timing_psd, "timing PSD")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise PhaseNoiseError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not the band {band}")
    fine = grid(band, 4000)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(timing_psd, floor))))
    return float(np.sqrt(np.trapezoid(values, fine)))


def dbc(timing_psd, carrier):
    """Single-sideband phase noise L(f) in dBc/Hz of a carrier with the given timing PSD."""
    return 10 * np.log10((2 * np.pi * _positive("carrier", carrier)) ** 2 * np.asarray(timing_psd, dtype=float) / 2)


@dataclasses.dataclass(frozen=True)
class Sources:
    """Every source referred to its own point, as measured or given."""

    ring_white: float            # drift rate PSD W of the free ring (1/Hz)
    ring_flicker: float          # drift rate flicker K (1)
    reference_white: float       # timing variance of one pulse edge (s^2)
    reference_flicker: float     # flicker coefficient of the pulse delay (s^2)
    buffer_white: float          # timing variance of one output edge (s^2)
    buffer_flicker: float        # flicker coefficient of the output delay (s^2)
    latch_rms: float             # latch noise in time (s)
    buffer_coupled: tuple = ()   # (frequencies, timing PSD) of the AC-coupled input's slow noise


@dataclasses.dataclass(frozen=True)
class Loop:
    """The locked loop; tracking, when given, is a model.tracking.Tracking and replaces the first-order loop."""

    carrier: float
    t_ref: float
    n: int
    rho: float
    tracking_bandwidth: float
    tracking: object = None


def timing_psd(frequency, sources: Sources, loop: Loop, skew_servo=False):
    """Timing PSD at the output edges for each source, on the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    if not 0 < loop.rho < 2:
        raise PhaseNoiseError(f"realignment factor {loop.rho} lies outside (0, 2)")
    reference_rate = 1 / loop.t_ref
    free = free_running(frequency, sources.ring_white, sources.ring_flicker)
    parts = {
        "ring": ring_transfer(frequency, loop.rho, loop.t_ref) * free,
        "reference": reference_transfer(frequency, loop.rho, loop.t_ref)
        * (sampled_white(frequency, sources.reference_white, reference_rate) + sources.reference_flicker / frequency),
        "buffer": sampled_white(frequency, sources.buffer_white, loop.carrier) + sources.buffer_flicker / frequency,
    }
    if len(sources.buffer_coupled):
        coupled_frequency, coupled = spectrum(*sources.buffer_coupled, name="coupled input")
        parts["buffer"] = parts["buffer"] + np.exp(np.interp(np.log(frequency), np.log(coupled_frequency),
                                                             np.log(np.maximum(coupled, np.finfo(float).tiny))))

    # A decision of +-1 from a detector of gain K_d carries 1 / K_d^2 of noise referred to its input,
    # quantisation included. For Gaussian latch noise sigma alone K_d is sqrt(2/pi) / sigma.
    if loop.tracking is None:
        referred, closed = np.pi / 2 * sources.latch_rms ** 2, first_order(frequency, loop.tracking_bandwidth)
    else:
        referred, closed = 1 / loop.tracking.detector_gain ** 2, np.abs(loop.tracking.latch_to_drift(frequency)) ** 2
    parts["tracking"] = ramp_weight(loop.rho, loop.n) * closed * sampled_white(frequency, referred, reference_rate)
    if skew_servo:
        extra = period_variance(sources.ring_white, sources.ring_flicker, loop.t_ref) / loop.rho ** 2 / SKIP_EVERY
        parts["skip"] = sampled_white(frequency, extra, reference_rate)
    return parts


def jitter(sources: Sources, loop: Loop, band=BAND):
    """rms jitter (s) per source and in total over the band, with the skew servo off and on."""
    frequency = grid(band)
    result = {}
    for servo in (False, True):
        parts = timing_psd(frequency, sources, loop, servo)
        total = sum(parts.values())
        suffix = "_servo_on" if servo else ""
        result[f"total{suffix}"] = integrated(frequency, total, band)
        if not servo:
            result.update({name: integrated(frequency, part, band) for name, part in parts.items()})
        else:
            result["skip"] = integrated(frequency, parts["skip"], band)
    return result
