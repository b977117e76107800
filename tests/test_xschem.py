# =============================================================================
# test_xschem.py           xschem views and the netlist step
# =============================================================================

import os
import stat
import subprocess
from pathlib import Path

import pytest

from cistern_cells import netlist, tech, xschem
from cistern_cells.primitives.base import Capacitor, Device, Port, Resistor

CASES = Path(__file__).parent / "cases"

PORTS = [Port("vss", "inout"), Port("out", "out"), Port("in", "in"), Port("vdd", "inout")]
DEVICES = [
    Device("MN", "n", 2, 1, 1, 2, d="out", g="in", s="vss", b="vss"),
    Device("MP", "p", 4.5, 0.5, 3, 1, d="out", g="in", s="vdd", b="vdd"),
]


PASSIVE_PORTS = [Port("top", "inout"), Port("bot", "inout"), Port("tap", "inout"),
                 Port("vss", "inout")]
PASSIVES = [
    Capacitor("C1", 22.4, 22.4, 3, top="top", bottom="bot"),
    Resistor("R1", 5, 2, p="tap", m="bot", b="vss"),
]


class Cell:
    name = "inverter"

    def ports(self):
        return PORTS

    def devices(self):
        return DEVICES


class PassiveCell:
    name = "passives"

    def ports(self):
        return PASSIVE_PORTS

    def devices(self):
        return PASSIVES


@pytest.fixture(autouse=True)
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


