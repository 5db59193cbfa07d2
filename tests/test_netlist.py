import re
from pathlib import Path

import pytest

from laidgauss import __main__ as command
from laidgauss import design as design_file
from laidgauss import netlist

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def _squarer_text():
    return (ROOT / "design" / "squarer.toml").read_text()


def test_squarer_renders_every_device():
    design = design_file.load(ROOT / "design" / "squarer.toml")
    text = netlist.render(design, ROOT / "templates" / "squarer.spice.j2")
    cell = netlist.parse(text)["squarer"]
    assert cell.ports == ["vdd", "vss", "iin", "ib", "isq"]
    counted = {}
    for instance in cell.instances:
        name = re.match(r"X(.+)_\d+_\d+$", instance.name)[1]
        counted[name] = counted.get(name, 0) + 1
        device = design.devices[name]
        if device.polarity == "r":
            assert instance.params == {"l": f"{device.l:g}"}
        else:
            assert instance.params == {"w": f"{device.w:g}", "l": f"{device.l:g}"}
        assert instance.model == device.model
    assert counted == {name: device.fingers * device.series for name, device in design.devices.items()}


def test_series_chain_joins_drain_and_source():
    design = design_file.load(ROOT / "design" / "squarer.toml")
    cell = netlist.parse(netlist.render(design, ROOT / "templates" / "squarer.spice.j2"))["squarer"]
    ends = netlist.terminals(design, cell)
    assert ends["M2"].nets == {"d": "d2", "g": "g2", "s": "vs", "b": "vss"}
    assert ends["PK2"].nets == {"d": "d2", "g": "vk", "s": "iin", "b": "vdd"}
    assert ends["RA"].nets == {"r0": "g1", "r1": "c", "b": "vss"}


def test_no_multiplier_and_no_ideal_element():
    design = design_file.load(ROOT / "design" / "squarer.toml")
    text = netlist.render(design, ROOT / "templates" / "squarer.spice.j2")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        assert words[0][0] == "X", line
        assert not any(word.lower().startswith("m=") for word in words), line
        assert words[-1 - sum("=" in word for word in words)].startswith("sky130_fd_pr__"), line


