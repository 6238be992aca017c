#!/usr/bin/env python3
"""Phase-noise and jitter budget of truquad-clock from .noise results and the oscillator's ISF."""

import argparse
import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23

# Leeson's check. The core's noise factor is stated, not measured: 1 for the tank, about 0.6
# for the pair's shot noise (Rael and Abidi's pair term with shot noise, gamma = 1/2, at our
# tail current and swing) and 0.9 for the base resistance of the pair and the buffer's input.
# The tail's slow noise is added to it from its own reading and the tail pushing. Two figures
# a factor of 2 apart lie 3 dB apart, so both can never lie within 1.5 dB of Leeson's.
LEESON_CORE_FACTOR = 2.5
LEESON_BOUND = 1.5
LEESON_OFFSET = 1e6

# The tail step after the kicks: each level is held this long, and its first part is left out
# of the frequency fit. A kick or a step leaves the frequency settling for about 1 ns.
PUSH_WINDOW = 1.4e-9
PUSH_SETTLE = 0.8e-9

# The modulator's fraction is swept on a grid of 1/1024 and refined within 16 LSBs of the
# accumulator's 14 fractional bits. The largest fine step in use is the one at the top of the
# specification's range, since a fixed capacitance moves the frequency as f^3.
FRACTION_GRID = 1024
FRACTION_BITS = 14
FRACTION_REFINE = 16
RANGE_TOP = 10.25e9

# integration band of the jitter row, and the frequency grid of the budget
BAND = (1e4, 1e8)
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 801)


class BudgetError(Exception):
    pass


# Reading results

def read_table(path, minimum_rows=2):
    """Header of names, then rows of numbers, as ngspice's wrdata writes with wr_vecnames."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise BudgetError(f"{path} is empty")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise BudgetError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BudgetError(f"{path} line {number} has {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BudgetError(f"{path} line {number} is not numeric: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise BudgetError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise BudgetError(f"{path} has {len(rows)} rows, at least {minimum_rows} needed")
    return names, np.array(rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_noise(path):
    """Frequency and output noise density (V/sqrt(Hz)) of one .noise run."""
    names, data = read_table(path, minimum_rows=3)
    if names[:2] != ["frequency", "onoise_spectrum"] or len(names) != 2:
        raise BudgetError(f"{path} is not a .noise spectrum (columns {' '.join(names)})")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: frequencies are not positive and increasing")
    if np.any(density < 0):
        raise BudgetError(f"{path}: negative noise density")
    return frequency, density


def read_raw(path):
    """Names and values (points by vectors) of an ngspice ASCII raw file holding one real plot."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    counts = {}
    for line in lines:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                field = line.split(":", 1)[1].strip()
                if not field.isdigit():
                    raise BudgetError(f"{path}: {key} is not a count")
                counts[key] = int(field)
    if len(counts) != 2 or "Variables:" not in lines or "Values:" not in lines:
        raise BudgetError(f"{path} is not an ASCII raw file")
    variables, points = counts["No. Variables"], counts["No. Points"]
    first, start = lines.index("Variables:"), lines.index("Values:")
    names = [line.split("\t")[2] if len(line.split("\t")) > 2 else "" for line in lines[first + 1:start]]
    if len(names) != variables or not all(names):
        raise BudgetError(f"{path} lists {len(names)} readable variables, {variables} expected")
    tokens = " ".join(lines[start + 1:]).split()
    if points < 1 or len(tokens) != points * (variables + 1):
        raise BudgetError(f"{path} holds {len(tokens)} values, not {points} points of {variables} variables")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, variables + 1)
    except ValueError:
        raise BudgetError(f"{path} holds a value that is not a number")
    if not np.all(np.isfinite(table)):
        raise BudgetError(f"{path} holds a value that is not finite")
    return names, table[:, 1:]


FLICKER = ("flicker", "1overf", "1/f")


def read_flicker(path, instance):
    """Frequency and the flicker density at the output of the devices under one instance, from
    a .noise run with a summary of every device's sources."""
    names, data = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BudgetError(f"{path} is not a .noise spectrum")
    columns = [index for index, name in enumerate(names)
               if name.startswith("onoise_") and f".{instance}." in name and any(key in name for key in FLICKER)]
    if not columns:
        raise BudgetError(f"{path} holds no flicker source of {instance}")
    frequency = data[:, names.index("frequency")]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{path}: frequencies are not positive and increasing")
    return frequency, np.sqrt(np.sum(data[:, columns] ** 2, axis=1))


def gated_pump(off, on, flicker, duty):
    """Mean vctrl noise (V^2/Hz) of a pump whose sources conduct for duty of each cycle.

    Noise of the sources while they conduct is white noise chopped by the duty, which keeps
    duty of its power, or flicker, whose slow part passes the chopper as duty squared.
    """
    if not 0 < duty < 1:
        raise BudgetError(f"pump duty {duty:.3g} is outside 0 to 1")
    gated = np.maximum(on - off, 0.0)
    flicker = np.clip(flicker, 0.0, gated)
    return off + duty * (gated - flicker) + duty ** 2 * flicker


