import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from lofem import iq, model, spectrum
from tones import STEP, write_columns, write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")
RF, LO, IF = 7128e6, 7392e6, 264e6
IMAGE = LO + IF
MATCHED = spectrum.available_peak_volts(-40.0)


def multiplier_pair(directory, rf_hz=RF, q_below_db=0.0, q_lag_deg=90.0, swap=False, flip_q=False,
                    step=STEP, offset=0.0, rf_phase_deg=40.0):
    """I and Q records of ideal multipliers, the I path's LO cos(w_LO t) and the Q path's lagging it by q_lag_deg.

    Each path has a voltage gain of 10 at the IF, less q_below_db on Q. swap exchanges the LOs
    of the two paths and flip_q reverses the Q path's IF pair.
    """
    time = np.arange(offset, 48e-9 + step / 2, step)
    rf = MATCHED * np.cos(2 * np.pi * rf_hz * time + math.radians(rf_phase_deg))
    lo_i = np.cos(2 * np.pi * LO * time)
    lo_q = np.cos(2 * np.pi * LO * time - math.radians(q_lag_deg))
    if swap:
        lo_i, lo_q = lo_q, lo_i
    q_gain = 20 * 10 ** (-q_below_db / 20) * (-1 if flip_q else 1)
    i_path = write_columns(str(directory / "i.txt"), time, rf, 20 * rf * lo_i)
    q_path = write_columns(str(directory / "q.txt"), time, rf, q_gain * rf * lo_q)
    return i_path, q_path


