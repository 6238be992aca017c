#!/usr/bin/env python3
"""Checks of noise_budget.py on signals with known answers; run one by name."""

import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_budget as nb  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases")


class Failure(Exception):
    pass


def close(actual, expected, tolerance, what):
    if not abs(actual - expected) <= tolerance:
        raise Failure(f"{what}: {actual:.6g}, expected {expected:.6g} within {tolerance:.3g}")


def raises(function, *arguments):
    try:
        function(*arguments)
    except nb.BudgetError as error:
        return str(error)
    raise Failure(f"{function.__name__}{arguments} did not fail")


def case(name):
    return os.path.join(CASES, name)


# Known answers

def test_leeson_known():
    # P = 1 V^2 / 500 ohm = 2 mW, 2kT/P = 4.142e-18, (f0 / 2Q df)^2 = 2.5e5, so -119.85 dBc/Hz
    close(nb.leeson(1e6, 10e9, 10, 250, 1.0, 1.0, 300), -119.848, 0.3, "Leeson at 1 MHz")
    close(nb.leeson(1e6, 10e9, 10, 250, 1.0, 2.0, 300), -116.838, 0.3, "Leeson with F = 2")


def test_isf_matches_leeson():
    # A sinusoidal ISF and the tank's own noise give Leeson's figure with F = 1.
    f0, quality, resistance, amplitude, temperature = 10e9, 10.0, 250.0, 1.0, 300.0
    capacitance = quality / (2 * math.pi * f0 * resistance)
    charge = capacitance * amplitude
    phases = 2 * math.pi * np.arange(24) / 24
    isf = nb.fourier_fit(phases, -np.sin(phases) / charge)
    frequency = np.logspace(5, 11, 31)
    density = 2 * math.sqrt(4 * nb.BOLTZMANN * temperature / resistance) * np.ones_like(frequency)
    points = 2 * math.pi * np.arange(16) / 16
    s_phi, s_flicker, _ = nb.oscillator_phase_noise(isf, points, [(frequency, density)] * 16, f0, np.array([1e6]), 1e10)
    close(s_flicker[0], 0.0, 1e-30, "flicker part of white noise")
    expected = nb.leeson(1e6, f0, quality, resistance, amplitude, 1.0, temperature)
    close(10 * math.log10(s_phi[0] / 2), expected, 0.5, "ISF phase noise against Leeson")


def leeson_case(scale):
    """The budget's oscillator term and Leeson's estimate at 1 MHz for a tank of 250 ohm, Q 10
    and 1 V, whose held points carry the stated core noise differentially and a tail current
    into tp alone, pushed at 5 MHz/mA; scale multiplies the held noise power"""
    f0, quality, resistance, amplitude, temperature, pushing = 10e9, 10.0, 250.0, 1.0, 300.0, 5e9
    capacitance = quality / (2 * math.pi * f0 * resistance)
    phases = 2 * math.pi * np.arange(24) / 24
    isf = nb.fourier_fit(phases, -np.sin(phases) / (capacitance * amplitude))
    frequency = np.logspace(5, 11, 61)
    core = nb.LEESON_CORE_FACTOR * 4 * nb.BOLTZMANN * temperature / resistance
    tail = 1e-19 * (1e6 / frequency)
    held = (frequency, np.sqrt(scale * (4 * core + tail)))
    points = 2 * math.pi * np.arange(16) / 16
    s_white, s_flicker, _ = nb.oscillator_phase_noise(isf, points, [held] * 16, f0, np.array([1e6]), pushing)
    estimate = 10 * math.log10((s_white[0] + s_flicker[0]) / 2)
    expected, share = nb.leeson_whole(1e6, f0, quality, resistance, amplitude, pushing,
                                      (frequency, np.sqrt(core + tail)), temperature)
    return estimate, expected, share


