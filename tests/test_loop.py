import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest

from laidgauss import design as design_file
from laidgauss import loop, netlist
from stand_ins import NETS, limit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "loop"
DECK = ROOT / "benches" / "loop.sp"


def _two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def _two_pole_margin(gain, first, second):
    unity = first * math.sqrt(gain)
    for _ in range(200):
        unity = math.sqrt(gain ** 2 / ((1 + (unity / first) ** 2) * (1 + (unity / second) ** 2))) * unity
    phase = -math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return 180 + phase, unity


FREQUENCY = np.logspace(-1, 10, 441)


# return ratio

def _injections(y11, y12, y21, y22):
    total = y11 + y12 + y21 + y22
    sensed = -(y11 + y21) / total
    through = (y21 + y22) / total
    return sensed, through


def test_return_ratio_of_a_unilateral_cut():
    driver, transfer, load = 1e-5, 1e-2, 1e-5
    ratio = loop.return_ratio(*_injections(driver, transfer, 0.0, load))
    assert ratio == pytest.approx(transfer / (driver + load), rel=1e-9)


def test_return_ratio_of_a_bilateral_cut_has_the_closed_loop_zeros():
    y11, y12, y21, y22 = 2e-5 + 1e-6j, 3e-3, -4e-6, 1e-5 + 2e-6j
    ratio = loop.return_ratio(*_injections(y11, y12, y21, y22))
    assert 1 + ratio == pytest.approx((y11 + y12 + y21 + y22) / (y11 + y22 + 2 * y21), rel=1e-9)


# margins

def test_margins_of_a_two_pole_loop():
    margin, unity = _two_pole_margin(1000, 1e3, 1e6)
    found = loop.margins(FREQUENCY, _two_pole(FREQUENCY, 1000, 1e3, 1e6))
    assert found.phase_deg == pytest.approx(margin, abs=0.1)
    assert found.unity_hz == pytest.approx(unity, rel=0.01)
    assert found.gain_db > 100


def test_margins_of_a_three_pole_loop():
    s = 1j * FREQUENCY
    found = loop.margins(FREQUENCY, 20 / (1 + s / 1e5) ** 3)
    # the phase reaches -180 degrees at sqrt(3) times the pole, where the gain has fallen eightfold
    assert found.gain_db == pytest.approx(20 * math.log10(8 / 20), abs=0.05)
    assert found.phase_deg < 0


def test_swapped_sense_fails_both_margins():
    found = loop.margins(FREQUENCY, -_two_pole(FREQUENCY, 1000, 1e3, 1e6))
    assert found.phase_deg < 0
    assert found.gain_db < 0


def test_a_loop_below_unity_everywhere_has_no_crossing():
    found = loop.margins(FREQUENCY, _two_pole(FREQUENCY, 0.5, 1e3, 1e6))
    assert found.phase_deg == 180
    assert math.isnan(found.unity_hz)
    assert found.gain_db == pytest.approx(-20 * math.log10(abs(_two_pole(FREQUENCY[-1:], 0.5, 1e3, 1e6)[0])))


def _shaped(gains, phases):
    """A loop gain through the given gains and phases at the decades from 10 Hz, linear in between."""
    decades = np.arange(1, len(gains) + 1)
    logf = np.log10(FREQUENCY)
    gain = np.interp(logf, decades, gains)
    phase = np.interp(logf, decades, phases)
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, least", [
    ([-150, -150, -120, -120, -120, -120, -120, -120, -120, -120], 30),
    ([-120, -120, -150, -150, -150, -120, -120, -120, -120, -120], 30),
])
def test_least_phase_margin_over_several_crossings_in_either_order(phases, least):
    gains = [20, -10, -10, 10, -20, -40, -60, -80, -100, -120]
    found = loop.margins(FREQUENCY, _shaped(gains, phases))
    assert found.phase_deg == pytest.approx(least, abs=0.5)


@pytest.mark.parametrize("gains, least", [
    ([40, 20, -6, -6, -30, -50, -70, -90, -100, -120], 6),
    ([40, 20, -30, -30, -6, -6, -70, -90, -100, -120], 6),
])
def test_least_gain_margin_over_several_phase_crossings_in_either_order(gains, least):
    phases = [0, -90, -170, -190, -170, -190, -200, -200, -200, -200]
    found = loop.margins(FREQUENCY, _shaped(gains, phases))
    assert found.gain_db == pytest.approx(least, abs=0.5)


