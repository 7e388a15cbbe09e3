import math

import numpy as np
import pytest

from lofem import model
from lofem import model_mismatch_bench as bench
from lofem.model_bench import BenchError

MIXER = """* cells
.subckt mixer vdd vss rfp rfn lop lon ifp ifn vbgm vblop vblon pgate cms
X1 xp gp vss vss sg13_lv_nmos w=1u l=0.13u
X2 vss gn xn vss sg13_lv_nmos w=1u l=0.13u
X3 ifp glp xp vss sg13_lv_nmos w=4u l=0.13u
X4 xp gln ifn vss sg13_lv_nmos w=4u l=0.13u
X5 ifn glp xn vss sg13_lv_nmos w=4u l=0.13u
X6 xn gln ifp vss sg13_lv_nmos
+ w=4u l=0.13u
X7 ifp pgate vdd vdd sg13_lv_pmos w=5u l=0.5u
C1 ifp xp 1f
.ends mixer
"""


def netlist(tmp_path, text=MIXER):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


# metered mixer

def test_each_quad_group_drains_into_its_own_port(tmp_path):
    lines = bench.metered_mixer(netlist(tmp_path)).split("\n")
    assert lines[0].endswith("pgate cms drain_m3 drain_m4 drain_m5 drain_m6 xp xn")
    assert lines[0].startswith(".subckt mixer_metered ")
    assert "X3 drain_m3 glp xp vss sg13_lv_nmos w=4u l=0.13u" in lines
    assert "X4 xp gln drain_m4 vss sg13_lv_nmos w=4u l=0.13u" in lines
    assert "X6 xn gln drain_m6 vss sg13_lv_nmos w=4u l=0.13u" in lines
    # the Gm devices, the loads and the wiring keep their nets
    assert "X2 vss gn xn vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "X7 ifp pgate vdd vdd sg13_lv_pmos w=5u l=0.5u" in lines
    assert "C1 ifp xp 1f" in lines
    assert lines[-1] == ".ends mixer_metered"


def test_a_switch_on_the_wrong_output_is_refused(tmp_path):
    path = netlist(tmp_path, MIXER.replace("X3 ifp glp xp", "X3 ifn glp xp"))
    with pytest.raises(BenchError, match="drains ifn, not ifp"):
        bench.metered_mixer(path)


def test_unequal_quad_groups_are_refused(tmp_path):
    path = netlist(tmp_path, MIXER.replace("X5 ifn glp xn vss sg13_lv_nmos w=4u l=0.13u\n", ""))
    with pytest.raises(BenchError, match="unequal device counts"):
        bench.metered_mixer(path)


def test_a_netlist_without_the_mixer_is_refused(tmp_path):
    with pytest.raises(BenchError, match="0 mixer subcircuits"):
        bench.metered_mixer(netlist(tmp_path, MIXER.replace("subckt mixer ", "subckt other ")))


# Gm curvature

def test_curvature_of_a_square_law(tmp_path):
    # I = k (Vov + v)^2 with Vov = 0.2 V gives a2 / a1 = 1 / (2 Vov) = 2.5 / V
    volts = np.arange(-bench.SWEEP_VOLTS, bench.SWEEP_VOLTS + 1e-9, bench.SWEEP_STEP_VOLTS)
    current = 0.01 * (0.2 + volts) ** 2
    path = tmp_path / "gm_sweep.txt"
    np.savetxt(path, np.column_stack([volts, current, volts, 1.02 * current]))
    (bias, a1, a2), (_, a1_n, a2_n) = bench.curvature(str(path))
    assert bias == pytest.approx(4e-4)
    assert a2 / a1 == pytest.approx(2.5)
    assert a2_n / a1_n == pytest.approx(2.5)


def test_a_short_sweep_is_refused(tmp_path):
    path = tmp_path / "gm_sweep.txt"
    volts = np.linspace(-0.02, 0.0, 5)
    np.savetxt(path, np.column_stack([volts, 1e-4 + volts * 1e-3, volts, 1e-4 + volts * 1e-3]))
    with pytest.raises(BenchError, match="stopped after 5 points"):
        bench.curvature(str(path))


# switching functions