def read_waves(path, needed):
    names, data = read_table(path, minimum_rows=10)
    if names[0] != "time":
        raise BudgetError(f"{path} has no time column")
    missing = [name for name in needed if name not in names]
    if missing:
        raise BudgetError(f"{path} lacks {' '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise BudgetError(f"{path}: time runs backwards")
    return time, {name: data[:, names.index(name)] for name in names}


def read_kicks(path):
    """Kick times and charges, as written by write_kicks."""
    names, data = read_table(path, minimum_rows=1)
    if names != ["time", "charge"]:
        raise BudgetError(f"{path} is not a kick list")
    return data[:, 0], data[:, 1]


def read_parameters(text):
    """name=value pairs separated by blanks"""
    parameters = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if not name or not _is_number(value) or not math.isfinite(float(value)):
            raise BudgetError(f"parameter {item!r} is not name=number")
        parameters[name] = float(value)
    return parameters


def log_interpolate(frequency, density, points):
    """Noise density at points, linear in log-log, flat beyond the ends."""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def integrate(frequency, psd, low=None, high=None):
    """Trapezoid integral of a PSD over [low, high], interpolated in log-log."""
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if high <= low:
        return 0.0
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    values = log_interpolate(frequency, np.sqrt(psd), grid) ** 2
    return float(np.trapezoid(values, grid))


# Crossings

def crossings(time, values, level=0.0, edge="rise"):
    above = values >= level
    if edge == "rise":
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def slope_at_crossings(time, values, level, after):
    """Mean |dv/dt| at crossings of level after a time, both edges."""
    slopes = []
    for edge in ("rise", "fall"):
        for crossing in crossings(time, values, level, edge):
            if crossing < after:
                continue
            index = np.searchsorted(time, crossing)
            if index < 2 or index > len(time) - 2:
                continue
            slopes.append(abs((values[index + 1] - values[index - 2]) / (time[index + 1] - time[index - 2])))
    if not slopes:
        raise BudgetError(f"no crossing of {level:.3g} V after {after:.3g} s")
    return float(np.mean(slopes))


# Impulse sensitivity

def kick_times(frequency, count, spacing, start):
    """Kicks spacing periods apart plus a golden fraction of a period.

    The fraction walks the kicks across the cycle evenly whatever the oscillator's actual
    frequency, which a step of 1/count of the nominal period would not do.
    """
    period = 1.0 / frequency
    walk = spacing + (3 - math.sqrt(5)) / 2
    return [start + period * k * walk for k in range(count)]


def write_kicks(spice_path, list_path, times, charge, width, stop, step, push=None):
    """Kicks of charge into tp and out of tn, each a triangle of width seconds, and a step of
    extra tail current (push: up, down, current) after the kicks."""
    positive = ["0 0"]
    for time in times:
        peak = 2 * charge / width
        positive += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    source = " ".join(positive)
    with open(spice_path, "w") as handle:
        handle.write(f"ikick_p 0 tp pwl({source})\n")
        handle.write(f"ikick_n tn 0 pwl({source})\n")
        if push:
            up, down, current = push
            handle.write(f"ipush xosc.xcore.emit 0 pwl(0 0 {up:.6e} 0 {up + width:.6e} {current:.6e} "
                         f"{down:.6e} {current:.6e} {down + width:.6e} 0)\n")
        handle.write(f".tran {step / 2:.3e} {stop:.6e} 0 {step:.3e}\n")
    with open(list_path, "w") as handle:
        handle.write("time charge\n")
        for time in times:
            handle.write(f"{time + width / 2:.9e} {charge:.6e}\n")
    if push:
        with open(os.path.join(os.path.dirname(list_path), "push.txt"), "w") as handle:
            handle.write("up down current\n")
            handle.write(f"{push[0] + width / 2:.9e} {push[1] + width / 2:.9e} {push[2]:.6e}\n")


def read_push(path):
    """Times and current of the tail step, as written by write_kicks."""
    names, data = read_table(path, minimum_rows=1)
    if names != ["up", "down", "current"] or len(data) != 1:
        raise BudgetError(f"{path} is not a tail step")
    up, down, current = data[0]
    if not up < down or current == 0:
        raise BudgetError(f"{path}: the tail step is empty")
    return up, down, current


def tail_pushing(time, tank, up, down, current, settle):
    """Frequency shift per ampere of extra tail current (Hz/A).

    The tank's frequency is fitted over three windows, before the step, on it and after it,
    each starting settle seconds after an edge of the step; the mean of the outer two takes
    out a linear drift of the free-running frequency.
    """
    edges = crossings(time, tank, 0.0, "rise")
    windows = [(up - (down - up) + settle, up), (up + settle, down), (down + settle, 2 * down - up)]
    frequencies = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 4:
            raise BudgetError(f"{len(inside)} tank cycles from {start:.4g} to {stop:.4g} s, too few for the tail step")
        frequencies.append(1.0 / np.polyfit(np.arange(len(inside)), inside, 1)[0])
    return (frequencies[1] - 0.5 * (frequencies[0] + frequencies[2])) / current


def impulse_sensitivity(time, tank, kicks, charges, settle=2, order=3, end=None):
    """Phase of each kick in the cycle and the phase step per charge (rad/C).

    Rising zero crossings of the tank are fitted with a slow polynomial drift plus one step after
    every kick; crossings within settle periods after a kick are left out, because the amplitude
    is still recovering there.
    """
    edges = crossings(time, tank, 0.0, "rise")
    edges = edges[edges > kicks[0] - 6e-10]
    if end is not None:
        edges = edges[edges < end]
    if len(edges) < 4 * len(kicks):
        raise BudgetError(f"{len(edges)} tank cycles around {len(kicks)} kicks, too few to fit")
    period = float(np.median(np.diff(edges)))
    if np.any(np.diff(kicks) < (settle + 2) * period):
        raise BudgetError("kicks lie closer than the settling window")
    keep = np.ones(len(edges), bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + settle * period))
    cycle = np.arange(len(edges), dtype=float)
    scaled = (cycle - cycle.mean()) / max(np.ptp(cycle), 1.0)
    columns = [scaled ** power for power in range(order + 1)]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BudgetError("kick steps can't be told apart; too few cycles between kicks")
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    steps = solution[order + 1:]
    phases = []
    for kick in kicks:
        before = edges[edges <= kick]
        if not len(before):
            raise BudgetError("a kick falls before the first tank cycle")
        phases.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    # an earlier crossing is a phase advance
    sensitivity = -2 * math.pi * steps / period / charges
    residual = edges[keep] - matrix @ solution
    return np.array(phases), sensitivity, 1.0 / period, float(np.std(residual))


