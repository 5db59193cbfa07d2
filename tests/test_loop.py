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

def _measured(sending, forward, reverse, receiving):
    """The four matrices of the 2n runs on a 2n-port, from its nodal equations: one column a run, the voltage beyond
    each cut and the current through it, with 1 V in one series source or 1 A into one sending side."""
    sending, forward, reverse, receiving = (np.atleast_2d(np.asarray(block, dtype=complex))
                                            for block in (sending, forward, reverse, receiving))
    count = len(sending)
    unit, zero = np.eye(count), np.zeros((count, count))
    # unknowns v_P, v_Q and the current j from P to Q through each series source
    system = np.block([[sending, forward, unit], [reverse, receiving, -unit], [unit, -unit, zero]])
    by_voltage = np.linalg.solve(system, np.vstack([zero, zero, unit]))
    by_current = np.linalg.solve(system, np.vstack([unit, zero, zero]))
    return (by_voltage[count:2 * count], by_voltage[2 * count:], by_current[count:2 * count], by_current[2 * count:])


def _random_blocks(count, seed):
    generator = np.random.default_rng(seed)
    return [generator.normal(size=(count, count)) + 1j * generator.normal(size=(count, count)) + 3 * np.eye(count)
            for _ in range(4)]


def test_return_ratio_of_a_unilateral_cut():
    driver, transfer, load = 1e-5, 1e-2, 1e-5
    sensed, _, _, through = _measured(driver, transfer, 0.0, load)
    ratio = loop.return_ratio(sensed[0, 0], through[0, 0])
    assert ratio == pytest.approx(transfer / (driver + load), rel=1e-9)


def test_return_ratio_of_a_bilateral_cut_has_the_closed_loop_zeros():
    y11, y12, y21, y22 = 2e-5 + 1e-6j, 3e-3, -4e-6, 1e-5 + 2e-6j
    sensed, _, _, through = _measured(y11, y12, y21, y22)
    ratio = loop.return_ratio(sensed[0, 0], through[0, 0])
    assert 1 + ratio == pytest.approx((y11 + y12 + y21 + y22) / (y11 + y22 + 2 * y21), rel=1e-9)


# the matrix cut

@pytest.mark.parametrize("seed", range(5))
def test_matrix_cut_of_one_wire_is_tians_ratio(seed):
    measured = _measured(*_random_blocks(1, seed))
    matrix = loop.return_matrix(np.ones(1), *(part[None] for part in measured))
    sensed, _, _, through = measured
    assert matrix[0, 0, 0] == pytest.approx(loop.return_ratio(sensed[0, 0], through[0, 0]), rel=1e-9)


@pytest.mark.parametrize("count, seed", [(2, 0), (2, 1), (3, 2)])
def test_matrix_cut_recovers_b_inverse_f(count, seed):
    sending, forward, reverse, receiving = _random_blocks(count, seed)
    matrix = loop.return_matrix(np.ones(1), *(part[None] for part in _measured(sending, forward, reverse, receiving)))[0]
    base = sending + receiving + reverse + reverse.T
    feedback = forward - reverse.T
    assert np.allclose(matrix, np.linalg.solve(base, feedback), rtol=1e-9, atol=1e-12)
    # det(I + L) = det A / det B, so that its zeros are the closed loop's
    total = sending + forward + reverse + receiving
    assert np.linalg.det(np.eye(count) + matrix) == pytest.approx(np.linalg.det(total) / np.linalg.det(base), rel=1e-9)


def test_matrix_cut_reads_no_gain_in_a_reciprocal_network():
    # conductances from each sending side to ground and to the other wire's receiving side, and between the two
    # receiving sides, so that Yqp is not symmetric although the whole network is
    nodal = np.zeros((4, 4))
    for first, second, conductance in [(0, 3, 2e-3), (1, 2, 5e-4), (2, 3, 1e-3), (0, 2, 1e-4)]:
        nodal[first, first] += conductance
        nodal[second, second] += conductance
        nodal[first, second] -= conductance
        nodal[second, first] -= conductance
    nodal += np.diag([1e-3, 2e-3, 3e-4, 4e-4])
    reverse = nodal[2:, :2]
    assert not np.allclose(reverse, reverse.T)
    measured = _measured(nodal[:2, :2], nodal[:2, 2:], reverse, nodal[2:, 2:])
    matrix = loop.return_matrix(np.ones(1), *(part[None] for part in measured))[0]
    assert np.abs(matrix).max() < 1e-9


def test_matrix_cut_of_a_unilateral_loop_is_the_forward_gain_over_the_loads():
    sending = np.diag([1e-4, 2e-4])
    receiving = np.diag([1e-6, 3e-6])
    forward = np.array([[2e-2, 5e-3], [-4e-3, 1e-2]])
    measured = _measured(sending, forward, np.zeros((2, 2)), receiving)
    matrix = loop.return_matrix(np.ones(1), *(part[None] for part in measured))[0]
    assert np.allclose(matrix, np.linalg.solve(sending + receiving, forward), rtol=1e-9)


@pytest.mark.parametrize("condition, fails", [(0.9e8, False), (1.1e8, True)])
def test_matrix_cut_just_either_side_of_a_singular_injection(condition, fails):
    sensed_by_current = np.diag([1.0, 1 / condition]).astype(complex)[None]
    others = [np.eye(2, dtype=complex)[None] * value for value in (-0.5, 0.1, 0.2)]
    arguments = (np.array([1e3]), others[0], others[1], sensed_by_current, others[2])
    if fails:
        with pytest.raises(loop.LoopError, match="singular at 1000 Hz"):
            loop.return_matrix(*arguments)
    else:
        loop.return_matrix(*arguments)


