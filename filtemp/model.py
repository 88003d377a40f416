"""Model of the reading: VPTAT/VREF from the terms that block runs give at one corner.

The Kuijk core forces node b to node a plus the error amplifier's offset Vos, so each
branch carries I2 = (dVbe + Vos)/R3 and

    vref_core = Vbe1 + Vos + K (dVbe + Vos),          K = R1b/R3
    ptat_core = G (dVbe + Vos) (1 + I1/I2) / 2,       G = m RL/R3, m the copy ratio
    I1/I2     = (vref_core - Vbe1) / (vref_core - Vbe1 - Vos)

The curvature stage takes a current Ix from ptat_core, which loses RL Ix of the value above,
RL being ptat_core over the copy's current in the bare loop. Its npn13G2 has its base on
the scaler's divider, Vb = f vref_core, and its emitter on Re:

    Ix Re + n VT ln(Ix / Is) = Vb,      n = NF (1 + TNF (T - 27 C))

with Is(T) the junction's saturation current, ln Is = c0 + c1 ln T + c2 / T.

The scaler and the two unity buffers add their gain, offset and end-of-track error:

    VREF  = Gr (Gs vref_core + Os) + Or + Er
    VPTAT = Gp ptat_core + Op + Ep

and the SoC reads T = A r + B with r = VPTAT/VREF, or T = A r + B + C (r - r27)^2 in the
second-order reading, trimmed once at 27 C.

The core loop's operating points at a few temperatures give Vbe1 = V(a), dVbe = V(a) - V(c),
Vos = V(b) - V(a), K, G, and RL from the copy's current; the output path's operating points
give each stage's gain and offset, and the curvature stage's current, base and emitter give
f, Is and Re. Between those temperatures the terms follow their physics: dVbe = (kT/q) times a
line in T (the card's emission coefficient grows linearly with T) plus the hot-end pull of
the collector-substrate leakage, exp(-Eg/kT); Vbe1 the junction law
e0 + e1 T + e2 T ln T + e3 T^2; the resistor ratios, offsets and gains a quadratic, and Re
a line in T through the runs where the stage conducts.
The end-of-track errors come from one transient at the run's temperature and are held
over the range.

Noise is an estimate from .noise: ngspice has no periodic noise analysis, and the sampled
load is in .noise only as the track switch closed onto its capacitor. The reading's noise
is that of VPTAT - r VREF, which keeps the correlated core noise with its sign, from the
spectra of VPTAT, VREF and their difference. The part from 1 Hz to 1 kHz counts whole;
the part above 1 kHz is folded by the 1 MHz sampling into 0 to 500 kHz, of which the
1 kHz bandwidth keeps 1/500.
"""

import math

import numpy as np

from filtemp.measure import KELVIN, TRIM_C, MeasurementError, reading

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
GRID_C = np.arange(-40.0, 125.0 + 0.5, 1.0)
BAND_HZ = (1.0, 1e3)
SAMPLE_HZ = 1e6


def fit(temperatures, values, basis):
    """Least-squares fit of values on basis functions of x = T / 300 K; returns f(t in C)."""
    def columns(t):
        x = (np.asarray(t, float) + KELVIN) / 300.0
        return np.column_stack([f(x) for f in basis])
    coefficients, *_ = np.linalg.lstsq(columns(temperatures), np.asarray(values, float),
                                       rcond=None)
    return lambda t: columns(t) @ coefficients


# The collector-substrate leakage of the npn grows as exp(-Eg/kT) and pulls dVbe at the hot
# end (about 50 uV at 125 C on the typical core); normalised to 1 at 125 C
SILICON_GAP_K = 1.12 / BOLTZMANN_OVER_Q
HOT_X = (125.0 + KELVIN) / 300.0


def leakage(x):
    return np.exp(SILICON_GAP_K / 300.0 * (1 / HOT_X - 1 / x))


# dVbe = (kT/q) (d0 + d1 T) + dL leakage(T): ln 8 times the card's emission coefficient,
# which grows linearly with T, and the leakage's pull
DELTA_VBE = [lambda x: x, lambda x: x * x, leakage]
# Vbe1 at a PTAT current: e0 + e1 T + e2 T ln T + e3 T^2
JUNCTION = [np.ones_like, lambda x: x, lambda x: x * np.log(x), lambda x: x * x]
QUADRATIC = [np.ones_like, lambda x: x, lambda x: x * x]
LINE = [np.ones_like, lambda x: x]
# ln Is of a junction: c0 + c1 ln T + c2 / T
SATURATION = [np.ones_like, np.log, lambda x: 1 / x]

# The npn13G2 card's emission coefficient and its growth with temperature from 27 C
NPN_NF = 1.018
NPN_TNF = 1.5e-4
# The curvature stage counts in Re's fit where it carries at least this much
CONDUCTING_A = 1e-9


def emission(t):
    """The npn13G2 card's emission coefficient at temperatures t in C."""
    return NPN_NF * (1 + NPN_TNF * (np.asarray(t, float) - 27.0))


