import math
import os
from pathlib import Path

import numpy as np
import pytest

from model import iip2_decks, mismatch
from model.iip2_bench import dp_network, network_admittance
from model.iip2_draws import read_draws
from model.iip2_record import model_iip2, read_seed_draws, read_transistors, worst_of_groups

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """* cells
.subckt quad DP DN LGP LGN IFP IFN VSS
X0 DN LGP IFN VSS sg13_lv_nmos w=5u l=0.13u
X1 IFP LGN DN VSS sg13_lv_nmos w=5u l=0.13u
X2 IFP LGP DP VSS sg13_lv_nmos w=5u l=0.13u
X3 DP LGN IFN VSS sg13_lv_nmos w=5u l=0.13u
X4 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u
X5 DP LGP IFP VSS sg13_lv_nmos w=5u l=0.13u
X6 IFN LGP DN VSS sg13_lv_nmos w=5u l=0.13u
X7 IFN LGN DP VSS sg13_lv_nmos w=5u l=0.13u
X8 DN LGN IFP VSS sg13_lv_nmos w=5u l=0.13u
.ends
.subckt if_load IFP IFN PD VDD VSS
xhdr VL PD VDD VDD sg13_lv_pmos w=400u l=0.13u ng=80
xrlp VL IFP VSS rppd w=5u l=5.0u
xrln VL IFN VSS rppd w=5u l=5.0u
.ends
"""


# NETLIST

def test_spice_numbers():
    assert mismatch.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert mismatch.spice_number("5.0u") == pytest.approx(5e-6)
    assert mismatch.spice_number("2meg") == pytest.approx(2e6)
    assert mismatch.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        mismatch.spice_number("u5")


def test_switches_found_by_their_nets():
    switches = mismatch.quad_switches(NETLIST)
    assert {name: [device.name for device in devices] for name, devices in switches.items()} == {
        "s1": ["x2", "x5"], "s2": ["x3", "x7"], "s3": ["x0", "x6"], "s4": ["x1", "x8"]}
    assert switches["s1"][0].length == pytest.approx(0.13e-6)


def test_unequal_switches_raise():
    with pytest.raises(ValueError):
        mismatch.quad_switches(NETLIST.replace("X8 DN LGN IFP", "X8 DN LGN IFN"))


def test_threshold_slip_is_a_gate_source():
    text = mismatch.perturbed(NETLIST, "vth", "s1", 2e-3)
    lines = text.splitlines()
    assert "X2 IFP lgp_s1 DP VSS sg13_lv_nmos w=5u l=0.13u" in lines
    assert "X5 DP lgp_s1 IFP VSS sg13_lv_nmos w=5u l=0.13u" in lines
    # A threshold 2 mV higher is the gate 2 mV lower
    assert "voffset_s1 lgp_s1 lgp dc -0.002" in lines
    assert lines.index("voffset_s1 lgp_s1 lgp dc -0.002") < lines.index(".ends")
    assert "X0 DN LGP IFN" in text


def test_length_and_load_slips():
    assert "X1 IFP LGN DN VSS sg13_lv_nmos w=5u l=1.326e-07" in mismatch.perturbed(NETLIST, "l", "s4", 0.02)
    assert "xrlp VL IFP VSS rppd w=5u l=5.1e-06" in mismatch.perturbed(NETLIST, "l", "load_p", 0.02)
    with pytest.raises(ValueError):
        mismatch.perturbed(NETLIST, "vth", "load_p", 0.02)


# DRAWS

def test_switch_deltas_are_means_of_their_devices():
    switches = mismatch.quad_switches(NETLIST)
    values = {}
    for devices in switches.values():
        for k, device in enumerate(devices):
            values[(device.name, "delvto")] = 1e-3 * (k + 1)
            values[(device.name, "factuo")] = 1.01
            values[(device.name, "w")] = device.width
            values[(device.name, "l")] = device.length * (1.02 if k else 1.0)
    deltas = mismatch.switch_deltas(values, switches)
    assert deltas["s2_vth"] == pytest.approx(1.5e-3)
    assert deltas["s2_w"] == pytest.approx(0.01)
    assert deltas["s2_l"] == pytest.approx(0.01)


