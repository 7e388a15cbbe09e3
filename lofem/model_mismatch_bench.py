"""IIP2 and LO feedthrough of one mismatch sample, from the model fed with this sample's own imbalance.

Two decks hold the same core without the IF buffer, with 0 V meters on the IF ends of the quad's four
switch groups, so both draw the same mismatch. The first gives the balun's imbalance and the LNA and
balun gains at 7128 MHz, the mixer's output impedance at the LO and at 264 MHz, the Gm pair's
curvature from a DC sweep of its gate bias, and a short LO-driven transient with a common-mode
264 MHz test current into the switch pairs' sources. The second repeats the transient with the test
current differential. The IF voltage at 264 MHz over the output impedance, per unit of test current,
gives each quad leak.
"""

import argparse
import json
import os
import re
import subprocess
import sys

import numpy as np

from lofem import model
from lofem.model_bench import TIES, core_instances, echoed, finish, includes, start
from lofem.netlist import BenchError, joined_lines, mos_words, subcircuit
from lofem.spectrum import RecordError, bin_of, window

RF_HZ = 7128e6
LO_HZ = 7392e6
IF_HZ = 264e6
TEST_HZ = 264e6
SOURCE_OHMS = 50.0
STEP = "2.959280303p"
# The switch and Gm gates are AC-coupled and drift for tens of ns after the LO starts, which the
# fit in line_fit absorbs. Run --settle-periods 14 on a sample to check the window.
SETTLE_PERIODS = 2
TEST_AMPS = 50e-6
SWEEP_VOLTS = 0.02
SWEEP_STEP_VOLTS = 0.005
# LO peak on each switch gate at tt, from the conv_7128 transient
LO_GATE_VOLTS = 0.38

# quad switch groups as (gate, switch source): (IF node the group drains, meter port)
QUAD = {
    ("glp", "xp"): ("ifp", "drain_m3"),
    ("gln", "xp"): ("ifn", "drain_m4"),
    ("glp", "xn"): ("ifn", "drain_m5"),
    ("gln", "xn"): ("ifp", "drain_m6"),
}
METERED_PORTS = ("drain_m3", "drain_m4", "drain_m5", "drain_m6", "xp", "xn")
RF_FIGURES = ("gain_db", "phase_deg", "lna_av_db", "balun_av_db", "lna_r_in_ohms", "gate_coupling")
ECHOED = RF_FIGURES + ("lo_load_ohms", "if_ohms_real", "if_ohms_imag")


def metered_mixer(netlist_path):
    """The sample's mixer as mixer_metered, with the IF end of each quad group on its own port."""
    lines = joined_lines(open(netlist_path).read())
    first, last = subcircuit(lines, "mixer", netlist_path)
    body = lines[first + 1:last]
    nets = {word for line in body for word in line.split()}
    clashes = sorted(nets & set(METERED_PORTS[:4]))
    if clashes:
        raise BenchError(f"the mixer already has a net {clashes[0]}")
    for net in ("xp", "xn", "glp", "gln", "ifp", "ifn", "gp", "gn"):
        if net not in nets:
            raise BenchError(f"the mixer has no net {net}")

    counts = {port: 0 for _, port in QUAD.values()}
    metered = []
    for line in body:
        words = mos_words(line)
        if words and words[5] == "sg13_lv_nmos" and words[2] in ("glp", "gln"):
            ends = (words[1], words[3])
            sources = [net for net in ends if net in ("xp", "xn")]
            if len(sources) != 1:
                raise BenchError(f"quad device {words[0]} joins {ends[0]} and {ends[1]}")
            drain, port = QUAD[(words[2], sources[0])]
            position = 3 if ends[0] == sources[0] else 1
            if words[position] != drain:
                raise BenchError(f"quad device {words[0]} on {words[2]} drains {words[position]}, not {drain}")
            words[position] = port
            counts[port] += 1
            line = " ".join(words)
        metered.append(line)
    if len(set(counts.values())) != 1 or 0 in counts.values():
        raise BenchError(f"the quad groups have unequal device counts {counts}")

    header = lines[first].split()
    header[1] = "mixer_metered"
    return "\n".join([" ".join(header + list(METERED_PORTS)), *metered, ".ends mixer_metered"])