# eigen-loci and encirclements

MIX = np.array([[1.0, 0.5], [-0.3, 1.0]])


def _mixed(*modes):
    """The matrices of modes mixed by a constant matrix, whose eigenvalues are the modes."""
    return MIX @ (np.eye(2)[None] * np.stack(modes, axis=-1)[:, None, :]) @ np.linalg.inv(MIX)


def test_loci_follow_eigenvalues_whose_sizes_cross():
    first = _two_pole(FREQUENCY, 1000, 1e3, 1e6)
    second = _two_pole(FREQUENCY, 100, 2e4, 5e5)
    assert abs(first[0]) > abs(second[0]) and abs(first[240]) < abs(second[240])
    tracked = loop.loci(_mixed(first, second))
    assert np.allclose(tracked[:, 0], first, rtol=1e-6)
    assert np.allclose(tracked[:, 1], second, rtol=1e-6)


@pytest.mark.parametrize("modes, each, least", [
    ([(1000, 1e3, 1e6), (100, 2e4, 5e5)], [51.90, 29.24], 29.24),
    ([(100, 2e4, 5e5), (1000, 1e3, 1e6)], [51.90, 29.24], 29.24),
    ([(1000, 1e3, 1e6), (100, 3e3, 1e6)], [51.90, 74.52], 51.90),
])
def test_judge_reads_the_margins_of_each_mode_and_the_least(modes, each, least):
    reading = loop.judge(FREQUENCY, _mixed(*(_two_pole(FREQUENCY, *mode) for mode in modes)))
    assert [locus.phase_deg for locus in reading.loci] == pytest.approx(each, abs=0.05)
    assert reading.phase_deg == pytest.approx(least, abs=0.05)
    assert reading.unity_hz == pytest.approx(_two_pole_margin(1000, 1e3, 1e6)[1], rel=0.01)
    assert reading.encirclements == 0


def test_encirclements_of_a_stable_loop_are_none():
    assert loop.encirclements(FREQUENCY, 1 + _two_pole(FREQUENCY, 1000, 1e3, 1e6)) == 0


def test_encirclements_count_an_unstable_pair_twice():
    # 1 + 20 / (1 + s / p)^3 has a pair of zeros at p (20^(1/3) e^(+-j pi/3) - 1), in the right half plane
    s = 1j * FREQUENCY
    assert loop.encirclements(FREQUENCY, 1 + 20 / (1 + s / 1e5) ** 3) == 2


def test_encirclements_count_positive_feedback_at_dc_once():
    assert loop.encirclements(FREQUENCY, 1 - _two_pole(FREQUENCY, 1000, 1e3, 1e6)) == 1


def test_encirclements_of_a_matrix_add_over_its_modes():
    s = 1j * FREQUENCY
    matrices = _mixed(_two_pole(FREQUENCY, 1000, 1e3, 1e6), 20 / (1 + s / 1e5) ** 3)
    reading = loop.judge(FREQUENCY, matrices)
    assert reading.encirclements == 2
    assert reading.loci[0].phase_deg == pytest.approx(51.90, abs=0.05)
    assert reading.loci[1].phase_deg < 0
    assert reading.loci[1].gain_db == pytest.approx(20 * math.log10(8 / 20), abs=0.05)


@pytest.mark.parametrize("top, fails", [(0.099, False), (0.101, True)])
def test_encirclements_just_either_side_of_the_top_limit(top, fails):
    determinant = 1 + _two_pole(FREQUENCY, 1000, 1e3, 1e6)
    determinant[-1] = 1 + top * np.exp(1j * math.radians(20))
    if fails:
        with pytest.raises(loop.LoopError, match="not within 0.1 of 1"):
            loop.encirclements(FREQUENCY, determinant)
    else:
        assert loop.encirclements(FREQUENCY, determinant) == 0


@pytest.mark.parametrize("angle, fails", [(44, False), (46, True)])
def test_encirclements_just_either_side_of_the_bottom_limit(angle, fails):
    # a determinant that turns from the given angle at the bottom to 1 at the top
    determinant = np.linspace(100, 1, len(FREQUENCY)) * np.exp(1j * np.radians(angle) * np.linspace(1, 0, len(FREQUENCY)))
    if fails:
        with pytest.raises(loop.LoopError, match="off the real axis"):
            loop.encirclements(FREQUENCY, determinant)
    else:
        assert loop.encirclements(FREQUENCY, determinant) == 0


@pytest.mark.parametrize("step, fails", [(89, False), (91, True)])
def test_encirclements_just_either_side_of_the_step_limit(step, fails):
    # a phase that jumps by step at 10 kHz and returns to 0 in small steps by the top
    index = np.arange(len(FREQUENCY))
    jump = int(np.searchsorted(FREQUENCY, 1e4))
    phase = np.where(index < jump, 0.0, step * (len(FREQUENCY) - 1 - index) / (len(FREQUENCY) - 1 - jump))
    determinant = np.linspace(10, 1, len(FREQUENCY)) * np.exp(1j * np.radians(phase))
    if fails:
        with pytest.raises(loop.LoopError, match="moves by 91 degrees between 9441 Hz and 1e\\+04 Hz, too far"):
            loop.encirclements(FREQUENCY, determinant)
    else:
        assert loop.encirclements(FREQUENCY, determinant) == 0


