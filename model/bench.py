import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jarmix.spectrum import RecordError, WindowError, phasor, read_record, window_samples
from model import decks, intercept, noise
from model import equations as eq
from model.spice import RawError, SimulationError, noise_densities, read_raw, run_deck

DENSITIES = "Noise Spectral Density Curves"


@dataclass
class Extraction:
    """Block figures at one corner, all that the gain and noise equations take.

    gm' and gm'' of the input device and the admittances at 2RF (4.82 GHz) are kept for the IIP2 and IIP3 terms.
    """
    temperature: float
    v_sp: float
    v_dp: float
    v_if: float
    v_vblo: float
    device: eq.InputDevice
    frequencies: np.ndarray  # n * RF, n = 1 to HARMONICS
    z_block: np.ndarray
    y_sp: np.ndarray
    y_dp: np.ndarray
    dp_over_sp: np.ndarray  # with the RF port driven
    y_quad: np.ndarray
    i_quad: float
    lo_amplitude: float
    v_lo: np.ndarray  # switching sweep
    s_dc: np.ndarray
    z_if_cycle: np.ndarray  # per phase of the quarter cycle
    y_quad_cycle: np.ndarray
    s_rf_cycle: np.ndarray
    noise_dp: dict = field(default_factory=dict)  # V^2/Hz at DP - DN by source, over the RF grid
    noise_if_cycle: list = field(default_factory=list)  # V^2/Hz at IFP - IFN by source, per phase
    rppd_noise_ratio: float = 0.0


# BLOCK SIMULATIONS

def single(values):
    if values.size != 1:
        raise RawError(f"{values.size} points where 1 is expected")
    return values[0]


def per_side(plot, positive, negative):
    """Per-side voltage of a differential test with a unit current into each side."""
    return (plot[positive] - plot[negative]) / 2


def expect_plot(plot, kind):
    if plot.kind != kind:
        raise RawError(f"{plot.source}: plot {plot.kind!r}, {kind!r} expected")
    return plot


def extract(setup, folder, temperature, plan=decks.TODAY):
    decks.check_plan(plan)
    frequencies = plan.rf * np.arange(1, decks.HARMONICS + 1)

    # WHOLE MIXER AT REST
    run_deck(folder, "rest", decks.mixer_rest(setup, plan))
    rest = read_raw(folder / "rest_op.raw")
    v_sp, v_dp, v_vg, v_vbn, v_vblo, v_if = (float(single(rest[f"v({net})"]))
                                             for net in ("sp", "dp", "vg", "vbn", "vblo", "ifp"))
    grids = {name: read_raw(folder / f"rest_{name}.raw") for name in ("sp", "dp")}
    for plot in grids.values():
        if not np.allclose(plot.scale.real, frequencies):
            raise RawError(f"{plot.source}: frequencies {plot.scale.real}, {frequencies} expected")
    y_sp = 1 / per_side(grids["sp"], "v(sp)", "v(sn)")
    y_dp = 1 / per_side(grids["dp"], "v(dp)", "v(dn)")
    drive = read_raw(folder / "rest_rf.raw")
    dp_over_sp = per_side(drive, "v(dp)", "v(dn)") / per_side(drive, "v(sp)", "v(sn)")
    noise_dp = noise_densities(expect_plot(read_raw(folder / "rest_noise.raw"), DENSITIES))

    # INPUT DEVICE
    run_deck(folder, "input", decks.input_sweep(setup, v_sp, v_dp, v_vg, v_vbn))
    sweep = read_raw(folder / "input_sweep.raw")
    device = eq.input_device(sweep.scale, sweep["id"], v_sp)

    # DC BLOCK
    run_deck(folder, "dc_block", decks.dc_block(setup, v_sp, plan))
    block = read_raw(folder / "dc_block.raw")
    z_block = block["v(rfp)"] / block["iblock"]

    # QUAD AT THE CROSSING
    run_deck(folder, "quad", decks.quad_linear(setup, v_dp, v_vblo, plan))
    quad_op = read_raw(folder / "quad_op.raw")
    i_quad = float(single(quad_op["iq_p"]))
    if not i_quad > 0:
        raise ValueError(f"quad current of {i_quad} A at the operating point")
    y_quad = 1 / per_side(read_raw(folder / "quad_y.raw"), "v(dp)", "v(dn)")
    gates = read_raw(folder / "quad_lo.raw")
    lo_amplitude = float(abs(single(gates["v(lgp)"] - gates["v(lgn)"]))) * decks.LO_AMPLITUDE

    # SWITCHING FUNCTION
    text, step = decks.switch_sweep(setup, i_quad, v_if, v_vblo)
    run_deck(folder, "switch", text)
    high, low = read_raw(folder / "switch_high.raw"), read_raw(folder / "switch_low.raw")
    if not np.array_equal(high.scale, low.scale):
        raise RawError("the two switching sweeps do not share their gate voltages")
    s_dc = eq.switching_function(high.scale, high["difference"], low["difference"], step)

    # QUAD OVER THE LO CYCLE
    run_deck(folder, "cycle", decks.quad_cycle(setup, i_quad, v_dp, v_if, v_vblo, lo_amplitude, plan))
    z_if_cycle, y_quad_cycle, s_rf_cycle, noise_if_cycle = [], [], [], []
    for k in range(decks.CYCLE_PHASES):
        z_if_cycle.append(single(per_side(read_raw(folder / f"cycle_if_{k}.raw"), "v(ifp)", "v(ifn)")))
        rf = read_raw(folder / f"cycle_rf_{k}.raw")
        y_quad_cycle.append(1 / single(per_side(rf, "v(dp)", "v(dn)")))
        # The test current enters DP where the input device draws its current out, hence the sign
        s_rf_cycle.append(-single(rf["difference"]) / 2)
        plot = expect_plot(read_raw(folder / f"cycle_noise_{k}.raw"), DENSITIES)
        noise_if_cycle.append({name: float(value[0]) for name, value in noise_densities(plot).items()})

    # RPPD NOISE
    run_deck(folder, "load_noise", decks.load_noise(setup))
    z_load = single(read_raw(folder / "load_z.raw")["v(ifp)"])
    load = noise_densities(expect_plot(read_raw(folder / "load_noise.raw"), DENSITIES))
    rppd_noise_ratio = sum(float(value[0]) for value in load.values()) / eq.thermal_density(z_load.real,
                                                                                            temperature)

    return Extraction(
        temperature=temperature, v_sp=v_sp, v_dp=v_dp, v_if=v_if, v_vblo=v_vblo, device=device,
        frequencies=frequencies, z_block=z_block, y_sp=y_sp, y_dp=y_dp, dp_over_sp=dp_over_sp, y_quad=y_quad,
        i_quad=i_quad, lo_amplitude=lo_amplitude, v_lo=high.scale, s_dc=s_dc, z_if_cycle=np.array(z_if_cycle),
        y_quad_cycle=np.array(y_quad_cycle), s_rf_cycle=np.array(s_rf_cycle), noise_dp=noise_dp,
        noise_if_cycle=noise_if_cycle, rppd_noise_ratio=rppd_noise_ratio)


