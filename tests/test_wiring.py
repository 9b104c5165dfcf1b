import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wiring

CASE = ROOT / "tests" / "cases" / "wiring_coa.spice"


def rows(text):
    caps, mims, nets = wiring.read(text)
    return {(kind, name): (value, budget) for kind, name, value, budget in wiring.judge(caps, mims, nets)}


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "wiring.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_totals_known_answer():
    table = rows(CASE.read_text())
    assert table["total", "a+az"][0] == pytest.approx(17.0)
    assert table["total", "gp"][0] == pytest.approx(21.5)
    assert table["total", "in_sense"][0] == pytest.approx(40.5)


def test_capacitance_across_a_mim_is_left_out():
    table = rows(CASE.read_text())
    assert table["total", "gn"][0] == pytest.approx(30.0)
    assert table["total", "sn"][0] == pytest.approx(50.5)


def test_plate_allowance_from_the_capacitor_size():
    value, budget = rows(CASE.read_text())["total", "sn"]
    side = 10 + 2 * 0.14
    plate = (side * side * 12.37 + 4 * side * 40.99) * 1e-3
    assert budget == pytest.approx(plate + 40.0)
    assert 2.9 < plate < 3.1


def test_joined_port_pair_is_one_net_in_either_order():
    table = rows(CASE.read_text())
    assert table["coupling", "bst_out/vbn"][0] == pytest.approx(2.5)
    swapped = CASE.read_text().replace("Cw11 vbn m1_gate", "Cw11 m1_gate vbn").replace("Cw12 bst_out vbn", "Cw12 vbn bst_out")
    assert rows(swapped)["coupling", "bst_out/vbn"][0] == pytest.approx(2.5)


def test_coupling_rows_and_verdicts():
    table = rows(CASE.read_text())
    assert table["coupling", "gp/vbnk"] == (pytest.approx(1.5), 2.0)
    assert table["coupling", "sn/nref"][0] == pytest.approx(0.5)
    assert table["coupling", "out/pref"][0] == pytest.approx(0.25)
    assert table["coupling", "out/vtc"][0] == pytest.approx(0.75)
    assert table["coupling", "a/pref"][0] == 0.0


def test_exit_status_follows_the_budgets(tmp_path):
    result = run(CASE)
    assert result.returncode == 1
    assert "in_sense" in result.stdout and "MISSED" in result.stdout
    within = tmp_path / "within.spice"
    within.write_text(CASE.read_text().replace("Cw9 in_sense vss 38e-15", "Cw9 in_sense vss 30e-15")
                      .replace("Cw10 in_sense vbn 2.5e-15", "Cw10 in_sense vbn 0.5e-15")
                      .replace("Cw11 vbn m1_gate 1e-15", "Cw11 vbn m1_gate 0.2e-15")
                      .replace("Cw7 sn vss 50e-15", "Cw7 sn vss 40e-15"))
    result = run(within)
    assert result.returncode == 0, result.stdout
    assert "0 of" in result.stdout


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("change", [
    ("Cw3 gp vss 20e-15", "Cw3 gp vss twenty"),
    ("Cw3 gp vss 20e-15", "Cw3 gp vss"),
    ("Cw3 gp vss 20e-15", "Cw3 gp vss -20e-15"),
    (".subckt coa", ".subckt other"),
    ("X1 gn sn sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X1 gn sn sky130_fd_pr__cap_mim_m3_1 l=10"),
    ("X1 gn sn sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X1 gn vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"),
])
def test_garbled_input_fails(tmp_path, change):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace(*change))
    assert run(garbled).returncode == 2


def test_missing_budget_net_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if " gp " not in line)
    garbled = tmp_path / "nogp.spice"
    garbled.write_text(text)
    assert run(garbled).returncode == 2


def test_empty_input_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert run(empty).returncode == 2


def test_unbudgeted_signal_nets_are_listed():
    result = run(CASE)
    assert "no budget: out 1.00 fF" in result.stdout
    assert "no budget: bst_out 2.50 fF" in result.stdout
