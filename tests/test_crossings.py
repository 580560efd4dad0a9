# -----------------------------------------------------------------------------
# test_crossings.py    Crossing list, its configuration and figure reading
# -----------------------------------------------------------------------------
import itertools
import pathlib
import tomllib

import pytest

from pepcap import crossings

CASES = pathlib.Path(__file__).parent / "cases"


def test_every_crossing_once():
    table = crossings.crossings()
    assert len(table) == 32
    assert len({corner["name"] for corner in table}) == 32
    settings = {(corner["process"], corner["vdd"], corner["temp"], corner["res"]) for corner in table}
    assert settings == set(itertools.product(["ss", "ff", "sf", "fs"], [1.62, 1.98], [-40, 85], ["high", "low"]))
    assert all(corner["res"] == corner["cap"] for corner in table)


def test_configuration_holds_crossings_and_own_bench():
    text = crossings.config_text(["headroom", "noise"])
    parsed = tomllib.loads(text)
    assert parsed["include"] == "signoff/pepcap.toml"
    assert len(parsed["corner"]) == 32
    assert [bench["name"] for bench in parsed["bench"]] == ["headroom"]


def test_locked_corners_come_first_with_their_own_settings():
    names = [name for name, _, _ in crossings.conditions()]
    assert names[:3] == ["tt", "ss_cold", "ff_hot"]
    assert ("ss_cold", -40, 1.62) in crossings.conditions()
    assert len(names) == 35


def test_figures_from_signoff_output():
    output = (CASES / "crossings_output.txt").read_text()
    figures = crossings.figures("headroom", "fs_162_85_high", output)
    assert figures == {"xin1_mv": 112.5, "xin2_mv": 98.25, "xtail_mv": 301.0, "xmir1_mv": -45.0, "out_mid_mv": 2.1}


def test_figures_missing_fail():
    output = (CASES / "crossings_output.txt").read_text()
    with pytest.raises(crossings.CrossingError):
        crossings.figures("headroom", "ss_198_m40_low", output)


def test_least_headroom_names_the_device():
    row = {"xin1_mv": 131.9, "xin2_mv": 95.6, "xtail_mv": 651.5, "out_mid_mv": -80.0}
    assert crossings.least_headroom(row) == ("xin2", 95.6)
    assert crossings.least_headroom(dict(reversed(list(row.items())))) == ("xin2", 95.6)


def test_table_refuses_a_corner_with_missing_figures():
    results = {"tt": {"xin1_mv": 443.8, "xin2_mv": 436.7}, "fs_162_85_low": {"xin1_mv": 126.3}}
    with pytest.raises(crossings.CrossingError):
        crossings.table("headroom", results)
