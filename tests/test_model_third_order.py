import math

import numpy as np
import pytest

from model import equations as eq

PAIRS = ((0, 1), (0, 2), (1, 2))


# SERIES FEEDBACK, ONE NODE

def one_node(g, a2, a3):
    """Conductance g v + a2 v^2 + a3 v^3 from the node to ground; it draws current, so it injects minus that."""
    return eq.NodeCurrents(hessian=np.array([[[-2 * a2]]]), tensor=np.array([[[[-6 * a3]]]]))


def test_cubic_conductance_behind_a_resistor():
    # i = b1 V + b3 V^3 with b3 = (a3 - 2 a2^2 R / (1 + gR)) / (1 + gR)^4, and v = V - R i
    g, a2, a3, resistance = 28e-3, 0.105, 0.063, 50.0
    loop = 1 + g * resistance
    z = np.array([[resistance / loop]])
    x1 = np.array([1 / loop])
    x3 = eq.third_order_response(one_node(g, a2, a3), (x1, x1, x1), {pair: z for pair in PAIRS}, z)
    b3 = (a3 - 2 * a2 ** 2 * resistance / loop) / loop ** 4
    assert x3[0] == pytest.approx(-resistance * b3, rel=1e-12)


def test_pure_cubic_is_divided_by_the_fourth_power_of_the_loop():
    g, a3, resistance = 20e-3, 0.05, 100.0
    loop = 1 + g * resistance
    z = np.array([[resistance / loop]])
    x1 = np.array([1 / loop])
    x3 = eq.third_order_response(one_node(g, 0.0, a3), (x1, x1, x1), {pair: z for pair in PAIRS}, z)
    assert x3[0] == pytest.approx(-resistance * a3 / loop ** 4, rel=1e-12)


def test_dc_block_in_the_source_at_the_difference_frequency():
    # Closed form for a source Z_s(w) = R + 1/(jwC): kernel of the element current
    # e_a e_b e_c e_sum (a3 - 2/3 a2^2 sum over pairs of Z_s e), with e = 1 / (1 + g Z_s)
    g, a2, a3, resistance, block = 28e-3, 0.105, 0.063, 50.0, 12e-12

    def z_source(frequency):
        return resistance + 1 / (2j * math.pi * frequency * block)

    def e(frequency):
        return 1 / (1 + g * z_source(frequency))

    def z_node(frequency):
        return np.array([[z_source(frequency) * e(frequency)]])

    f1, f2 = 2.41e9, 2.43e9
    frequencies = (f2, f2, -f1)
    first = [np.array([e(f)]) if f > 0 else np.conj(np.array([e(-f)])) for f in frequencies]
    pairs = {(0, 1): 2 * f2, (0, 2): f2 - f1, (1, 2): f2 - f1}
    x3 = eq.third_order_response(one_node(g, a2, a3), first, {pair: z_node(f) for pair, f in pairs.items()},
                                 z_node(2 * f2 - f1))

    interaction = sum(z_source(f) * e(f) for f in pairs.values())
    current = e(f2) ** 2 * np.conj(e(f1)) * e(2 * f2 - f1) * (a3 - 2 / 3 * a2 ** 2 * interaction)
    assert x3[0] == pytest.approx(-z_source(2 * f2 - f1) * current, rel=1e-12)

    # the block is 660 ohm at 20 MHz, so the interaction there is near 1/g and takes over from a3
    assert abs(z_source(20e6) * e(20e6)) == pytest.approx(1 / g, rel=0.1)


# TWO NODES AGAINST A TIME-DOMAIN SOLUTION

G_SOURCE, G_SINK, G_LOAD = 1 / 50, 2e-3, 1 / 60


def channel(vs, vd):
    """Common-gate channel current, drain to source, gate at ground: u = -vs, w = vd - vs."""
    u, w = -vs, vd - vs
    return (25e-3 * u + 0.1 * u ** 2 + 0.06 * u ** 3 + 3e-3 * w + 0.02 * u * w - 0.05 * u * u * w
            - 0.01 * w * w + 0.03 * u * w * w + 0.02 * w ** 3)


def injected(vs, vd):
    current = channel(vs, vd)
    return np.array([current, -current])


def numeric_taylor(step=1e-3):
    """Derivatives of the node currents by central differences of the cubic above, exact to rounding."""
    def f(x):
        return injected(*x)
    eye = np.eye(2) * step
    gradient = np.array([(f(eye[i]) - f(-eye[i])) / (2 * step) for i in range(2)]).T
    hessian = np.zeros((2, 2, 2))
    tensor = np.zeros((2, 2, 2, 2))
    for i in range(2):
        for j in range(2):
            hessian[:, i, j] = (f(eye[i] + eye[j]) - f(eye[i] - eye[j]) - f(-eye[i] + eye[j])
                                + f(-eye[i] - eye[j])) / (4 * step ** 2)
            for k in range(2):
                total = np.zeros(2)
                for signs in np.ndindex(2, 2, 2):
                    s = [1 - 2 * b for b in signs]
                    total += s[0] * s[1] * s[2] * f(s[0] * eye[i] + s[1] * eye[j] + s[2] * eye[k])
                tensor[:, i, j, k] = total / (8 * step ** 3)
    return gradient, eq.NodeCurrents(hessian=hessian, tensor=tensor)


