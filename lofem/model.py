"""Behavioural model of the receive chain from rf_in to the IF outputs.

We reduce each of the four stages (lna, balun, mixer, ifbuf) to its voltage gain, its input and
output resistance, a noise factor and two input-referred intercepts, and cascade them with
available gains. The mixer's IIP2 and LO feedthrough come from the balun's imbalance at the Gm
gates and the quad's mismatch, and the image rejection of an I/Q pair from its gain and phase
imbalance. Every stage figure is read from the JSON file of one corner.
"""

import argparse
import cmath
import json
import math
import os
import sys

STAGES = ("lna", "balun", "mixer", "ifbuf")
STAGE_KEYS = ("av_db", "r_in_ohms", "r_out_ohms", "nf_db", "ip1db_dbm", "iip3_dbm")
# the stage figures that the IIP2 alone needs, for a file that holds no more
DRIVE_KEYS = {"lna": ("av_db", "r_in_ohms"), "balun": ("av_db",)}
TOP_KEYS = ("source_ohms", "load_ohms")
IMBALANCE_KEYS = ("gain_db", "phase_deg", "gm_a2_over_a1", "quad_pair_mismatch", "quad_duty_error",
                  "gm_bias_amps", "gm_current_mismatch", "quad_lo_mismatch", "lo_load_ohms")
QUADRATURE_KEYS = ("gain_imbalance_db", "phase_error_deg")
POSITIVE_KEYS = ("source_ohms", "load_ohms", "r_in_ohms", "r_out_ohms", "gm_a2_over_a1",
                 "gm_bias_amps", "lo_load_ohms")

# 1 dB of gain compression in a memoryless cubic, as a power ratio to the IIP3
IP1DB_BELOW_IIP3_DB = -10 * math.log10(1 - 10 ** (-1 / 20))

# fundamental of the down-converted sideband for a +-1 square wave
SIDEBAND = 2 / math.pi
LO_FUNDAMENTAL = 4 / math.pi


class ModelError(Exception):
    """The parameters can't give a model figure."""


# units

def db_to_ratio(db):
    return 10 ** (db / 10)


def ratio_to_db(ratio):
    return 10 * math.log10(ratio)


def dbm_to_watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def watts_to_dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def available_dbm_to_node_volts(power_dbm, source_ohms, input_ohms):
    """Peak voltage at an input of resistance input_ohms, driven by a source of that available power."""
    open_circuit = 2 * math.sqrt(2 * source_ohms * dbm_to_watts(power_dbm))
    return open_circuit * input_ohms / (source_ohms + input_ohms)


def node_volts_to_available_dbm(peak_volts, source_ohms, input_ohms):
    open_circuit = peak_volts * (source_ohms + input_ohms) / input_ohms
    return watts_to_dbm(open_circuit ** 2 / (8 * source_ohms))


# voltage and available power gain

def available_gain(av_db, source_ohms, input_ohms, output_ohms, load_ohms):
    """Available power gain (as a ratio) of a stage whose in-chain voltage gain is av_db.

    av_db is the gain from the input node to the output node with the stage driven from
    source_ohms and loaded by load_ohms, which is what a bench probing the chain's nodes sees.
    The available power is Vth^2 / (8 R) at both ports, with Vth the open-circuit peak voltage,
    so with A_v the node-to-node gain

        G_av = A_v^2 * (R_in / (R_s + R_in))^2 * ((R_out + R_L) / R_L)^2 * R_s / R_out

    The first two factors take A_v back to the open-circuit gain from source EMF to output EMF,
    and the last is G = A_v,emf^2 * R_s / R_out. With every port matched it reduces to A_v^2.
    """
    emf_gain = 10 ** (av_db / 20) * input_ohms / (source_ohms + input_ohms) * (output_ohms + load_ohms) / load_ohms
    return emf_gain ** 2 * source_ohms / output_ohms


