import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


def db20(ratio):
    ratio = abs(ratio)
    if not ratio > 0:
        raise ValueError(f"no level in dB for {ratio}")
    return 20 * math.log10(ratio)


def db10(ratio):
    if not ratio > 0:
        raise ValueError(f"no level in dB for {ratio}")
    return 10 * math.log10(ratio)


# INPUT DEVICE

@dataclass
class InputDevice:
    current: float  # drain current at the operating point
    gm: float  # dId/dVgs, with the body and drain effects of a moving source
    gm_prime: float  # d2Id/dVgs2
    gm_double_prime: float  # d3Id/dVgs3


def derivatives(x, y, center, span, degree=6):
    """Value and first three derivatives of y(x) at center, from a polynomial fit over center +- span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("sweep and response must be 1-D arrays of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("sweep holds a value that is not finite")

    window = np.abs(x - center) <= span * (1 + 1e-9)
    if np.count_nonzero(window) < degree + 3:
        raise ValueError(f"{np.count_nonzero(window)} sweep points within {span} of {center}, "
                         f"{degree + 3} needed")
    if x[window].min() > center - 0.9 * span or x[window].max() < center + 0.9 * span:
        raise ValueError(f"sweep does not cover {center} +- {span}")

    # The fit runs on a normalised axis, so the coefficients stay well conditioned
    u = (x[window] - center) / span
    coefficients = np.polynomial.polynomial.polyfit(u, y[window], degree)
    return tuple(coefficients[k] * math.factorial(k) / span ** k for k in range(4))


def input_device(v_source, i_drain, v_operating, span=0.04):
    """Common-gate device swept at its source with gate and drain held."""
    current, first, second, third = derivatives(v_source, i_drain, v_operating, span)

    # Vgs falls as the source rises, so odd derivatives change sign
    device = InputDevice(current=current, gm=-first, gm_prime=second, gm_double_prime=-third)
    if not device.gm > 0:
        raise ValueError(f"input device gm of {device.gm} S at the operating point")
    return device


# INPUT NETWORK

def source_divider(z_block, y_node):
    """SP voltage over the RF pin voltage, the DC block in series into the SP node admittance."""
    return 1 / (1 + z_block * y_node)


def drain_feedback(v_dp_over_v_sp, y_node, gm):
    """Norton current at DP over gm times the SP voltage, both of one run with the mixer loaded.

    The drain swing at DP pulls the input device's current back through its output conductance. The Norton
    current is the DP voltage times the whole DP admittance.
    """
    return v_dp_over_v_sp * y_node / gm


def current_division(y_quad, y_node):
    """Share of the drain current at DP that enters the quad; y_node holds every load at DP, the quad's included."""
    return y_quad / y_node


# SWITCHING QUAD

def switching_function(v_lo, difference_high, difference_low, step):
    """Small-signal S(v): change of IFP - IFN current per change of DP - DN current, at each gate LO voltage."""
    if not step > 0:
        raise ValueError(f"current step of {step} A")
    s = (np.asarray(difference_high, dtype=float) - np.asarray(difference_low, dtype=float)) / step
    v_lo = np.asarray(v_lo, dtype=float)
    if v_lo.shape != s.shape or np.any(np.diff(v_lo) <= 0):
        raise ValueError("switching sweep is not increasing in the gate LO voltage")
    if not np.all(np.isfinite(s)):
        raise ValueError("switching function is not finite")
    return s


def switching_harmonics(v_lo, s, amplitude, orders=(1, 2, 3, 4, 5), points=4096):
    """Cosine coefficients a_n of S(A cos(theta)) for a differential gate LO of amplitude A."""
    v_lo = np.asarray(v_lo, dtype=float)
    if not amplitude > 0:
        raise ValueError(f"gate LO amplitude of {amplitude} V")
    if amplitude > min(-v_lo[0], v_lo[-1]):
        raise ValueError(f"gate LO amplitude {amplitude:.4g} V is beyond the sweep "
                         f"{v_lo[0]:.4g} to {v_lo[-1]:.4g} V")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    samples = np.interp(amplitude * np.cos(theta), v_lo, s)
    return {n: float(2 * np.mean(samples * np.cos(n * theta))) for n in orders}


def switching_factor(v_lo, s, amplitude):
    """IF current over the RF current at one sideband: a1/2, which is 2/pi for a hard switch."""
    return switching_harmonics(v_lo, s, amplitude, orders=(1,))[1] / 2


def cycle_coefficient(samples, order=1):
    """Cosine coefficient a_n of a switching waveform given at the middle of equal steps of a quarter period.

    The waveform is even in the phase and changes sign over half a period, as a balanced pair's is, so a quarter
    period holds all of it and only odd orders exist.
    """
    samples = np.asarray(samples)
    count = len(samples)
    if count < 2 or order % 2 == 0:
        raise ValueError(f"{count} samples for order {order}")
    theta = (np.arange(count) + 0.5) * np.pi / 2 / count
    return complex(2 / count * np.sum(samples * np.cos(order * theta)))


def cycle_load(z_values):
    """IF load over the LO cycle: the quad's output conductance varies with the phase and the IF sees its mean."""
    z_values = np.asarray(z_values, dtype=complex)
    if z_values.size == 0 or np.any(z_values == 0):
        raise ValueError("no IF impedance over the cycle")
    return complex(1 / np.mean(1 / z_values))


# CONVERSION GAIN

def conversion_gain(gm, divider, feedback, coefficient, z_if_side):
    """Differential IF voltage over differential RF pin voltage, for a switching coefficient a1 of the Norton
    current at DP."""
    return abs(coefficient / 2 * gm * divider * feedback * z_if_side)