def solve_node_voltages(emf):
    x = np.zeros(2)
    for _ in range(50):
        residual = np.array([G_SOURCE * (x[0] - emf) + G_SINK * x[0], G_LOAD * x[1]]) - injected(*x)
        step = 1e-7
        jacobian = np.column_stack([
            (np.array([G_SOURCE * (x[0] + d[0] - emf) + G_SINK * (x[0] + d[0]), G_LOAD * (x[1] + d[1])])
             - injected(*(x + d)) - residual) / step for d in np.eye(2) * step])
        delta = np.linalg.solve(jacobian, -residual)
        x += delta
        if np.max(np.abs(delta)) < 1e-15:
            return x
    raise RuntimeError("Newton did not converge")


def test_two_node_network_against_a_time_domain_solution():
    gradient, currents = numeric_taylor()
    admittance = np.diag([G_SOURCE + G_SINK, G_LOAD]) - gradient
    z = np.linalg.inv(admittance)
    x1 = z @ np.array([G_SOURCE, 0.0])
    predicted = 0.75 * eq.third_order_response(currents, (x1, x1, x1), {pair: z for pair in PAIRS}, z)[1]

    amplitude, samples, bins = 2e-3, 64, (5, 7)
    phase = 2 * np.pi * np.arange(samples) / samples
    emf = amplitude * (np.cos(bins[0] * phase) + np.cos(bins[1] * phase))
    drain = np.array([solve_node_voltages(value)[1] for value in emf])
    spectrum = 2 * np.fft.rfft(drain) / samples
    fundamental = spectrum[bins[0]].real / amplitude
    product = spectrum[2 * bins[1] - bins[0]].real / amplitude ** 3

    assert fundamental == pytest.approx(x1[1], rel=1e-4)
    # fifth-order terms move the product by a part in a few hundred at 2 mV
    assert product == pytest.approx(predicted, rel=5e-3)


# PLANE FIT

def test_plane_derivatives_of_a_cubic():
    x, y = np.meshgrid(np.arange(0.16, 0.24001, 0.002), np.arange(0.46, 0.54001, 0.002))
    x, y = x.ravel(), y.ravel()
    du, dw = x - 0.2, y - 0.5
    z = 1e-3 + 0.03 * du - 0.004 * dw + 0.1 * du ** 2 + 0.02 * du * dw - 0.05 * du ** 2 * dw + 0.07 * du ** 3
    gradient, hessian, tensor = eq.plane_derivatives(x, y, z, (0.2, 0.5), 0.04)
    assert gradient == pytest.approx([0.03, -0.004], abs=1e-10)
    assert hessian == pytest.approx(np.array([[0.2, 0.02], [0.02, 0.0]]), abs=1e-8)
    assert tensor[0, 0, 0] == pytest.approx(0.42, abs=1e-6)
    for index in ((0, 0, 1), (0, 1, 0), (1, 0, 0)):
        assert tensor[index] == pytest.approx(-0.1, abs=1e-6)
    assert tensor[1, 1, 1] == pytest.approx(0.0, abs=1e-6)


def test_plane_derivatives_faults():
    x, y = np.meshgrid(np.arange(0.16, 0.24001, 0.002), np.arange(0.46, 0.54001, 0.002))
    x, y = x.ravel(), y.ravel()
    with pytest.raises(ValueError):
        eq.plane_derivatives(x, y, np.where(x > 0.23, np.nan, x), (0.2, 0.5), 0.04)
    with pytest.raises(ValueError):
        eq.plane_derivatives(x, y, x, (0.2, 0.5), 0.08)  # plane ends inside the span


# INTERCEPT AND POWER

def test_available_power_of_the_twotone_source():
    # 25.1 mV a side from 50 ohm a side is -25 dBm available
    assert eq.available_dbm(25.1e-3) == pytest.approx(-25.0, abs=0.02)


def test_intercept_of_a_cubic():
    # y = x + b3 x^3: the product at 2f2 - f1 is 3/4 b3 A^3, so A_IP3^2 = 4 / (3 |b3|)
    b3 = -0.25
    assert eq.intercept_amplitude(1.0, 0.75 * b3) ** 2 == pytest.approx(4 / (3 * abs(b3)))
    with pytest.raises(ValueError):
        eq.intercept_amplitude(1.0, 0.0)


# INPUT MATCH

def test_matched_input_reflects_nothing():
    assert abs(eq.reflection(eq.input_impedance(0.0, 1 / 50))) == pytest.approx(0.0, abs=1e-15)


def test_reflection_as_the_s11_bench_reads_it():
    # the bench drives 1 V of differential EMF through 100 ohm and takes S11 = 2 V(RFP - RFN) - 1
    z_side = eq.input_impedance(1 / (2j * math.pi * 2.41e9 * 12e-12), 28e-3 + 8.5e-3j)
    pins = 2 * z_side / (2 * z_side + 100)
    assert eq.reflection(z_side) == pytest.approx(2 * pins - 1, rel=1e-12)
    # 32.70 - 15.43j ohm a side against 50 ohm
    assert eq.db20(eq.reflection(z_side)) == pytest.approx(-11.20, abs=0.01)