def voltage_gain_db(gain, source_ohms, input_ohms, output_ohms, load_ohms):
    """In-chain voltage gain in dB for an available power gain ratio, the inverse of available_gain."""
    emf_gain = math.sqrt(gain * output_ohms / source_ohms)
    return 20 * math.log10(emf_gain * (source_ohms + input_ohms) / input_ohms * load_ohms / (output_ohms + load_ohms))


# cascade

def cascade_noise_factor(factors, gains):
    """Friis: F = F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ...

    factors and gains are ratios, gains the available gains of the stages in order (the last
    stage's gain is not used). Each F is taken with the previous stage's output resistance as
    its source, which is the source that stage sees in the chain.
    H. T. Friis, "Noise figures of radio receivers", Proc. IRE, 1944; B. Razavi, "RF
    Microelectronics", 2nd ed., chapter "Basic Concepts in RF Design", section "Noise", on the
    noise figure of cascaded stages.
    """
    total, preceding = 0.0, 1.0
    for index, factor in enumerate(factors):
        total += factor if index == 0 else (factor - 1) / preceding
        preceding *= gains[index]
    return total


def cascade_intercept_dbm(intercepts_dbm, gains, signs=None):
    """Input-referred cascade: 1/P = s1/P1 + s2 G1/P2 + s3 G1 G2/P3 + ..., in linear power.

    Each stage's intercept is its own input-referred figure in available power from the
    previous stage, and gains are the available gains. The sign s is +1 for a stage whose
    third-order term compresses and -1 for one that expands, so an expanding stage offsets the
    others, as the real a3 terms of memoryless stages do (B. Razavi, "RF Microelectronics",
    2nd ed., chapter "Basic Concepts in RF Design", section "Effects of Nonlinearity", on
    cascaded nonlinear stages). With every sign +1 the stages add in phase, the worst case.
    Applied to the 1 dB compression point it is a first-order estimate only, because
    compression is not a small-signal product and the stages do not compress together. A chain
    whose terms sum to expansion has no such point, and gives infinity.
    """
    signs = signs or [1] * len(intercepts_dbm)
    reciprocal, preceding = 0.0, 1.0
    for index, intercept in enumerate(intercepts_dbm):
        reciprocal += signs[index] * preceding / dbm_to_watts(intercept)
        preceding *= gains[index]
    if reciprocal <= 0:
        return math.inf
    return watts_to_dbm(1 / reciprocal)


# third-order term

def iip3_from_ip1db(ip1db_dbm):
    """IIP3 of a memoryless cubic y = a1 x + a3 x^3 from its 1 dB compression point (about +9.6 dB).

    Gain falls as a1 + (3/4) a3 A^2, so 1 dB of compression is at A^2 = (1 - 10^(-1/20)) (4/3) |a1/a3|,
    while the IM3 tones meet the fundamental at A^2 = (4/3) |a1/a3|. B. Razavi, "RF
    Microelectronics", 2nd ed., chapter "Basic Concepts in RF Design", sections "Gain
    Compression" and "Intermodulation".
    """
    return ip1db_dbm + IP1DB_BELOW_IIP3_DB


def ip1db_from_iip3(iip3_dbm):
    return iip3_dbm - IP1DB_BELOW_IIP3_DB


def fit_cubic(powers_dbm, gains_db, source_ohms=50.0):
    """Fit a1 and a3 of y = a1 x + a3 x^3 to a gain curve taken at two or more input levels.

    The input amplitude of each point is the peak voltage that its available power gives across
    a matched load, and the gain is the voltage gain of the fundamental, so a1 + (3/4) a3 A^2 is
    fitted by least squares in A^2. a3 is negative for a compressing stage.
    """
    if len(powers_dbm) != len(gains_db):
        raise ModelError(f"{len(powers_dbm)} input levels but {len(gains_db)} gains")
    if len(set(powers_dbm)) < 2:
        raise ModelError("a cubic fit needs gains at two or more input levels")
    squares = [available_dbm_to_node_volts(power, source_ohms, source_ohms) ** 2 for power in powers_dbm]
    gains = [10 ** (gain / 20) for gain in gains_db]
    count = len(squares)
    mean_square, mean_gain = sum(squares) / count, sum(gains) / count
    spread = sum((square - mean_square) ** 2 for square in squares)
    slope = sum((square - mean_square) * (gain - mean_gain) for square, gain in zip(squares, gains)) / spread
    a1 = mean_gain - slope * mean_square
    return a1, 4 * slope / 3


