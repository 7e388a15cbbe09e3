import math
import os

import numpy as np
import pytest

from lofem import spectrum, stages

RF, LO, IF = 7920e6, 8184e6, 264e6
STEP = 1 / (IF * 1280)
MATCHED = spectrum.available_peak_volts(-40.0)


def write_stages(path, levels, flip=(), stop=48e-9):
    """levels maps a node to (frequency, peak volts); a node in flip carries the negative half of its pair."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    columns = []
    for node in stages.NODES:
        frequency, amplitude = levels.get(node, (RF, 0.0))
        sign = -1.0 if node in flip else 1.0
        columns += [time, sign * amplitude * np.sin(2 * np.pi * frequency * time)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return str(path)


def balanced(rf=MATCHED, d2=10 * MATCHED, balun=1.0, mixer=2.0, ifbuf=0.8):
    """Single-ended levels for the given differential stage gains."""
    differential = balun * d2
    output = mixer * differential
    return {
        "rf_in": (RF, rf), "d2": (RF, d2),
        "rfp": (RF, differential / 2), "rfn": (RF, differential / 2),
        "ifp": (IF, output / 2), "ifn": (IF, output / 2),
        "if_p": (IF, ifbuf * output / 2), "if_n": (IF, ifbuf * output / 2),
    }


def test_known_tones(tmp_path):
    path = write_stages(tmp_path / "stages.txt", balanced(), flip=("rfn", "ifn", "if_n"))
    figures = stages.stage_gains(path, RF, LO)
    assert figures["lna_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["balun_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["mixer_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert figures["ifbuf_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    chain = sum(figures[f"{name}_db"] for name in ("lna", "balun", "mixer", "ifbuf"))
    assert figures["cg_db"] == pytest.approx(chain, abs=1e-9)


def test_factor_of_two_in_one_stage(tmp_path):
    path = write_stages(tmp_path / "stages.txt", balanced(mixer=4.0), flip=("rfn", "ifn", "if_n"))
    figures = stages.stage_gains(path, RF, LO)
    assert figures["mixer_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert figures["balun_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["ifbuf_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)


def test_swapped_sign_reads_as_common_mode(tmp_path):
    # rfn in phase with rfp: the pair carries no differential line, so the record is refused
    path = write_stages(tmp_path / "stages.txt", balanced(), flip=("ifn", "if_n"))
    with pytest.raises(spectrum.RecordError, match="no line at rfp-rfn"):
        stages.stage_gains(path, RF, LO)


def test_inverted_pair_keeps_its_gain(tmp_path):
    path = write_stages(tmp_path / "stages.txt", balanced(), flip=("rfp", "ifn", "if_n"))
    assert stages.stage_gains(path, RF, LO)["balun_db"] == pytest.approx(0.0, abs=0.02)


def test_lo_and_rf_swapped_is_refused(tmp_path):
    levels = balanced()
    levels["rf_in"] = (LO, MATCHED)
    path = write_stages(tmp_path / "stages.txt", levels, flip=("rfn", "ifn", "if_n"))
    with pytest.raises(spectrum.RecordError, match="largest line"):
        stages.stage_gains(path, RF, LO)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.RecordError, match="no such record"):
        stages.stage_gains(str(tmp_path / "absent.txt"), RF, LO)


def test_garbled_record_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt", balanced(), flip=("rfn", "ifn", "if_n"))
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan-ish")
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(spectrum.RecordError, match="not a number"):
        stages.stage_gains(path, RF, LO)


def test_conversion_record_is_refused(tmp_path):
    # a two-vector record of a conv bench has too few columns
    path = tmp_path / "conv.txt"
    path.write_text(" 0 0 0 0\n" * 20)
    with pytest.raises(spectrum.RecordError, match="expected 16 columns"):
        stages.stage_gains(str(path), RF, LO)


def test_command_line(tmp_path, capsys):
    path = write_stages(tmp_path / "stages.txt", balanced(), flip=("rfn", "ifn", "if_n"))
    assert stages.main([path, "--rf", str(RF), "--lo", str(LO)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mixer_db"]) == pytest.approx(6.02, abs=0.02)
    assert stages.main([str(tmp_path / "absent.txt"), "--rf", str(RF), "--lo", str(LO)]) == 1
    assert "refused" in capsys.readouterr().err
