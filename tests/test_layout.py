from pathlib import Path

import gdstk
import pytest

from laidgauss import __main__ as command
from laidgauss import design as design_file
from laidgauss import layout, netlist
from laidgauss.layout import rules

CASES = Path(__file__).parent / "cases"

def _case(name):
    design = design_file.load(CASES / name / f"{name}.toml")
    text = netlist.render(design, CASES / name / f"{name}.spice.j2")
    return design, netlist.parse(text)[design.name]


def _copy(library, tmp_path):
    path = tmp_path / "copy.gds"
    library.write_gds(str(path))
    return gdstk.read_gds(str(path))


def _cell(library, name):
    return next(cell for cell in library.cells if cell.name == name)


def _on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


@pytest.fixture(scope="module")
def probe():
    design, subcircuit = _case("probe")
    return design, subcircuit, layout.draw(design, subcircuit)


def test_probe_holds_guard_ring_and_dummies(probe):
    design, _, library = probe
    layout.check(library, design)
    top = _cell(library, "probe")
    assert gdstk.boolean(_on(top, rules.TAP), _on(top, rules.PSDM), "and")
    for name in ("mn", "ml", "mp"):
        cell = _cell(library, f"probe_{name}")
        islands = sorted(_on(cell, rules.DIFF), key=lambda polygon: polygon.bounding_box()[0][0])
        assert len(islands) == 3
        assert all(gdstk.boolean(island, _on(cell, rules.POLY), "and") for island in islands)


def test_probe_labels_every_port_on_met3(probe):
    _, subcircuit, library = probe
    labels = {label.text for label in _cell(library, "probe").labels
              if (label.layer, label.texttype) == rules.MET3_LABEL}
    assert labels == set(subcircuit.ports)


def test_probe_is_on_grid(probe):
    _, _, library = probe
    for cell in library.cells:
        for polygon in cell.polygons:
            points = polygon.points * 1000 / rules.GRID
            assert abs(points - points.round()).max() < 1e-6


def test_check_finds_missing_ring(probe, tmp_path):
    design, _, library = probe
    copy = _copy(library, tmp_path)
    top = _cell(copy, "probe")
    top.remove(*_on(top, rules.TAP))
    with pytest.raises(design_file.DesignError, match="probe: the p\\+ guard ring is missing"):
        layout.check(copy, design)


def test_check_finds_open_ring(probe, tmp_path):
    design, _, library = probe
    copy = _copy(library, tmp_path)
    top = _cell(copy, "probe")
    left = min(_on(top, rules.TAP), key=lambda polygon: polygon.bounding_box()[1][0])
    top.remove(left)
    with pytest.raises(design_file.DesignError, match="guard ring is missing or does not close"):
        layout.check(copy, design)


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name", ["mn", "ml", "mp"])
def test_check_finds_missing_dummy(probe, tmp_path, name, side):
    design, _, library = probe
    copy = _copy(library, tmp_path)
    cell = _cell(copy, f"probe_{name}")
    islands = sorted(_on(cell, rules.DIFF), key=lambda polygon: polygon.bounding_box()[0][0])
    cell.remove(islands[0] if side == "left" else islands[-1])
    with pytest.raises(design_file.DesignError, match=f"probe: array {name} has no dummy on its {side} end"):
        layout.check(copy, design)


def test_single_gate_array_keeps_both_dummies(tmp_path):
    design, subcircuit = _case("edges")
    library = layout.draw(design, subcircuit)
    layout.check(library, design)
    copy = _copy(library, tmp_path)
    cell = _cell(copy, "edges_p1")
    cell.remove(min(_on(cell, rules.DIFF), key=lambda polygon: polygon.bounding_box()[0][0]))
    with pytest.raises(design_file.DesignError, match="array p1 has no dummy on its left end"):
        layout.check(copy, design)


def test_draw_command_fails_when_the_check_fails(probe, tmp_path, monkeypatch, capsys):
    design, subcircuit, library = probe
    schematic = tmp_path / "probe.spice"
    schematic.write_text(netlist.render(design, CASES / "probe" / "probe.spice.j2"))
    tampered = _copy(library, tmp_path)
    top = _cell(tampered, "probe")
    top.remove(*_on(top, rules.TAP))
    monkeypatch.setattr(layout, "draw", lambda *arguments: tampered)
    output = tmp_path / "probe.gds"
    code = command.main(["draw", str(CASES / "probe" / "probe.toml"), "--netlist", str(schematic), "-o", str(output)])
    assert code != 0
    assert "probe: the p+ guard ring is missing" in capsys.readouterr().err
    assert not output.exists()


def test_rows_must_place_every_device():
    design, subcircuit = _case("probe")
    design.layout = {"rows": [["mn", "ml"], ["mp"]]}
    with pytest.raises(design_file.DesignError, match="rows leave out rc"):
        layout.draw(design, subcircuit)


def test_nmos_body_must_be_the_ground():
    design, subcircuit = _case("probe")
    design.layout = dict(design.layout, ground="gnd")
    with pytest.raises(design_file.DesignError, match="an nmos body must be gnd"):
        layout.draw(design, subcircuit)


@pytest.fixture(scope="module")
def caps():
    design, subcircuit = _case("caps")
    library = layout.draw(design, subcircuit)
    layout.check(library, design)
    return design, library


def _merged(cell, layer):
    return gdstk.boolean(_on(cell, layer), [], "or")