def test_leeson_whole():
    # The tail's share of F is 25e18 0.99e-19 2e-3 100 / (kT 1e20) = 1.195. With the core's
    # stated 2.5 the budget's term lies on Leeson's, and with the held noise doubled 3 dB
    # above it, past the bound.
    estimate, expected, share = leeson_case(1.0)
    close(share, 1.195, 0.005, "tail's share of the noise factor")
    close(expected, nb.leeson(1e6, 10e9, 10.0, 250.0, 1.0, nb.LEESON_CORE_FACTOR + share, 300.0), 1e-9,
          "Leeson's estimate with the tail's share")
    difference = nb.leeson_verdict(estimate, expected)
    close(difference, 0.0, 0.5, "the budget's term against Leeson's")
    estimate, expected, _ = leeson_case(2.0)
    raises(nb.leeson_verdict, estimate, expected)
    estimate, expected, _ = leeson_case(0.5)
    raises(nb.leeson_verdict, estimate, expected)


def test_leeson_bound():
    # 1.4 dB either side passes, 1.6 either side and a figure that is not a number fail
    close(nb.leeson_verdict(-108.6, -110.0), 1.4, 1e-9, "1.4 dB above")
    close(nb.leeson_verdict(-111.4, -110.0), -1.4, 1e-9, "1.4 dB below")
    raises(nb.leeson_verdict, -108.4, -110.0)
    raises(nb.leeson_verdict, -111.6, -110.0)
    raises(nb.leeson_verdict, float("nan"), -110.0)


def test_bank_q_known():
    # 40 of 80 cells on: (40 x 1.3 + 40 x 1.0) / (40 x 1.3 / 15 + 40 x 1.0 / 25) = 18.158,
    # and 20 on: (26 + 60) / (1.733 + 2.4) = 20.806
    close(nb.bank_q(80, 40, 1.3e-15, 1.0e-15, 15.0, 25.0), 18.158, 0.02, "bank Q at code 40")
    close(nb.bank_q(80, 0, 1.3e-15, 1.0e-15, 15.0, 25.0), 25.0, 1e-9, "bank Q with every cell off")
    close(nb.bank_q(80, 80, 1.3e-15, 1.0e-15, 15.0, 25.0), 15.0, 1e-9, "bank Q with every cell on")
    close(nb.bank_q(80, 20, 1.3e-15, 1.0e-15, 15.0, 25.0), 20.806, 0.02, "bank Q at code 20")


def test_bank_q_range():
    raises(nb.bank_q, 80, 81, 1.3e-15, 1.0e-15, 15.0, 25.0)
    raises(nb.bank_q, 80, -1, 1.3e-15, 1.0e-15, 15.0, 25.0)


def test_cell_admittance():
    # 1 fF with Q 20 at 10 GHz
    omega = 2 * math.pi * 10e9
    capacitance, quality = nb.cell_from_admittance(10e9, omega * 1e-15 / 20, omega * 1e-15)
    close(capacitance, 1e-15, 1e-18, "cell capacitance")
    close(quality, 20.0, 1e-6, "cell Q")
    raises(nb.cell_from_admittance, 10e9, -1e-6, 1e-4)


def test_dsm_formula():
    # 1.25 MHz at 78.125 MHz and 10 GHz: 0.4619 ps
    close(nb.dsm_formula(1.25e6, 78.125e6, 10e9) * 1e12, 0.4619, 0.002, "quantisation sigma")


def test_dsm_spectrum():
    # Over all frequencies the interpolated phase holds 2/3 of the sample variance.
    step, rate, f0 = 1.25e6, 78.125e6, 10e9
    frequency = np.linspace(1.0, 40 * rate, 400001)
    variance = np.trapezoid(nb.dsm_psd(frequency, step, rate, f0), frequency)
    close(math.sqrt(variance), math.sqrt(2 / 3) * nb.dsm_formula(step, rate, f0), 0.01e-12, "modulator jitter")


def modulator_phase(numerator, denominator, step, rate, periods=8, points=64):
    """Phase in cycles of the fine bank under the modulator of pll_integral at a constant
    fraction, step by step as the logic does it, at points per update"""
    fraction = numerator / denominator
    residue, levels = 0.0, []
    for _ in range(periods * denominator):
        dither = fraction + residue
        level = math.floor(dither + 1e-12)
        residue = dither - level
        levels.append(level - fraction)
    ends = np.concatenate([[0.0], np.cumsum(levels)]) * step / rate
    time = np.arange(len(levels) * points) / points
    return time / rate, np.interp(time, np.arange(len(ends)), ends)


