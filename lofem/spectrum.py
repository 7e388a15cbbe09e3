"""Conversion gain from a coherent transient record of v(rf_in) and the IF difference.

The bench writes both waveforms on one uniform time grid (ngspice `linearize` then
`wrdata`), so each column pair is time and value. We take a window of whole IF periods
after settling, where every tone of the 264 MHz grid falls exactly on a bin, and read
the bins without a window function. A record is refused unless the RF line is the
largest line at rf_in, at the level that the available power gives, with the LO line
well below it, so a bench with LO and RF swapped cannot report a gain. The IF line's phase
is given too, taken at the window's first sample, so that two records of one run can be compared.
"""

import argparse
import collections
import math
import os
import sys

import numpy as np

SOURCE_OHMS = 50.0
GAMMA_MAX = 0.36
LO_REJECT_DB = 20.0
GRID_TOLERANCE = 1e-3
BIN_TOLERANCE = 1e-6


class RecordError(Exception):
    """The record can't give a trustworthy gain."""


# the window's sample times, the complex RF line at rf_in and IF line, and the LO line's distance below the RF
Lines = collections.namedtuple("Lines", "times rf intermediate lo_rejection_db")


def read_columns(path, count):
    """Return the time column and the values of each of count vectors of a wrdata file."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    columns = 2 * count
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise RecordError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()[:60]}")
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 16:
        raise RecordError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.max(np.abs(data[:, 0::2] - time[:, None])) > 1e-15:
        raise RecordError(f"{path}: the vectors are on different time grids")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def read_record(path):
    """Return time, rf and if columns of a wrdata file with two vectors."""
    time, (rf, intermediate) = read_columns(path, 2)
    return time, rf, intermediate


def available_peak_volts(power_dbm, ohms=SOURCE_OHMS):
    """Peak voltage across a matched load for the given available power."""
    return math.sqrt(2.0 * ohms * 1e-3 * 10 ** (power_dbm / 10.0))


def window(time, start, length):
    """Indices of a uniform window [start, start + length), refusing gaps and short records."""
    if time[0] > start + 1e-15 or time[-1] < start + length - 1e-15:
        raise RecordError(
            f"record spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {start + length:.4g} s")
    steps = np.diff(time)
    # the mean step, because the printed times are rounded to a few digits
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise RecordError("record is not on a uniform time grid")
    count = int(round(length / step))
    if abs(count * step - length) > GRID_TOLERANCE * step:
        raise RecordError(f"time step {step:.6g} s does not divide the {length:.6g} s window")
    first = int(np.searchsorted(time, start - 0.5 * step))
    if first + count > len(time):
        raise RecordError("record ends inside the window")
    return first, count, step


def line_phasors(values):
    """Complex peak amplitude of every bin of a coherent window.

    The phase is that of a cosine at the window's first sample, so A cos(w t + phi) with t
    counted from that sample reads A e^{j phi}.
    """
    spectrum = 2.0 * np.fft.rfft(values) / len(values)
    spectrum[0] /= 2.0
    return spectrum


def line_amplitudes(values):
    """Peak amplitude of every bin of a coherent window."""
    return np.abs(line_phasors(values))


def bin_of(frequency, length):
    cycles = frequency * length
    index = int(round(cycles))
    if abs(cycles - index) > BIN_TOLERANCE * max(1.0, cycles):
        raise RecordError(f"{frequency:.6g} Hz is not coherent in a {length:.6g} s window")
    return index


def coherent_lines(path, rf_hz, lo_hz, if_hz=264e6, start=30e-9, periods=4, power_dbm=-40.0):
    """Check one record and return its Lines, or raise RecordError."""
    time, rf, intermediate = read_record(path)
    length = periods / if_hz
    first, count, step = window(time, start, length)
    if 2.0 * max(rf_hz, lo_hz) * step >= 1.0:
        raise RecordError(f"time step {step:.3g} s does not resolve {max(rf_hz, lo_hz):.4g} Hz")

    rf_phasors = line_phasors(rf[first:first + count])
    if_phasors = line_phasors(intermediate[first:first + count])
    rf_lines, if_lines = np.abs(rf_phasors), np.abs(if_phasors)
    rf_bin = bin_of(rf_hz, count * step)
    lo_bin = bin_of(lo_hz, count * step)
    if_bin = bin_of(if_hz, count * step)

    largest = int(np.argmax(rf_lines[1:])) + 1
    if largest != rf_bin:
        raise RecordError(
            f"largest line at rf_in is {largest / (count * step):.6g} Hz, not the RF at {rf_hz:.6g} Hz")
    matched = available_peak_volts(power_dbm)
    low, high = matched * (1 - GAMMA_MAX), matched * (1 + GAMMA_MAX)
    if not low <= rf_lines[rf_bin] <= high:
        raise RecordError(
            f"RF line at rf_in is {rf_lines[rf_bin] * 1e3:.4g} mV, outside {low * 1e3:.4g} to {high * 1e3:.4g} mV "
            f"for {power_dbm:g} dBm with |gamma| <= {GAMMA_MAX}")
    lo_rejection = 20 * math.log10(rf_lines[rf_bin] / max(rf_lines[lo_bin], 1e-30))
    if lo_rejection < LO_REJECT_DB:
        raise RecordError(f"LO line at rf_in only {lo_rejection:.1f} dB below the RF line")
    if if_lines[if_bin] <= 0:
        raise RecordError("no IF line")

    return Lines(time[first:first + count], complex(rf_phasors[rf_bin]), complex(if_phasors[if_bin]), lo_rejection)


def if_line(path, rf_hz, lo_hz, if_hz=264e6, start=30e-9, periods=4, power_dbm=-40.0):
    """Complex IF line of one record in peak volts, phase at the window's first sample, or raise RecordError."""
    return coherent_lines(path, rf_hz, lo_hz, if_hz, start, periods, power_dbm).intermediate


