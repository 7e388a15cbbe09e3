import json
import math
import os

import pytest

from lofem import model

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def imbalance(gain_db=0.0, phase_deg=0.0, pair=0.0, duty=0.0, current=0.0, quad=0.0):
    return {"gain_db": gain_db, "phase_deg": phase_deg, "gm_a2_over_a1": 1.0,
            "quad_pair_mismatch": pair, "quad_duty_error": duty, "gm_bias_amps": 0.5e-3,
            "gm_current_mismatch": current, "quad_lo_mismatch": quad, "lo_load_ohms": 100.0}


# gain conversion

def test_matched_available_gain_is_voltage_gain_squared():
    assert model.available_gain(20.0, 50, 50, 50, 50) == pytest.approx(100.0)


def test_available_gain_across_unequal_resistances():
    # 100 * (200/250)^2 * (2000/1000)^2 * 50/1000 = 12.8
    gain = model.available_gain(20.0, 50, 200, 1000, 1000)
    assert model.ratio_to_db(gain) == pytest.approx(11.0721, abs=1e-4)
    assert model.voltage_gain_db(gain, 50, 200, 1000, 1000) == pytest.approx(20.0)


def test_node_volts_and_available_power_agree():
    assert model.available_dbm_to_node_volts(-40.0, 50, 50) == pytest.approx(3.1623e-3, rel=1e-4)
    assert model.node_volts_to_available_dbm(6.3246e-3, 50, 1e12) == pytest.approx(-40.0, abs=1e-3)


# cascade

def test_friis_two_stages():
    # 1.58489 + (10 - 1) / 31.6228 = 1.86950
    factor = model.cascade_noise_factor([model.db_to_ratio(2.0), model.db_to_ratio(10.0)],
                                        [model.db_to_ratio(15.0), 1.0])
    assert factor == pytest.approx(1.86950, abs=1e-5)
    assert model.ratio_to_db(factor) == pytest.approx(2.7173, abs=1e-4)


def test_iip3_two_equal_stages():
    # 1/P = 1/1 mW + 10/1 mW
    assert model.cascade_intercept_dbm([0.0, 0.0], [10.0, 1.0]) == pytest.approx(-10.4139, abs=1e-4)


@pytest.mark.parametrize("intercepts, gains, expected", [
    ([-10.0, 10.0], [100.0, 1.0], -13.0103),
    ([10.0, -10.0], [1.0, 100.0], -10.0432),
])
def test_iip3_in_both_orders(intercepts, gains, expected):
    assert model.cascade_intercept_dbm(intercepts, gains) == pytest.approx(expected, abs=1e-4)


def test_ip1db_to_iip3_of_a_cubic():
    assert model.iip3_from_ip1db(-20.0) == pytest.approx(-10.364, abs=1e-3)
    assert model.ip1db_from_iip3(-10.0) == pytest.approx(-19.636, abs=1e-3)


def test_cubic_fit_from_two_levels():
    # a1 = 10, IIP3 = -10 dBm: A^2 = 0.01 V^2 and a3 = -(4/3) 10 / 0.01, so the gain is 9.9 at -30 dBm and 9 at -20 dBm
    a1, a3 = model.fit_cubic([-30.0, -20.0], [19.9127, 19.0849])
    assert a1 == pytest.approx(10.0, rel=1e-4)
    assert a3 == pytest.approx(-1333.33, rel=1e-3)
    assert model.iip3_from_cubic(a1, a3) == pytest.approx(-10.0, abs=1e-3)


def test_cubic_fit_needs_two_levels():
    with pytest.raises(model.ModelError, match="two or more"):
        model.fit_cubic([-30.0, -30.0], [19.9, 19.9])


# imbalance

@pytest.mark.parametrize("gain_db, phase_deg, expected", [
    (0.0, 10.0, math.tan(math.radians(5.0))),
    (1.0, 0.0, 0.122018 / 2.122018),
    (-1.0, 0.0, 0.122018 / 2.122018),
])
def test_common_mode_fraction(gain_db, phase_deg, expected):
    assert model.common_mode_fraction(gain_db, phase_deg) == pytest.approx(expected, rel=1e-4)


def test_iip2_balanced_drive_through_pair_mismatch():
    # V = (2/pi) 4 / (1 * 10 * 0.01) = 25.4648 V at a matched input
    assert model.mixer_iip2_dbm(imbalance(pair=0.01), 10.0, 50, 50) == pytest.approx(38.1188, abs=1e-3)


@pytest.mark.parametrize("gain_db", [1.0, -1.0])
def test_iip2_pure_amplitude_imbalance_in_both_signs(gain_db):
    # V = (2/pi) (1 + k) / |1 - k| / (10 * 0.01) = 110.713 V for k = 1 dB or -1 dB
    figure = model.mixer_iip2_dbm(imbalance(gain_db=gain_db, duty=0.01), 10.0, 50, 50)
    assert figure == pytest.approx(50.884, abs=1e-3)


