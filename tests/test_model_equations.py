import math

import numpy as np
import pytest

from model import equations as eq

RF = 2.41e9
OMEGA = 2 * math.pi * RF


# INPUT NETWORK

def test_divider_of_a_dc_block_into_a_matched_node():
    # 8 pF in series into 20 mS and 300 fF: |1 + Z Y| = |1.0375 - 0.1651j|
    divider = eq.source_divider(1 / (1j * OMEGA * 8e-12), 20e-3 + 1j * OMEGA * 300e-15)
    assert -eq.db20(divider) == pytest.approx(0.428, abs=0.002)


def test_divider_of_resistors_is_a_half():
    assert eq.source_divider(50.0, 1 / 50) == pytest.approx(0.5)


def test_division_at_dp():
    assert eq.current_division(20e-3, 25e-3) == pytest.approx(0.8)
    assert abs(eq.current_division(20e-3, 20e-3 + 20e-3j)) == pytest.approx(1 / math.sqrt(2))


def solve(z_block, y_sp, y_load, gm, g_out, v_pin, dp_shorted=False):
    """Common-gate stage by nodal analysis: device current from DP to SP is gm*(0 - vsp) + g_out*(vdp - vsp)."""
    # unknowns vsp, vdp; KCL at SP then at DP
    matrix = np.array([[1 / z_block + y_sp + gm + g_out, -g_out],
                       [-(gm + g_out), y_load + g_out]], dtype=complex)
    rhs = np.array([v_pin / z_block, 0], dtype=complex)
    if dp_shorted:
        v_sp = v_pin / z_block / (1 / z_block + y_sp + gm + g_out)
        return v_sp, 0.0, (gm + g_out) * v_sp
    v_sp, v_dp = np.linalg.solve(matrix, rhs)
    return v_sp, v_dp, None


def test_drain_feedback_gives_the_norton_current():
    # the 50 ohm source is lumped with the DC block, so SP is not held stiff
    z_block, y_sp, y_load, gm, g_out = 50 - 5.5j, 3e-3 + 5e-3j, 22e-3 + 2e-3j, 26e-3, 2.7e-3
    v_sp, v_dp, _ = solve(z_block, y_sp, y_load, gm, g_out, 1.0)
    _, _, norton = solve(z_block, y_sp, y_load, gm, g_out, 1.0, dp_shorted=True)

    # admittance into DP with the pin grounded
    test = np.linalg.solve(np.array([[1 / z_block + y_sp + gm + g_out, -g_out],
                                     [-(gm + g_out), y_load + g_out]], dtype=complex), [0, 1])
    y_dp = 1 / test[1]
    feedback = eq.drain_feedback(v_dp / v_sp, y_dp, gm + g_out)
    assert abs(feedback * (gm + g_out) * v_sp) == pytest.approx(abs(norton), rel=1e-9)
    assert abs(feedback) < 0.97


def test_drain_feedback_without_output_conductance_is_one():
    v_sp, v_dp, _ = solve(-5.5j, 3e-3, 22e-3, 26e-3, 0.0, 1.0)
    assert eq.drain_feedback(v_dp / v_sp, 22e-3, 26e-3) == pytest.approx(1.0)


# INPUT DEVICE

def square_law(v_source, k=0.05, v_gate=0.8, v_threshold=0.4):
    return k * (v_gate - v_source - v_threshold) ** 2


def test_square_law_device():
    v_source = np.arange(0.10, 0.30001, 0.002)
    device = eq.input_device(v_source, square_law(v_source), 0.2)
    assert device.current == pytest.approx(0.05 * 0.2 ** 2)
    assert device.gm == pytest.approx(2 * 0.05 * 0.2)
    assert device.gm_prime == pytest.approx(2 * 0.05)
    assert device.gm_double_prime == pytest.approx(0.0, abs=1e-6)


def test_cubic_device_signs():
    v_source = np.arange(0.10, 0.30001, 0.002)
    current = 0.3 * (0.6 - v_source) ** 3  # vgs - vt = 0.6 - vs
    device = eq.input_device(v_source, current, 0.2)
    assert device.gm == pytest.approx(3 * 0.3 * 0.4 ** 2)
    assert device.gm_prime == pytest.approx(6 * 0.3 * 0.4)
    assert device.gm_double_prime == pytest.approx(6 * 0.3)


