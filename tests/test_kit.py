"""An unknown kit stops every tool with a clear error before anything is written."""
from __future__ import annotations

import subprocess
import sys

import pytest

from ambiedgeio.flow import ROOT, Flow
from ambiedgeio.kit import KitError, open_kit
from ambiedgeio.spec import Spec


def test_open_nokit_raises():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        open_kit("nokit")


def test_flow_on_nokit_writes_nothing(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Flow(Spec(kit_name="nokit"), build=tmp_path / "build", views=tmp_path / "views")
    assert list(tmp_path.iterdir()) == []


def test_a_kit_missing_under_pdk_root_is_named(tmp_path):
    with pytest.raises(KitError, match="incomplete"):
        open_kit("ihp-sg13g2", pdk_root=tmp_path)


@pytest.mark.parametrize("step", ["all", "gds", "drc", "lvs", "char", "views", "cells"])
def test_cli_nokit_exits_with_a_clear_error(step, tmp_path):
    before = sorted(p.name for p in (ROOT / "views").iterdir())
    proc = subprocess.run([sys.executable, "-m", "ambiedgeio", "--kit", "nokit", step],
                          capture_output=True, text=True, cwd=tmp_path)
    assert proc.returncode == 2
    assert "unknown kit 'nokit'" in proc.stderr and "ihp-sg13g2" in proc.stderr
    assert proc.stdout == ""
    assert sorted(p.name for p in (ROOT / "views").iterdir()) == before
