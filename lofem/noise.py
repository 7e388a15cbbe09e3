"""Noise contributions of the LNA's stages from the noise plot of the lna_noise bench.

The bench writes every vector of its noise plot to an ASCII raw file. The LNA's devices and the
bias replicas that feed it are found by the nets at their terminals in the netlist of the run, so
a schematic cell and an extracted one, whose fingers are numbered devices of their own, are
counted alike. Each
stage's term is its output noise power over the source's, so the terms add up to F - 1.
"""

import argparse
import math
import os
import sys

import numpy as np

from lofem import netlist

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
POINTS_HZ = (3.1e9, 5.5e9, 8.0e9)
CORE = "xdut.xcore"

# Devices by cell and role: MOS by model, gate and channel nets, rppd by its two ends. The bias
# devices are the LNA's replicas and their feeds, whose noise reaches the LNA's gates.
MOS_ROLES = {
    "lna": (
        ("lna_ml1", "sg13_lv_nmos", "g1", {"c1", "src"}),
        ("lna_mc1", "sg13_lv_nmos", "vdd", {"d1", "c1"}),
        ("lna_ml3", "sg13_lv_nmos", "d1", {"vdd", "s3"}),
        ("lna_ms3", "sg13_lv_nmos", "vbsf", {"s3", "vss"}),
        ("lna_ml2", "sg13_lv_nmos", "g2", {"d2", "vss"}),
    ),
    "bias": (
        ("bias_mr1", "sg13_lv_nmos", "vb1", {"r1_mid", "vss"}),
        ("bias_mr2", "sg13_lv_nmos", "vb2", {"vb2", "vss"}),
        ("bias_mr3", "sg13_lv_nmos", "vbsf", {"vbsf", "vss"}),
        ("bias_mp1", "sg13_lv_pmos", "ptrack", {"vb1", "vdd"}),
        ("bias_mp2", "sg13_lv_pmos", "ptrack", {"vb2", "vdd"}),
        ("bias_mp3", "sg13_lv_pmos", "ptrack", {"vbsf", "vdd"}),
    ),
}
RESISTOR_ROLES = {
    "lna": (
        ("lna_r1", {"vb1", "g1"}),
        ("lna_r2", {"d1", "vdd"}),
        ("lna_r3", {"vb2", "g2"}),
    ),
    "bias": (),
}

COILS = {f"coil_{coil}": [f"onoise_r.{CORE}.x{coil}.rser", f"onoise_r.{CORE}.x{coil}.rpar"]
         for coil in ("lg", "l1", "ls", "ll1", "ll2")}

CONTRIBUTORS = ("lna_ml1", "lna_mc1", "lna_ml3", "lna_ms3", "lna_ml2", "lna_r1", "lna_r2", "lna_r3",
                "bias_mr1", "bias_mr2", "bias_mr3", "bias_mp1", "bias_mp2", "bias_mp3",
                "coil_lg", "coil_l1", "coil_ls", "coil_ll1", "coil_ll2")

STAGES = (
    ("input", ("coil_lg", "coil_l1", "coil_ls")),
    ("stage1", ("lna_ml1", "lna_mc1", "lna_r1", "lna_r2", "coil_ll1", "bias_mr1", "bias_mp1")),
    ("follower", ("lna_ml3", "lna_ms3", "bias_mr3", "bias_mp3")),
    ("stage2", ("lna_ml2", "lna_r3", "coil_ll2", "bias_mr2", "bias_mp2")),
)


class NoiseError(Exception):
    """The record or the netlist can't give the contributions."""


