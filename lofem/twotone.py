"""Chain IIP3 from coherent two-tone records taken at two or more input levels."""

import argparse
import math
import os
import sys

import numpy as np

from lofem.compression import parse_record
from lofem.spectrum import (GAMMA_MAX, LO_REJECT_DB, RecordError, available_peak_volts, bin_of,
                            line_amplitudes, read_record, window)

WINDOW_START = 30e-9
WINDOW_LENGTH = 500e-9
IM3_SLOPE_TOLERANCE = 0.3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.15
FLOOR_MARGIN_DB = 20.0
FLOOR_SPAN_HZ = 60e6


def decibels(amplitude):
    return 20 * math.log10(max(amplitude, 1e-30))


def product_bins(low_hz, high_hz, if_low_hz, length):
    """Bins near the IF that can hold an intermodulation product of the tone pair."""
    spacing = high_hz - low_hz
    first = bin_of(if_low_hz - FLOOR_SPAN_HZ, length)
    last = bin_of(if_low_hz + spacing + FLOOR_SPAN_HZ, length)
    step = bin_of(spacing, length)
    offset = bin_of(if_low_hz, length) % step
    return first, last, [index for index in range(first, last + 1) if index % step in (0, offset)]


def tone_lines(path, low_hz, high_hz, lo_hz, power_dbm, start=WINDOW_START, length=WINDOW_LENGTH):
    """Fundamental and IM3 amplitudes at the IF of one record, or raise RecordError."""
    time, rf, intermediate = read_record(path)
    first, count, step = window(time, start, length)
    span = count * step
    if 2.0 * max(high_hz, lo_hz) * step >= 1.0:
        raise RecordError(f"time step {step:.3g} s does not resolve {max(high_hz, lo_hz):.4g} Hz")

    # both tones at rf_in, at their level, and the LO well below them
    rf_lines = line_amplitudes(rf[first:first + count])
    tone_bins = [bin_of(low_hz, span), bin_of(high_hz, span)]
    largest = sorted(int(index) for index in np.argsort(rf_lines[1:])[-2:] + 1)
    if largest != tone_bins:
        found = ", ".join(f"{index / span:.6g}" for index in largest)
        raise RecordError(f"largest lines at rf_in are at {found} Hz, not the tones at {low_hz:.6g} and {high_hz:.6g} Hz")
    matched = available_peak_volts(power_dbm)
    low, high = matched * (1 - GAMMA_MAX), matched * (1 + GAMMA_MAX)
    for index in tone_bins:
        if not low <= rf_lines[index] <= high:
            raise RecordError(
                f"tone at {index / span:.6g} Hz is {rf_lines[index] * 1e3:.4g} mV at rf_in, outside "
                f"{low * 1e3:.4g} to {high * 1e3:.4g} mV for {power_dbm:g} dBm with |gamma| <= {GAMMA_MAX}")
    lo_rejection = decibels(min(rf_lines[tone_bins])) - decibels(rf_lines[bin_of(lo_hz, span)])
    if lo_rejection < LO_REJECT_DB:
        raise RecordError(f"LO line at rf_in only {lo_rejection:.1f} dB below the tones")

    # IF tones and the IM3 products one spacing outside them
    if_lines = line_amplitudes(intermediate[first:first + count])
    if_low, if_high = abs(lo_hz - high_hz), abs(lo_hz - low_hz)
    spacing = if_high - if_low
    lines = {
        "fundamental_low": if_lines[bin_of(if_low, span)],
        "fundamental_high": if_lines[bin_of(if_high, span)],
        "im3_lower": if_lines[bin_of(if_low - spacing, span)],
        "im3_upper": if_lines[bin_of(if_high + spacing, span)],
    }
    if min(lines["fundamental_low"], lines["fundamental_high"]) <= 0:
        raise RecordError("no IF tone")

    # the products must stand clear of the numerical floor around them
    lowest, highest, products = product_bins(low_hz, high_hz, if_low, span)
    quiet = [if_lines[index] for index in range(lowest, highest + 1) if index not in products]
    floor = float(np.median(quiet))
    lines["floor"] = floor
    for name in ("im3_lower", "im3_upper"):
        if decibels(lines[name]) - decibels(floor) < FLOOR_MARGIN_DB:
            raise RecordError(
                f"{name} at {power_dbm:g} dBm is {decibels(lines[name]) - decibels(floor):.1f} dB above the floor, "
                f"less than {FLOOR_MARGIN_DB:g} dB")
    return lines


