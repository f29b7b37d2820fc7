# ------------------------------------------------------------------------
# test_speed.py
# Timer output and the record's vector of the sizer benchmark
# ------------------------------------------------------------------------
from dataclasses import replace

import pytest

from conftest import ROOT

from dasil import family, sizer, speed

BLOCK = "coupled_vco_8g7"


@pytest.fixture(scope="module")
def spec():
    return sizer.read_spec(ROOT / "design" / "family.toml", BLOCK)


@pytest.fixture(scope="module")
def record():
    return family.block(ROOT / "design" / "sized" / f"{BLOCK}.toml", BLOCK)


# ---------------------------------------------------------------- timer output
def test_times_read():
    assert speed.parse("evaluation single 1.937\nevaluation batch 0.129", "t") == {"single": 1.937, "batch": 0.129}


def test_garbled_line_fails():
    with pytest.raises(speed.SpeedError, match="cannot read the line"):
        speed.parse("evaluation single 1.9\nTraceback (most recent call last):", "t")


def test_time_that_is_no_number_fails():
    with pytest.raises(speed.SpeedError, match="is not a time"):
        speed.parse("evaluation single fast", "t")


@pytest.mark.parametrize("text", ["evaluation single 0", "evaluation single -0.2", "evaluation single nan"])
def test_time_of_no_length_fails(text):
    with pytest.raises(speed.SpeedError, match="not a time of one evaluation"):
        speed.parse(text, "t")


def test_missing_single_evaluation_fails():
    with pytest.raises(speed.SpeedError, match="no single evaluation"):
        speed.parse("evaluation batch 0.1", "t")


def test_unknown_revision_fails(tmp_path):
    with pytest.raises(speed.SpeedError, match="git archive no-such-revision"):
        speed.unpack("no-such-revision", tmp_path)


# ---------------------------------------------------------------- the record's vector
def test_vector_rebuilds_the_record(spec, record):
    block = sizer.sized_block(spec, speed.record_vector(spec, record), ROOT / "build" / "tables")
    # The record prints six digits, so widths agree to the last bit or two
    for name in ("M1", "M3", "M5", "M6", "M7", "M8"):
        built, written = block.transistors[name], record.transistors[name]
        assert (built.w, built.l, built.ng) == (pytest.approx(written.w, rel=1e-12), written.l, written.ng)
    for name, values in record.controls.items():
        assert block.controls[name] == pytest.approx(values, rel=1e-12)
    assert block.choke_inductor == pytest.approx(record.choke_inductor, rel=1e-12)
    assert block.ibias_n == pytest.approx(record.ibias_n, rel=1e-12)


def test_record_off_the_table_lengths_fails(spec, record):
    pmos = replace(record.transistors["M3"], l=0.2e-6)
    off = replace(record, transistors={**record.transistors, "M3": pmos})
    with pytest.raises(speed.SpeedError, match="no value of pmos_length"):
        speed.record_vector(spec, off)