def thermal_voltage(t):
    return BOLTZMANN_OVER_Q * (np.asarray(t, float) + KELVIN)


class Sink:
    """The curvature stage's current, from its degenerated junction at a few temperatures."""

    def __init__(self, temperatures, base, emitter, current):
        temperatures, base, emitter, current = (np.asarray(x, float)
                                                for x in (temperatures, base, emitter, current))
        if np.any(current <= 0):
            raise MeasurementError("the curvature stage carries no current at some temperature")
        conducting = current >= CONDUCTING_A
        self.off = not np.any(conducting)
        if self.off:
            return
        if np.count_nonzero(conducting) < 2:
            raise MeasurementError("the curvature stage conducts at one temperature only")
        self.re = fit(temperatures[conducting], emitter[conducting] / current[conducting], LINE)
        vbe = base - emitter
        self.log_is = fit(temperatures,
                          np.log(current) - vbe / (emission(temperatures)
                                                   * thermal_voltage(temperatures)),
                          SATURATION)

    def current(self, t, base):
        """Solve Ix Re + n VT ln(Ix / Is) = Vb for Ix at temperatures t, by bisection in ln Ix."""
        t, base = np.broadcast_arrays(np.asarray(t, float), np.asarray(base, float))
        if self.off:
            return np.zeros(t.shape)
        re, log_is = self.re(t), self.log_is(t)
        slope = emission(t) * thermal_voltage(t)
        low = np.full(t.shape, math.log(1e-24))
        high = np.log(base / re)
        for _ in range(200):
            middle = (low + high) / 2
            above = np.exp(middle) * re + slope * (middle - log_is) > base
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return np.exp((low + high) / 2)


def core_terms(row):
    """Terms of the core loop at one temperature from V(a), V(b), V(c), its outputs and the
    copy's current."""
    vref, a, b, c = row["vref_core"], row["a"], row["b"], row["c"]
    branch_ratio = (vref - a) / (vref - b)
    return {
        "vbe1": a,
        "dvbe": a - c,
        "vos": b - a,
        "k": (vref - b) / (b - c),
        "copy_gain": row["ptat_core"] / ((b - c) * (1 + branch_ratio) / 2),
        "rl": row["ptat_core"] / row["copy"],
    }


STAGES = (("scaler", "vref_core", "vref_scaled"), ("vref", "vref_scaled", "vref"),
          ("vptat", "ptat_core", "vptat"))


def stage_terms(low, high, gains=None):
    """Gain and offset of the scaler and both buffers from two operating points.

    With gains given, each offset is taken against that gain at the lower point.
    """
    terms = {}
    for stage, x, y in STAGES:
        gain = (high[y] - low[y]) / (high[x] - low[x]) if gains is None else gains[stage]
        terms[f"{stage}_gain"] = gain
        terms[f"{stage}_offset"] = low[y] - gain * low[x]
    return terms


class Core:
    """The core loop's outputs, continuous in temperature, from its operating points."""

    def __init__(self, rows):
        temperatures = [row["temp"] for row in rows]
        if len(temperatures) < 5 or len(set(temperatures)) != len(temperatures):
            raise MeasurementError(f"the core loop gives too few temperatures: {temperatures}")
        self.temperatures = temperatures
        self.rows = rows
        self.terms = [core_terms(row) for row in rows]
        self.dvbe = fit(temperatures, [c["dvbe"] for c in self.terms], DELTA_VBE)
        self.vbe1 = fit(temperatures, [c["vbe1"] for c in self.terms], JUNCTION)
        self.smooth = {name: fit(temperatures, [c[name] for c in self.terms], QUADRATIC)
                       for name in ("vos", "k", "copy_gain", "rl")}
        self.nbias = fit(temperatures, [row["nbias"] for row in rows], QUADRATIC)

    def outputs(self, t):
        """(vref_core, ptat_core) at temperatures t, the latter without the curvature stage."""
        dvbe, vbe1 = self.dvbe(t), self.vbe1(t)
        vos, k, copy_gain = (self.smooth[name](t) for name in ("vos", "k", "copy_gain"))
        vref_core = vbe1 + vos + k * (dvbe + vos)
        branch_ratio = (vref_core - vbe1) / (vref_core - vbe1 - vos)
        ptat_core = copy_gain * (dvbe + vos) * (1 + branch_ratio) / 2
        return vref_core, ptat_core

    def fit_residual_v(self):
        """Largest difference between the equations and the core loop at its temperatures."""
        vref_core, ptat_core = self.outputs(np.array(self.temperatures))
        return max(max(abs(v - row["vref_core"]), abs(p - row["ptat_core"]))
                   for v, p, row in zip(vref_core, ptat_core, self.rows))


