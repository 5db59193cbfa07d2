import math
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from stand_ins import NETS, limit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "standin"
IB = 2e-6
FULL = 9 * IB / 8

# i(vhold) is the input current, positive into iin
SQUARE = "i(vhold) * i(vhold) / 16e-6"


def _run(tmp_path, bench, standin, vdd=1.2, method=None, nets=NETS, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    cell = jinja2.Template((CASES / standin).read_text(), undefined=jinja2.StrictUndefined).render(nets=nets, **values)
    (tmp_path / "cell.spice").write_text(cell)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(ROOT / "benches" / "squarer_nodesets.spice", tmp_path)
    deck = (ROOT / "benches" / bench).read_text()
    if method:
        assert deck.count(".option method=gear\n") == 1
        deck = deck.replace(".option method=gear\n", f".option method={method}\n")
    deck = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{deck[0]}\n.include cell.spice\n.option gmin=1e-15\n"
                                     f".param vdd={vdd} ib={IB}\n{deck[1]}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", done.stdout, re.M)}
    return done, figures


def _transfer(tmp_path, square, **values):
    done, figures = _run(tmp_path, "transfer.sp", "square.spice.j2", square=square, **values)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures


def test_transfer_reads_zero_for_an_exact_square(tmp_path):
    # the deck's 1 Tohm shunts carry about a picoampere, 3e-5 % of the stand-in's output
    figures = _transfer(tmp_path, SQUARE)
    assert abs(figures["error_pct"]) < 1e-4
    assert abs(figures["residual_na"]) < 1e-2
    assert abs(figures["odd_error_pct"]) < 1e-4


def test_transfer_just_past_thelimit(tmp_path):
    # an error of 8.1 % of full scale at every input except zero, on both sides
    figures = _transfer(tmp_path, f"{SQUARE} + 0.081 * {FULL} * (abs(i(vhold)) > 1e-9)")
    assert figures["error_pct"] == pytest.approx(8.1, abs=1e-3)


@pytest.mark.parametrize("positive, negative", [(0.09, 0.01), (0.01, 0.09)])
def test_transfer_takes_the_worse_side_in_both_orders(tmp_path, positive, negative):
    extra = f"{FULL} * ({positive} * i(vhold) / 6e-6 * (i(vhold) > 0) - {negative} * i(vhold) / 6e-6 * (i(vhold) < 0))"
    figures = _transfer(tmp_path, f"{SQUARE} + {extra}")
    assert figures["error_pct"] == pytest.approx(9.0, abs=1e-3)
    odd = (positive - negative) / 2 * 100 * 2 / 3
    assert figures["odd_error_pct"] == pytest.approx(odd, abs=1e-3)


def test_transfer_residual_and_its_slope(tmp_path):
    figures = _transfer(tmp_path, f"{SQUARE} + 20e-9 + 50e-9 * (v(vdd) - 1.2)")
    assert figures["residual_na"] == pytest.approx(20, abs=1e-3)
    assert figures["residual_slope_na_per_v"] == pytest.approx(50, abs=1e-2)


@pytest.mark.parametrize("far", [
    "Vfar tc vss 1.41",
    "Vfar tc vss -0.21",
    "Bfar o1 vss V = 1.5 * (i(vhold) < -5e-6)",
    "Bfar vd vss V = 1.5 * (i(vhold) > 5e-6)",
    "Bfar g1 vss V = 1.5 * (v(vdd) > 1.21)",
])
def test_transfer_fails_on_a_named_net_outside_the_supplies(tmp_path, far):
    done, figures = _run(tmp_path, "transfer.sp", "square.spice.j2", square=SQUARE, extra=far)
    assert done.returncode != 0
    assert re.search(r"^route 1: v\(x1\.\w+\) lies between", done.stdout, re.M)
    assert re.search(r"^error: v\(x1\.\w+\) lies between .* on both routes$", done.stdout, re.M)
    assert figures == {}


