from pathlib import Path

import pytest

from jarmix.couplings import CouplingError, main, mismatches, read, swaps, value, worst

CASES = Path(__file__).parent / "cases" / "couplings"
DRAIN_SOURCE = swaps("DP=DN,IFP=IFN")
GATE = swaps("LGP=LGN,IFP=IFN")
NETS = ["DP", "DN", "LGP", "LGN", "IFP", "IFN", "VSS"]


def couplings(case):
    return read((CASES / case).read_text())[2]


def row(rows, pair):
    return next(item for item in rows if item[0] == pair)


def test_parallel_capacitors_add_and_continued_lines_join():
    table = couplings("known.spice")
    assert value(table, "DP", "LGP") == pytest.approx(1.5e-15)
    assert value(table, "LGP", "DP") == pytest.approx(1.5e-15)
    assert value(table, "LGN", "VSS") == pytest.approx(7e-15)
    assert value(table, "DP", "DN") == pytest.approx(3e-15)
    assert value(table, "IFP", "LGN") == 0.0


def test_a_capacitor_on_one_net_is_no_coupling():
    assert frozenset(("IFP",)) not in couplings("known.spice")


def test_drain_source_symmetry_pairs_and_worst():
    rows = mismatches(couplings("known.spice"), NETS, DRAIN_SOURCE)
    _, image, first, second = row(rows, ("DP", "LGN"))
    assert image == ("DN", "LGN")
    assert (first, second) == pytest.approx((2e-15, 3e-15))
    largest = worst(rows)
    assert (largest[0], largest[1]) == (("DP", "LGN"), ("DN", "LGN"))
    assert largest[3] - largest[2] == pytest.approx(1e-15)


def test_worst_follows_the_values_in_the_other_order():
    rows = mismatches(couplings("known_swapped.spice"), NETS, DRAIN_SOURCE)
    _, _, first, second = row(rows, ("DP", "LGN"))
    assert second - first == pytest.approx(-1e-15)
    largest = worst(rows)
    assert largest[0] == ("DP", "VSS")
    assert largest[3] - largest[2] == pytest.approx(3e-15)


def test_gate_symmetry_pairs_each_once():
    rows = mismatches(couplings("known.spice"), NETS, GATE)
    pairs = [frozenset(item[0]) for item in rows] + [frozenset(item[1]) for item in rows]
    assert len(pairs) == len(set(pairs))
    _, image, first, second = row(rows, ("DN", "LGP"))
    assert image == ("DN", "LGN")
    assert (first, second) == pytest.approx((1.5e-15, 3e-15))
    assert worst(rows)[0] == ("DN", "LGP")
    assert frozenset(("DP", "DN")) not in pairs


def test_report_gives_femtofarads_and_percent(capsys):
    assert main([str(CASES / "known.spice")]) == 0
    text = capsys.readouterr().out
    assert "| DP-LGN | 2.000 | DN-LGN | 3.000 | +1.000 | 40.0 |" in text
    assert "| LGP-VSS | 8.000 | LGN-VSS | 7.000 | -1.000 | 13.3 |" in text
    assert "largest mismatch: DN-LGP against DN-LGN, 1.500 fF" in text


def test_garbled_value_fails(capsys):
    with pytest.raises(CouplingError, match="Cw3"):
        read((CASES / "garbled.spice").read_text())
    assert main([str(CASES / "garbled.spice")]) == 1
    assert "Cw3" in capsys.readouterr().err


def test_missing_net_fails(capsys):
    assert main([str(CASES / "missing_net.spice")]) == 1
    assert "LGN" in capsys.readouterr().err


def test_missing_file_fails(capsys):
    assert main([str(CASES / "absent.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_bad_swap_fails():
    with pytest.raises(CouplingError):
        swaps("DP=DP")
    with pytest.raises(CouplingError):
        swaps("DP=DN,DN=IFP")