def gain_figures(lines):
    """Figures of one checked record, if_phase_deg in the record's own window."""
    rf, intermediate = abs(lines.rf), abs(lines.intermediate)
    return {
        "cg_db": 20 * math.log10(intermediate / rf),
        "rf_in_mv": rf * 1e3,
        "if_mv": intermediate * 1e3,
        "lo_at_rf_in_db": -lines.lo_rejection_db,
        "if_phase_deg": math.degrees(np.angle(lines.intermediate)),
    }


def conversion_gain(path, rf_hz, lo_hz, if_hz=264e6, start=30e-9, periods=4, power_dbm=-40.0):
    """Measure the voltage conversion gain of one record, or raise RecordError."""
    return gain_figures(coherent_lines(path, rf_hz, lo_hz, if_hz, start, periods, power_dbm))


def add_window_arguments(parser):
    """The tones and the coherent window, shared by every command that reads a record."""
    parser.add_argument("--rf", type=float, required=True, help="RF frequency in Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--if", dest="intermediate", type=float, default=264e6)
    parser.add_argument("--start", type=float, default=30e-9, help="window start in s")
    parser.add_argument("--periods", type=int, default=4, help="IF periods in the window")


def record_main(program, description, measure, argv=None, prefix=False, records=("record",)):
    """Command line of a measurement on the wrdata records named in records, printing name = value lines."""
    parser = argparse.ArgumentParser(description=description)
    for record in records:
        parser.add_argument(record, help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    add_window_arguments(parser)
    parser.add_argument("--power", type=float, default=-40.0, help="available RF power in dBm")
    if prefix:
        parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    arguments = parser.parse_args(argv)

    paths = [os.path.join(os.environ.get("SIGNOFF_DIR", ""), getattr(arguments, record)) for record in records]
    try:
        figures = measure(*paths, arguments.rf, arguments.lo, arguments.intermediate,
                          arguments.start, arguments.periods, arguments.power)
    except RecordError as error:
        print(f"{program}: refused: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{getattr(arguments, 'prefix', '')}{name} = {value:.4f}")
    return 0


def main(argv=None):
    return record_main("spectrum", __doc__.splitlines()[0], conversion_gain, argv, prefix=True)


if __name__ == "__main__":
    sys.exit(main())
