import shutil
from pathlib import Path

import numpy as np
import pytest

from rebcon import fit, measure, model
from rebcon.spice import SimulationError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(6, np.log10(3e9), 300)
S = 2j * np.pi * FREQ


def two_pole(gain, first, second):
    return gain / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


# fitting a known response

def test_fit_recovers_two_real_poles():
    numerator, denominator = fit.rational(FREQ, two_pole(2000, 150e6, 600e6), 0, 2)
    poles = fit.poles_hz(denominator)
    assert numerator[0] == pytest.approx(2000, rel=1e-3)
    assert -poles[0].real == pytest.approx(150e6, rel=5e-3)
    assert -poles[1].real == pytest.approx(600e6, rel=5e-3)
    fitted = fit.evaluate(numerator, denominator, FREQ)
    assert measure.bandwidth(FREQ, fitted) == pytest.approx(measure.bandwidth(FREQ, two_pole(2000, 150e6, 600e6)),
                                                            rel=5e-3)


def test_fit_tells_a_pole_twice_as_fast():
    _, denominator = fit.rational(FREQ, two_pole(2000, 300e6, 600e6), 0, 2)
    assert -fit.poles_hz(denominator)[0].real == pytest.approx(300e6, rel=5e-3)


def test_fit_keeps_the_slow_pole_first():
    # the same poles given the other way round
    _, denominator = fit.rational(FREQ, two_pole(2000, 600e6, 150e6), 0, 2)
    poles = fit.poles_hz(denominator)
    assert -poles[0].real == pytest.approx(150e6, rel=5e-3)
    assert -poles[1].real == pytest.approx(600e6, rel=5e-3)


def test_fit_recovers_a_complex_pair():
    natural, damping = 2 * np.pi * 400e6, 0.55
    response = -2.0 / (1 + 2 * damping * S / natural + (S / natural) ** 2)
    numerator, denominator = fit.rational(FREQ, response, 0, 3)
    assert numerator[0] == pytest.approx(-2.0, rel=1e-3)
    assert fit.worst_error_db(numerator, denominator, FREQ, response) < 0.05


def test_fit_refuses_nan_and_short_data():
    response = two_pole(2000, 150e6, 600e6)
    response[10] = np.nan
    with pytest.raises(measure.MeasureError):
        fit.rational(FREQ, response, 0, 2)
    with pytest.raises(measure.MeasureError):
        fit.rational(FREQ[:4], two_pole(2000, 150e6, 600e6)[:4], 1, 2)


# parameters from made-up blocks

def blocks(rout=160.0):
    zin = (25 + 6e-8 * S) / (1 + 5e-10 * S + 4e-20 * S ** 2)
    gain = -1.9 / (1 + 7e-10 * S + 1.7e-19 * S ** 2 + 1.9e-29 * S ** 3)
    open_circuit = 1500 / ((1 + S / (2 * np.pi * 1.2e9)) * (1 + S / (2 * np.pi * 3e9)))
    loaded = open_circuit / (1 + S * model.LOAD_F * rout)
    current = np.linspace(-1e-3, 1e-3, 401)
    out = fit.clip(0.53 + 1500 * (current - 25e-6), 0.1, 0.97, 0.05, 0.04)
    conveyor = {"vx": 0.25, "iz_dark": 25e-6, "freq": FREQ, "zin": zin, "gain": gain}
    z_out = 1 / (1 / rout + S * model.LOAD_F)
    tia = {"vdark": 0.53, "freq": FREQ, "zt": loaded, "zout": z_out, "dc_current": current, "dc_out": out}
    return conveyor, tia


def test_parameters_from_known_blocks():
    values, quality = model.parameters(*blocks())
    assert values["rin"] == pytest.approx(25, rel=1e-3)
    assert values["ai"] == pytest.approx(-1.9, rel=1e-3)
    assert values["zt"] == pytest.approx(1500, rel=1e-3)
    assert values["rout"] == pytest.approx(160, rel=1e-3)
    assert values["b1"] == pytest.approx(1 / (2 * np.pi * 1.2e9) + 1 / (2 * np.pi * 3e9), rel=1e-2)
    assert values["vhi"] == pytest.approx(0.97, abs=3e-3)
    assert values["vlo"] == pytest.approx(0.1, abs=3e-3)
    assert max(quality.values()) < 0.05


