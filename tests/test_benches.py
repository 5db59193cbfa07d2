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
    figures = _transfer(tmp_path, SQUARE)
    assert abs(figures["error_pct"]) < 1e-6
    assert abs(figures["residual_na"]) < 1e-6
    assert abs(figures["odd_error_pct"]) < 1e-6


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
    "Vfar l3 vss 1.41",
    "Vfar l3 vss -0.21",
    "Bfar m5 vss V = 1.5 * (i(vhold) < -5e-6)",
    "Bfar vd vss V = 1.5 * (i(vhold) > 5e-6)",
    "Bfar g1 vss V = 1.5 * (v(vdd) > 1.21)",
])
def test_transfer_fails_on_a_named_net_outside_the_supplies(tmp_path, far):
    done, figures = _run(tmp_path, "transfer.sp", "square.spice.j2", square=SQUARE, extra=far)
    assert done.returncode != 0
    assert re.search(r"^error: v\(x1\.\w+\) lies between", done.stdout, re.M)
    assert figures == {}


@pytest.mark.parametrize("near", ["Vnear l3 vss 1.39", "Vnear l3 vss -0.19"])
def test_transfer_takes_named_nets_just_inside_the_margin(tmp_path, near):
    figures = _transfer(tmp_path, SQUARE, extra=near)
    assert abs(figures["error_pct"]) < 1e-6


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


STEPS = {"zero": (16e-6, 20e-6), "positive": (36e-6, 40e-6), "return": (56e-6, 60e-6), "negative": (76e-6, 80e-6)}
TARGET = f"({SQUARE} + 20e-9) * 1e6"
SETTLED = "v(lagged) * 1e-6"


def _step(tmp_path, output=SETTLED, lag=1, target=TARGET, **extra):
    # lag is the stand-in's time constant in microseconds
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
    assert figures["positive_level_ua"] == pytest.approx(2.27, abs=1e-6)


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


def test_step_fails_a_cell_stuck_at_its_power_up_value(tmp_path):
    figures = _step(tmp_path, output=f"v(powered) > 0.5 ? 20e-9 : {SETTLED}")
    assert figures["level_error_pct"] > 99
    assert figures["swing_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["zero_level_ua"] == pytest.approx(0.02, abs=1e-6)


def test_step_fails_a_cell_that_is_dead_at_dc_too(tmp_path):
    figures = _step(tmp_path, output="0", target="0")
    assert figures["level_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["swing_pct"] < limit("squarer_swing", "min")


def test_step_fails_on_a_broken_cell(tmp_path):
    done, figures = _run(tmp_path, "step.sp", "settling.spice.j2", output=SETTLED.replace("lagged", "missing"), lag=1,
                         target=TARGET)
    assert done.returncode != 0 or "level_error_pct" not in figures


@pytest.mark.parametrize("far", [
    "Vfar l3 vss 1.41",
    "Vfar l3 vss -0.21",
    "Bfar m5 vss V = 1.5 * (i(vhold) < -5e-6)",
    "Bfar vd vss V = -0.5 * (i(vhold) > 5e-6)",
])
def test_step_gives_no_level_error_on_a_named_net_outside_the_supplies(tmp_path, far):
    figures = _step(tmp_path, far=far)
    assert "level_error_pct" not in figures
    assert figures["swing_pct"] > limit("squarer_swing", "min")
    assert figures["ripple_na"] < limit("squarer_settling", "max")


@pytest.mark.parametrize("near", ["Vnear l3 vss 1.39", "Vnear l3 vss -0.19"])
def test_step_takes_named_nets_just_inside_the_margin(tmp_path, near):
    figures = _step(tmp_path, far=near)
    assert figures["level_error_pct"] < limit("squarer_levels", "max")


def test_step_reports_an_error_for_a_net_that_is_missing(tmp_path):
    done, _ = _run(tmp_path, "step.sp", "settling.spice.j2", nets=NETS[:-1], output=SETTLED, lag=1, target=TARGET)
    assert re.search(rf'^Error: RHS "vecmax\(v\(x1\.{NETS[-1]}\)\)" invalid', done.stdout + done.stderr, re.M)
