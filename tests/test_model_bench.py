# ============================================================================
# test_model_bench.py    The model bench's deck runner, on a stand-in ngspice
# ============================================================================
import os
import stat

import pytest

from model import bench

# stand-in for ngspice -b DECK: logs its start and end, sleeps as the deck says,
# fails where the deck says FAIL
FAKE = """#!/bin/sh
deck="$2"
name=$(basename "$deck" .sp)
echo "start $name" >> "$EVENTS"
sleep $(sed -n 's/^SLEEP //p' "$deck")
echo "end $name" >> "$EVENTS"
if grep -q OPFAIL "$deck"; then echo "Error: Transient op failed, timestep too small"; exit 1; fi
if grep -q FAIL "$deck"; then echo "Error: failed"; exit 1; fi
echo model_done
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    events = tmp_path / "events"
    monkeypatch.setenv("EVENTS", str(events))
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return str(run_dir), events


def texts(compare="SLEEP 0.6"):
    return {"analog": "SLEEP 0.3", "compare": compare, "noise0": "SLEEP 0.2", "noise4": "SLEEP 0.2"}


ORDER = ["analog", "compare", "chain", "noise0", "noise4"]


def test_runner_keeps_two_at_a_time_and_starts_chain_after_analog(fake_ngspice):
    directory, events = fake_ngspice
    seen = []
    # compare runs ten times as long as analog, so the order holds on a loaded machine
    logs = bench.run(directory, texts(compare="SLEEP 3"), ORDER, lambda log: seen.append(log) or "SLEEP 0.2")
    assert sorted(logs) == sorted(ORDER) and all("model_done" in log for log in logs.values())
    assert len(seen) == 1 and "model_done" in seen[0]
    lines = events.read_text().split("\n")[:-1]
    running, most = set(), 0
    for line in lines:
        kind, name = line.split()
        (running.add if kind == "start" else running.discard)(name)
        most = max(most, len(running))
    assert most == 2
    # analog and compare first (the two processes log their starts in either
    # order); the chain takes analog's slot before any noise deck
    assert sorted(lines[:2]) == ["start analog", "start compare"]
    assert lines.index("start chain") == lines.index("end analog") + 1
    assert lines.index("start chain") < lines.index("start noise0") < lines.index("start noise4")


def test_runner_fails_and_ends_the_others_when_a_deck_fails(fake_ngspice):
    directory, events = fake_ngspice
    with pytest.raises(bench.SimulationError, match="compare"):
        bench.run(directory, texts(compare="SLEEP 0.1\nFAIL"), ORDER, lambda log: "SLEEP 5")
    lines = events.read_text().split("\n")[:-1]
    # the analog deck was still running, and was ended, not waited for
    assert "start analog" in lines and "end analog" not in lines


def test_runner_refuses_a_log_without_model_done(fake_ngspice, tmp_path):
    directory, _ = fake_ngspice
    program = tmp_path / "bin" / "ngspice"
    program.write_text(FAKE.replace("echo model_done\n", ""))
    with pytest.raises(bench.SimulationError):
        bench.run(directory, texts(), ORDER, lambda log: "SLEEP 0.1")


def test_runner_tries_the_next_operating_point_and_keeps_the_failed_log(fake_ngspice):
    directory, events = fake_ngspice
    logs = bench.run(directory, texts(compare="SLEEP 0.1\nOPFAIL"), ORDER, lambda log: "SLEEP 0.1",
                     {"compare": ["SLEEP 0.1\nOPFAIL", "SLEEP 0.1"]})
    assert "model_done" in logs["compare"]
    lines = events.read_text().split("\n")[:-1]
    assert lines.count("start compare") == 3
    kept = sorted(name for name in os.listdir(directory) if name.startswith("compare.") and name.endswith(".log"))
    assert kept == ["compare.1.log", "compare.2.log", "compare.log"]


def test_runner_retries_only_a_failed_operating_point_and_only_as_often_as_given(fake_ngspice):
    directory, _ = fake_ngspice
    with pytest.raises(bench.SimulationError, match="compare"):
        bench.run(directory, texts(compare="SLEEP 0.1\nFAIL"), ORDER, lambda log: "SLEEP 0.1",
                  {"compare": ["SLEEP 0.1"]})
    with pytest.raises(bench.SimulationError, match="compare"):
        bench.run(directory, texts(compare="SLEEP 0.1\nOPFAIL"), ORDER, lambda log: "SLEEP 0.1",
                  {"compare": ["SLEEP 0.1\nOPFAIL"]})
