"""Stage figures of the chain at one corner, fed to the behavioural model and checked against the chain.

The small-signal figures come from one AC and noise deck on a copy of the core with 0 V meters
between the stages, and the large-signal gains from two coherent transients at -45 and -25 dBm,
so a corner costs two ngspice runs, which go in parallel.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from lofem import model
from lofem.netlist import BenchError
from lofem.spectrum import RecordError, bin_of, conversion_gain, line_amplitudes, window

RF_HZ = 7128e6
LO_HZ = 7392e6
IF_HZ = 264e6
SOURCE_OHMS = 50.0
LEVELS_DBM = (-45, -25)
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
STEP = "2.959280303p"
WINDOW_START = 30e-9
WINDOW_PERIODS = 4

# meters between the stages, as (instance, port net, metered net)
METERS = (("xbalun", "d2", "d2_balun"), ("xmixer", "rfp", "rfp_mixer"), ("xmixer", "rfn", "rfn_mixer"),
          ("xifbuf", "ifp", "ifp_buffer"), ("xifbuf", "ifn", "ifn_buffer"))

# the IP's own ties, as in the lofem wrapper
TIES = {"vdd_lna": "vdd", "vdd_balun": "vdd", "vdd_mixer": "vdd", "vdd_cmfb": "vdd", "vdd_ifbuf": "vdd",
        "vdd_bias": "vdd", "vss": "0", "iref": "ref", "pgate_amp": "pgate", "pgate_load": "pgate",
        "vblop": "vblo", "vblon": "vblo"}


def core_instances(root):
    """Each instance line of the lofem core, split into words, with the IP's own ties not yet applied."""
    text = open(os.path.join(root, "spice", "lofem.spice")).read()
    body = re.search(r"(?ms)^\.subckt lofem_core .*?\n(.*?)^\.ends lofem_core", text)
    if not body:
        raise BenchError("spice/lofem.spice holds no lofem_core")
    return [line.split() for line in body[1].split("\n") if line.strip() and not line.startswith(("*", "+"))]


def flat_core(root):
    """The lofem core's instances at the top level, with a meter on each stage input."""
    lines = []
    for words in core_instances(root):
        words = [TIES.get(word, word) for word in words]
        for instance, net, metered in METERS:
            if words[0] == instance:
                words = [metered if word == net else word for word in words]
        lines.append(" ".join(words))
    if not all(any(line.startswith(instance + " ") for line in lines) for instance, _, _ in METERS):
        raise BenchError("the core lacks a stage that the bench meters")
    lines += [f"vmeter_{net} {net} {metered} 0" for _, net, metered in METERS]
    return "\n".join(lines)


def includes(root):
    return "\n".join([
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.path.join(root, "spice", "coil.spice")}"',
        f'.include "{os.path.join(root, "benches", "sources.spice")}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
    ])


