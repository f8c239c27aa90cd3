import re

import pytest

from jarmix import records

CELLS = """* The cells of bench startup
* cg_pair, extracted by Magic
.subckt cg_pair a
.ends
* quad, extracted by the project
.subckt quad a
.ends
* bias
.subckt bias a
.ends
"""


# TEXT

def test_table_rules():
    assert records.table(["A", "B"], [["1", "2"]]) == ["| A | B |", "|---|---|", "| 1 | 2 |"]
    assert records.table(["A", "B"], [], spaced=True) == ["| A | B |", "| --- | --- |"]


@pytest.mark.parametrize("value, digits, sign, text", [
    (1.23456, 2, False, "1.23"),
    (2.4691, 2, False, "2.47"),
    (-0.004, 2, False, "0.00"),
    (-0.004, 2, True, "+0.00"),
    (-0.006, 2, True, "-0.01"),
    (0.4, 3, True, "+0.400"),
    (7, 1, False, "7.0"),
    (None, 2, False, "n/a"),
    (float("nan"), 2, True, "n/a"),
])
def test_fixed(value, digits, sign, text):
    assert records.fixed(value, digits, sign) == text


# PATHS AND COMMIT

def test_relative(tmp_path):
    assert str(records.relative(records.ROOT / "doc" / "records")) == "doc/records"
    assert records.relative(tmp_path) == tmp_path.resolve()


def test_commit_names_the_head():
    assert re.fullmatch(r"[0-9a-f]{4,}( with uncommitted changes to the sources)?|unknown", records.commit())
    assert records.commit().startswith(records.head())


def test_last_words(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("one\n\ntwo\nthree\nfour\n")
    assert records.last_words(log) == "two / three / four"
    assert records.last_words(tmp_path / "none.log") == "no log none.log"


# RUN FILES

def test_leaves_and_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert records.leaves(path) == [("cg_pair", True), ("quad", True), ("bias", False)]
    assert records.netlist(path) == "extracted cg_pair, quad; schematic bias"
    path.write_text("* The cells of bench x\n* bias\n.subckt bias a\n.ends\n")
    assert records.netlist(path) == "schematic"


def test_own_extraction_counts_once(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench x\n* quad, extracted by the project\n* quad\n.subckt quad a\n.ends\n"
                    "* bias\n.subckt bias a\n.ends\n")
    assert records.leaves(path) == [("quad", True), ("bias", False)]
    assert records.netlist(path) == "extracted quad; schematic bias"


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd_end = -6.9e-03 from= 1e-05 to= 1.1e-05\nidd_ma = 6.9287450000e+00\n"
                   "  quad_ma = 1.5968830000e+00\n")
    assert records.printed(log, ["quad_ma", "idd_ma"]) == {"quad_ma": pytest.approx(1.596883),
                                                          "idd_ma": pytest.approx(6.928745)}


@pytest.mark.parametrize("text, message", [
    ("idd_ma = 6.93\n", "0 lines of quad_ma"),
    ("quad_ma = 1.6\nquad_ma = 1.7\n", "2 lines of quad_ma"),
    ("quad_ma = 1.6O\n", "quad_ma is '1.6O'"),
    ("quad_ma = nan\n", "quad_ma is 'nan'"),
    ("quad_ma = 1.6 mA\n", "0 lines of quad_ma"),
])
def test_printed_figure_missing_or_garbled(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=message):
        records.printed(log, ["quad_ma"])


def test_printed_without_log(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        records.printed(tmp_path / "run.log", ["quad_ma"])