class Model:
    """The reading of one corner or sample, continuous in temperature."""

    def __init__(self, core, path_rows, track, gain_c, offset_c, second_order=None):
        self.core = core
        self.temperatures = core.temperatures
        pairs = []
        for t in self.temperatures:
            pair = {row["step"]: row for row in path_rows if row["temp"] == t}
            if sorted(pair) != [0.0, 0.01]:
                raise MeasurementError(f"the output path lacks its two points at {t} C")
            pairs.append((pair[0.0], pair[0.01]))
        self.terms = [{**c, **stage_terms(*pair)} for c, pair in zip(core.terms, pairs)]
        # A 10 mV step read at reltol 1e-4 gives each gain to a few 0.1%, and a gain and its
        # offset err together. Each stage keeps one gain, the mean over temperature, and its
        # offset against that gain at each temperature: exact at the block runs' levels.
        gains = {stage: float(np.mean([term[f"{stage}_gain"] for term in self.terms]))
                 for stage, _, _ in STAGES}
        stages = [stage_terms(*pair, gains=gains) for pair in pairs]
        self.stage = {name: fit(self.temperatures, [s[name] for s in stages], QUADRATIC)
                      for name in stages[0]}
        lows = [low for low, _ in pairs]
        self.sink = Sink(self.temperatures, [low["bias"] for low in lows],
                         [low["emitter"] for low in lows], [low["sink"] for low in lows])
        self.fraction = fit(self.temperatures, [low["bias"] / low["vref_core"] for low in lows],
                            QUADRATIC)
        self.track = track
        self.gain_c, self.offset_c = gain_c, offset_c
        self.second_order = second_order

    def outputs(self, t):
        """(VREF, VPTAT) at temperatures t, as sampled at the end of track."""
        s = {name: f(t) for name, f in self.stage.items()}
        vref_core, ptat_free = self.core.outputs(t)
        sink = self.sink.current(t, self.fraction(t) * vref_core)
        ptat_core = ptat_free - self.core.smooth["rl"](t) * sink
        vref = s["vref_gain"] * (s["scaler_gain"] * vref_core + s["scaler_offset"]) \
            + s["vref_offset"] + self.track["vref"]
        vptat = s["vptat_gain"] * ptat_core + s["vptat_offset"] + self.track["vptat"]
        return vref, vptat

    def read(self, t, second_order=False):
        """The SoC's untrimmed reading in C at temperatures t, linear or second order."""
        vref, vptat = self.outputs(np.asarray(t, float))
        if not second_order:
            return reading(vptat / vref, self.gain_c, self.offset_c)
        if self.second_order is None:
            raise MeasurementError("the model has no second-order constants")
        return reading(vptat / vref, *self.second_order)

    def trimmed_errors(self, t=GRID_C, second_order=False, trim_c=TRIM_C):
        """Reading error after the one-point trim, at 27 C unless trim_c says otherwise."""
        t = np.asarray(t, float)
        trim = self.read(np.array([trim_c]), second_order)[0] - trim_c
        return self.read(t, second_order) - t - trim


def band_power(frequencies, density):
    """Integral of a density (V^2/Hz) over frequency, trapezoidal in log frequency."""
    f = np.asarray(frequencies, float)
    y = np.asarray(density, float) * f
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(np.log(f))))


def sampled_variance(frequencies, density):
    """Variance in the 1 kHz bandwidth of the 1 MHz sampled output (V^2)."""
    f = np.asarray(frequencies, float)
    density = np.asarray(density, float)
    inside = (f >= BAND_HZ[0]) & (f <= BAND_HZ[1])
    above = f >= BAND_HZ[1]
    fold = (BAND_HZ[1] - BAND_HZ[0]) / (SAMPLE_HZ / 2)
    return band_power(f[inside], density[inside]) + fold * band_power(f[above], density[above])


def reading_density(vptat_nv, vref_nv, difference_nv, ratio):
    """Power densities (V^2/Hz) of VPTAT - r VREF, with the correlation and without it.

    The spectra are amplitude densities (V/sqrt(Hz)) of VPTAT, VREF and VPTAT - VREF.
    """
    sp, sq, sd = (np.asarray(x, float) ** 2 for x in (vptat_nv, vref_nv, difference_nv))
    if not all(np.all(np.isfinite(x)) and np.all(x >= 0) for x in (sp, sq, sd)):
        raise MeasurementError("a noise spectrum is not finite or not positive")
    cross = (sp + sq - sd) / 2
    plain = sp + ratio ** 2 * sq
    correlated = plain - 2 * ratio * cross
    if np.any(correlated < -1e-6 * plain):
        raise MeasurementError("the spectra give a negative reading density")
    return np.maximum(correlated, 0), plain


def reading_noise(frequencies, vptat_nv, vref_nv, difference_nv, vref, vptat, gain_c):
    """Reading noise in C rms with the correlation and without it."""
    correlated, plain = reading_density(vptat_nv, vref_nv, difference_nv, vptat / vref)
    per_volt = gain_c / vref  # C per volt of VPTAT - r VREF
    return (per_volt * math.sqrt(sampled_variance(frequencies, correlated)),
            per_volt * math.sqrt(sampled_variance(frequencies, plain)))
