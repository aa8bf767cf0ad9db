"""Kept block runs: keys that follow every input, closures, the deck check, and reuse."""

import json
import types

import pytest

from model import block_cache

NETLIST = """* toy cells
.subckt leaf a b vdd vss
m1 a b vss vss nmos_lvt nfin=2
.ends leaf
.subckt mid a b vdd vss
x1 a n vdd vss leaf
+ 
x2 n b vdd vss leaf w=1
.ends mid
.subckt top a b vdd vss
xm a b vdd vss mid params: k=2
.ends top
.subckt other a vdd vss
r1 a vss 1k
.ends other
"""


def corner(tmp_path, netlist=NETLIST, header="* tt\n.temp 25\n", name="tt", vdd=0.7):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text(header)
    return types.SimpleNamespace(name=name, vdd=vdd, scales={"res_scale": 1.0}, header=tmp_path / "header.spice",
                                 netlist=tmp_path / "cells.spice")


@pytest.fixture
def toy(monkeypatch, tmp_path):
    monkeypatch.setitem(block_cache.ROOTS, "toy", ("top",))
    monkeypatch.setitem(block_cache.ROOTS, "flat", None)
    monkeypatch.setenv(block_cache.CACHE_VARIABLE, str(tmp_path / "store"))
    return tmp_path


def test_instance_cell_is_the_word_before_the_parameters():
    assert block_cache.instance_cell("x1 a b c leaf") == "leaf"
    assert block_cache.instance_cell("X1 a b Leaf w=1 l=2") == "leaf"
    assert block_cache.instance_cell("x1 a b mid params: k=2") == "mid"
    assert block_cache.instance_cell("m1 a b c d nmos") is None
    with pytest.raises(block_cache.CacheError):
        block_cache.instance_cell("x1 w=1")


def test_closure_follows_nested_cells_and_leaves_others_out():
    cells, outside = block_cache.subcircuits(NETLIST)
    assert set(cells) == {"leaf", "mid", "top", "other"}
    assert outside == []
    assert block_cache.closure(cells, ["top"]) == {"top", "mid", "leaf"}
    assert block_cache.closure(cells, ["leaf"]) == {"leaf"}
    with pytest.raises(block_cache.CacheError):
        block_cache.closure(cells, ["nocell"])


