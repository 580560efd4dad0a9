# -----------------------------------------------------------------------------
# test_coupling.py    MIC coupling sums on known netlists
# -----------------------------------------------------------------------------
import os

import pytest

from pepcap import coupling
from pepcap.coupling import CouplingError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---------------------------------------------------------------- known answers
def test_known_coupling_in_both_node_orders():
    result = coupling.measure(read("coupling_known.spice"))
    assert result["pepcap_ota"]["VDD"] == pytest.approx(2.0e-15)
    assert result["pepcap_ota"]["VSS"] == pytest.approx(10e-15)
    assert result["pepcap_fbarray"]["VDD"] == 0
    assert result["pepcap_fbarray"]["VSS"] == pytest.approx(7.1e-15)
    assert result["pepcap_pseudor"]["VDD"] == pytest.approx(0.06244e-15)
    assert result["pepcap_pseudor"]["VSS"] == pytest.approx(0.18718e-15)


def test_report_totals():
    text = coupling.report(coupling.measure(read("coupling_known.spice")))
    figures = dict(line.split(" = ") for line in text.splitlines())
    assert float(figures["mic_vdd_ff"]) == pytest.approx(2.06244, rel=1e-3)
    assert float(figures["mic_vss_ff"]) == pytest.approx(17.28718, rel=1e-3)


@pytest.mark.parametrize("text, value", [("14f", 14e-15), ("1.5pF", 1.5e-12), ("2.8337e-16", 2.8337e-16)])
def test_values(text, value):
    assert coupling.farads(text) == pytest.approx(value)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("name", ["coupling_missing.spice", "coupling_garbled.spice",
                                  "coupling_schematic.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(CouplingError):
        coupling.measure(read(name))


def test_missing_file_fails():
    assert coupling.main(["coupling", os.path.join(CASES, "no_such_netlist.spice")]) == 1