@pytest.mark.parametrize("first, second", [(1.5e4, 1.5e5), (1.5e5, 1.5e4)])
def test_loop_band_spans_the_coarse_steps_of_every_locus_in_either_order(first, second):
    def stepped(mode, at):
        return _two_pole(FREQUENCY, *mode) * np.where(FREQUENCY > at, np.exp(-1j * np.radians(25)), 1)

    low, high = loop.loop_band(FREQUENCY, _mixed(stepped((1000, 1e3, 1e6), first), stepped((100, 3e3, 1e6), second)))
    assert low < 1.5e4 < 1.5e5 < high and high / low < 12


@pytest.mark.parametrize("largest, negligible", [(0.099, True), (0.101, False)])
def test_a_locus_just_either_side_of_negligible(largest, negligible):
    small = largest * _two_pole(FREQUENCY, 1, 1e3, 1e6)
    reading = loop.judge(FREQUENCY, _mixed(_two_pole(FREQUENCY, 1000, 1e3, 1e6), small))
    assert reading.loci[1].phase_deg == 180
    expected = -20 * math.log10(largest) if negligible else loop.margins(FREQUENCY, small).gain_db
    assert reading.loci[1].gain_db == pytest.approx(expected, abs=1e-3)


def test_a_zero_eigenvalue_is_a_negligible_locus():
    # exactly zero on the diagonal, and rounding noise once mixed
    modes = _two_pole(FREQUENCY, 1000, 1e3, 1e6), np.zeros(len(FREQUENCY))
    reading = loop.judge(FREQUENCY, np.eye(2)[None] * np.stack(modes, axis=-1)[:, None, :])
    assert reading.loci[1].gain_db == math.inf and reading.phase_deg == pytest.approx(51.90, abs=0.05)
    reading = loop.judge(FREQUENCY, _mixed(*modes))
    assert reading.loci[1].gain_db > 200 and reading.phase_deg == pytest.approx(51.90, abs=0.05)


@pytest.mark.parametrize("matrices", [
    np.ones((len(FREQUENCY), 2, 3)),
    np.ones((len(FREQUENCY) - 1, 2, 2)),
    np.where(FREQUENCY > 1e5, np.inf, 1.0)[:, None, None] * np.ones((1, 2, 2)),
])
def test_judge_refuses_garbled_matrices(matrices):
    with pytest.raises(loop.LoopError):
        loop.judge(FREQUENCY, matrices)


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

def _reading(phase, gain, unity, encirclements=0):
    return loop.Reading([loop.Margins(phase, gain, unity)], encirclements)


@pytest.mark.parametrize("first, second", [(50.0, 30.0), (30.0, 50.0)])
def test_report_takes_the_least_over_loops_and_points_in_either_order(first, second):
    results = {
        "one": {-3: _reading(first, 20.0, 1e5), 0: _reading(70.0, 15.0, 2e5), 3: _reading(80.0, 25.0, 3e5)},
        "two": {-3: _reading(90.0, 12.0, 1e6), 0: _reading(second, 30.0, 2e6), 3: _reading(60.0, 40.0, 3e6)},
    }
    figures = dict(re.findall(r"^(\w+) = (\S+)$", loop.report(results, "two"), re.M))
    assert float(figures["phase_margin_deg"]) == 30.0
    assert float(figures["gain_margin_db"]) == 12.0
    assert float(figures["unity_gain_hz"]) == 2e6
    assert float(figures["phase_margin_one_deg"]) == first and float(figures["phase_margin_two_deg"]) == second


@pytest.mark.parametrize("loci, phase, gain", [
    ([loop.Margins(60.0, 9.0, 1e5), loop.Margins(40.0, 14.0, 3e5)], 40.0, 9.0),
    ([loop.Margins(40.0, 14.0, 1e5), loop.Margins(60.0, 9.0, 3e5)], 40.0, 9.0),
])
def test_report_takes_the_least_over_eigen_loci_in_either_order(loci, phase, gain):
    results = {"pair": {point: loop.Reading(loci, 0) for point in loop.POINTS}}
    figures = dict(re.findall(r"^(\w+) = (\S+)$", loop.report(results, "pair"), re.M))
    assert float(figures["phase_margin_pair_deg"]) == phase and float(figures["gain_margin_pair_db"]) == gain
    assert float(figures["phase_margin_deg"]) == phase and float(figures["gain_margin_db"]) == gain
    assert float(figures["unity_gain_hz"]) == 1e5


@pytest.mark.parametrize("first, second, greatest", [(0, 2, 2), (2, 0, 2), (-2, 1, 2), (1, -2, 2)])
def test_report_takes_the_most_encirclements_in_either_order(first, second, greatest):
    results = {
        "one": {-3: _reading(60.0, 20.0, 1e5), 0: _reading(60.0, 20.0, 1e5, first), 3: _reading(60.0, 20.0, 1e5)},
        "two": {-3: _reading(60.0, 20.0, 1e5, second), 0: _reading(60.0, 20.0, 1e5), 3: _reading(60.0, 20.0, 1e5)},
    }
    figures = dict(re.findall(r"^(\w+) = (\S+)$", loop.report(results, "one"), re.M))
    assert int(figures["nyquist_encirclements"]) == greatest


