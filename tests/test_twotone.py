import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from lofem import spectrum, twotone
from tones import write_record

LOW, HIGH, LO = 7128e6, 7138e6, 7392e6
IF_LOW, IF_HIGH = LO - HIGH, LO - LOW
GAIN_DB = 23.0
LEVELS = (-40.0, -35.0, -30.0)
# 128 points an IF period still resolve the LO, and keep the records small
STEP = 1 / (264e6 * 128)
STOP = 531e-9


def record(tmp_path, power_dbm, iip3_lower_dbm=-12.0, iip3_upper_dbm=-14.0, order=3, tone_dbm=None, noise=0.0):
    """A record whose IM3 follows an ideal cubic with the given intercepts, or a power law of another order."""
    tone = spectrum.available_peak_volts(power_dbm if tone_dbm is None else tone_dbm)
    gain = 10 ** (GAIN_DB / 20)
    fundamental = gain * tone

    def product(iip3_dbm):
        # the IM3 meets the fundamental at the intercept, and rises with order - 1 relative to it
        return fundamental * 10 ** ((order - 1) * (power_dbm - iip3_dbm) / 20)

    if_lines = [(IF_LOW, fundamental), (IF_HIGH, fundamental),
                (IF_LOW - (IF_HIGH - IF_LOW), product(iip3_lower_dbm)),
                (IF_HIGH + (IF_HIGH - IF_LOW), product(iip3_upper_dbm))]
    path = str(tmp_path / f"twotone_{twotone.level_name(power_dbm)}.txt")
    return write_record(path, [(LOW, tone), (HIGH, tone), (LO, tone / 100)], if_lines,
                        stop=STOP, step=STEP, noise=noise)


def test_known_intercepts(tmp_path):
    figures = twotone.measure([(record(tmp_path, level), level) for level in LEVELS], LOW, HIGH, LO)
    assert figures["iip3_lower_dbm"] == pytest.approx(-12.0, abs=0.02)
    assert figures["iip3_upper_dbm"] == pytest.approx(-14.0, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-14.0, abs=0.02)
    assert figures["im3_lower_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_upper_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["level_count"] == 3
    fundamental = 20 * math.log10(10 ** (GAIN_DB / 20) * spectrum.available_peak_volts(-40.0))
    assert figures["fundamental_m40_dbv"] == pytest.approx(fundamental, abs=0.02)


def test_two_levels_are_enough(tmp_path):
    figures = twotone.measure([(record(tmp_path, level), level) for level in (-35.0, -30.0)], LOW, HIGH, LO)
    assert figures["iip3_dbm"] == pytest.approx(-14.0, abs=0.02)


def test_products_of_the_wrong_order_are_refused(tmp_path):
    records = [(record(tmp_path, level, order=2), level) for level in LEVELS]
    with pytest.raises(spectrum.RecordError, match="slope"):
        twotone.measure(records, LOW, HIGH, LO)


def test_products_in_the_floor_are_refused(tmp_path):
    # at an intercept of +20 dBm the products sit near 1 uV, under the added floor
    records = [(record(tmp_path, level, iip3_lower_dbm=20.0, iip3_upper_dbm=20.0, noise=1e-3), level)
               for level in LEVELS]
    with pytest.raises(spectrum.RecordError, match="floor"):
        twotone.measure(records, LOW, HIGH, LO)


def test_tones_at_the_wrong_level_are_refused(tmp_path):
    records = [(record(tmp_path, level, tone_dbm=level + 10), level) for level in LEVELS]
    with pytest.raises(spectrum.RecordError, match="outside"):
        twotone.measure(records, LOW, HIGH, LO)


def test_one_tone_missing_is_refused(tmp_path):
    path = write_record(str(tmp_path / "single.txt"), [(LOW, spectrum.available_peak_volts(-40.0))],
                        [(IF_HIGH, 0.05)], stop=STOP, step=STEP)
    with pytest.raises(spectrum.RecordError, match="largest lines"):
        twotone.tone_lines(path, LOW, HIGH, LO, -40.0)


def test_one_level_is_not_enough(tmp_path):
    with pytest.raises(spectrum.RecordError, match="two levels"):
        twotone.measure([(record(tmp_path, -40.0), -40.0)], LOW, HIGH, LO)


def test_missing_record_fails(tmp_path, capsys):
    present = record(tmp_path, -40.0)
    arguments = [f"{present}:-40", f"{tmp_path}/absent.txt:-35", "--low", "7128e6", "--high", "7138e6", "--lo", "7392e6"]
    assert twotone.main(arguments) == 1
    assert "iip3_dbm" not in capsys.readouterr().out


def test_printed_figures(tmp_path, capsys):
    arguments = [f"{record(tmp_path, level)}:{level:g}" for level in LEVELS]
    assert twotone.main(arguments + ["--low", "7128e6", "--high", "7138e6", "--lo", "7392e6"]) == 0
    output = capsys.readouterr().out
    assert "# levels -40 -35 -30 dBm available per tone" in output
    assert "iip3_dbm = -14.0000" in output
