"""The loop's difference equations with ideal blocks.

Signals are in units of the DAC level (0.8 V differential is 1.0). s[m] is the input sample taken
in phase 1 of period m, and is dumped into stage 1 in phase 2 of period m + 1, so

    v1[n] = -v1[n-2] - (s[n-1] - d[n-2]) / 4
    v2[n] = -v2[n-2] - c2 (v1[n-2] - d[n-2] / 2)
    d[n]  = sgn(v2[n])

and DOUT in period n + 1 is d[n].
"""

import numpy as np

FS_HZ = 20e6
PERIOD_S = 1 / FS_HZ


def modulate(samples, c2=0.5, clip=None, d_reset=-1.0):
    """Runs the loop from the reset state (all charges zero, DAC latches cleared to d_reset).

    Returns (d, v1, v2), one entry per period. `clip` limits |v1| and |v2| (in DAC units)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    v1 = np.zeros(count + 2)
    v2 = np.zeros(count + 2)
    d = np.full(count + 2, d_reset)
    s = np.concatenate(([0.0, 0.0], samples))
    for n in range(2, count + 2):
        v1[n] = -v1[n - 2] - (s[n - 1] - d[n - 2]) / 4
        v2[n] = -v2[n - 2] - c2 * (v1[n - 2] - d[n - 2] / 2)
        if clip is not None:
            v1[n] = np.clip(v1[n], -clip, clip)
            v2[n] = np.clip(v2[n], -clip, clip)
        d[n] = 1.0 if v2[n] > 0 else -1.0
    return d[2:], v1[2:], v2[2:]


def tone(count, amplitude, tone_hz, phase_rad, start_s=0.0, offset_s=0.0):
    """Samples of amplitude * sin(2 pi f (t - start) + phase) at t = n T + offset."""
    times = np.arange(count) * PERIOD_S + offset_s
    return amplitude * np.sin(2 * np.pi * tone_hz * (times - start_s) + phase_rad)


def dbfs_amplitude(dbfs):
    return 10 ** (dbfs / 20)