def test_dsm_half():
    # At a fraction of 1/2 the phase is a triangle of +-1/4 of step / rate at 39 MHz, whose
    # fundamental holds 2 / pi^4 of (step / rate)^2: 0.2293 ps at 1.25 MHz and 10 GHz. Its
    # third harmonic lies past 100 MHz.
    step, rate, f0 = 1.25e6, 78.125e6, 10e9
    variance = nb.dsm_tone_variance(1, 2, step, rate, f0, np.ones_like)
    close(math.sqrt(variance) * 1e12, 0.2293, 0.001, "modulator tone at a fraction of 1/2")
    close(math.sqrt(nb.dsm_tone_variance(1, 2, 2 * step, rate, f0, np.ones_like)) * 1e12, 0.4586, 0.002,
          "the same tone at twice the step")


def test_dsm_tenth():
    # The lines at a fraction of 1/10 against the modulator run step by step, its phase
    # transformed over eight whole periods
    step, rate, f0 = 1.25e6, 78.125e6, 10e9
    time, phase = modulator_phase(1, 10, step, rate)
    spectrum = np.fft.rfft(phase - phase.mean()) / len(phase)
    frequency = np.fft.rfftfreq(len(phase), time[1] - time[0])
    inside = (frequency >= nb.BAND[0]) & (frequency <= nb.BAND[1])
    expected = math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / f0
    actual = math.sqrt(nb.dsm_tone_variance(1, 10, step, rate, f0, np.ones_like))
    close(actual / expected, 1.0, 0.01, "modulator lines at 1/10 over the step-by-step run")


def test_dsm_worst():
    # Only 20 to 30 MHz passes. A fraction of 3/10 puts its fundamental at 23.4 MHz, 1/10 its
    # third harmonic, which is weaker. A narrow pass at 0.3 of the rate finds a fraction near 0.3.
    step, rate, f0 = 1.25e6, 78.125e6, 10e9
    window = lambda frequency: ((frequency > 20e6) & (frequency < 30e6)).astype(float)
    for order in ([(1, 10), (3, 10)], [(3, 10), (1, 10)]):
        if nb.dsm_worst(order, step, rate, f0, window)[0] != (3, 10):
            raise Failure(f"worst of {order}")
    narrow = lambda frequency: (np.abs(frequency - 0.3 * rate) < 0.2e6).astype(float)
    (numerator, denominator), _ = nb.dsm_sweep(step, rate, f0, narrow)
    close(numerator / denominator, 0.3, 0.003, "worst fraction under a narrow pass at 0.3 of the rate")


def test_dsm_deposit():
    # 2 and 3 s^2 at 1.5 and 30 MHz come back as 5 from the grid; a line past the grid is dropped
    psd = nb.deposit(nb.GRID, [1.5e6, 30e6, 2e8], [2.0, 3.0, 7.0])
    close(float(np.trapezoid(psd, nb.GRID)), 5.0, 1e-9, "deposited lines")


def test_dsm_garbled():
    raises(nb.dsm_lines, 0, 10, 1.25e6, 78.125e6, 1e8)
    raises(nb.dsm_lines, 10, 10, 1.25e6, 78.125e6, 1e8)
    raises(nb.dsm_lines, 1, 10, -1.25e6, 78.125e6, 1e8)
    raises(nb.dsm_worst, [], 1.25e6, 78.125e6, 10e9, np.ones_like)


def test_edge_white():
    # 10 nV/rtHz from 100 kHz to 100 GHz over 10 V/ns is 316 fs
    frequency = np.logspace(5, 11, 31)
    density = 10e-9 * np.ones_like(frequency)
    sigma, psd = nb.edge_jitter([(frequency, density)], [1.0], 10e9, 312.5e6)
    close(sigma * 1e15, 316.2, 1.0, "edge jitter")
    grid = np.logspace(0, math.log10(156.25e6) - 1e-9, 20001)
    close(math.sqrt(np.trapezoid(psd(grid), grid)) * 1e15, 316.2, 3.0, "edge jitter PSD")