def core(root):
    """The lofem core's instances at the top level, without the IF buffer, the mixer metered."""
    lines = []
    for words in core_instances(root):
        if words[0] == "xifbuf":
            continue
        if words[0] == "xmixer":
            if len(words) != 15 or words[-1] != "mixer" or words[9:12] != ["vbgm", "vblop", "vblon"]:
                raise BenchError("the core's mixer instance has changed its ports")
            words[9:12] = ["vbgm_mixer", "vblo_p", "vblo_n"]
            words = words[:-1] + list(METERED_PORTS) + ["mixer_metered"]
        lines.append(" ".join(TIES.get(word, word) for word in words))
    if not any(line.startswith("xmixer ") for line in lines):
        raise BenchError("the core has no mixer")
    return "\n".join(lines)


def netlist(root, differential):
    """Elements of both decks, which differ only in the sign of the test current into xn."""
    test = f"dc 0 sin(0 {TEST_AMPS:g} {TEST_HZ:.6g} 0 0 90)"
    return [
        includes(root),
        metered_mixer(os.environ["SIGNOFF_NETLIST"]),
        "",
        "vsupply vdd 0 {vdd}",
        "iref vdd ref 50u",
        "vsource open 0 dc 0 ac 1",
        "rsource open rf_in 50 noisy=0",
        "cpad rf_in 0 50f",
        "xlo lo_p lo_n losource f=7392e6",
        "",
        "* meters on the quad groups and steps on the mixer's bias lines",
        "vm3 ifp drain_m3 0",
        "vm4 ifn drain_m4 0",
        "vm5 ifn drain_m5 0",
        "vm6 ifp drain_m6 0",
        "vgmstep vbgm_mixer vbgm 0",
        "vlostepp vblo_p vblo 0",
        "vlostepn vblo_n vblo 0",
        "",
        "* probes: cosine test currents into the switch pairs' sources, AC currents into the IF nodes",
        f"itestp 0 xp {test}",
        f"itestn xn 0 {test}" if differential else f"itestn 0 xn {test}",
        "iifp 0 ifp dc 0 ac 0",
        "iifn 0 ifn dc 0 ac 0 180",
        "",
        core(root),
    ]


def transient(settle_periods, record):
    settle = settle_periods / IF_HZ
    stop = settle + 1 / IF_HZ
    return [
        "save i(vm3) i(vm4) i(vm5) i(vm6) v(ifp) v(ifn)",
        f"tran {STEP} {stop:.10g} {settle:.10g} {STEP}",
        "let m3 = i(vm3)",
        "let m4 = i(vm4)",
        "let m5 = i(vm5)",
        "let m6 = i(vm6)",
        "let vd = v(ifp) - v(ifn)",
        "linearize m3 m4 m5 m6 vd",
        f"wrdata {record} m3 m4 m5 m6 vd",
    ]


