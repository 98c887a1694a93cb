"""Output current of dayexcite against output voltage, composed from block simulations."""
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# design constants, never read back from a netlist, a layout or the plan
DIODE_UNITS = 2
LOW_UNITS = 2
HIGH_UNITS = 18
RANGE_CURRENT = {"low": 20e-6, "high": 200e-6}

# every polynomial is taken about the compliance reference point
REFERENCE_VOLTAGE = 1.0


class ModelError(ValueError):
    """Block results that the model can't be fitted to or evaluated on."""


@dataclass
class Parameters:
    """Fitted parameters of one corner."""
    corner: str
    supply_v: float
    temperature_c: float
    window: tuple                # compliance window, V
    iref_current: float          # current that enters iref, A
    nmos_gain: float             # one diode-stack sink's current over the iref current
    trim_step: float             # relative change of the diode-stack current per trim code
    unit_ratio: list             # m0, g1, g2, g3 of a live unit's current over a diode unit's
    off_current: list            # k0, k1, k2, k3 of an off unit's current, A
    bias: dict = field(default_factory=dict)     # block bias voltages, V
    noise: dict = field(default_factory=dict)    # range: white A2/Hz, flicker, exponent

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        try:
            values = json.loads(path.read_text())
            parameters = cls(**values)
            parameters.window = tuple(parameters.window)
            parameters.check()
        except (json.JSONDecodeError, UnicodeDecodeError, TypeError) as error:
            raise ModelError(f"{path}: not a parameter file ({error})") from None
        return parameters

    def check(self):
        numbers = [self.supply_v, self.temperature_c, *self.window, self.iref_current,
                   self.nmos_gain, self.trim_step, *self.unit_ratio, *self.off_current]
        if len(self.unit_ratio) != 4 or len(self.off_current) != 4 or len(self.window) != 2:
            raise ModelError(f"{self.corner}: unit_ratio and off_current need four "
                             "coefficients and window two ends")
        if not all(isinstance(n, (int, float)) and math.isfinite(n) for n in numbers):
            raise ModelError(f"{self.corner}: a parameter is not a finite number")
        for range_name, fit in self.noise.items():
            if set(fit) != {"white", "flicker", "exponent"} or not all(
                    isinstance(n, (int, float)) and math.isfinite(n) and n >= 0
                    for n in fit.values()):
                raise ModelError(f"{self.corner}: noise fit of range {range_name!r} needs "
                                 "white, flicker and exponent, each finite and not negative")
        if self.iref_current <= 0 or self.nmos_gain <= 0 or self.unit_ratio[0] <= 0:
            raise ModelError(f"{self.corner}: iref current, NMOS gain and unit ratio must be "
                             "positive")
        if self.trim_step <= 0:
            raise ModelError(f"{self.corner}: trim step {self.trim_step!r} must be positive, "
                             "a higher code sources more")


def _cubic(coefficients, volts):
    x = np.asarray(volts, dtype=float) - REFERENCE_VOLTAGE
    c0, c1, c2, c3 = coefficients
    return c0 + x * (c1 + x * (c2 + x * c3))


# equations

def diode_current(p, code=0):
    """I_D = A_n * I_in * (1 + s * code), the current of each diode-stack unit.

    The trim scales the current into the diode stack, so one code moves both ranges alike.
    """
    return p.nmos_gain * p.iref_current * (1.0 + p.trim_step * code)


def unit_ratio(p, volts):
    """m(V) = m0 * (1 + g1 x + g2 x^2 + g3 x^3), x = V - 1 V.

    g1 is the cascoded unit's output conductance over its current (minus one over its Early
    voltage). g2 and g3 take the bend at the window's ends, where drain leakage at a low
    output and the cascode's knee at a high one set in.
    """
    m0, g1, g2, g3 = p.unit_ratio
    return m0 * _cubic((1.0, g1, g2, g3), volts)


def live_unit_current(p, volts, code=0):
    """I_on(V) = m(V) * I_D."""
    return unit_ratio(p, volts) * diode_current(p, code)


def off_unit_current(p, volts):
    """I_off(V) = k0 + k1 x + k2 x^2 + k3 x^3, the subthreshold and drain leakage of a unit
    whose gate sits at vdd and whose cascode stays on vcp."""
    return _cubic(p.off_current, volts)


def output_current(p, range_name, volts, code=0):
    """I_low = 2 I_on + 18 I_off, and I_high = 20 I_on."""
    if range_name == "low":
        return (LOW_UNITS * live_unit_current(p, volts, code)
                + HIGH_UNITS * off_unit_current(p, volts))
    if range_name == "high":
        return (LOW_UNITS + HIGH_UNITS) * live_unit_current(p, volts, code)
    raise ModelError(f"unknown range {range_name!r}")


def current_noise(p, range_name, frequency):
    """S_i(f) = S_white + S_flicker / f^alpha, in A2/Hz, fitted to a .noise simulation."""
    if range_name not in p.noise:
        raise ModelError(f"{p.corner}: no noise fit for range {range_name!r}")
    fit = p.noise[range_name]
    return fit["white"] + fit["flicker"] / np.asarray(frequency, dtype=float) ** fit["exponent"]