LEADING = [20, 10, -10, -30, -50, -70, -90, -110, -130, -150]


def test_a_phase_lead_at_the_crossing_reads_as_a_negative_margin():
    found = loop.margins(FREQUENCY, _shaped(LEADING, [0, 103, 103, 103, 103, 103, 103, 103, 103, 103]))
    assert found.phase_deg == pytest.approx(-103, abs=0.01)
    assert found.phase_deg < limit("phase_margin", "min")


def test_a_lead_past_half_a_turn_still_reads_as_a_negative_margin():
    found = loop.margins(FREQUENCY, _shaped(LEADING, [0, 217.9, 217.9, 217.9, 217.9, 217.9, 217.9, 217.9, 217.9, 217.9]))
    assert found.phase_deg == pytest.approx(-217.9, abs=0.01)


@pytest.mark.parametrize("lead, margin", [(-0.1, 179.9), (0.0, 180.0), (0.1, -0.1)])
def test_phase_margin_either_side_of_180_degrees(lead, margin):
    found = loop.margins(FREQUENCY, _shaped(LEADING, [0, lead, lead, lead, lead, lead, lead, lead, lead, lead]))
    assert found.phase_deg == pytest.approx(margin, abs=1e-6)


def test_a_right_half_plane_pole_pair_fails_the_phase_margin():
    # 2 / (1 - jx - x^2) with x = f / 100 khz crosses unity where x^2 = (1 + sqrt(13)) / 2, leading by 130.6 degrees
    x = FREQUENCY / 1e5
    crossing = math.sqrt((1 + math.sqrt(13)) / 2)
    lead = math.degrees(math.atan2(crossing, 1 - crossing ** 2))
    found = loop.margins(FREQUENCY, 2 / (1 - 1j * x - x ** 2))
    assert found.phase_deg == pytest.approx(-lead, abs=0.1)
    assert found.phase_deg < limit("phase_margin", "min")
    assert found.unity_hz == pytest.approx(crossing * 1e5, rel=0.01)


@pytest.mark.parametrize("phases", [
    [0, 103, 103, 103, -150, -150, -150, -150, -150, -150],
    [0, -150, -150, -150, 103, 103, 103, 103, 103, 103],
])
def test_a_phase_lead_is_the_least_margin_in_either_order(phases):
    gains = [20, 10, -10, -10, 10, -20, -40, -60, -80, -100]
    found = loop.margins(FREQUENCY, _shaped(gains, phases))
    assert found.phase_deg == pytest.approx(-103, abs=0.5)


def test_margins_refuse_a_sweep_that_ends_above_unity():
    with pytest.raises(loop.LoopError, match="top of the sweep"):
        loop.margins(FREQUENCY[:100], _two_pole(FREQUENCY[:100], 1000, 1e3, 1e6))


COARSE = np.logspace(0, 10, 251)


def test_coarse_band_leaves_a_smooth_loop_alone():
    assert loop.coarse_band(COARSE, _two_pole(COARSE, 1000, 1e3, 1e6)) is None


@pytest.mark.parametrize("phase_jump, gain_jump", [(25, 0), (0, 7)])
def test_coarse_band_finds_a_fast_step_near_unity(phase_jump, gain_jump):
    ratio = _two_pole(COARSE, 1000, 1e3, 1e6) * np.where(COARSE > 1.5e5, 10 ** (gain_jump / 20) * np.exp(-1j * np.radians(phase_jump)), 1)
    low, high = loop.coarse_band(COARSE, ratio)
    assert low < 1.5e5 < high and high / low < 1.2


def test_coarse_band_passes_over_a_step_far_below_unity():
    ratio = _two_pole(COARSE, 1000, 1e3, 1e6) * np.where(COARSE > 1e9, np.exp(-1j * np.radians(120)), 1)
    assert loop.coarse_band(COARSE, ratio) is None
    assert loop.margins(COARSE, ratio).phase_deg == pytest.approx(_two_pole_margin(1000, 1e3, 1e6)[0], abs=0.5)


def test_margins_refuse_a_jump_near_unity_that_they_cannot_follow():
    ratio = _two_pole(COARSE, 1000, 1e3, 1e6) * np.where(COARSE > 1.5e5, np.exp(-1j * np.radians(120)), 1)
    with pytest.raises(loop.LoopError, match="too coarse"):
        loop.margins(COARSE, ratio)