def common_deck(root, settle_periods):
    return "\n".join([
        "* model_mismatch_common: balun imbalance, Gm curvature and the quad under a common-mode test current",
        *netlist(root, differential=False),
        "",
        ".control",
        "set num_threads=1",
        "op",
        "",
        "* drive at the Gm gates, LNA gain and input resistance",
        "alter @vsource[acmag] = 1",
        "alter @iifp[acmag] = 0",
        "alter @iifn[acmag] = 0",
        f"ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}",
        "let ratio = -v(rfn) / v(rfp)",
        "let gain_db = db(ratio)",
        "let phase_deg = 180 / pi * ph(ratio)",
        "let lna_av_db = db(v(d2) / v(rf_in))",
        "let balun_av_db = db((v(rfp) - v(rfn)) / v(d2))",
        "let lna_r_in_ohms = 1 / real((v(open) - v(rf_in)) / 50 / v(rf_in))",
        "let gate_coupling = (abs(v(xmixer.gp) / v(rfp)) + abs(v(xmixer.gn) / v(rfn))) / 2",
        *[f'echo "{name} = $&{name}"' for name in RF_FIGURES],
        "",
        "* mixer output impedance at the LO and at the test frequency",
        "alter @vsource[acmag] = 0",
        "alter @iifp[acmag] = 1",
        "alter @iifn[acmag] = 1",
        f"ac lin 1 {LO_HZ:.6g} {LO_HZ:.6g}",
        "let lo_load_ohms = abs(v(ifp) - v(ifn))",
        'echo "lo_load_ohms = $&lo_load_ohms"',
        f"ac lin 1 {TEST_HZ:.6g} {TEST_HZ:.6g}",
        "let if_ohms_real = real(v(ifp) - v(ifn))",
        "let if_ohms_imag = imag(v(ifp) - v(ifn))",
        'echo "if_ohms_real = $&if_ohms_real"',
        'echo "if_ohms_imag = $&if_ohms_imag"',
        "",
        "* Gm pair against its gate bias, one switch of each pair on",
        f"alter @vlostepp[dc] = {LO_GATE_VOLTS:g}",
        f"alter @vlostepn[dc] = {-LO_GATE_VOLTS:g}",
        f"dc vgmstep {-SWEEP_VOLTS:g} {SWEEP_VOLTS:g} {SWEEP_STEP_VOLTS:g}",
        "let gm_p = i(vm3) + i(vm4)",
        "let gm_n = i(vm5) + i(vm6)",
        "wrdata gm_sweep.txt gm_p gm_n",
        "alter @vlostepp[dc] = 0",
        "alter @vlostepn[dc] = 0",
        "",
        "* LO-driven switching",
        *transient(settle_periods, "quad_common.txt"),
        ".endc",
        ".end",
    ]) + "\n"


def differential_deck(root, settle_periods):
    return "\n".join([
        "* model_mismatch_differential: the quad under a differential test current",
        *netlist(root, differential=True),
        "",
        ".control",
        "set num_threads=1",
        *transient(settle_periods, "quad_differential.txt"),
        ".endc",
        ".end",
    ]) + "\n"


# fits

