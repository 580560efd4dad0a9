# -----------------------------------------------------------------------------
# test_trim.py    Production trim routine on known gains
# -----------------------------------------------------------------------------
import math
import os

import pytest

from pepcap import trim
from pepcap.trim import TrimError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
UNIT_OVER_MIC = 15.5e-15 / 1.2e-12


def gain_db(code, unit_over_mic=UNIT_OVER_MIC):
    return -20 * math.log10((32 + code) * unit_over_mic)


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("name", ["trim_known.csv", "trim_known_reversed.csv"])
def test_known_gains_in_both_orders(name):
    gains = trim.read_gains(case(name))
    for code, gain in gains.items():
        assert gain == pytest.approx(gain_db(code), abs=1e-5)
    code, predicted = trim.choose_code(gains)
    ideal = 1 / (10 ** (6 / 20) * UNIT_OVER_MIC) - 32
    assert code == round(ideal) == 7
    assert predicted == pytest.approx(gain_db(7), abs=1e-5)


@pytest.mark.parametrize("name, scale, expected", [("trim_cap_low.csv", 0.83, 15),
                                                   ("trim_cap_high.csv", 1.19, 1)])
def test_cap_corners_move_the_code(name, scale, expected):
    gains = trim.read_gains(case(name))
    assert gains[15] == pytest.approx(gain_db(15, UNIT_OVER_MIC * scale), abs=1e-5)
    assert trim.choose_code(gains)[0] == expected


# ---------------------------------------------------------------- refusals
def test_unreachable_target():
    with pytest.raises(TrimError, match="unreachable"):
        trim.choose_code(trim.read_gains(case("trim_unreachable.csv")))


def test_gain_rising_with_code_fails():
    with pytest.raises(TrimError, match="does not fall as code rises"):
        trim.choose_code(trim.read_gains(case("trim_rising.csv")))
    assert trim.main(["trim", "fit", case("trim_rising.csv")]) == 1


def test_missing_fit_code():
    with pytest.raises(TrimError):
        trim.choose_code(trim.read_gains(case("trim_missing_fit_code.csv")))


@pytest.mark.parametrize("name", ["trim_garbled_empty.csv", "trim_garbled_header.csv",
                                  "trim_garbled_number.csv", "trim_garbled_repeated.csv",
                                  "trim_garbled_range.csv", "trim_garbled_short.csv"])
def test_garbled_file_fails(name):
    with pytest.raises(TrimError):
        trim.read_gains(case(name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.read_gains(tmp_path / "none.csv")
    assert trim.main(["trim", "fit", str(tmp_path / "none.csv")]) == 1


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "gains.csv"
    trim.write_gains(path, {0: 7.5, 15: 4.5})
    assert trim.read_gains(path) == {0: 7.5, 15: 4.5}
