"""Test-cell layout build"""

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from veralo import build, cells, layout as lay


def schematic_ports(name):
    text = (Path(__file__).parent.parent / "xschem" / f"{name}.sch").read_text()
    return set(re.findall(r"\{iopin\.sym\}[^{]*\{[^}]*\blab=(\S+?)[ }]", text))


def schematic_nets(name):
    text = (Path(__file__).parent.parent / "xschem" / f"{name}.sch").read_text()
    return set(re.findall(r"\{lab_pin\.sym\}[^{]*\{[^}]*\blab=(\S+?)[ }]", text))


def test_every_cell_builds_with_labels(tmp_path):
    assert build.main(["--out", str(tmp_path)]) == 0
    for name in cells.CELLS:
        drawing = kdb.Layout()
        drawing.read(str(tmp_path / f"{name}.gds"))
        top = drawing.top_cell()
        assert top.name == name

        # a text over a pin shape is a port; a text alone names an inner net
        ports, inner = set(), set()
        for index in drawing.layer_indexes():
            info = drawing.get_info(index)
            if info.datatype != 5:
                continue
            pin = drawing.find_layer(info.layer, 16)
            pins = kdb.Region() if pin is None else kdb.Region(top.shapes(pin))
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = kdb.Point(shape.text.x, shape.text.y)
                    on_pin = any(polygon.inside(point) for polygon in pins.each())
                    (ports if on_pin else inner).add(shape.text.string)
        print(f"{name}: ports labelled in the top cell: {sorted(ports)}, inner nets named: {sorted(inner)}")
        expected = schematic_ports(name)
        assert expected, f"no iopin found in the schematic of {name}"
        assert ports == expected
        assert inner <= schematic_nets(name) - expected


def test_unknown_cell_fails(tmp_path):
    assert build.main(["--out", str(tmp_path), "no_such_cell"]) == 2
    assert not list(tmp_path.iterdir())


def test_failed_build_leaves_no_file(tmp_path, monkeypatch):
    target = tmp_path / "nmos_f4.gds"
    target.write_text("stale")

    def broken(drawing):
        lay.mos(drawing, "n", 1.0, 0.3, 2)

    monkeypatch.setitem(cells.CELLS, "nmos_f4", broken)
    with pytest.raises(lay.LayoutError):
        cells.build("nmos_f4", target)
    assert not target.exists()
