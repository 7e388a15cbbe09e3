"""Gain of each stage of the chain from one coherent transient record.

The bench writes rf_in, d2, both mixer inputs, both mixer outputs and both IF ports on one
uniform time grid. We take the same window as `lofem.spectrum` and read the RF line at rf_in,
d2 and rfp - rfn, and the IF line at ifp - ifn and if_p - if_n. The record must pass the same
checks as a conversion record, so a bench with LO and RF swapped cannot report a stage gain.
"""

import math
import sys

import numpy as np

from lofem.spectrum import (RecordError, available_peak_volts, bin_of, line_amplitudes, read_columns, record_main,
                            window, GAMMA_MAX, LO_REJECT_DB)

NODES = ("rf_in", "d2", "rfp", "rfn", "ifp", "ifn", "if_p", "if_n")

# stage name, input pair, output pair; a pair is (positive, negative) with None for ground
STAGES = (
    ("lna", ("rf_in", None), ("d2", None)),
    ("balun", ("d2", None), ("rfp", "rfn")),
    ("mixer", ("rfp", "rfn"), ("ifp", "ifn")),
    ("ifbuf", ("ifp", "ifn"), ("if_p", "if_n")),
)


def read_nodes(path):
    """Return the time column and a {node: values} map of a wrdata file holding NODES in order."""
    time, values = read_columns(path, len(NODES))
    return time, dict(zip(NODES, values))


def pair_values(nodes, pair):
    positive, negative = pair
    return nodes[positive] - (nodes[negative] if negative else 0.0)


def stage_gains(path, rf_hz, lo_hz, if_hz=264e6, start=30e-9, periods=4, power_dbm=-40.0):
    """Voltage gain of each stage and of the chain in dB, or raise RecordError."""
    time, nodes = read_nodes(path)
    first, count, step = window(time, start, periods / if_hz)
    if 2.0 * max(rf_hz, lo_hz) * step >= 1.0:
        raise RecordError(f"time step {step:.3g} s does not resolve {max(rf_hz, lo_hz):.4g} Hz")
    length = count * step
    rf_bin, lo_bin, if_bin = (bin_of(frequency, length) for frequency in (rf_hz, lo_hz, if_hz))

    def lines(pair):
        return line_amplitudes(pair_values(nodes, pair)[first:first + count])

    source = lines(("rf_in", None))
    largest = int(np.argmax(source[1:])) + 1
    if largest != rf_bin:
        raise RecordError(f"largest line at rf_in is {largest / length:.6g} Hz, not the RF at {rf_hz:.6g} Hz")
    matched = available_peak_volts(power_dbm)
    if not matched * (1 - GAMMA_MAX) <= source[rf_bin] <= matched * (1 + GAMMA_MAX):
        raise RecordError(f"RF line at rf_in is {source[rf_bin] * 1e3:.4g} mV, off the level of {power_dbm:g} dBm")
    if 20 * math.log10(source[rf_bin] / max(source[lo_bin], 1e-30)) < LO_REJECT_DB:
        raise RecordError(f"LO line at rf_in within {LO_REJECT_DB:g} dB of the RF line")

    # the mixer's inputs carry the RF, its outputs and the buffer's the IF
    level = {}
    for pair in {pair for _, *pairs in STAGES for pair in pairs}:
        frequency_bin = if_bin if pair[0] in ("ifp", "if_p") else rf_bin
        level[pair] = lines(pair)[frequency_bin]
        if level[pair] <= 0:
            raise RecordError(f"no line at {'-'.join(node for node in pair if node)}")

    figures = {}
    for name, source_pair, output_pair in STAGES:
        figures[f"{name}_db"] = 20 * math.log10(level[output_pair] / level[source_pair])
    figures["cg_db"] = 20 * math.log10(level[("if_p", "if_n")] / level[("rf_in", None)])
    figures["rf_mv"] = level[("rfp", "rfn")] * 1e3
    figures["ifm_mv"] = level[("ifp", "ifn")] * 1e3
    return figures


def main(argv=None):
    return record_main("stages", __doc__.splitlines()[0], stage_gains, argv)


if __name__ == "__main__":
    sys.exit(main())
