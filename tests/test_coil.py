import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
COIL_LINE = re.compile(r"^x(\w+)\s+\S+\s+\S+\s+coil\s+l=(\S+)\s+q=(\S+)", re.IGNORECASE | re.MULTILINE)


def top_level_coils():
    with open(os.path.join(ROOT, "spice", "lofem.spice")) as handle:
        return COIL_LINE.findall(handle.read())


def test_top_level_places_five_coils():
    names = sorted(name.lower() for name, _, _ in top_level_coils())
    assert names == ["l1", "lg", "ll1", "ll2", "ls"]


@pytest.mark.parametrize("name, inductance, quality", top_level_coils())
def test_coil_q_at_band_edges_and_middle(tmp_path, name, inductance, quality):
    assert shutil.which("ngspice"), "ngspice is needed for the coil test"
    with open(os.path.join(CASES, "coil_q.sp")) as handle:
        deck = handle.read().replace("{inductance}", inductance).replace("{quality}", quality)
    path = os.path.join(CASES, f"coil_q_{name}.tmp.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=CASES,
                                capture_output=True, text=True, timeout=120)
    finally:
        os.remove(path)
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(rows) == 3, result.stdout + result.stderr
    q_low, q_mid, q_high = (float(value) for _, value in rows)
    target = float(quality)
    assert q_low == pytest.approx(target, rel=0.005)
    assert q_high == pytest.approx(target, rel=0.005)
    assert target < q_mid < 1.12 * target
