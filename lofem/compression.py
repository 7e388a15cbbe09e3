"""Gain compression of the chain from two coherent records taken at different input powers.

Each record is measured by `lofem.spectrum` at its own available power, so the level check
there holds for both. Compression is the gain at the lowest power less the gain at the
highest, whatever order the records are given in.
"""

import argparse
import os
import sys

from lofem.spectrum import RecordError, add_window_arguments, conversion_gain


def compression_db(gains):
    """Gain at the lowest power less gain at the highest, from a {power_dbm: gain_db} map."""
    if len(gains) < 2:
        raise RecordError(f"need records at two powers, got {len(gains)}")
    return gains[min(gains)] - gains[max(gains)]


def parse_record(text):
    """Split PATH:POWER, where POWER is the available input power in dBm."""
    path, separator, power = text.rpartition(":")
    if not separator or not path:
        raise RecordError(f"{text}: expected PATH:POWER_DBM")
    try:
        return path, float(power)
    except ValueError:
        raise RecordError(f"{text}: power {power!r} is not a number")


def figure_name(power_dbm):
    sign = "m" if power_dbm < 0 else "p"
    return f"cg_{sign}{abs(power_dbm):g}_db".replace(".", "p")


def measure(records, rf_hz, lo_hz, if_hz=264e6, start=30e-9, periods=4):
    """Gain of each (path, power) record and the compression between them, or raise RecordError."""
    gains = {}
    for path, power in records:
        if power in gains:
            raise RecordError(f"two records at {power:g} dBm")
        gains[power] = conversion_gain(path, rf_hz, lo_hz, if_hz, start, periods, power)["cg_db"]
    figures = {figure_name(power): gains[power] for power in sorted(gains)}
    figures["compression_db"] = compression_db(gains)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("records", nargs="+", help="PATH:POWER_DBM, paths relative to $SIGNOFF_DIR when that is set")
    add_window_arguments(parser)
    arguments = parser.parse_args(argv)

    try:
        records = [parse_record(text) for text in arguments.records]
        records = [(os.path.join(os.environ.get("SIGNOFF_DIR", ""), path), power) for path, power in records]
        figures = measure(records, arguments.rf, arguments.lo, arguments.intermediate,
                          arguments.start, arguments.periods)
    except RecordError as error:
        print(f"compression: refused: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
