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
