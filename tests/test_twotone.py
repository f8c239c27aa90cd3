import math

import numpy as np
import pytest

from cases.make_cases import IF10, IF30, RF_AMPLITUDE, twotone_pair
from jarmix.spectrum import Record, RecordError, WindowError, phasor, read_record
from jarmix.twotone import measure, record_lo, record_pin_dbm

FUNDAMENTAL = math.sqrt(IF10[0] * IF30[0])


def pair(**parts):
    p0, p180 = twotone_pair(step=50e-12, stop=100e-9, **parts)
    return Record(p0, "p0"), Record(p180, "p180")


def expected_iip2(im2, lo2):
    return -25 + 20 * math.log10(FUNDAMENTAL / (im2 + lo2))


def expected_iip3(im3, lo3):
    return -25 + 10 * math.log10(FUNDAMENTAL / (im3 + lo3))


def test_generated_pair(twotone_cases):
    result = measure(read_record(twotone_cases / "twotone_p0.txt"), read_record(twotone_cases / "twotone_p180.txt"))
    assert result.cg_db == pytest.approx(20 * math.log10(IF10[0] / RF_AMPLITUDE), abs=1e-4)
    assert result.cg_p0_db == pytest.approx(result.cg_p180_db, abs=1e-4)
    assert result.iip2_dbm == pytest.approx(expected_iip2(2e-4, 5e-5), abs=1e-3)
    assert result.iip3_dbm == pytest.approx(expected_iip3(4e-5, 1e-5), abs=1e-3)
    assert result.offset_p0_mv == pytest.approx(3.0, abs=1e-4)
    assert "iip2_dbm = " in result.report()


@pytest.mark.parametrize("im2, lo2, im3, lo3", [
    (2e-4, 5e-5, 4e-5, 1e-5),  # intermodulation larger
    (5e-5, 2e-4, 1e-5, 4e-5),  # LO products larger
])
def test_parts_in_both_orders(im2, lo2, im3, lo3):
    result = measure(*pair(im2=(im2, 35.0), lo2=(lo2, 110.0), im3=(im3, -60.0), lo3=(lo3, 75.0)))
    assert result.im2_part_dbv == pytest.approx(20 * math.log10(im2), abs=1e-3)
    assert result.lo2_part_dbv == pytest.approx(20 * math.log10(lo2), abs=1e-3)
    assert result.im3_part_dbv == pytest.approx(20 * math.log10(im3), abs=1e-3)
    assert result.lo3_part_dbv == pytest.approx(20 * math.log10(lo3), abs=1e-3)
    assert result.iip2_dbm == pytest.approx(expected_iip2(im2, lo2), abs=1e-3)
    assert result.iip3_dbm == pytest.approx(expected_iip3(im3, lo3), abs=1e-3)


def test_sign_convention_is_visible_in_the_bins():
    p0, p180 = pair()
    bins = [phasor(record.time, record["vif"], frequency, 0.0, 100e-9)
            for frequency in (20e6, 50e6) for record in (p0, p180)]
    assert abs(bins[0] + bins[1]) / 2 == pytest.approx(5e-5, rel=1e-4)  # LO part, not IM2
    assert abs(bins[2] - bins[3]) / 2 == pytest.approx(1e-5, rel=1e-4)  # LO part, not IM3


def test_quadrature_parts_add_in_magnitude():
    result = measure(*pair(im2=(1e-4, 0.0), lo2=(1e-4, 90.0), im3=(2e-5, 30.0), lo3=(2e-5, 120.0)))
    larger_run_iip2 = -25 + 20 * math.log10(FUNDAMENTAL / (math.sqrt(2) * 1e-4))
    assert result.iip2_dbm == pytest.approx(expected_iip2(1e-4, 1e-4), abs=1e-3)
    assert larger_run_iip2 - result.iip2_dbm == pytest.approx(3.01, abs=0.01)
    assert result.iip3_dbm == pytest.approx(expected_iip3(2e-5, 2e-5), abs=1e-3)