def iip3_from_cubic(a1, a3, source_ohms=50.0):
    """IIP3 in dBm of available power for y = a1 x + a3 x^3, where A_IIP3^2 = (4/3) |a1 / a3|."""
    if a3 == 0:
        raise ModelError("no third-order term, so the IIP3 is unbounded")
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return node_volts_to_available_dbm(amplitude, source_ohms, source_ohms)


# balun and Gm imbalance

def drive_ratio(gain_db, phase_deg):
    """The drive at rfn over the drive at rfp with the ideal antiphase taken out, k e^{j phi}."""
    return 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg))


def common_mode_fraction(gain_db, phase_deg):
    """Common-mode part of the Gm drive over its differential half: |1 - k e^{j phi}| / |1 + k e^{j phi}|.

    With v(rfp) = v_d/2 + v_c and v(rfn) = -v_d/2 + v_c, this is |v_c| / |v_d/2|.
    """
    ratio = drive_ratio(gain_db, phase_deg)
    return abs(1 - ratio) / abs(1 + ratio)


def gm_im2_currents(gain_db, phase_deg, rfp_volts, a2):
    """Low-frequency IM2 currents of the tailless Gm pair for two tones of peak rfp_volts each at rfp.

    Each device gives i = a1 v + a2 v^2. The beat of two close tones in v^2 follows the square of
    the envelope, so a phase error that is the same for both tones leaves the beat of each side
    unchanged and only the amplitude ratio k reaches the IM2 difference:

        common-mode (mean of the two drains)   a2 A^2 (1 + k^2) / 2
        differential (first drain less second)  a2 A^2 |1 - k^2|

    Written with the common-mode fraction alpha = (1 - k e^{j phi}) / (1 + k e^{j phi}), the
    differential IM2 is 4 a2 (v_d/2)^2 Re(alpha), so the common-mode drive cancels its IM2 only
    through its in-phase part. The phase error still costs wanted gain through |1 + k e^{j phi}|.
    D. Manstretta, M. Brandolini, F. Svelto, "Second-order intermodulation mechanisms in CMOS
    downconverters", IEEE JSSC 2003, the analysis of IM2 generated by the input transconductor.
    """
    ratio_squared = 10 ** (gain_db / 10)
    common = a2 * rfp_volts ** 2 * (1 + ratio_squared) / 2
    differential = a2 * rfp_volts ** 2 * abs(1 - ratio_squared)
    return common, differential


def quad_leak(common, differential, pair_mismatch, duty_error):
    """Low-frequency current that the switching quad passes to the IF, worst relative sign.

    With switching functions s1 and s2 (+-1) on the two pairs, the IF carries i1 s1 - i2 s2. Its
    low-frequency part is i_c (s1 - s2) + (i_d / 2)(s1 + s2) with DC values s1 - s2 = epsilon_c and
    (s1 + s2) / 2 = epsilon_d. An ideal quad has both at zero and rejects every low-frequency
    current. The two terms are added in magnitude, the worse of their two relative signs.
    D. Manstretta, M. Brandolini, F. Svelto, "Second-order intermodulation mechanisms in CMOS
    downconverters", IEEE JSSC 2003, on IM2 from the transconductor reaching the output through
    switching-stage mismatch; B. Razavi, "RF Microelectronics", 2nd ed., chapter "Transceiver
    Architectures", section on direct-conversion receivers, "Even-Order Distortion".
    """
    return abs(common * pair_mismatch) + abs(differential * duty_error)