def small_signal_deck(root):
    measures = [
        # stage gains and input resistances at the RF
        ("vsource", None, "ac", RF_HZ, [
            "let v_in = v(rf_in)",
            "let i_in = (v(open) - v(rf_in)) / 50",
            "let v_rf = v(rfp) - v(rfn)",
            "let i_rf = (i(vmeter_rfp) - i(vmeter_rfn)) / 2",
            "let lna_av_db = db(v(d2) / v_in)",
            "let balun_av_db = db(v_rf / v(d2))",
            "let lna_r_in_ohms = 1 / real(i_in / v_in)",
            "let balun_r_in_ohms = 1 / real(i(vmeter_d2) / v(d2))",
            "let mixer_r_in_ohms = 1 / real(i_rf / v_rf)",
        ]),
        # output resistances, each from the node admittance less the next stage's
        ("id2", None, "ac", RF_HZ, [
            "let lna_r_out_ohms = 1 / real((1 - i(vmeter_d2)) / v(d2))",
        ]),
        ("irfp irfn", None, "ac", RF_HZ, [
            "let v_rf = v(rfp) - v(rfn)",
            "let i_rf = (i(vmeter_rfp) - i(vmeter_rfn)) / 2",
            "let balun_r_out_ohms = 1 / real((1 - i_rf) / v_rf)",
        ]),
        ("iifp iifn", None, "ac", IF_HZ, [
            "let v_if = v(ifp) - v(ifn)",
            "let i_if = (i(vmeter_ifp) - i(vmeter_ifn)) / 2",
            "let ifbuf_av_db = db((v(if_p) - v(if_n)) / v_if)",
            "let ifbuf_r_in_ohms = 1 / real(i_if / v_if)",
            "let mixer_r_out_ohms = 1 / real((1 - i_if) / v_if)",
        ]),
        ("iop ion", None, "ac", IF_HZ, [
            "let v_out = v(if_p) - v(if_n)",
            "let i_load = (i(vmeter_load_p) - i(vmeter_load_n)) / 2",
            "let ifbuf_r_out_ohms = 1 / real((1 - i_load) / v_out)",
            # The load is two capacitors, so its impedance magnitude stands in for a resistance.
            "let load_ohms = abs(v_out / i_load)",
        ]),
        # noise, the source resistor's own at 290 K added here
        ("vsource", "v(d2) vsource", "noise", RF_HZ, [
            "let to_d2_nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))",
        ]),
        ("vsource", "v(rfp,rfn) vsource", "noise", RF_HZ, [
            "let to_rf_nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))",
        ]),
        ("iifp iifn", "v(ifp,ifn) iifp", "noise", IF_HZ, [
            "let mixer_out_noise_v2 = onoise_spectrum^2",
        ]),
        ("iifp iifn", "v(if_p,if_n) iifp", "noise", IF_HZ, [
            "let ifbuf_out_noise_v2 = onoise_spectrum^2",
        ]),
    ]
    sources = ["vsource", "id2", "irfp", "irfn", "iifp", "iifn", "iop", "ion"]
    control = ["set num_threads=1", "op"]
    for driven, noise, kind, frequency, lets in measures:
        for source in sources:
            control.append(f"alter @{source}[acmag] = {1 if source in driven.split() else 0}")
        if kind == "ac":
            control.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        else:
            control.append(f"noise {noise} lin 1 {frequency:.6g} {frequency:.6g}")
        control += lets
        names = [line.split()[1] for line in lets if line.split()[1][0:2] not in ("v_", "i_")]
        control += [f"echo \"{name} = $&{name}\"" for name in names]
    return "\n".join([
        "* model_ac: stage gains, port resistances and noise of the metered core",
        includes(root),
        "",
        "vsupply vdd 0 {vdd}",
        "iref vdd ref 50u",
        "vsource open 0 dc 0 ac 1",
        "rsource open rf_in 50 noisy=0",
        "cpad rf_in 0 50f",
        "xlo lo_p lo_n losource f=7392e6 dbm=-300",
        "vmeter_load_p if_p load_p 0",
        "vmeter_load_n if_n load_n 0",
        "xload load_p load_n ifload",
        "",
        "* probes, all idle until one analysis drives them",
        "id2 0 d2 dc 0 ac 0",
        "irfp 0 rfp dc 0 ac 0",
        "irfn 0 rfn dc 0 ac 0 180",
        "iifp 0 ifp dc 0 ac 0",
        "iifn 0 ifn dc 0 ac 0 180",
        "iop 0 if_p dc 0 ac 0",
        "ion 0 if_n dc 0 ac 0 180",
        "",
        flat_core(root),
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def large_signal_deck(root):
    probes = "v(rf_in) v(xdut.xcore.d2) v(xdut.xcore.rfp) v(xdut.xcore.rfn) v(xdut.xcore.ifp) v(xdut.xcore.ifn) v(if_p) v(if_n)"
    control = ["set num_threads=1"]
    for index, level in enumerate(LEVELS_DBM):
        if index:
            control += [f"alterparam rf_dbm = {level}", "reset"]
        name = f"m{abs(level)}"
        control += [
            f"save {probes}",
            f"tran {STEP} 45.5n 29n {STEP}",
            "let vrf = v(rf_in)",
            "let vd2 = v(xdut.xcore.d2)",
            "let vrfd = v(xdut.xcore.rfp) - v(xdut.xcore.rfn)",
            "let vifm = v(xdut.xcore.ifp) - v(xdut.xcore.ifn)",
            "let vif = v(if_p) - v(if_n)",
            "linearize vrf vd2 vrfd vifm vif",
            f"wrdata chain_{name}.txt vrf vif",
            f"wrdata stages_{name}.txt vrf vd2 vrfd vifm vif",
        ]
    return "\n".join([
        f"* model_tran: chain and stage gains at {LEVELS_DBM[0]} and {LEVELS_DBM[1]} dBm, RF 7128 MHz, LO 7392 MHz",
        includes(root),
        f'.include "{os.path.join(root, "spice", "lofem.spice")}"',
        "",
        f".param rf_dbm = {LEVELS_DBM[0]}",
        "vsupply vdd 0 {vdd}",
        "iref vdd ref 50u",
        "xrf rf_in rfsource f=7128e6 dbm={rf_dbm}",
        "xlo lo_p lo_n losource f=7392e6",
        "xload if_p if_n ifload",
        "xdut vdd 0 ref rf_in lo_p lo_n if_p if_n lofem",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


# simulation

def start(deck_path):
    log = open(deck_path.replace(".sp", ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT)


def finish(process, deck_path):
    code = process.wait()
    text = open(deck_path.replace(".sp", ".log")).read()
    problems = [line for line in text.split("\n")
                if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line
                or "simulation(s) aborted" in line]
    if code or problems:
        raise BenchError(f"{deck_path}: ngspice exit {code}: {problems[0] if problems else 'see its log'}")
    return text


def echoed(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if not found:
            raise BenchError(f"the AC deck printed no {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        values[name] = value
    return values


# large signal

def stage_lines(path):
    """Peak amplitudes of rf_in, d2 and rfp - rfn at the RF, and of ifp - ifn and the IF output at the IF."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise BenchError(f"{path}: expected 10 columns")
    time = data[:, 0]
    first, count, step = window(time, WINDOW_START, WINDOW_PERIODS / IF_HZ)
    length = count * step
    lines = {}
    for column, name in enumerate(("rf_in", "d2", "rf", "ifm", "if")):
        amplitudes = line_amplitudes(data[first:first + count, 2 * column + 1])
        frequency = RF_HZ if name in ("rf_in", "d2", "rf") else IF_HZ
        lines[name] = amplitudes[bin_of(frequency, length)]
    return lines


def cubic_iip3_volts(amplitudes, gains):
    """Peak input amplitude of the IIP3 for gain = a1 + (3/4) a3 A^2 through two points."""
    (low, high), (gain_low, gain_high) = amplitudes, gains
    slope = (gain_high - gain_low) / (high ** 2 - low ** 2)
    a1 = gain_low - slope * low ** 2
    if slope == 0:
        raise BenchError("no third-order term between the two levels")
    return math.sqrt(abs(a1 / slope)), slope < 0


def run():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    kelvin_density = 4 * BOLTZMANN * REFERENCE_KELVIN
    os.chdir(folder)

    decks = {"ac": "model_ac.sp", "tran": "model_tran.sp"}
    open(decks["ac"], "w").write(small_signal_deck(root))
    open(decks["tran"], "w").write(large_signal_deck(root))
    running = {kind: start(path) for kind, path in decks.items()}
    try:
        logs = {kind: finish(process, decks[kind]) for kind, process in running.items()}
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()

    small = echoed(logs["ac"], [
        "lna_av_db", "balun_av_db", "ifbuf_av_db", "lna_r_in_ohms", "balun_r_in_ohms", "mixer_r_in_ohms",
        "ifbuf_r_in_ohms", "lna_r_out_ohms", "balun_r_out_ohms", "mixer_r_out_ohms", "ifbuf_r_out_ohms",
        "load_ohms", "to_d2_nf_db", "to_rf_nf_db", "mixer_out_noise_v2", "ifbuf_out_noise_v2"])

    # chain and stage gains at each level
    chain = {level: conversion_gain(f"chain_m{abs(level)}.txt", RF_HZ, LO_HZ, IF_HZ, WINDOW_START,
                                    WINDOW_PERIODS, level)["cg_db"] for level in LEVELS_DBM}
    lines = {level: stage_lines(f"stages_m{abs(level)}.txt") for level in LEVELS_DBM}
    chain_inputs = ("rf_in", "d2", "rf", "ifm")
    chain_outputs = ("d2", "rf", "ifm", "if")
    stage_gain = {name: [lines[level][output] / lines[level][source] for level in LEVELS_DBM]
                  for name, source, output in zip(model.STAGES, chain_inputs, chain_outputs)}
    stage_input = {name: [lines[level][source] for level in LEVELS_DBM]
                   for name, source in zip(model.STAGES, chain_inputs)}

    # resistances as the model takes them
    resistance = {
        "lna": (small["lna_r_in_ohms"], small["lna_r_out_ohms"]),
        "balun": (small["balun_r_in_ohms"], small["balun_r_out_ohms"]),
        "mixer": (small["mixer_r_in_ohms"], small["mixer_r_out_ohms"]),
        "ifbuf": (small["ifbuf_r_in_ohms"], small["ifbuf_r_out_ohms"]),
    }
    sources = [SOURCE_OHMS] + [resistance[name][1] for name in model.STAGES[:-1]]
    loads = [resistance[name][0] for name in model.STAGES[1:]] + [small["load_ohms"]]
    for name, (r_in, r_out) in resistance.items():
        if r_in <= 0 or r_out <= 0:
            raise BenchError(f"{name} has a negative port resistance ({r_in:.4g}, {r_out:.4g} ohm)")

    # mixer gain at the lower level, from its own ports in the chain transient
    av = {"lna": small["lna_av_db"], "balun": small["balun_av_db"],
          "mixer": 20 * math.log10(stage_gain["mixer"][0]), "ifbuf": small["ifbuf_av_db"]}

    # intercepts from each stage's two-level gain
    stages, notes = {}, []
    for index, name in enumerate(model.STAGES):
        amplitude, compressing = cubic_iip3_volts(stage_input[name], stage_gain[name])
        iip3 = model.node_volts_to_available_dbm(amplitude, sources[index], resistance[name][0])
        if not compressing:
            notes.append(f"{name} expands between the two levels, so its third-order term offsets the others")
        stages[name] = {"av_db": av[name], "r_in_ohms": resistance[name][0], "r_out_ohms": resistance[name][1],
                        "iip3_dbm": iip3, "ip1db_dbm": model.ip1db_from_iip3(iip3),
                        "a3_sign": 1 if compressing else -1}

    # noise factors, each against the previous stage's output resistance
    gains = [model.available_gain(stages[name]["av_db"], sources[index], stages[name]["r_in_ohms"],
                                  stages[name]["r_out_ohms"], loads[index]) for index, name in enumerate(model.STAGES)]
    lna_factor = model.db_to_ratio(small["to_d2_nf_db"])
    balun_factor = 1 + (model.db_to_ratio(small["to_rf_nf_db"]) - lna_factor) * gains[0]
    mixer_gain = 10 ** (av["mixer"] / 10)
    mixer_factor = 1 + small["mixer_out_noise_v2"] / (mixer_gain * kelvin_density * sources[2])
    buffer_gain = 10 ** (av["ifbuf"] / 10)
    buffer_own = small["ifbuf_out_noise_v2"] - buffer_gain * small["mixer_out_noise_v2"]
    buffer_factor = 1 + buffer_own / (buffer_gain * kelvin_density * sources[3])
    for name, factor in zip(model.STAGES, (lna_factor, balun_factor, mixer_factor, buffer_factor)):
        if factor < 1:
            raise BenchError(f"{name} noise factor {factor:.4g} is below one")
        stages[name]["nf_db"] = model.ratio_to_db(factor)

    parameters = {"corner": corner, "source_ohms": SOURCE_OHMS, "load_ohms": small["load_ohms"], "stages": stages}
    with open("model.json", "w") as handle:
        json.dump(parameters, handle, indent=2)
    done = subprocess.run([sys.executable, "-m", "lofem.model", "model.json"], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=root, SIGNOFF_DIR=folder))
    if done.returncode:
        raise BenchError(done.stderr.strip())
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}

    # chain figures from the transients
    chain_a1, chain_a3 = model.fit_cubic(list(LEVELS_DBM), [chain[level] for level in LEVELS_DBM], SOURCE_OHMS)
    chain_iip3 = model.iip3_from_cubic(chain_a1, chain_a3, SOURCE_OHMS)

    print(f"# corner {corner}: stage figures from this run's AC, noise and transient decks")
    for name in model.STAGES:
        for key in model.STAGE_KEYS:
            print(f"{name}_{key} = {stages[name][key]:.4f}")
    print("# the mixer's noise figure is an estimate: static-LO noise at the IF over the switching conversion gain")
    for note in notes:
        print(f"# {note}")
    print(f"load_ohms = {small['load_ohms']:.4f}")
    for level in LEVELS_DBM:
        print(f"chain_cg_m{abs(level)}_db = {chain[level]:.4f}")
    print(f"chain_compression_db = {chain[LEVELS_DBM[0]] - chain[LEVELS_DBM[1]]:.4f}")
    print(f"chain_iip3_dbm = {chain_iip3:.4f}")
    print("# model figures")
    for name in ("cg_db", "gain_available_db", "ip1db_dbm", "iip3_dbm", "nf_db"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"cg_error_db = {abs(figures['cg_db'] - chain[LEVELS_DBM[0]]):.4f}")
    return 0


def main():
    try:
        return run()
    except (BenchError, RecordError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