def test_ideal_quadrature_lags_and_is_balanced(tmp_path):
    figures = iq.quadrature_figures(*multiplier_pair(tmp_path), RF, LO)
    assert figures["cg_i_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["cg_q_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["gain_imbalance_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["irr_db"] > 100


@pytest.mark.parametrize("q_below_db, q_lag_deg, imbalance, error", [
    (0.3, 92.0, 0.3, 2.0),
    (-0.3, 88.0, -0.3, -2.0),
    (0.55, 89.0, 0.55, -1.0),
])
def test_known_imbalance(tmp_path, q_below_db, q_lag_deg, imbalance, error):
    figures = iq.quadrature_figures(*multiplier_pair(tmp_path, q_below_db=q_below_db, q_lag_deg=q_lag_deg), RF, LO)
    assert figures["gain_imbalance_db"] == pytest.approx(imbalance, abs=1e-4)
    assert figures["gain_imbalance_abs_db"] == pytest.approx(abs(imbalance), abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=1e-4)
    assert figures["phase_error_abs_deg"] == pytest.approx(abs(error), abs=1e-4)
    assert figures["irr_db"] == pytest.approx(model.image_rejection_db(imbalance, error), abs=1e-3)
    assert figures["cg_i_db"] - figures["cg_q_db"] == pytest.approx(imbalance, abs=1e-9)


def test_image_rejection_at_0p3_db_and_2_deg(tmp_path):
    # 32.2 dB, worked by hand in the model's tests
    figures = iq.quadrature_figures(*multiplier_pair(tmp_path, q_below_db=0.3, q_lag_deg=92.0), RF, LO)
    assert figures["irr_db"] == pytest.approx(32.2, abs=0.05)


def test_image_rejection_matches_a_hartley_combination(tmp_path):
    # advance Q by 90 deg and add it to I: the wanted RF and its image give the ratio that iq predicts
    wanted_dir, image_dir = tmp_path / "wanted", tmp_path / "image"
    wanted_dir.mkdir()
    image_dir.mkdir()
    wanted = multiplier_pair(wanted_dir, q_below_db=0.3, q_lag_deg=92.0)
    image = multiplier_pair(image_dir, rf_hz=IMAGE, q_below_db=0.3, q_lag_deg=92.0)

    def combined(pair, rf_hz):
        in_phase, quadrature = (spectrum.if_line(path, rf_hz, LO) for path in pair)
        return abs(in_phase + 1j * quadrature)

    rejection = 20 * math.log10(combined(wanted, RF) / combined(image, IMAGE))
    assert iq.quadrature_figures(*wanted, RF, LO)["irr_db"] == pytest.approx(rejection, abs=1e-3)


@pytest.mark.parametrize("options", [{"swap": True}, {"flip_q": True}, {"rf_hz": IMAGE}])
def test_q_leading_is_refused(tmp_path, options):
    rf_hz = options.get("rf_hz", RF)
    pair = multiplier_pair(tmp_path, **options)
    with pytest.raises(spectrum.RecordError, match="Q line leads the I line by 90.0 deg.*swapped"):
        iq.quadrature_figures(*pair, rf_hz, LO)


def test_missing_record_is_refused(tmp_path):
    i_path, _ = multiplier_pair(tmp_path)
    with pytest.raises(spectrum.RecordError, match="Q record: .*no such record"):
        iq.quadrature_figures(i_path, str(tmp_path / "absent.txt"), RF, LO)


def test_garbled_record_is_refused(tmp_path):
    _, q_path = multiplier_pair(tmp_path)
    with pytest.raises(spectrum.RecordError, match="I record: .*not a number"):
        iq.quadrature_figures(os.path.join(CASES, "garbled_record.txt"), q_path, RF, LO)


@pytest.mark.parametrize("options", [{"step": 1 / (IF * 1000)}, {"offset": STEP / 2}])
def test_different_grids_are_refused(tmp_path, options):
    i_path, _ = multiplier_pair(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    _, q_path = multiplier_pair(other, **options)
    with pytest.raises(spectrum.RecordError, match="same time grid"):
        iq.quadrature_figures(i_path, q_path, RF, LO)


def test_records_of_two_runs_are_refused(tmp_path):
    i_path, _ = multiplier_pair(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    _, q_path = multiplier_pair(other, rf_phase_deg=70.0)
    with pytest.raises(spectrum.RecordError, match="not from one run"):
        iq.quadrature_figures(i_path, q_path, RF, LO)


@pytest.mark.parametrize("label", ["I", "Q"])
def test_rf_and_lo_swapped_is_refused_as_spectrum_refuses_it(tmp_path, label):
    good = write_record(str(tmp_path / "good.txt"), [(RF, MATCHED)], [(IF, 10 * MATCHED)])
    swapped = write_record(str(tmp_path / "swapped.txt"), [(LO, MATCHED), (RF, MATCHED / 10)], [(IF, 10 * MATCHED)])
    pair = (swapped, good) if label == "I" else (good, swapped)
    with pytest.raises(spectrum.RecordError, match=f"{label} record: largest line"):
        iq.quadrature_figures(*pair, RF, LO)


@pytest.mark.parametrize("scale, leak, message", [
    (2.0, 0.0, "RF line at rf_in is .* outside"),
    (1.0, MATCHED / 5, "LO line at rf_in only"),
])
def test_every_refusal_of_spectrum_holds_on_each_record(tmp_path, scale, leak, message):
    good = write_record(str(tmp_path / "good.txt"), [(RF, MATCHED)], [(IF, 10 * MATCHED)])
    bad = write_record(str(tmp_path / "bad.txt"), [(RF, scale * MATCHED), (LO, leak)], [(IF, 10 * MATCHED)])
    with pytest.raises(spectrum.RecordError, match=f"Q record: {message}"):
        iq.quadrature_figures(good, bad, RF, LO)


def test_if_off_the_mixing_product_is_refused(tmp_path):
    with pytest.raises(spectrum.RecordError, match="not the distance"):
        iq.quadrature_figures(*multiplier_pair(tmp_path), RF, LO, if_hz=2 * IF, periods=8)


def test_command_line(tmp_path, capsys, monkeypatch):
    multiplier_pair(tmp_path, q_below_db=0.3, q_lag_deg=92.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["i.txt", "q.txt", "--rf", str(RF), "--lo", str(LO)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["cg_i_db", "cg_q_db", "gain_imbalance_db", "gain_imbalance_abs_db",
                             "phase_error_deg", "phase_error_abs_deg", "irr_db"]
    assert float(printed["phase_error_deg"]) == pytest.approx(2.0, abs=1e-3)


def test_command_line_refuses_with_exit_status_alone(tmp_path, capsys, monkeypatch):
    multiplier_pair(tmp_path, swap=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main(["i.txt", "q.txt", "--rf", str(RF), "--lo", str(LO)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("iq: refused: the Q line leads")
