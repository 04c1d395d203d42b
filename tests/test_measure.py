import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rebcon import measure
from rebcon.prbs import BIT_TIME, prbs7

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(6, 10, 401)


def single_pole(gain, pole, zero=None):
    response = gain / (1 + 1j * FREQ / pole)
    if zero is not None:
        response = response * (1j * FREQ / zero) / (1 + 1j * FREQ / zero)
    return response


def test_bandwidth_of_a_single_pole():
    assert measure.bandwidth(FREQ, single_pole(2000, 200e6)) == pytest.approx(200e6, rel=0.01)


def test_bandwidth_is_taken_against_the_10_mhz_value():
    # a high-pass corner at 3 MHz lowers the 10 MHz value; the -3 dB point moves up
    response = single_pole(2000, 200e6, zero=3e6)
    reference = abs(measure.at(FREQ, response, 10e6))
    assert reference < 2000 * 0.97
    found = measure.bandwidth(FREQ, response)
    assert abs(np.interp(found, FREQ, np.abs(response))) == pytest.approx(reference / np.sqrt(2), rel=0.01)
    assert found > 200e6


def test_bandwidth_factor_of_two_is_seen():
    assert measure.bandwidth(FREQ, single_pole(2000, 100e6)) < 0.6 * measure.bandwidth(FREQ, single_pole(2000, 200e6))


def test_bandwidth_needs_a_fall():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQ, single_pole(2000, 1e12))


def test_transimpedance_in_db():
    assert measure.db(measure.at(FREQ, single_pole(2000, 200e6), 1e6)) == pytest.approx(66.02, abs=0.01)


def two_pole_loop(gain, pole1, pole2, sign=1):
    return sign * gain / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2))


def exact_margin(gain, pole1, pole2):
    fine = np.logspace(6, 10, 200001)
    loop = gain / ((1 + 1j * fine / pole1) * (1 + 1j * fine / pole2))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


def test_phase_margin_of_a_two_pole_loop():
    margin, crossing = measure.crossing_margin(FREQ, two_pole_loop(100, 1e6, 100e6))
    assert margin == pytest.approx(exact_margin(100, 1e6, 100e6), abs=0.3)
    assert 50 < margin < 60


def test_phase_margin_sign_swap_is_seen():
    with pytest.raises(measure.MeasureError):
        measure.crossing_margin(FREQ, two_pole_loop(100, 1e6, 100e6, sign=-1), negative_feedback=True)


def test_phase_margin_past_180_degrees_is_negative():
    loop = 100 / (1 + 1j * FREQ / 10e6) ** 3
    margin, _ = measure.crossing_margin(FREQ, loop, negative_feedback=True)
    assert margin < 0


@pytest.mark.parametrize("flip", [False, True])
def test_phase_margin_takes_the_worst_crossing_in_either_order(flip):
    freq = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.3, 0.2])
    phase = np.radians([-100, -100, -150, -150, -150, -150])
    if flip:
        phase = np.radians([-150, -150, -100, -100, -100, -100])
    margin, crossing = measure.crossing_margin(freq, magnitude * np.exp(1j * phase))
    assert margin == pytest.approx(30.0)
    assert crossing == pytest.approx(1.5e6 if flip else 3.5e6, rel=0.1)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.crossing_margin(FREQ, np.full(FREQ.shape, 0.5 + 0j))


def test_input_loop_of_a_resistive_input_on_the_diode():
    # 30 Ohm against 10 Ohm and 10 pF: |Zpd| = 30 Ohm at 562.7 MHz, 70.5 degrees of lag
    z_in = np.full(FREQ.shape, 30.0 + 0j)
    z_pd = 10 + 1 / (1j * 2 * np.pi * FREQ * 10e-12)
    margin, crossing = measure.input_loop(FREQ, z_in, z_pd)
    assert crossing == pytest.approx(562.7e6, rel=0.01)
    assert margin == pytest.approx(180 - 70.53, abs=0.3)


