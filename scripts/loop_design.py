#!/usr/bin/env python3
"""Loop coefficients and passives of the second-order CIFF loop."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from hemiq import measure  # noqa: E402

FS = 160e6
T = 1 / FS
OSR = 16
BAND = 5e6
LEVELS = 20
FULL_SCALE_LSB = 8.0
OUT_OF_BAND_GAIN = 2.5

# Settling of the two closed integrators, as first-order lags on x1 and y, and the DAC's delay
# past t0 + T/2. CLKD leads t0 + T/2 by the segment registers' delay, so the DAC delay is zero
# at tt. The coefficients are matched for half a period plus 0.5 ns of the lags. An out-of-band
# gain of 3 reached end-code runs of 3 with a full-scale tone at RC x 0.81, so 2.5 is used.
LAG_X1 = 0.3e-9
LAG_Y = 0.5e-9
DAC_DELAY = 0.0
DESIGN_DELAY = 0.5 + (DAC_DELAY + 0.5e-9) / T

# Passive choices
R1 = 5e3
RZ_RATIO = 0.6
R2 = 10e3


def ntf_coefficients():
    """Denominator 1 + d1 z^-1 + d2 z^-2 with the least in-band noise at the gain limit.

    The cascade of two lossless sections with a direct path realises the loop only where
    k1^2 >= 4 k0 k2, so that condition bounds the search as well.
    """
    omega = np.linspace(0, np.pi, 2048)
    z = np.exp(1j * omega)
    band = omega <= np.pi / OSR
    best = None
    for d1 in np.arange(-1.2, 0.6, 0.01):
        for d2 in np.arange(-0.2, 0.8, 0.01):
            k2, k1, k0 = loop_coefficients(d1, d2)
            if k1 ** 2 < 1.02 * 4 * k0 * k2:
                continue
            poles = np.roots([1, d1, d2])
            if np.max(np.abs(poles)) >= 0.95:
                continue
            ntf = (1 - 1 / z) ** 2 / (1 + d1 / z + d2 / z ** 2)
            if np.max(np.abs(ntf)) > OUT_OF_BAND_GAIN:
                continue
            noise = np.mean(np.abs(ntf[band]) ** 2)
            if best is None or noise < best[0]:
                best = (noise, d1, d2)
    return best[1], best[2]


def loop_coefficients(d1, d2, delay=None):
    """k2, k1, k0 of the CT loop with an NRZ pulse that starts delay periods after the sample,
    matched to the NTF sample by sample."""
    if delay is None:
        delay = DESIGN_DELAY
    first = d1 + 2
    second = d2 - 1
    k2 = first + second
    k1 = k2 * (delay + 0.5) - second
    k0 = first - k1 * (1 - delay) - k2 * (1 - delay) ** 2 / 2
    return k2, k1, k0


def passives(k2, k1, k0):
    """Map k2, k1, k0 onto R1, Rz, C1, R2, C2 and Cff."""
    a = RZ_RATIO
    b = k0 / a
    discriminant = k1 ** 2 - 4 * a * b * k2
    if discriminant < 0:
        raise ValueError("no real integrator time constants for this Rz/R1")
    p = (k1 + np.sqrt(discriminant)) / (2 * b)
    q = k2 / p
    tau1, tau2 = T / p, T / q
    c2 = tau2 / R2
    return {"R1": R1, "Rz": a * R1, "C1": tau1 / R1, "R2": R2, "C2": c2, "Cff": b * c2,
            "tau1": tau1, "tau2": tau2, "a": a, "b": b}


def simulate(values, amplitude_lsb, cycles, rc_scale=1.0, tone_bin=3, substeps=64,
             lag_x1=LAG_X1, lag_y=LAG_Y, dac_delay=DAC_DELAY):
    """Behavioural CT loop: returns codes and the coarse-to-fine drift of y in LSB."""
    tau1 = values["tau1"] * rc_scale
    tau2 = values["tau2"] * rc_scale
    a, b = values["a"], values["b"]
    frequency = tone_bin * FS / cycles
    dt = T / substeps
    s1 = s2 = x1 = y = 0.0
    dac = pending = 0.0
    follow_x1 = 1 - np.exp(-dt / lag_x1) if lag_x1 > 0 else 1.0
    follow_y = 1 - np.exp(-dt / lag_y) if lag_y > 0 else 1.0
    update = int(round((T / 2 + dac_delay) / dt))
    if update >= substeps * 3 // 4:
        raise ValueError("the DAC must update before the coarse sample")
    codes = np.zeros(cycles, dtype=int)
    drift = np.zeros(cycles)
    y_coarse = 0.0
    for n in range(cycles):
        for step in range(substeps):
            t = n * T + step * dt
            if step == update:
                dac = pending
            if step == substeps * 3 // 4:
                y_coarse = y
            u = amplitude_lsb * np.sin(2 * np.pi * frequency * (t + dt / 2)) - dac
            s1 += u * dt / tau1
            x1 += (s1 + a * u - x1) * follow_x1
            s2 += x1 * dt / tau2
            y += (s2 + b * x1 - y) * follow_y
        code = int(np.clip(np.floor(y) + 10, 0, LEVELS - 1))
        codes[n] = code
        drift[n] = y - y_coarse
        pending = code - 9.5
    return codes, drift


def main():
    d1, d2 = ntf_coefficients()
    k2, k1, k0 = loop_coefficients(d1, d2)
    values = passives(k2, k1, k0)
    omega = np.linspace(0, np.pi, 4096)
    z = np.exp(1j * omega)
    gain = np.max(np.abs((1 - 1 / z) ** 2 / (1 + d1 / z + d2 / z ** 2)))
    print(f"NTF = (1 - z^-1)^2 / (1 {d1:+.3f} z^-1 {d2:+.3f} z^-2), out-of-band gain {gain:.2f}")
    print(f"k2 = {k2:.3f}, k1 = {k1:.3f}, k0 = {k0:.3f}")
    for name in ("R1", "Rz", "R2"):
        print(f"{name} = {values[name] / 1e3:.3f} kOhm")
    for name in ("C1", "C2", "Cff"):
        print(f"{name} = {values[name] * 1e12:.3f} pF")
    print(f"Iu = {0.0375 / R1 * 1e6:.2f} uA")
    cycles = 4096
    amplitude = FULL_SCALE_LSB * 10 ** (-3 / 20)
    print(f"loop delay {DESIGN_DELAY:.3f} T, lags of {LAG_X1 * 1e9:.1f} ns on x1 and "
          f"{LAG_Y * 1e9:.1f} ns on y, DAC delay {DAC_DELAY * 1e9:.1f} ns", flush=True)
    for scale in (0.81, 1.0, 1.21):
        codes, drift = simulate(values, amplitude, cycles, rc_scale=scale, tone_bin=49)
        sqnr = measure.sndr(codes - 9.5, FS, BAND)
        runs = measure.end_run_max(codes, LEVELS)
        print(f"RC x {scale:.2f}: SQNR {sqnr:.1f} dB at -3 dBFS, end-code run {runs}, "
              f"coarse-to-fine drift {np.max(np.abs(drift)) * 75:.0f} mV", flush=True)

    # check stability with a full-scale tone at the fast passives
    codes, _ = simulate(values, FULL_SCALE_LSB * 0.999, cycles, rc_scale=0.81, tone_bin=49)
    print(f"RC x 0.81, full-scale tone: end-code run {measure.end_run_max(codes, LEVELS)}")


if __name__ == "__main__":
    main()