# block results to unit cells

def unit_cell(volts, array_low, array_off, diode_total):
    """Split the array's block results into one unit cell's currents.

    array_low is the array's output with the H gates at vdd (2 live and 18 off units),
    array_off its output with every gate at vdd (20 off units), and diode_total the current
    of the diode stack. We return m(V) = I_on / I_D and I_off(V).
    """
    volts, array_low, array_off = (np.asarray(a, dtype=float)
                                   for a in (volts, array_low, array_off))
    if not (volts.shape == array_low.shape == array_off.shape) or volts.ndim != 1:
        raise ModelError("unit cell: sweeps of unequal length")
    if not diode_total > 0:
        raise ModelError(f"unit cell: diode stack current {diode_total!r} is not positive")
    off = array_off / (LOW_UNITS + HIGH_UNITS)
    live = (array_low - HIGH_UNITS * off) / LOW_UNITS
    return live / (diode_total / DIODE_UNITS), off


# fits

def _fit_cubic(volts, values, name):
    volts, values = np.asarray(volts, dtype=float), np.asarray(values, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape or len(volts) < 8:
        raise ModelError(f"{name}: need two sweeps of equal length, at least 8 points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: non-finite values")
    x = volts - REFERENCE_VOLTAGE
    matrix = np.vander(x, 4, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return [float(c) for c in coefficients]


def fit_unit_ratio(volts, ratio):
    """Return m0, g1, g2, g3 of m(V) by least squares."""
    c0, c1, c2, c3 = _fit_cubic(volts, ratio, "unit ratio")
    if not c0 > 0:
        raise ModelError(f"unit ratio: m0 = {c0!r} is not positive")
    return [c0, c1 / c0, c2 / c0, c3 / c0]


def fit_off_current(volts, current):
    """Return k0 .. k3 of I_off(V) by least squares."""
    return _fit_cubic(volts, current, "off current")


def fit_trim_step(code, diode_zero, diode_trimmed):
    """Return s of I_D(code) = I_D(0) (1 + s code) from the diode-stack current at code 0 and
    at one other code."""
    if not (isinstance(code, (int, float)) and math.isfinite(code) and float(code).is_integer()
            and code != 0):
        raise ModelError(f"trim step: code {code!r} must be a whole number other than 0")
    if not (math.isfinite(diode_zero) and math.isfinite(diode_trimmed) and diode_zero > 0
            and diode_trimmed > 0):
        raise ModelError("trim step: diode currents must be positive and finite")
    return (diode_trimmed / diode_zero - 1.0) / code


def fit_noise(frequency, spectrum):
    """Return white, flicker and exponent of S_i(f) = S_white + S_flicker / f^alpha.

    The kit's flicker noise falls a little faster than 1/f (alpha near 1.1), so alpha is
    fitted too. We fit the logarithm, so every decade counts alike, with both terms kept
    non-negative.
    """
    frequency, spectrum = np.asarray(frequency, dtype=float), np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 4:
        raise ModelError("noise: need two sweeps of equal length, at least 4 points")
    if not (np.all(frequency > 0) and np.all(spectrum > 0) and np.all(np.isfinite(spectrum))):
        raise ModelError("noise: frequencies and densities must be positive and finite")

    def residual(terms):
        white, flicker, exponent = np.exp(terms[0]), np.exp(terms[1]), terms[2]
        return np.log(white + flicker / frequency ** exponent) - np.log(spectrum)

    start = [np.log(spectrum.min()), np.log(spectrum[np.argmin(frequency)]
                                             * frequency.min()), 1.0]
    fit = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 2.0]),
                        x_scale=[1.0, 1.0, 0.1], xtol=1e-12, ftol=1e-12, gtol=1e-12,
                        max_nfev=2000)
    if not fit.success:
        raise ModelError(f"noise: fit did not converge ({fit.message})")
    white, flicker, exponent = np.exp(fit.x[0]), np.exp(fit.x[1]), fit.x[2]
    return {"white": float(white), "flicker": float(flicker), "exponent": float(exponent)}


def agreement_percent(p, range_name, volts, transistor_current):
    """Largest difference between model and transistors over the compliance window, in % of
    the range value."""
    volts = np.asarray(volts, dtype=float)
    transistor_current = np.asarray(transistor_current, dtype=float)
    low, top = p.window
    inside = (volts >= low - 1e-9) & (volts <= top + 1e-9)
    if volts.shape != transistor_current.shape or not inside.any():
        raise ModelError(f"{p.corner}: transistor sweep misses the window {low:g} .. {top:g} V")
    if volts[inside].min() > low + 0.011 or volts[inside].max() < top - 0.011:
        raise ModelError(f"{p.corner}: transistor sweep does not reach both window ends")
    difference = output_current(p, range_name, volts[inside]) - transistor_current[inside]
    return float(np.max(np.abs(difference)) / RANGE_CURRENT[range_name] * 100.0)
