# =============================================================================
# test_netcap.py           Capacitors on one net of an extracted netlist
# =============================================================================

import pytest

from cistern_cells import netcap
from cistern_cells.measure import MeasureError

NETLIST = """\
* toy extraction
.subckt top a b vss
C0 sum__label0xt1 vss 2.5f
C1 vss sum 1.5f
C2 sum__a_1_2n3 xr_p3__t4 0.25p
C3 sum sum__x 9f
C4 a b
+ 7f
R0 sum sum__x 0.1
.ends
.subckt other sum vss
C0 sum vss 100f
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "toy.spice"
    path.write_text(NETLIST)
    return path


def test_sums_each_other_net_over_the_pieces(netlist):
    totals = netcap.on_net(netlist, "top", "sum")
    assert totals == pytest.approx({"vss": 4e-15, "xr_p3": 250e-15})


def test_reads_only_its_own_subcircuit(netlist):
    assert netcap.on_net(netlist, "other", "sum") == pytest.approx({"vss": 100e-15})


def test_joins_continuation_lines(netlist):
    assert netcap.on_net(netlist, "top", "a") == pytest.approx({"b": 7e-15})


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2P", 2e-12), ("3e-15", 3e-15),
                                         ("0.5a", 0.5e-18), (".2n", 0.2e-9)])
def test_reads_each_suffix(text, value):
    assert netcap.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.5x", "f", "1.5ff", ""])
def test_refuses_a_garbled_value(text):
    with pytest.raises(MeasureError, match="unreadable capacitance"):
        netcap.farads(text)


def test_refuses_a_missing_cell_net_or_file(netlist, tmp_path, capsys):
    with pytest.raises(MeasureError, match="no subcircuit nope"):
        netcap.on_net(netlist, "nope", "sum")
    with pytest.raises(MeasureError, match="no capacitor on gone"):
        netcap.on_net(netlist, "top", "gone")
    assert netcap.main([str(tmp_path / "missing.spice"), "top", "sum"]) == 1
    assert "netcap:" in capsys.readouterr().err


def test_prints_each_net_and_the_total(netlist, capsys):
    assert netcap.main([str(netlist), "top", "sum"]) == 0
    assert capsys.readouterr().out.splitlines() == ["xr_p3 = 250.000 fF", "vss = 4.000 fF",
                                                    "total = 254.000 fF"]


def test_refuses_a_capacitor_without_a_value(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt top sum vss\nC0 sum vss\n.ends\n")
    with pytest.raises(MeasureError, match="unreadable capacitor line"):
        netcap.on_net(path, "top", "sum")