def test_parameters_see_the_output_resistance():
    values, _ = model.parameters(*blocks(rout=320.0))
    assert values["rout"] == pytest.approx(320, rel=1e-3)
    assert values["zt"] == pytest.approx(1500, rel=1e-3)


def test_parameters_refuse_an_unstable_fit():
    conveyor, tia = blocks()
    conveyor["gain"] = -1.9 / (1 - S / (2 * np.pi * 400e6))
    with pytest.raises(measure.MeasureError):
        model.parameters(conveyor, tia)


# clip levels and compression

@pytest.mark.parametrize("reverse", [False, True])
def test_clip_levels_in_either_sweep_order(reverse):
    current = np.linspace(-1e-3, 1e-3, 401)
    out = fit.clip(0.5 + 1500 * current, 0.12, 0.95, 0.03, 0.06)
    if reverse:
        current, out = current[::-1], out[::-1]
    levels = model.clip_levels(current, out, 0.0, 1500)
    assert levels["vhi"] == pytest.approx(0.95, abs=2e-3)
    assert levels["vlo"] == pytest.approx(0.12, abs=2e-3)
    assert levels["khi"] == pytest.approx(0.06, rel=0.1)
    assert levels["klo"] == pytest.approx(0.03, rel=0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_clip_levels_leave_out_the_fold_back(reverse):
    current = np.linspace(-1e-3, 1e-3, 401)
    out = fit.clip(0.5 + 1500 * current, 0.12, 0.95, 0.03, 0.06)
    folded_low = current < -0.5e-3
    out[folded_low] = 0.12 + 0.8 * (-0.5e-3 - current[folded_low]) * 1000
    folded_high = current > 0.4e-3
    out[folded_high] = out[current <= 0.4e-3][-1] - 0.5 * (current[folded_high] - 0.4e-3) * 1000
    if reverse:
        current, out = current[::-1], out[::-1]
    levels = model.clip_levels(current, out, 0.0, 1500)
    assert levels["vlo"] == pytest.approx(0.12, abs=5e-3)
    assert levels["vhi"] == pytest.approx(0.95, abs=5e-3)


def test_clip_levels_need_the_dark_current_inside_the_sweep():
    current = np.linspace(0, 1e-3, 201)
    with pytest.raises(measure.MeasureError):
        model.clip_levels(current, 0.5 + 1500 * current, -10e-6, 1500)


def test_compression_of_a_hard_clip():
    current = np.linspace(0, 600e-6, 6001)
    out = np.minimum(0.5 + 2000 * current, 0.9)
    # the step reaches 0.4 V at 200 uA; 1 dB lower gain needs 0.4/(2000*10^(-1/20))
    expected = 0.4 / (2000 * 10 ** (-1 / 20))
    assert model.compression_point(current, out) == pytest.approx(expected, rel=2e-3)


def test_compression_twice_the_swing_twice_the_current():
    current = np.linspace(0, 600e-6, 6001)
    low = model.compression_point(current, np.minimum(0.5 + 2000 * current, 0.7))
    high = model.compression_point(current, np.minimum(0.5 + 2000 * current, 0.9))
    assert high / low == pytest.approx(2.0, rel=1e-2)


def test_compression_needs_a_dark_start_and_a_loss():
    current = np.linspace(0, 600e-6, 601)
    with pytest.raises(measure.MeasureError):
        model.compression_point(current, 0.5 + 2000 * current)
    with pytest.raises(measure.MeasureError):
        model.compression_point(current[1:], np.minimum(0.5 + 2000 * current, 0.9)[1:])


@pytest.mark.parametrize("model_mhz, transistor_mhz", [(220.0, 200.0), (180.0, 200.0)])
def test_bandwidth_error_either_way(model_mhz, transistor_mhz):
    assert model.bandwidth_error_pct(model_mhz, transistor_mhz) == pytest.approx(10.0)


# block results on disk

def write_blocks(folder):
    shutil.copytree(CASES / "model_blocks", folder, dirs_exist_ok=True)


def test_block_results_are_read(tmp_path):
    write_blocks(tmp_path)
    conveyor = model.conveyor_block(tmp_path)
    tia = model.tia_block(tmp_path)
    assert conveyor["vx"] == pytest.approx(0.25)
    assert conveyor["gain"][0] == pytest.approx(-1.9)
    assert tia["vdark"] == pytest.approx(0.53)
    assert len(tia["dc_current"]) == 5


def test_a_missing_block_result_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "model_ccii_ac.txt").unlink()
    with pytest.raises(SimulationError):
        model.conveyor_block(tmp_path)