def test_edge_weights():
    # Levels at 1 and 3 nV/rtHz with weights 3:1 give rms 1.73 nV/rtHz.
    frequency = np.logspace(5, 11, 31)
    quiet = (frequency, 1e-9 * np.ones_like(frequency))
    loud = (frequency, 3e-9 * np.ones_like(frequency))
    sigma, _ = nb.edge_jitter([quiet, loud], [3.0, 1.0], 1e9, 312.5e6)
    close(sigma * 1e15, math.sqrt(3.0) * 1e-9 * math.sqrt(1e11) * 1e15 / 1e9, 5.0, "weighted edge jitter")
    sigma_swapped, _ = nb.edge_jitter([loud, quiet], [1.0, 3.0], 1e9, 312.5e6)
    close(sigma_swapped, sigma, 1e-18, "weights in the other order")


def test_loop_crossover():
    # Ip R Kvp / (2 pi N) = 0.9 mA x 2 kohm x 450 MHz/V / (2 pi 32) = 4.03 MHz
    parameters = dict(ipup=0.9e-3, ipdn=0.9e-3, r=2000.0, cr=1.45e-12, kvp=450e6, kfine=-1.25e6,
                      fref=312.5e6, ratio=32, shift=12, tpfd=0.0)
    loop = nb.Loop(parameters, 1.0)
    crossover = 0.9e-3 * 2000 * 450e6 / (2 * math.pi * 32)
    close(crossover / 1e6, 4.03, 0.01, "crossover")
    close(abs(loop.open_loop(crossover)), 1.0, 0.03, "open-loop gain at the crossover")
    close(loop.reference(1e4), 1.0, 1e-3, "reference transfer in band")
    close(loop.oscillator(300e6), 1.0, 0.05, "oscillator transfer out of band")


def test_isf_known():
    # A tank whose crossings step by -0.8 sin(x) q / qmax at every kick
    f0, charge, qmax = 10e9, 10e-15, 0.5e-12
    kicks = np.array(nb.kick_times(f0, 24, 5, 1e-9))
    phase_of = lambda time: 2 * math.pi * ((time - 0.3e-12) * f0 % 1.0)
    steps = -0.8 * np.sin(phase_of(kicks)) * charge / qmax
    time = np.arange(0, kicks[-1] + 1.2e-9, 0.5e-12)
    phase = 2 * math.pi * f0 * (time - 0.3e-12) + np.sum(steps[None, :] * (time[:, None] > kicks[None, :]), axis=1)
    tank = np.sin(phase)
    phases, sensitivity, frequency, _ = nb.impulse_sensitivity(time, tank, kicks, np.full(len(kicks), charge))
    expected = -0.8 * np.sin(phases) / qmax
    error = np.max(np.abs(sensitivity - expected)) * qmax
    if error > 0.02:
        raise Failure(f"ISF off by {error:.3f} of its peak")
    close(frequency, f0, 1e6, "tank frequency")


def test_isf_sign():
    # Charge into tp just before the rising crossing advances the phase.
    f0, charge, qmax = 10e9, 10e-15, 0.5e-12
    kicks = np.array(nb.kick_times(f0, 24, 5, 1e-9))
    steps = np.cos(2 * math.pi * (kicks * f0 % 1.0)) * charge / qmax
    time = np.arange(0, kicks[-1] + 1.2e-9, 0.5e-12)
    phase = 2 * math.pi * f0 * time + np.sum(steps[None, :] * (time[:, None] > kicks[None, :]), axis=1)
    phases, sensitivity, _, _ = nb.impulse_sensitivity(time, np.sin(phase), kicks, np.full(len(kicks), charge))
    at_zero = sensitivity[np.argmin(np.abs(np.angle(np.exp(1j * phases))))]
    if at_zero <= 0:
        raise Failure(f"a phase advance came out as {at_zero:.3g} rad/C")


