import json

import pytest

from timeslotcanceller import atnull, nullsearch
from timeslotcanceller.spice import SimulationError


def corner(tmp_path, header="* typical\n.temp 27\n", cells="* The cells of bench wakeup\n.subckt x a\n.ends\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path, "vdd": 1.8}


def test_key_ignores_the_bench_name_in_comments(tmp_path):
    first = atnull.search_key(corner(tmp_path))
    second = atnull.search_key(corner(tmp_path, cells="* The cells of bench stability\n.subckt x a\n.ends\n"))
    assert first == second


@pytest.mark.parametrize("change", ["header", "cells", "vdd"])
def test_key_follows_the_corner_the_cells_and_the_supply(tmp_path, change):
    base = atnull.search_key(corner(tmp_path))
    env = corner(tmp_path, header="* slow\n.temp -40\n") if change == "header" else \
        corner(tmp_path, cells="* c\n.subckt x a b\n.ends\n") if change == "cells" else dict(corner(tmp_path), vdd=1.62)
    assert atnull.search_key(env) != base


def test_second_bench_reads_the_first_search(tmp_path, monkeypatch):
    monkeypatch.setattr(atnull, "CACHE", tmp_path / "cache")
    calls = []
    found = {"vgain_null_v": 0.5, "vphase_null_v": 0.7, "core_ua": 60.0, "cancel_db": 90.0}
    monkeypatch.setattr(nullsearch, "find", lambda env, log: calls.append(1) or dict(found))
    env = corner(tmp_path)
    assert atnull.shared_find(env, print) == found
    assert atnull.shared_find(env, print) == found
    assert len(calls) == 1


def test_garbled_stored_search_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(atnull, "CACHE", tmp_path / "cache")
    env = corner(tmp_path)
    (tmp_path / "cache").mkdir()
    (tmp_path / "cache" / f"{atnull.search_key(env)}.json").write_text(json.dumps({"vgain_null_v": "x"}))
    with pytest.raises(SimulationError):
        atnull.shared_find(env, print)