def read_columns(path, vectors):
    """The time or sweep column and each vector's values from a wrdata file."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[1] != 2 * vectors or data.shape[0] < 5:
        raise BenchError(f"{path}: expected {2 * vectors} columns and five or more rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def curvature(path):
    """I0, a1 and a2 of each Gm device, from a cubic through the gate bias sweep."""
    volts, currents = read_columns(path, 2)
    if len(volts) != round(2 * SWEEP_VOLTS / SWEEP_STEP_VOLTS) + 1:
        raise BenchError(f"{path}: the sweep stopped after {len(volts)} points")
    fits = []
    for current in currents:
        coefficients = np.polynomial.polynomial.polyfit(volts, current, 3)
        residual = np.max(np.abs(np.polynomial.polynomial.polyval(volts, coefficients) - current))
        if residual > 1e-4 * abs(coefficients[0]):
            raise BenchError(f"{path}: the cubic misses a point by {residual:.3g} A")
        if coefficients[0] <= 0 or coefficients[1] <= 0:
            raise BenchError(f"{path}: a Gm device has no current or no gm")
        fits.append(coefficients[:3])
    return fits


def line_fit(signals, lo, test):
    """Complex peak amplitude of each line of a coherent window, every signal in one least-squares fit.

    The basis holds the test line and its second harmonic, every LO harmonic below Nyquist with
    the test sidebands about it, a quadratic baseline, and a linear drift in the amplitude of each
    LO harmonic. What still settles in the window then stays out of the test lines, where an FFT
    would leak the drift of the large LO lines into them. A drifting line is read at the centre of
    the window.
    """
    count = len(signals[0])
    position = np.arange(count) / count - 0.5
    bins = [test, 2 * test]
    drifting = []
    harmonic = lo
    while harmonic + 2 * test < count // 2:
        bins += [harmonic - 2 * test, harmonic - test, harmonic, harmonic + test, harmonic + 2 * test]
        drifting.append(harmonic)
        harmonic += lo
    phase = 2 * np.pi * np.outer(np.arange(count) / count, bins)
    drift = 2 * np.pi * np.outer(np.arange(count) / count, drifting)
    basis = np.column_stack([np.ones(count), position, position ** 2, np.cos(phase), np.sin(phase),
                             position[:, None] * np.cos(drift), position[:, None] * np.sin(drift)])
    coefficients = np.linalg.lstsq(basis, np.column_stack(signals), rcond=None)[0]
    lines = coefficients[3:3 + len(bins)] - 1j * coefficients[3 + len(bins):3 + 2 * len(bins)]
    return [dict(zip(bins, lines[:, index])) for index in range(len(signals))]


def switching(path, settle_periods):
    """DC current, test current and LO fundamental of each switch pair, and the IF lines.

    The pair's switching function at the LO comes from the test current's sidebands about the
    LO, so it holds neither the pair's own LO feedthrough nor the self-mixing of that feedthrough.
    """
    time, (m3, m4, m5, m6, volts) = read_columns(path, 5)
    try:
        first, count, step = window(time, settle_periods / IF_HZ, 1 / IF_HZ)
        length = count * step
        test, lo = bin_of(TEST_HZ, length), bin_of(LO_HZ, length)
    except RecordError as error:
        raise BenchError(f"{path}: {error}")

    span = slice(first, first + count)
    totals = (m3[span] + m4[span], m5[span] + m6[span])
    differences = (m3[span] - m4[span], m5[span] - m6[span])
    lines = line_fit([*totals, *differences, volts[span]], lo, test)
    pairs = {"bias": [], "test": [], "lo": []}
    for total, difference, values in zip(lines[:2], lines[2:4], totals):
        bias = np.mean(values)
        if bias <= 0 or abs(total[test]) < 0.5 * TEST_AMPS:
            raise BenchError(f"{path}: a switch pair carries {bias:.3g} A, with {abs(total[test]):.3g} A "
                             "of the test current")
        pairs["bias"].append(bias)
        pairs["test"].append(total[test])
        pairs["lo"].append(difference[lo + test] / total[test] + difference[lo - test] / np.conj(total[test]))
    pairs["if_test_volts"] = lines[4][test]
    pairs["if_lo_volts"] = lines[4][lo]
    return pairs


def imbalance_of(small, gm_fits, common, differential):
    """The model's imbalance object, and the phases of the two quad leaks in degrees."""
    (_, a1_p, a2_p), (_, a1_n, a2_n) = gm_fits
    if_ohms = complex(small["if_ohms_real"], small["if_ohms_imag"])

    # each quad leak as the IF current that gives the sample's IF voltage, over its test current
    test_p, test_n = common["test"]
    if abs(test_p - test_n) > abs(test_p + test_n) / 10:
        raise BenchError("the common-mode test currents differ by more than a tenth")
    pair_mismatch = common["if_test_volts"] / (if_ohms * (test_p + test_n) / 2)
    test_p, test_n = differential["test"]
    if abs(test_p + test_n) > abs(test_p - test_n) / 10:
        raise BenchError("the differential test currents differ by more than a tenth")
    duty_error = differential["if_test_volts"] / (if_ohms * (test_p - test_n))

    bias_p, bias_n = common["bias"]
    gm_bias = (bias_p + bias_n) / 2
    lo_p, lo_n = common["lo"]
    imbalance = {
        "gain_db": small["gain_db"],
        "phase_deg": small["phase_deg"],
        # referred from the Gm gates to rfp and rfn through the coupling caps
        "gm_a2_over_a1": (a2_p / a1_p + a2_n / a1_n) / 2 * small["gate_coupling"],
        "quad_pair_mismatch": abs(pair_mismatch),
        "quad_duty_error": abs(duty_error),
        "gm_bias_amps": gm_bias,
        "gm_current_mismatch": (bias_p - bias_n) / gm_bias,
        "quad_lo_mismatch": abs(lo_p - lo_n) / abs(lo_p + lo_n) * 2,
        "lo_load_ohms": small["lo_load_ohms"],
    }
    phases = {"quad_pair_mismatch_phase_deg": np.degrees(np.angle(pair_mismatch)),
              "quad_duty_error_phase_deg": np.degrees(np.angle(duty_error))}
    return imbalance, phases


