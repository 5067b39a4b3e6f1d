"""Schematic netlisting"""

from pathlib import Path

import pytest

from veralo import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_test_cell_netlists(tmp_path):
    for schematic in sorted((ROOT / "xschem").glob("*.sch")):
        path = netlist.netlist(schematic, tmp_path)
        ports = netlist.check_netlist(schematic.stem, path.read_text())
        print(f"{schematic.name}: ports {' '.join(ports)}")
        assert ports


def test_nmos_netlist_sizes(tmp_path):
    text = netlist.netlist(ROOT / "xschem" / "nmos_f4.sch", tmp_path).read_text()
    device = [line for line in text.splitlines() if line.startswith("XM1")][0]
    assert "sky130_fd_pr__nfet_01v8_lvt" in device
    assert "L=0.35" in device and "W=1" in device and "m=4" in device


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.netlist(tmp_path / "absent.sch", tmp_path)


@pytest.mark.parametrize("case", ["garbled.sch", "unknown_symbol.sch"])
def test_bad_schematic_fails(tmp_path, case):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.netlist(CASES / case, tmp_path)
    print(f"{case}: {error.value}")
    assert not (tmp_path / case.replace(".sch", ".spice")).exists()


def test_check_netlist_rejects():
    good = ".subckt cell a b\nX1 a b c d sky130_fd_pr__nfet_01v8_lvt L=1 W=1\n.ends\n"
    assert netlist.check_netlist("cell", good) == ["a", "b"]
    with pytest.raises(netlist.NetlistError, match="exactly one"):
        netlist.check_netlist("other", good)
    with pytest.raises(netlist.NetlistError, match=".ends"):
        netlist.check_netlist("cell", good.replace(".ends\n", ""))
    with pytest.raises(netlist.NetlistError, match="no device"):
        netlist.check_netlist("cell", ".subckt cell a\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no ports"):
        netlist.check_netlist("cell", ".subckt cell\nR1 a b 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="exactly one"):
        netlist.check_netlist("cell", "")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="xschemrc"):
        netlist.netlist(ROOT / "xschem" / "nmos_f4.sch", tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="not on PATH"):
        netlist.netlist(ROOT / "xschem" / "nmos_f4.sch", tmp_path)
