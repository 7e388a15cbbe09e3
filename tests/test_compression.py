import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from lofem import compression, spectrum
from tones import write_record

RF, LO, IF = 7128e6, 7392e6, 264e6


def record(tmp_path, power_dbm, gain_db):
    rf = spectrum.available_peak_volts(power_dbm)
    path = str(tmp_path / f"record_{power_dbm:g}.txt")
    return write_record(path, [(RF, rf), (LO, rf / 100)], [(IF, rf * 10 ** (gain_db / 20))])


def test_known_compression(tmp_path):
    records = [(record(tmp_path, -45, 22.5), -45.0), (record(tmp_path, -25, 21.7), -25.0)]
    figures = compression.measure(records, RF, LO)
    assert figures["cg_m45_db"] == pytest.approx(22.5, abs=0.02)
    assert figures["cg_m25_db"] == pytest.approx(21.7, abs=0.02)
    assert figures["compression_db"] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("small, large, expected", [(22.5, 20.5, 2.0), (20.5, 22.5, -2.0)])
def test_both_orders(tmp_path, small, large, expected):
    # the sign follows the powers, never the order of the arguments
    small_record = (record(tmp_path, -45, small), -45.0)
    large_record = (record(tmp_path, -25, large), -25.0)
    for records in ([small_record, large_record], [large_record, small_record]):
        figures = compression.measure(records, RF, LO)
        assert figures["compression_db"] == pytest.approx(expected, abs=0.02)


def test_record_at_the_wrong_power_is_refused(tmp_path):
    path = record(tmp_path, -45, 22.5)
    with pytest.raises(spectrum.RecordError, match="outside"):
        compression.measure([(path, -25.0), (record(tmp_path, -25, 21.7), -45.0)], RF, LO)


def test_missing_record_fails(tmp_path, capsys):
    present = record(tmp_path, -45, 22.5)
    status = compression.main([f"{present}:-45", f"{tmp_path}/absent.txt:-25", "--rf", "7128e6", "--lo", "7392e6"])
    assert status == 1
    assert "compression_db" not in capsys.readouterr().out


def test_one_record_is_not_enough(tmp_path):
    with pytest.raises(spectrum.RecordError, match="two powers"):
        compression.measure([(record(tmp_path, -45, 22.5), -45.0)], RF, LO)


def test_garbled_argument_fails(capsys):
    assert compression.main(["record.txt", "--rf", "7128e6", "--lo", "7392e6"]) == 1
    assert "compression_db" not in capsys.readouterr().out