def offset_to_duty_error(offset_volts, lo_peak_volts):
    """DC of a pair's switching function for an offset against a sinusoidal LO of that differential peak.

    A hard switch turns at LO = -offset, so its on time grows by 2 arcsin(offset / LO) per cycle,
    and the DC of the +-1 function is (2 / pi) arcsin(offset / LO), about 2 Vos / (pi A_LO).
    """
    if abs(offset_volts) >= lo_peak_volts:
        raise ModelError(f"offset {offset_volts:g} V is not below the LO peak {lo_peak_volts:g} V")
    return 2 / math.pi * math.asin(offset_volts / lo_peak_volts)


def mixer_iip2_dbm(imbalance, drive_gain, source_ohms, input_ohms):
    """Input IP2 at rf_in in dBm per tone, from the Gm pair's IM2 and the quad's leak.

    drive_gain is the voltage gain from rf_in to the differential Gm drive (rfp less rfn). For a
    per-tone differential drive V_d, v(rfp) = V_d / |1 + k e^{j phi}|, the wanted IF current is
    (2/pi) a1 V_d and the IM2 IF current is quad_leak of gm_im2_currents. Their ratio grows
    linearly with the input, and the IIP2 is the input at which it would reach one:

        V_in,IIP2 = (2/pi) |1 + k e^{j phi}|^2 / ((a2/a1) A_drive B),
        B = |epsilon_c| (1 + k^2) / 2 + |epsilon_d| |1 - k^2|

    Both currents are at the IF, so the mixer load and the IF buffer scale them alike. The quad's
    own IM2 (its switching-pair mechanism) is not modelled. Returns inf when both leaks are zero.
    """
    ratio = drive_ratio(imbalance["gain_db"], imbalance["phase_deg"])
    common, differential = gm_im2_currents(imbalance["gain_db"], imbalance["phase_deg"], 1.0, 1.0)
    leak = quad_leak(common, differential, imbalance["quad_pair_mismatch"], imbalance["quad_duty_error"])
    if leak == 0:
        return math.inf
    volts = SIDEBAND * abs(1 + ratio) ** 2 / (imbalance["gm_a2_over_a1"] * drive_gain * leak)
    return node_volts_to_available_dbm(volts, source_ohms, input_ohms)


def lo_feedthrough_dbm(imbalance):
    """LO line at the mixer's differential output, as power in a resistance of |Z(f_LO)|.

    The LO fundamental of i1 s1 - i2 s2 with DC currents I (1 +- delta_I/2) and switching functions
    S (1 +- delta_q/2) is (4/pi) I (delta_I + delta_q), added here in magnitude, the worse sign.
    A switching-pair offset moves both edges of its pair in opposite directions, which changes
    the DC and the second harmonic of s but not its fundamental, so it enters through
    quad_lo_mismatch only as far as the bench finds one. The balun's RF imbalance gives no DC or
    LO-rate current and does not appear. B. Razavi, "RF Microelectronics", 2nd ed., chapter
    "Mixers", section "General Considerations", on port-to-port feedthrough.
    """
    current = LO_FUNDAMENTAL * imbalance["gm_bias_amps"] * (
        abs(imbalance["gm_current_mismatch"]) + abs(imbalance["quad_lo_mismatch"]))
    if current == 0:
        return -math.inf
    return watts_to_dbm(current ** 2 * imbalance["lo_load_ohms"] / 2)


# quadrature

