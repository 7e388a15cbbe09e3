"""Synthetic records in the layout that the conversion benches write."""

import numpy as np

IF_HZ = 264e6
# 1280 samples an IF period, as the benches resample
STEP = 1 / (IF_HZ * 1280)


def tone(time, line, wave):
    """A line is (frequency in Hz, peak volts) or (frequency, peak volts, phase in degrees)."""
    frequency, amplitude, *phase = line
    return amplitude * wave(2 * np.pi * frequency * time + np.radians(phase[0] if phase else 0.0))


def write_columns(path, time, rf, intermediate):
    with open(path, "w") as handle:
        for row in zip(time, rf + 0 * time, time, intermediate + 0 * time):
            handle.write(" %.9e %.9e %.9e %.9e\n" % row)
    return path


def write_record(path, rf_lines, if_lines, start=0.0, stop=48e-9, step=STEP, jitter=0.0, noise=0.0, seed=1):
    """rf_lines are sines and if_lines cosines, noise the rms volts added to the IF."""
    time = np.arange(start, stop + step / 2, step)
    if jitter:
        time = time + jitter * step * np.sin(np.arange(len(time)))
    rf = sum(tone(time, line, np.sin) for line in rf_lines)
    intermediate = sum(tone(time, line, np.cos) for line in if_lines)
    if noise:
        intermediate = intermediate + np.random.default_rng(seed).normal(0.0, noise, len(time))
    return write_columns(path, time, rf, intermediate)
