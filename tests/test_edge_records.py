import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import edge_records  # noqa: E402


def test_columns_follow_the_stack(monkeypatch):
    monkeypatch.setattr(edge_records, "STACK", ("xmn", "xmp", "xmnc"))
    names = edge_records.columns()
    assert [name for name in names if name.startswith("min_current")] == [
        "min_current_mn_p_ua", "min_current_mp_p_ua", "min_current_mn_n_ua", "min_current_mp_n_ua"]
    assert sum(name.startswith("stack_margin_") for name in names) == 6
    monkeypatch.setattr(edge_records, "STACK", ("xmn", "xmp", "xmnc", "xmpc"))
    assert "stack_margin_mpc_n_v" in edge_records.columns()
    assert "min_current_mpc_n_ua" not in edge_records.columns()