@pytest.mark.parametrize("frequency, ratio", [
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, 1.0) * _two_pole(FREQUENCY, 10, 1e3, 1e6)),
    (FREQUENCY[::-1], _two_pole(FREQUENCY, 10, 1e3, 1e6)),
    (FREQUENCY[:2], _two_pole(FREQUENCY[:2], 10, 1e3, 1e6)),
    (FREQUENCY, _two_pole(FREQUENCY[:-1], 10, 1e3, 1e6)),
])
def test_margins_refuse_garbled_data(frequency, ratio):
    with pytest.raises(loop.LoopError):
        loop.margins(frequency, ratio)


# report

@pytest.mark.parametrize("first, second", [(50.0, 30.0), (30.0, 50.0)])
def test_report_takes_the_least_over_loops_and_points_in_either_order(first, second):
    results = {
        "one": {-3: loop.Margins(first, 20.0, 1e5), 0: loop.Margins(70.0, 15.0, 2e5), 3: loop.Margins(80.0, 25.0, 3e5)},
        "two": {-3: loop.Margins(90.0, 12.0, 1e6), 0: loop.Margins(second, 30.0, 2e6), 3: loop.Margins(60.0, 40.0, 3e6)},
    }
    figures = dict(re.findall(r"^(\w+) = (\S+)$", loop.report(results, "two"), re.M))
    assert float(figures["phase_margin_deg"]) == 30.0
    assert float(figures["gain_margin_db"]) == 12.0
    assert float(figures["unity_gain_hz"]) == 2e6


def test_report_refuses_a_named_loop_without_a_crossing():
    results = {"one": {point: loop.Margins(180.0, 40.0, math.nan) for point in loop.POINTS}}
    with pytest.raises(loop.LoopError, match="no unity-gain crossing"):
        loop.report(results, "one")


# the cut

NETLIST = """* two stages
.subckt cell vdd vss a y
X0 m a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1
+ l=1
X1 y m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X2 y m vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1
X3 m y vss sky130_fd_pr__res_xhigh_po_0p35 l=10
C0 m vss 1f
.ends
"""


def test_cut_moves_the_chosen_terminals_and_adds_the_sources():
    text = loop.cut(NETLIST, "cell", [loop.Loop("inner", "m", "gate", "nfet_03v3_nvt")])
    assert "X2 y loop_inner vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1" in text
    assert "X1 y m vdd vdd" in text
    assert "X0 m a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1 l=1" in text
    assert "X3 m y vss" in text and "C0 m vss 1f" in text
    assert text.index("Vloop_inner m loop_inner dc 0 ac 0") < text.index(".ends")
    assert "Iloop_inner 0 m dc 0 ac 0" in text


def test_cut_without_a_kind_moves_every_such_terminal():
    text = loop.cut(NETLIST, "cell", [loop.Loop("inner", "m", "gate")])
    assert "X1 y loop_inner vdd vdd" in text and "X2 y loop_inner vss vss" in text


@pytest.mark.parametrize("cut, says", [
    (loop.Loop("inner", "missing", "gate"), "has no net missing"),
    (loop.Loop("inner", "a", "drain"), "no drain lies on net a"),
    (loop.Loop("inner", "m", "gate", "pfet_01v8"), "no gate of a pfet_01v8 lies on net m"),
])
def test_cut_refuses_a_cut_that_finds_nothing(cut, says):
    with pytest.raises(loop.LoopError, match=says):
        loop.cut(NETLIST, "cell", [cut])


def test_cut_names_a_net_that_wire_resistance_has_split():
    split = NETLIST.replace("X1 y m vdd", "X1 y m__1 vdd").replace("X2 y m vss", "X2 y m__2 vss")
    split = split.replace("X0 m a", "X0 m__0 a").replace("X3 m y", "X3 m__0 y").replace("C0 m vss", "C0 m__0 vss")
    with pytest.raises(loop.LoopError, match="split into m__0"):
        loop.cut(split, "cell", [loop.Loop("inner", "m", "gate")])


@pytest.mark.parametrize("text", [NETLIST.replace(".ends\n", ""), NETLIST.replace("cell", "other"), NETLIST + NETLIST])
def test_cut_refuses_a_damaged_netlist(text):
    with pytest.raises(loop.LoopError):
        loop.cut(text, "cell", [loop.Loop("inner", "m", "gate")])


