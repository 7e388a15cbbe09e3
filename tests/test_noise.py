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

BIAS = """\
.subckt bias vdd vss iref vb1 vb2 vbsf vbcg vbsink vbgm vblo vcm ibcmfb vbbuf
XMP1 vb1 ptrack vdd vdd sg13_lv_pmos w=48u l=2u ng=8 m=1
XMP2 vb2 ptrack vdd vdd sg13_lv_pmos w=48u l=2u ng=8 m=1
XMP3 vbsf ptrack vdd vdd sg13_lv_pmos w=48u l=2u ng=8 m=1
XMRC1 vb1 vdd r1_mid vss sg13_lv_nmos w=0.585u l=0.13u ng=1 m=1
XMR1 r1_mid vb1 vss vss sg13_lv_nmos w=3.8u l=0.13u ng=1 m=1
XMR2 vb2 vb2 vss vss sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
XMR3 vbsf vbsf vss vss sg13_lv_nmos w=0.625u l=0.5u ng=1 m=1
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


BIAS_NAMES = ["xmr1.nsg13_lv_nmos", "xmr2.nsg13_lv_nmos", "xmr3.nsg13_lv_nmos",
              "xmp1.nsg13_lv_pmos", "xmp2.nsg13_lv_pmos", "xmp3.nsg13_lv_pmos"]


def plot(lna_names, density=1e-9, bias_names=BIAS_NAMES):
    """Every contributor at one density, and inoise such that the source gives a third of the output."""
    vectors = {"frequency": FREQUENCY}
    source_density = 4 * noise.BOLTZMANN * noise.SOURCE_KELVIN * noise.SOURCE_OHMS
    for name in lna_names:
        vectors[f"onoise_n.{noise.CORE}.xlna.{name}"] = np.full(50, density)
    for name in bias_names:
        vectors[f"onoise_n.{noise.CORE}.xbias.{name}"] = np.full(50, density)
    for paths in noise.COILS.values():
        for name in paths:
            vectors[name] = np.full(50, density)
    contributors = sum(len(paths) for paths in noise.COILS.values()) + len(lna_names) + len(bias_names)
    onoise = np.sqrt(contributors) * density * np.ones(50)
    # source_out = source_density * onoise^2 / inoise^2 = onoise^2 / 2
    vectors["onoise_spectrum"] = onoise
    vectors["inoise_spectrum"] = np.sqrt(2 * source_density) * np.ones(50)
    return vectors


SCHEMATIC_NAMES = ["xml1.nsg13_lv_nmos", "xmc1.nsg13_lv_nmos", "xml3.nsg13_lv_nmos", "xms3.nsg13_lv_nmos",
                   "xml2.nsg13_lv_nmos", "xr1.nr1", "xr2.nr1", "xr3.nr1"]


def devices(path):
    return {cell: noise.subcircuit_devices(str(path), cell) for cell in ("lna", "bias")}


def test_schematic_shares(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC + BIAS)
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", plot(SCHEMATIC_NAMES)))
    figures = noise.contributions(vectors, devices(netlist))
    # 24 vectors of one density, and the source adds half as much again
    assert figures["share_lna_ml1"] == pytest.approx(100 / 36)
    assert figures["share_coil_lg"] == pytest.approx(200 / 36)
    assert figures["noise_8000_rest_pct"] == pytest.approx(0, abs=1e-9)
    stages = [figures[f"friis_8000_{stage}"] for stage in ("input", "stage1", "follower", "stage2", "balun_rest")]
    assert sum(stages) == pytest.approx(2.0)
    assert figures["friis_3100_balun_rest"] == pytest.approx(0, abs=1e-9)


def test_extracted_fingers_add(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED + BIAS)
    names = ["x7.nsg13_lv_nmos", "x8.nsg13_lv_nmos"] + SCHEMATIC_NAMES[1:]
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", plot(names)))
    figures = noise.contributions(vectors, devices(netlist))
    assert figures["share_lna_ml1"] == pytest.approx(2 * figures["share_lna_mc1"])


def test_missing_device_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("XMS3 s3 vbsf", "XMS3 s3 vb2") + BIAS)
    with pytest.raises(noise.NoiseError, match="lna_ms3"):
        noise.device_vectors(devices(netlist))


def test_extracted_bias_fingers_add(tmp_path):
    netlist = tmp_path / "cells.spice"
    fingers = "X3 vdd ptrack vb1 vdd sg13_lv_pmos w=6u l=2u\nX4 vb1 ptrack vdd vdd sg13_lv_pmos w=6u l=2u"
    netlist.write_text(SCHEMATIC + BIAS.replace("XMP1 vb1 ptrack vdd vdd sg13_lv_pmos w=48u l=2u ng=8 m=1", fingers))
    names = ["x3.nsg13_lv_pmos", "x4.nsg13_lv_pmos"] + [name for name in BIAS_NAMES if not name.startswith("xmp1")]
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", plot(SCHEMATIC_NAMES, bias_names=names)))
    figures = noise.contributions(vectors, devices(netlist))
    assert figures["share_bias_mp1"] == pytest.approx(2 * figures["share_bias_mp2"])


def test_missing_bias_device_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC + BIAS.replace("XMR1 r1_mid vb1 vss", "XMR1 r1_mid vb2 vss"))
    with pytest.raises(noise.NoiseError, match="bias_mr1"):
        noise.device_vectors(devices(netlist))


def test_missing_vector_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC + BIAS)
    vectors = plot(SCHEMATIC_NAMES)
    del vectors["onoise_r.xdut.xcore.xls.rser"]
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", vectors))
    with pytest.raises(noise.NoiseError, match="xls.rser"):
        noise.contributions(vectors, devices(netlist))


def test_bias_from_an_included_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(SCHEMATIC)
    included = tmp_path / "bias.spice"
    included.write_text(BIAS)
    with pytest.raises(noise.NoiseError, match="0 bias subcircuits"):
        noise.subcircuit_devices(str(cells), "bias")
    both = {cell: noise.subcircuit_devices([str(cells), str(included)], cell) for cell in ("lna", "bias")}
    assert both == devices_of(tmp_path, SCHEMATIC + BIAS)


def test_bias_defined_twice_refused(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(SCHEMATIC + BIAS)
    included = tmp_path / "bias.spice"
    included.write_text(BIAS)
    with pytest.raises(noise.NoiseError, match="2 bias subcircuits"):
        noise.subcircuit_devices([str(cells), str(included)], "bias")


def devices_of(folder, text):
    path = folder / "one.spice"
    path.write_text(text)
    return devices(path)