def run(settle_periods):
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    os.chdir(folder)

    for stale in ("gm_sweep.txt", "quad_common.txt", "quad_differential.txt", "model_mismatch.json"):
        if os.path.exists(stale):
            os.remove(stale)
    decks = {"model_mismatch_common.sp": common_deck(root, settle_periods),
             "model_mismatch_differential.sp": differential_deck(root, settle_periods)}
    for path, text in decks.items():
        with open(path, "w") as handle:
            handle.write(text)
    running = {path: start(path) for path in decks}
    try:
        logs = {path: finish(process, path) for path, process in running.items()}
    finally:
        for process in running.values():
            if process.poll() is None:
                process.kill()
    small = echoed(logs["model_mismatch_common.sp"], ECHOED)
    if small["lna_r_in_ohms"] <= 0 or small["lo_load_ohms"] <= 0:
        raise BenchError(f"a port resistance is not positive ({small['lna_r_in_ohms']:.4g}, "
                         f"{small['lo_load_ohms']:.4g} ohm)")

    gm_fits = curvature("gm_sweep.txt")
    common = switching("quad_common.txt", settle_periods)
    differential = switching("quad_differential.txt", settle_periods)
    imbalance, phases = imbalance_of(small, gm_fits, common, differential)
    parameters = {
        "corner": corner,
        "source_ohms": SOURCE_OHMS,
        "stages": {"lna": {"av_db": small["lna_av_db"], "r_in_ohms": small["lna_r_in_ohms"]},
                   "balun": {"av_db": small["balun_av_db"]}},
        "imbalance": imbalance,
    }
    with open("model_mismatch.json", "w") as handle:
        json.dump(parameters, handle, indent=2)
    done = subprocess.run([sys.executable, "-m", "lofem.model", "--imbalance", "model_mismatch.json"],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=root, SIGNOFF_DIR=folder))
    if done.returncode:
        raise BenchError(done.stderr.strip())
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    for name in ("iip2_dbm", "lo_feedthrough_dbm"):
        if name not in figures:
            raise BenchError(f"the model printed no {name}")
    lo_line = abs(common["if_lo_volts"]) ** 2 / (2 * small["lo_load_ohms"])

    print(f"# corner {corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}: "
          f"imbalance fitted from this run's decks, window after {settle_periods} IF periods")
    for name in ("lna_av_db", "lna_r_in_ohms", "balun_av_db"):
        print(f"{name} = {small[name]:.4f}")
    for name, value in {**imbalance, **phases}.items():
        print(f"{name} = {value:.6g}")
    print("# LO line at the mixer output in the common-mode transient, for comparison with the model")
    print(f"lo_line_transient_dbm = {model.watts_to_dbm(lo_line):.4f}")
    print("# model figures: the behavioural model on the imbalance above")
    print(f"iip2_dbm = {figures['iip2_dbm']}")
    print(f"lo_feedthrough_dbm = {figures['lo_feedthrough_dbm']}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--settle-periods", type=int, default=SETTLE_PERIODS,
                        help=f"IF periods of LO drive before the window (default {SETTLE_PERIODS})")
    arguments = parser.parse_args(argv)
    if arguments.settle_periods < 1:
        parser.error("--settle-periods must be one or more")
    try:
        return run(arguments.settle_periods)
    except (BenchError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"model_mismatch_bench: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