# the loop table

@pytest.mark.parametrize("text, says", [
    ("", "no \\[\\[loop\\]\\]"),
    ("[[loop]\nname = 'a'", "not readable"),
    ("[[loop]]\nname = 'a'\nnet = 'n'\nterminal = 'collector'\n", "terminal 'collector'"),
    ("[[loop]]\nname = 'a'\nnet = 'n'\nterminal = 'gate'\n[[loop]]\nname = 'a'\nnet = 'm'\nterminal = 'gate'\n", "given twice"),
    ("[[loop]]\nname = 'a'\nterminal = 'gate'\n", "needs the net"),
    ("[[loop]]\nname = 'a'\nnet = 'n'\nterminal = 'gate'\nwidth = 2\n", "unknown keys"),
])
def test_loop_table_refuses_bad_entries(tmp_path, text, says):
    path = tmp_path / "loops.toml"
    path.write_text(text)
    with pytest.raises(loop.LoopError, match=says):
        loop.read_loops(path)


def test_loop_table_must_exist(tmp_path):
    with pytest.raises(loop.LoopError, match="does not exist"):
        loop.read_loops(tmp_path / "none.toml")


def test_squarer_loop_table_cuts_the_squarer():
    loops = loop.read_loops(ROOT / "benches" / "loop.toml")
    design = design_file.load(ROOT / "design" / "squarer.toml")
    text = netlist.render(design, ROOT / "templates" / "squarer.spice.j2")
    cut = loop.cut(text, "squarer", loops)
    assert [entry.name for entry in loops] == ["gate1", "gate2", "common", "output"]
    for entry in loops:
        assert f"Vloop_{entry.name} {entry.net} loop_{entry.name}" in cut

    # the common loop is cut at the gate of N3 and nowhere else
    moved = [line.split() for line in cut.splitlines() if line.startswith("X") and "loop_common" in line.split()]
    assert moved and all(re.fullmatch(r"XN3_\d+_\d+", words[0]) and words[2] == "loop_common" for words in moved)


# the bench on stand-ins

def _spice_setup(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=spe\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))


def _bench(tmp_path, monkeypatch, template, table, named, header, nets=NETS, **values):
    _spice_setup(tmp_path, monkeypatch)
    cell = jinja2.Template((CASES / template).read_text(), undefined=jinja2.StrictUndefined).render(nets=nets, **values)
    (tmp_path / "cells.spice").write_text(cell)
    (tmp_path / "header.spice").write_text(header)
    folder = tmp_path / "run"
    folder.mkdir()
    results = loop.run(DECK, loop.read_loops(CASES / table), "squarer", named, folder,
                       tmp_path / "header.spice", tmp_path / "cells.spice")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", loop.report(results, named), re.M)}
    return results, figures


def _ideal_header():
    return f".include {CASES / 'ideal_devices.spice'}\n.option gmin=1e-15\n.param vdd=1.2 ib=2e-6\n"


FIRST = 1 / (2 * math.pi * 100e3 * 1e3)
SECOND = 1 / (2 * math.pi * 10e3 * 1e6)


def test_bench_measures_an_ideal_two_pole_loop(tmp_path, monkeypatch):
    results, figures = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "buffer", _ideal_header(),
                              sense=-1, rin=1e15, first=FIRST, second=SECOND)
    margin, unity = _two_pole_margin(1000, 1e3, 1e6)
    for name in ("buffer", "middle"):
        for point in loop.POINTS:
            assert results[name][point].phase_deg == pytest.approx(margin, abs=0.5)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.01)


def test_bench_measures_a_loaded_cut(tmp_path, monkeypatch):
    # the second stage's 100 kohm input halves the first stage's load and doubles its pole
    results, figures = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "middle", _ideal_header(),
                              sense=-1, rin=100e3, first=FIRST, second=SECOND)
    margin, unity = _two_pole_margin(500, 2e3, 1e6)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert results["middle"][0].unity_hz == pytest.approx(unity, rel=0.01)
    assert results["buffer"][0].unity_hz == pytest.approx(unity, rel=0.01)


def test_bench_fails_the_same_loop_with_its_sense_swapped(tmp_path, monkeypatch):
    _, figures = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "buffer", _ideal_header(),
                        sense=1, rin=1e15, first=FIRST, second=SECOND)
    assert figures["phase_margin_deg"] < limit("phase_margin", "min")
    assert figures["gain_margin_db"] < limit("gain_margin", "min")


