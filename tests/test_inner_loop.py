from pathlib import Path

import pytest

from gleq import inner_loop
from gleq.model.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]

CELL = """.subckt buffer in out bias vdd vss
xm1 a in tail vss sg13_hv_nmos w=4u l=1u $ (+) input
xm2 out out tail vss sg13_hv_nmos w=4u l=1u $ (-) input, unity feedback
xm3 a a vdd vdd sg13_hv_pmos w=2u l=2u
xm4 out a vdd vdd sg13_hv_pmos w=2u l=2u
xm5 tail bias vss vss sg13_hv_nmos w=2u l=4u
.ends buffer
"""


def test_break_moves_only_the_named_gates_and_adds_the_probes():
    opened = inner_loop.open_cell(CELL, "buffer", [("out", ["xm2"])]).splitlines()
    assert opened[0] == ".subckt buffer in out bias vdd vss"
    assert "xm2 out out_break tail vss sg13_hv_nmos w=4u l=1u" in opened
    assert "xm4 out a vdd vdd sg13_hv_pmos w=2u l=2u" in opened
    assert "vprobe_out out_break out dc 0 ac 0" in opened
    assert "iprobe_out 0 out dc 0 ac 0" in opened
    assert opened[-1] == ".ends buffer"


def test_break_refuses_a_device_whose_gate_is_elsewhere():
    with pytest.raises(NetlistError, match="gate of xm4"):
        inner_loop.open_cell(CELL, "buffer", [("out", ["xm4"])])


def test_break_refuses_a_missing_device_or_net():
    with pytest.raises(NetlistError, match="0 devices named xm9"):
        inner_loop.open_cell(CELL, "buffer", [("out", ["xm9"])])
    with pytest.raises(NetlistError, match="no net dump"):
        inner_loop.open_cell(CELL, "buffer", [("dump", ["xm2"])])


def test_opened_cell_replaces_the_netlist_copy_alone():
    netlist = "* cells\n.subckt other a b\nr1 a b 1k\n.ends other\n" + CELL + ".subckt last c\nr2 c 0 1k\n.ends\n"
    opened = inner_loop.open_cell(CELL, "buffer", [("out", ["xm2"])])
    replaced = inner_loop.replace_subckt(netlist, "buffer", opened)
    assert replaced.count(".subckt buffer") == 1
    assert "out_break" in replaced
    assert ".subckt other a b" in replaced and ".subckt last c" in replaced
    assert replaced.index(".subckt other") < replaced.index(".subckt buffer") < replaced.index(".subckt last")


def test_opened_cell_is_added_where_the_netlist_lacks_it():
    replaced = inner_loop.replace_subckt("* cells\n", "buffer", ".subckt buffer a\n.ends buffer")
    assert replaced.endswith(".subckt buffer a\n.ends buffer\n")


def test_break_syntax():
    assert inner_loop.parse_break("gleq_core:py:xpmfp,XPMFN") == ("gleq_core", "py", ["xpmfp", "xpmfn"])
    for text in ("gleq_core:py", "gleq_core::xpmfp", "gleq_core:py:xpmfp,"):
        with pytest.raises(NetlistError):
            inner_loop.parse_break(text)


def test_cells_open_where_the_benches_break_them():
    for cell, net, devices in (("gleq_cp", "dmp", ["xmi2"]), ("gleq_core", "py", ["xpmfp", "xpmfn"]),
                               ("gleq_core", "ny", ["xnmfn", "xnmfp"]), ("gleq_ea_p", "out", ["xmr"]),
                               ("gleq_ea_n", "out", ["xmr"])):
        opened = inner_loop.open_cell((ROOT / "cells" / f"{cell}.spice").read_text(), cell, [(net, devices)])
        assert f"vprobe_{net} {net}_break {net}" in opened


def test_held_half_drops_the_pump_and_keeps_the_buffer():
    held = inner_loop.held_half((ROOT / "cells" / "gleq_half.spice").read_text())
    lines = held.splitlines()
    assert lines[0] == f".subckt gleq_half_held {inner_loop.HELD_PORTS}"
    assert not any(line.split()[-1] in ("gleq_cp", "gleq_lsu") for line in lines[1:-1])
    assert any(line.split()[0] == "xbuf" for line in lines)


def test_held_half_refuses_a_half_without_its_pump(generated):
    text = (ROOT / "tests" / "cases" / "half_without_buffer.spice").read_text()
    text = text.replace("xlsu ", "* xlsu ")
    with pytest.raises(NetlistError, match="one each"):
        inner_loop.held_half(text)


def test_deck_body_makes_includes_absolute_and_stops_at_end(generated):
    deck = generated / "deck.sp"
    deck.write_text("* title of the bench\n.include half_ac.inc\nr1 a 0 1k\n.end\nr2 b 0 1k\n")
    title, body = inner_loop.deck_body(deck)
    assert title == "title of the bench"
    assert body.splitlines() == [f".include {(generated / 'half_ac.inc').resolve()}", "r1 a 0 1k"]
    (generated / "untitled.sp").write_text("r1 a 0 1k\n.end\n")
    with pytest.raises(NetlistError, match="title"):
        inner_loop.deck_body(generated / "untitled.sp")


def test_command_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert inner_loop.main(["benches/dump_loop.sp", "--break", "gleq_cp:dmp:xmi2", "--cases", "low"]) == 1
    assert capsys.readouterr().out.startswith("error: ")
