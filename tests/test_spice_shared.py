from pathlib import Path

import pytest

from sim import spice

DECK = """shared run
.include "{cells}"
v1 a 0 1
r1 a b 1k
r2 b 0 {value}
.control
op
set wr_singlescale
wrdata out.txt v(b)
.endc
.end
"""


def bench_folder(root, bench):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    return folder


def cells(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_key_ignores_the_comment_lines_of_included_files(tmp_path):
    first = cells(bench_folder(tmp_path, "ring"), "* The cells of bench ring\nr9 x 0 1\n")
    second = cells(bench_folder(tmp_path, "model"), "* The cells of bench model\nr9 x 0 1\n")
    other = cells(bench_folder(tmp_path, "loop"), "* The cells of bench loop\nr9 x 0 2\n")
    key = spice.run_key(DECK.format(cells=first, value="1k"), ["out.txt"])
    assert spice.run_key(DECK.format(cells=second, value="1k"), ["out.txt"]) == key
    assert spice.run_key(DECK.format(cells=other, value="1k"), ["out.txt"]) != key
    assert spice.run_key(DECK.format(cells=first, value="2k"), ["out.txt"]) != key
    assert spice.run_key(DECK.format(cells=first, value="1k"), ["other.txt"]) != key


def test_missing_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no included file"):
        spice.run_key(DECK.format(cells=tmp_path / "none.spice", value="1k"), ["out.txt"])


def test_second_bench_takes_the_first_run(tmp_path, monkeypatch):
    ring, model = bench_folder(tmp_path, "ring"), bench_folder(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_DIR", str(ring))
    spice.run(DECK.format(cells=cells(ring, "* ring\n"), value="1k"), ring, "point", ["out.txt"], shared=True)
    assert len(list((tmp_path / "spec" / "shared").iterdir())) == 1

    def no_simulation(*arguments, **options):
        raise AssertionError("ngspice ran again")

    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    monkeypatch.setattr(spice.subprocess, "run", no_simulation)
    spice.run(DECK.format(cells=cells(model, "* model\n"), value="1k"), model, "point", ["out.txt"], shared=True)
    assert (model / "out.txt").read_text() == (ring / "out.txt").read_text()
    assert (model / "point.log").read_text().startswith(f"* taken from the identical run {ring / 'point.sp'}")


def test_changed_deck_runs_again(tmp_path, monkeypatch):
    ring, model = bench_folder(tmp_path, "ring"), bench_folder(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_DIR", str(ring))
    spice.run(DECK.format(cells=cells(ring, "* ring\n"), value="1k"), ring, "point", ["out.txt"], shared=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(model))
    log = spice.run(DECK.format(cells=cells(model, "* model\n"), value="3k"), model, "point", ["out.txt"], shared=True)
    assert "taken from" not in (model / "point.log").read_text()
    assert "taken from" not in log
    assert len(list((tmp_path / "spec" / "shared").iterdir())) == 2


def test_nothing_is_shared_outside_a_spec_run(tmp_path, monkeypatch):
    folder = tmp_path / "runs" / "ring"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert spice.shared_runs() is None
    spice.run(DECK.format(cells=cells(folder, "* ring\n"), value="1k"), folder, "point", ["out.txt"], shared=True)
    assert not any(Path(tmp_path).rglob("shared"))


def test_unshared_run_keeps_nothing(tmp_path, monkeypatch):
    ring = bench_folder(tmp_path, "ring")
    monkeypatch.setenv("SIGNOFF_DIR", str(ring))
    spice.run(DECK.format(cells=cells(ring, "* ring\n"), value="1k"), ring, "point", ["out.txt"])
    assert not (tmp_path / "spec" / "shared").exists()