def read_raw(path):
    """Return {vector name: values} from an ASCII raw file of one real plot."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such record")
    with open(path) as handle:
        lines = handle.read().split("\n")
    names = []
    count = points = None
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Flags" and "complex" in value:
            raise NoiseError(f"{path}: complex plot")
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            names = [lines[number + 1 + index].split("\t")[2] for index in range(count)]
        elif key == "Values":
            fields = " ".join(lines[number + 1:]).split()
            break
    else:
        raise NoiseError(f"{path}: no values")
    if len(fields) != points * (count + 1):
        raise NoiseError(f"{path}: expected {points} points of {count} vectors, found {len(fields)} numbers")
    table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def subcircuit_devices(paths, name):
    """Return (instance, nets, model) of every X line of one subcircuit, which the SPICE netlists
    given (one path or a list, read as one deck) must define exactly once."""
    paths = [paths] if isinstance(paths, str) else list(paths)
    lines = []
    for path in paths:
        if not os.path.isfile(path):
            raise NoiseError(f"{path}: no such netlist")
        lines += [line.strip().lower() for line in netlist.joined_lines(open(path).read())]
    lines = [line for line in lines if line and not line.startswith("*")]
    try:
        first, last = netlist.subcircuit(lines, name, " and ".join(paths))
    except netlist.BenchError as error:
        raise NoiseError(str(error)) from error
    devices = []
    for line in lines[first + 1:last]:
        words = line.split()
        if words[0].startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], terminals[:-1], terminals[-1]))
    return devices


def device_vectors(cells):
    """Map each LNA and bias role to the noise vectors of its devices, from {cell: devices}."""
    roles = {}
    for cell, devices in cells.items():
        for role, *_ in MOS_ROLES[cell] + RESISTOR_ROLES[cell]:
            roles[role] = []
        for instance, nets, model in devices:
            if model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nets) == 4:
                drain, gate, source, _ = nets
                for role, kind, gate_net, channel in MOS_ROLES[cell]:
                    if model == kind and gate == gate_net and {drain, source} == channel:
                        roles[role].append(f"onoise_n.{CORE}.x{cell}.{instance}.n{model}")
            elif model == "rppd" and len(nets) == 3:
                for role, ends in RESISTOR_ROLES[cell]:
                    if set(nets[:2]) == ends:
                        roles[role].append(f"onoise_n.{CORE}.x{cell}.{instance}.nr1")
    missing = [role for role, vectors in roles.items() if not vectors]
    if missing:
        raise NoiseError(f"no device found for {', '.join(missing)}")
    return roles


def contributions(vectors, devices):
    """Figures of the stage terms at the three points and the contributors' shares at 8 GHz."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"no vector {name}")
    frequency = vectors["frequency"]
    points = []
    for hertz in POINTS_HZ:
        index = int(np.argmin(abs(frequency - hertz)))
        if abs(frequency[index] - hertz) > 1e-6 * hertz:
            raise NoiseError(f"no point at {hertz:.4g} Hz")
        points.append(index)

    sources = {**device_vectors(devices), **COILS}
    power = {}
    for name in CONTRIBUTORS:
        absent = [vector for vector in sources[name] if vector not in vectors]
        if absent:
            raise NoiseError(f"no vector {absent[0]}")
        power[name] = sum(vectors[vector] ** 2 for vector in sources[name])

    source_density = 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS
    inoise = vectors["inoise_spectrum"] ** 2
    onoise = vectors["onoise_spectrum"] ** 2
    noise_factor = 1 + inoise / source_density
    source_out = source_density * onoise / inoise
    total_out = onoise + source_out

    figures = {}
    terms = {stage: sum(power[name] for name in names) / source_out for stage, names in STAGES}
    terms["balun_rest"] = noise_factor - 1 - sum(terms.values())
    for hertz, index in zip(POINTS_HZ, points):
        for stage, term in terms.items():
            figures[f"friis_{hertz / 1e6:.0f}_{stage}"] = term[index]

    top = points[-1]
    shares = {name: 100 * power[name][top] / total_out[top] for name in CONTRIBUTORS}
    source_pct = 100 * source_out[top] / total_out[top]
    figures["noise_8000_rest_pct"] = 100 - source_pct - sum(shares.values())
    for name in CONTRIBUTORS:
        figures[f"share_{name}"] = shares[name]
    ranked = sorted(CONTRIBUTORS, key=lambda name: -shares[name])
    for rank, name in zip(("first", "second", "third"), ranked):
        figures[f"noise_8000_{rank}_{name}_pct"] = shares[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="ASCII raw file of the noise plot, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--netlist", default="cells.spice", help="netlist of the run's cells, relative likewise")
    parser.add_argument("--include", action="append", default=[],
                        help="a SPICE file that the configuration includes beside its cells, relative to the "
                             "project's root where the script starts (repeatable); the lna and bias subcircuits "
                             "must each be defined once in the netlist and these files together")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        vectors = read_raw(os.path.join(folder, arguments.record))
        paths = [os.path.join(folder, arguments.netlist)] + arguments.include
        devices = {cell: subcircuit_devices(paths, cell) for cell in ("lna", "bias")}
        figures = contributions(vectors, devices)
    except NoiseError as error:
        print(f"noise: refused: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"noise: refused: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
