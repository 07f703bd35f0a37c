#!/usr/bin/env python3
# ==============================================================================
# budget.py -- random-jitter budget of the MDLL by source
# ==============================================================================
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so every figure here is an estimate from simulated
# sensitivities and .noise at frozen bias points.

import json
import math
import sys

import numpy as np

GROUPS = ("ring", "bias", "dac", "injection", "detector", "buffer")
GRID = 4000
ALIASES = 4


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------ input checks
def field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise BudgetError(f"{where}: missing {key}")
    return table[key]


def number(table, key, where, positive=True):
    value = field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where}: {key} is not a finite number")
    if positive and value <= 0:
        raise BudgetError(f"{where}: {key} must be positive, got {value}")
    return float(value)


def vector(table, key, where, least=2):
    values = field(table, key, where)
    if not isinstance(values, list) or len(values) < least:
        raise BudgetError(f"{where}: {key} needs a list of at least {least} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{where}: {key} holds a value that is not a finite number")
    return np.asarray(values, dtype=float)


def spectrum(table, where):
    """One-sided PSD from a noise density per root hertz."""
    frequency = vector(table, "frequency", where, 8)
    density = vector(table, "density", where, 8)
    if len(frequency) != len(density):
        raise BudgetError(f"{where}: {len(frequency)} frequencies against {len(density)} densities")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{where}: frequencies must be positive and increasing")
    if np.any(density < 0):
        raise BudgetError(f"{where}: negative noise density")
    return frequency, density ** 2


# ------------------------------------------------------------------ spectra
def interpolate(frequency, psd, at, where):
    """Log-log interpolation; a request outside the sweep is an error."""
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise BudgetError(f"{where}: the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                          f"does not cover {at.min():.3g} to {at.max():.3g} Hz")
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(psd, floor))))


def split(frequency, psd, corner, where):
    """White level at the given frequency, and the excess below it."""
    white = float(interpolate(frequency, psd, [corner], where)[0])

    def colored(at):
        at = np.atleast_1d(np.asarray(at, dtype=float))
        excess = np.zeros(len(at))
        below = at < corner
        excess[below] = np.maximum(interpolate(frequency, psd, at[below], where) - white, 0.0)
        return excess

    return white, colored