# THIRD ORDER
# The nonlinear devices are node currents F(x) of the controlling node voltages x. Their linear part sits in
# the .ac network, which maps injected node currents to node voltages (Z), so only the quadratic and cubic
# parts of F are injected, as in the nonlinear current method of Volterra analysis.

@dataclass
class NodeCurrents:
    hessian: np.ndarray  # [node, i, j]: d2F_node / dx_i dx_j
    tensor: np.ndarray  # [node, i, j, k]: d3F_node / dx_i dx_j dx_k


def plane_derivatives(x, y, z, center, span, degree=5):
    """Gradient, Hessian and third-derivative tensor of z(x, y) at center, from a polynomial fit of total degree
    `degree` over the square center +- span."""
    x, y, z = (np.asarray(values, dtype=float) for values in (x, y, z))
    if not x.shape == y.shape == z.shape or x.ndim != 1:
        raise ValueError("plane sweep and response must be 1-D arrays of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(z))):
        raise ValueError("plane sweep holds a value that is not finite")

    u, w = (x - center[0]) / span, (y - center[1]) / span
    window = (np.abs(u) <= 1 + 1e-9) & (np.abs(w) <= 1 + 1e-9)
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    if np.count_nonzero(window) < 2 * len(powers):
        raise ValueError(f"{np.count_nonzero(window)} plane points within {span} of {center}, "
                         f"{2 * len(powers)} needed")
    if min(u[window].min(), w[window].min()) > -0.9 or max(u[window].max(), w[window].max()) < 0.9:
        raise ValueError(f"plane sweep does not cover {center} +- {span}")

    basis = np.column_stack([u[window] ** i * w[window] ** j for i, j in powers])
    coefficients = dict(zip(powers, np.linalg.lstsq(basis, z[window], rcond=None)[0]))

    def derivative(*axes):
        i, j = axes.count(0), axes.count(1)
        return coefficients[(i, j)] * math.factorial(i) * math.factorial(j) / span ** (i + j)

    gradient = np.array([derivative(a) for a in range(2)])
    hessian = np.array([[derivative(a, b) for b in range(2)] for a in range(2)])
    tensor = np.array([[[derivative(a, b, c) for c in range(2)] for b in range(2)] for a in range(2)])
    return gradient, hessian, tensor


def quadratic_current(currents, xa, xb):
    """Second-order node currents of two first-order phasors (kernel, symmetric in xa and xb)."""
    return 0.5 * np.einsum("kij,i,j->k", currents.hessian, xa, xb)


def third_order_response(currents, first, z_pairs, z_total):
    """Third-order node voltages of first-order phasors (xa, xb, xc) at fa, fb, fc.

    z_pairs maps the pairs (0, 1), (0, 2), (1, 2) to the network's Z at the sum of their frequencies, where the
    second-order voltages arise; z_total is the network's Z at fa + fb + fc. Two tones of amplitude A give
    3/4 A^3 times this kernel at 2f2 - f1 for first = (x2, x2, conj(x1)).
    """
    first = [np.asarray(x, dtype=complex) for x in first]
    second = {pair: np.asarray(z_pairs[pair]) @ quadratic_current(currents, first[pair[0]], first[pair[1]])
              for pair in ((0, 1), (0, 2), (1, 2))}
    direct = np.einsum("kijl,i,j,l->k", currents.tensor, *first) / 6
    mixed = sum(np.einsum("kij,i,j->k", currents.hessian, first[3 - sum(pair)], x2)
                for pair, x2 in second.items()) / 3
    return np.asarray(z_total) @ (direct + mixed)


def intercept_amplitude(fundamental, product):
    """Input amplitude where the extrapolated product meets the fundamental; the fundamental is given for a unit
    amplitude and the product for a unit amplitude cubed."""
    if not abs(product) > 0:
        raise ValueError("no third-order product")
    return math.sqrt(abs(fundamental) / abs(product))


def available_dbm(amplitude, resistance=50.0):
    """Available power of a differential source, amplitude a side, behind resistance a side."""
    return db10(amplitude ** 2 / (4 * resistance) / 1e-3)


# INPUT MATCH

def input_impedance(z_block, y_node):
    """Impedance into the RF pin a side: the DC block in series with the SP node."""
    return z_block + 1 / y_node


def reflection(z_side, resistance=50.0):
    """S11 of a differential input against a source of twice resistance."""
    return (z_side - resistance) / (z_side + resistance)


# NOISE

def thermal_density(resistance, temperature_c):
    """Open-circuit noise voltage density squared of a resistance (V^2/Hz)."""
    return 4 * BOLTZMANN * (temperature_c + CELSIUS) * resistance


def norton_density(voltage_density, admittance):
    """Current density of a source seen as a voltage density across a node of the given admittance."""
    return voltage_density * np.abs(admittance) ** 2


def converted_density(current_density, coefficient, z_if_side):
    """IF output density of a differential current density at DP, converted by one LO harmonic.

    Both sidebands of the harmonic fold onto the IF, each with (a_n/2)^2.
    """
    return abs(coefficient) ** 2 / 2 * current_density * abs(z_if_side) ** 2


def noise_factor(output_total, output_source):
    """Noise factor from the total IF noise and the part that the source's own noise at the signal bands makes."""
    if not output_source > 0:
        raise ValueError("the source makes no noise at the output")
    if output_total < output_source:
        raise ValueError("total noise is below the source's own")
    return output_total / output_source