def _middle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def _holding(polygons, point):
    found = [polygon for polygon in polygons if polygon.contain(point)]
    assert len(found) == 1, point
    return found[0]


def test_caps_draw_a_capm_of_each_unit_beside_the_devices_of_its_row(caps):
    _, library = caps
    top = _cell(library, "caps")
    rows = {reference.cell.name: reference.bounding_box() for reference in top.references}
    devices_end = max(box[1][0] for box in rows.values())
    units = sorted(_on(top, rules.CAPM), key=lambda polygon: polygon.bounding_box()[0][1])
    assert len(units) == 3
    for polygon, (row, w, l) in zip(units, [("caps_mn", 4, 5), ("caps_mn", 4, 5), ("caps_mp", 6, 4)]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (w, l)
        (rx0, ry0), (rx1, ry1) = rows[row]
        assert devices_end < x0 and y0 < ry1 and ry0 < y1
        for box in rows.values():
            assert x0 > box[1][0] or x1 < box[0][0] or y0 > box[1][1] or y1 < box[0][1]


def _plate_tracks(library):
    top = _cell(library, "caps")
    capms = sorted(_on(top, rules.CAPM), key=lambda polygon: _middle(polygon)[::-1])
    metal3, metal4 = _merged(top, rules.MET3), _merged(top, rules.MET4)
    cuts = [_middle(polygon) for polygon in _on(top, rules.VIA3)]
    outside = [cut for cut in cuts if not any(capm.contain(cut) for capm in capms)]
    plates = [_holding(metal3, _middle(capm)) for capm in capms]

    def track(cut):
        found = _holding(metal3, cut)
        assert found not in plates
        return round(_middle(found)[1], 3)

    ends = []
    for capm, bottom_plate in zip(capms, plates):
        top_plate = _holding(metal4, _middle(capm))
        assert any(capm.contain(cut) for cut in cuts if top_plate.contain(cut))
        landing = [cut for cut in outside if top_plate.contain(cut)]
        tab = [cut for cut in outside if bottom_plate.contain(cut)]
        assert len(landing) == 1 and len(tab) == 1
        strap = _holding(metal4, tab[0])
        far = [cut for cut in outside if strap.contain(cut) and cut != tab[0]]
        assert len(far) == 1
        ends.append((track(landing[0]), track(far[0])))
    vss = next(label.origin[1] for label in top.labels if label.text == "vss")
    return ends, vss


def test_each_plate_lands_on_its_track_by_via3(caps):
    _, library = caps
    (cg_0, cg_1, cc), vss = _plate_tracks(library)
    assert cg_0 == cg_1
    assert cg_0[1] == pytest.approx(vss)
    assert cc[1] == cg_0[0]
    assert cc[0] not in cg_0


@pytest.mark.parametrize("caps, says", [
    ([["cg"]], "caps leave out cc"),
    ([["cg", "cc"], ["cc"]], "caps draw cc more than once"),
    ([["cg"], ["mp", "cc"]], "caps name mp, which are not capacitors"),
])
def test_caps_must_name_every_capacitor_once(caps, says):
    design, subcircuit = _case("caps")
    design.layout = dict(design.layout, caps=caps)
    with pytest.raises(design_file.DesignError, match=f"caps: \\[layout\\] {says}"):
        layout.draw(design, subcircuit)


def test_rows_refuse_a_capacitor():
    design, subcircuit = _case("caps")
    design.layout = dict(design.layout, rows=[["mn", "cg"], ["mp"]])
    with pytest.raises(design_file.DesignError, match="rows place the capacitors cg, which \\[layout\\] caps draws"):
        layout.draw(design, subcircuit)


def test_tracks_follow_the_ports_by_name_unless_listed():
    design, _ = _case("caps")
    found = {"vdd", "vss", "a", "n1", "n2", "n3"}
    assert layout.cell.track_order(design, ["vdd", "vss", "a"], found) == ["vdd", "vss", "a", "n1", "n2", "n3"]
    design.layout = dict(design.layout, tracks=["n3", "n1"])
    assert layout.cell.track_order(design, ["vdd", "vss", "a"], found) == ["vdd", "vss", "a", "n3", "n1", "n2"]


def test_caps_draw_with_their_tracks_listed(caps):
    pitch = rules.TRACK_PITCH / 1000
    (_, _, (n1, n2)), vss = _plate_tracks(caps[1])
    assert (n1 - vss, n2 - vss) == (pytest.approx(2 * pitch), pytest.approx(3 * pitch))
    design, subcircuit = _case("caps")
    design.layout = dict(design.layout, tracks=["n2", "n1"])
    library = layout.draw(design, subcircuit)
    layout.check(library, design)
    (_, _, (n1, n2)), vss = _plate_tracks(library)
    assert (n2 - vss, n1 - vss) == (pytest.approx(2 * pitch), pytest.approx(3 * pitch))


@pytest.mark.parametrize("tracks, says", [(["n9"], "tracks name n9, which are not inner nets"),
                                          (["a"], "tracks name a, which are not inner nets"),
                                          (["n1", "n1"], "tracks name n1 more than once"),
                                          ("n1", "tracks must be a list of net names")])
def test_tracks_must_name_inner_nets_once(tracks, says):
    design, subcircuit = _case("caps")
    design.layout = dict(design.layout, tracks=tracks)
    with pytest.raises(design_file.DesignError, match=says):
        layout.draw(design, subcircuit)