# ------------------------------------------------------------------ edge sequences
# Injection replaces every Nth ring edge by the reference's, so ring timing
# errors add up only from the injected edge to edge N-1 of its period and
# then start again from zero.  The detector sees the natural Nth edge, and
# the loop (integral gain K a reference cycle, one cycle of latency) answers
# with a frequency change that moves edge n by n/N of its correction.  The
# jitter is the band's share of the spectrum of the edge sequence.
class Setting:
    def __init__(self, data):
        self.ratio = int(number(data, "ratio", "input"))
        if self.ratio != number(data, "ratio", "input") or self.ratio < 2:
            raise BudgetError("input: ratio must be an integer of at least 2")
        self.period = number(data, "ring_period", "input")
        self.reference = number(data, "reference_period", "input")
        if abs(self.reference / self.period - self.ratio) > 0.05 * self.ratio:
            raise BudgetError("input: reference_period is not ratio times ring_period")
        band = vector(data, "band", "input", 2)
        if len(band) != 2 or not 0 < band[0] < band[1]:
            raise BudgetError("input: band must be two increasing positive frequencies")
        if band[1] > 0.5 / self.reference * (1 + 1e-9):
            raise BudgetError("input: the band reaches past half the reference frequency")
        self.low, self.high = band
        self.gain = number(data, "loop_gain", "input")
        if self.gain >= 1:
            raise BudgetError("input: loop_gain must be below 1")
        self.frequency = np.geomspace(self.low, self.high, GRID)
        mu = self.frequency * self.period
        n = np.arange(self.ratio)
        self.phasor = np.exp(-2j * np.pi * np.outer(mu, n))
        z = np.exp(2j * np.pi * self.frequency * self.reference)
        self.loop = self.gain / z / (1 - (1 - self.gain) / z)

    def integrate(self, psd):
        """Jitter squared in the band from a two-sided edge-sequence PSD in
        s^2 per unit of normalized frequency."""
        return 2 * np.trapezoid(psd, self.frequency * self.period)

    def weights(self, shape):
        return self.phasor @ shape

    def ramp(self):
        n = np.arange(self.ratio)
        return self.weights(n / self.ratio)

    def per_period(self, shape, psd):
        """Edges n of every period moved by shape[n] times a per-period
        sequence of two-sided PSD psd (s^2 per unit of normalized frequency)."""
        return self.integrate(np.abs(self.weights(shape)) ** 2 / self.ratio * psd)

    def phase_disturbance(self, direct, psd):
        """A per-period timing disturbance that moves the edges by direct[n]
        and is also seen by the detector, whose correction ramps over the
        next periods."""
        combined = self.weights(direct) - self.ramp() * self.loop
        return self.integrate(np.abs(combined) ** 2 / self.ratio * psd)

    def walk(self, variance):
        """White timing steps of the given variance each ring cycle, summed
        from the injected edge on.  The natural Nth edge, which carries every
        step, is replaced but is what the detector sees."""
        n = np.arange(self.ratio)
        total = np.zeros(len(self.frequency))
        ramp = self.ramp()
        for step in range(1, self.ratio + 1):
            shape = (n >= step).astype(float)
            combined = self.weights(shape) - ramp * self.loop
            total += np.abs(combined) ** 2
        return self.integrate(variance / self.ratio * total)

    def frequency_noise(self, psd, limit, tail=0.0):
        """Fractional frequency noise of one-sided PSD psd(f), known up to
        limit and taken as tail above it.  Each ring cycle's mean adds to the
        timing from the injected edge on, and the loop corrects what reaches
        the natural Nth edge.  The time-varying accumulation folds the input
        at every multiple of the reference frequency onto the output."""
        ratio = self.ratio
        rate = 1 / self.period
        k = np.arange(1, ratio + 1)
        tails = np.cumsum(self.phasor[:, ::-1], axis=1)[:, ::-1]
        steps = np.concatenate([tails[:, 1:], np.zeros((len(self.frequency), 1))], axis=1)
        steps = steps - (self.ramp() * self.loop)[:, None]
        mu = self.frequency * self.period
        reach = max(int(np.floor(limit / rate)) - 1, 0)
        total = np.zeros(len(self.frequency))
        for shift in range(ratio):
            source = mu - shift / ratio
            gain = np.abs((np.exp(2j * np.pi * np.outer(source, k)) * steps).sum(axis=1)) ** 2
            f = source * rate
            cycle = np.zeros(len(f))
            for alias in range(-reach, reach + 1):
                at = np.abs(f + alias * rate)
                cycle += psd(at) / 2 * np.sinc(at / rate) ** 2
            beyond = 2 / (np.pi ** 2 * (reach + 0.5))
            cycle = rate * (cycle + tail / 2 * beyond)
            total += gain * cycle
        return self.integrate(self.period ** 2 / ratio ** 2 * total)

    def sampled(self, white_variance, colored, rate):
        """Two-sided PSD of a timing error sampled once per event at rate,
        from a white per-event variance and a colored one-sided PSD."""
        total = np.full(len(self.frequency), white_variance)
        for alias in range(-ALIASES, ALIASES + 1):
            f = np.abs(self.frequency + alias * rate)
            total += rate * colored(f) / 2
        return total


# ------------------------------------------------------------------ sources
def ring(data, setting):
    """Ring devices through the ISF.  White current noise adds a random
    timing step to every cycle, from the ISF and the noise at each phase.
    The excess at low frequency moves the frequency.  Inside a transition
    one set of devices conducts, so that part adds coherently over each
    stretch of the cycle where the ISF keeps one sign, and stretches add as
    powers."""
    nodes = field(data, "ring", "input")
    if not isinstance(nodes, dict) or not nodes:
        raise BudgetError("input: ring holds no nodes")
    period = setting.period
    grid = (np.arange(720) + 0.5) / 720
    step_variance = 0.0
    stretches = []
    for name, node in nodes.items():
        where = f"ring {name}"
        isf_phase = vector(node, "isf_phase", where, 20)
        isf = vector(node, "isf", where, 20)
        if len(isf_phase) != len(isf):
            raise BudgetError(f"{where}: isf and isf_phase differ in length")
        if np.any(isf_phase < 0) or np.any(isf_phase >= 1) or np.any(np.diff(isf_phase) < 0):
            raise BudgetError(f"{where}: isf_phase must be sorted in [0, 1)")
        noise_phase = vector(node, "noise_phase", where, 4)
        spectra = field(node, "noise", where)
        if not isinstance(spectra, list) or len(spectra) != len(noise_phase):
            raise BudgetError(f"{where}: one noise spectrum is needed at each noise_phase")
        if np.any(noise_phase < 0) or np.any(noise_phase >= 1) or np.any(np.diff(noise_phase) <= 0):
            raise BudgetError(f"{where}: noise_phase must be increasing in [0, 1)")
        h = np.interp(grid, isf_phase, isf, period=1.0)

        whites = []
        excesses = []
        for index, table in enumerate(spectra):
            label = f"{where} phase {index}"
            frequency, psd = spectrum(table, label)
            white, excess = split(frequency, psd, 0.5 / period, label)
            whites.append(white)
            excesses.append(excess)
        white = np.interp(grid, noise_phase, whites, period=1.0)
        step_variance += np.mean(h ** 2 * white / 2) * period

        # phase weights of each stretch, through the same interpolation
        spread = np.array([np.interp(grid, noise_phase, np.eye(len(noise_phase))[index], period=1.0)
                           for index in range(len(noise_phase))]).T
        for mask in (h > 0, h < 0):
            if np.any(mask):
                stretches.append(((np.abs(h) * mask) @ spread / len(grid), excesses))

    def fractional(f):
        f = np.atleast_1d(f)
        total = np.zeros(len(f))
        for weights, excesses in stretches:
            amplitude = np.sqrt(np.array([excess(f) for excess in excesses]))
            total += (weights @ amplitude) ** 2
        return total

    return {"walk": setting.walk(step_variance), "frequency": setting.frequency_noise(fractional, 0.5 / period),
            "step_variance": step_variance}