def synthetic_push(pushing, drift=0.0):
    """Tank crossings of a 10 GHz oscillator with a 0.2 mA tail step from 3 to 5 ns"""
    f0, current, up, down = 10e9, 0.2e-3, 3e-9, 5e-9
    time = np.arange(0, 7e-9, 0.5e-12)
    frequency = f0 + drift * time + pushing * current * ((time >= up) & (time < down))
    phase = 2 * math.pi * np.cumsum(frequency) * 0.5e-12
    return time, np.sin(phase), up, down, current


def test_pushing_known():
    # 6.7 MHz/mA over a drift of 50 MHz/us, and the opposite sign
    for pushing in (6.7e9, -3.1e9):
        time, tank, up, down, current = synthetic_push(pushing, drift=5e13)
        close(nb.tail_pushing(time, tank, up, down, current, 0.5e-9), pushing, 0.01 * abs(pushing), "tail pushing")


def test_flicker_pushing():
    # 1e-19 A^2/Hz of slow tail noise at 1 MHz, less its 1e-21 at 100 MHz, pushed at 5 MHz/mA,
    # is (5e9 / 1e6)^2 0.99e-19 = 2.475e-12 rad^2/Hz. The tail current flows into tp alone,
    # beside a differential white floor that shows twice in i(tp) - i(tn). One point with ten
    # times the excess must not move the median.
    f0 = 10e9
    frequency = np.logspace(5, 11, 61)
    floor = 1e-22
    excess = 1e-19 * (1e6 / frequency)
    spectra = []
    for index in range(16):
        scale = 10.0 if index == 3 else 1.0
        tail_into_tp = scale * excess
        spectra.append((frequency, np.sqrt(4 * floor + tail_into_tp)))
    isf = nb.fourier_fit(2 * math.pi * np.arange(24) / 24, np.cos(2 * math.pi * np.arange(24) / 24) * 1e12)
    points = 2 * math.pi * np.arange(16) / 16
    _, s_flicker, _ = nb.oscillator_phase_noise(isf, points, spectra, f0, np.array([1e6]), 5e9)
    close(s_flicker[0] / 2.475e-12, 1.0, 0.01, "flicker phase noise over its known value")


def test_push_garbled():
    time, tank, up, down, current = synthetic_push(6.7e9)
    raises(nb.tail_pushing, time[time < 4e-9], tank[time < 4e-9], up, down, current, 0.5e-9)
    raises(nb.read_push, case("noise_kicks_garbled.txt"))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "push.txt")
        with open(path, "w") as handle:
            handle.write("up down current\n5e-9 3e-9 2e-4\n")
        raises(nb.read_push, path)


def test_pump_gating():
    # off 1, on 1 + 4 white + 9 flicker, duty 0.1: 1 + 0.4 + 0.09
    off, on, flicker = np.array([1.0]), np.array([14.0]), np.array([9.0])
    close(nb.gated_pump(off, on, flicker, 0.1)[0], 1.49, 1e-9, "chopped pump noise")
    close(nb.gated_pump(off, on, np.array([0.0]), 0.1)[0], 2.3, 1e-9, "chopped white pump noise")
    raises(nb.gated_pump, off, on, flicker, 1.5)


def test_raw_flicker():
    # pump flicker sources 3e-8 and 4e-8 V/sqrt(Hz) at the first point, 6e-8 and 8e-8 at the
    # second, beside a flicker source outside the pump and thermal noise inside it
    frequency, flicker = nb.read_flicker(case("noise_pump_ok.raw"), "xcp")
    close(frequency[1], 1e4, 1e-6, "second frequency")
    close(flicker[0], 5e-8, 1e-12, "pump flicker at 1 kHz")
    close(flicker[1], 1e-7, 1e-12, "pump flicker at 10 kHz")
    raises(nb.read_flicker, case("noise_pump_ok.raw"), "xpfd")
    raises(nb.read_flicker, case("noise_pump_cut.raw"), "xcp")
    raises(nb.read_flicker, case("noise_missing.raw"), "xcp")


