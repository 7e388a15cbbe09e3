"""layout/wide_space.py on small layouts written here, each with a known answer."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import wide_space  # noqa: E402

METAL1, METAL3, METAL5 = (8, 0), (30, 0), (67, 0)


def write(tmp_path, boxes, name="t.gds"):
    """A GDS with one top cell holding BOXES: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def bars(layer, first, gap, second, run=15.0, shift=0.0):
    """Two horizontal bars, FIRST then SECOND um tall, GAP um apart, the upper one
    moved right by SHIFT um so that they face each other over RUN - SHIFT um."""
    return [(layer, 0.0, 0.0, run, first),
            (layer, shift, first + gap, run + shift, first + gap + second)]


def test_two_wide_bars_too_close(tmp_path):
    found = wide_space.markers(write(tmp_path, bars(METAL3, 1.13, 0.22, 0.5)))
    assert len(found) == 1
    rule, layer, x, y, distance = found[0]
    assert (rule, layer) == ("Mn.e", "Metal3")
    assert distance == pytest.approx(0.22)
    assert x == pytest.approx(7.5) and y == pytest.approx(1.24)


def test_two_wide_bars_at_the_space(tmp_path):
    assert wide_space.markers(write(tmp_path, bars(METAL3, 1.13, 0.24, 0.5))) == []


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_one_wide_one_narrow_both_orders(tmp_path, first, second):
    found = wide_space.markers(write(tmp_path, bars(METAL3, first, 0.22, second)))
    assert [(f[0], round(f[4], 3)) for f in found] == [("Mn.e", 0.22)]


def test_two_narrow_bars_take_the_plain_space(tmp_path):
    assert wide_space.markers(write(tmp_path, bars(METAL3, 0.3, 0.22, 0.3))) == []


@pytest.mark.parametrize("shift, count", [(14.1, 0), (13.9, 1)])
def test_run_must_exceed_one_micron(tmp_path, shift, count):
    found = wide_space.markers(write(tmp_path, bars(METAL3, 0.5, 0.22, 0.5, shift=shift)))
    assert len(found) == count


def test_metal1_has_its_own_width_and_space(tmp_path):
    # 0.35 um is wide on Metal1 (over 0.3) but not on Metal3 (not over 0.39)
    assert [f[:2] for f in wide_space.markers(write(tmp_path, bars(METAL1, 0.35, 0.21, 0.35)))] \
        == [("M1.e", "Metal1")]
    assert wide_space.markers(write(tmp_path, bars(METAL3, 0.35, 0.22, 0.35), "m3.gds")) == []


def test_very_wide_lines_need_0_6_um(tmp_path):
    found = wide_space.markers(write(tmp_path, bars(METAL5, 12.0, 0.5, 12.0, run=20.0)))
    assert [(f[0], f[1], round(f[4], 3)) for f in found] == [("Mn.f", "Metal5", 0.5)]
    assert wide_space.markers(write(tmp_path, bars(METAL5, 12.0, 0.6, 12.0, run=20.0), "ok.gds")) == []


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        wide_space.markers(str(tmp_path / "none.gds"))
    assert wide_space.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"this is no layout\n" * 20)
    assert wide_space.main([str(path)]) == 1


def test_empty_layout_fails(tmp_path):
    assert wide_space.main([write(tmp_path, [])]) == 1


def test_no_argument_is_an_error():
    assert wide_space.main([]) == 2


def test_a_clean_and_a_broken_file_fail_together(tmp_path, capsys):
    good = write(tmp_path, bars(METAL3, 0.5, 0.24, 0.5), "good.gds")
    bad = write(tmp_path, bars(METAL3, 0.5, 0.22, 0.5), "bad.gds")
    assert wide_space.main([good, bad]) == 1
    out = capsys.readouterr().out
    assert "good.gds: 0 wide-line space marker(s)" in out
    assert "bad.gds: Mn.e on Metal3" in out