def image_rejection_db(gain_imbalance_db, phase_error_deg):
    """Image rejection ratio of an I/Q pair from its gain imbalance (dB) and phase error from 90 degrees.

        IRR = (1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2)

    with g the I/Q amplitude ratio and phi the phase error, the ratio of the wanted to the image
    output once the two paths are combined in quadrature. B. Razavi, "RF Microelectronics", 2nd
    ed., Section 4.2.4, "Image-Reject Receivers", on gain and phase mismatch. g and 1/g, and phi
    and -phi, give the same ratio. A pair in perfect balance rejects the image completely, and we
    return infinity for it, as a zero denominator.
    """
    ratio = 10 ** (gain_imbalance_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    denominator = 1 - 2 * ratio * cosine + ratio ** 2
    if denominator <= 0:
        return math.inf
    return ratio_to_db((1 + 2 * ratio * cosine + ratio ** 2) / denominator)


# parameter file

def number(value, where, path, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path}: {where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{path}: {where} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{path}: {where} is {value!r}, must be above zero")
    return float(value)


def section(data, key, where, path):
    if key not in data:
        raise ModelError(f"{path}: missing {where}")
    if not isinstance(data[key], dict):
        raise ModelError(f"{path}: {where} is not an object")
    return data[key]


def numbers(data, keys, prefix, path):
    values = {}
    for key in keys:
        where = f"{prefix}{key}"
        if key not in data:
            raise ModelError(f"{path}: missing {where}")
        values[key] = number(data[key], where, path, key in POSITIVE_KEYS)
    return values


def load_parameters(path, imbalance_only=False):
    """Read and check one corner's parameter file, or raise ModelError naming the file and key.

    The file holds one JSON object per corner run:

    key                   unit   meaning
    corner                text   corner name, printed back
    source_ohms           ohm    source resistance at rf_in (50)
    load_ohms             ohm    resistance that loads the IF buffer's outputs, differential
    stages.NAME.av_db     dB     voltage gain from the stage's input node to its output node,
                                 loaded by the next stage as it is in the chain
    stages.NAME.r_in_ohms   ohm  input resistance
    stages.NAME.r_out_ohms  ohm  output resistance
    stages.NAME.nf_db     dB     noise figure with the previous stage's r_out as its source
    stages.NAME.ip1db_dbm dBm    input 1 dB compression point, available power from that source
    stages.NAME.iip3_dbm  dBm    input IP3, available power per tone from that source
    stages.NAME.a3_sign          optional, 1 where the third-order term compresses (the
                                 default) and -1 where it expands

    NAME is each of lna, balun, mixer and ifbuf. Differential ports use differential voltages and
    resistances. The optional object "imbalance" holds:

        key                   unit   meaning
        gain_db               dB     20 log10 k, with k = |v(rfn)| / |v(rfp)| at the Gm gates
        phase_deg             deg    departure of v(rfn) from antiphase with v(rfp)
        gm_a2_over_a1         1/V    a2 / a1 of each Gm device's drain current, 1 / (2 Vov) for
                                     a square-law device
        quad_pair_mismatch           DC of the first switching pair's +-1 switching function less
                                     that of the second (epsilon_c)
        quad_duty_error              mean DC of the two switching functions (epsilon_d)
        gm_bias_amps          A      DC drain current of each Gm device
        gm_current_mismatch          difference of the two Gm DC currents over their mean
        quad_lo_mismatch             relative difference of the two pairs' switching functions at
                                     the LO fundamental
        lo_load_ohms          ohm    magnitude of the mixer's differential output impedance at f_LO

    When "imbalance" is present every one of its keys must be given. The optional object
    "quadrature" holds the two keys below, both required with it, and gives irr_db:

        key                   unit   meaning
        gain_imbalance_db     dB     IF line of the I path over that of the Q path
        phase_error_deg       deg    lag of the Q path's IF line behind the I path's, less 90

    With imbalance_only the file need hold no more than corner, source_ohms, stages.lna.av_db,
    stages.lna.r_in_ohms, stages.balun.av_db and the imbalance object, which is then required.
    """
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")

    # json reads NaN and Infinity as floats, and number() refuses them with the key's name
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})")
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not JSON (not text)")
    if not isinstance(data, dict):
        raise ModelError(f"{path}: expected one JSON object")

    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{path}: missing corner name")
    parameters = {"corner": corner}
    stages = section(data, "stages", "stages", path)
    if imbalance_only:
        parameters.update(numbers(data, ("source_ohms",), "", path))
        parameters["stages"] = {}
        for name, keys in DRIVE_KEYS.items():
            stage = section(stages, name, f"stage {name}", path)
            parameters["stages"][name] = numbers(stage, keys, f"stages.{name}.", path)
        imbalance = section(data, "imbalance", "imbalance", path)
        parameters["imbalance"] = numbers(imbalance, IMBALANCE_KEYS, "imbalance.", path)
        return parameters

    parameters.update(numbers(data, TOP_KEYS, "", path))
    parameters["stages"] = {}
    for name in STAGES:
        stage = section(stages, name, f"stage {name}", path)
        parameters["stages"][name] = numbers(stage, STAGE_KEYS, f"stages.{name}.", path)
        if "a3_sign" in stage:
            if stage["a3_sign"] not in (1, -1) or isinstance(stage["a3_sign"], bool):
                raise ModelError(f"{path}: stages.{name}.a3_sign must be 1 or -1")
            parameters["stages"][name]["a3_sign"] = stage["a3_sign"]
    unknown = sorted(set(stages) - set(STAGES))
    if unknown:
        raise ModelError(f"{path}: unknown stage {unknown[0]}")

    if "imbalance" in data:
        imbalance = section(data, "imbalance", "imbalance", path)
        parameters["imbalance"] = numbers(imbalance, IMBALANCE_KEYS, "imbalance.", path)
    if "quadrature" in data:
        quadrature = section(data, "quadrature", "quadrature", path)
        parameters["quadrature"] = numbers(quadrature, QUADRATURE_KEYS, "quadrature.", path)
    return parameters


