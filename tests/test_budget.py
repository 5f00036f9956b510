import os
import shutil
import time

import pytest

from gleq import budget
from gleq.budget import BudgetError

START = 1.8e9

# creation times of the logs that the cases write, which a test can't set on a real file
BIRTHS = {}


@pytest.fixture(autouse=True)
def births(monkeypatch):
    BIRTHS.clear()
    monkeypatch.setattr(budget, "created", lambda path: BIRTHS.get(path))
    return BIRTHS


def tool_run(folder, log, start, end, command="stdbuf -oL ngspice -b run.sp", queue=0):
    """A tool run as signoff leaves it: LOG.cmd written as it is queued, LOG created once the tool has a core
    and last written as it ends."""
    folder.mkdir(parents=True, exist_ok=True)
    cmd = folder / f"{log}.cmd"
    cmd.write_text(f"cd {folder} && {command}\n")
    (folder / log).write_text("done\n")
    os.utime(cmd, (START + start - queue, START + start - queue))
    os.utime(folder / log, (START + end, START + end))
    BIRTHS[folder / log] = START + start


def deck_run(folder, start, end, post=None):
    """A deck's run folder: its netlist before the run, the deck's log, and a post's log and output after it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* deck\n")
    os.utime(folder / "run.sp", (START + start - 5, START + start - 5))
    tool_run(folder, "run.log", start, end)
    if post is not None:
        tool_run(folder, "post.log", end, post, "bash -e -o pipefail -c 'python3 -m gleq.measure.thd'")


@pytest.fixture
def tree(generated):
    folder = generated / "budget"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    return folder


def driver(tree, first=60, second=120):
    """Two idle runs, a thd run with its post, the core's extraction and a planted fault."""
    root = tree / "gleq"
    deck_run(root / "spec/idle/tt", 0, first)
    deck_run(root / "spec/idle/tt_sample_1", 0, second)
    deck_run(root / "spec/thd/tt", 30, 210, post=270)
    tool_run(root / "cells/gleq_core", "extract.log", 0, 30, "magic -dnull -noconsole extract.tcl")
    fault = root / "faults/swap_up_dn"
    tool_run(fault, "patch.log", 400, 401, "patch -p1 --batch --forward -i tests/faults/swap_up_dn.patch")
    tool_run(fault, "run.log", 402, 705, "/opt/signoff/bin/signoff run signoff/gleq.toml --only =spec")
    deck_run(fault / "run/spec/idle/tt", 405, 705)
    return root


def parts_by_name(parts):
    return {part.name: part for part in parts}


def test_known_minutes(tree):
    main, faults = budget.configuration(driver(tree))
    parts = parts_by_name(main)
    assert set(parts) == {"idle", "thd", "cells/"}
    assert parts["idle"].minutes == pytest.approx(3.0)
    assert len(parts["idle"].own) == 2
    # the post's time belongs to its run
    assert parts["thd"].minutes == pytest.approx(4.0)
    assert parts["cells/"].minutes == pytest.approx(0.5)
    assert budget.wall_minutes(main) == pytest.approx(4.5)


@pytest.mark.parametrize("first, second", [(60, 120), (120, 60)])
def test_longest_run_in_either_order(tree, first, second):
    main, _ = budget.configuration(driver(tree, first, second))
    assert parts_by_name(main)["idle"].longest == pytest.approx(2.0)


def test_fault_counts_its_own_runs_and_not_its_sign_off(tree):
    main, faults = budget.configuration(driver(tree))
    assert [part.name for part in faults] == ["swap_up_dn"]
    assert faults[0].minutes == pytest.approx(5.0)
    assert len(faults[0].own) == 1
    assert faults[0].wall == pytest.approx(305 / 60)
    assert sum(part.minutes for part in main) == pytest.approx(7.5)


def test_table_sums_configurations(tree, capsys):
    driver(tree)
    deck_run(tree / "gleq_core/spec/core/ss_hot", 600, 1200)
    assert budget.main([str(tree / "gleq"), str(tree / "gleq_core")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "wall time" in lines[0]
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in lines[3:]}
    assert rows[("gleq_core", "core")][:2] == ["1", "10.00"]
    assert rows[("gleq", "idle")][:3] == ["2", "3.00", "2.00"]
    main_phase = next(line for line in lines if line.startswith("main phase")).split()
    assert main_phase[2:4] == ["5", "17.50"]
    assert main_phase[4] == "20.0"
    tail = next(line for line in lines if line.startswith("tail")).split()
    assert tail[2:4] == ["1", "5.00"]


def test_time_queued_for_a_core_is_left_out(tree):
    tool_run(tree / "gleq/spec/idle/tt", "run.log", 600, 660, queue=600)
    main, _ = budget.configuration(tree / "gleq")
    assert main[0].minutes == pytest.approx(1.0)


def test_without_creation_times_the_queue_counts_and_says_so(tree, births, capsys):
    tool_run(tree / "gleq/spec/idle/tt", "run.log", 600, 660, queue=600)
    births.clear()
    assert budget.main([str(tree / "gleq")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("note: ")
    row = next(line for line in lines if line.startswith("gleq ")).split()
    assert row[2:4] == ["1", "11.00"]


def test_creation_time_of_a_real_file(tmp_path, monkeypatch):
    monkeypatch.undo()
    path = tmp_path / "run.log"
    path.write_text("")
    born = budget.created(path)
    assert born is None or abs(born - time.time()) < 60


@pytest.mark.parametrize("first, second", [("gleq", "gleq_core"), ("gleq_core", "gleq")])
def test_tail_is_the_longest_configuration_span(tree, first, second):
    tool_run(tree / first / "faults/early", "run.log", 100, 160)
    tool_run(tree / second / "faults/late", "run.log", 1000, 1300)
    faults = []
    for name in (first, second):
        deck_run(tree / name / "spec/idle/tt", 0, 60)
        faults += budget.configuration(tree / name)[1]
    assert budget.tail_minutes(faults) == pytest.approx(5.0)


def test_missing_folder_fails(tree, capsys):
    assert budget.main([str(tree / "gleq")]) == 1
    assert capsys.readouterr().out.startswith("error: ")


def test_file_in_place_of_folder_fails(tree):
    (tree / "gleq").write_text("")
    with pytest.raises(BudgetError, match="no such folder"):
        budget.configuration(tree / "gleq")


def test_folder_without_benches_fails(tree):
    (tree / "gleq/spec").mkdir(parents=True)
    with pytest.raises(BudgetError, match="no bench"):
        budget.configuration(tree / "gleq")


def test_bench_without_runs_fails(tree):
    root = driver(tree)
    (root / "spec/settle").mkdir()
    with pytest.raises(BudgetError, match="no run folder"):
        budget.configuration(root)


def test_run_folder_without_command_fails(tree):
    root = driver(tree)
    (root / "spec/idle/ss_hot").mkdir()
    (root / "spec/idle/ss_hot/run.sp").write_text("* deck\n")
    with pytest.raises(BudgetError, match="no tool run"):
        budget.configuration(root)


def test_command_without_its_log_fails(tree):
    root = driver(tree)
    (root / "spec/idle/tt/run.log").unlink()
    with pytest.raises(BudgetError, match="never started"):
        budget.configuration(root)


@pytest.mark.parametrize("text", [b"", b"ngspice -b run.sp\n", b"cd here && 'unclosed\n", b"\xff\xfe\x00garbled"])
def test_garbled_command_fails(tree, text):
    root = driver(tree)
    (root / "spec/thd/tt/run.log.cmd").write_bytes(text)
    with pytest.raises(BudgetError):
        budget.configuration(root)
