import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETLIST = """* two nets and a supply
.subckt cell a b vss
Cw0 a b 2e-15
Cw1 a vss 5.5f
Cw2 b vss 1e-15
Cw3 b a 0.5e-15
X0 a b vss vss sg13_lv_nmos w=1u l=1u
.ends cell
"""


def run(tmp_path, text, *nets):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    status = wiring.main([str(path), *nets])
    return status


def test_sums_both_orders_and_sorts_shares(tmp_path, capsys):
    assert run(tmp_path, NETLIST, "a", "b") == 0
    lines = capsys.readouterr().out.splitlines()
    # a: 2 + 0.5 to b and 5.5 to vss; b: 2.5 to a and 1 to vss
    assert lines[0] == "a = 8.00 fF (vss 5.50, b 2.50)"
    assert lines[1] == "b = 3.50 fF (a 2.50, vss 1.00)"


def test_unknown_net_fails(tmp_path, capsys):
    assert run(tmp_path, NETLIST, "sense") == 1
    assert "sense" in capsys.readouterr().err


def test_garbled_capacitor_fails(tmp_path, capsys):
    assert run(tmp_path, NETLIST.replace("5.5f", "5.5 fF"), "a") == 1
    assert run(tmp_path, NETLIST.replace("5.5f", "five"), "a") == 1


def test_no_subcircuit_fails(tmp_path):
    assert run(tmp_path, "Cw0 a b 1e-15\n", "a") == 1


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "none.spice"), "a"]) == 1