def test_swapped_records_give_the_same_result():
    p0, p180 = pair()
    straight, swapped = measure(p0, p180), measure(p180, p0)
    for name in ("cg_db", "iip2_dbm", "iip3_dbm", "im2_part_dbv", "lo2_part_dbv", "im3_part_dbv", "lo3_part_dbv"):
        assert getattr(swapped, name) == pytest.approx(getattr(straight, name), abs=1e-9)


def test_records_with_different_origins_raise():
    p0, p180 = twotone_pair(step=50e-12, stop=100e-9)
    later = dict(p180, time=p180["time"] + 1e-9)
    with pytest.raises(RecordError):
        measure(Record(p0), Record(later))


def test_missing_column_raises():
    p0, p180 = twotone_pair(step=50e-12, stop=100e-9)
    del p180["vrf"]
    with pytest.raises(RecordError, match="vrf"):
        measure(Record(p0), Record(p180))


def test_dead_output_raises():
    p0, p180 = twotone_pair(step=50e-12, stop=100e-9)
    for record in (p0, p180):
        record["vif"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        measure(Record(p0), Record(p180))


def test_moved_lo_reads_the_moved_tones():
    p0, p180 = (Record(record, name) for record, name in zip(twotone_pair(step=50e-12, stop=100e-9, lo=0.8e9),
                                                              ("p0", "p180")))
    assert record_lo(p0, p180) == 0.8e9
    result = measure(p0, p180, lo=0.8e9)
    assert result.cg_db == pytest.approx(20 * math.log10(IF10[0] / RF_AMPLITUDE), abs=1e-4)
    assert result.iip3_dbm == pytest.approx(expected_iip3(4e-5, 1e-5), abs=1e-3)


def test_tone_read_at_the_wrong_lo_raises():
    p0, p180 = twotone_pair(step=50e-12, stop=100e-9, lo=0.8e9)
    with pytest.raises(WindowError, match="2.41"):
        measure(Record(p0), Record(p180))


def test_records_of_two_los_raise():
    p0, _ = twotone_pair(step=50e-12, stop=100e-9, lo=0.8e9)
    _, p180 = twotone_pair(step=50e-12, stop=100e-9)
    with pytest.raises(RecordError, match="different LOs"):
        record_lo(Record(p0), Record(p180))
    del p0["lo"]
    with pytest.raises(RecordError, match="lo"):
        record_lo(Record(p0))


def test_level_comes_from_the_record():
    # -15 dBm a tone (79.4 mV a side), 10 dB above the conditions file; the products are the same voltages
    p0, p180 = (Record(record, name) for record, name in zip(twotone_pair(step=50e-12, stop=100e-9, arf=79.4e-3),
                                                              ("p0", "p180")))
    pin_dbm = record_pin_dbm(p0, p180)
    assert pin_dbm == -15.0
    result = measure(p0, p180, pin_dbm=pin_dbm)
    assert result.iip2_dbm == pytest.approx(expected_iip2(2e-4, 5e-5) + 10, abs=1e-3)
    assert result.iip3_dbm == pytest.approx(expected_iip3(4e-5, 1e-5) + 10, abs=1e-3)
    assert record_pin_dbm(*pair()) == -25.0


def test_records_of_two_levels_or_none_raise():
    p0, _ = twotone_pair(step=50e-12, stop=100e-9, arf=79.4e-3)
    _, p180 = twotone_pair(step=50e-12, stop=100e-9)
    with pytest.raises(RecordError, match="different levels"):
        record_pin_dbm(Record(p0), Record(p180))
    p180["arf"][5] = 0.03
    with pytest.raises(RecordError, match="not one positive amplitude"):
        record_pin_dbm(Record(p180))
    del p0["arf"]
    with pytest.raises(RecordError, match="arf"):
        record_pin_dbm(Record(p0))
