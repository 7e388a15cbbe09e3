"""I/Q gain imbalance, phase error and image rejection from the I and Q records of one quadrature run.

The I path's LO is cos(w_LO t) and the Q path's lags it by 90 degrees, sin(w_LO t). With the LO
one IF above the RF, as in every LOFEM bench, an RF line cos(w_RF t + theta) gives
cos(w_IF t - theta) / 2 in I and sin(w_IF t - theta) / 2 = cos(w_IF t - theta - 90) / 2 in Q, so
the wanted Q line lags the I line by 90 degrees. The image at w_LO + w_IF gives
cos(w_IF t + theta) / 2 and -sin(w_IF t + theta) / 2, so its Q line leads by 90 degrees, and LO
phases swapped between the two ports (or one IF pair reversed) make Q lead as well. We refuse such
a pair. The gain imbalance is I over Q and the phase error is the Q line's lag less 90 degrees,
both signed, and each record must pass every check of `lofem.spectrum`.
"""

import math
import sys

import numpy as np

from lofem.model import image_rejection_db
from lofem.spectrum import RecordError, coherent_lines, gain_figures, record_main, BIN_TOLERANCE, GRID_TOLERANCE

# both records carry v(rf_in) of the same run
RF_MATCH = 1e-3


def checked_lines(label, path, *arguments):
    try:
        return coherent_lines(path, *arguments)
    except RecordError as error:
        raise RecordError(f"{label} record: {error}")


def quadrature_figures(i_path, q_path, rf_hz, lo_hz, if_hz=264e6, start=30e-9, periods=4, power_dbm=-40.0):
    """Gain of each path, I/Q gain imbalance, phase error and image rejection, or raise RecordError."""
    if abs(abs(lo_hz - rf_hz) - if_hz) > BIN_TOLERANCE * if_hz:
        raise RecordError(f"IF {if_hz:.6g} Hz is not the distance from the RF {rf_hz:.6g} Hz to the LO {lo_hz:.6g} Hz")
    arguments = (rf_hz, lo_hz, if_hz, start, periods, power_dbm)
    in_phase = checked_lines("I", i_path, *arguments)
    quadrature = checked_lines("Q", q_path, *arguments)

    times = in_phase.times
    step = (times[-1] - times[0]) / (len(times) - 1)
    if len(quadrature.times) != len(times) or np.max(np.abs(quadrature.times - times)) > GRID_TOLERANCE * step:
        raise RecordError("the I and Q records are not on the same time grid and window")
    if abs(quadrature.rf - in_phase.rf) > RF_MATCH * abs(in_phase.rf):
        raise RecordError("the RF lines at rf_in of the I and Q records differ, so they are not from one run")

    lag_deg = math.degrees(np.angle(in_phase.intermediate * np.conj(quadrature.intermediate)))
    if lag_deg < 0:
        raise RecordError(
            f"the Q line leads the I line by {-lag_deg:.1f} deg where it must lag: the LO phases are swapped "
            f"between the I and Q ports (or one IF pair is reversed), or the pair is the image of a high-side LO")

    gain_i = gain_figures(in_phase)["cg_db"]
    gain_q = gain_figures(quadrature)["cg_db"]
    imbalance = gain_i - gain_q
    phase_error = lag_deg - 90.0
    return {
        "cg_i_db": gain_i,
        "cg_q_db": gain_q,
        "gain_imbalance_db": imbalance,
        "gain_imbalance_abs_db": abs(imbalance),
        "phase_error_deg": phase_error,
        "phase_error_abs_deg": abs(phase_error),
        "irr_db": image_rejection_db(imbalance, phase_error),
    }


def main(argv=None):
    return record_main("iq", __doc__.splitlines()[0], quadrature_figures, argv, records=("i_record", "q_record"))


if __name__ == "__main__":
    sys.exit(main())