def test_report_refuses_a_named_loop_without_a_crossing():
    results = {"one": {point: _reading(180.0, 40.0, math.nan) for point in loop.POINTS}}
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
X4 m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
C0 m vss 1f
.ends
"""


def _loop(name, *wires):
    """A loop of wires given as (net, side, [(kind, moves, {terminal: net or ("not", net)})])."""
    built = []
    for net, side, devices in wires:
        selectors = []
        for kind, moves, nets in devices:
            device = loop.Device(kind, moves)
            for terminal, other in nets.items():
                if isinstance(other, tuple):
                    device.off[terminal] = other[1]
                else:
                    device.on[terminal] = other
            selectors.append(device)
        built.append(loop.Wire(net, side, selectors))
    return loop.Loop(name, built)


def test_cut_moves_the_chosen_terminals_and_adds_the_sources():
    text = loop.cut(NETLIST, "cell", [_loop("inner", ("m", "receiving", [("nfet_03v3_nvt", "gate", {})]))])
    assert "X2 y loop_inner vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=1" in text
    assert "X1 y m vdd vdd" in text and "X4 m m vdd vdd" in text
    assert "X0 m a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1 l=1" in text
    assert "X3 m y vss" in text and "C0 m vss 1f" in text
    assert text.index("Vloop_inner m loop_inner dc 0 ac 0") < text.index(".ends")
    assert "Iloop_inner 0 m dc 0 ac 0" in text


def test_cut_picks_devices_by_the_nets_of_their_other_terminals():
    # the pfet_01v8_lvt whose gate is on m and whose drain is not m: X1, and not the diode X4
    text = loop.cut(NETLIST, "cell", [_loop("inner", ("m", "receiving", [("pfet_01v8_lvt", "gate", {"drain": ("not", "m")})]))])
    assert "X1 y loop_inner vdd vdd" in text and "X4 m m vdd vdd" in text
    text = loop.cut(NETLIST, "cell", [_loop("inner", ("m", "receiving", [("pfet_01v8_lvt", "gate", {"drain": "m"})]))])
    assert "X1 y m vdd vdd" in text and "X4 m loop_inner vdd vdd" in text


def test_cut_of_the_sending_side_moves_a_driver_of_two_devices():
    # the pfet and the nfet whose drains are on y drive it together, so both are moved
    wire = ("y", "sending", [("pfet_01v8_lvt", "drain", {"gate": "m"}), ("nfet_03v3_nvt", "drain", {"gate": "m"})])
    text = loop.cut(NETLIST, "cell", [_loop("out", wire)])
    assert "X1 loop_out m vdd vdd" in text and "X2 loop_out m vss vss" in text
    assert "X3 m y vss" in text
    assert "Vloop_out loop_out y dc 0 ac 0" in text and "Iloop_out 0 loop_out dc 0 ac 0" in text


def test_cut_numbers_the_wires_of_a_loop_of_two():
    first = ("m", "receiving", [("pfet_01v8_lvt", "gate", {"drain": "y"})])
    second = ("a", "receiving", [("nfet_01v8_lvt", "gate", {})])
    cut = _loop("pair", first, second)
    assert cut.tags() == ["pair_1", "pair_2"]
    text = loop.cut(NETLIST, "cell", [cut])
    assert "X1 y loop_pair_1 vdd vdd" in text and "X0 m loop_pair_2 vss vss" in text
    assert "Vloop_pair_1 m loop_pair_1 dc 0 ac 0" in text and "Vloop_pair_2 a loop_pair_2 dc 0 ac 0" in text


@pytest.mark.parametrize("cut, says", [
    (_loop("inner", ("missing", "receiving", [("nfet_01v8_lvt", "gate", {})])), "loop inner: subcircuit cell has no net missing$"),
    (_loop("inner", ("a", "receiving", [("nfet_01v8_lvt", "drain", {})])),
     "loop inner: subcircuit cell has no nfet_01v8_lvt with its drain on a$"),
    (_loop("inner", ("m", "receiving", [("pfet_01v8", "gate", {})])), "no pfet_01v8 with its gate on m$"),
    (_loop("inner", ("a", "receiving", [("nfet_01v8_lvt", "gate", {"drain": "y"})])),
     "loop inner: subcircuit cell has no nfet_01v8_lvt with its gate on a and its drain on y$"),
    (_loop("inner", ("m", "receiving", [("pfet_01v8_lvt", "gate", {"drain": ("not", "y"), "source": "vss"})])),
     "no pfet_01v8_lvt with its gate on m and its source on vss and its drain not on y$"),
    (_loop("pair", ("m", "receiving", [("pfet_01v8_lvt", "gate", {})]), ("a", "receiving", [("pfet_01v8_lvt", "gate", {})])),
     "loop pair at a: subcircuit cell has no pfet_01v8_lvt with its gate on a$"),
])
def test_cut_names_the_kind_and_connectivity_that_match_nothing(cut, says):
    with pytest.raises(loop.LoopError, match=says):
        loop.cut(NETLIST, "cell", [cut])


def test_cut_refuses_a_terminal_moved_by_two_wires():
    first = _loop("one", ("m", "receiving", [("pfet_01v8_lvt", "gate", {"drain": "y"})]))
    second = _loop("two", ("m", "receiving", [("pfet_01v8_lvt", "gate", {})]))
    with pytest.raises(loop.LoopError, match="the gate of X1 is moved by both wire one and wire two"):
        loop.cut(NETLIST, "cell", [first, second])


def test_cut_names_a_net_that_wire_resistance_has_split():
    split = NETLIST.replace("X1 y m vdd", "X1 y m__1 vdd").replace("X2 y m vss", "X2 y m__2 vss")
    split = split.replace("X0 m a", "X0 m__0 a").replace("X3 m y", "X3 m__0 y").replace("C0 m vss", "C0 m__0 vss")
    split = split.replace("X4 m m vdd", "X4 m__3 m__3 vdd")
    with pytest.raises(loop.LoopError, match="split into m__0"):
        loop.cut(split, "cell", [_loop("inner", ("m", "receiving", [("pfet_01v8_lvt", "gate", {})]))])


@pytest.mark.parametrize("text", [NETLIST.replace(".ends\n", ""), NETLIST.replace("cell", "other"), NETLIST + NETLIST])
def test_cut_refuses_a_damaged_netlist(text):
    with pytest.raises(loop.LoopError):
        loop.cut(text, "cell", [_loop("inner", ("m", "receiving", [("pfet_01v8_lvt", "gate", {})]))])


# the loop table

WIRE = "[[loop.wire]]\nnet = 'n'\nside = 'receiving'\ndevices = [{ kind = 'nfet_01v8_lvt', moves = 'gate' }]\n"


@pytest.mark.parametrize("text, says", [
    ("", "no \\[\\[loop\\]\\]"),
    ("[[loop]\nname = 'a'", "not readable"),
    ("[[loop]]\nname = 'A'\n" + WIRE, "must be a lower-case word"),
    ("[[loop]]\nname = 'a'\n" + WIRE + "[[loop]]\nname = 'a'\n" + WIRE, "given twice"),
    ("[[loop]]\nname = 'a'\nwidth = 2\n" + WIRE, "unknown keys \\['width'\\]"),
    ("[[loop]]\nname = 'a'\n", "needs from 1 to 4 \\[\\[loop.wire\\]\\], not 0"),
    ("[[loop]]\nname = 'a'\n" + WIRE * 5, "needs from 1 to 4 \\[\\[loop.wire\\]\\], not 5"),
    ("[[loop]]\nname = 'a'\nwire = 'n'\n", "needs from 1 to 4 \\[\\[loop.wire\\]\\], not 0"),
    ("[[loop]]\nname = 'a'\nwire = ['n']\n", "a wire must be a table"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("devices = [{ kind = 'nfet_01v8_lvt', moves = 'gate' }]", "devices = ['x']"),
     "a device must be a table"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("net = 'n'\n", ""), "needs the net it is cut at"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'receiving'", "'both'"), "side 'both' is neither receiving nor sending"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("side = 'receiving'\n", ""), "side None"),
    ("[[loop]]\nname = 'a'\n" + WIRE + "terminal = 'gate'\n", "unknown wire keys \\['terminal'\\]"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("devices = [{ kind = 'nfet_01v8_lvt', moves = 'gate' }]", "devices = []"),
     "no devices are given"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'gate' }", "'collector' }"), "moves 'collector' is none of"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'nfet_01v8_lvt'", "'res_xhigh_po'"), "kind 'res_xhigh_po' is not a kit transistor"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'gate' }", "'gate', gate = 'n' }"), "the moved gate lies on the wire's net"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'gate' }", "'gate', drain = { is = 'y' } }"), "drain = .* is neither a net"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'gate' }", "'gate', drain = 3 }"), "drain = 3 is neither a net"),
    ("[[loop]]\nname = 'a'\n" + WIRE.replace("'gate' }", "'gate', width = 3 }"), "unknown device keys \\['width'\\]"),
    ("[[loop]]\nname = 'a'\n" + WIRE * 2 + "[[loop]]\nname = 'a_2'\n" + WIRE, "the wire name a_2 belongs to two loops"),
])
def test_loop_table_refuses_bad_entries(tmp_path, text, says):
    path = tmp_path / "loops.toml"
    path.write_text(text)
    with pytest.raises(loop.LoopError, match=says):
        loop.read_loops(path)


def test_loop_table_reads_connectivity_both_ways(tmp_path):
    path = tmp_path / "loops.toml"
    path.write_text("[[loop]]\nname = 'a'\n" + WIRE.replace("'gate' }", "'gate', drain = 'y', source = { not = 'vss' } }"))
    (entry,) = loop.read_loops(path)
    (device,) = entry.wires[0].devices
    assert (device.kind, device.moves, device.on, device.off) == ("nfet_01v8_lvt", "gate", {"drain": "y"}, {"source": "vss"})


def test_loop_table_takes_four_wires(tmp_path):
    path = tmp_path / "loops.toml"
    path.write_text("[[loop]]\nname = 'a'\n" + WIRE * 4)
    (entry,) = loop.read_loops(path)
    assert entry.tags() == ["a_1", "a_2", "a_3", "a_4"]


def test_loop_table_must_exist(tmp_path):
    with pytest.raises(loop.LoopError, match="does not exist"):
        loop.read_loops(tmp_path / "none.toml")


def test_squarer_loop_table_cuts_the_squarer():
    loops = loop.read_loops(ROOT / "benches" / "loop.toml")
    design = design_file.load(ROOT / "design" / "squarer.toml")
    text = netlist.render(design, ROOT / "templates" / "squarer.spice.j2")
    cut = loop.cut(text, "squarer", loops)
    assert [entry.name for entry in loops] == ["differential", "gate_common", "drain_common", "output"]

    # the differential loop on both drive wires, the others on one path each: a driver's input or its output
    terminals = {"drain": 1, "gate": 2}
    expected = {
        "loop_differential_1": ("drain", {"XPU1", "XND1"}),
        "loop_differential_2": ("drain", {"XPU2", "XND2"}),
        "loop_gate_common": ("gate", {"XNCA"}),
        "loop_drain_common": ("drain", {"XPUP", "XNPR"}),
        "loop_output": ("drain", {"XPUO", "XNOB"}),
    }
    for wire, (terminal, devices) in expected.items():
        moved = {re.sub(r"_\d+_\d+$", "", line.split()[0]) for line in cut.splitlines()
                 if line.startswith("X") and wire in line.split()}
        assert moved == devices, wire
        for line in cut.splitlines():
            words = line.split()
            if line.startswith("X") and wire in words:
                assert words[terminals[terminal]] == wire, line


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


def _capacitance(resistance, pole):
    return 1 / (2 * math.pi * resistance * pole)


FIRST = _capacitance(100e3, 1e3)
SECOND = _capacitance(10e3, 1e6)


def test_bench_measures_an_ideal_two_pole_loop(tmp_path, monkeypatch):
    results, figures = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "buffer", _ideal_header(),
                              sense=-1, rin=1e15, first=FIRST, second=SECOND)
    margin, unity = _two_pole_margin(1000, 1e3, 1e6)
    for name in ("buffer", "middle", "driver"):
        for point in loop.POINTS:
            assert results[name][point].phase_deg == pytest.approx(margin, abs=0.5)
            assert results[name][point].encirclements == 0
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["nyquist_encirclements"] == 0


def test_bench_measures_a_loaded_cut(tmp_path, monkeypatch):
    # the second stage's 100 kohm input halves the first stage's load and doubles its pole
    results, figures = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "middle", _ideal_header(),
                              sense=-1, rin=100e3, first=FIRST, second=SECOND)
    margin, unity = _two_pole_margin(500, 2e3, 1e6)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    for name in ("middle", "buffer", "driver"):
        assert results[name][0].unity_hz == pytest.approx(unity, rel=0.01)


@pytest.mark.parametrize("rin", [1e15, 100e3])
def test_both_sides_of_a_cut_read_the_same_margin(tmp_path, monkeypatch, rin):
    # net a cut at the second transconductor's gate, which receives the signal, and at the first one's drain, which
    # sends it; a sending cut with its sources placed as for a receiving one reads about -1/2 instead
    results, _ = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "middle", _ideal_header(),
                        sense=-1, rin=rin, first=FIRST, second=SECOND)
    for point in loop.POINTS:
        receiving, sending = results["middle"][point].loci[0], results["driver"][point].loci[0]
        assert sending.phase_deg == pytest.approx(receiving.phase_deg, abs=0.01)
        assert sending.gain_db == pytest.approx(receiving.gain_db, abs=0.01)
        assert sending.unity_hz == pytest.approx(receiving.unity_hz, rel=1e-4)


def test_bench_fails_the_same_loop_with_its_sense_swapped(tmp_path, monkeypatch):
    _, figures = _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "buffer", _ideal_header(),
                        sense=1, rin=1e15, first=FIRST, second=SECOND)
    assert figures["phase_margin_deg"] < limit("phase_margin", "min")
    assert figures["gain_margin_db"] < limit("gain_margin", "min")
    assert figures["nyquist_encirclements"] == 1


# two wires

# the case of the design review, finding 18: a two-pole loop of dc gain 2000 with 23.7 degrees of margin
PAIR = (2000, 2840, 1e6)
PAIR_FIRST = _capacitance(100e3, PAIR[1])
PAIR_SECOND = _capacitance(10e3, PAIR[2])


def _half_cut_margin():
    """The phase margin that a cut of one wire reads with the other closed, from (L/2) / (1 + L/2)."""
    def reading(frequency):
        half = _two_pole(frequency, *PAIR) / 2
        return half / (1 + half)

    frequency = np.logspace(3, 8, 5001)
    peak = frequency[np.abs(reading(frequency)).argmax()]
    falling = _where(lambda f: abs(reading(f)) - 1, peak, 1e9)
    return 180 + math.degrees(np.angle(reading(falling)))


@pytest.mark.parametrize("table", ["twopath.toml", "twopath_sending.toml"])
def test_matrix_cut_reads_a_loop_on_two_parallel_wires(tmp_path, monkeypatch, table):
    results, figures = _bench(tmp_path, monkeypatch, "twopath.spice.j2", table, "pair", _ideal_header(),
                              first=PAIR_FIRST, second=PAIR_SECOND)
    margin, unity = _two_pole_margin(*PAIR)
    assert margin == pytest.approx(23.7, abs=0.05)
    for point in loop.POINTS:
        reading = results["pair"][point]
        assert reading.loci[0].phase_deg == pytest.approx(margin, abs=1)
        # the other eigenvalue is zero, as the two wires carry the same signal
        assert reading.loci[1].gain_db > 100
        assert reading.encirclements == 0
    assert figures["phase_margin_pair_deg"] == pytest.approx(margin, abs=1)
    assert figures["phase_margin_pair_deg"] < limit("phase_margin", "min")
    assert figures["unity_gain_hz"] == pytest.approx(unity, rel=0.01)


def test_cut_of_one_of_two_parallel_wires_reads_a_false_margin(tmp_path, monkeypatch):
    # with y2 closed the cut of y1 reads (L/2) / (1 + L/2), which passes a loop that the matrix cut fails
    results, figures = _bench(tmp_path, monkeypatch, "twopath.spice.j2", "twopath_single.toml", "left", _ideal_header(),
                              first=PAIR_FIRST, second=PAIR_SECOND)
    predicted = _half_cut_margin()
    assert predicted == pytest.approx(49.8, abs=0.05)
    # the phase moves 10 degrees a step at this crossing, and the sweep's linear interpolation reads 0.4 degrees high
    for point in loop.POINTS:
        assert results["left"][point].phase_deg == pytest.approx(predicted, abs=0.5)
    assert figures["phase_margin_deg"] > limit("phase_margin", "min") > _two_pole_margin(*PAIR)[0]


def _stages(gain, first, second):
    return [(math.sqrt(gain), first), (math.sqrt(gain), second)]


def _mixed_values(*modes):
    return {"modes": modes, "mix": MIX.tolist(), "unmix": np.linalg.inv(MIX).tolist()}


@pytest.mark.parametrize("second, each", [((100, 2e4, 5e5), [51.90, 29.24]), ((100, 3e3, 1e6), [51.90, 74.52])])
def test_matrix_cut_reads_two_mixed_loops_at_their_own_margins(tmp_path, monkeypatch, second, each):
    results, figures = _bench(tmp_path, monkeypatch, "mixed.spice.j2", "mixed.toml", "mixed", _ideal_header(),
                              **_mixed_values(_stages(1000, 1e3, 1e6), _stages(*second)))
    for point in loop.POINTS:
        assert [locus.phase_deg for locus in results["mixed"][point].loci] == pytest.approx(each, abs=0.5)
    assert figures["phase_margin_mixed_deg"] == pytest.approx(min(each), abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(_two_pole_margin(1000, 1e3, 1e6)[1], rel=0.01)
    assert figures["nyquist_encirclements"] == 0


def test_matrix_cut_counts_the_encirclements_of_an_unstable_mode(tmp_path, monkeypatch):
    # the second mode, 20 / (1 + s / p)^3, closes with a pair of poles in the right half plane
    unstable = [(20 ** (1 / 3), 1e5)] * 3
    results, figures = _bench(tmp_path, monkeypatch, "mixed.spice.j2", "mixed.toml", "mixed", _ideal_header(),
                              **_mixed_values(_stages(1000, 1e3, 1e6), unstable))
    for point in loop.POINTS:
        reading = results["mixed"][point]
        assert reading.encirclements == 2
        assert reading.loci[0].phase_deg == pytest.approx(51.90, abs=0.5)
        assert reading.loci[1].gain_db == pytest.approx(20 * math.log10(8 / 20), abs=0.1)
    assert figures["nyquist_encirclements"] == 2
    assert figures["phase_margin_deg"] < 0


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
    for name in ("buffer", "middle", "driver"):
        assert re.search(rf"^\.nodeset v\(x1\.loop_{name}\) = ", injection, re.M)
    assert float(re.search(r"^\.nodeset v\(x1\.loop_buffer\) = (\S+)", injection, re.M)[1]) == pytest.approx(float(sensed))


def test_bench_probes_the_receiving_side_of_each_cut(tmp_path, monkeypatch):
    _bench(tmp_path, monkeypatch, "ideal.spice.j2", "ideal.toml", "buffer", _ideal_header(),
           sense=-1, rin=1e15, first=FIRST, second=SECOND)
    injection = (tmp_path / "run" / "injection_zero.sp").read_text()
    assert "set wires = ( buffer middle driver )" in injection
    assert ("set probes = ( v(x1.loop_buffer) i(v.x1.vloop_buffer) v(x1.loop_middle) i(v.x1.vloop_middle) "
            "v(x1.a) i(v.x1.vloop_driver) )") in injection


def _inner_loop(net="m"):
    return loop.Loop("inner", [loop.Wire(net, "receiving", [loop.Device("nfet_01v8_lvt", "gate")])])


def test_bench_fails_on_a_deck_without_the_cell(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(re.sub(r"(?m)^X1 .*$", "", DECK.read_text()))
    (tmp_path / "squarer_nodesets.spice").write_text((DECK.parent / "squarer_nodesets.spice").read_text())
    (tmp_path / "cells.spice").write_text(".subckt squarer vdd vss iin ib isq\nR1 vdd m 1k\n"
                                          "X2 m m vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n")
    (tmp_path / "header.spice").write_text(_ideal_header())
    with pytest.raises(loop.LoopError, match="places no instance of squarer"):
        loop.run(deck, [_inner_loop()], "squarer", "inner", tmp_path, tmp_path / "header.spice",
                 tmp_path / "cells.spice")


def test_bench_fails_on_a_cell_that_lacks_the_cut_net(tmp_path, monkeypatch):
    # the squarer has a net y, which the stand-in would otherwise carry among the nets of the nodesets
    with pytest.raises(loop.LoopError, match="has no net y"):
        _bench(tmp_path, monkeypatch, "transistor.spice.j2", "ideal.toml", "buffer", _kit_header(),
               nets=[net for net in NETS if net != "y"], load=1e-12)


def test_bench_fails_on_a_cell_that_lacks_a_net_of_the_nodesets(tmp_path, monkeypatch):
    with pytest.raises(loop.LoopError, match="Nodeset on non-existent node"):
        _bench(tmp_path, monkeypatch, "resonant.spice.j2", "resonant.toml", "buffer", _ideal_header(), nets=NETS[:-1])


PROBES = ["v(x1.loop_one)", "i(v.x1.vloop_one)"]
HEADER = " frequency v(x1.loop_one) v(x1.loop_one) i(v.x1.vloop_one) i(v.x1.vloop_one)\n"
ROWS = " 1 0.1 0 0.2 0\n 2 0.1 0 0.2 0\n 3 0.1 0 0.2 0\n"


def test_injection_data_is_read_by_probe(tmp_path):
    (tmp_path / "one_voltage.txt").write_text(HEADER + ROWS)
    (tmp_path / "one_current.txt").write_text(HEADER + ROWS.replace("0.1 0 0.2 0", "0.3 0.4 0.5 0.6"))
    found = loop._injected(tmp_path, ["one"], PROBES, "zero")
    frequency, by_voltage, by_current = found["one"]
    assert list(frequency) == [1, 2, 3]
    assert by_voltage[0].tolist() == [0.1, 0.2] and by_current[0].tolist() == [0.3 + 0.4j, 0.5 + 0.6j]
    assert (tmp_path / "one_voltage_zero.txt").is_file() and not (tmp_path / "one_voltage.txt").exists()


@pytest.mark.parametrize("text, says", [
    (HEADER + " 1 2 three 0 0\n 2 0 0 0 0\n 3 0 0 0 0\n", "not a table of numbers"),
    (HEADER + " 1 2 3 4 5\n 2 3 4 5\n 3 4 5 6 7\n", "not a table of numbers"),
    (HEADER + " 1 2 3 4\n 2 3 4 5\n 3 4 5 6\n", "has 4 columns, not 5"),
    (HEADER + " 1 2 3 4 5 6\n 2 3 4 5 6 7\n 3 4 5 6 7 8\n", "has 6 columns, not 5"),
    (HEADER + " 1 0.1 0 0.2 0\n 2 0.1 0 0.2 0\n", "holds 2 rows of data, too few for a sweep"),
    (HEADER, "holds 0 rows of data"),
    (HEADER + ROWS.replace(" 2 0.1 0", " 2 nan 0"), "not a finite number in row 2"),
    (HEADER + ROWS.replace(" 3 0.1 0", " 3 inf 0"), "not a finite number in row 3"),
    (HEADER.replace("i(v.x1.vloop_one)", "i(v.x1.vloop_two)") + ROWS, "names the columns"),
    (" frequency v(x1.loop_one) v(x1.loop_one)\n 1 0 0\n 2 0 0\n 3 0 0\n", "names the columns"),
    ("", "names the columns nothing"),
])
def test_injection_data_refuses_garbled_files(tmp_path, text, says):
    (tmp_path / "one_voltage.txt").write_text(text)
    (tmp_path / "one_current.txt").write_text(HEADER + ROWS)
    with pytest.raises(loop.LoopError, match=says):
        loop._injected(tmp_path, ["one"], PROBES, "zero")


def test_injection_data_refuses_runs_over_other_frequencies(tmp_path):
    (tmp_path / "one_voltage.txt").write_text(HEADER + ROWS)
    (tmp_path / "one_current.txt").write_text(HEADER + ROWS.replace(" 3 0.1", " 4 0.1"))
    with pytest.raises(loop.LoopError, match="one_current.txt is swept over other frequencies"):
        loop._injected(tmp_path, ["one"], PROBES, "zero")


@pytest.mark.parametrize("present", [[], ["one_voltage.txt"]])
def test_injection_data_must_exist(tmp_path, present):
    for name in present:
        (tmp_path / name).write_text(HEADER + ROWS)
    missing = "one_current.txt" if present else "one_voltage.txt"
    with pytest.raises(loop.LoopError, match=f"wrote no {missing}"):
        loop._injected(tmp_path, ["one"], PROBES, "zero")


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
        loop.run(DECK, [_inner_loop()], "cell", "inner", tmp_path, tmp_path / "none.spice", tmp_path / "cells.spice")


def test_command_prints_the_figures_for_signoff(tmp_path, monkeypatch, capsys):
    _spice_setup(tmp_path, monkeypatch)
    cell = jinja2.Template((CASES / "twopath.spice.j2").read_text()).render(nets=NETS, first=PAIR_FIRST, second=PAIR_SECOND)
    (tmp_path / "cells.spice").write_text(cell)
    (tmp_path / "header.spice").write_text(_ideal_header())
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert loop.main([str(DECK), str(CASES / "twopath.toml"), "--cell", "squarer", "--named", "pair"]) == 0
    printed = capsys.readouterr().out
    names = re.findall(r"^(\w+) = \S+$", printed, re.M)
    assert names == ["phase_margin_pair_deg", "gain_margin_pair_db", "phase_margin_deg", "gain_margin_db", "unity_gain_hz",
                     "nyquist_encirclements"]
    assert "nyquist_encirclements = 0\n" in printed + "\n"


def test_command_fails_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([str(DECK), str(ROOT / "benches" / "loop.toml"), "--cell", "squarer", "--named", "common"]) == 1
    assert "is not set" in capsys.readouterr().err