def write_raw(path, columns):
    """An ASCII raw file of one transient from a dict of equal-length columns, time first"""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.9e}")
        lines += [f"\t{columns[name][point]:.9e}" for name in names[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def pfd_columns():
    """UP rising 50 ps after ref and falling 50 ps after rstb, each stage 10 ps after the last,
    every node a 20 ps ramp between 0 and 1.2 V"""
    time = np.arange(0, 2e-9, 0.5e-12)
    ramp = lambda moment, rising: np.clip((time - moment) / 20e-12 + 0.5, 0, 1) * 1.2 if rising \
        else (1 - np.clip((time - moment) / 20e-12 + 0.5, 0, 1)) * 1.2
    both = lambda first, second: ramp(first, True) - ramp(second, True)
    down_up = lambda first, second: 1.2 - ramp(first, True) + ramp(second, True)
    return {
        "time": time,
        "v(ref)": ramp(1.00e-9, True),
        "v(xpfd.xffup.clkneg)": ramp(1.01e-9, False),
        "v(xpfd.xffup.clkpos)": ramp(1.02e-9, True),
        "v(xpfd.xffup.net5)": both(1.03e-9, 1.43e-9),
        "v(xpfd.xffup.net1)": down_up(1.04e-9, 1.44e-9),
        "v(up)": both(1.05e-9, 1.45e-9),
        "v(xpfd.rstb)": ramp(1.40e-9, False),
        "v(xpfd.xffup.net6)": ramp(1.41e-9, True),
        "v(xpfd.xffup.net4)": ramp(1.42e-9, False),
    }


def test_pfd_instants():
    # Every input level lasts 0.24 V / 60 mV/ps = 4 ps. The output leaves its rail 8 ps before
    # its crossing, 2 ps after the input's, so the two levels past the middle fall inside its
    # edge, 8 ps in all, and up to one 0.5 ps sample more where the rail is left between samples.
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pfd.raw")
        write_raw(path, pfd_columns())
        held, stages = nb.pfd_instants(path, 1.2)
    if len(stages) != len(nb.PFD_STAGES) or "up" not in held:
        raise Failure(f"{len(stages)} stages and held nodes {held}")
    for stage in stages:
        close(stage["slope"], 6e10, 1.2e9, f"slope of {stage['target']}")
        close(sum(stage["dwell"]), 8e-12, 0.6e-12, f"dwell inside the edge of {stage['target']}")
    # net5 to net1 comes twice; UP is still low at the rising one and high at the falling one
    close(float(np.max(stages[3]["values"]["up"])), 0.0, 1e-6, "UP at the rising net5 instants")
    close(float(np.min(stages[8]["values"]["up"])), 1.2, 1e-6, "UP at the falling net5 instants")
    close(float(stages[0]["values"]["ref"][2]), 0.6, 0.01, "ref at the middle level")


def test_pfd_edge():
    # 3 pA/sqrt(Hz) for 8 ps on 5 fF (100 uA at 20 mV/ps) that crosses at 30 mV/ps, so 150 uA:
    # sqrt(9e-24 8e-12 / 2) / 1.5e-4 = 40 fs. Flat noise has no slow part.
    # Levels outside the edge are not run, and their spectra are missing.
    frequency = np.logspace(5, 11, 31)
    spectra = [None] * 3 + [(frequency, np.full_like(frequency, 3e-12))] * 2
    stage = dict(target="up", dwell=[0, 0, 0, 4e-12, 4e-12], rates=[1e9, 1e9, 1e9, 2e10, 1e10], slope=3e10)
    if nb.pfd_levels(stage) != [3, 4] or nb.pfd_levels(dict(stage, rates=[3e10, 0, 0, 1, 1])) != [0, 3, 4]:
        raise Failure("PFD levels to run")
    sigma, psd = nb.pfd_edge(spectra, [1e-6, 1e-6, 1e-6, 1e-4, 5e-5], stage, 312.5e6)
    close(sigma, 40e-15, 0.4e-15, "PFD stage jitter")
    close(float(psd([1e6])[0]) * 156.25e6, 1.6e-27, 0.02e-27, "flat PSD over half the rate")
    doubled = [None] * 3 + [(frequency, np.full_like(frequency, 6e-12))] * 2
    close(nb.pfd_edge(doubled, [1e-6, 1e-6, 1e-6, 1e-4, 5e-5], stage, 312.5e6)[0], 80e-15, 0.8e-15,
          "PFD stage jitter with twice the noise")


def test_pfd_garbled():
    raises(nb.pfd_instants, case("noise_pump_ok.raw"), 1.2)
    columns = pfd_columns()
    del columns["v(xpfd.xffup.net6)"]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pfd.raw")
        write_raw(path, columns)
        raises(nb.pfd_instants, path, 1.2)
        columns = pfd_columns()
        columns["v(up)"] = np.zeros_like(columns["time"])
        write_raw(path, columns)
        raises(nb.pfd_instants, path, 1.2)


# Worst picks

def test_worst_both_orders():
    if nb.worst({"oscillator": 0.3, "pump": 0.7})[0] != "pump":
        raise Failure("worst of oscillator 0.3, pump 0.7")
    if nb.worst({"pump": 0.7, "oscillator": 0.3})[0] != "pump":
        raise Failure("worst of pump 0.7, oscillator 0.3")
    if nb.worst({"slow": 1.1, "typ": 0.8, "fast": 0.9}) != ("slow", 1.1):
        raise Failure("worst corner, slow first")
    if nb.worst({"typ": 0.8, "fast": 0.9, "slow": 1.1}) != ("slow", 1.1):
        raise Failure("worst corner, slow last")
    raises(nb.worst, {})


# Inputs that must fail

def test_noise_ok():
    frequency, density = nb.read_noise(case("noise_ok.txt"))
    close(density[0], 4.07e-9, 1e-12, "density of the good file")
    if len(frequency) != 5:
        raise Failure(f"{len(frequency)} rows read from the good file")


def test_noise_missing():
    raises(nb.read_noise, case("noise_not_there.txt"))


def test_noise_garbled():
    for name in ("noise_garbled.txt", "noise_no_header.txt", "noise_short_row.txt", "noise_negative.txt",
                 "noise_nan.txt", "noise_wrong_columns.txt", "noise_empty.txt", "noise_descending.txt"):
        raises(nb.read_noise, case(name))


def test_isf_garbled():
    raises(nb.read_waves, case("noise_isf_garbled.txt"), ["tank"])
    raises(nb.read_waves, case("noise_isf_no_tank.txt"), ["tank"])
    raises(nb.read_kicks, case("noise_kicks_garbled.txt"))


def test_isf_unsampled():
    # kicks bunched in a third of the cycle can't give the ISF
    phases = np.linspace(0, 2, 20)
    raises(nb.fourier_fit, phases, np.sin(phases))


def test_parameters_garbled():
    raises(nb.read_parameters, "kvp=450e6 r=two")
    raises(nb.read_parameters, "kvp")
    raises(nb.read_parameters, "kvp=nan")


def test_budget_missing_run():
    with tempfile.TemporaryDirectory() as folder:
        status = nb.main(["budget", "--isf", folder, "--osc", folder, "--chain", folder, "--cml", folder, folder,
                          "--pump", folder, "--bank", folder, "--pfd", folder, "--pfd-tran", folder,
                          "--parameters", "kvp=1"])
    if status == 0:
        raise Failure("the budget passed without any run")


def main():
    tests = {name[5:]: function for name, function in globals().items() if name.startswith("test_")}
    if len(sys.argv) != 2 or sys.argv[1] not in tests:
        print(f"usage: noise_budget_test.py {'|'.join(sorted(tests))}", file=sys.stderr)
        return 2
    try:
        tests[sys.argv[1]]()
    except Failure as failure:
        print(f"fail: {failure}")
        return 1
    print("pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