# MODEL

@dataclass
class Gain:
    divider: complex  # SP over the RF pin
    feedback: complex  # Norton current at DP over gm times SP
    division: complex  # share of the drain current into the quad at the crossing
    factor: float  # switching factor of the DC sweep, a1/2
    coefficient: complex  # a1 of the current at DP over the cycle, division and capacitance included
    z_if: complex  # IF load a side, with the quad's mean output conductance
    z_if_crossing: complex  # the same at the crossing alone
    value: float

    @property
    def rf_switching(self):
        """Loss of the cycle at RF against the DC switching factor with the division at the crossing."""
        return abs(self.coefficient) / 2 / (self.factor * abs(self.division))


def model_gain(x):
    divider = eq.source_divider(x.z_block[0], x.y_sp[0])
    feedback = eq.drain_feedback(x.dp_over_sp[0], x.y_dp[0], x.device.gm)
    division = eq.current_division(x.y_quad[0], x.y_dp[0])
    factor = eq.switching_factor(x.v_lo, x.s_dc, x.lo_amplitude)

    # At each phase the drain current divides between the quad and the other loads at DP, then between the switches
    y_other = x.y_dp[0] - x.y_quad[0]
    shares = x.y_quad_cycle / (x.y_quad_cycle + y_other)
    coefficient = eq.cycle_coefficient(x.s_rf_cycle * shares)

    z_if = eq.cycle_load(x.z_if_cycle)
    value = eq.conversion_gain(x.device.gm, divider, feedback, coefficient, z_if)
    return Gain(divider=divider, feedback=feedback, division=division, factor=factor, coefficient=coefficient,
                z_if=z_if, z_if_crossing=x.z_if_cycle[-1], value=value)


def noise_budget(x, gain):
    """IF output noise density by source group (V^2/Hz), and the DSB noise factor."""
    harmonics = eq.switching_harmonics(x.v_lo, x.s_dc, x.lo_amplitude, orders=range(1, decks.HARMONICS + 1))
    output = {}

    # INPUT STAGE, FOLDED BY THE LO HARMONICS
    for name, density in x.noise_dp.items():
        group, counted = noise.group_of(name, noise.AT_DP)
        if not counted:
            continue
        current = eq.norton_density(density, x.y_dp)
        for index, n in enumerate(range(1, decks.HARMONICS + 1)):
            if n == 1:
                coefficient = gain.coefficient
            else:
                coefficient = harmonics[n] * x.y_quad[index] / x.y_dp[index]
            key = "source at LO harmonics" if group == "source" and n > 1 else group
            output[key] = output.get(key, 0.0) + eq.converted_density(current[index], coefficient, gain.z_if)

    # QUAD, GATES AND LOADS, OVER THE CYCLE
    # Each density is taken back to a current across the IF at its phase, averaged, and put through the mean load
    names = set().union(*x.noise_if_cycle)
    for name in names:
        group, counted = noise.group_of(name, noise.AT_IF)
        if not counted:
            continue
        currents = [densities.get(name, 0.0) / abs(2 * z) ** 2
                    for densities, z in zip(x.noise_if_cycle, x.z_if_cycle)]
        output[group] = output.get(group, 0.0) + float(np.mean(currents)) * abs(2 * gain.z_if) ** 2

    factor = eq.noise_factor(sum(output.values()), output.get("source", 0.0))
    return output, factor


