"""Known answers for the wiring figures of the drawn ring pair."""

import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import wiring_measure as wm  # noqa: E402

PORTS = ("ENX ENXB ENY ENYB RSTB VCTRL " + " ".join(f"X{p}" for p in range(9)) + " "
         + " ".join(f"Y{p}" for p in range(9)) + " VDD VSS")


def netlist(path, nodes_x, nodes_y, enables, extra=""):
    """A flat gro_pair with one capacitor to VSS for each listed net, in femtofarads."""
    lines = ["* extracted pair", f".subckt gro_pair {PORTS}"]
    values = {f"X{p}": value for p, value in enumerate(nodes_x)}
    values.update({f"Y{p}": value for p, value in enumerate(nodes_y)})
    values.update(enables)
    for index, (net, value) in enumerate(values.items()):
        lines.append(f"C{index} {net} VSS {value}f")
    lines += [extra, ".ends gro_pair", ""]
    path.write_text("\n".join(lines))
    return path


ENABLES = {"xhead": 30.0, "xfoot": 30.0, "yhead": 28.0, "yfoot": 28.0}


def figures(path):
    return wm.wiring_figures(wm.net_wiring(wm.subcircuit_lines(path, "gro_pair")))


def test_spread_and_balance_known_answer(tmp_path):
    print("one X node 10 % heavier, xfoot 20 % lighter")
    enables = dict(ENABLES, xfoot=25.0)
    result = figures(netlist(tmp_path / "pair.spice", [20.0] * 8 + [22.0], [18.0] * 9, enables))
    assert result["node_spread_x_pct"] == pytest.approx(10.0)
    assert result["node_spread_y_pct"] == pytest.approx(0.0)
    assert result["node_max_ff"] == pytest.approx(22.0)
    assert result["enable_mismatch_x_pct"] == pytest.approx(20.0)
    assert result["enable_mismatch_pct"] == pytest.approx(20.0)


def test_doubled_node_reads_doubled(tmp_path):
    print("a node at twice the others")
    result = figures(netlist(tmp_path / "pair.spice", [20.0] * 9, [18.0] * 4 + [36.0] + [18.0] * 4, ENABLES))
    assert result["node_spread_pct"] == pytest.approx(100.0)
    assert result["node_max_ff"] == pytest.approx(36.0)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_ring_picked_in_both_orders(tmp_path, swap):
    print(f"X spread 5 %, Y spread 8 %, swapped: {swap}")
    low = [20.0] * 8 + [21.0]
    high = [20.0] * 8 + [21.6]
    nodes_x, nodes_y = (high, low) if swap else (low, high)
    result = figures(netlist(tmp_path / "pair.spice", nodes_x, nodes_y, ENABLES))
    assert result["node_spread_pct"] == pytest.approx(8.0)


@pytest.mark.parametrize("heavier", ["yhead", "yfoot"])
def test_enable_mismatch_has_no_sign(tmp_path, heavier):
    print(f"{heavier} 10 % heavier than its complement")
    enables = dict(ENABLES, **{heavier: 30.8})
    result = figures(netlist(tmp_path / "pair.spice", [20.0] * 9, [18.0] * 9, enables))
    assert result["enable_mismatch_y_pct"] == pytest.approx(10.0)
    assert result["enable_mismatch_pct"] == pytest.approx(10.0)


def test_coupling_counts_on_both_nets(tmp_path):
    print("a 2 fF coupling between X0 and X1")
    path = netlist(tmp_path / "pair.spice", [20.0] * 9, [20.0] * 9, ENABLES, "Cc X0 X1 2e-15")
    result = figures(path)
    assert result["node_max_x_ff"] == pytest.approx(22.0)
    assert result["node_min_x_ff"] == pytest.approx(20.0)


def test_subcircuit_found_through_include(tmp_path):
    print("gro_pair in an included file")
    netlist(tmp_path / "pair.spice", [20.0] * 9, [20.0] * 9, ENABLES)
    top = tmp_path / "top.spice"
    top.write_text("* cells\n.include pair.spice\n")
    assert figures(top)["node_max_ff"] == pytest.approx(20.0)


def run_script(*args):
    return subprocess.run([sys.executable, str(BENCHES / "wiring_measure.py"), *args],
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    print("missing netlist")
    result = run_script(str(tmp_path / "none.spice"))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_schematic_without_wiring_fails(tmp_path):
    print("a netlist with no capacitors")
    path = tmp_path / "pair.spice"
    path.write_text(f".subckt gro_pair {PORTS}\nXM1 X0 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "no wiring" in result.stderr


@pytest.mark.parametrize("value", ["2.0q5", "2q", "2meg"])
def test_garbled_value_fails(tmp_path, value):
    print(f"a capacitor of {value}")
    path = netlist(tmp_path / "pair.spice", [20.0] * 9, [20.0] * 9, ENABLES, f"Cbad X0 VSS {value}")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "unreadable" in result.stderr


@pytest.mark.parametrize("value, farads", [("2e-15", 2e-15), ("2f", 2e-15), ("2fF", 2e-15), ("0.5p", 5e-13)])
def test_value_suffixes(value, farads):
    print(f"capacitance {value}")
    assert wm.parse_value(value) == pytest.approx(farads)


def test_other_subcircuit_only_fails(tmp_path):
    print("a netlist without gro_pair")
    path = tmp_path / "other.spice"
    path.write_text(".subckt tap_buffer IN OUT VDD VSS\nC1 IN VSS 1f\n.ends\n")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "no subcircuit gro_pair" in result.stderr


def test_figures_printed(tmp_path):
    print("the script prints every figure")
    path = netlist(tmp_path / "pair.spice", [20.0] * 9, [18.0] * 9, ENABLES)
    result = run_script(str(path))
    assert result.returncode == 0, result.stderr
    assert "node_spread_pct = 0" in result.stdout
    assert "enable_mismatch_pct = 0" in result.stdout
