# Flow report figures

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

FINISH = """{{
  "finish__timing__setup__tns": -12.5,
  "finish__timing__hold__tns": 0.0,
  "finish__timing__setup__ws": {setup},
  "finish__timing__hold__ws": {hold},
  "finish__timing__fmax": 70370000.0
}}"""

ROUTE = """
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_slacks_known_answer():
    print("slacks from the finish metrics")
    setup, hold = run_flow.worst_slacks(FINISH.format(setup="-1.25", hold="0.0625"))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(0.0625)


@pytest.mark.parametrize("setup, hold", [(2.0, -0.5), (-0.5, 2.0)])
def test_setup_and_hold_are_not_swapped(setup, hold):
    print(f"setup {setup} and hold {hold} kept apart")
    assert run_flow.worst_slacks(FINISH.format(setup=setup, hold=hold)) == (
        pytest.approx(setup), pytest.approx(hold))


@pytest.mark.parametrize("first, last, expected", [(12, 0, 0), (0, 3, 3)])
def test_violations_of_the_last_iteration(first, last, expected):
    print(f"violations {first} then {last}")
    assert run_flow.route_violations(ROUTE.format(first=first, last=last)) == expected


@pytest.mark.parametrize("text", [
    "",
    "worst slack max -1.0",
    FINISH.format(setup="-1.0", hold="0.1").replace("finish__timing__hold__ws", "finish__timing__hold__tns_"),
    FINISH.format(setup="-1.0", hold="0.1").replace("finish__timing__setup__ws", "finish__timing__setup__tns_"),
    FINISH.format(setup='"-1.0"', hold="0.1"),
    FINISH.format(setup="-1.0", hold="NaN"),
    FINISH.format(setup="1e30", hold="0.1"),
    FINISH.format(setup="-1.0", hold="0.1")[:-20],
    "[1, 2]",
])
def test_missing_or_garbled_slack_fails(text):
    print("garbled finish metrics")
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slacks(text)


@pytest.mark.parametrize("text", ["", ROUTE.format(first=4, last="many"), "Number of violations"])
def test_missing_or_garbled_violations_fail(text):
    print("garbled route log")
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations(text)


def test_missing_report_file_fails(tmp_path):
    print("missing report file")
    with pytest.raises(run_flow.ReportError):
        run_flow.read(tmp_path / "6_finish.rpt")


CONFIG = """
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/lib/ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/lib/ff_n40C_1v95.lib
"""

TIMING = """
[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
timing {corner} setup {setup}
timing {corner} hold {hold}
timing {corner} tap_setup {tap}
Startpoint: g_tap[2].x_counter.johnson[3]
"""


def test_corner_libraries_known_answer():
    print("Liberty files of both corners")
    libraries = run_flow.corner_libraries(CONFIG, "/pdk")
    assert libraries == {"slow": "/pdk/lib/ss_100C_1v60.lib", "fast": "/pdk/lib/ff_n40C_1v95.lib"}


@pytest.mark.parametrize("text", ["", CONFIG.replace("FAST_LIB_FILES", "FAST_LIBS")])
def test_missing_corner_library_fails(text):
    print("flow configuration without a corner")
    with pytest.raises(run_flow.ReportError):
        run_flow.corner_libraries(text, "/pdk")


def test_corner_slacks_known_answer():
    print("slacks printed by the timing script")
    slacks = run_flow.corner_slacks(TIMING.format(corner="slow", setup="-0.85", hold="0.25", tap="-0.5"),
                                    "slow")
    assert slacks == {"setup": pytest.approx(-0.85), "hold": pytest.approx(0.25),
                      "tap_setup": pytest.approx(-0.5)}


@pytest.mark.parametrize("text", [
    "",
    TIMING.format(corner="slow", setup="-0.85", hold="0.25", tap="-0.5").replace("timing slow hold 0.25\n", ""),
    TIMING.format(corner="slow", setup="-0.85", hold="INF", tap="-0.5"),
    TIMING.format(corner="slow", setup="-0.85x", hold="0.25", tap="-0.5"),
    TIMING.format(corner="slow", setup="1e30", hold="0.25", tap="-0.5"),
    TIMING.format(corner="fast", setup="-0.85", hold="0.25", tap="-0.5"),
])
def test_missing_or_garbled_corner_slack_fails(text):
    print("garbled timing script output")
    with pytest.raises(run_flow.ReportError):
        run_flow.corner_slacks(text, "slow")


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_over_corners_in_both_orders(slow_first):
    print(f"worst slack over corners, slow corner worse in setup: {slow_first}")
    worse = {"setup": -0.9, "hold": 0.4, "tap_setup": -0.2}
    better = {"setup": 0.3, "hold": 0.05, "tap_setup": 0.1}
    per_corner = {"slow": worse, "fast": better} if slow_first else {"slow": better, "fast": worse}
    assert run_flow.worst_over_corners(per_corner) == {
        "setup": pytest.approx(-0.9), "hold": pytest.approx(0.05), "tap_setup": pytest.approx(-0.2)}


def test_missing_corner_timing_fails():
    print("one corner not timed")
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_over_corners({"slow": {"setup": 1.0, "hold": 1.0, "tap_setup": 1.0}})