def test_input_loop_with_a_negative_input_has_no_margin():
    z_pd = 10 + 1 / (1j * 2 * np.pi * FREQ * 10e-12)
    margin, _ = measure.input_loop(FREQ, np.full(FREQ.shape, -30.0 + 0j), z_pd)
    assert margin < 80


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_tian_recovers_a_known_loop(tmp_path):
    shutil.copy(CASES / "tian_two_pole.sp", tmp_path / "deck.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    from rebcon.spice import table
    freq, first = table(tmp_path / "tian_voltage.txt")
    _, second = table(tmp_path / "tian_current.txt")
    loop = measure.tian_return_ratio(first["v(probe)"], second["i(vprobe)"])
    expected = 100 / ((1 + 1j * freq / 1e6) * (1 + 1j * freq / 100e6))
    low = freq < 1e8
    assert np.allclose(loop[low], expected[low], rtol=0.02)
    margin, _ = measure.crossing_margin(freq, loop)
    assert margin == pytest.approx(exact_margin(100, 1e6, 100e6), abs=1.0)


def levels(bits, time, delay, low, high):
    index = np.floor((time - delay) / BIT_TIME).astype(int)
    index = np.clip(index, 0, len(bits) - 1)
    return np.where(bits[index] == 1, high, low)


def test_eye_of_a_clean_delayed_pattern():
    bits = prbs7()
    time = np.linspace(0, 1.2e-6, 24001)
    signal = levels(bits, time, 50e-9 + 2.3 * BIT_TIME, 0.5, 0.6)
    errors, opening = measure.eye(time, signal, bits, BIT_TIME, 50e-9)
    assert errors == 0
    assert opening == pytest.approx(100.0, abs=0.5)


def test_eye_opening_shrinks_by_a_known_amount():
    bits = prbs7()
    time = np.linspace(0, 1.2e-6, 24001)
    signal = levels(bits, time, 50e-9, 0.5, 0.6)
    # every one sags by 10 mV on alternate bits: opening 90 mV of a 95 mV mean swing
    index = np.clip(np.floor((time - 50e-9) / BIT_TIME).astype(int), 0, len(bits) - 1)
    signal = signal - np.where((bits[index] == 1) & (index % 2 == 0), 0.01, 0.0)
    errors, opening = measure.eye(time, signal, bits, BIT_TIME, 50e-9)
    ones = bits[8:] == 1
    sag = np.mean(np.where(np.arange(8, len(bits))[ones] % 2 == 0, 0.01, 0.0))
    assert errors == 0
    assert opening == pytest.approx(100 * 0.09 / (0.1 - sag), abs=1.0)


def test_eye_counts_a_wrong_bit():
    bits = prbs7()
    time = np.linspace(0, 1.2e-6, 24001)
    sent = bits.copy()
    received = bits.copy()
    received[60] ^= 1
    signal = levels(received, time, 50e-9, 0.5, 0.6)
    errors, opening = measure.eye(time, signal, sent, BIT_TIME, 50e-9)
    assert errors == 1
    assert opening <= 0


def test_eye_of_an_inverted_output_fails():
    bits = prbs7()
    time = np.linspace(0, 1.2e-6, 24001)
    signal = levels(bits, time, 50e-9, 0.6, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, signal, bits, BIT_TIME, 50e-9)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    signal = np.where(time < 1e-6, 0.0, 0.5 * (1 - np.exp(-(time - 1e-6) / tau)))
    assert measure.settle_time(time, signal, 1e-6, 0.01, final=0.5) == pytest.approx(tau * np.log(50), rel=0.01)


def test_settle_time_fails_when_never_inside():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e4, 1e-6, 0.01, final=0.0)


def test_mean_power():
    time = np.linspace(0, 1e-6, 101)
    assert measure.mean_power(time, np.full(101, 1.2), np.full(101, 5e-3)) == pytest.approx(6e-3)


@pytest.mark.parametrize("freq", [np.array([1e6, 1e6, 2e6]), np.array([2e6, 1e6, 3e6])])
def test_scale_that_does_not_rise_is_refused(freq):
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, np.ones(3, dtype=complex))


def test_nan_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQ, np.where(FREQ > 1e8, np.nan, 1.0))


def test_prbs15_has_its_period_and_balance():
    from rebcon.prbs import prbs15
    bits = prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    # no run of ones longer than 15, no run of zeros longer than 14
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate([[2], bits[:32767], [2]]))))
    assert runs.max() == 15


def write_trim_settle(folder, tau_rise, tau_fall):
    time = np.linspace(0, 42e-6, 42001)
    v_in = np.where(time < 2e-6, 0.0, 2.5e-3 * (1 - np.exp(-(time - 2e-6) / tau_rise)))
    late = time >= 22e-6
    v_in[late] = 2.5e-3 - 5e-3 * (1 - np.exp(-(time[late] - 22e-6) / tau_fall))
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, v_in))
    (folder / "trim_settle.txt").write_text(" time v(in)\n" + rows + "\n")


@pytest.mark.parametrize("tau_rise, tau_fall", [(0.1e-6, 0.2e-6), (0.2e-6, 0.1e-6)])
def test_trim_settle_of_known_exponentials(tmp_path, tau_rise, tau_fall):
    from rebcon import figures
    write_trim_settle(tmp_path, tau_rise, tau_fall)
    values = figures.trim_settle(tmp_path)
    # within 50 uV of a 2.5 mV step after tau*ln(50), of a 5 mV step after tau*ln(100)
    assert values["settle_rise_us"] == pytest.approx(tau_rise * np.log(50) * 1e6, rel=0.01)
    assert values["settle_fall_us"] == pytest.approx(tau_fall * np.log(100) * 1e6, rel=0.01)
    assert values["settle_us"] == pytest.approx(max(values["settle_rise_us"], values["settle_fall_us"]))


def test_trim_settle_needs_its_file(tmp_path):
    from rebcon import figures
    from rebcon.spice import SimulationError
    with pytest.raises(SimulationError):
        figures.trim_settle(tmp_path)


@pytest.mark.parametrize("nudge", [1e-10, -1e-10])
def test_eye_of_a_flat_opening_takes_the_lowest_percent(nudge):
    # every one that follows a zero overshoots by 20 mV in the first half of the bit, so the
    # opening is the same at every phase while the mean swing is larger early in the bit
    bits = prbs7()
    time = np.linspace(0, 1.2e-6, 24001)
    signal = levels(bits, time, 50e-9, 0.5, 0.6)
    index = np.clip(np.floor((time - 50e-9) / BIT_TIME).astype(int), 0, len(bits) - 1)
    within = (time - 50e-9) / BIT_TIME - index
    rising = (bits[index] == 1) & (np.roll(bits, 1)[index] == 0)
    signal = signal + np.where(rising & (within < 0.5), 0.02, 0.0)
    # a tiny tilt that changes which of the equal openings is the largest
    signal = signal + nudge * within
    errors, opening = measure.eye(time, signal, bits, BIT_TIME, 50e-9)
    judged = np.arange(8, len(bits))
    ones = bits[judged] == 1
    share = np.mean((bits[judged][ones] == 1) & (bits[judged - 1][ones] == 0))
    assert errors == 0
    assert opening == pytest.approx(100 * 0.1 / (0.1 + 0.02 * share), rel=1e-3)