def ports(data, setting):
    """Noise of the ring's bias lines through the measured fractional
    frequency change per unit of the line's noise (per volt for a voltage
    density)."""
    table = field(data, "ports", "input")
    if not isinstance(table, dict) or not table:
        raise BudgetError("input: ports holds no entries")
    result = {}
    for name, port in table.items():
        where = f"port {name}"
        group = field(port, "group", where)
        if group not in ("bias", "dac"):
            raise BudgetError(f"{where}: group must be bias or dac, got {group!r}")
        gain = number(port, "sensitivity", where, positive=False)
        if gain == 0:
            raise BudgetError(f"{where}: sensitivity is zero")
        frequency, psd = spectrum(port, where)
        jitter = setting.frequency_noise(lambda f: gain ** 2 * interpolate(frequency, psd, f, where),
                                         frequency[-1], gain ** 2 * psd[-1])
        result[group] = result.get(group, 0.0) + jitter
    return result


def edges(data, setting):
    """Timed edges of the injection path, the detector paths and the buffer.
    Noise current into a node while it is driven by a current I shifts its
    mid-swing crossing by the charge over I, collected over the window from
    the edge's start to mid-swing."""
    table = field(data, "edges", "input")
    if not isinstance(table, dict) or not table:
        raise BudgetError("input: edges holds no entries")
    totals = {}
    n = np.arange(setting.ratio)
    for name, edge in table.items():
        where = f"edge {name}"
        group = field(edge, "group", where)
        if group not in ("injection", "detector", "buffer"):
            raise BudgetError(f"{where}: group must be injection, detector or buffer, got {group!r}")
        current = number(edge, "current", where)
        window = number(edge, "window", where)
        frequency, psd = spectrum(edge, where)
        white, excess = split(frequency, psd, 0.5 / setting.period, where)
        variance = white / 2 * window / current ** 2
        scale = (window / current) ** 2

        def timing(f, excess=excess, scale=scale):
            return scale * excess(f)

        if group == "buffer":
            sequence = setting.sampled(variance, timing, 1 / setting.period)
            jitter = setting.integrate(sequence)
        else:
            sequence = setting.sampled(variance, timing, 1 / setting.reference)
            if group == "injection":
                jitter = setting.phase_disturbance(np.ones(setting.ratio), sequence)
            else:
                jitter = setting.per_period(n / setting.ratio, np.abs(setting.loop) ** 2 * sequence)
        totals[group] = totals.get(group, 0.0) + jitter
    return totals


def budget(data):
    setting = Setting(data)
    parts = ring(data, setting)
    result = {"ring": parts["walk"] + parts["frequency"]}
    result.update(ports(data, setting))
    result.update(edges(data, setting))
    missing = [group for group in GROUPS if group not in result]
    if missing:
        raise BudgetError("input: no entries for " + ", ".join(missing))
    for group, value in result.items():
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{group}: the budget came out as {value}")
    return result, parts


# ------------------------------------------------------------------ main
def main(arguments):
    if len(arguments) != 1:
        print("usage: budget.py INPUT.json", file=sys.stderr)
        return 2
    try:
        with open(arguments[0], encoding="utf-8") as handle:
            data = json.load(handle)
        result, parts = budget(data)
    except (OSError, ValueError, BudgetError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1

    for group in GROUPS:
        print(f"rj_{group}_ps = {math.sqrt(result[group]) * 1e12:.4f}")
    print(f"rj_ring_walk_ps = {math.sqrt(parts['walk']) * 1e12:.4f}")
    print(f"rj_ring_frequency_ps = {math.sqrt(parts['frequency']) * 1e12:.4f}")
    print(f"ring_step_fs = {math.sqrt(parts['step_variance']) * 1e15:.4f}")
    print(f"rj_ps = {math.sqrt(sum(result.values())) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