def quad_record(path, pairs, if_lines=(0, 0), settle_periods=2):
    """A transient record of the four meters and the IF difference.

    Each pair is (bias, dc, lo, feedthrough, drift), and if_lines holds the IF voltage's test and LO lines.
    """
    step = 1 / (bench.IF_HZ * 1280)
    start = settle_periods / bench.IF_HZ
    time = start + step * np.arange(1281)
    ramp = (time - start) * bench.IF_HZ
    test = -0.9 * bench.TEST_AMPS * np.cos(2 * math.pi * bench.TEST_HZ * time)
    lo_phase = 2 * math.pi * bench.LO_HZ * time
    columns = []
    for bias, dc, lo, feedthrough, drift in pairs:
        total = bias * (1 + 0.01 * ramp) + test
        switching = dc + abs(lo) * np.cos(lo_phase + np.angle(lo))
        # a square-law pair's own LO line and the capacitive feedthrough, both drifting
        difference = (bias * 1.2 * np.cos(lo_phase + 0.4) + feedthrough * (1 + 0.02 * ramp) * np.cos(lo_phase + 1.0)
                      + test * switching + drift * ramp)
        columns += [time, (total + difference) / 2, time, (total - difference) / 2]
    test_volts, lo_volts = if_lines
    volts = (abs(test_volts) * np.cos(2 * math.pi * bench.TEST_HZ * time + np.angle(test_volts))
             + abs(lo_volts) * (1 + 0.05 * ramp) * np.cos(lo_phase + np.angle(lo_volts)) + 2e-3 * ramp ** 2)
    columns += [time, volts]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def test_switching_functions_through_drift_and_feedthrough(tmp_path):
    path = quad_record(tmp_path / "quad.txt", [(5e-4, 0.003, 1.5 * np.exp(0.3j), 8e-4, 1e-6),
                                               (4.7e-4, -0.002, 1.45 * np.exp(0.28j), 7e-4, -2e-6)],
                       if_lines=(1e-4 * np.exp(1j), 2e-3 * np.exp(-0.5j)))
    pairs = bench.switching(path, 2)
    assert pairs["test"][0] == pytest.approx(-0.9 * bench.TEST_AMPS, rel=1e-3)
    assert abs(pairs["lo"][0] - 1.5 * np.exp(0.3j)) < 2e-3
    assert abs(pairs["lo"][1] - 1.45 * np.exp(0.28j)) < 2e-3
    assert pairs["bias"][0] == pytest.approx(5e-4 * 1.005, rel=1e-3)
    assert abs(pairs["if_test_volts"] - 1e-4 * np.exp(1j)) < 1e-7
    # a drifting line is read at the centre of the window
    assert abs(pairs["if_lo_volts"] - 1.025 * 2e-3 * np.exp(-0.5j)) < 1e-6


def test_a_record_that_ends_before_the_window_is_refused(tmp_path):
    path = quad_record(tmp_path / "quad.txt", [(5e-4, 0, 1.27, 0, 0)] * 2, settle_periods=1)
    with pytest.raises(BenchError, match="window needs"):
        bench.switching(path, 2)


def test_a_pair_without_its_test_current_is_refused(tmp_path):
    path = tmp_path / "quad.txt"
    quad_record(path, [(5e-4, 0, 1.27, 0, 0)] * 2)
    data = np.loadtxt(path)
    data[:, 5] = data[:, 7] = 2.35e-4
    np.savetxt(path, data)
    with pytest.raises(BenchError, match="of the test current"):
        bench.switching(str(path), 2)


# imbalance

SMALL = {"gain_db": 0.5, "phase_deg": -1.5, "gate_coupling": 0.9, "lo_load_ohms": 230.0,
         "if_ohms_real": 1000.0, "if_ohms_imag": 0.0}
GM_FITS = [(5e-4, 5e-3, 1.5e-2), (4.8e-4, 4.9e-3, 1.4e-2)]


def pairs(test, volts, bias=(5e-4, 4.8e-4), lo=(1.5, 1.5)):
    return {"bias": list(bias), "test": list(test), "lo": list(lo), "if_test_volts": volts, "if_lo_volts": 0}


def test_imbalance_from_the_two_test_currents():
    # IF voltage = 1000 ohm times the IF current, epsilon times the test current
    common = pairs((-45e-6, -45e-6), 1000 * -45e-6 * 0.002 * np.exp(0.5j), lo=(1.5, 1.5 + 0.015j))
    differential = pairs((-45e-6, 45e-6), 1000 * -90e-6 * -0.001)
    imbalance, phases = bench.imbalance_of(SMALL, GM_FITS, common, differential)
    assert imbalance["quad_pair_mismatch"] == pytest.approx(0.002)
    assert phases["quad_pair_mismatch_phase_deg"] == pytest.approx(math.degrees(0.5))
    assert imbalance["quad_duty_error"] == pytest.approx(0.001)
    assert abs(phases["quad_duty_error_phase_deg"]) == pytest.approx(180)
    assert imbalance["gm_a2_over_a1"] == pytest.approx((3.0 + 1.4e-2 / 4.9e-3) / 2 * 0.9)
    assert imbalance["gm_current_mismatch"] == pytest.approx(0.2e-4 / 4.9e-4)
    assert imbalance["quad_lo_mismatch"] == pytest.approx(0.015 / abs(3 + 0.015j) * 2)
    assert set(imbalance) == set(model.IMBALANCE_KEYS)


def test_test_currents_of_the_wrong_sense_are_refused():
    common = pairs((-45e-6, -45e-6), 1e-6)
    with pytest.raises(BenchError, match="differential test currents"):
        bench.imbalance_of(SMALL, GM_FITS, common, common)
