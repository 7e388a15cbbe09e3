import os

import pytest

from lofem import bias_bench as bench
from lofem.netlist import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINGERS = open(os.path.join(CASES, "bias_fingers.spice")).read()


def netlist(tmp_path, text=FINGERS):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def bias_lines(path):
    lines, fingers = bench.metered_bias(path)
    first = next(index for index, line in enumerate(lines) if line.startswith(".subckt bias "))
    return lines[first:], fingers


# metering

def test_every_finger_of_a_branch_drains_through_its_meter(tmp_path):
    lines, fingers = bias_lines(netlist(tmp_path))
    assert "X0 meter_ref iref vss vss sg13_lv_nmos ad=0.2p pd=2.8u as=0.2p ps=2.8u w=1u l=4u" in lines
    assert "X8 meter_vb1 ptrack vdd vdd sg13_lv_pmos w=6u l=2u" in lines
    assert "X15 meter_vbsink pref vdd vdd sg13_lv_pmos w=6u l=2u" in lines
    assert "X20 meter_widlar ptat_ref ptat_src vss sg13_lv_nmos w=10u l=0.5u" in lines
    assert fingers["vbsink"] == 3
    assert fingers["ref"] == 2
    assert lines[-2:] == [".ends bias", ""]


def test_a_finger_listed_source_first_is_metered_on_its_drain(tmp_path):
    lines, fingers = bias_lines(netlist(tmp_path))
    assert "X1 vss iref meter_ref vss sg13_lv_nmos ad=0.2p pd=2.8u as=0.2p ps=2.8u w=1u l=4u" in lines
    assert "X9 vdd ptrack meter_vb1 vdd sg13_lv_pmos w=6u l=2u" in lines
    assert "X14 vdd pref meter_vbsink vdd sg13_lv_pmos w=6u l=2u" in lines
    assert fingers["vb1"] == 2


def test_dummies_and_other_devices_keep_their_nets(tmp_path):
    lines, _ = bias_lines(netlist(tmp_path))
    assert "X23 vdd vdd vdd vdd sg13_lv_pmos w=6u l=2u" in lines
    assert "X24 vss vss vss vss sg13_lv_nmos w=1u l=4u" in lines
    assert "X25 vb1 vdd vdd vdd sg13_lv_pmos w=6u l=2u" in lines
    assert "X28 gm_ptat gm_ptat vdd vdd sg13_lv_pmos w=3u l=2u" in lines
    assert "Cw1 vb1 vss 1.2e-15" in lines


def test_meters_read_the_branch_current_positive(tmp_path):
    lines, _ = bias_lines(netlist(tmp_path))
    assert "vmeter_ref iref meter_ref 0" in lines
    assert "vmeter_vbcg_feed vdd meter_vbcg_feed 0" in lines
    assert "vmeter_vb1 meter_vb1 vb1 0" in lines
    assert "vmeter_vb1_cascode vb1 meter_vb1_cascode 0" in lines
    assert sum(line.startswith("vmeter_") for line in lines) == len(bench.BRANCHES)


def test_a_schematic_device_counts_its_fingers(tmp_path):
    text = FINGERS.replace("X13 vbsink pref vdd vdd sg13_lv_pmos w=6u l=2u",
                           "XMP4 vbsink pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8 m=1")
    _, fingers = bias_lines(netlist(tmp_path, text))
    assert fingers["vbsink"] == 10


# refusals

def test_a_missing_branch_is_refused(tmp_path):
    text = FINGERS.replace("X5 vbgm iref vss vss sg13_lv_nmos w=0.95u l=4u\n", "")
    with pytest.raises(BenchError, match="no gm_sink branch"):
        bench.metered_bias(netlist(tmp_path, text))


def test_a_branch_found_twice_is_refused(tmp_path):
    text = FINGERS.replace("X25 vb1 vdd vdd vdd sg13_lv_pmos w=6u l=2u", "X25 vb1 ptrack vdd vdd sg13_lv_pmos w=6u l=0.5u")
    with pytest.raises(BenchError, match="vb1 branch is found twice"):
        bench.metered_bias(netlist(tmp_path, text))


def test_a_netlist_without_one_bias_is_refused(tmp_path):
    with pytest.raises(BenchError, match="0 bias subcircuits"):
        bench.metered_bias(netlist(tmp_path, FINGERS.replace(".subckt bias ", ".subckt other ")))
    with pytest.raises(BenchError, match="2 bias subcircuits"):
        bench.metered_bias(netlist(tmp_path, FINGERS + FINGERS))


def test_a_net_named_like_a_meter_is_refused(tmp_path):
    text = FINGERS.replace("Cw1 vb1 vss", "Cw1 meter_vb2 vss")
    with pytest.raises(BenchError, match="already has a net meter_vb2"):
        bench.metered_bias(netlist(tmp_path, text))


def test_each_branch_has_its_own_nets():
    keys = [(model, gate, frozenset((drain, source))) for model, drain, gate, source in bench.BRANCHES.values()]
    assert len(set(keys)) == len(keys)


# deck and figures

def test_the_deck_probes_every_branch_and_includes_the_metered_cells():
    text = bench.deck(os.path.join(ROOT, bench.DECK), "/run/header.spice", "cells_metered.spice")
    lines = text.split("\n")
    assert lines[0].startswith("* bias_op:")
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "cells_metered.spice"'
    assert f'.include "{os.path.join(ROOT, "spice", "lofem.spice")}"' in lines
    assert f'.include "{os.path.join(ROOT, "benches", "sources.spice")}"' in lines
    assert "@n." not in text


def test_a_deck_that_probes_an_unknown_branch_is_refused(tmp_path):
    template = open(os.path.join(ROOT, bench.DECK)).read().replace("vmeter_vblo)", "vmeter_vblo_extra)")
    path = tmp_path / "bias_op.sp"
    path.write_text(template)
    with pytest.raises(BenchError, match="disagree on the branch vblo"):
        bench.deck(str(path), "header.spice", "cells.spice")


def test_figures_pass_the_printed_lines_through():
    log = ("Doing analysis at TEMP = 27.000000\n"
           "ref_now             =  4.999946e-05 from=  1.900000e-06 to=  2.000000e-06\n"
           "worst_branch_error_pct = 2.1932800000e+00\n")
    assert bench.figures(log) == log.split("\n")[1:3]


def test_a_failed_measure_is_refused():
    log = "meas tran vblo_now avg failed!\nworst_branch_error_pct = 2.19\n"
    with pytest.raises(BenchError, match="measure vblo_now failed"):
        bench.figures(log)


def test_a_log_without_the_row_figure_is_refused():
    with pytest.raises(BenchError, match="no worst_branch_error_pct"):
        bench.figures("ref_ua = 4.9999e+01\n")


def test_a_bias_that_cannot_be_metered_exits_non_zero(tmp_path, monkeypatch, capsys):
    text = FINGERS.replace("X22 vdd vdd cg_feed vss sg13_lv_nmos w=0.5u l=0.13u\n", "")
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist(tmp_path, text))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert bench.main() == 1
    assert "no vbcg_feed branch" in capsys.readouterr().err
