import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from lofem import spectrum
import tones
from tones import write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")
RF, LO, IF = 7128e6, 7392e6, 264e6
MATCHED = spectrum.available_peak_volts(-40.0)


def record(tmp_path, rf_lines, if_lines, **options):
    return write_record(str(tmp_path / "record.txt"), rf_lines, if_lines, **options)


def test_level_of_minus_40_dbm():
    assert MATCHED == pytest.approx(3.1623e-3, rel=1e-4)


def test_known_tone_gain(tmp_path):
    path = record(tmp_path, [(RF, MATCHED), (LO, MATCHED / 100)], [(IF, 10 * MATCHED)])
    figures = spectrum.conversion_gain(path, RF, LO)
    assert figures["cg_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["rf_in_mv"] == pytest.approx(3.1623, abs=0.005)
    assert figures["lo_at_rf_in_db"] == pytest.approx(-40.0, abs=0.05)


def test_gain_below_unity_keeps_its_sign(tmp_path):
    path = record(tmp_path, [(RF, MATCHED)], [(IF, MATCHED / 2)])
    assert spectrum.conversion_gain(path, RF, LO)["cg_db"] == pytest.approx(-6.02, abs=0.02)


def test_lo_and_rf_swapped_is_refused(tmp_path):
    # the divisor would be the small LO leakage at rf_in, and the gain about 20 dB high
    path = record(tmp_path, [(LO, MATCHED), (RF, MATCHED / 10)], [(IF, 10 * MATCHED)])
    with pytest.raises(spectrum.RecordError, match="largest line"):
        spectrum.conversion_gain(path, RF, LO)


def test_swapped_frequency_arguments_are_refused(tmp_path):
    path = record(tmp_path, [(RF, MATCHED), (LO, MATCHED / 100)], [(IF, 10 * MATCHED)])
    with pytest.raises(spectrum.RecordError):
        spectrum.conversion_gain(path, LO, RF)


def test_strong_lo_leak_is_refused(tmp_path):
    path = record(tmp_path, [(RF, MATCHED), (LO, MATCHED / 5)], [(IF, 10 * MATCHED)])
    with pytest.raises(spectrum.RecordError, match="LO line"):
        spectrum.conversion_gain(path, RF, LO)


@pytest.mark.parametrize("spur, refused", [(2 * MATCHED, True), (MATCHED / 2, False)])
def test_largest_line_in_both_orders(tmp_path, spur, refused):
    path = record(tmp_path, [(RF, MATCHED), (5 * IF, spur)], [(IF, MATCHED)])
    if refused:
        with pytest.raises(spectrum.RecordError, match="largest line"):
            spectrum.conversion_gain(path, RF, LO)
    else:
        assert spectrum.conversion_gain(path, RF, LO)["cg_db"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_level_off_the_available_power_is_refused(tmp_path, scale):
    path = record(tmp_path, [(RF, scale * MATCHED)], [(IF, MATCHED)])
    with pytest.raises(spectrum.RecordError, match="outside"):
        spectrum.conversion_gain(path, RF, LO)


def test_short_record_is_refused(tmp_path):
    path = record(tmp_path, [(RF, MATCHED)], [(IF, MATCHED)], stop=40e-9)
    with pytest.raises(spectrum.RecordError, match="window needs"):
        spectrum.conversion_gain(path, RF, LO)


def test_uneven_grid_is_refused(tmp_path):
    path = record(tmp_path, [(RF, MATCHED)], [(IF, MATCHED)], jitter=0.2)
    with pytest.raises(spectrum.RecordError, match="uniform"):
        spectrum.conversion_gain(path, RF, LO)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError, match="no such record"):
        spectrum.conversion_gain(str(tmp_path / "absent.txt"), RF, LO)


def test_garbled_record_fails():
    with pytest.raises(spectrum.RecordError, match="not a number"):
        spectrum.read_record(os.path.join(CASES, "garbled_record.txt"))


def test_command_line_refuses_with_exit_status(tmp_path, capsys):
    path = record(tmp_path, [(LO, MATCHED)], [(IF, MATCHED)])
    assert spectrum.main([path, "--rf", str(RF), "--lo", str(LO)]) == 1
    assert "refused" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, capsys):
    path = record(tmp_path, [(RF, MATCHED)], [(IF, 4 * MATCHED)])
    assert spectrum.main([path, "--rf", str(RF), "--lo", str(LO)]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("cg_db")][0]
    assert float(line.split("=")[1]) == pytest.approx(20 * math.log10(4), abs=0.02)


# IF line phase

def window_phase(frequency, phase_deg, first):
    """Phase of a cosine at the time of the window's first sample, in (-180, 180]."""
    phase = (phase_deg + 360 * frequency * first) % 360
    return phase - 360 if phase > 180 else phase


@pytest.mark.parametrize("phase_deg", [0.0, 40.0, -135.0])
def test_if_phase_is_taken_at_the_window_start(tmp_path, phase_deg):
    path = record(tmp_path, [(RF, MATCHED)], [(IF, 10 * MATCHED, phase_deg)])
    figures = spectrum.conversion_gain(path, RF, LO)
    # the sample nearest 30 ns, 0.4 of a step after it
    first = spectrum.coherent_lines(path, RF, LO).times[0]
    assert first == pytest.approx(30e-9 + 0.4 * tones.STEP, abs=0.01 * tones.STEP)
    assert figures["if_phase_deg"] == pytest.approx(window_phase(IF, phase_deg, first), abs=0.01)
    assert figures["cg_db"] == pytest.approx(20.0, abs=0.02)


def test_quadrature_pair_of_known_imbalance(tmp_path):
    # Q is 0.3 dB below I and lags it by 92 deg
    i_path = write_record(str(tmp_path / "i.txt"), [(RF, MATCHED)], [(IF, 10 * MATCHED, 25.0)])
    q_path = write_record(str(tmp_path / "q.txt"), [(RF, MATCHED)], [(IF, 10 * MATCHED * 10 ** (-0.3 / 20), -67.0)])
    in_phase = spectrum.if_line(i_path, RF, LO)
    quadrature = spectrum.if_line(q_path, RF, LO)
    assert 20 * math.log10(abs(in_phase) / abs(quadrature)) == pytest.approx(0.3, abs=1e-3)
    assert math.degrees(cmath.phase(in_phase / quadrature)) == pytest.approx(92.0, abs=1e-3)

    difference = spectrum.conversion_gain(i_path, RF, LO)["if_phase_deg"] - \
        spectrum.conversion_gain(q_path, RF, LO)["if_phase_deg"]
    assert difference % 360 == pytest.approx(92.0, abs=1e-3)


def test_if_line_keeps_every_refusal(tmp_path):
    path = record(tmp_path, [(LO, MATCHED), (RF, MATCHED / 10)], [(IF, 10 * MATCHED)])
    with pytest.raises(spectrum.RecordError, match="largest line"):
        spectrum.if_line(path, RF, LO)
