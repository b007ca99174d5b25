import pytest

from sim import spice

DECK = """shared run
.include "{cells}"
v1 a 0 1
r1 a b 1k
x1 b 0 load
.control
op
set wr_singlescale
wrdata out.txt v(b)
.endc
.end
"""

CELLS = """* The cells of bench {bench}
.subckt load p n
* the load
x2 p n inner
.ends
.subckt inner p n
r3 p n {inner}
.ends
.subckt filter p n
r4 p
+ n {filter}
.ends
"""


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    return tmp_path / "runs"


def netlist(folder, monkeypatch, bench="ring", inner="1k", filter="10k"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(CELLS.format(bench=bench, inner=inner, filter=filter))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return DECK.format(cells=path)


def test_key_follows_only_the_subcircuits_the_deck_reaches(tmp_path, monkeypatch):
    key = spice.run_key(netlist(tmp_path / "ring", monkeypatch), ["out.txt"])
    assert spice.run_key(netlist(tmp_path / "model", monkeypatch, bench="model"), ["out.txt"]) == key
    assert spice.run_key(netlist(tmp_path / "fault", monkeypatch, filter="0.1"), ["out.txt"]) == key
    assert spice.run_key(netlist(tmp_path / "other", monkeypatch, inner="2k"), ["out.txt"]) != key
    deck = netlist(tmp_path / "ring", monkeypatch)
    assert spice.run_key(deck.replace("r1 a b 1k", "r1 a b 2k"), ["out.txt"]) != key
    assert spice.run_key(deck, ["other.txt"]) != key


def test_key_reads_other_includes_whole(tmp_path, monkeypatch):
    deck = netlist(tmp_path / "ring", monkeypatch)
    level = tmp_path / "level.spice"
    level.write_text(".subckt top p n\nx1 p n filter\n.ends\n")
    with_level = deck.replace("v1 a 0 1", f'.include "{level}"\nv1 a 0 1')
    key = spice.run_key(with_level, ["out.txt"])
    netlist(tmp_path / "fault", monkeypatch, filter="0.1")
    assert spice.run_key(with_level.replace(str(tmp_path / "ring"), str(tmp_path / "fault")), ["out.txt"]) != key


def test_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError, match="no included file"):
        spice.run_key(DECK.format(cells=tmp_path / "none.spice"), ["out.txt"])


def test_a_stored_run_is_taken_again(tmp_path, monkeypatch, runs):
    first, second = tmp_path / "ring", tmp_path / "model"
    spice.run(netlist(first, monkeypatch), first, "point", ["out.txt"], shared=True)
    assert len(list(runs.iterdir())) == 1

    def no_simulation(*arguments, **options):
        raise AssertionError("ngspice ran again")

    spice.simulator()
    monkeypatch.setattr(spice.subprocess, "run", no_simulation)
    spice.run(netlist(second, monkeypatch, bench="model", filter="0.1"), second, "point", ["out.txt"], shared=True)
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert (second / "point.log").read_text().startswith(f"* taken from the identical run {first / 'point.sp'}")


def test_a_changed_subcircuit_runs_again(tmp_path, monkeypatch, runs):
    first, second = tmp_path / "ring", tmp_path / "model"
    spice.run(netlist(first, monkeypatch), first, "point", ["out.txt"], shared=True)
    log = spice.run(netlist(second, monkeypatch, inner="3k"), second, "point", ["out.txt"], shared=True)
    assert "taken from" not in log
    assert len(list(runs.iterdir())) == 2


def test_unshared_run_keeps_nothing(tmp_path, monkeypatch, runs):
    folder = tmp_path / "ring"
    spice.run(netlist(folder, monkeypatch), folder, "point", ["out.txt"])
    assert not runs.exists()