CENTER = 1 / (2 * math.pi * math.sqrt(25.33e-6 * 1e-9))
QUALITY = math.sqrt(25.33e-6 / 1e-9) / 0.5305


def _resonant(frequency):
    """Gain and continuous phase in degrees of the resonant stand-in's loop."""
    gain = 100 / abs(1 + 1j * frequency / 10) / abs(1 - (frequency / CENTER) ** 2 + 1j * frequency / (QUALITY * CENTER))
    phase = -math.degrees(math.atan(frequency / 10) + math.atan2(frequency / (QUALITY * CENTER), 1 - (frequency / CENTER) ** 2))
    return gain, phase


def _where(function, low, high):
    """Where a falling function of frequency passes zero, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return low


def test_bench_follows_a_sharp_resonance_by_sweeping_it_finer(tmp_path, monkeypatch):
    results, _ = _bench(tmp_path, monkeypatch, "resonant.spice.j2", "resonant.toml", "buffer", _ideal_header())
    crossing = _where(lambda f: _resonant(f)[1] + 180, 1e5, 1e7)
    unity = _where(lambda f: _resonant(f)[0] - 1, 10, 1e5)
    margin = -20 * math.log10(_resonant(crossing)[0])
    assert 10 < margin < 11
    for point in loop.POINTS:
        assert results["buffer"][point].gain_db == pytest.approx(margin, abs=0.02)
        assert results["buffer"][point].phase_deg == pytest.approx(180 + _resonant(unity)[1], abs=0.1)
    assert (tmp_path / "run" / "injection_zero_400.sp").is_file()


def _kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        pytest.fail(f"the kit's model library {library} is missing")
    return f".lib {library} tt\n.option gmin=1e-15\n.temp 27\n.param vdd=1.2 ib=2e-6\n"


def test_unity_gain_frequency_against_hand_calculation(tmp_path, monkeypatch):
    load = 10e-12
    _, figures = _bench(tmp_path, monkeypatch, "transistor.spice.j2", "transistor.toml", "diode", _kit_header(), load=load)

    # the device's own transconductance at the bench's operating point, from a separate op
    point = tmp_path / "point"
    point.mkdir()
    cell = jinja2.Template((CASES / "transistor.spice.j2").read_text()).render(nets=NETS, load=load)
    (point / "op.sp").write_text(f"transconductance\n{_kit_header()}{cell}\nVsupply vdd 0 1.2\n"
                                 "X1 vdd 0 iin ib isq squarer\n.control\nop\n"
                                 "print @m.x1.xdevice.msky130_fd_pr__nfet_01v8_lvt[gm]\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=point, capture_output=True, text=True, timeout=300)
    transconductance = float(re.search(r"\[gm\] = (\S+)", done.stdout)[1])
    assert 5e-6 < transconductance < 1e-4
    assert figures["unity_gain_hz"] == pytest.approx(transconductance / (2 * math.pi * load), rel=0.05)


def test_operating_points_come_from_the_uncut_netlist(tmp_path, monkeypatch):
    _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "buffer", _ideal_header(),
           sense=-1, rin=1e15, first=FIRST, second=SECOND)
    folder = tmp_path / "run"
    assert f".include {(tmp_path / 'cells.spice').resolve()}" in (folder / "operating.sp").read_text()
    assert "cut.spice" not in (folder / "operating.sp").read_text()
    sensed = re.search(r"v\(x1\.y\) = (\S+)", (folder / "operating_zero.txt").read_text())[1]
    injection = (folder / "injection_zero.sp").read_text()
    for name in ("buffer", "middle"):
        assert re.search(rf"^\.nodeset v\(x1\.loop_{name}\) = ", injection, re.M)
    assert float(re.search(r"^\.nodeset v\(x1\.loop_buffer\) = (\S+)", injection, re.M)[1]) == pytest.approx(float(sensed))


def test_bench_fails_on_a_deck_without_the_cell(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(re.sub(r"(?m)^X1 .*$", "", DECK.read_text()))
    (tmp_path / "squarer_nodesets.spice").write_text((DECK.parent / "squarer_nodesets.spice").read_text())
    (tmp_path / "cells.spice").write_text(".subckt squarer vdd vss iin ib isq\nR1 vdd m 1k\n"
                                          "X2 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n")
    (tmp_path / "header.spice").write_text(_ideal_header())
    with pytest.raises(loop.LoopError, match="places no instance of squarer"):
        loop.run(deck, [loop.Loop("inner", "m", "gate")], "squarer", "inner", tmp_path, tmp_path / "header.spice",
                 tmp_path / "cells.spice")


def test_bench_fails_on_a_cell_that_lacks_the_cut_net(tmp_path, monkeypatch):
    with pytest.raises(loop.LoopError, match="has no net"):
        _bench(tmp_path, monkeypatch, "transistor.spice.j2", "ideal.toml", "buffer", _kit_header(), load=1e-12)


def test_bench_fails_on_a_cell_that_lacks_a_net_of_the_nodesets(tmp_path, monkeypatch):
    with pytest.raises(loop.LoopError, match="Nodeset on non-existent node"):
        _bench(tmp_path, monkeypatch, "resonant.spice.j2", "resonant.toml", "buffer", _ideal_header(), nets=NETS[:-1])


@pytest.mark.parametrize("text, says", [
    (" frequency v(x) v(x)\n 1 2 three\n", "not a table of numbers"),
    (" frequency v(x)\n 1 2\n 2 3\n 3 4\n", "has 2 columns"),
    (" frequency v(x) v(x)\n 1 2 3\n", "has 3 columns and 1 rows"),
])
def test_injection_data_refuses_garbled_files(tmp_path, text, says):
    (tmp_path / "one_voltage.txt").write_text(text)
    (tmp_path / "one_current.txt").write_text(" frequency i i\n 1 0 0\n 2 0 0\n 3 0 0\n")
    with pytest.raises(loop.LoopError, match=says):
        loop._injected(tmp_path, ["one"], "zero")


def test_injection_data_must_exist(tmp_path):
    with pytest.raises(loop.LoopError, match="wrote no one_voltage.txt"):
        loop._injected(tmp_path, ["one"], "zero")


# operating points

def _operating(**voltages):
    return "* Intermediate Transient Solution\n" + "".join(f".ic v({node}) = {value}\n" for node, value in voltages.items())


@pytest.mark.parametrize("node", [0.4, 1.39, -0.19, 1.2])
def test_operating_point_inside_the_supplies_is_taken(node):
    loop.check_operating(_operating(vdd=1.2, vss=0, **{"x1.l3": node}), "operating_zero.txt")


@pytest.mark.parametrize("node", [1.41, -0.21, 61968.1])
def test_operating_point_outside_the_supplies_fails(node):
    with pytest.raises(loop.LoopError, match=r"operating_zero.txt holds v\(x1.l3\) = .* outside the supplies"):
        loop.check_operating(_operating(vdd=1.2, vss=0, **{"x1.l3": node}), "operating_zero.txt")


@pytest.mark.parametrize("nodes", [{"x1.a": 1.5, "x1.b": 9.0}, {"x1.b": 9.0, "x1.a": 1.5}])
def test_operating_point_names_the_farthest_node_in_either_order(nodes):
    with pytest.raises(loop.LoopError, match=r"v\(x1.b\) = 9 V.*2 nodes in all"):
        loop.check_operating(_operating(vdd=1.2, vss=0, **nodes), "operating_zero.txt")


@pytest.mark.parametrize("text", [_operating(vss=0, x1=0.5), _operating(vdd=1.2, x1=0.5), "garbled\n"])
def test_operating_point_without_supplies_fails(text):
    with pytest.raises(loop.LoopError, match="gives no voltage for vdd and vss"):
        loop.check_operating(text, "operating_zero.txt")


@pytest.mark.parametrize("line", [".ic v(x1.a) = abc", ".ic v(x1.a) =", ".ic x1.a 0.5"])
def test_operating_point_with_a_garbled_line_fails(line):
    with pytest.raises(loop.LoopError, match="not a node voltage"):
        loop.check_operating(_operating(vdd=1.2, vss=0) + line + "\n", "operating_zero.txt")


def test_bench_fails_without_its_header(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(loop.LoopError, match="does not exist"):
        loop.run(DECK, [loop.Loop("inner", "m", "gate")], "cell", "inner", tmp_path, tmp_path / "none.spice",
                 tmp_path / "cells.spice")


def test_command_fails_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([str(DECK), str(ROOT / "benches" / "loop.toml"), "--cell", "squarer", "--named", "common"]) == 1
    assert "is not set" in capsys.readouterr().err