def slope(levels, values):
    return float(np.polyfit(levels, values, 1)[0])


def intercept(lines_by_level):
    """IIP3 of each IM3 product from the 1:1 and 3:1 lines through the measured levels."""
    levels = sorted(lines_by_level)
    if len(levels) < 2:
        raise RecordError(f"need records at two levels, got {len(levels)}")
    figures = {}
    fundamental = [decibels(math.sqrt(lines_by_level[level]["fundamental_low"] * lines_by_level[level]["fundamental_high"]))
                   for level in levels]
    figures["fundamental_slope"] = slope(levels, fundamental)
    if abs(figures["fundamental_slope"] - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
        raise RecordError(f"fundamental slope {figures['fundamental_slope']:.3f}, not 1 within {FUNDAMENTAL_SLOPE_TOLERANCE}")
    for side in ("lower", "upper"):
        products = [decibels(lines_by_level[level][f"im3_{side}"]) for level in levels]
        figures[f"im3_{side}_slope"] = slope(levels, products)
        if abs(figures[f"im3_{side}_slope"] - 3) > IM3_SLOPE_TOLERANCE:
            raise RecordError(
                f"IM3 {side} slope {figures[f'im3_{side}_slope']:.3f}, not 3 within {IM3_SLOPE_TOLERANCE}, "
                f"so the levels are outside the third-order region")
        # each level gives P + (fundamental - IM3) / 2, and the fixed-slope lines meet at their mean
        figures[f"iip3_{side}_dbm"] = float(np.mean(
            [level + (gain - product) / 2 for level, gain, product in zip(levels, fundamental, products)]))
    figures["iip3_dbm"] = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
    return figures


def level_name(power_dbm):
    sign = "m" if power_dbm < 0 else "p"
    return f"{sign}{abs(power_dbm):g}".replace(".", "p")


def measure(records, low_hz, high_hz, lo_hz, start=WINDOW_START, length=WINDOW_LENGTH):
    """Per-level lines and the extrapolated IIP3 of (path, power) records, or raise RecordError."""
    lines = {}
    for path, power in records:
        if power in lines:
            raise RecordError(f"two records at {power:g} dBm")
        lines[power] = tone_lines(path, low_hz, high_hz, lo_hz, power, start, length)
    figures = intercept(lines)
    for power in sorted(lines):
        name = level_name(power)
        figures[f"fundamental_{name}_dbv"] = decibels(
            math.sqrt(lines[power]["fundamental_low"] * lines[power]["fundamental_high"]))
        figures[f"im3_lower_{name}_dbv"] = decibels(lines[power]["im3_lower"])
        figures[f"im3_upper_{name}_dbv"] = decibels(lines[power]["im3_upper"])
        figures[f"floor_{name}_dbv"] = decibels(lines[power]["floor"])
    figures["level_count"] = len(lines)
    figures["level_lowest_dbm"] = min(lines)
    figures["level_highest_dbm"] = max(lines)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="+", help="PATH:POWER_DBM per tone, paths relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--low", type=float, required=True, help="lower RF tone in Hz")
    parser.add_argument("--high", type=float, required=True, help="upper RF tone in Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--start", type=float, default=WINDOW_START, help="window start in s")
    parser.add_argument("--length", type=float, default=WINDOW_LENGTH, help="window length in s")
    arguments = parser.parse_args(argv)

    try:
        records = [parse_record(text) for text in arguments.records]
        records = [(os.path.join(os.environ.get("SIGNOFF_DIR", ""), path), power) for path, power in records]
        figures = measure(records, arguments.low, arguments.high, arguments.lo, arguments.start, arguments.length)
    except RecordError as error:
        print(f"twotone: refused: {error}", file=sys.stderr)
        return 1
    levels = " ".join(f"{power:g}" for _, power in sorted(records, key=lambda record: record[1]))
    print(f"# levels {levels} dBm available per tone")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