def transistor_gain(setup, folder, plan=decks.TODAY):
    run_deck(folder, "tone", decks.mixer_tone(setup, plan))
    record = read_record(folder / "tone.txt")
    start = record.time[-1] - decks.WINDOW
    if start < decks.SETTLE * 0.99:
        raise WindowError(f"{record.source}: the window starts at {start * 1e9:.4g} ns, before the settling ends")
    if_phasor = phasor(record.time, record["vif"], plan.intermediate, start, decks.WINDOW)
    rf_phasor = phasor(record.time, record["vrf"], plan.rf, start, decks.WINDOW)
    _, gate = window_samples(record.time, record["vlo"], start, decks.WINDOW)
    return eq.db20(abs(if_phasor) / abs(rf_phasor)), float(gate.max() - gate.min()) / 2


# REPORT

def figures(x, gain, output, factor, cg_transistor_db, lo_gate_amp):
    total = sum(output.values())
    ideal = 2 / np.pi * x.device.gm * abs(x.z_if_cycle[0])
    lines = [
        ("cg_error_db", eq.db20(gain.value) - cg_transistor_db),
        ("cg_model_db", eq.db20(gain.value)),
        ("cg_transistor_db", cg_transistor_db),
        ("nf_dsb_db", eq.db10(factor)),
        ("input_current_ma", x.device.current * 1e3),
        ("gm_ms", x.device.gm * 1e3),
        ("gm_prime_ms_per_v", x.device.gm_prime * 1e3),
        ("gm_double_prime_ms_per_v2", x.device.gm_double_prime * 1e3),
        ("quad_current_ma", x.i_quad * 1e3),
        ("z_block_ohm", abs(x.z_block[0])),
        ("y_sp_real_ms", x.y_sp[0].real * 1e3),
        ("y_sp_imag_ms", x.y_sp[0].imag * 1e3),
        ("y_dp_real_ms", x.y_dp[0].real * 1e3),
        ("y_dp_imag_ms", x.y_dp[0].imag * 1e3),
        ("y_quad_real_ms", x.y_quad[0].real * 1e3),
        ("y_quad_imag_ms", x.y_quad[0].imag * 1e3),
        ("lo_gate_amp_model", x.lo_amplitude),
        ("lo_gate_amp", lo_gate_amp),
        ("switching_factor", gain.factor),
        ("if_load_ohm", abs(gain.z_if)),
        ("if_load_crossing_ohm", abs(gain.z_if_crossing)),
        ("if_load_peak_ohm", abs(x.z_if_cycle[0])),
        # gain budget: the terms multiply up to cg_model_db
        ("cg_ideal_db", eq.db20(ideal)),
        ("loss_sp_divider_db", -eq.db20(gain.divider)),
        ("loss_drain_feedback_db", -eq.db20(gain.feedback)),
        ("loss_dp_division_db", -eq.db20(gain.division)),
        ("loss_soft_switching_db", -eq.db20(gain.factor * np.pi / 2)),
        ("loss_rf_switching_db", -eq.db20(gain.rf_switching)),
        ("loss_quad_output_db", -eq.db20(abs(gain.z_if) / abs(x.z_if_cycle[0]))),
        ("rppd_noise_ratio", x.rppd_noise_ratio),
    ]
    for group in noise.BUDGET:
        lines.append((noise.budget_name(group), 100 * output.get(group, 0.0) / total))
    return lines


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set; the model runs under signoff")
    setup = decks.Setup(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    for path in (setup.header, setup.netlist, setup.top):
        if not path.is_file():
            raise ValueError(f"{path} does not exist")
    return setup, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"])


def check_load_noise(extraction):
    # The rppd is 98 % of the IF load's resistance and the header the rest, so a silent rppd reads near 0.03
    if not 0.9 <= extraction.rppd_noise_ratio <= 1.1:
        raise ValueError(f"IF load noise is {extraction.rppd_noise_ratio:.3f} of 4kT Re(Z); "
                         f"the rppd resistors make no proper noise in .noise")


def report(lines):
    """Figures as signoff reads them, one NAME = VALUE a line, and the CPU time of the run."""
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.2f}")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main():
    try:
        setup, folder, temperature = environment()
        extraction = extract(setup, folder, temperature)
        check_load_noise(extraction)

        gain = model_gain(extraction)
        output, factor = noise_budget(extraction, gain)
        third = intercept.extract(setup, folder, extraction)
        cg_transistor_db, lo_gate_amp = transistor_gain(setup, folder)
        lines = figures(extraction, gain, output, factor, cg_transistor_db, lo_gate_amp)
        lines += intercept.figures(extraction, third, intercept.predict(extraction, third))
    except (SimulationError, RawError, RecordError, WindowError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