def fourier_fit(phases, values, harmonics=6):
    """Coefficients of a periodic fit, for sampling at other phases."""
    ordered = np.sort(np.mod(phases, 2 * math.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if gaps.max() > math.pi / 4:
        raise BudgetError(f"the kicks leave {math.degrees(gaps.max()):.0f} degrees of the cycle unsampled")
    harmonics = min(harmonics, (len(phases) - 1) // 2)
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    def evaluate(points):
        points = np.asarray(points, float)
        result = coefficients[0] * np.ones_like(points)
        for n in range(1, harmonics + 1):
            result = result + coefficients[2 * n - 1] * np.cos(n * points) + coefficients[2 * n] * np.sin(n * points)
        return result

    return evaluate


def held_points(time, waves, start, count, end=None):
    """Node voltages at count phases of the first whole tank cycle after start, and the tank's
    amplitude from start to end."""
    edges = crossings(time, waves["tank"], 0.0, "rise")
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise BudgetError("no whole tank cycle to take held points from")
    first, period = edges[0], edges[1] - edges[0]
    phases = 2 * math.pi * np.arange(count) / count
    nodes = {"tp": "v(tp)", "tn": "v(tn)", "bp": "v(xosc.xcore.base_p)",
             "bn": "v(xosc.xcore.base_n)", "e": "v(xosc.xcore.emit)"}
    held = {}
    for key, name in nodes.items():
        held[key] = np.interp(first + period * phases / (2 * math.pi), time, waves[name])
    span = (time >= start) & (time < (time[-1] if end is None else end))
    amplitude = 0.5 * (waves["tank"][span].max() - waves["tank"][span].min())
    return phases, held, amplitude


# Oscillator

def oscillator_phase_noise(isf, point_phases, spectra, f0, offsets, pushing, flicker_reference=1e8):
    """Open-loop phase noise S_phi (rad^2/Hz, one-sided) of the oscillator at offsets, white
    and flicker parts.

    spectra holds, for every held point, the frequency and the density of i(tp) - i(tn). A
    differential source shows there twice, so white noise near f0 is taken at half that density
    and goes through the rms of the effective ISF. The excess at low frequency over
    flicker_reference is the tail current's slow noise. It flows into the conducting side alone
    at most points of the cycle, so the difference carries it whole and is not halved. Its
    median over the points moves the frequency by pushing (Hz/A).
    """
    sensitivity = isf(point_phases)
    white = []
    flicker = []
    for frequency, density in spectra:
        white.append(log_interpolate(frequency, (density / 2) ** 2, [f0])[0])
        low = log_interpolate(frequency, density ** 2, offsets)
        floor = log_interpolate(frequency, density ** 2, [flicker_reference])[0]
        flicker.append(np.maximum(low - floor, 0.0))
    white = np.array(white)
    tail = np.median(np.array(flicker), axis=0)
    omega = 2 * math.pi * np.asarray(offsets)
    effective_white = float(np.mean(sensitivity ** 2 * white))
    return effective_white / omega ** 2, (2 * math.pi * pushing) ** 2 * tail / omega ** 2, white


def tank_from_admittance(frequency, real, imaginary):
    """Resonance, differential parallel resistance and Q of the tank from its admittance."""
    sign = np.sign(imaginary)
    index = np.where((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    if not len(index):
        raise BudgetError("the tank admittance does not pass through resonance in the sweep")
    i = index[0]
    resonance = frequency[i] - imaginary[i] * (frequency[i + 1] - frequency[i]) / (imaginary[i + 1] - imaginary[i])
    conductance = float(np.interp(resonance, frequency, real))
    if conductance <= 0:
        raise BudgetError("the tank conductance at resonance is not positive")
    slope = (imaginary[i + 1] - imaginary[i]) / (frequency[i + 1] - frequency[i])
    quality = resonance * slope / (2 * conductance)
    return resonance, 1.0 / conductance, quality


def leeson(offset, f0, quality, resistance, amplitude, noise_factor, temperature):
    """Leeson's single-sideband phase noise (dBc/Hz) in the 1/f^2 region.

    amplitude is the peak differential tank voltage and resistance the differential parallel
    resistance of the tank.
    """
    power = amplitude ** 2 / (2 * resistance)
    ratio = 2 * noise_factor * BOLTZMANN * temperature / power * (f0 / (2 * quality * offset)) ** 2
    return 10 * math.log10(ratio)


def leeson_whole(offset, f0, quality, resistance, amplitude, pushing, tail, temperature,
                 core=LEESON_CORE_FACTOR, flicker_reference=1e8):
    """Leeson's estimate (dBc/Hz) with the core's stated noise factor and the tail's share, and
    that share.

    tail is the frequency and density of the pair's summed current at a point where one side
    conducts. Its slow excess S_t over flicker_reference, pushed by K_t (Hz/A), adds
    K_t^2 S_t P Q^2 / (k T f0^2) to the noise factor, with P the tank power.
    """
    frequency, density = tail
    slow = log_interpolate(frequency, density ** 2, [offset])[0] - \
        log_interpolate(frequency, density ** 2, [flicker_reference])[0]
    power = amplitude ** 2 / (2 * resistance)
    share = pushing ** 2 * max(slow, 0.0) * power * quality ** 2 / (BOLTZMANN * temperature * f0 ** 2)
    return leeson(offset, f0, quality, resistance, amplitude, core + share, temperature), share


def leeson_verdict(estimate_dbc, leeson_dbc, bound=LEESON_BOUND):
    """The estimate less Leeson's, in dB; a failure beyond the bound"""
    difference = estimate_dbc - leeson_dbc
    if not abs(difference) <= bound:
        raise BudgetError(f"the oscillator's L({LEESON_OFFSET / 1e6:g} MHz) of {estimate_dbc:.1f} dBc/Hz lies "
                          f"{difference:+.2f} dB from Leeson's estimate of {leeson_dbc:.1f} dBc/Hz, beyond the "
                          f"{bound:g} dB bound")
    return difference


# Bank Q

def bank_q(cells, on, c_on, c_off, q_on, q_off):
    """QCB = Qoff (N + Non (beta - 1)) / (N + Non (beta gamma - 1))"""
    if not 0 <= on <= cells:
        raise BudgetError(f"{on} cells on out of {cells}")
    beta = c_on / c_off
    gamma = q_off / q_on
    return q_off * (cells + on * (beta - 1)) / (cells + on * (beta * gamma - 1))


def read_cell(path):
    names, data = read_table(path, minimum_rows=1)
    if names != ["frequency", "yreal", "yimag"] or len(data) != 1:
        raise BudgetError(f"{path} is not one point of a cell admittance")
    return cell_from_admittance(*data[0])


def cell_from_admittance(frequency, real, imaginary):
    """Capacitance and Q of a cell from its admittance at one frequency"""
    if imaginary <= 0 or real <= 0:
        raise BudgetError("the cell admittance is not that of a lossy capacitor")
    return imaginary / (2 * math.pi * frequency), imaginary / real


# Edges of the CML stages

def edge_jitter(spectra, weights, slope, rate):
    """Timing noise of one edge and its PSD function (s^2/Hz, one-sided, below rate/2).

    spectra: frequency and output density at each held level; weights: time spent at each
    level. The low-frequency part of the output noise stays correlated from edge to edge; the
    rest of the variance is sampled once an edge and spread flat up to rate/2.
    """
    weights = np.asarray(weights, float)
    if len(weights) != len(spectra) or np.any(weights < 0) or weights.sum() <= 0:
        raise BudgetError("level weights do not match the spectra")
    weights = weights / weights.sum()
    nyquist = rate / 2
    variance = 0.0
    for (frequency, density), weight in zip(spectra, weights):
        variance += weight * integrate(frequency, density ** 2)
    jitter = variance / slope ** 2

    def low_part(points):
        total = np.zeros_like(np.asarray(points, float))
        for (frequency, density), weight in zip(spectra, weights):
            total += weight * log_interpolate(frequency, density, points) ** 2
        return total / slope ** 2

    grid = np.logspace(math.log10(spectra[0][0][0]), math.log10(nyquist), 400)
    correlated = float(np.trapezoid(low_part(grid), grid))
    flat = max(jitter - correlated, 0.0) / nyquist

    def psd(points):
        points = np.asarray(points, float)
        return np.where(points < nyquist, low_part(points) + flat, 0.0)

    return math.sqrt(jitter), psd


def level_weights(time, differential, levels, amplitude, after):
    """Share of the cycle that the input spends near each held level (fractions of amplitude)."""
    values = differential[time >= after] / amplitude
    steps = np.diff(time[time >= after])
    values = values[:-1]
    half = 0.5 * (levels[1] - levels[0])
    weights = []
    for level in levels:
        inside = np.abs(values - level) <= half
        weights.append(float(steps[inside].sum()))
    if sum(weights) <= 0:
        raise BudgetError("the input never passes the held levels")
    return weights


# Loop

class Loop:
    """Phase-domain loop: proportional pump path and bang-bang integral path."""

    def __init__(self, parameters, sampler_jitter):
        p = parameters
        self.current = 0.5 * (p["ipup"] + p["ipdn"])
        self.resistance = p["r"]
        self.capacitance = p["cr"]
        self.kvp = p["kvp"]
        self.step = abs(p["kfine"])
        self.fref = p["fref"]
        self.ratio = p["ratio"]
        self.gain = 2.0 ** -p["shift"] * self.step
        self.delay = p["tpfd"] + 0.5 / self.fref
        self.control_rate = self.fref / 4
        self.sampler_jitter = sampler_jitter
        self.bang_bang = math.sqrt(2 / math.pi) / sampler_jitter

    def open_loop(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, float)
        impedance = self.resistance / (1 + s * self.resistance * self.capacitance)
        proportional = self.current / (2 * math.pi) * impedance * 2 * math.pi * self.kvp / s / self.ratio
        integral = self.gain * self.bang_bang / (self.ratio * s ** 2) * np.exp(-s * 2 / self.control_rate)
        return (proportional + integral) * np.exp(-s * self.delay)

    def reference(self, frequency):
        """Output time over reference time (low-pass)"""
        g = self.open_loop(frequency)
        return np.abs(g / (1 + g)) ** 2

    def oscillator(self, frequency):
        """Output phase over oscillator phase (high-pass)"""
        return np.abs(1 / (1 + self.open_loop(frequency))) ** 2

    def bandwidth(self):
        grid = np.logspace(5, 9, 4001)
        response = self.reference(grid)
        below = np.where(response < 0.5)[0]
        return float(grid[below[0]]) if len(below) else float("nan"), 10 * math.log10(response.max())


def dsm_formula(step, rate, f0):
    """Budget figure of first-order quantisation, sigma = step / (fs f0 sqrt(12)), in seconds"""
    return step / (rate * f0 * math.sqrt(12))


def dsm_psd(frequency, step, rate, f0):
    """Timing PSD at f0 of a first-order modulator's frequency quantisation, open loop.

    The phase in cycles is the quantisation error over the rate, linearly interpolated between
    updates, so its PSD is (step^2/12) T^3 sinc^4(f T), doubled for one side.
    """
    period = 1.0 / rate
    cycles = 2 * (step ** 2 / 12) * period ** 3 * np.sinc(np.asarray(frequency) * period) ** 4
    return cycles / f0 ** 2


def dsm_lines(numerator, denominator, step, rate, high):
    """Lines of the phase (cycles^2, two-sided, at |frequency|) of a first-order modulator
    held at the fraction numerator / denominator.

    The phase is the step times the modulator's residue over the rate, a sawtooth that steps
    by the fraction each update and is linearly interpolated between updates. For a fraction
    p / q in lowest terms, harmonic m of the residue (1 <= m < q) lies at frac(m p / q) times
    the rate with a magnitude of 1 / (2 q sin(pi m / q)). Its images m p / q + j times the rate
    carry the same line through the interpolation's sinc^2.
    """
    if denominator < 2 or not 0 < numerator < denominator:
        raise BudgetError(f"modulator fraction {numerator}/{denominator} is not inside 0 to 1")
    if step <= 0 or rate <= 0:
        raise BudgetError("the modulator's step and rate must be positive")
    common = math.gcd(int(numerator), int(denominator))
    p, q = int(numerator) // common, int(denominator) // common
    harmonic = np.arange(1, q)
    base = (harmonic * p % q) / q
    magnitude = (step / rate) ** 2 / (2 * q * np.sin(math.pi * harmonic / q)) ** 2
    images = np.arange(-int(math.ceil(high / rate)) - 1, int(math.ceil(high / rate)) + 1)
    cycles = base[:, None] + images[None, :]
    power = magnitude[:, None] * np.sinc(cycles) ** 4
    return np.abs(cycles).ravel() * rate, power.ravel()


def dsm_tone_variance(numerator, denominator, step, rate, f0, transfer, band=BAND):
    """Timing variance (s^2) of the modulator's lines inside band, each weighted by transfer"""
    frequency, power = dsm_lines(numerator, denominator, step, rate, band[1])
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sum(power[inside] * transfer(frequency[inside]))) / f0 ** 2


def dsm_worst(fractions, step, rate, f0, transfer, band=BAND):
    """The fraction (numerator, denominator) of several with the largest timing variance, and
    that variance; ties keep the first"""
    if not len(fractions):
        raise BudgetError("no modulator fractions to sweep")
    worst_fraction, worst_variance = None, -1.0
    for numerator, denominator in fractions:
        variance = dsm_tone_variance(numerator, denominator, step, rate, f0, transfer, band)
        if variance > worst_variance:
            worst_fraction, worst_variance = (numerator, denominator), variance
    return worst_fraction, worst_variance


def dsm_sweep(step, rate, f0, transfer, band=BAND):
    """Worst fraction of the modulator over every multiple of 1/1024 up to 1/2, then over the
    accumulator's 14-bit fractions within 16 of its own LSBs of that one.

    A fraction and one less it give the same lines, so half the range serves. Between two
    multiples of 1/1024 the fundamental moves by 76 kHz at 78.125 MHz, a small part of the
    loop's bandwidth, and the refinement looks at the fractions in between near the worst.
    """
    coarse = FRACTION_GRID
    fine = 2 ** FRACTION_BITS
    (numerator, _), _ = dsm_worst([(k, coarse) for k in range(1, coarse // 2 + 1)], step, rate, f0, transfer, band)
    centre = numerator * fine // coarse
    near = [(k, fine) for k in range(max(centre - FRACTION_REFINE, 1), min(centre + FRACTION_REFINE, fine // 2) + 1)]
    return dsm_worst(near, step, rate, f0, transfer, band)


def deposit(grid, frequency, power):
    """A PSD on grid whose trapezoid integral puts each line's power at its frequency, shared
    between the two nearest grid points; lines outside the grid are dropped"""
    grid = np.asarray(grid, float)
    weights = np.empty_like(grid)
    weights[1:-1] = 0.5 * (grid[2:] - grid[:-2])
    weights[0] = 0.5 * (grid[1] - grid[0])
    weights[-1] = 0.5 * (grid[-1] - grid[-2])
    frequency = np.asarray(frequency, float)
    power = np.asarray(power, float)
    inside = (frequency >= grid[0]) & (frequency <= grid[-1])
    frequency, power = frequency[inside], power[inside]
    index = np.clip(np.searchsorted(grid, frequency, side="right") - 1, 0, len(grid) - 2)
    share = (frequency - grid[index]) / (grid[index + 1] - grid[index])
    psd = np.zeros_like(grid)
    np.add.at(psd, index, (1 - share) * power / weights[index])
    np.add.at(psd, index + 1, share * power / weights[index + 1])
    return psd


def bang_bang_psd(frequency, loop, f0):
    """Timing PSD at f0 of the sampler's decision noise through the integral path, open loop."""
    variance = 1 - 2 / math.pi
    frequency_noise = 2 * loop.gain ** 2 * variance * loop.fref / (2 * math.pi * np.asarray(frequency)) ** 2
    return frequency_noise / np.asarray(frequency) ** 2 / (2 * math.pi * f0) ** 2


def jitter(frequency, psd):
    return math.sqrt(float(np.trapezoid(psd, frequency)))


def worst(figures):
    """Name and value of the largest figure; ties keep the first"""
    if not figures:
        raise BudgetError("no figures to pick the worst from")
    name = max(figures, key=lambda key: (figures[key], -list(figures).index(key)))
    return name, figures[name]


# Command steps

SOURCES = [
    ("dsm", "delta-sigma quantisation of the fine bank"),
    ("oscillator", "oscillator core and tank"),
    ("pump", "pump, R and vctrl"),
    ("reference", "ref_rx, clk_ref converter and PFD"),
    ("chain", "divider chain D1 to D5 and clk_fb converter"),
    ("d1", "vco_buffer, D1 and the I buffer"),
    ("bang_bang", "bang-bang dither"),
]

# held-level blocks: input pair, output, budget row and edge rate in units of fref
BLOCKS = {
    "rx": (("v(refp)", "v(refn)"), ("v(rp)", "v(rn)"), "reference", 1),
    "cref": (("v(rp)", "v(rn)"), ("v(clk_ref)", None), "reference", 1),
    "bb": (("v(fbp)", "v(fbn)"), ("v(xbb.mp)", "v(xbb.mn)"), "sampler", 1),
    "buf": (("v(tp)", "v(tn)"), ("v(ckp)", "v(ckn)"), "d1", 32),
    "d1i": (("v(ckp)", "v(ckn)"), ("v(ip)", "v(in)"), "d1", 32),
    "d1": (("v(ckp)", "v(ckn)"), ("v(d2p)", "v(d2n)"), "chain", 1),
    "d2": (("v(d2p)", "v(d2n)"), ("v(d3p)", "v(d3n)"), "chain", 1),
    "d3": (("v(d3p)", "v(d3n)"), ("v(d4p)", "v(d4n)"), "chain", 1),
    "d4": (("v(d4p)", "v(d4n)"), ("v(d5p)", "v(d5n)"), "chain", 1),
    "d5": (("v(d5p)", "v(d5n)"), ("v(fbp)", "v(fbn)"), "chain", 1),
    "cfb": (("v(fbp)", "v(fbn)"), ("v(clk_fb)", None), "chain", 1),
}
LEVELS = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])

# Latch nodes pinned at DC to their state in the transient, because a latch with its clock
# held part-way has no operating point that Newton finds from scratch.
PINS = {
    "bb": {"bb_mp": "v(xbb.mp)", "bb_mn": "v(xbb.mn)", "bb_qp": "v(bbp)", "bb_qn": "v(bbn)"},
    "d1": {"d1_mp": "v(d2p)", "d1_mn": "v(d2n)", "d1_sp": "v(xd1.sp)", "d1_sn": "v(xd1.sn)",
           "d1_dmp": "v(xd1.dmp)", "d1_dmn": "v(xd1.dmn)", "d1_dsp": "v(xd1.dsp)", "d1_dsn": "v(xd1.dsn)"},
}
for _stage, (_master, _slave) in {"d2": ("xd2", "d3"), "d3": ("xd3", "d4"), "d4": ("xd4", "d5"), "d5": ("xd5", "fb")}.items():
    PINS[_stage] = {f"{_stage}_mp": f"v({_master}.mp)", f"{_stage}_mn": f"v({_master}.mn)",
                    f"{_stage}_op": f"v({_slave}p)", f"{_stage}_on": f"v({_slave}n)"}


# PFD stages that time UP: the flip-flop's clock to Q path at the reference edge, and its
# reset to Q path. Each is an input node, an output node and the edge of UP it belongs to.
# The common reset logic moves UP and DN together, so it is left out.
PFD_STAGES = [
    ("rise", "ref", "xpfd.xffup.clkneg"),
    ("rise", "xpfd.xffup.clkneg", "xpfd.xffup.clkpos"),
    ("rise", "xpfd.xffup.clkpos", "xpfd.xffup.net5"),
    ("rise", "xpfd.xffup.net5", "xpfd.xffup.net1"),
    ("rise", "xpfd.xffup.net1", "up"),
    ("fall", "xpfd.rstb", "xpfd.xffup.net6"),
    ("fall", "xpfd.xffup.net6", "xpfd.xffup.net4"),
    ("fall", "xpfd.xffup.net4", "xpfd.xffup.net5"),
    ("fall", "xpfd.xffup.net5", "xpfd.xffup.net1"),
    ("fall", "xpfd.xffup.net1", "up"),
]


def pfd_instants(raw_path, vdd):
    """Held instants of every PFD stage: node voltages where its input passes each level on
    the way to its output's edge, the time the input spends near each level, and the output's
    slope at each instant and at its crossing."""
    names, data = read_raw(raw_path)
    if "time" not in names:
        raise BudgetError(f"{raw_path} is not a transient")
    time = data[:, names.index("time")]
    nodes = {name[2:-1]: data[:, index] for index, name in enumerate(names)
             if name.startswith("v(") and name.endswith(")")}
    held = sorted(name for name in nodes if name.startswith("xpfd.") or name in ("ref", "fb", "up", "dn"))
    missing = [name for stage in PFD_STAGES for name in stage[1:] if name not in nodes]
    if missing:
        raise BudgetError(f"{raw_path} lacks {' '.join(sorted(set(missing)))}")
    middle = vdd / 2
    edges = {edge: crossings(time, nodes["up"], middle, edge) for edge in ("rise", "fall")}
    if not len(edges["rise"]) or not len(edges["fall"]) or edges["fall"][0] < edges["rise"][0]:
        raise BudgetError("UP does not rise and then fall in the PFD run")
    stages = []
    for edge, source, target in PFD_STAGES:
        moment = edges[edge][0]
        outputs = np.concatenate([crossings(time, nodes[target], middle, sense) for sense in ("rise", "fall")])
        outputs = outputs[(outputs <= moment + 1e-12) & (outputs > moment - 1e-9)]
        if not len(outputs):
            raise BudgetError(f"{target} does not switch before UP's {edge}")
        output = outputs.max()
        inputs = {sense: crossings(time, nodes[source], middle, sense) for sense in ("rise", "fall")}
        candidates = [(output - moment_in, sense, moment_in) for sense, moments in inputs.items()
                      for moment_in in moments if moment_in <= output]
        if not candidates:
            raise BudgetError(f"{source} does not switch before {target}")
        _, sense, crossing = min(candidates)
        instants = []
        for level in LEVELS:
            passing = crossings(time, nodes[source], middle * (1 + level), sense)
            if not len(passing):
                raise BudgetError(f"{source} never passes {level:+.1f} of its swing")
            instants.append(passing[np.argmin(np.abs(passing - crossing))])
        input_rate = np.abs(np.gradient(nodes[source], time))
        output_rate = np.abs(np.gradient(nodes[target], time))
        step = (LEVELS[1] - LEVELS[0]) * middle

        # Charge into the output moves its crossing only from where the output leaves its rail
        # (by a tenth of the swing) to the crossing, so each level's dwell is cut to that window.
        before = time < output
        rising = float(np.interp(output + 2e-12, time, nodes[target])) > middle
        resting = nodes[target] < 0.1 * vdd if rising else nodes[target] > 0.9 * vdd
        rest = time[before & resting]
        if not len(rest):
            raise BudgetError(f"{target} does not start its edge from a rail")
        begin = rest[-1]
        dwell = []
        for instant in instants:
            length = step / max(float(np.interp(instant, time, input_rate)), 1e3)
            dwell.append(max(0.0, min(instant + length / 2, output) - max(instant - length / 2, begin)))
        if sum(dwell) <= 0:
            raise BudgetError(f"no held instant of {source} falls inside the edge of {target}")
        rates = [float(np.interp(instant, time, output_rate)) for instant in instants]
        values = {name: np.interp(instants, time, nodes[name]) for name in held}
        stages.append(dict(edge=edge, source=source, target=target, dwell=dwell, rates=rates,
                           slope=float(np.interp(output, time, output_rate)), values=values))
    return held, stages


def pfd_levels(stage):
    """Levels a stage needs runs at: those inside its output's edge, and where the output moves
    fastest, which gives the node capacitance."""
    return sorted({index for index, dwell in enumerate(stage["dwell"]) if dwell > 0}
                  | {int(np.argmax(stage["rates"]))})


def write_pfd_runs(path, held, stages):
    """Pins through 10 H on every held node and the runs at each instant of each stage.

    The stage's input and output are pinned through 1 fH instead, which holds them at noise
    frequencies, and the output's pin current is written as a voltage: its noise (.noise) and
    its DC value (the stage's charging current at that instant).
    """
    lines = []
    for index, name in enumerate(held):
        lines.append(f"vpin{index} pin{index} 0 dc {stages[0]['values'][name][0]:.6f} ac 1")
        lines.append(f"lpin{index} pin{index} {name} 10")
        lines.append(f"hpin{index} sense{index} 0 vpin{index} 1")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    plot = 1
    for number, stage in enumerate(stages):
        quiet = held.index(stage["source"])
        output = held.index(stage["target"])
        lines += [f"alter lpin{quiet} = 1e-15", f"alter lpin{output} = 1e-15"]
        for level in pfd_levels(stage):
            for index, name in enumerate(held):
                lines.append(f"alter vpin{index} dc = {stage['values'][name][level]:.6f}")
            lines.append(f"noise v(sense{output}) vpin{quiet} dec 5 1e5 1e9")
            lines.append(f"setplot noise{plot}")
            lines.append(f"wrdata pfd_noise_{number}_{level}.txt onoise_spectrum")
            lines.append("op")
            lines.append(f"let current = v(sense{output})")
            lines.append(f"wrdata pfd_current_{number}_{level}.txt current")
            lines.append("setplot const")
            plot += 2
        lines += [f"alter lpin{quiet} = 10", f"alter lpin{output} = 10"]
    lines += ["rusage time", "quit", ".endc"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_current(path):
    names, data = read_table(path, minimum_rows=1)
    if len(names) < 1 or names[-1] != "current" or len(data) != 1:
        raise BudgetError(f"{path} is not one pin current")
    return float(data[0, -1])


def pfd_edge(spectra, currents, stage, rate, white_reference=1e9):
    """Timing noise of one stage's output edge and its PSD function (s^2/Hz, one-sided).

    Noise current into the output while the stage switches moves its crossing by the charge
    over C times the output slope. The node capacitance is the charging current over the
    output's slope at the instant where the output moves fastest. White current is summed over
    the dwell at each level and sampled once an edge; the slow excess over its value at
    white_reference stays correlated and adds coherently over the levels.
    """
    fastest = int(np.argmax(stage["rates"]))
    if stage["rates"][fastest] <= 0 or currents[fastest] == 0:
        raise BudgetError(f"{stage['target']} does not move at any held instant")
    charge_rate = abs(currents[fastest]) / stage["rates"][fastest] * stage["slope"]
    inside = [(spectrum, dwell) for spectrum, dwell in zip(spectra, stage["dwell"]) if dwell > 0]
    white = sum(log_interpolate(frequency, density, [white_reference])[0] ** 2 * dwell / 2
                for (frequency, density), dwell in inside)
    variance_white = white / charge_rate ** 2
    nyquist = rate / 2

    def slow(points):
        points = np.asarray(points, float)
        total = np.zeros_like(points)
        for (frequency, density), dwell in inside:
            floor = log_interpolate(frequency, density, [white_reference])[0] ** 2
            total += dwell * np.sqrt(np.maximum(log_interpolate(frequency, density, points) ** 2 - floor, 0.0))
        return total ** 2 / charge_rate ** 2

    grid = np.logspace(math.log10(inside[0][0][0][0]), math.log10(nyquist), 400)
    variance = variance_white + float(np.trapezoid(slow(grid), grid))

    def psd(points):
        points = np.asarray(points, float)
        return np.where(points < nyquist, slow(points) + variance_white / nyquist, 0.0)

    return math.sqrt(variance), psd


def pfd_results(raw_path, folder, vdd, fref):
    """Timing noise of UP's two edges and the PSD function of the PFD; DN's flip-flop adds as
    much as UP's."""
    _, stages = pfd_instants(raw_path, vdd)
    variance = {"rise": 0.0, "fall": 0.0}
    parts = []
    for number, stage in enumerate(stages):
        spectra = [None] * len(LEVELS)
        currents = [0.0] * len(LEVELS)
        for level in pfd_levels(stage):
            spectra[level] = read_noise(os.path.join(folder, f"pfd_noise_{number}_{level}.txt"))
            currents[level] = read_current(os.path.join(folder, f"pfd_current_{number}_{level}.txt"))
        sigma, psd = pfd_edge(spectra, currents, stage, fref)
        variance[stage["edge"]] += sigma ** 2
        parts.append(psd)

    def psd(points):
        return 2 * sum(part(points) for part in parts)

    return math.sqrt(variance["rise"]), math.sqrt(variance["fall"]), psd


def chain_levels(waves_path, vdd, after):
    """Held input levels of every block, the time weights, pinned latch nodes and output slopes."""
    needed = {name for pair in BLOCKS.values() for name in pair[0] + pair[1] if name}
    needed |= {name for pins in PINS.values() for name in pins.values()}
    time, waves = read_waves(waves_path, sorted(needed))
    levels = {}
    for block, (inputs, outputs, _, _) in BLOCKS.items():
        plus, minus = waves[inputs[0]], waves[inputs[1]]
        differential = plus - minus
        late = time >= after
        amplitude = 0.5 * (differential[late].max() - differential[late].min())
        if amplitude < 0.05:
            raise BudgetError(f"{block}: input swing {amplitude:.3f} V is too small to hold levels across")
        centre = 0.5 * (differential[late].max() + differential[late].min())
        common = float(np.mean(0.5 * (plus + minus)[late]))
        weights = level_weights(time, differential - centre, LEVELS, amplitude, after)
        if outputs[1] is None:
            slope = slope_at_crossings(time, waves[outputs[0]], vdd / 2, after)
        else:
            slope = slope_at_crossings(time, waves[outputs[0]] - waves[outputs[1]], 0.0, after)

        # the last input edge of either sense, where each level is passed once
        edges = {edge: crossings(time, differential - centre, 0.0, edge) for edge in ("rise", "fall")}
        last = max(((moment, edge) for edge, moments in edges.items() for moment in moments if moment >= after),
                   default=None)
        if last is None:
            raise BudgetError(f"{block}: no input edge after {after:.3g} s")
        times = []
        for level in LEVELS:
            passing = crossings(time, differential - centre, level * amplitude, last[1])
            if not len(passing):
                raise BudgetError(f"{block}: input never passes {level:+.1f} of its swing")
            times.append(passing[np.argmin(np.abs(passing - last[0]))])
        pins = {name: np.interp(times, time, waves[wave]) for name, wave in PINS.get(block, {}).items()}
        levels[block] = {"common": common, "centre": centre, "amplitude": amplitude, "weights": weights,
                         "slope": slope, "pins": pins}
    # the sampler's clock is held in the master's track phase, at the reference pair's levels
    levels["bb"]["clock_common"] = levels["cref"]["common"]
    levels["bb"]["clock_amplitude"] = levels["cref"]["amplitude"]
    return levels


def write_levels(path, levels):
    lines = [f".csparam nlevels={len(LEVELS)}"]
    for block, facts in levels.items():
        for index, level in enumerate(LEVELS):
            half = 0.5 * (facts["centre"] + level * facts["amplitude"])
            values = [(f"{block}_p_{index}", facts["common"] + half), (f"{block}_n_{index}", facts["common"] - half)]
            values += [(f"pin_{name}_{index}", facts["pins"][name][index]) for name in facts["pins"]]
            text = " ".join(f"{name}={value:.6f}" for name, value in values)
            lines.append(f".param {text}")
            lines += [f".csparam {name}={value:.6f}" for name, value in values]
    clock_low = levels["bb"]["clock_common"] - 0.5 * levels["bb"]["clock_amplitude"]
    clock_high = levels["bb"]["clock_common"] + 0.5 * levels["bb"]["clock_amplitude"]
    lines.append(f".param bb_clock_p={clock_low:.6f} bb_clock_n={clock_high:.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_held(path, phases, held):
    lines = [f".csparam npoints={len(phases)}"]
    for index in range(len(phases)):
        lines += [f".csparam hold_{key}_{index}={held[key][index]:.6f}" for key in ("tp", "tn", "bp", "bn", "e")]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def command_kicks(arguments):
    times = kick_times(arguments.f0, arguments.count, arguments.spacing, arguments.start)
    up = times[-1] + PUSH_WINDOW
    down = up + PUSH_WINDOW
    stop = down + PUSH_WINDOW
    write_kicks(os.path.join(arguments.folder, "kicks.spice"), os.path.join(arguments.folder, "kicks.txt"),
                times, arguments.charge, arguments.width, stop, arguments.step, (up, down, arguments.push))


def command_held(arguments):
    time, waves = read_waves(os.path.join(arguments.isf, "isf_waves.txt"),
                             ["tank", "v(tp)", "v(tn)", "v(xosc.xcore.base_p)", "v(xosc.xcore.base_n)", "v(xosc.xcore.emit)"])
    kicks, _ = read_kicks(os.path.join(arguments.isf, "kicks.txt"))
    phases, held, _ = held_points(time, waves, kicks[0] - 3.0 / arguments.f0, arguments.points)
    write_held(os.path.join(arguments.folder, "held.spice"), phases, held)


def command_levels(arguments):
    levels = chain_levels(os.path.join(arguments.chain, "chain_waves.txt"), arguments.vdd, arguments.after)
    write_levels(os.path.join(arguments.folder, "levels.spice"), levels)


def oscillator_results(isf_folder, noise_folder, points, offsets):
    time, waves = read_waves(os.path.join(isf_folder, "isf_waves.txt"),
                             ["tank", "v(tp)", "v(tn)", "v(xosc.xcore.base_p)", "v(xosc.xcore.base_n)", "v(xosc.xcore.emit)"])
    kicks, charges = read_kicks(os.path.join(isf_folder, "kicks.txt"))
    up, down, current = read_push(os.path.join(isf_folder, "push.txt"))
    phases, sensitivity, f0, residual = impulse_sensitivity(time, waves["tank"], kicks, charges, end=up)
    point_phases, _, amplitude = held_points(time, waves, kicks[0] - 3.0 / f0, points, up)
    pushing = tail_pushing(time, waves["tank"], up, down, current, PUSH_SETTLE)
    spectra = [read_noise(os.path.join(noise_folder, f"osc_noise_{index}.txt")) for index in range(points)]
    tail = read_noise(os.path.join(noise_folder, "osc_noise_tail.txt"))
    isf = fourier_fit(phases, sensitivity)
    s_white, s_flicker, white = oscillator_phase_noise(isf, point_phases, spectra, f0, offsets, pushing)
    s_phi = s_white + s_flicker
    names, data = read_table(os.path.join(noise_folder, "tank_ac.txt"), minimum_rows=5)
    if names != ["frequency", "yreal", "yimag"]:
        raise BudgetError("tank_ac.txt is not the tank admittance")
    resonance, resistance, quality = tank_from_admittance(data[:, 0], data[:, 1], data[:, 2])
    return dict(phases=phases, sensitivity=sensitivity, f0=f0, residual=residual, amplitude=amplitude,
                s_phi=s_phi, s_white=s_white, pushing=pushing, white=white, resonance=resonance, resistance=resistance, quality=quality,
                isf=isf, point_phases=point_phases, tail=tail)


def find_result(folders, name):
    """The one folder of several that holds a result file"""
    found = [os.path.join(folder, name) for folder in folders if os.path.isfile(os.path.join(folder, name))]
    if len(found) != 1:
        raise BudgetError(f"{name} is {'missing' if not found else 'in more than one run'} under {' '.join(folders)}")
    return found[0]


def block_results(levels, folders, fref):
    results = {}
    for block, (_, _, row, rate) in BLOCKS.items():
        spectra = [read_noise(find_result(folders, f"{block}_noise_{index}.txt")) for index in range(len(LEVELS))]
        facts = levels[block]
        sigma, psd = edge_jitter(spectra, facts["weights"], facts["slope"], rate * fref)
        results[block] = dict(row=row, sigma=sigma, psd=psd)
    return results


def command_pfd(arguments):
    held, stages = pfd_instants(os.path.join(arguments.tran, "pfd.raw"), arguments.vdd)
    write_pfd_runs(os.path.join(arguments.folder, "pfd_runs.spice"), held, stages)


def command_budget(arguments):
    parameters = read_parameters(arguments.parameters)
    for name in ("ipup", "ipdn", "r", "cr", "kvp", "kfine", "fref", "ratio", "shift", "tpfd", "treset", "npre", "temp"):
        if name not in parameters:
            raise BudgetError(f"loop parameter {name} is missing")
    f0 = parameters["fref"] * parameters["ratio"]
    temperature = parameters["temp"] + 273.15
    offsets = GRID

    # oscillator, ISF and tank
    osc = oscillator_results(arguments.isf, arguments.osc, arguments.points, offsets)

    # CML stages at held levels
    levels = chain_levels(os.path.join(arguments.chain, "chain_waves.txt"), parameters.get("vdd", 1.2), arguments.after)
    blocks = block_results(levels, arguments.cml, parameters["fref"])
    sampler = math.sqrt(sum(blocks[name]["sigma"] ** 2 for name in ("rx", "bb", "d1", "d2", "d3", "d4", "d5")))
    pfd_rise, pfd_fall, pfd_psd = pfd_results(os.path.join(arguments.pfd_tran, "pfd.raw"), arguments.pfd,
                                              parameters.get("vdd", 1.2), parameters["fref"])

    # pump, both sources on for the PFD's reset pulse
    on_frequency, on_density = read_noise(os.path.join(arguments.pump, "pump_noise_on.txt"))
    off_frequency, off_density = read_noise(os.path.join(arguments.pump, "pump_noise_off.txt"))
    on_flicker = read_flicker(os.path.join(arguments.pump, "pump_on.raw"), "xcp")
    off_flicker = read_flicker(os.path.join(arguments.pump, "pump_off.raw"), "xcp")
    duty = parameters["treset"] * parameters["fref"]
    vctrl = gated_pump(log_interpolate(off_frequency, off_density, offsets) ** 2,
                       log_interpolate(on_frequency, on_density, offsets) ** 2,
                       log_interpolate(*on_flicker, offsets) ** 2 - log_interpolate(*off_flicker, offsets) ** 2,
                       duty)

    # fine bank cells
    c_off, q_off = read_cell(os.path.join(arguments.bank, "cell_off.txt"))
    c_on, q_on = read_cell(os.path.join(arguments.bank, "cell_on.txt"))
    cells = int(parameters.get("cells", 80))
    codes = sorted({int(math.floor(parameters["npre"])), int(math.ceil(parameters["npre"]))})

    loop = Loop(parameters, sampler)
    bandwidth, peaking = loop.bandwidth()
    to_output = loop.oscillator(offsets)
    from_reference = loop.reference(offsets)
    omega0 = 2 * math.pi * f0

    # modulator tones at the worst fraction and the largest step in use
    step_top = loop.step * (RANGE_TOP / f0) ** 3
    (numerator, denominator), _ = dsm_sweep(step_top, loop.control_rate, f0, loop.oscillator)
    line_frequency, line_power = dsm_lines(numerator, denominator, step_top, loop.control_rate, BAND[1])
    tones = deposit(offsets, line_frequency, line_power * loop.oscillator(line_frequency) / f0 ** 2)
    white_dsm = jitter(offsets, dsm_psd(offsets, step_top, loop.control_rate, f0) * to_output)

    psd = {
        "dsm": tones,
        "oscillator": osc["s_phi"] / omega0 ** 2 * to_output,
        "pump": parameters["kvp"] ** 2 * vctrl / offsets ** 2 / omega0 ** 2 * to_output,
        "reference": (blocks["rx"]["psd"](offsets) + blocks["cref"]["psd"](offsets) + pfd_psd(offsets)) * from_reference,
        "chain": sum(blocks[name]["psd"](offsets) for name in ("d1", "d2", "d3", "d4", "d5", "cfb")) * from_reference,
        "d1": blocks["buf"]["psd"](offsets) + blocks["d1i"]["psd"](offsets),
        "bang_bang": bang_bang_psd(offsets, loop, f0) * to_output,
    }
    total = sum(psd.values())
    shares = {name: jitter(offsets, values) for name, values in psd.items()}
    total_jitter = jitter(offsets, total)

    # Leeson against the whole oscillator term
    offset = LEESON_OFFSET
    tank_noise = 4 * BOLTZMANN * temperature / osc["resistance"]
    held_factor = float(np.mean(osc["white"])) / tank_noise
    leeson_dbc, tail_factor = leeson_whole(offset, osc["f0"], osc["quality"], osc["resistance"], osc["amplitude"],
                                           osc["pushing"], osc["tail"], temperature)
    isf_dbc = 10 * math.log10(float(np.interp(offset, offsets, osc["s_phi"])) / 2)
    white_dbc = 10 * math.log10(float(np.interp(offset, offsets, osc["s_white"])) / 2)

    out = sys.stdout
    print(f"jitter_ps = {total_jitter * 1e12:.6g}", file=out)
    print("note: integrated rms jitter of I, 10 kHz to 100 MHz, an estimate from schematic device noise "
          "and sensitivities (.noise at bias points of the cycle and the oscillator's ISF), not a noisy transient", file=out)
    for name, description in SOURCES:
        print(f"share_{name}_ps = {shares[name] * 1e12:.6g}", file=out)
        print(f"about_{name}: {description}", file=out)
    print(f"dsm_formula_ps = {dsm_formula(loop.step, loop.control_rate, f0) * 1e12:.6g}", file=out)
    print(f"dsm_step_mhz = {step_top / 1e6:.6g}", file=out)
    print(f"dsm_step_preset_mhz = {loop.step / 1e6:.6g}", file=out)
    print(f"dsm_worst_fraction = {numerator / denominator:.6g}", file=out)
    print(f"dsm_white_ps = {white_dsm * 1e12:.6g}", file=out)
    print(f"sampler_jitter_ps = {sampler * 1e12:.6g}", file=out)
    print(f"pump_duty = {duty:.6g}", file=out)
    for block in BLOCKS:
        print(f"edge_{block}_fs = {blocks[block]['sigma'] * 1e15:.6g}", file=out)
    print(f"edge_pfd_rise_fs = {pfd_rise * 1e15:.6g}", file=out)
    print(f"edge_pfd_fall_fs = {pfd_fall * 1e15:.6g}", file=out)
    print(f"loop_bandwidth_mhz = {bandwidth / 1e6:.6g}", file=out)
    print(f"loop_peaking_db = {peaking:.6g}", file=out)
    print(f"osc_frequency_ghz = {osc['f0'] / 1e9:.6g}", file=out)
    print(f"osc_amplitude_v = {osc['amplitude']:.6g}", file=out)
    print(f"isf_rms = {math.sqrt(np.mean(osc['isf'](np.linspace(0, 2 * math.pi, 256, endpoint=False)) ** 2)):.6g}", file=out)
    print(f"isf_fit_residual_fs = {osc['residual'] * 1e15:.6g}", file=out)
    print(f"tank_resonance_ghz = {osc['resonance'] / 1e9:.6g}", file=out)
    print(f"tank_resistance_ohm = {osc['resistance']:.6g}", file=out)
    print(f"tank_q = {osc['quality']:.6g}", file=out)
    print(f"held_noise_factor = {held_factor:.6g}", file=out)
    print(f"osc_pushing_mhz_per_ma = {osc['pushing'] / 1e9:.6g}", file=out)
    print(f"osc_pn_1mhz_dbc = {isf_dbc:.6g}", file=out)
    print(f"osc_pn_1mhz_white_dbc = {white_dbc:.6g}", file=out)
    print(f"leeson_core_factor = {LEESON_CORE_FACTOR:.6g}", file=out)
    print(f"leeson_tail_factor = {tail_factor:.6g}", file=out)
    print(f"leeson_1mhz_dbc = {leeson_dbc:.6g}", file=out)
    print(f"leeson_difference_db = {isf_dbc - leeson_dbc:.6g}", file=out)
    verdict = "within" if abs(isf_dbc - leeson_dbc) <= LEESON_BOUND else "beyond"
    print(f"leeson_check: the whole oscillator term lies {verdict} {LEESON_BOUND:g} dB of Leeson's estimate at 1 MHz", file=out)
    print(f"fine_cell_c_on_ff = {c_on * 1e15:.6g}", file=out)
    print(f"fine_cell_c_off_ff = {c_off * 1e15:.6g}", file=out)
    print(f"fine_cell_q_on = {q_on:.6g}", file=out)
    print(f"fine_cell_q_off = {q_off:.6g}", file=out)
    for code in codes:
        print(f"bank_q_code_{code} = {bank_q(cells, code, c_on, c_off, q_on, q_off):.6g}", file=out)
    name, value = worst(shares)
    print(f"largest_source: {name}", file=out)

    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write("frequency " + " ".join(psd) + " total\n")
            for index, frequency in enumerate(offsets):
                values = [psd[key][index] for key in psd] + [total[index]]
                handle.write(f"{frequency:.6e} " + " ".join(f"{v:.6e}" for v in values) + "\n")

    # every figure is out before Leeson's check can stop the bench
    out.flush()
    leeson_verdict(isf_dbc, leeson_dbc)


def command_plot(arguments):
    names, data = read_table(arguments.table, minimum_rows=10)
    if names[0] != "frequency" or names[-1] != "total":
        raise BudgetError(f"{arguments.table} is not a budget table")
    psd = {name: data[:, index] for index, name in enumerate(names) if 0 < index < len(names) - 1}
    plot(data[:, 0], psd, data[:, -1], arguments.out, arguments.title)


def plot(offsets, psd, total, path, title=""):
    """Phase noise of I by source; needs matplotlib, which nothing else here does."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    omega = 2 * math.pi * 5e9
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, values in psd.items():
        axis.semilogx(offsets, 10 * np.log10(np.maximum(values, 1e-60) * omega ** 2 / 2), label=name)
    axis.semilogx(offsets, 10 * np.log10(total * omega ** 2 / 2), "k", linewidth=2, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) of I (dBc/Hz)")
    axis.set_ylim(-180, -80)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    if title:
        axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(description="truquad-clock noise budget")
    commands = parser.add_subparsers(dest="command", required=True)

    kicks = commands.add_parser("kicks", help="charge kicks for the ISF transient")
    kicks.add_argument("--folder", required=True)
    kicks.add_argument("--f0", type=float, required=True)
    kicks.add_argument("--count", type=int, default=24)
    kicks.add_argument("--spacing", type=int, default=5)
    kicks.add_argument("--start", type=float, default=2.5e-9)
    kicks.add_argument("--charge", type=float, default=10e-15)
    kicks.add_argument("--width", type=float, default=4e-12)
    kicks.add_argument("--step", type=float, default=2e-12)
    kicks.add_argument("--push", type=float, default=0.2e-3)

    held = commands.add_parser("held", help="held tank points from the ISF transient")
    held.add_argument("--isf", required=True)
    held.add_argument("--folder", required=True)
    held.add_argument("--f0", type=float, required=True)
    held.add_argument("--points", type=int, default=16)

    levels = commands.add_parser("levels", help="held input levels of the CML stages")
    levels.add_argument("--chain", required=True)
    levels.add_argument("--folder", required=True)
    levels.add_argument("--vdd", type=float, required=True)
    levels.add_argument("--after", type=float, default=0.6e-9)

    pfd = commands.add_parser("pfd", help="held instants of the PFD stages")
    pfd.add_argument("--tran", required=True)
    pfd.add_argument("--folder", required=True)
    pfd.add_argument("--vdd", type=float, required=True)

    budget = commands.add_parser("budget", help="the jitter budget")
    for name in ("isf", "osc", "chain", "pump", "bank", "pfd", "pfd-tran"):
        budget.add_argument(f"--{name}", required=True)
    budget.add_argument("--cml", nargs="+", required=True)
    budget.add_argument("--parameters", required=True)
    budget.add_argument("--points", type=int, default=16)
    budget.add_argument("--after", type=float, default=0.6e-9)
    budget.add_argument("--table")

    drawing = commands.add_parser("plot", help="phase noise of I by source, from a budget table (needs matplotlib)")
    drawing.add_argument("--table", required=True)
    drawing.add_argument("--out", required=True)
    drawing.add_argument("--title", default="")

    arguments = parser.parse_args(argv)
    try:
        {"kicks": command_kicks, "held": command_held, "levels": command_levels, "pfd": command_pfd,
         "budget": command_budget, "plot": command_plot}[arguments.command](arguments)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