def test_a_garbled_block_result_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_tia_ac.txt"
    path.write_text(path.read_text().replace("1.5e+03", "1.5e+0x", 1))
    with pytest.raises(SimulationError):
        model.tia_block(tmp_path)


def test_a_block_result_without_its_vector_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_ccii_op.txt"
    path.write_text(path.read_text().replace("i(vpz)", "i(vpx)"))
    with pytest.raises(SimulationError):
        model.conveyor_block(tmp_path)


# records

def test_linearity_of_a_straight_line_and_a_bend():
    current = np.linspace(0, 1e-3, 1001)
    assert model.linearity_pct(current, 0.5 + 2000 * current, 200e-6) == pytest.approx(0, abs=1e-9)
    # a quadratic bend of 10% at the top: its gap to the end-point line is 2.5% of the step at mid range
    bent = 0.5 + 2000 * current * (1 - 0.1 * current / 200e-6)
    assert model.linearity_pct(current, bent, 200e-6) == pytest.approx(100 * 0.025 / 0.9, rel=1e-2)


def test_linearity_needs_the_top_inside_the_sweep():
    current = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        model.linearity_pct(current, 0.5 + 2000 * current, 200e-6)


def test_compression_loss_of_a_hard_clip():
    current = np.linspace(0, 600e-6, 601)
    out = np.minimum(0.5 + 2000 * current, 0.9)
    assert model.compression_loss_db(current, out, 100e-6) == pytest.approx(0, abs=1e-9)
    assert model.compression_loss_db(current, out, 400e-6) == pytest.approx(20 * np.log10(2), rel=1e-6)


@pytest.mark.parametrize("rows", [
    [("tt", {"p1db_ua": 160.0}), ("ss_cold", {"p1db_ua": 95.0})],
    [("ss_cold", {"p1db_ua": 95.0}), ("tt", {"p1db_ua": 160.0})],
])
def test_worst_corner_in_either_order(rows):
    from rebcon.report import worst
    assert worst(rows, "p1db_ua") == ("ss_cold", 95.0)
    assert worst(rows, "p1db_ua", lowest=False) == ("tt", 160.0)


def test_worst_corner_needs_a_run():
    from rebcon.report import worst
    assert worst([("tt", {"error": "crashed"}), ("ff_hot", {"eye_pct": 80.0})], "eye_pct") == ("ff_hot", 80.0)
    with pytest.raises(SimulationError):
        worst([("tt", {"error": "crashed"})], "eye_pct")


# the TIA and driver block with the driver's equalizing zero

@pytest.mark.parametrize("sign", [1, -1])
def test_parameters_find_the_zero_and_its_sign(sign):
    conveyor, tia = blocks()
    zero_s = 1 / (2 * np.pi * 150e6)
    open_circuit = 1500 * (1 + sign * zero_s * S) / ((1 + S / (2 * np.pi * 300e6)) * (1 + S / (2 * np.pi * 1.2e9)))
    tia["zt"] = open_circuit / (1 + S * model.LOAD_F * 160.0)
    values, quality = model.parameters(conveyor, tia)
    assert values["c1"] == pytest.approx(sign * zero_s, rel=5e-2)
    assert values["zt"] == pytest.approx(1500, rel=1e-3)
    assert quality["fit_zt_db"] < 0.05