# chain

def stage_gains(parameters):
    """Available gain of every stage, each driven by the stage before and loaded by the stage after."""
    stages = [parameters["stages"][name] for name in STAGES]
    gains = []
    for index, stage in enumerate(stages):
        source = parameters["source_ohms"] if index == 0 else stages[index - 1]["r_out_ohms"]
        load = parameters["load_ohms"] if index == len(stages) - 1 else stages[index + 1]["r_in_ohms"]
        gains.append(available_gain(stage["av_db"], source, stage["r_in_ohms"], stage["r_out_ohms"], load))
    return gains


def chain_figures(parameters):
    """Model figures of the chain at one corner."""
    stages = [parameters["stages"][name] for name in STAGES]
    gains = stage_gains(parameters)
    factors = [db_to_ratio(stage["nf_db"]) for stage in stages]
    signs = [stage.get("a3_sign", 1) for stage in stages]

    figures = {
        "cg_db": sum(stage["av_db"] for stage in stages),
        "gain_available_db": ratio_to_db(math.prod(gains)),
        "ip1db_dbm": cascade_intercept_dbm([stage["ip1db_dbm"] for stage in stages], gains, signs),
        "iip3_dbm": cascade_intercept_dbm([stage["iip3_dbm"] for stage in stages], gains, signs),
        "nf_db": ratio_to_db(cascade_noise_factor(factors, gains)),
    }

    if "imbalance" in parameters:
        figures.update(imbalance_figures(parameters))
    if "quadrature" in parameters:
        quadrature = parameters["quadrature"]
        figures["irr_db"] = image_rejection_db(quadrature["gain_imbalance_db"], quadrature["phase_error_deg"])
    return figures


def imbalance_figures(parameters):
    """IIP2 at rf_in and the LO line at the mixer output, from the imbalance and the drive to the Gm gates."""
    imbalance = parameters["imbalance"]
    lna, balun = parameters["stages"]["lna"], parameters["stages"]["balun"]
    drive_gain = 10 ** ((lna["av_db"] + balun["av_db"]) / 20)
    return {
        "iip2_dbm": mixer_iip2_dbm(imbalance, drive_gain, parameters["source_ohms"], lna["r_in_ohms"]),
        "lo_feedthrough_dbm": lo_feedthrough_dbm(imbalance),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="JSON parameter file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--imbalance", action="store_true",
                        help="print only iip2_dbm and lo_feedthrough_dbm, from a file of the drive and imbalance alone")
    arguments = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), arguments.parameters)
    try:
        parameters = load_parameters(path, arguments.imbalance)
        figures = imbalance_figures(parameters) if arguments.imbalance else chain_figures(parameters)
    except ModelError as error:
        print(f"model: refused: {error}", file=sys.stderr)
        return 1
    print(f"# behavioural model, corner {parameters['corner']}; every figure below is a model figure")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