def test_device_sweep_faults():
    v_source = np.arange(0.10, 0.30001, 0.002)
    current = square_law(v_source)
    with pytest.raises(ValueError):
        eq.input_device(v_source, np.where(v_source > 0.25, np.nan, current), 0.2)
    with pytest.raises(ValueError):
        eq.input_device(v_source[:40], current[:40], 0.2)  # sweep ends below 0.24 V
    with pytest.raises(ValueError):
        eq.input_device(v_source, -current, 0.2)  # current rising with the source


# SWITCHING

GATE = np.arange(-0.8, 0.80001, 0.0005)


def test_hard_switch():
    harmonics = eq.switching_harmonics(GATE, np.sign(GATE), 0.37)
    assert eq.switching_factor(GATE, np.sign(GATE), 0.37) == pytest.approx(2 / math.pi, abs=1e-3)
    assert harmonics[3] == pytest.approx(-4 / (3 * math.pi), abs=2e-3)
    assert harmonics[2] == pytest.approx(0.0, abs=2e-3)


def test_linear_switch():
    # S = v/0.5 inside the swing: a1 is A/0.5
    assert eq.switching_factor(GATE, GATE / 0.5, 0.37) == pytest.approx(0.37 / 0.5 / 2)


def test_swing_beyond_the_sweep_raises():
    with pytest.raises(ValueError):
        eq.switching_harmonics(GATE, np.sign(GATE), 0.9)


def test_switching_function_from_two_sweeps():
    s_true = np.tanh(GATE / 0.1)
    step = 4 * 16e-6  # DP - DN stepped by +-2 x 16 uA
    offset = 1e-3 * GATE
    s = eq.switching_function(GATE, offset + s_true * step / 2, offset - s_true * step / 2, step)
    assert s == pytest.approx(s_true)
    with pytest.raises(ValueError):
        eq.switching_function(GATE[::-1], s_true, -s_true, step)


def test_cycle_coefficient():
    count = 16
    theta = (np.arange(count) + 0.5) * np.pi / 2 / count
    assert eq.cycle_coefficient(np.cos(theta)).real == pytest.approx(1.0)
    assert abs(eq.cycle_coefficient(np.cos(theta), order=3)) == pytest.approx(0.0, abs=1e-12)
    assert eq.cycle_coefficient(np.ones(count)).real == pytest.approx(4 / math.pi, rel=2e-3)

    # the same waveform through the DC sweep's harmonics
    amplitude = 0.37
    swept = eq.switching_harmonics(GATE, np.tanh(GATE / 0.1), amplitude)[1]
    sampled = eq.cycle_coefficient(np.tanh(amplitude * np.cos(theta) / 0.1)).real
    assert sampled == pytest.approx(swept, rel=2e-3)


def test_cycle_load_averages_conductance():
    assert eq.cycle_load([100.0, 300.0]) == pytest.approx(150.0)
    assert eq.cycle_load([250.0] * 8) == pytest.approx(250.0)


# GAIN

def test_conversion_gain_of_a_matched_hard_switching_mixer():
    # (2/pi) x 20 mS x (270 ohm // 5 kohm) is 10.3 dB
    gain = eq.conversion_gain(20e-3, 1.0, 1.0, 4 / math.pi, 270 * 5000 / 5270)
    assert eq.db20(gain) == pytest.approx(10.27, abs=0.01)


# NOISE

def test_thermal_density():
    assert eq.thermal_density(1e3, 27.0) == pytest.approx(1.6574e-17, rel=1e-4)


def test_hard_switch_folds_white_noise():
    # source noise alone, flat to the fifth harmonic: F = 1 + 1/9 + 1/25
    density, z_if = 1e-22, 250.0
    outputs = {n: eq.converted_density(density, 4 / (n * math.pi), z_if) for n in (1, 3, 5)}
    factor = eq.noise_factor(sum(outputs.values()), outputs[1])
    assert factor == pytest.approx(1 + 1 / 9 + 1 / 25)
    assert outputs[1] == pytest.approx((4 / math.pi) ** 2 / 2 * density * z_if ** 2)


def test_noise_factor_faults():
    with pytest.raises(ValueError):
        eq.noise_factor(1e-18, 0.0)
    with pytest.raises(ValueError):
        eq.noise_factor(1e-18, 2e-18)