def instance_lines(text):
    """Device lines of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.upper().startswith("X"):
            joined.append(line)
    return {line.split()[0]: line.split() for line in joined}


def fake_xschem(folder, body):
    path = folder / "fake_xschem"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def test_schematic_carries_device_values():
    instances = dict((found["name"], (symbol, found))
                     for symbol, found in xschem.schematic_instances(
                         xschem.schematic_text("inverter", PORTS, DEVICES))
                     if "model" in found)
    assert sorted(instances) == ["MN", "MP"]
    for device in DEVICES:
        symbol, found = instances[device.name]
        assert symbol == xschem.KIT_SYMBOLS[device.kind]
        assert float(found["W"]) == device.w
        assert float(found["L"]) == device.l
        assert int(found["nf"]) == device.nf
        assert int(found["mult"]) == device.mult
        assert found["model"] == device.model
        assert found["spiceprefix"] == "X"
        assert found["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
        for key in xschem.MOS_TEMPLATE:
            assert found[key] == xschem.kit_symbol(device.kind).template[key]


def test_device_pins_get_their_nets():
    text = xschem.schematic_text("inverter", PORTS, DEVICES)
    labels = {}
    for tag, fields in xschem.records(text):
        if tag == "C" and fields[0] == "lab_pin.sym":
            labels[(float(fields[1]), float(fields[2]))] = xschem.properties(fields[5])["lab"]
    wires = [fields for tag, fields in xschem.records(text) if tag == "N"]
    for index, device in enumerate(DEVICES):
        symbol = xschem.kit_symbol(device.kind)
        x0 = xschem.DEVICE_X + index * xschem.DEVICE_PITCH
        for pin, net in zip("DGSB", (device.d, device.g, device.s, device.b)):
            px, py = symbol.pins[pin]
            wire = next(fields for fields in wires
                        if (float(fields[0]), float(fields[1])) == (x0 + px, py))
            assert labels[(float(wire[2]), float(wire[3]))] == net


def test_symbol_pins_follow_schematic_ports():
    symbol = xschem.symbol_text("inverter", PORTS)
    schematic = xschem.schematic_text("inverter", PORTS, DEVICES)
    assert xschem.symbol_ports(symbol) == PORTS
    assert xschem.schematic_ports(schematic) == PORTS


def test_views_are_repeatable(tmp_path):
    first = xschem.write_views(Cell(), tmp_path / "first")
    second = xschem.write_views(Cell(), tmp_path / "second")
    assert [path.name for path in first] == ["inverter.sym", "inverter.sch"]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes()
    assert first[1].read_text() == xschem.schematic_text("inverter", PORTS, DEVICES)


def test_numbers_have_no_float_noise():
    assert xschem.number(2.0) == "2"
    assert xschem.number(0.5) == "0.5"
    assert xschem.number(0.42) == "0.42"
    assert xschem.number(0.1 + 0.2) == "0.3"
    assert xschem.number(-0.0) == "0"
    assert xschem.number(-2.5) == "-2.5"


def test_bad_ports_and_devices_are_refused():
    with pytest.raises(ValueError, match="direction"):
        xschem.symbol_text("cell", [Port("a", "input")])
    with pytest.raises(ValueError, match="twice"):
        xschem.symbol_text("cell", [Port("a", "in"), Port("a", "out")])
    with pytest.raises(ValueError, match="plain"):
        xschem.schematic_text("cell", [Port("a b", "in")], [])
    with pytest.raises(ValueError, match="twice"):
        xschem.schematic_text("cell", PORTS, [DEVICES[0], DEVICES[0]])
    with pytest.raises(ValueError, match="kept"):
        xschem.schematic_text("cell", PORTS, [Device("l1", "n", 2, 1, 1, 1, "a", "b", "c", "d")])


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_netlist_keeps_port_order_and_sizes(tmp_path, empty_home):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    path = netlist.netlist(schematic, tmp_path / "netlist", PORTS)

    text = path.read_text()
    assert path == (tmp_path / "netlist" / "inverter.spice").resolve()
    assert ".subckt inverter vss out in vdd" in text.splitlines()
    assert (empty_home / ".xschem").is_dir()

    lines = instance_lines(text)
    for device in DEVICES:
        words = lines["X" + device.name]
        assert words[1:5] == [device.d, device.g, device.s, device.b]
        assert words[5] == f"sky130_fd_pr__{device.model}"
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        assert float(values["W"]) == device.w
        assert float(values["L"]) == device.l
        assert int(values["nf"]) == device.nf
        assert int(values["mult"]) == device.mult


def test_netlist_of_passives(tmp_path, empty_home):
    _, schematic = xschem.write_views(PassiveCell(), tmp_path / "views")
    path = netlist.netlist(schematic, tmp_path / "netlist", PASSIVE_PORTS)
    lines = instance_lines(path.read_text())

    # the MIM's top plate comes first
    words = lines["XC1"]
    assert words[1:4] == ["top", "bot", "sky130_fd_pr__cap_mim_m3_1"]
    values = dict(word.split("=", 1) for word in words[4:])
    assert (float(values["W"]), float(values["L"]), values["m"]) == (22.4, 22.4, "3")

    words = lines["XR1"]
    assert sorted(words[1:3]) == ["bot", "tap"] and words[3] == "vss"
    assert words[4] == "sky130_fd_pr__res_high_po_0p35"
    values = dict(word.split("=", 1) for word in words[5:])
    assert (float(values["L"]), values["m"]) == (5, "2")


def test_netlist_refuses_other_port_order(tmp_path):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    with pytest.raises(netlist.NetlistError, match="expected in out vss vdd"):
        netlist.netlist(schematic, tmp_path / "netlist", ["in", "out", "vss", "vdd"])
    assert not (tmp_path / "netlist" / "inverter.spice").exists()


def test_commented_top_is_refused():
    text = (CASES / "commented_top.spice").read_text()
    with pytest.raises(netlist.NetlistError, match=r"\*\*\.subckt"):
        netlist.subckt_ports(text, "commented_top")
    with pytest.raises(netlist.NetlistError, match="top_is_subckt"):
        netlist.check_netlist(CASES / "commented_top.spice", "commented_top")


def test_missing_subckt_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other_cell a b\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no '.subckt other' line"):
        netlist.check_netlist(path, "other")
    assert netlist.check_netlist(path, "other_cell", ["a", "b"]) == ["a", "b"]


def test_continued_subckt_line():
    text = ".subckt wide a b\n+ c d\n+ e\n.ends\n"
    assert netlist.subckt_ports(text, "wide") == ["a", "b", "c", "d", "e"]


def test_xschem_comments_top_without_top_is_subckt(tmp_path):
    views = tmp_path / "views"
    output = tmp_path / "plain"
    output.mkdir()
    _, schematic = xschem.write_views(Cell(), views)
    arguments = netlist.command(schematic, output, tech.xschemrc(),
                                settings="set undo_type memory")
    subprocess.run(arguments, cwd=output, stdin=subprocess.DEVNULL,
                   capture_output=True, check=True, timeout=netlist.TIMEOUT)

    path = output / "inverter.spice"
    assert "**.subckt inverter vss out in vdd" in path.read_text().splitlines()
    with pytest.raises(netlist.NetlistError, match="top_is_subckt"):
        netlist.check_netlist(path, "inverter", PORTS)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_pdk_root(tmp_path, monkeypatch):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        netlist.netlist(schematic, tmp_path / "netlist")
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        xschem.schematic_text("inverter", PORTS, DEVICES)
    assert not (tmp_path / "netlist").exists()


def test_missing_xschem(tmp_path, monkeypatch, empty_home):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(netlist.NetlistError, match="not on PATH"):
        netlist.netlist(schematic, tmp_path / "netlist")
    assert not (tmp_path / "netlist").exists()
    assert not (empty_home / ".xschem").exists()


def test_xschem_failure(tmp_path):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    binary = fake_xschem(tmp_path, "echo cannot load symbol >&2\nexit 3")
    with pytest.raises(netlist.NetlistError, match="exited with 3(.|\n)*cannot load symbol"):
        netlist.netlist(schematic, tmp_path / "netlist", binary=binary)


def test_xschem_writes_nothing(tmp_path):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    stale = tmp_path / "netlist" / "inverter.spice"
    stale.parent.mkdir()
    stale.write_text(".subckt inverter vss out in vdd\n.ends\n")
    binary = fake_xschem(tmp_path, "exit 0")
    with pytest.raises(netlist.NetlistError, match="wrote no netlist"):
        netlist.netlist(schematic, tmp_path / "netlist", binary=binary)
    assert not stale.exists()


def test_refused_netlist_is_moved_aside(tmp_path):
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    target = tmp_path / "netlist" / "inverter.spice"
    body = f"printf '**.subckt inverter vss out in vdd\\n' > '{target}'"
    binary = fake_xschem(tmp_path, body)
    with pytest.raises(netlist.NetlistError, match="top_is_subckt"):
        netlist.netlist(schematic, tmp_path / "netlist", binary=binary)
    assert not target.exists()
    assert (target.parent / "inverter.spice.rejected").is_file()


def test_home_without_xschem_folder(tmp_path, empty_home):
    assert not (empty_home / ".xschem").exists()
    assert os.environ["HOME"] == str(empty_home)
    _, schematic = xschem.write_views(Cell(), tmp_path / "views")
    netlist.netlist(schematic, tmp_path / "netlist", PORTS)
    assert (empty_home / ".xschem").is_dir()
