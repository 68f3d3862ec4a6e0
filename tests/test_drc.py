"""DRC gate: the kit's run_drc.py (main + extra + antenna, no density) on the cell is clean, and the
gate sees a width, a spacing and an enclosure one grid step under their rules (and passes the same
geometry exactly at the rules).  A run without a verdict is an error, never a pass."""
from __future__ import annotations

import pytest

from ambiedgeio.signoff.drc import DrcError, read_verdict, run_drc

from . import drc_probes
from .conftest import LAYOUT, over


@pytest.mark.xdist_group("drc")
@over(LAYOUT)
def test_cell_is_drc_clean(flow, cell, cell_gds):
    res = flow.drc(cell.name, cell_gds)
    assert res.categories > 800          # main + extra + antenna decks all reported
    assert res.clean, res.summary()


@pytest.fixture(scope="module")
def probes(work, kit, layers, rules):
    d = work / "drc_probes"
    at = drc_probes.draw(d / "at_rule.gds", "probe_at", kit, layers, rules, set())
    under = drc_probes.draw(d / "under_rule.gds", "probe_under", kit, layers, rules,
                            set(drc_probes.PROBED))
    return {"at": run_drc(kit, at, "probe_at", d / "at"),
            "under": run_drc(kit, under, "probe_under", d / "under")}


@pytest.mark.xdist_group("drc")
def test_probes_exactly_at_the_rules_pass(probes):
    assert probes["at"].clean, probes["at"].summary()


@pytest.mark.xdist_group("drc")
@pytest.mark.parametrize("kind", sorted(drc_probes.PROBED))
def test_probe_one_grid_step_under_fails(probes, kind):
    res = probes["under"]
    assert res.violations().get(drc_probes.PROBED[kind], 0) >= 1, res.summary()


@pytest.mark.xdist_group("drc")
def test_under_rule_probes_fail_only_their_own_rules(probes):
    expected = set(drc_probes.PROBED.values())
    allowed = expected | {r for fam in drc_probes.SAME_FAMILY.values() for r in fam}
    got = set(probes["under"].violations())
    assert expected <= got <= allowed, got


def test_a_run_without_a_result_database_is_no_verdict(tmp_path):
    (tmp_path / "x_probe_main.log").write_text("KLayout DRC run for tables 'main' completed\n")
    with pytest.raises(DrcError):
        read_verdict(tmp_path, "probe")


@pytest.mark.xdist_group("drc")
def test_a_crashed_deck_is_no_verdict(tmp_path, probes):
    """All databases present but one deck's log lacks its completion line (as after a crash)."""
    src = probes["at"].lyrdb.parent
    for f in src.iterdir():
        if f.is_file():
            text = f.read_text(errors="replace")
            if f.name.endswith("_sg13g2_maximal.log"):
                text = text.replace("completed", "")
            (tmp_path / f.name).write_text(text)
    with pytest.raises(DrcError, match="sg13g2_maximal"):
        read_verdict(tmp_path, "probe_at")


def test_a_run_without_verdict_is_run_again_then_refused(monkeypatch, tmp_path):
    """One crash is retried (by count, not time); a second leaves an error, never a pass."""
    from ambiedgeio.signoff import drc as drcmod
    calls = []

    def crash_then(result):
        def once(*args):
            calls.append(1)
            if len(calls) == 1 or result is None:
                raise DrcError("deck did not finish")
            return result
        return once

    ok = drcmod.DrcResult({"M1.a": 0}, tmp_path / "x.lyrdb", 1.0, 1)
    monkeypatch.setattr(drcmod, "_run_once", crash_then(ok))
    assert drcmod.run_drc(None, tmp_path / "x.gds", "x", tmp_path) is ok and len(calls) == 2
    calls.clear()
    monkeypatch.setattr(drcmod, "_run_once", crash_then(None))
    with pytest.raises(DrcError):
        drcmod.run_drc(None, tmp_path / "x.gds", "x", tmp_path)
    assert len(calls) == 2
