import pytest

from conftest import CASES
from gleq.measure import fanout

LIBERTY = CASES / "fanout_cells.lib"


def count(netlist, port):
    cells = fanout.read_liberty(LIBERTY)
    ports, instances, assigns = fanout.read_netlist(CASES / netlist)
    return fanout.flops_reached(ports, instances, assigns, cells, port)


def test_library_pins_and_storage():
    cells = fanout.read_liberty(LIBERTY)
    assert cells["dfrbpq_1"].sequential and cells["sdfrbpq_1"].sequential
    assert not cells["and2_1"].sequential and not cells["tiehi"].sequential
    assert cells["dfrbpq_1"].inputs == {"CLK", "D", "RESET_B"} and cells["dfrbpq_1"].outputs == {"Q"}
    # the scan view's pins are not the cell's own
    assert cells["sdfrbpq_1"].inputs == {"CLK", "D", "SCD", "SCE"}
    assert cells["tiehi"].outputs == {"L_HI"} and not cells["tiehi"].inputs


def test_synchroniser_counts_its_first_stage_alone():
    assert count("fanout_one.v", "in[2]") == {"sync[0]$_DFF_PN0_"}
    # the other input reaches the state flop through the gate, the reset reaches all three
    assert count("fanout_one.v", "in[3]") == {"state$_DFF_PN0_"}
    assert len(count("fanout_one.v", "in[1]")) == 3


def test_cone_through_buffers_assigns_and_gates_stops_at_flops():
    assert count("fanout_three.v", "in[2]") == {"f0", "f1", "f2"}
    assert count("fanout_three.v", "in[3]") == {"f0", "f2"}


def test_cli_prints_the_named_count(capsys):
    arguments = ["--liberty", str(LIBERTY), "--name", "en_flops"]
    assert fanout.main([str(CASES / "fanout_three.v"), "--port", "in[2]", *arguments]) == 0
    assert capsys.readouterr().out.strip() == "en_flops = 3"
    assert fanout.main([str(CASES / "fanout_one.v"), "--port", "in[2]", *arguments]) == 0
    assert capsys.readouterr().out.strip() == "en_flops = 1"


@pytest.mark.parametrize("netlist, port, message", [
    ("fanout_one.v", "in[9]", "no port in[9]"),
    ("fanout_one.v", "en", "no port en"),
    ("fanout_unknown_cell.v", "in[2]", "dfxtp_1 is not in the library"),
    ("fanout_hierarchical.v", "in[2]", "2 modules"),
    ("fanout_truncated.v", "in[2]", "0 modules"),
    ("missing.v", "in[2]", "no such file"),
])
def test_unreadable_netlist_fails(netlist, port, message):
    with pytest.raises(fanout.NetlistError, match=message.replace("[", r"\[").replace("]", r"\]")):
        count(netlist, port)


@pytest.mark.parametrize("liberty, message", [
    ("fanout_truncated.lib", "left open"),
    ("empty.txt", "no cells"),
    ("missing.lib", "no such file"),
])
def test_unreadable_library_fails(liberty, message):
    with pytest.raises(fanout.NetlistError, match=message):
        fanout.read_liberty(CASES / liberty)


def test_cli_fails_without_a_figure(capsys):
    status = fanout.main([str(CASES / "fanout_unknown_cell.v"), "--liberty", str(LIBERTY), "--port", "in[2]"])
    assert status != 0
    assert capsys.readouterr().out == ""