@pytest.mark.parametrize("phase_deg", [10.0, -10.0])
def test_iip2_pure_phase_imbalance_in_both_signs(phase_deg):
    # the beat is unchanged, and the wanted drive falls by cos^2(5 deg) in V, 40 log10 cos(5 deg) in power
    figure = model.mixer_iip2_dbm(imbalance(phase_deg=phase_deg, pair=0.01), 10.0, 50, 50)
    assert figure == pytest.approx(38.0526, abs=1e-3)
    assert model.mixer_iip2_dbm(imbalance(phase_deg=phase_deg, duty=0.01), 10.0, 50, 50) == math.inf


@pytest.mark.parametrize("pair, duty", [(0.01, 0.01), (0.01, -0.01), (-0.01, 0.01)])
def test_iip2_adds_both_leaks_whatever_their_signs(pair, duty):
    # B = 0.01 (1 + 1.258925) / 2 + 0.01 * 0.258925 = 0.0138839, V = (2/pi) 4.502961 / (10 B) = 20.6475 V
    figure = model.mixer_iip2_dbm(imbalance(gain_db=1.0, pair=pair, duty=duty), 10.0, 50, 50)
    assert figure == pytest.approx(36.2974, abs=1e-3)


def test_offset_to_duty_error():
    assert model.offset_to_duty_error(0.01, 0.3) == pytest.approx(2 / math.pi * math.asin(1 / 30), rel=1e-9)
    assert model.offset_to_duty_error(-0.01, 0.3) == pytest.approx(-0.021225, rel=1e-4)


def test_lo_feedthrough_from_gm_current_mismatch():
    # (4/pi) 0.5 mA 0.01 = 6.3662 uA, into 100 ohm: 2.0264 nW
    assert model.lo_feedthrough_dbm(imbalance(current=0.01)) == pytest.approx(-56.933, abs=1e-3)
    assert model.lo_feedthrough_dbm(imbalance(current=-0.01)) == pytest.approx(-56.933, abs=1e-3)


def test_lo_feedthrough_takes_the_worse_sign():
    assert model.lo_feedthrough_dbm(imbalance(current=0.01, quad=-0.01)) == pytest.approx(-50.912, abs=1e-3)


# image rejection

@pytest.mark.parametrize("gain_db, phase_deg, expected", [
    # g = 10^(0.55/20) = 1.06537, cos 1 deg = 0.999848:
    # (1 + 2.13041 + 1.13501) / (1 - 2.13041 + 1.13501) = 4.26542 / 0.00460, 29.7 dB
    (0.55, 1.0, 29.7),
    # g = 10^(0.3/20) = 1.03514, cos 2 deg = 0.999391:
    # (1 + 2.06902 + 1.07152) / (1 - 2.06902 + 1.07152) = 4.14054 / 0.00250, 32.2 dB
    (0.3, 2.0, 32.2),
])
def test_image_rejection_by_hand(gain_db, phase_deg, expected):
    assert model.image_rejection_db(gain_db, phase_deg) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("gain_db, phase_deg", [(0.55, 1.0), (0.3, 2.0), (1.0, 0.0), (0.0, 3.0)])
def test_image_rejection_is_even_in_both_imbalances(gain_db, phase_deg):
    # g and 1/g, phi and -phi
    expected = model.image_rejection_db(gain_db, phase_deg)
    assert model.image_rejection_db(-gain_db, phase_deg) == pytest.approx(expected, abs=1e-9)
    assert model.image_rejection_db(gain_db, -phase_deg) == pytest.approx(expected, abs=1e-9)


def test_perfect_balance_rejects_the_image_completely():
    assert model.image_rejection_db(0.0, 0.0) == math.inf
    assert model.image_rejection_db(0.0, 0.01) < math.inf


def test_model_gives_image_rejection_from_a_quadrature_object(tmp_path):
    with open(os.path.join(CASES, "model_params.json")) as handle:
        data = json.load(handle)
    data["quadrature"] = {"gain_imbalance_db": 0.55, "phase_error_deg": 1.0}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    figures = model.chain_figures(model.load_parameters(str(path)))
    assert figures["irr_db"] == pytest.approx(29.7, abs=0.05)

    del data["quadrature"]["phase_error_deg"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="missing quadrature.phase_error_deg"):
        model.load_parameters(str(path))


# parameter file and command line