@pytest.mark.parametrize("text", [".subckt a x\nr1 x 0 1\n", ".ends a\n", ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
                                  ".subckt a x\n.ends a\n.subckt a x\n.ends a\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(block_cache.CacheError):
        block_cache.subcircuits(text)


def test_key_follows_the_closure_and_nothing_outside_it(toy):
    (toy / "a").mkdir()
    base = block_cache.key("toy", corner(toy / "a"), "src")
    leaf_moved = NETLIST.replace("nfin=2", "nfin=3")
    other_moved = NETLIST.replace("1k", "2k")
    assert block_cache.key("toy", corner(toy / "a", leaf_moved), "src") != base
    assert block_cache.key("toy", corner(toy / "a", other_moved), "src") == base
    # a block keyed on the whole netlist follows every cell
    flat = block_cache.key("flat", corner(toy / "a"), "src")
    assert block_cache.key("flat", corner(toy / "a", other_moved), "src") != flat
    # corner, supply, header and sources
    assert block_cache.key("toy", corner(toy / "a", name="ss"), "src") != base
    assert block_cache.key("toy", corner(toy / "a", vdd=0.665), "src") != base
    assert block_cache.key("toy", corner(toy / "a", header="* tt\n.temp 26\n"), "src") != base
    assert block_cache.key("toy", corner(toy / "a"), "other sources") != base
    with pytest.raises(block_cache.CacheError):
        block_cache.key("noblock", corner(toy / "a"), "src")


def test_source_digest_follows_a_changed_source(tmp_path):
    for directory in block_cache.SOURCE_DIRS:
        (tmp_path / directory).mkdir(parents=True)
    (tmp_path / "model" / "x.py").write_text("A = 1\n")
    first = block_cache.source_digest(tmp_path)
    (tmp_path / "model" / "x.py").write_text("A = 2\n")
    assert block_cache.source_digest(tmp_path) != first
    (tmp_path / "rtl").rmdir()
    with pytest.raises(block_cache.CacheError):
        block_cache.source_digest(tmp_path)


def test_deck_naming_a_cell_outside_the_roots_fails(toy):
    (toy / "c").mkdir()
    here = corner(toy / "c")
    run = toy / "run"
    run.mkdir()
    (run / "good.sp").write_text(f".include {here.netlist}\nxt a b vdd 0 top\nxo a vdd 0 own\n"
                                 ".subckt own a vdd vss\nr1 a vss 1\n.ends own\n")
    block_cache.check_decks("toy", here, run)
    (run / "bad.sp").write_text(f".include {here.netlist}\nxo a vdd 0 other\n")
    with pytest.raises(block_cache.CacheError, match="other"):
        block_cache.check_decks("toy", here, run)
    (run / "bad.sp").unlink()
    (run / "good.sp").unlink()
    with pytest.raises(block_cache.CacheError, match="no deck"):
        block_cache.check_decks("toy", here, run)


def test_a_second_run_with_the_same_key_is_read_not_simulated(toy):
    (toy / "c").mkdir()
    here = corner(toy / "c")
    calls = []

    def simulate(run):
        def go():
            calls.append(run)
            (run / "deck.sp").write_text("xt a b vdd 0 top\n")
            return {"gain": 0.75, "v": [1.0, 2.0]}, {"cpu_note": 3}, 12.5
        return go

    first, second = toy / "first", toy / "second"
    first.mkdir()
    second.mkdir()
    params, figures, cpu, reused = block_cache.cached_run("toy", here, simulate(first), first, sources="src")
    assert (params["gain"], cpu, reused, len(calls)) == (0.75, 12.5, None, 1)
    params, figures, cpu, reused = block_cache.cached_run("toy", here, simulate(second), second, sources="src")
    assert len(calls) == 1
    assert params == {"gain": 0.75, "v": [1.0, 2.0]} and figures == {"cpu_note": 3}
    assert cpu == pytest.approx(12.5) and reused == str(first)
    assert "not simulated here" in (second / "reused.txt").read_text()
    # another key simulates again
    block_cache.cached_run("toy", here, simulate(second), second, sources="changed")
    assert len(calls) == 2


def test_a_failed_run_keeps_nothing_and_a_garbled_entry_fails(toy):
    (toy / "c").mkdir()
    here = corner(toy / "c")
    run = toy / "run"
    run.mkdir()

    def broken():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        block_cache.cached_run("toy", here, broken, run, sources="src")
    assert not list((toy / "store").glob("*.json"))

    def stray():
        (run / "deck.sp").write_text("xo a vdd 0 other\n")
        return {}, {}, 1.0

    with pytest.raises(block_cache.CacheError):
        block_cache.cached_run("toy", here, stray, run, sources="src")
    assert not list((toy / "store").glob("*.json"))

    def fine():
        (run / "deck.sp").write_text("xt a b vdd 0 top\n")
        return {"a": 1}, {}, 1.0

    block_cache.cached_run("toy", here, fine, run, sources="src")
    (entry,) = (toy / "store").glob("toy-*.json")
    entry.write_text("{not json")
    with pytest.raises(block_cache.CacheError, match="unreadable"):
        block_cache.cached_run("toy", here, fine, run, sources="src")
    entry.write_text(json.dumps({"params": {}}))
    with pytest.raises(block_cache.CacheError, match="unreadable"):
        block_cache.cached_run("toy", here, fine, run, sources="src")


def test_figure_lines_print_numbers_and_leave_the_kept_folder_out():
    from model import blocks
    lines = blocks.figure_lines({"pi": ({}, {"inl_deg": 5.0, "reused": 1, "reused_from": "/x/block_pi"}, 0.0)})
    assert lines == ["pi_cpu_s = 0.0", "pi_inl_deg = 5", "pi_reused = 1"]