@pytest.mark.parametrize("old, new, says", [
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\n', '[devices.M1]\nkind = "nfet_03v3_nvt"\n', "w is missing"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\n', '[devices.M1]\nkind = "nfet_03v3_nvt"\nw = "wide"\n', "is not a number"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\n', '[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.423\n', "off the 5 nm grid"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\nl = 0.9\n', '[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\nl = 0.95\n', "outside the model's range"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\nl = 0.9\nfingers = 4\n', '[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\nl = 0.9\nfingers = 2.5\n', "whole number"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\nl = 0.9\nfingers = 4\n', '[devices.M1]\nkind = "nfet_03v3_nvt"\nw = 0.42\nl = 0.9\nfingers = -4\n', "must be positive"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\n', '[devices.M1]\nkind = "nfet_unknown"\n', "not one of the specification's transistors"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\n', '[devices.M1]\nkind = "nokit_device"\n', "is none of"),
    ('[devices.M1]\nkind = "nfet_03v3_nvt"\n', '[devices.M1]\nkind = "nfet_01v8"\n', "nfet_01v8 is not one of the specification's transistors"),
    ('[devices.PKR]\nkind = "pfet_01v8_lvt"\nw = 8\nl = 0.5\n', '[devices.PKR]\nkind = "pfet_01v8_lvt"\nw = 8\nl = 0.34\n', "l = 0.34 um is outside the specification's range 0.35"),
    ('[devices.NB]\nkind = "nfet_01v8_lvt"\nw = 1\nl = 8\n', '[devices.NB]\nkind = "nfet_01v8_lvt"\nw = 1\nl = 20.05\n', "l = 20.05 um is outside the model's range 0.15 to 20.0"),
    ('[devices.PB]\nkind = "pfet_01v8_lvt"\nw = 1\nl = 4\n', '[devices.PB]\nkind = "pfet_01v8_lvt"\nw = 1\nl = 20.05\n', "l = 20.05 um is outside the model's range 0.35 to 20.0"),
    ('[devices.M1]\n', '[devices.M1\n', "not readable TOML"),
])
def test_missing_or_garbled_size_fails(old, new, says):
    text = _squarer_text()
    assert old in text
    with pytest.raises(design_file.DesignError, match=re.escape(says)):
        design_file.parse(text.replace(old, new, 1))


def test_device_left_out_of_design_fails():
    text = _squarer_text()
    start = text.index("[devices.NO]")
    end = text.index("\n[", start + 1)
    design = design_file.parse(text[:start] + text[end + 1:])
    with pytest.raises(design_file.DesignError, match="uses device NO, which the design file does not size"):
        netlist.render(design, ROOT / "templates" / "squarer.spice.j2")


def test_device_left_out_of_template_fails(tmp_path):
    template = tmp_path / "squarer.spice.j2"
    template.write_text((ROOT / "templates" / "squarer.spice.j2").read_text().replace(
        '{{ mos("NO", d="sum", g="ib", s="vss", b="vss") }}', ""))
    design = design_file.load(ROOT / "design" / "squarer.toml")
    with pytest.raises(design_file.DesignError, match="does not draw the design's devices NO"):
        netlist.render(design, template)


def test_wrong_kit_name_is_refused():
    text = _squarer_text().replace('kit = "sky130A"', 'kit = "nokit"')
    with pytest.raises(design_file.DesignError, match="kit 'nokit' is not supported"):
        design_file.parse(text)


def test_wrong_kit_name_fails_the_command(tmp_path, capsys):
    path = tmp_path / "squarer.toml"
    path.write_text(_squarer_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    assert command.main(["netlist", str(path), "--template", str(ROOT / "templates" / "squarer.spice.j2"),
                         "-o", str(tmp_path / "out.spice")]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design_file.DesignError, match="not installed under PDK_ROOT"):
        design_file.parse(_squarer_text())


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(design_file.DesignError, match="does not exist"):
        design_file.load(tmp_path / "none.toml")


def test_netlist_parser_refuses_garbled_lines():
    with pytest.raises(design_file.DesignError, match="not understood"):
        netlist.parse(".subckt a x y\nR1 x y 10\n.ends\n")
    with pytest.raises(design_file.DesignError, match="is not closed"):
        netlist.parse(".subckt a x y\nX1 x y sky130_fd_pr__res_xhigh_po_0p35 l=2\n")


def _caps_case():
    design = design_file.load(CASES / "caps" / "caps.toml")
    return design, netlist.parse(netlist.render(design, CASES / "caps" / "caps.spice.j2"))["caps"]


def test_capacitor_renders_one_instance_per_unit():
    design, cell = _caps_case()
    units = {instance.name: instance for instance in cell.instances if "cap_mim" in instance.model}
    assert sorted(units) == ["Xcc_0_0", "Xcg_0_0", "Xcg_1_0"]
    for name, instance in units.items():
        device = design.devices[re.match(r"X(.+)_\d+_\d+$", name)[1]]
        assert instance.model == "sky130_fd_pr__cap_mim_m3_1"
        assert instance.params == {"w": f"{device.w:g}", "l": f"{device.l:g}"}
    assert units["Xcg_1_0"].nets == ["n2", "vss"]
    ends = netlist.terminals(design, cell)
    assert ends["cc"].nets == {"c0": "n1", "c1": "n2"}


def test_series_on_a_capacitor_is_refused():
    text = (CASES / "caps" / "caps.toml").read_text()
    old = '[devices.cc]\nkind = "cap_mim_m3_1"\n'
    assert old in text
    with pytest.raises(design_file.DesignError, match="device cc: a capacitor takes no series"):
        design_file.parse(text.replace(old, old + "series = 2\n"))


def test_capacitor_outside_the_generator_range_is_refused():
    text = (CASES / "caps" / "caps.toml").read_text()
    old = '[devices.cc]\nkind = "cap_mim_m3_1"\nw = 6.0\n'
    assert old in text
    with pytest.raises(design_file.DesignError, match="device cc: w = 40.0 um is outside .* 2.0 to 30.0 um"):
        design_file.parse(text.replace(old, '[devices.cc]\nkind = "cap_mim_m3_1"\nw = 40.0\n'))


def test_shortest_pfet_of_the_specification_is_accepted():
    text = _squarer_text()
    old = '[devices.PKR]\nkind = "pfet_01v8_lvt"\nw = 8\nl = 0.5\n'
    assert old in text
    design = design_file.parse(text.replace(old, '[devices.PKR]\nkind = "pfet_01v8_lvt"\nw = 8\nl = 0.35\n', 1))
    assert design.devices["PKR"].l == 0.35


@pytest.mark.parametrize("name, kind", [("NB", "nfet_01v8_lvt"), ("PB", "pfet_01v8_lvt")])
def test_longest_lvt_device_of_the_kit_is_accepted(name, kind):
    text = _squarer_text()
    old = re.search(rf'\[devices\.{name}\]\nkind = "{kind}"\nw = 1\nl = \S+\n', text)[0]
    design = design_file.parse(text.replace(old, f'[devices.{name}]\nkind = "{kind}"\nw = 1\nl = 20\n', 1))
    assert design.devices[name].l == 20


def test_every_transistor_of_the_design_is_a_specification_device():
    design = design_file.load(ROOT / "design" / "squarer.toml")
    kinds = {device.kind for device in design.devices.values() if device.polarity in "np"}
    assert kinds <= {"nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"}
    assert all(device.l >= 0.35 for device in design.devices.values() if device.kind == "pfet_01v8_lvt")


EXTRACTED = """* cell, extracted
.subckt cell vdd vss a b
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1 l=1
X1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1 l=4
X2 VDD vdd vdd Vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X3 vss vss vss a sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X4 a vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X5 a a sky130_fd_pr__res_xhigh_po_0p35 l=40
X6 vss
+ vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
C0 a vss 1e-15
C1 vss vss 2e-15
.ends
"""


def test_strip_drops_only_transistors_whose_terminals_share_one_net():
    text, dropped = netlist.strip_inert(EXTRACTED)
    assert dropped == 3
    names = [line.split()[0] for line in text.splitlines() if line and line[0] in "XC"]
    assert names == ["X0", "X3", "X4", "X5", "C0", "C1"]


def test_strip_refuses_a_transistor_without_four_terminals():
    with pytest.raises(design_file.DesignError, match="X7 has 3 terminals"):
        netlist.strip_inert(EXTRACTED.replace(".ends", "X7 a b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends"))


def test_strip_refuses_a_file_without_a_subcircuit():
    with pytest.raises(design_file.DesignError, match="no subcircuit"):
        netlist.strip_inert("X1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n")


def test_strip_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert command.main(["strip", str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_strip_command_writes_the_netlist(tmp_path, capsys):
    (tmp_path / "cell.spice").write_text(EXTRACTED)
    assert command.main(["strip", str(tmp_path / "cell.spice"), "-o", str(tmp_path / "out" / "cell.spice")]) == 0
    assert "without 3 transistors" in capsys.readouterr().out
    assert "X1 " not in (tmp_path / "out" / "cell.spice").read_text()