def test_load_delta():
    assert mismatch.load_deltas(101.0, 99.0)["load"] == pytest.approx(0.01)


def test_draws_log_parsed():
    switches = mismatch.quad_switches(NETLIST)
    lines = [f"@n.xdut.xquad.{device.name}.nsg13_lv_nmos[{key}] = {value}"
             for devices in switches.values() for device in devices
             for key, value in (("delvto", "1.0e-03"), ("factuo", "1.0"), ("w", "5e-06"), ("l", "1.3e-07"))]
    lines += ["@n.xdut.xload.xrlp.nr1[r_dc] = 2.75e+02", "@n.xdut.xload.xrln.nr1[r_dc] = 2.73e+02"]
    deltas = read_draws("\n".join(lines), switches)
    assert deltas["s3_vth"] == pytest.approx(1e-3)
    assert deltas["load"] == pytest.approx(1 / 274)
    with pytest.raises(ValueError):
        read_draws("\n".join(lines[1:]), switches)


def test_kit_sigmas_read_from_the_kit():
    sigmas = mismatch.kit_sigmas(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models")
    assert sigmas.delvto == pytest.approx(0.0039)
    assert sigmas.dl == pytest.approx(2e-9)
    assert sigmas.rsh == pytest.approx(1.5)


def test_drawn_spread_follows_the_area():
    sigmas = mismatch.KitSigmas(delvto=0.004, factuo=0.005, dw=4e-9, dl=2e-9, rsh=1.5, rw=0.01, rl=0.01)
    switches = {"s1": [mismatch.Device(f"x{k}", k, 4e-6, 0.25e-6) for k in range(4)]}
    columns = mismatch.draw_switches(sigmas, switches, 200000, np.random.default_rng(3))
    # 1 um2 a device, four devices: half the device's sigma
    assert np.std(columns["s1_vth"]) == pytest.approx(0.002, rel=0.02)
    assert np.std(columns["s1_l"]) == pytest.approx(2e-9 / 0.25e-6 / 2, rel=0.02)
    loads = mismatch.draw_loads(sigmas, 5e-6, 5e-6, 200000, np.random.default_rng(4))
    # 0.3 % rsh and 0.089 % for w and l on each load; the deviation from the mean is 1/sqrt(2) of one load's
    expected = math.sqrt(0.003 ** 2 + 2 * (0.01 / math.sqrt(5) / 5) ** 2) / math.sqrt(2)
    assert np.std(loads["load"]) == pytest.approx(expected, rel=0.03)


# LINEAR IM2 MODEL

def test_parts_add_the_slopes():
    nominal = (1e-6 + 0j, 0.5e-6j)
    slopes = {"a": (1e-3, 0), "b": (0, 2e-3j)}
    im2, lo2 = mismatch.bin_parts(nominal, slopes, {"a": np.array([0, 1e-3]), "b": np.array([1e-3, 0])})
    assert im2 == pytest.approx([1e-6, 2e-6])
    assert lo2 == pytest.approx([2.5e-6j, 0.5e-6j])
    with pytest.raises(ValueError):
        mismatch.bin_parts(nominal, slopes, {"a": 0.0})


def test_model_iip2_reads_both_parts():
    # 0.1 V fundamental against 1 uV in each part: -25 + 20 log10(0.1 / 2e-6)
    model = {"fundamental": 0.1, "nominal": {"inj": (1e-6, 1e-6j)}, "slopes": {"inj": {"a": (1e-3, 0)}}}
    values = model_iip2(model, {"a": np.array([0.0])}, "inj")
    assert values[0] == pytest.approx(-25 + 20 * math.log10(0.1 / 2e-6))


def test_worst_of_groups():
    assert list(worst_of_groups(np.arange(20.0), 8)) == [0.0, 8.0]


# DECKS

def test_norton_sources_turn_with_tone_two():
    currents = {"dc": 1e-3, "tone1": 1e-4 + 0j, "tone2": 1e-4j, "low_plain": 1e-6 + 0j, "low_injected": -1e-7 + 0j,
                "high_plain": 2e-6 + 0j, "high_injected": 1e-7j}
    text = iip2_decks.norton_sources(currents)
    assert "itone1_p DP 0 sin(0 0.0001 2410000000 0 0 90)" in text
    assert "itone1_n DN 0 sin(0 0.0001 2410000000 0 0 270)" in text
    assert "itone2_p DP 0 sin(0 0.0001 2430000000 0 0 {180 + ph2})" in text
    assert "ilow_injected_p DP 0 sin(0 {inj * 1e-07} 20000000 0 0 {270 + ph2})" in text
    assert "ihigh_plain_n DN 0 sin(0 2e-06 4820000000 0 0 90)" in text


# RECORD INPUTS

def test_transistor_samples_read_by_seed():
    found, netlists = read_transistors(CASES / "signoff_values.csv")
    assert found["iip2"] == {1: pytest.approx(48.7833), 2: pytest.approx(51.4279)}
    assert found["iip2_no_injection"][2] == pytest.approx(51.386)
    assert netlists == {"schematic"}


def test_values_without_samples_raise():
    with pytest.raises(ValueError):
        read_transistors(CASES / "short_row.txt")


def test_draws_with_a_gap_raise(tmp_path):
    for seed in (1, 2, 4):
        folder = tmp_path / f"typical_sample_{seed}"
        folder.mkdir()
        (folder / "draws.json").write_text('{"load": 0.001}')
    with pytest.raises(ValueError):
        read_seed_draws(tmp_path)
    (tmp_path / "typical_sample_4").rename(tmp_path / "typical_sample_3")
    seeds, deltas = read_seed_draws(tmp_path)
    assert seeds == [1, 2, 3] and deltas["load"] == pytest.approx([0.001] * 3)


def test_dp_network_recovers_a_known_network():
    network = {"conductance": 0.4e-3, "capacitance": 190e-15, "series_resistance": 800.0,
               "series_capacitance": 1.5e-12}
    admittances = {"cm_low": network_admittance(network, iip2_decks.LOW),
                   "dm_tone": network_admittance(network, iip2_decks.TONE1),
                   "dm_high": network_admittance(network, iip2_decks.HIGH),
                   "cm_high": network_admittance(network, iip2_decks.HIGH)}
    fitted, error = dp_network(admittances)
    assert error < 1e-6
    for key, value in network.items():
        assert fitted[key] == pytest.approx(value, rel=1e-4)


def test_dp_network_refuses_an_active_admittance():
    admittances = {"cm_low": -1e-3 + 0j, "dm_tone": 1e-3 + 1e-3j, "dm_high": 1e-3 + 2e-3j, "cm_high": 1e-3 + 2e-3j}
    with pytest.raises(ValueError):
        dp_network(admittances)


def test_bound_adds_every_term_in_phase():
    nominal = (1e-6 + 0j, 0j)
    slopes = {"a": (-1e-3, 1e-3j), "b": (1e-3j, 0)}
    im2, lo2 = mismatch.bin_bound(nominal, slopes, {"a": np.array([1e-3]), "b": np.array([-1e-3])})
    assert im2 == pytest.approx([3e-6])
    assert lo2 == pytest.approx([1e-6])
    model = {"fundamental": 0.1, "nominal": {"inj": nominal}, "slopes": {"inj": slopes}}
    deltas = {"a": np.array([1e-3]), "b": np.array([-1e-3])}
    assert model_iip2(model, deltas, "inj", bound=True)[0] <= model_iip2(model, deltas, "inj")[0]