def test_transfer_takes_the_second_route_where_the_first_leaves_the_supplies(tmp_path):
    # a latch on tc that sets while vdd lies between 0.2 V and 0.5 V, which source stepping passes through and
    # direct iteration from the nodesets does not
    latch = "Blatch tc vss V = 1.5 * max(v(tc) > 0.25, (v(vdd) > 0.2) * (v(vdd) < 0.5))"
    done, figures = _run(tmp_path, "transfer.sp", "square.spice.j2", square=SQUARE, extra=latch)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.search(r"^route 1: v\(x1\.tc\) lies between 1\.5 V and 1\.5 V in op1", done.stdout, re.M)
    assert not re.search(r"^error:", done.stdout, re.M)
    assert abs(figures["error_pct"]) < 1e-4
    assert figures["supply_ua"] == pytest.approx(2, abs=1e-6)


@pytest.mark.parametrize("near", ["Vnear tc vss 1.39", "Vnear tc vss -0.19"])
def test_transfer_takes_named_nets_just_inside_the_margin(tmp_path, near):
    figures = _transfer(tmp_path, SQUARE, extra=near)
    assert abs(figures["error_pct"]) < 1e-4


def test_transfer_reports_an_error_for_a_net_that_is_missing(tmp_path):
    # ngspice exits with 0 here, and signoff fails a run whose log holds an error line
    done, _ = _run(tmp_path, "transfer.sp", "square.spice.j2", nets=NETS[:-1], square=SQUARE)
    assert re.search(rf'^Error: RHS "vecmax\(v\(x1\.{NETS[-1]}\)\)" invalid', done.stdout + done.stderr, re.M)


@pytest.mark.parametrize("bench", ["transfer.sp", "step.sp"])
def test_bench_checks_every_net_of_the_nodesets(bench):
    checked = re.search(r"^set nets = \( (.*) \)$", (ROOT / "benches" / bench).read_text(), re.M)[1].split()
    assert sorted(checked) == sorted(NETS)


def test_transfer_fails_on_a_broken_cell(tmp_path):
    done, figures = _run(tmp_path, "transfer.sp", "square.spice.j2", square=SQUARE.replace("vhold", "vmissing"))
    assert done.returncode != 0
    assert figures == {}


def test_transfer_reads_the_supply_current(tmp_path):
    # ib's 2 ua, 5 ua drawn inside the cell and the residual of 20 na that isq sources
    figures = _transfer(tmp_path, f"{SQUARE} + 20e-9", extra="Idraw vdd vss 5u")
    assert figures["supply_ua"] == pytest.approx(7.02, abs=1e-6)
    assert figures["supply_ua"] < limit("squarer_supply", "max")


def test_transfer_supply_just_past_the_limit(tmp_path):
    drawn = limit("squarer_supply", "max") + 0.01 - 2
    figures = _transfer(tmp_path, SQUARE, extra=f"Idraw vdd vss {drawn}u")
    assert figures["supply_ua"] == pytest.approx(11.01, abs=1e-6)
    assert figures["supply_ua"] > limit("squarer_supply", "max")


@pytest.mark.parametrize("draw", ["5u + 2 * abs(i(vhold))", "5u + 300u * abs(v(vdd) - 1.2)"])
def test_transfer_reads_the_supply_at_zero_input(tmp_path, draw):
    # the draw grows away from iin = 0 or from the nominal vdd, which the sweeps and the residual's slope reach
    figures = _transfer(tmp_path, SQUARE, extra=f"Bdraw vdd vss I = {draw}")
    assert figures["supply_ua"] == pytest.approx(7, abs=1e-6)


STEPS = {"zero": (16e-6, 20e-6), "positive": (42e-6, 46e-6), "return": (84e-6, 88e-6), "negative": (120e-6, 124e-6)}
TARGET = f"({SQUARE} + 20e-9) * 1e6"
SETTLED = "v(lagged) * 1e-6"