def test_chain_figures_of_a_known_file():
    figures = model.chain_figures(model.load_parameters(case("model_params.json")))
    assert figures["cg_db"] == pytest.approx(22.5)
    # noiseless mixer and buffer, so only the LNA and balun count
    assert figures["nf_db"] == pytest.approx(2.7173, abs=1e-4)
    # drive gain 18 dB: V = (8/pi) / (7.9433 * 0.01) = 32.0584 V
    assert figures["iip2_dbm"] == pytest.approx(40.1188, abs=1e-3)
    assert figures["lo_feedthrough_dbm"] == pytest.approx(-56.933, abs=1e-3)


def test_missing_file_fails():
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load_parameters(case("model_params_absent.json"))


@pytest.mark.parametrize("name, message", [
    ("model_params_garbled.json", "not JSON"),
    ("model_params_nan.json", "stages.balun.nf_db is nan, not a finite number"),
    ("model_params_string.json", "stages.balun.av_db is '3', not a number"),
    ("model_params_missing_key.json", "missing stages.balun.r_out_ohms"),
    ("model_params_missing_stage.json", "missing stage mixer"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(model.ModelError, match=message) as error:
        model.load_parameters(case(name))
    assert name in str(error.value)


def test_command_line_prints_figures(capsys):
    assert model.main([case("model_params.json")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["cg_db"]) == pytest.approx(22.5)
    assert set(lines) >= {"cg_db", "ip1db_dbm", "iip3_dbm", "nf_db", "iip2_dbm", "lo_feedthrough_dbm"}


def test_command_line_refuses_with_exit_status(capsys):
    assert model.main([case("model_params_nan.json")]) == 1
    assert "refused" in capsys.readouterr().err


def test_expanding_stage_offsets_the_cascade():
    # 1/P = -1/1 mW + 10/1 mW = 9/mW, so P = 0.1111 mW
    assert model.cascade_intercept_dbm([0.0, 0.0], [10.0, 1.0], [-1, 1]) == pytest.approx(-9.5424, abs=1e-4)
    # in phase: 11/mW
    assert model.cascade_intercept_dbm([0.0, 0.0], [10.0, 1.0], [1, 1]) == pytest.approx(-10.4139, abs=1e-4)
    # the other order: 1/P = 1 - 10 < 0, the chain expands and has no intercept
    assert model.cascade_intercept_dbm([0.0, 0.0], [10.0, 1.0], [1, -1]) == math.inf


def test_bad_a3_sign_is_refused(tmp_path):
    with open(os.path.join(CASES, "model_params.json")) as handle:
        data = json.load(handle)
    data["stages"]["lna"]["a3_sign"] = 2
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="a3_sign"):
        model.load_parameters(str(path))


# imbalance figures alone

def drive_and_imbalance(path):
    with open(os.path.join(CASES, "model_params.json")) as handle:
        data = json.load(handle)
    lna, balun = data["stages"]["lna"], data["stages"]["balun"]
    data["stages"] = {"lna": {"av_db": lna["av_db"], "r_in_ohms": lna["r_in_ohms"]},
                      "balun": {"av_db": balun["av_db"]}}
    del data["load_ohms"]
    path.write_text(json.dumps(data))
    return data


def test_imbalance_file_gives_the_figures_of_the_full_file(tmp_path):
    path = tmp_path / "drive.json"
    drive_and_imbalance(path)
    figures = model.imbalance_figures(model.load_parameters(str(path), imbalance_only=True))
    assert set(figures) == {"iip2_dbm", "lo_feedthrough_dbm"}
    assert figures["iip2_dbm"] == pytest.approx(40.1188, abs=1e-3)
    assert figures["lo_feedthrough_dbm"] == pytest.approx(-56.933, abs=1e-3)


@pytest.mark.parametrize("remove, message", [
    (lambda data: data.pop("imbalance"), "missing imbalance"),
    (lambda data: data["stages"]["lna"].pop("r_in_ohms"), "missing stages.lna.r_in_ohms"),
    (lambda data: data["imbalance"].pop("quad_lo_mismatch"), "missing imbalance.quad_lo_mismatch"),
])
def test_imbalance_file_refuses_a_missing_key(tmp_path, remove, message):
    path = tmp_path / "drive.json"
    data = drive_and_imbalance(path)
    remove(data)
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(str(path), imbalance_only=True)


def test_full_file_refuses_the_imbalance_file(tmp_path):
    path = tmp_path / "drive.json"
    drive_and_imbalance(path)
    with pytest.raises(model.ModelError, match="missing load_ohms"):
        model.load_parameters(str(path))


def test_command_line_prints_the_imbalance_figures_alone(tmp_path, capsys):
    path = tmp_path / "drive.json"
    drive_and_imbalance(path)
    assert model.main(["--imbalance", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(lines) == {"iip2_dbm", "lo_feedthrough_dbm"}
    assert float(lines["iip2_dbm"]) == pytest.approx(40.1188, abs=1e-3)
