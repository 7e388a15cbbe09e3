"""Bias branch currents through 0 V meters, on the schematic or the extracted bias cell.

Device probes do not survive extraction, which renumbers the devices, splits each one finger by
finger and may list a finger's source first. The bench therefore finds every branch by its drain,
gate and source nets, puts one meter on the drain side of its fingers, and runs benches/bias_op.sp
on a copy of the cell netlist that holds the metered bias.
"""

import os
import re
import sys

from lofem.model_bench import finish, start
from lofem.netlist import BenchError, joined_lines, mos_words, subcircuit

DECK = os.path.join("benches", "bias_op.sp")

# branch: (model, drain, gate, source), with the schematic devices it holds
BRANCHES = {
    "ref": ("sg13_lv_nmos", "iref", "iref", "vss"),  # MNREF
    "pmos_feed": ("sg13_lv_nmos", "pref", "iref", "vss"),  # MNP
    "vcm_leg": ("sg13_lv_nmos", "vcm", "iref", "vss"),  # MNCM
    "vbbuf": ("sg13_lv_nmos", "vbbuf", "iref", "vss"),  # MNBUF
    "gm_sink": ("sg13_lv_nmos", "vbgm", "iref", "vss"),  # MNGS
    "pmos_diode": ("sg13_lv_pmos", "pref", "pref", "vdd"),  # MPREF
    "track": ("sg13_lv_pmos", "ptrack", "ptrack", "vdd"),  # MPTR
    "vb1": ("sg13_lv_pmos", "vb1", "ptrack", "vdd"),  # MP1
    "vb1_cascode": ("sg13_lv_nmos", "vb1", "vdd", "r1_mid"),  # MRC1
    "vb2": ("sg13_lv_pmos", "vb2", "ptrack", "vdd"),  # MP2
    "vbsf": ("sg13_lv_pmos", "vbsf", "ptrack", "vdd"),  # MP3
    "vbsink": ("sg13_lv_pmos", "vbsink", "pref", "vdd"),  # MP4, MP4B
    "vbcg": ("sg13_lv_pmos", "vbcg", "pref", "vdd"),  # MP6
    "vblo": ("sg13_lv_pmos", "vblo", "pref", "vdd"),  # MP8
    "ibcmfb": ("sg13_lv_pmos", "ibcmfb", "pref", "vdd"),  # MP9
    "ptat_leg": ("sg13_lv_pmos", "ptat_ref", "pref", "vdd"),  # MPWA
    "widlar": ("sg13_lv_nmos", "gm_ptat", "ptat_ref", "ptat_src"),  # MNWB
    "vbgm_feed": ("sg13_lv_pmos", "vbgm", "gm_ptat", "vdd"),  # MP7
    "vbcg_feed": ("sg13_lv_nmos", "vdd", "vdd", "cg_feed"),  # MNVT
}
PROBE = re.compile(r"i\(v\.xdut\.xcore\.xbias\.vmeter_(\w+)\)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def length(text):
    """A size such as 6u, 0.5e-6 or 3.44e-06 in metres."""
    found = re.fullmatch(r"([-+0-9.eE]+?)(m|u|n|p)?", text.lower())
    if not found:
        raise BenchError(f"can't read the size {text}")
    return float(found[1]) * SCALE[found[2] or ""]


def shape(words):
    """Finger width and length in nm and the finger count of a MOS line (ng is 1 where it is not given)."""
    sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    fingers = int(float(sizes.get("ng", "1")))
    return round(length(sizes["w"]) / fingers * 1e9), round(length(sizes["l"]) * 1e9), fingers


def branch_of(words):
    model, drain, gate, source = words[5], words[1], words[2], words[3]
    for name, (kind, branch_drain, branch_gate, branch_source) in BRANCHES.items():
        if model == kind and gate == branch_gate and {drain, source} == {branch_drain, branch_source}:
            return name
    return None


def metered_bias(netlist_path):
    """The netlist's lines with every bias branch drained through its own meter vmeter_NAME, and the finger count of each."""
    lines = joined_lines(open(netlist_path).read())
    first, last = subcircuit(lines, "bias", netlist_path)
    body = lines[first + 1:last]
    nets = {word for line in body for word in line.split()[1:]}
    clashes = sorted(nets & {f"meter_{name}" for name in BRANCHES})
    if clashes:
        raise BenchError(f"the bias already has a net {clashes[0]}")

    sizes = {name: set() for name in BRANCHES}
    fingers = dict.fromkeys(BRANCHES, 0)
    metered = []
    for line in body:
        words = mos_words(line)
        name = branch_of(words) if words else None
        if name:
            drain = BRANCHES[name][1]
            position = 1 if words[1] == drain else 3
            words[position] = f"meter_{name}"
            width, gate, count = shape(words)
            sizes[name].add((width, gate))
            fingers[name] += count
            line = " ".join(words)
        metered.append(line)

    missing = [name for name, found in sizes.items() if not found]
    if missing:
        raise BenchError(f"the bias has no {' and no '.join(missing)} branch ({', '.join(' '.join(BRANCHES[name][1:]) for name in missing)})")
    for name, found in sizes.items():
        if len(found) > 1:
            shapes = " and ".join(f"{width / 1e3:g}/{gate / 1e3:g} um" for width, gate in sorted(found))
            raise BenchError(f"the {name} branch is found twice, as fingers of {shapes}")

    meters = []
    for name, (kind, drain, _, _) in BRANCHES.items():
        # current into an NMOS drain and out of a PMOS drain reads positive
        ends = (drain, f"meter_{name}") if kind == "sg13_lv_nmos" else (f"meter_{name}", drain)
        meters.append(f"vmeter_{name} {ends[0]} {ends[1]} 0")
    return lines[:first + 1] + metered + meters + lines[last:], fingers


def deck(template_path, header_path, netlist_path):
    """The bench deck on the metered netlist, its includes made absolute."""
    folder = os.path.dirname(os.path.abspath(template_path))
    title, *body = open(template_path).read().split("\n")
    probed = set(PROBE.findall("\n".join(body)))
    if probed != set(BRANCHES):
        unknown = sorted(probed - set(BRANCHES)) or sorted(set(BRANCHES) - probed)
        raise BenchError(f"{template_path} and the bench disagree on the branch {unknown[0]}")

    def absolute(match):
        return f'.include "{os.path.normpath(os.path.join(folder, match[1]))}"'

    body = [re.sub(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$', absolute, line) for line in body]
    return "\n".join([title, f'.include "{header_path}"', f'.include "{netlist_path}"', *body])


def figures(log):
    """The lines of the log that print a figure, after checking that every measure found its value."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        raise BenchError(f"the measure {failed[0][0] or failed[0][1]} failed")
    lines = [line for line in log.split("\n") if re.match(r"[A-Za-z_]\w*\s*=\s*\S", line)]
    if not any(line.startswith("worst_branch_error_pct ") for line in lines):
        raise BenchError("the deck printed no worst_branch_error_pct")
    return lines


def run():
    root = os.getcwd()
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = os.environ["SIGNOFF_HEADER"]
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    lines, fingers = metered_bias(netlist)
    text = deck(os.path.join(root, DECK), header, "cells_metered.spice")
    os.chdir(folder)
    with open("cells_metered.spice", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open("bias_op.sp", "w") as handle:
        handle.write(text + "\n")
    log = finish(start("bias_op.sp"), "bias_op.sp")

    print(f"# corner {corner}: bias from {netlist}, each branch on its own meter")
    print("# fingers a branch: " + ", ".join(f"{name} {count}" for name, count in fingers.items()))
    print("\n".join(figures(log)))
    return 0


def main():
    try:
        return run()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"bias_bench: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