# each small step's time, and the input before and after it
SMALL = {
    "zero": (20.5e-6, 0, 0.12e-6),
    "plus_three": (46.5e-6, 6e-6, 5.88e-6),
    "plus_one": (62.5e-6, 2e-6, 1.88e-6),
    "minus_one": (98.5e-6, -2e-6, -1.88e-6),
    "minus_three": (124.5e-6, -6e-6, -5.88e-6),
}

# 50 mv/ua between the gates, so that the small step at 0 opens them by 6 mv
GATES = "5e4 * i(vhold)"
OPENING = "v(lagged_opening)"


def _step(tmp_path, output=SETTLED, lag=1, target=TARGET, **extra):
    # lag is the stand-in's time constant in microseconds, or the inverse of its natural frequency given a damping
    done, figures = _run(tmp_path, "step.sp", "settling.spice.j2", output=output, lag=lag, target=target, **extra)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures


def _in(window):
    start, end = STEPS[window]
    return f"(time >= {start - 1e-6}) * (time <= {end})"


def test_step_reads_a_settled_cell_as_flat_and_level(tmp_path):
    figures = _step(tmp_path)
    assert figures["ripple_na"] == pytest.approx(0, abs=1e-3)
    assert figures["level_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["swing_pct"] == pytest.approx(100, abs=1e-3)
    assert figures["zero_level_ua"] == pytest.approx(0.02, abs=1e-6)
    assert figures["positive_level_ua"] == pytest.approx(2.27, abs=1e-5)


def test_step_fails_a_cell_that_settles_too_slowly(tmp_path):
    # 2.25 uA decaying with 4.5 us is still 2 % of full scale 16 us to 20 us after the step
    figures = _step(tmp_path, lag=4.5)
    assert figures["level_error_pct"] > limit("squarer_levels", "max")
    assert figures["ripple_na"] > limit("squarer_settling", "max")


def test_step_passes_a_cell_that_settles_in_time(tmp_path):
    figures = _step(tmp_path, lag=2)
    assert figures["level_error_pct"] < 0.05
    assert figures["ripple_na"] < 1


@pytest.mark.parametrize("window", list(STEPS))
def test_step_ripple_just_past_the_limit_in_any_window(tmp_path, window):
    amplitude = (limit("squarer_settling", "max") + 0.1) * 1e-9
    figures = _step(tmp_path, output=f"{SETTLED} + {amplitude / 2} * sin(2 * pi * 1e6 * time) * {_in(window)}")
    assert figures["ripple_na"] == pytest.approx(5.1, abs=0.02)
    assert figures["ripple_na"] > limit("squarer_settling", "max")


@pytest.mark.parametrize("amplitude", [300e-9, (limit("squarer_settling", "max") + 0.1) * 1e-9])
def test_step_reads_a_sustained_oscillation_through_gear(tmp_path, amplitude):
    # the tank's limit cycle is 2 v peak to peak, so the output swings by amplitude
    output = f"{SETTLED} + {amplitude / 2} * v(tank)"
    figures = _step(tmp_path, output=output, tank=True)
    (tmp_path / "trap").mkdir()
    trapezoidal = _step(tmp_path / "trap", output=output, tank=True, method="trap")
    assert figures["ripple_na"] == pytest.approx(trapezoidal["ripple_na"], rel=0.01)
    assert figures["ripple_na"] == pytest.approx(amplitude * 1e9, rel=0.02)
    assert figures["ripple_na"] > limit("squarer_settling", "max")


def test_step_reads_the_trapezoidal_alternation_as_flat(tmp_path):
    # 50 ff onto the ramp carries 119 na during it, and under trap the current through voutput keeps alternating
    # at every time step after the ramp has ended
    (tmp_path / "trap").mkdir()
    trapezoidal = _step(tmp_path / "trap", edge="50f", method="trap")
    assert trapezoidal["ripple_na"] > limit("squarer_settling", "max")
    figures = _step(tmp_path, edge="50f")
    assert figures["ripple_na"] < 1
    assert figures["level_error_pct"] < 0.05


@pytest.mark.parametrize("window", list(STEPS))
def test_step_level_just_past_the_limit_in_any_window(tmp_path, window):
    offset = (limit("squarer_levels", "max") + 0.01) / 100 * FULL
    figures = _step(tmp_path, output=f"{SETTLED} + {offset} * {_in(window)}")
    assert figures["level_error_pct"] == pytest.approx(1.01, abs=1e-3)
    assert figures["level_error_pct"] > limit("squarer_levels", "max")


@pytest.mark.parametrize("first, second", [("positive", "negative"), ("negative", "positive"), ("zero", "return")])
def test_step_takes_the_worse_level_in_either_order(tmp_path, first, second):
    output = f"{SETTLED} + {0.02 * FULL} * {_in(first)} - {0.005 * FULL} * {_in(second)}"
    figures = _step(tmp_path, output=output)
    assert figures["level_error_pct"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [("positive", "negative"), ("negative", "positive")])
def test_step_takes_the_smaller_swing_in_either_order(tmp_path, first, second):
    output = f"{SETTLED} - {0.3 * FULL} * {_in(first)} - {0.1 * FULL} * {_in(second)}"
    figures = _step(tmp_path, output=output)
    assert figures["swing_pct"] == pytest.approx(70, abs=1e-3)


def test_step_swing_just_past_thelimit(tmp_path):
    short = (100 - limit("squarer_swing", "min") + 0.1) / 100 * FULL
    figures = _step(tmp_path, output=f"{SETTLED} - {short} * ({_in('positive')} + {_in('negative')})")
    assert figures["swing_pct"] == pytest.approx(limit("squarer_swing", "min") - 0.1, abs=1e-3)
    assert figures["swing_pct"] < limit("squarer_swing", "min")


def test_step_fails_a_cell_that_works_at_dc_and_dies_after_power_up(tmp_path):
    figures = _step(tmp_path, output=f"v(powered) > 0.5 ? 0 : {SETTLED}")
    assert figures["level_error_pct"] > 99
    assert figures["swing_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["positive_dc_ua"] == figures["negative_dc_ua"] == pytest.approx(2.27, abs=1e-6)
    assert figures["overshoot_pct"] == 100


def test_step_fails_a_cell_stuck_at_its_power_up_value(tmp_path):
    figures = _step(tmp_path, output=f"v(powered) > 0.5 ? 20e-9 : {SETTLED}")
    assert figures["level_error_pct"] > 99
    assert figures["swing_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["zero_level_ua"] == pytest.approx(0.02, abs=1e-6)


def test_step_fails_a_cell_that_is_dead_at_dc_too(tmp_path):
    figures = _step(tmp_path, output="0", target="0")
    assert figures["level_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["swing_pct"] < limit("squarer_swing", "min")
    assert figures["overshoot_pct"] == 100


def test_step_fails_on_a_broken_cell(tmp_path):
    # the deck's shunts give the unconnected node a dc path, so the cell reads as dead instead of failing the run
    done, figures = _run(tmp_path, "step.sp", "settling.spice.j2", output=SETTLED.replace("lagged", "missing"), lag=1,
                         target=TARGET)
    assert done.returncode != 0 or figures["swing_pct"] < limit("squarer_swing", "min")
    assert done.returncode != 0 or figures["overshoot_pct"] > limit("squarer_overshoot", "max")


@pytest.mark.parametrize("far", [
    "Vfar tc vss 1.41",
    "Vfar tc vss -0.21",
    "Bfar o1 vss V = 1.5 * (i(vhold) < -5e-6)",
    "Bfar vd vss V = -0.5 * (i(vhold) > 5e-6)",
])
def test_step_gives_no_level_error_on_a_named_net_outside_the_supplies(tmp_path, far):
    figures = _step(tmp_path, far=far, lag=0.2, gates=GATES)
    assert "level_error_pct" not in figures
    assert figures["swing_pct"] > limit("squarer_swing", "min")
    assert figures["ripple_na"] < limit("squarer_settling", "max")
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_step_holds_the_small_steps_to_their_floors_where_only_their_sweep_is_outside_the_supplies(tmp_path):
    # 2.88 ua is a point of the sweeps moved by 0.06 ib and of no other dc analysis
    far = "Bfar vd vss V = 1.5 * (abs(i(vhold) - 2.88e-6) < 1e-8)"
    done, figures = _run(tmp_path, "step.sp", "settling.spice.j2", output=SETTLED, lag=0.2, target=TARGET, far=far,
                         gates=GATES)
    assert re.search(r"^dc: each small step is held to its floor alone", done.stdout, re.M)
    assert figures["level_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("near", ["Vnear tc vss 1.39", "Vnear tc vss -0.19"])
def test_step_takes_named_nets_just_inside_the_margin(tmp_path, near):
    figures = _step(tmp_path, far=near)
    assert figures["level_error_pct"] < limit("squarer_levels", "max")


def test_step_reports_an_error_for_a_net_that_is_missing(tmp_path):
    done, _ = _run(tmp_path, "step.sp", "settling.spice.j2", nets=NETS[:-1], output=SETTLED, lag=1, target=TARGET)
    assert re.search(rf'^Error: RHS "vecmax\(v\(x1\.{NETS[-1]}\)\)" invalid', done.stdout + done.stderr, re.M)


def _after(name, start, end):
    step = SMALL[name][0]
    return f"(time >= {step + start}) * (time <= {step + end})"


def _change(name):
    # isq's dc change at the step, or that of v(g2) - v(g1) at the step at 0
    _, before, after = SMALL[name]
    if name == "zero":
        return 5e4 * (after - before)
    return (after * after - before * before) / 16e-6


def _overshoots(**shares):
    # a pulse from 2 us to 3 us after each named step, beyond its settled value by the given share of its change
    output, opening = SETTLED, OPENING
    for name, share in shares.items():
        pulse = f"{share * _change(name)} * {_after(name, 2e-6, 3e-6)}"
        if name == "zero":
            opening += f" + {pulse}"
        else:
            output += f" + {pulse}"
    return {"output": output, "gates_output": opening}


@pytest.mark.parametrize("damping, overshoot", [(0.5, 16.3), (0.4, 25.4)])
def test_step_reads_the_overshoot_of_a_second_order_cell(tmp_path, damping, overshoot):
    # the natural frequency is 0.8 mhz, and gear at 30 ns steps reads about 0.4 points high there
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), abs=0.05)
    figures = _step(tmp_path, lag=0.2, damping=damping, gates=GATES)
    for name in SMALL:
        assert figures[f"overshoot_{name}_pct"] == pytest.approx(overshoot, abs=1), name
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=1)
    row = limit("squarer_overshoot", "max")
    assert (figures["overshoot_pct"] > row) == (overshoot > row)
    assert figures["ripple_na"] < 1
    assert figures["level_error_pct"] < 0.05


@pytest.mark.parametrize("name", list(SMALL))
def test_step_overshoot_just_past_the_limit_at_any_step(tmp_path, name):
    share = (limit("squarer_overshoot", "max") + 0.1) / 100
    figures = _step(tmp_path, lag=0.2, gates=GATES, **_overshoots(**{name: share}))
    assert figures[f"overshoot_{name}_pct"] == pytest.approx(20.1, abs=0.02)
    assert figures["overshoot_pct"] == pytest.approx(20.1, abs=0.02)
    assert figures["overshoot_pct"] > limit("squarer_overshoot", "max")


@pytest.mark.parametrize("first, second", [
    ("plus_three", "minus_three"),
    ("minus_three", "plus_three"),
    ("zero", "plus_one"),
    ("plus_one", "zero"),
    ("minus_one", "plus_three"),
])
def test_step_takes_the_larger_overshoot_in_either_order(tmp_path, first, second):
    figures = _step(tmp_path, lag=0.2, gates=GATES, **_overshoots(**{first: 0.12, second: 0.06}))
    assert figures[f"overshoot_{first}_pct"] == pytest.approx(12, abs=0.02)
    assert figures[f"overshoot_{second}_pct"] == pytest.approx(6, abs=0.02)
    assert figures["overshoot_pct"] == pytest.approx(12, abs=0.02)


ISQ_STEPS = ["plus_three", "plus_one", "minus_one", "minus_three"]

# the input rounded to whole microamperes, which the small steps do not change
ROUNDED = "floor(i(vhold) * 1e6 + 0.5) * 1e-6"


@pytest.mark.parametrize("names, values", [
    pytest.param(ISQ_STEPS, {"output": f"v(powered) > 0.5 ? ({ROUNDED}) ** 2 / 16e-6 : {SETTLED}"},
                 id="isq holds through the small steps"),
    pytest.param(ISQ_STEPS, {"output": "0", "target": "0"}, id="isq dead at dc too"),
    pytest.param(["zero"], {"gates_output": f"v(powered) > 0.5 ? 0 : {OPENING}"},
                 id="gates hold through the small step"),
    pytest.param(["zero"], {"gates": "0"}, id="gates dead at dc too"),
    pytest.param(["zero"], {"gates_output": f"v(powered) > 0.5 ? -{OPENING} : {OPENING}"},
                 id="gates against their dc change"),
])
def test_step_fails_a_step_that_does_not_move(tmp_path, names, values):
    figures = _step(tmp_path, **({"lag": 0.2, "gates": GATES} | values))
    for name in SMALL:
        assert figures[f"overshoot_{name}_pct"] == (100 if name in names else pytest.approx(0, abs=0.01)), name
    assert figures["overshoot_pct"] == 100


@pytest.mark.parametrize("name, kept, overshoot", [
    ("plus_one", 0.45, 100),
    ("plus_one", 0.55, 0),
    ("zero", 0.45, 100),
    ("zero", 0.55, 0),
])
def test_step_reads_a_step_short_of_half_its_dc_change_as_100_pct(tmp_path, name, kept, overshoot):
    # the stand-in gives back the rest of the change at the step, and then settles by lag onto the kept share
    pulse = f"{(kept - 1) * _change(name)} * {_after(name, 0, 6e-6)}"
    values = {"gates_output": f"{OPENING} + {pulse}"} if name == "zero" else {"output": f"{SETTLED} + {pulse}"}
    figures = _step(tmp_path, lag=0.2, gates=GATES, **values)
    assert figures[f"overshoot_{name}_pct"] == pytest.approx(overshoot, abs=0.01)


@pytest.mark.parametrize("scale, dead", [(0.1, ["plus_one", "minus_one"]), (0.2, [])])
def test_step_holds_isq_to_its_floor(tmp_path, scale, dead):
    # unscaled, the small steps at +/-ib move isq by 29.1 na and those at +/-3 ib by 89.1 na, at dc and in the
    # transient alike
    figures = _step(tmp_path, lag=0.2, gates=GATES, target=f"{scale} * {TARGET}")
    for name in ISQ_STEPS:
        assert figures[f"overshoot_{name}_pct"] == (100 if name in dead else pytest.approx(0, abs=0.01)), name


@pytest.mark.parametrize("gain, dead", [(3e3, True), (5e3, False)])
def test_step_holds_the_gates_to_their_floor(tmp_path, gain, dead):
    # the small step at 0 opens the gates by 0.36 mv or 0.6 mv, at dc and in the transient alike
    figures = _step(tmp_path, lag=0.2, gates=f"{gain} * i(vhold)")
    assert figures["overshoot_zero_pct"] == (100 if dead else pytest.approx(0, abs=0.01))


@pytest.mark.parametrize("net", ["g1", "g2"])
def test_step_fails_without_a_gate_net(tmp_path, net):
    done, figures = _run(tmp_path, "step.sp", "settling.spice.j2", nets=[name for name in NETS if name != net],
                         output=SETTLED, lag=0.2, target=TARGET)
    assert re.search(r'^Error: RHS "v\(x1\.g2\) - v\(x1\.g1\)" invalid', done.stdout + done.stderr, re.M)
    assert figures["overshoot_pct"] > limit("squarer_overshoot", "max")
