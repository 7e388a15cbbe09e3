import numpy as np
import pytest

from lofem import noise

FREQUENCY = 3.1e9 + 1e8 * np.arange(50)

SCHEMATIC = """\
.subckt lna vdd vss in src d1 d2 vb1 vb2 vbsf
XC2 in g1 cap_cmim w=58e-6 l=58e-6 m=1
XR1 vb1 g1 vss rppd w=0.5e-6 l=38.5e-6 m=1 b=0
XML1 c1 g1 src vss sg13_lv_nmos w=520u l=0.13u ng=104 m=1
XMC1 d1 vdd c1 vss sg13_lv_nmos w=80u l=0.13u ng=16 m=1
XR2 d1 vdd vss rppd w=2e-6 l=5.79e-6 m=1 b=0
XML3 vdd d1 s3 vss sg13_lv_nmos w=36u l=0.13u ng=9 m=1
XMS3 s3 vbsf vss vss sg13_lv_nmos w=40u l=0.5u ng=8 m=1
XR3 vb2 g2 vss rppd w=0.5e-6 l=19.2e-6 m=1 b=0
XML2 d2 g2 vss vss sg13_lv_nmos w=36u l=0.13u ng=9 m=1
.ends
"""

# ML1 split in two fingers with source and drain swapped on one, and a dummy on vss
EXTRACTED = SCHEMATIC.replace(
    "XML1 c1 g1 src vss sg13_lv_nmos w=520u l=0.13u ng=104 m=1",
    "X7 c1 g1 src vss sg13_lv_nmos w=5u l=0.13u\nX8 src g1 c1 vss sg13_lv_nmos\n"
    "+ w=5u l=0.13u\nX9 vss vss vss vss sg13_lv_nmos w=5u l=0.13u")


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def plot(lna_names, density=1e-9):
    """Every contributor at one density, and inoise such that the source gives a third of the output."""
    vectors = {"frequency": FREQUENCY}
    source_density = 4 * noise.BOLTZMANN * noise.SOURCE_KELVIN * noise.SOURCE_OHMS
    for name in lna_names:
        vectors[f"onoise_n.{noise.LNA}.{name}"] = np.full(50, density)
    for paths in noise.OTHERS.values():
        for name in paths:
            vectors[name] = np.full(50, density)
    contributors = sum(len(paths) for paths in noise.OTHERS.values()) + len(lna_names)
    onoise = np.sqrt(contributors) * density * np.ones(50)
    # source_out = source_density * onoise^2 / inoise^2 = onoise^2 / 2
    vectors["onoise_spectrum"] = onoise
    vectors["inoise_spectrum"] = np.sqrt(2 * source_density) * np.ones(50)
    return vectors


SCHEMATIC_NAMES = ["xml1.nsg13_lv_nmos", "xmc1.nsg13_lv_nmos", "xml3.nsg13_lv_nmos", "xms3.nsg13_lv_nmos",
                   "xml2.nsg13_lv_nmos", "xr1.nr1", "xr2.nr1", "xr3.nr1"]


def test_schematic_shares(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", plot(SCHEMATIC_NAMES)))
    figures = noise.contributions(vectors, noise.subcircuit_devices(str(netlist), "lna"))
    # 24 vectors of one density, and the source adds half as much again
    assert figures["share_lna_ml1"] == pytest.approx(100 / 36)
    assert figures["share_coil_lg"] == pytest.approx(200 / 36)
    assert figures["noise_8000_rest_pct"] == pytest.approx(0, abs=1e-9)
    stages = [figures[f"friis_8000_{stage}"] for stage in ("input", "stage1", "follower", "stage2", "balun_rest")]
    assert sum(stages) == pytest.approx(2.0)
    assert figures["friis_3100_balun_rest"] == pytest.approx(0, abs=1e-9)


def test_extracted_fingers_add(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    names = ["x7.nsg13_lv_nmos", "x8.nsg13_lv_nmos"] + SCHEMATIC_NAMES[1:]
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", plot(names)))
    figures = noise.contributions(vectors, noise.subcircuit_devices(str(netlist), "lna"))
    assert figures["share_lna_ml1"] == pytest.approx(2 * figures["share_lna_mc1"])


def test_missing_device_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("XMS3 s3 vbsf", "XMS3 s3 vb2"))
    with pytest.raises(noise.NoiseError, match="lna_ms3"):
        noise.lna_vectors(noise.subcircuit_devices(str(netlist), "lna"))


def test_missing_vector_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    vectors = plot(SCHEMATIC_NAMES)
    del vectors["onoise_r.xdut.xcore.xls.rser"]
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", vectors))
    with pytest.raises(noise.NoiseError, match="xls.rser"):
        noise.contributions(vectors, noise.subcircuit_devices(str(netlist), "lna"))
